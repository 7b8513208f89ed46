* dynamics_step.sp  full-scale step response of channel 0

.include $ROOT/spice/core.spice
.include $ROOT/spice/readout.spice

* ---------------------------------------------------------------------------
* Supplies, VWE and static controls
* ---------------------------------------------------------------------------
vdd vdd 0 {vdd}
vwe_source vwe_source 0 1.2
rvwe       vwe_source vwe 1k

* channel 0 on the TIA, channels 1 to 3 parked, injectors off
xdut vdd 0 vwe we0 we1 we2 we3 0 out
+ vdd 0 0 0 0 vdd vdd vdd
+ 0 0 0 0 vdd vdd vdd vdd readout

* ---------------------------------------------------------------------------
* Electrodes, input steps and load
* ---------------------------------------------------------------------------
* Four 1 us edges, 300 us apart: 0 to +10 nA, back to 0, 0 to -10 nA and
* back to 0 (maepix/dynamics.py STEP_EDGES).
c_we0 we0 0 10p
c_we1 we1 0 10p
c_we2 we2 0 10p
c_we3 we3 0 10p
i_in0 0 we0 pwl(
+ 0 0 20u 0 21u 10n 320u 10n 321u 0
+ 620u 0 621u -10n 920u -10n 921u 0 )
cload out 0 50p
rload out 0 1meg

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------
* The run starts from the DC point at zero input and moves the input only
* inside the transient, because the readout has no DC point at full scale.
.control
save v(out) v(we0)
tran 0.1u 1220u 0 0.5u
wrdata dynamics_step.dat v(out) v(we0)
.endc
.end

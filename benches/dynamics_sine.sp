* dynamics_sine.sp  full-scale sine through channel 0

.include $ROOT/spice/core.spice
.include $ROOT/spice/readout.spice

* ---------------------------------------------------------------------------
* Sine and run length
* ---------------------------------------------------------------------------
* maepix/dynamics.py sets freq and stop for each sine, and sets start beyond
* the power-up so that the input rests at zero while the readout powers up.
.param freq=1k
.param start=20u
.param stop=3.02m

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
* Electrodes, input and load
* ---------------------------------------------------------------------------
c_we0 we0 0 10p
c_we1 we1 0 10p
c_we2 we2 0 10p
c_we3 we3 0 10p
i_in0 0 we0 sin(0 10n {freq} {start})
cload out 0 50p
rload out 0 1meg

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------
* A 200-point-per-period step limit and a reltol a decade tighter than the
* bench default keep the simulator's own error below the harmonics.
.option reltol=1e-5
.csparam tstop={stop}
.csparam tstep={1/(200*freq)}
.control
save v(out)
tran $&tstep $&tstop 0 $&tstep
wrdata dynamics_sine.dat v(out)
.endc
.end

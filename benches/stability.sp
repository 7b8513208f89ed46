* stability.sp  small steps on every feedback loop at its lowest-gm point

.include $ROOT/spice/core.spice
.include $ROOT/spice/readout.spice

* ---------------------------------------------------------------------------
* Supplies, VWE and static controls
* ---------------------------------------------------------------------------
* VWE steps by 5 mV at 300 us for the common-node loop of the shared segment.
vdd vdd 0 {vdd}
vwe_source vwe_source 0 pwl(0 1.2 300u 1.2 300.1u 1.205)
rvwe       vwe_source vwe 1k

* channel 0 on the TIA, channels 1 to 3 parked, injectors off
xdut vdd 0 vwe we0 we1 we2 we3 0 out
+ vdd 0 0 0 0 vdd vdd vdd
+ 0 0 0 0 vdd vdd vdd vdd readout

* ---------------------------------------------------------------------------
* Electrodes, inputs and load
* ---------------------------------------------------------------------------
* Channel 0 ramps from zero, where the operating point converges, to
* +10 nA for the pixel step (Mf at its lowest current),
* moves to -10 nA for the gain-stage step (Mf2 at its lowest current), then
* to zero for a step through the TIA.
c_we0 we0 0 10p
c_we1 we1 0 10p
c_we2 we2 0 10p
c_we3 we3 0 10p
i_in0 0 we0 pwl(0 0 20u 10n 100u 10n 100.1u 10.1n 500u 10.1n 501u -10n
+ 700u -10n 700.1u -10.1n 900u -10.1n 901u 0 1100u 0 1100.1u 0.2n)
cload out 0 50p
rload out 0 1meg

* ---------------------------------------------------------------------------
* Park buffer on its own, stepped at its input
* ---------------------------------------------------------------------------
* The cluster's vmid is an inner node behind a 2.5 Mohm divider, so a second
* vref instance is stepped through 100 ohm at vmid. Its bias of about 1 uA
* comes from a resistor into a kit-device mirror, and its load is the park
* node of three idle channels.
vpark_step park_step 0 pwl(0 {vdd/2} 1500u {vdd/2} 1500.1u {vdd/2 + 0.01})
rpark_step park_step park_in 100
xpark vdd 0 park_in park_out park_bias vref
cpark park_out 0 1p
rpark_ref vdd park_ref 2.2meg
xpark_ref park_ref  park_ref 0 0 sg13_hv_nmos w=2u l=2u
xpark_out park_bias park_ref 0 0 sg13_hv_nmos w=2u l=2u

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------
* KLU takes about 15 % less time per point than Sparse on the readout.
.option klu
.control
tran 0.05u 1700u 0 0.5u
wrdata stability.dat v(xdut.xcore.xpix0.drive) v(xdut.xcore.vc) v(xdut.xgain0.fg) v(out) v(park_out)
.endc
.end

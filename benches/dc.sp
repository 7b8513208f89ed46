* dc.sp  DC transfer of channel 0 over +/-10 nA at three VWE levels

.include $ROOT/spice/core.spice
.include $ROOT/spice/readout.spice

* ---------------------------------------------------------------------------
* Supplies, VWE and static controls
* ---------------------------------------------------------------------------
vdd vdd 0 {vdd}
vwe_source vwe_source 0 1.2
rvwe       vwe_source vwe 1k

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
i_in0 0 we0 0
cload out 0 50p
rload out 0 1meg

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------
* VWE at nominal first, then at both ends of its range with the command
* step headroom (1.1 V and 1.4 V).
.control
dc i_in0 -10n 10n 0.5n
wrdata dc_nominal.dat v(out) v(we0) v(vwe)
alter vwe_source dc = 1.1
dc i_in0 -10n 10n 0.5n
wrdata dc_low.dat v(out) v(we0) v(vwe)
alter vwe_source dc = 1.4
dc i_in0 -10n 10n 0.5n
wrdata dc_high.dat v(out) v(we0) v(vwe)
.endc
.end

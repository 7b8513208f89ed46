* chain.sp  transimpedance response and input noise of channel 0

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
* Electrodes, input and load
* ---------------------------------------------------------------------------
c_we0 we0 0 10p
c_we1 we1 0 10p
c_we2 we2 0 10p
c_we3 we3 0 10p
i_in0 0 we0 dc 0 ac 1
cload out 0 50p
rload out 0 1meg

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------
.control
ac dec 40 10 1meg
let rt = abs(v(out))
let rt_low = rt[0]
let target = rt_low / sqrt(2)
meas ac f3db when rt=target fall=1
let bw_khz = f3db / 1e3
let rt_mohm = rt_low / 1e6
echo "rt_mohm = $&rt_mohm"
echo "bw_khz = $&bw_khz"
wrdata chain_ac.dat rt

noise v(out) i_in0 dec 20 10 10k
setplot noise1
wrdata chain_noise.dat inoise_spectrum
setplot noise2
let noise_parms = inoise_total * 1e12
echo "noise_parms = $&noise_parms"
.endc
.end

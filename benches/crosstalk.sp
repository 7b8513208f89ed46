* crosstalk.sp  adjacent-channel crosstalk at 10 kHz

.include $ROOT/spice/core.spice
.include $ROOT/spice/readout.spice

* ---------------------------------------------------------------------------
* Supplies, VWE and static controls
* ---------------------------------------------------------------------------
vdd vdd 0 {vdd}
vwe_source vwe_source 0 1.2
rvwe       vwe_source vwe 1k

* channel 1 on the TIA, its neighbours 0 and 2 driven in turn
xdut vdd 0 vwe we0 we1 we2 we3 0 out
+ 0 vdd 0 0 vdd 0 vdd vdd
+ 0 0 0 0 vdd vdd vdd vdd readout

* ---------------------------------------------------------------------------
* Electrodes, inputs and load
* ---------------------------------------------------------------------------
c_we0 we0 0 10p
c_we1 we1 0 10p
c_we2 we2 0 10p
c_we3 we3 0 10p
i_in0 0 we0 dc 0 ac 0
i_in1 0 we1 dc 0 ac 1
i_in2 0 we2 dc 0 ac 0
cload out 0 50p
rload out 0 1meg

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------
* KLU is selected because the Sparse solver did not converge on the readout,
* and no noise analysis runs here.
.option klu
.control
ac lin 1 10k 10k
let own = abs(v(out))
set own_v = "$&own"
alter i_in1 ac = 0
alter i_in0 ac = 1
ac lin 1 10k 10k
let from_0 = abs(v(out))
set from_0_v = "$&from_0"
alter i_in0 ac = 0
alter i_in2 ac = 1
ac lin 1 10k 10k
let from_2 = abs(v(out))
let xtalk_0 = 20 * log10($from_0_v / $own_v)
let xtalk_2 = 20 * log10(from_2 / $own_v)
let xtalk_db = xtalk_0
if xtalk_2 > xtalk_0
  let xtalk_db = xtalk_2
end
echo "xtalk_db = $&xtalk_db"
.endc
.end

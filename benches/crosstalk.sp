* crosstalk.sp  adjacent-channel crosstalk at 10 kHz

.include $ROOT/spice/core.spice
.include $ROOT/spice/readout.spice

* ---------------------------------------------------------------------------
* Supplies, VWE and static controls
* ---------------------------------------------------------------------------
vdd vdd 0 {vdd}
vwe_source vwe_source 0 1.2
rvwe       vwe_source vwe 1k

* channel 0 on the TIA, its neighbours 1 and 3 driven in turn. The four
* pixels sit around the shared half, so every channel has two neighbours.
xdut vdd 0 vwe we0 we1 we2 we3 0 out
+ vdd 0 0 0 0 vdd vdd vdd
+ 0 0 0 0 vdd vdd vdd vdd readout

* ---------------------------------------------------------------------------
* Electrodes, inputs and load
* ---------------------------------------------------------------------------
c_we0 we0 0 10p
c_we1 we1 0 10p
c_we2 we2 0 10p
c_we3 we3 0 10p
i_in0 0 we0 dc 0 ac 1
i_in1 0 we1 dc 0 ac 0
i_in3 0 we3 dc 0 ac 0
cload out 0 50p
rload out 0 1meg

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------
.control
ac lin 1 10k 10k
let own = abs(v(out))
set own_v = "$&own"
alter i_in0 ac = 0
alter i_in1 ac = 1
ac lin 1 10k 10k
let from_1 = abs(v(out))
set from_1_v = "$&from_1"
alter i_in1 ac = 0
alter i_in3 ac = 1
ac lin 1 10k 10k
let from_3 = abs(v(out))
let xtalk_1 = 20 * log10($from_1_v / $own_v)
let xtalk_3 = 20 * log10(from_3 / $own_v)
let xtalk_db = xtalk_1
if xtalk_3 > xtalk_1
  let xtalk_db = xtalk_3
end
echo "xtalk_db = $&xtalk_db"
.endc
.end

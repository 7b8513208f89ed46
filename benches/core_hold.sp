* core_hold.sp  electrode hold and supply current of the core alone

* ---------------------------------------------------------------------------
* Supplies and VWE
* ---------------------------------------------------------------------------
vdd vdd 0 {vdd}
vwe_source vwe_source 0 1.2
rvwe       vwe_source vwe 1k

* ---------------------------------------------------------------------------
* Core and its loads
* ---------------------------------------------------------------------------
* Each o1 goes into a gain stage, whose own loop holds it at VWE with an
* input resistance far below 1 kohm, and the bias outputs are nMOS sinks
* that the next blocks feed from VDD.
xdut vdd 0 vwe we0 we1 we2 we3 o1_0 o1_1 o1_2 o1_3
+ vdd vdd vdd vdd vdd vdd core
vhold hold 0 1.2
ro1_0 o1_0 hold 1k
ro1_1 o1_1 hold 1k
ro1_2 o1_2 hold 1k
ro1_3 o1_3 hold 1k

* ---------------------------------------------------------------------------
* Electrodes and inputs
* ---------------------------------------------------------------------------
* Channels 0 and 2 step to +10 nA and channels 1 and 3 to -10 nA, then all
* swap, so neighbours pull the shared node vc in opposite directions.
c_we0 we0 0 10p
c_we1 we1 0 10p
c_we2 we2 0 10p
c_we3 we3 0 10p
i_in0 0 we0 pwl(0 0 20u 0 21u  10n 80u  10n 81u -10n)
i_in1 0 we1 pwl(0 0 20u 0 21u -10n 80u -10n 81u  10n)
i_in2 0 we2 pwl(0 0 20u 0 21u  10n 80u  10n 81u -10n)
i_in3 0 we3 pwl(0 0 20u 0 21u -10n 80u -10n 81u  10n)

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------
.control
op
let idd_ua = -i(vdd) * 1e6
echo "idd_ua = $&idd_ua"

tran 0.2u 140u 0 1u
* settled readings at the end of each hold, against VWE
meas tran vwe_a   avg v(vwe) from=70u  to=79u
meas tran vwe_b   avg v(vwe) from=130u to=139u
meas tran we0_a   avg v(we0) from=70u  to=79u
meas tran we1_a   avg v(we1) from=70u  to=79u
meas tran we2_a   avg v(we2) from=70u  to=79u
meas tran we3_a   avg v(we3) from=70u  to=79u
meas tran we0_b   avg v(we0) from=130u to=139u
meas tran we1_b   avg v(we1) from=130u to=139u
meas tran we2_b   avg v(we2) from=130u to=139u
meas tran we3_b   avg v(we3) from=130u to=139u
let hold_a = max(max(abs(we0_a - vwe_a), abs(we1_a - vwe_a)), max(abs(we2_a - vwe_a), abs(we3_a - vwe_a)))
let hold_b = max(max(abs(we0_b - vwe_b), abs(we1_b - vwe_b)), max(abs(we2_b - vwe_b), abs(we3_b - vwe_b)))
let we_dev_mv = max(hold_a, hold_b) * 1e3
echo "we_dev_mv = $&we_dev_mv"
.endc
.end

* ---------------------------------------------------------------------------
* cluster.spice  four-channel readout cluster, top level
* ---------------------------------------------------------------------------

.subckt cluster vdd vddd vss vwe we0 we1 we2 we3 ramp clk rst_n en st sel0 sel1
+ out ready

xreadout vdd vss vwe we0 we1 we2 we3 ramp out
+ on_h0 on_h1 on_h2 on_h3 on_l0 on_l1 on_l2 on_l3
+ inj_h0 inj_h1 inj_h2 inj_h3 inj_l0 inj_l1 inj_l2 inj_l3 readout

* ---------------------------------------------------------------------------
* Channel controller at 1.2 V
* ---------------------------------------------------------------------------
xchsel vddd vss clk rst_n en st sel0 sel1 on0 on1 on2 on3
+ inj0 inj1 inj2 inj3 ready chsel

* ---------------------------------------------------------------------------
* Level shifters and complements
* ---------------------------------------------------------------------------
* One LevelUp per control and a 3.3 V inverter for its complement, so a
* pair can never disagree while VDDD is low.
xlu_on0  vddd vdd vss on0  on_h0  sg13g2_LevelUp
xlu_on1  vddd vdd vss on1  on_h1  sg13g2_LevelUp
xlu_on2  vddd vdd vss on2  on_h2  sg13g2_LevelUp
xlu_on3  vddd vdd vss on3  on_h3  sg13g2_LevelUp
xlu_inj0 vddd vdd vss inj0 inj_h0 sg13g2_LevelUp
xlu_inj1 vddd vdd vss inj1 inj_h1 sg13g2_LevelUp
xlu_inj2 vddd vdd vss inj2 inj_h2 sg13g2_LevelUp
xlu_inj3 vddd vdd vss inj3 inj_h3 sg13g2_LevelUp

xinv_on0  vdd vss on_h0  on_l0  inv33
xinv_on1  vdd vss on_h1  on_l1  inv33
xinv_on2  vdd vss on_h2  on_l2  inv33
xinv_on3  vdd vss on_h3  on_l3  inv33
xinv_inj0 vdd vss inj_h0 inj_l0 inv33
xinv_inj1 vdd vss inj_h1 inj_l1 inv33
xinv_inj2 vdd vss inj_h2 inj_l2 inv33
xinv_inj3 vdd vss inj_h3 inj_l3 inv33

.ends cluster

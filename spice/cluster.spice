* ---------------------------------------------------------------------------
* cluster.spice  four-channel readout cluster, top level
* ---------------------------------------------------------------------------

.subckt cluster vdd vddd vss vwe we0 we1 we2 we3 ramp clk rst_n en st sel0 sel1
+ out ready

xreadout vdd vss vwe we0 we1 we2 we3 ramp out
+ on_h0 on_h1 on_h2 on_h3 on_l0 on_l1 on_l2 on_l3
+ inj_h0 inj_h1 inj_h2 inj_h3 inj_l0 inj_l1 inj_l2 inj_l3 readout

* ---------------------------------------------------------------------------
* Channel controller in d_cosim
* ---------------------------------------------------------------------------
* The deck defines chsel_logic, the d_cosim model of the gate-level netlist,
* because only the deck knows where the compiled image is. Icarus takes the
* ports in the module's order, vectors MSB first.
ain  [clk rst_n en st sel1 sel0]
+    [d_clk d_rst_n d_en d_st d_sel1 d_sel0] chsel_in
achsel [d_clk d_rst_n d_en d_st d_sel1 d_sel0]
+    [d_on3 d_on2 d_on1 d_on0 d_inj3 d_inj2 d_inj1 d_inj0 d_ready] chsel_logic
aout [d_on3 d_on2 d_on1 d_on0 d_inj3 d_inj2 d_inj1 d_inj0 d_ready]
+    [a_on3 a_on2 a_on1 a_on0 a_inj3 a_inj2 a_inj1 a_inj0 a_ready] chsel_out

* One threshold at VDDD/2. A bridge with a band passes the unknown state on
* every edge, and the synchronisers then hold it.
.model chsel_in  adc_bridge in_low={vddd/2} in_high={vddd/2}
.model chsel_out dac_bridge out_low=0 out_high={vddd}

* Kit output stages on VDDD
xbuf_on0    on0    a_on0    vddd vss sg13g2_buf_1
xbuf_on1    on1    a_on1    vddd vss sg13g2_buf_1
xbuf_on2    on2    a_on2    vddd vss sg13g2_buf_1
xbuf_on3    on3    a_on3    vddd vss sg13g2_buf_1
xbuf_inj0   inj0   a_inj0   vddd vss sg13g2_buf_1
xbuf_inj1   inj1   a_inj1   vddd vss sg13g2_buf_1
xbuf_inj2   inj2   a_inj2   vddd vss sg13g2_buf_1
xbuf_inj3   inj3   a_inj3   vddd vss sg13g2_buf_1
xbuf_ready  ready  a_ready  vddd vss sg13g2_buf_1

* ---------------------------------------------------------------------------
* Level shifters and complements
* ---------------------------------------------------------------------------
* One LevelUp per control and a 3.3 V inverter for its complement, so a
* pair can never disagree while VDDD is low.
*
* Each LevelUp takes its iovdd through a header in lu_guard. While VDDD is
* absent both inputs of its latch are at 0 V, lvld_n floats to about 1.5 V
* and the output inverter conducts (about 170 uA each at fast_hot) with the
* control half high. lu_guard senses VDDD from the VDD side: below about
* 0.65 V it opens the headers and holds on_h and inj_h low (channel parked,
* injector off), so on_l and inj_l are high. Above it the shifters run as
* before. Design notes 2.6.
xlu_on0  vddd vlu_on0  vss on0  on_h0  sg13g2_LevelUp
xlu_on1  vddd vlu_on1  vss on1  on_h1  sg13g2_LevelUp
xlu_on2  vddd vlu_on2  vss on2  on_h2  sg13g2_LevelUp
xlu_on3  vddd vlu_on3  vss on3  on_h3  sg13g2_LevelUp
xlu_inj0 vddd vlu_inj0 vss inj0 inj_h0 sg13g2_LevelUp
xlu_inj1 vddd vlu_inj1 vss inj1 inj_h1 sg13g2_LevelUp
xlu_inj2 vddd vlu_inj2 vss inj2 inj_h2 sg13g2_LevelUp
xlu_inj3 vddd vlu_inj3 vss inj3 inj_h3 sg13g2_LevelUp

* Ports: vlu0 to vlu7, then the held outputs out0 to out7, on first.
xguard vdd vss vddd vlu_on0 vlu_on1 vlu_on2 vlu_on3
+ vlu_inj0 vlu_inj1 vlu_inj2 vlu_inj3
+ on_h0 on_h1 on_h2 on_h3 inj_h0 inj_h1 inj_h2 inj_h3 lu_guard

xinv_on0  vdd vss on_h0  on_l0  inv33
xinv_on1  vdd vss on_h1  on_l1  inv33
xinv_on2  vdd vss on_h2  on_l2  inv33
xinv_on3  vdd vss on_h3  on_l3  inv33
xinv_inj0 vdd vss inj_h0 inj_l0 inv33
xinv_inj1 vdd vss inj_h1 inj_l1 inv33
xinv_inj2 vdd vss inj_h2 inj_l2 inv33
xinv_inj3 vdd vss inj_h3 inj_l3 inv33

.ends cluster

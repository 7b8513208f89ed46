* ---------------------------------------------------------------------------
* readout.spice  analog part of the cluster
* ---------------------------------------------------------------------------

.subckt readout vdd vss vwe we0 we1 we2 we3 ramp out
+ on_h0 on_h1 on_h2 on_h3 on_l0 on_l1 on_l2 on_l3
+ inj_h0 inj_h1 inj_h2 inj_h3 inj_l0 inj_l1 inj_l2 inj_l3

* ---------------------------------------------------------------------------
* Front end and gain stages
* ---------------------------------------------------------------------------
xcore vdd vss vwe we0 we1 we2 we3 o1_0 o1_1 o1_2 o1_3
+ ib_g0 ib_g1 ib_g2 ib_g3 ib_tia ib_vref core

xgain0 vdd vss vwe o1_0 o2_0 ib_g0 gain_stage
xgain1 vdd vss vwe o1_1 o2_1 ib_g1 gain_stage
xgain2 vdd vss vwe o1_2 o2_2 ib_g2 gain_stage
xgain3 vdd vss vwe o1_3 o2_3 ib_g3 gain_stage

* ---------------------------------------------------------------------------
* Mux, TIA and references
* ---------------------------------------------------------------------------
xmux vdd vss o2_0 o2_1 o2_2 o2_3 sum vpark
+ on_h0 on_h1 on_h2 on_h3 on_l0 on_l1 on_l2 on_l3 mux

xtia  vdd vss sum vmid out ib_tia tia
xvref vdd vss vmid vpark ib_vref vref

* ---------------------------------------------------------------------------
* Self-test injectors
* ---------------------------------------------------------------------------
xinj0 vdd vss ramp we0 inj_h0 inj_l0 injector
xinj1 vdd vss ramp we1 inj_h1 inj_l1 injector
xinj2 vdd vss ramp we2 inj_h2 inj_l2 injector
xinj3 vdd vss ramp we3 inj_h3 inj_l3 injector

* ---------------------------------------------------------------------------
* Estimated route loads between blocks
* ---------------------------------------------------------------------------
* About 0.2 fF/um of Metal2 to Metal3 over the lengths of the planned floor
* plan, until the cluster is drawn.
cw_o1_0 o1_0 vss 10f
cw_o1_1 o1_1 vss 10f
cw_o1_2 o1_2 vss 10f
cw_o1_3 o1_3 vss 10f
cw_o2_0 o2_0 vss 20f
cw_o2_1 o2_1 vss 20f
cw_o2_2 o2_2 vss 20f
cw_o2_3 o2_3 vss 20f
cw_sum   sum   vss 30f
cw_vpark vpark vss 30f
cw_vmid  vmid  vss 20f
cw_out   out   vss 20f

.ends readout

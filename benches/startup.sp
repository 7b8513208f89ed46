* startup.sp  supply ramps from 0 V in both orders

.include $ROOT/spice/core.spice
.include $ROOT/build/spice/chsel.spice
.include $ROOT/spice/readout.spice
.include $ROOT/spice/cluster.spice

* ---------------------------------------------------------------------------
* Supplies ramped from 0 V
* ---------------------------------------------------------------------------
.param ramp=10u vdd_start=0 vddd_start=20u
vdd  vdd  0 pwl(0 0 {vdd_start}  0 {vdd_start + ramp}  {vdd})
vddd vddd 0 pwl(0 0 {vddd_start} 0 {vddd_start + ramp} {vddd})
vwe_source vwe_source 0 1.2
rvwe       vwe_source vwe 1k

* ---------------------------------------------------------------------------
* Cluster held in reset, pins through 1 kohm
* ---------------------------------------------------------------------------
xdut vdd vddd 0 vwe we0 we1 we2 we3 ramp clk rst_n en st sel0 sel1 out ready
+ cluster
rramp  ramp  0 1k
rclk   clk   0 1k
rrst_n rst_n 0 1k
ren    en    0 1k
rst    st    0 1k
rsel0  sel0  0 1k
rsel1  sel1  0 1k
cload  out   0 50p
rload  out   0 1meg
cready ready 0 20f
c_we0 we0 0 10p
c_we1 we1 0 10p
c_we2 we2 0 10p
c_we3 we3 0 10p

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------
* Each case runs 2 ms past the later ramp. The post script takes the supply
* current and WE there.
.control
alterparam ramp = 10u
alterparam vdd_start = 20u
alterparam vddd_start = 0
reset
tran 1u 2.1m 0 5u
wrdata startup_fast_vddd_first.dat i(vdd) v(vdd) v(vwe) v(we0) v(we1) v(we2) v(we3)

alterparam vdd_start = 0
alterparam vddd_start = 20u
reset
tran 1u 2.1m 0 5u
wrdata startup_fast_vdd_first.dat i(vdd) v(vdd) v(vwe) v(we0) v(we1) v(we2) v(we3)

alterparam ramp = 10m
alterparam vdd_start = 10m
alterparam vddd_start = 0
reset
tran 10u 22.1m 0 20u
wrdata startup_slow_vddd_first.dat i(vdd) v(vdd) v(vwe) v(we0) v(we1) v(we2) v(we3)

alterparam vdd_start = 0
alterparam vddd_start = 10m
reset
tran 10u 22.1m 0 20u
wrdata startup_slow_vdd_first.dat i(vdd) v(vdd) v(vwe) v(we0) v(we1) v(we2) v(we3)
.endc
.end

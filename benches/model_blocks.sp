* model_blocks.sp  block responses and noise for the readout model

.include $ROOT/spice/core.spice

* ---------------------------------------------------------------------------
* Supplies and VWE
* ---------------------------------------------------------------------------
vdd vdd 0 {vdd}
vwe_source vwe_source 0 1.2
rvwe       vwe_source vwe 1k

* ---------------------------------------------------------------------------
* Pixels
* ---------------------------------------------------------------------------
* Each pixel output is held at the gain stage's input level (VWE) through a
* noiseless 1 ohm sense resistor, so v(p1_k, hold1) reads its current in A.
* Pixels 0 to 2 see 10 pF, no added capacitance and 5 pF at WE, which
* separates the pixel's current noise from its OTA's voltage noise.
xcore vdd 0 vwe we0 we1 we2 we3 p1_0 p1_1 p1_2 p1_3
+ ib_g0 ib_g1 ib_g2 ib_g3 ib_tia ib_vref core

xinj0 vdd 0 0 we0 0 vdd injector
xinj1 vdd 0 0 we1 0 vdd injector
xinj2 vdd 0 0 we2 0 vdd injector
xinj3 vdd 0 0 we3 0 vdd injector

c_we0 we0 0 10p
c_we2 we2 0 5p
c_we3 we3 0 10p
i_pix0 0 we0 dc 0 ac 1
i_pix1 0 we1 dc 0 ac 1
i_pix2 0 we2 dc 0 ac 1

v_hold1 hold1 0 1.2
r_p1_0 p1_0 hold1 1 noisy=0
r_p1_1 p1_1 hold1 1 noisy=0
r_p1_2 p1_2 hold1 1 noisy=0
r_p1_3 p1_3 hold1 1 noisy=0

* bias outputs without their blocks, held near their diode levels
v_ib_g1 ib_g1 0 {vdd-1.25}
v_ib_g2 ib_g2 0 {vdd-1.25}
v_ib_g3 ib_g3 0 {vdd-1.25}

* ---------------------------------------------------------------------------
* Gain stage
* ---------------------------------------------------------------------------
* Input fed as from a pixel output, output held at VMID like the mux and TIA
xgain0 vdd 0 vwe g1 g2 ib_g0 gain_stage
cw_g1 g1 0 10f
cw_g2 g2 0 20f
i_gain 0 g1 dc 0 ac 1
v_hold2 hold2 0 {vdd/2}
r_g2 g2 hold2 1 noisy=0

* ---------------------------------------------------------------------------
* Mux, TIA and references
* ---------------------------------------------------------------------------
* Input m0 fed as from a gain-stage output, channel 0 on, 1 to 3 parked
xmux vdd 0 m0 m1 m2 m3 sum vpark
+ vdd 0 0 0 0 vdd vdd vdd mux
xtia  vdd 0 sum vmid out ib_tia tia
xvref vdd 0 vmid vpark ib_vref vref

i_tia 0 m0 dc 0 ac 1
cw_m0 m0 0 20f
cw_m1 m1 0 20f
cw_m2 m2 0 20f
cw_m3 m3 0 20f
cw_sum   sum   0 30f
cw_vpark vpark 0 30f
cw_vmid  vmid  0 20f
cw_out   out   0 20f
cload out 0 50p
rload out 0 1meg

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------
.control
op
let pixel_dc_na = (v(p1_0) - v(hold1)) * 1e9
let gain_dc_na = (v(g2) - v(hold2)) * 1e9
let tia_dc_mv = (v(out) - v(vmid)) * 1e3
let vmid_v = v(vmid)
echo "pixel_dc_na = $&pixel_dc_na"
echo "gain_dc_na = $&gain_dc_na"
echo "tia_dc_mv = $&tia_dc_mv"
echo "vmid_v = $&vmid_v"

ac dec 20 10 1meg
let a_pix = v(p1_0) - v(hold1)
let b_gain = v(g2) - v(hold2)
let z_tia = v(out)
let a_re = real(a_pix)
let a_im = imag(a_pix)
let b_re = real(b_gain)
let b_im = imag(b_gain)
let z_re = real(z_tia)
let z_im = imag(z_tia)
wrdata model_blocks_ac.dat a_re a_im b_re b_im z_re z_im

noise v(p1_0,hold1) i_pix0 dec 20 10 10k
setplot noise1
wrdata noise_pixel_10p.dat inoise_spectrum
noise v(p1_1,hold1) i_pix1 dec 20 10 10k
setplot noise3
wrdata noise_pixel_0p.dat inoise_spectrum
noise v(p1_2,hold1) i_pix2 dec 20 10 10k
setplot noise5
wrdata noise_pixel_5p.dat inoise_spectrum
noise v(g2,hold2) i_gain dec 20 10 10k
setplot noise7
wrdata noise_gain.dat inoise_spectrum
noise v(out) i_tia dec 20 10 10k
setplot noise9
wrdata noise_tia.dat inoise_spectrum
.endc
.end

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
ota_shared.sch  shared OTA half, common-node loop and bias
------------------------------------------------------------} -400 -1100 0 0 0.4 0.4 {}
C {iopin.sym} -400 -960 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -940 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -920 0 0 {name=p3 lab=vwe}
C {iopin.sym} -400 -900 0 0 {name=p4 lab=vc}
C {opin.sym} -400 -880 0 0 {name=p5 lab=vlp}
C {opin.sym} -400 -860 0 0 {name=p6 lab=vlpc}
C {opin.sym} -400 -840 0 0 {name=p7 lab=vsn}
C {opin.sym} -400 -820 0 0 {name=p8 lab=vcn}
C {iopin.sym} -400 -800 0 0 {name=p9 lab=ib_g0}
C {iopin.sym} -400 -780 0 0 {name=p10 lab=ib_g1}
C {iopin.sym} -400 -760 0 0 {name=p11 lab=ib_g2}
C {iopin.sym} -400 -740 0 0 {name=p12 lab=ib_g3}
C {iopin.sym} -400 -720 0 0 {name=p13 lab=ib_tia}
C {iopin.sym} -400 -700 0 0 {name=p14 lab=ib_vref}
T {PTAT beta multiplier} 0 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -800 0 0 {name=Mbp1 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -830 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -800 0 0 {name=l2 lab=pgate}
C {lab_pin.sym} 20 -770 0 1 {name=l3 lab=ngate}
C {lab_pin.sym} 20 -800 0 1 {name=l4 lab=vdd}
T {50 nA per unit, long for supply rejection} 110 -824 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -600 0 0 {name=Mbn1 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l5 lab=ngate}
C {lab_pin.sym} -20 -600 0 0 {name=l6 lab=ngate}
C {lab_pin.sym} 20 -570 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -600 0 1 {name=l8 lab=vss}
T {unit nMOS, 50 nA in weak inversion} 110 -624 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -800 0 0 {name=Mbp2 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -830 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 580 -800 0 0 {name=l10 lab=pgate}
C {lab_pin.sym} 620 -770 0 1 {name=l11 lab=pgate}
C {lab_pin.sym} 620 -800 0 1 {name=l12 lab=vdd}
T {diode side of the core mirror, same as Mbp1} 710 -824 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 -600 0 0 {name=Rb w=0.5u l=18.8u model=rhigh body=vss spiceprefix=X b=19 m=1}
C {lab_pin.sym} 600 -630 0 1 {name=l13 lab=beta_src}
C {lab_pin.sym} 600 -570 0 1 {name=l14 lab=vss}
T {rhigh, about 1.2 Mohm; every current scales
as T/R} 690 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -800 0 0 {name=Mbk1 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -830 0 1 {name=l15 lab=pgate}
C {lab_pin.sym} 1180 -800 0 0 {name=l16 lab=ngate}
C {lab_pin.sym} 1220 -770 0 1 {name=l17 lab=beta_src}
C {lab_pin.sym} 1220 -800 0 1 {name=l18 lab=vss}
T {K = 8 copies of the unit; I = n Ut ln8 / Rb} 1310 -824 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -700 0 0 {name=Mbk2 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -730 0 1 {name=l19 lab=pgate}
C {lab_pin.sym} 1180 -700 0 0 {name=l20 lab=ngate}
C {lab_pin.sym} 1220 -670 0 1 {name=l21 lab=beta_src}
C {lab_pin.sym} 1220 -700 0 1 {name=l22 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -600 0 0 {name=Mbk3 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -630 0 1 {name=l23 lab=pgate}
C {lab_pin.sym} 1180 -600 0 0 {name=l24 lab=ngate}
C {lab_pin.sym} 1220 -570 0 1 {name=l25 lab=beta_src}
C {lab_pin.sym} 1220 -600 0 1 {name=l26 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -500 0 0 {name=Mbk4 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -530 0 1 {name=l27 lab=pgate}
C {lab_pin.sym} 1180 -500 0 0 {name=l28 lab=ngate}
C {lab_pin.sym} 1220 -470 0 1 {name=l29 lab=beta_src}
C {lab_pin.sym} 1220 -500 0 1 {name=l30 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -400 0 0 {name=Mbk5 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 1 {name=l31 lab=pgate}
C {lab_pin.sym} 1180 -400 0 0 {name=l32 lab=ngate}
C {lab_pin.sym} 1220 -370 0 1 {name=l33 lab=beta_src}
C {lab_pin.sym} 1220 -400 0 1 {name=l34 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -300 0 0 {name=Mbk6 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 1 {name=l35 lab=pgate}
C {lab_pin.sym} 1180 -300 0 0 {name=l36 lab=ngate}
C {lab_pin.sym} 1220 -270 0 1 {name=l37 lab=beta_src}
C {lab_pin.sym} 1220 -300 0 1 {name=l38 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -200 0 0 {name=Mbk7 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=l39 lab=pgate}
C {lab_pin.sym} 1180 -200 0 0 {name=l40 lab=ngate}
C {lab_pin.sym} 1220 -170 0 1 {name=l41 lab=beta_src}
C {lab_pin.sym} 1220 -200 0 1 {name=l42 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -100 0 0 {name=Mbk8 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 1 {name=l43 lab=pgate}
C {lab_pin.sym} 1180 -100 0 0 {name=l44 lab=ngate}
C {lab_pin.sym} 1220 -70 0 1 {name=l45 lab=beta_src}
C {lab_pin.sym} 1220 -100 0 1 {name=l46 lab=vss}
T {start-up} 0 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=Msup l=10u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l48 lab=pgate}
C {lab_pin.sym} 20 -170 0 1 {name=l49 lab=start}
C {lab_pin.sym} 20 -200 0 1 {name=l50 lab=vdd}
T {ten units (0.4 uA at ff, wcs rhigh, 0 C), so it outruns
the sink stack at least ten times and sits in triode} 110 -224 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -450 -60 0 0 {name=Msdn1 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -430 -90 0 1 {name=l235 lab=start}
C {lab_pin.sym} -470 -60 0 0 {name=l236 lab=start}
C {lab_pin.sym} -430 -30 0 1 {name=l237 lab=sdn1}
C {lab_pin.sym} -430 -60 0 1 {name=l238 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 -60 0 0 {name=Msdn2 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -90 0 1 {name=l239 lab=sdn1}
C {lab_pin.sym} -320 -60 0 0 {name=l240 lab=sdn1}
C {lab_pin.sym} -280 -30 0 1 {name=l241 lab=sdn2}
C {lab_pin.sym} -280 -60 0 1 {name=l242 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -150 -60 0 0 {name=Msdn3 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -130 -90 0 1 {name=l243 lab=sdn2}
C {lab_pin.sym} -170 -60 0 0 {name=l244 lab=sdn2}
C {lab_pin.sym} -130 -30 0 1 {name=l245 lab=sdn3}
C {lab_pin.sym} -130 -60 0 1 {name=l246 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -60 0 0 {name=Msdn4 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l247 lab=sdn3}
C {lab_pin.sym} -20 -60 0 0 {name=l248 lab=sdn3}
C {lab_pin.sym} 20 -30 0 1 {name=l249 lab=vss}
C {lab_pin.sym} 20 -60 0 1 {name=l250 lab=vss}
T {always-on sink: four diode-connected units in
subthreshold, 16 nA at ff, 0 C, 3.6 V and 60 pA at
ss, 0 C, 3.0 V. A gate on vdd would carry 15 uA per
device, so it could never be outrun by a bias copy.} 110 -84 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 80 0 0 {name=Cstart model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 0 50 0 1 {name=l55 lab=start}
C {lab_pin.sym} 0 110 0 1 {name=l56 lab=vss}
T {holds start low during the supply ramp} 90 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -200 0 0 {name=Mkick l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 580 -200 0 0 {name=l58 lab=start}
C {lab_pin.sym} 620 -170 0 1 {name=l59 lab=ngate}
C {lab_pin.sym} 620 -200 0 1 {name=l60 lab=vdd}
T {injects into ngate while start is low} 710 -224 0 0 0.2 0.2 {}
T {Ib1 sink replica} 1800 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -800 0 0 {name=Mfeed_sink l=10u w=1.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -830 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1780 -800 0 0 {name=l62 lab=pgate}
C {lab_pin.sym} 1820 -770 0 1 {name=l63 lab=vsn}
C {lab_pin.sym} 1820 -800 0 1 {name=l64 lab=vdd}
T {0.8 unit, Ib1 about 38 nA into the sink
replica. The pixel offset scales with Ib1} 1910 -824 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -660 0 0 {name=Mrcasc l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -690 0 1 {name=l65 lab=vsn}
C {lab_pin.sym} 1780 -660 0 0 {name=l66 lab=vsn}
C {lab_pin.sym} 1820 -630 0 1 {name=l67 lab=rep_casc}
C {lab_pin.sym} 1820 -660 0 1 {name=l68 lab=vss}
T {same cascode as in the pixel sinks} 1910 -684 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -560 0 0 {name=Mrsink l=5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -590 0 1 {name=l69 lab=rep_casc}
C {lab_pin.sym} 1780 -560 0 0 {name=l70 lab=vsn}
C {lab_pin.sym} 1820 -530 0 1 {name=l71 lab=rep_src}
C {lab_pin.sym} 1820 -560 0 1 {name=l72 lab=vss}
T {replica of the pixel Ib1 sink; vsn is its
gate} 1910 -584 0 0 0.2 0.2 {}
T {same stack as in the pixel sinks} 1910 -484 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -460 0 0 {name=Mrdeg1 l=10u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -490 0 1 {name=l73 lab=rep_src}
C {lab_pin.sym} 1780 -460 0 0 {name=l74 lab=vsn}
C {lab_pin.sym} 1820 -430 0 1 {name=l75 lab=rep_deg1}
C {lab_pin.sym} 1820 -460 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -360 0 0 {name=Mrdeg2 l=10u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -390 0 1 {name=l77 lab=rep_deg1}
C {lab_pin.sym} 1780 -360 0 0 {name=l78 lab=vsn}
C {lab_pin.sym} 1820 -330 0 1 {name=l79 lab=rep_deg2}
C {lab_pin.sym} 1820 -360 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -260 0 0 {name=Mrdeg3 l=10u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -290 0 1 {name=l81 lab=rep_deg2}
C {lab_pin.sym} 1780 -260 0 0 {name=l82 lab=vsn}
C {lab_pin.sym} 1820 -230 0 1 {name=l83 lab=rep_deg3}
C {lab_pin.sym} 1820 -260 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -160 0 0 {name=Mrdeg4 l=10u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -190 0 1 {name=l85 lab=rep_deg3}
C {lab_pin.sym} 1780 -160 0 0 {name=l86 lab=vsn}
C {lab_pin.sym} 1820 -130 0 1 {name=l87 lab=rep_deg4}
C {lab_pin.sym} 1820 -160 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -60 0 0 {name=Mrdeg5 l=10u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -90 0 1 {name=l89 lab=rep_deg4}
C {lab_pin.sym} 1780 -60 0 0 {name=l90 lab=vsn}
C {lab_pin.sym} 1820 -30 0 1 {name=l91 lab=rep_deg5}
C {lab_pin.sym} 1820 -60 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 40 0 0 {name=Mrdeg6 l=10u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 10 0 1 {name=l93 lab=rep_deg5}
C {lab_pin.sym} 1780 40 0 0 {name=l94 lab=vsn}
C {lab_pin.sym} 1820 70 0 1 {name=l95 lab=rep_deg6}
C {lab_pin.sym} 1820 40 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 140 0 0 {name=Mrdeg7 l=10u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 110 0 1 {name=l97 lab=rep_deg6}
C {lab_pin.sym} 1780 140 0 0 {name=l98 lab=vsn}
C {lab_pin.sym} 1820 170 0 1 {name=l99 lab=rep_deg7}
C {lab_pin.sym} 1820 140 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 240 0 0 {name=Mrdeg8 l=10u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 210 0 1 {name=l101 lab=rep_deg7}
C {lab_pin.sym} 1780 240 0 0 {name=l102 lab=vsn}
C {lab_pin.sym} 1820 270 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1820 240 0 1 {name=l104 lab=vss}
T {bias sink cascode gate} 2400 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -800 0 0 {name=Mfeed_snc l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -830 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 2380 -800 0 0 {name=l106 lab=pgate}
C {lab_pin.sym} 2420 -770 0 1 {name=l107 lab=vsnc}
C {lab_pin.sym} 2420 -800 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -660 0 0 {name=Msnc1 l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -690 0 1 {name=l109 lab=vsnc}
C {lab_pin.sym} 2380 -660 0 0 {name=l110 lab=vsnc}
C {lab_pin.sym} 2420 -630 0 1 {name=l111 lab=vsnc_mid}
C {lab_pin.sym} 2420 -660 0 1 {name=l112 lab=vss}
T {two stacked diodes at 25 nA, about 1.5 V} 2510 -684 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -560 0 0 {name=Msnc2 l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -590 0 1 {name=l113 lab=vsnc_mid}
C {lab_pin.sym} 2380 -560 0 0 {name=l114 lab=vsnc_mid}
C {lab_pin.sym} 2420 -530 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 2420 -560 0 1 {name=l116 lab=vss}
T {same as Msnc1} 2510 -584 0 0 0.2 0.2 {}
T {OTA load cascode gate} 3000 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -800 0 0 {name=Mlpc1 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -830 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 2980 -800 0 0 {name=l118 lab=vlpc}
C {lab_pin.sym} 3020 -770 0 1 {name=l119 lab=vlpc_stack1}
C {lab_pin.sym} 3020 -800 0 1 {name=l120 lab=vdd}
T {small W/L diode at 50 nA, leaves about 0.3 V
across every OTA load} 3110 -824 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -700 0 0 {name=Mlpc2 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -730 0 1 {name=l121 lab=vlpc_stack1}
C {lab_pin.sym} 2980 -700 0 0 {name=l122 lab=vlpc}
C {lab_pin.sym} 3020 -670 0 1 {name=l123 lab=vlpc_stack2}
C {lab_pin.sym} 3020 -700 0 1 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -600 0 0 {name=Mlpc3 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -630 0 1 {name=l125 lab=vlpc_stack2}
C {lab_pin.sym} 2980 -600 0 0 {name=l126 lab=vlpc}
C {lab_pin.sym} 3020 -570 0 1 {name=l127 lab=vlpc}
C {lab_pin.sym} 3020 -600 0 1 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 -460 0 0 {name=Mdrain_lpc_c l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -490 0 1 {name=l129 lab=vlpc}
C {lab_pin.sym} 2980 -460 0 0 {name=l130 lab=vsnc}
C {lab_pin.sym} 3020 -430 0 1 {name=l131 lab=lpc_sink}
C {lab_pin.sym} 3020 -460 0 1 {name=l132 lab=vss}
T {cascode of the 50 nA sink} 3110 -484 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 -360 0 0 {name=Mdrain_lpc l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -390 0 1 {name=l133 lab=lpc_sink}
C {lab_pin.sym} 2980 -360 0 0 {name=l134 lab=ngate}
C {lab_pin.sym} 3020 -330 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 3020 -360 0 1 {name=l136 lab=vss}
T {one core unit, 50 nA} 3110 -384 0 0 0.2 0.2 {}
T {shared half} 3600 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 -800 0 0 {name=Mload l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -830 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 3580 -800 0 0 {name=l138 lab=vlp}
C {lab_pin.sym} 3620 -770 0 1 {name=l139 lab=shared_mid}
C {lab_pin.sym} 3620 -800 0 1 {name=l140 lab=vdd}
T {diode through its cascode; vlp mirrors the
shared half current into every segment} 3710 -824 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 -700 0 0 {name=Mloadc l=2u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -730 0 1 {name=l141 lab=shared_mid}
C {lab_pin.sym} 3580 -700 0 0 {name=l142 lab=vlpc}
C {lab_pin.sym} 3620 -670 0 1 {name=l143 lab=vlp}
C {lab_pin.sym} 3620 -700 0 1 {name=l144 lab=vdd}
T {same cascode as in every segment} 3710 -724 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 -560 0 0 {name=Mincasc l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -590 0 1 {name=l145 lab=vlp}
C {lab_pin.sym} 3580 -560 0 0 {name=l146 lab=vcn}
C {lab_pin.sym} 3620 -530 0 1 {name=l147 lab=shared_in_drain}
C {lab_pin.sym} 3620 -560 0 1 {name=l148 lab=vss}
T {same input cascode as in every segment} 3710 -584 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 -460 0 0 {name=Minput l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -490 0 1 {name=l149 lab=shared_in_drain}
C {lab_pin.sym} 3580 -460 0 0 {name=l150 lab=vwe}
C {lab_pin.sym} 3620 -430 0 1 {name=l151 lab=vc}
C {lab_pin.sym} 3620 -460 0 1 {name=l152 lab=vss}
T {VWE half, matched to the pixel Minput} 3710 -484 0 0 0.2 0.2 {}
T {vc loop} 4200 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 -800 0 0 {name=Mref l=10u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 -830 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 4180 -800 0 0 {name=l154 lab=pgate}
C {lab_pin.sym} 4220 -770 0 1 {name=l155 lab=ref_mid}
C {lab_pin.sym} 4220 -800 0 1 {name=l156 lab=vdd}
T {300 nA reference for the shared half} 4310 -824 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 -700 0 0 {name=Mrefc l=2u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 -730 0 1 {name=l157 lab=ref_mid}
C {lab_pin.sym} 4180 -700 0 0 {name=l158 lab=vlpc}
C {lab_pin.sym} 4220 -670 0 1 {name=l159 lab=sense}
C {lab_pin.sym} 4220 -700 0 1 {name=l160 lab=vdd}
T {same cascode as Mloadc} 4310 -724 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 -560 0 0 {name=Mcopyc l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 -590 0 1 {name=l161 lab=sense}
C {lab_pin.sym} 4180 -560 0 0 {name=l162 lab=vcn}
C {lab_pin.sym} 4220 -530 0 1 {name=l163 lab=copy_drain}
C {lab_pin.sym} 4220 -560 0 1 {name=l164 lab=vss}
T {same input cascode as in every segment} 4310 -584 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 -460 0 0 {name=Mcopy l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 -490 0 1 {name=l165 lab=copy_drain}
C {lab_pin.sym} 4180 -460 0 0 {name=l166 lab=vwe}
C {lab_pin.sym} 4220 -430 0 1 {name=l167 lab=vc}
C {lab_pin.sym} 4220 -460 0 1 {name=l168 lab=vss}
T {copy of the VWE half; compares its current
with Mref} 4310 -484 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4800 -800 0 0 {name=Minject l=10u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 -830 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 4780 -800 0 0 {name=l170 lab=sense}
C {lab_pin.sym} 4820 -770 0 1 {name=l171 lab=vc}
C {lab_pin.sym} 4820 -800 0 1 {name=l172 lab=vdd}
T {returns the tail current that the six halves
do not take} 4910 -824 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4800 -600 0 0 {name=Cloop model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 4800 -630 0 1 {name=l173 lab=sense}
C {lab_pin.sym} 4800 -570 0 1 {name=l174 lab=vdd}
T {2 pF keeps the vc loop below the pixel
loops, which it would otherwise ring with} 4890 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4800 -420 0 0 {name=Mtail l=2u w=96u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 -450 0 1 {name=l175 lab=vc}
C {lab_pin.sym} 4780 -420 0 0 {name=l176 lab=ngate}
C {lab_pin.sym} 4820 -390 0 1 {name=l177 lab=vss}
C {lab_pin.sym} 4820 -420 0 1 {name=l178 lab=vss}
T {48 units, 2.4 uA; 1.8 uA for six halves, and
0.6 uA through Minject, so a 3 sigma tail-to-half
mismatch still leaves it in control} 4910 -444 0 0 0.2 0.2 {}
T {input cascode gate} 5400 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5400 -800 0 0 {name=Mshift_src l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5420 -830 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 5380 -800 0 0 {name=l180 lab=pgate}
C {lab_pin.sym} 5420 -770 0 1 {name=l181 lab=vcn}
C {lab_pin.sym} 5420 -800 0 1 {name=l182 lab=vdd}
T {25 nA} 5510 -824 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5400 -660 0 0 {name=Mshift l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5420 -690 0 1 {name=l183 lab=vcn}
C {lab_pin.sym} 5380 -660 0 0 {name=l184 lab=vwe}
C {lab_pin.sym} 5420 -630 0 1 {name=l185 lab=vss}
C {lab_pin.sym} 5420 -660 0 1 {name=l186 lab=vcn}
T {follower, vcn = vwe + Vsg, so the cascodes
track VWE} 5510 -684 0 0 0.2 0.2 {}
T {bias outputs} 6000 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6000 -800 0 0 {name=Mout_c0 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6020 -830 0 1 {name=l187 lab=ib_g0}
C {lab_pin.sym} 5980 -800 0 0 {name=l188 lab=vsnc}
C {lab_pin.sym} 6020 -770 0 1 {name=l189 lab=ib_g0_mid}
C {lab_pin.sym} 6020 -800 0 1 {name=l190 lab=vss}
T {cascoded sinks; 200 nA for ib_g, 1 uA for
ib_tia and ib_vref} 6110 -824 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6000 -700 0 0 {name=Mout0 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6020 -730 0 1 {name=l191 lab=ib_g0_mid}
C {lab_pin.sym} 5980 -700 0 0 {name=l192 lab=ngate}
C {lab_pin.sym} 6020 -670 0 1 {name=l193 lab=vss}
C {lab_pin.sym} 6020 -700 0 1 {name=l194 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 6300 -800 0 0 {name=Mout_c1 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6320 -830 0 1 {name=l195 lab=ib_g1}
C {lab_pin.sym} 6280 -800 0 0 {name=l196 lab=vsnc}
C {lab_pin.sym} 6320 -770 0 1 {name=l197 lab=ib_g1_mid}
C {lab_pin.sym} 6320 -800 0 1 {name=l198 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 6300 -700 0 0 {name=Mout1 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6320 -730 0 1 {name=l199 lab=ib_g1_mid}
C {lab_pin.sym} 6280 -700 0 0 {name=l200 lab=ngate}
C {lab_pin.sym} 6320 -670 0 1 {name=l201 lab=vss}
C {lab_pin.sym} 6320 -700 0 1 {name=l202 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 6600 -800 0 0 {name=Mout_c2 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6620 -830 0 1 {name=l203 lab=ib_g2}
C {lab_pin.sym} 6580 -800 0 0 {name=l204 lab=vsnc}
C {lab_pin.sym} 6620 -770 0 1 {name=l205 lab=ib_g2_mid}
C {lab_pin.sym} 6620 -800 0 1 {name=l206 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 6600 -700 0 0 {name=Mout2 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6620 -730 0 1 {name=l207 lab=ib_g2_mid}
C {lab_pin.sym} 6580 -700 0 0 {name=l208 lab=ngate}
C {lab_pin.sym} 6620 -670 0 1 {name=l209 lab=vss}
C {lab_pin.sym} 6620 -700 0 1 {name=l210 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 6900 -800 0 0 {name=Mout_c3 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6920 -830 0 1 {name=l211 lab=ib_g3}
C {lab_pin.sym} 6880 -800 0 0 {name=l212 lab=vsnc}
C {lab_pin.sym} 6920 -770 0 1 {name=l213 lab=ib_g3_mid}
C {lab_pin.sym} 6920 -800 0 1 {name=l214 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 6900 -700 0 0 {name=Mout3 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6920 -730 0 1 {name=l215 lab=ib_g3_mid}
C {lab_pin.sym} 6880 -700 0 0 {name=l216 lab=ngate}
C {lab_pin.sym} 6920 -670 0 1 {name=l217 lab=vss}
C {lab_pin.sym} 6920 -700 0 1 {name=l218 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 7200 -800 0 0 {name=Mout_c4 l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7220 -830 0 1 {name=l219 lab=ib_tia}
C {lab_pin.sym} 7180 -800 0 0 {name=l220 lab=vsnc}
C {lab_pin.sym} 7220 -770 0 1 {name=l221 lab=ib_tia_mid}
C {lab_pin.sym} 7220 -800 0 1 {name=l222 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 7200 -700 0 0 {name=Mout4 l=2u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7220 -730 0 1 {name=l223 lab=ib_tia_mid}
C {lab_pin.sym} 7180 -700 0 0 {name=l224 lab=ngate}
C {lab_pin.sym} 7220 -670 0 1 {name=l225 lab=vss}
C {lab_pin.sym} 7220 -700 0 1 {name=l226 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 7500 -800 0 0 {name=Mout_c5 l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7520 -830 0 1 {name=l227 lab=ib_vref}
C {lab_pin.sym} 7480 -800 0 0 {name=l228 lab=vsnc}
C {lab_pin.sym} 7520 -770 0 1 {name=l229 lab=ib_vref_mid}
C {lab_pin.sym} 7520 -800 0 1 {name=l230 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 7500 -700 0 0 {name=Mout5 l=2u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7520 -730 0 1 {name=l231 lab=ib_vref_mid}
C {lab_pin.sym} 7480 -700 0 0 {name=l232 lab=ngate}
C {lab_pin.sym} 7520 -670 0 1 {name=l233 lab=vss}
C {lab_pin.sym} 7520 -700 0 1 {name=l234 lab=vss}

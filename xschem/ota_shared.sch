v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
ota_shared.sch  shared OTA half, common-node loop and bias
------------------------------------------------------------} -40 -1040 0 0 0.4 0.4 {}
C {iopin.sym} -40 -960 0 0 {name=p1 lab=vdd}
C {iopin.sym} -40 -940 0 0 {name=p2 lab=vss}
C {ipin.sym} -40 -920 0 0 {name=p3 lab=vwe}
C {iopin.sym} -40 -900 0 0 {name=p4 lab=vc}
C {opin.sym} -40 -880 0 0 {name=p5 lab=vlp}
C {opin.sym} -40 -860 0 0 {name=p6 lab=vlpc}
C {opin.sym} -40 -840 0 0 {name=p7 lab=vsn}
C {opin.sym} -40 -820 0 0 {name=p8 lab=vcn}
C {iopin.sym} -40 -800 0 0 {name=p9 lab=ib_g0}
C {iopin.sym} -40 -780 0 0 {name=p10 lab=ib_g1}
C {iopin.sym} -40 -760 0 0 {name=p11 lab=ib_g2}
C {iopin.sym} -40 -740 0 0 {name=p12 lab=ib_g3}
C {iopin.sym} -40 -720 0 0 {name=p13 lab=ib_tia}
C {iopin.sym} -40 -700 0 0 {name=p14 lab=ib_vref}
T {PTAT beta multiplier} 0 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -800 0 0 {name=Mbp1 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -830 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -800 0 0 {name=l2 lab=pgate}
C {lab_pin.sym} 20 -770 0 1 {name=l3 lab=ngate}
C {lab_pin.sym} 20 -800 0 1 {name=l4 lab=vdd}
T {50 nA per unit, long for supply rejection} 110 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -600 0 0 {name=Mbn1 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l5 lab=ngate}
C {lab_pin.sym} -20 -600 0 0 {name=l6 lab=ngate}
C {lab_pin.sym} 20 -570 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -600 0 1 {name=l8 lab=vss}
T {unit nMOS, 50 nA in weak inversion} 110 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -800 0 0 {name=Mbp2 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -830 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 380 -800 0 0 {name=l10 lab=pgate}
C {lab_pin.sym} 420 -770 0 1 {name=l11 lab=pgate}
C {lab_pin.sym} 420 -800 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -600 0 0 {name=Mbk1 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -630 0 1 {name=l13 lab=pgate}
C {lab_pin.sym} 380 -600 0 0 {name=l14 lab=ngate}
C {lab_pin.sym} 420 -570 0 1 {name=l15 lab=beta_src}
C {lab_pin.sym} 420 -600 0 1 {name=l16 lab=vss}
T {K = 8 copies of the unit; I = n Ut ln8 / Rb} 510 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -600 0 0 {name=Mbk2 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -630 0 1 {name=l17 lab=pgate}
C {lab_pin.sym} 580 -600 0 0 {name=l18 lab=ngate}
C {lab_pin.sym} 620 -570 0 1 {name=l19 lab=beta_src}
C {lab_pin.sym} 620 -600 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -600 0 0 {name=Mbk3 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -630 0 1 {name=l21 lab=pgate}
C {lab_pin.sym} 780 -600 0 0 {name=l22 lab=ngate}
C {lab_pin.sym} 820 -570 0 1 {name=l23 lab=beta_src}
C {lab_pin.sym} 820 -600 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -600 0 0 {name=Mbk4 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -630 0 1 {name=l25 lab=pgate}
C {lab_pin.sym} 980 -600 0 0 {name=l26 lab=ngate}
C {lab_pin.sym} 1020 -570 0 1 {name=l27 lab=beta_src}
C {lab_pin.sym} 1020 -600 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -600 0 0 {name=Mbk5 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -630 0 1 {name=l29 lab=pgate}
C {lab_pin.sym} 1180 -600 0 0 {name=l30 lab=ngate}
C {lab_pin.sym} 1220 -570 0 1 {name=l31 lab=beta_src}
C {lab_pin.sym} 1220 -600 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -600 0 0 {name=Mbk6 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -630 0 1 {name=l33 lab=pgate}
C {lab_pin.sym} 1380 -600 0 0 {name=l34 lab=ngate}
C {lab_pin.sym} 1420 -570 0 1 {name=l35 lab=beta_src}
C {lab_pin.sym} 1420 -600 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -600 0 0 {name=Mbk7 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -630 0 1 {name=l37 lab=pgate}
C {lab_pin.sym} 1580 -600 0 0 {name=l38 lab=ngate}
C {lab_pin.sym} 1620 -570 0 1 {name=l39 lab=beta_src}
C {lab_pin.sym} 1620 -600 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -600 0 0 {name=Mbk8 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -630 0 1 {name=l41 lab=pgate}
C {lab_pin.sym} 1780 -600 0 0 {name=l42 lab=ngate}
C {lab_pin.sym} 1820 -570 0 1 {name=l43 lab=beta_src}
C {lab_pin.sym} 1820 -600 0 1 {name=l44 lab=vss}
C {sg13g2_pr/rhigh.sym} 400 -440 0 0 {name=Rb w=0.5u l=18.8u model=rhigh body=vss spiceprefix=X b=19 m=1}
C {lab_pin.sym} 400 -470 0 1 {name=l45 lab=beta_src}
C {lab_pin.sym} 400 -410 0 1 {name=l46 lab=vss}
T {rhigh, about 1.4 Mohm; current scales as T/R} 490 -460 0 0 0.2 0.2 {}
T {start-up} 0 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=Msup l=10u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l48 lab=pgate}
C {lab_pin.sym} 20 -170 0 1 {name=l49 lab=start}
C {lab_pin.sym} 20 -200 0 1 {name=l50 lab=vdd}
T {four units, so start wins over Msdn even while Mkick overdrives ngate} 110 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -60 0 0 {name=Msdn l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l51 lab=start}
C {lab_pin.sym} -20 -60 0 0 {name=l52 lab=ngate}
C {lab_pin.sym} 20 -30 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 20 -60 0 1 {name=l54 lab=vss}
T {about 2 nA, resets start if the core stops} 110 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 80 0 0 {name=Cstart model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 0 50 0 1 {name=l55 lab=start}
C {lab_pin.sym} 0 110 0 1 {name=l56 lab=vss}
T {holds start low during the supply ramp} 90 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -200 0 0 {name=Mkick l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 380 -200 0 0 {name=l58 lab=start}
C {lab_pin.sym} 420 -170 0 1 {name=l59 lab=ngate}
C {lab_pin.sym} 420 -200 0 1 {name=l60 lab=vdd}
T {injects into ngate while start is low} 510 -220 0 0 0.2 0.2 {}
T {Ib1 sink replica} 2200 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -800 0 0 {name=Mfeed_sink l=10u w=3.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -830 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 2180 -800 0 0 {name=l62 lab=pgate}
C {lab_pin.sym} 2220 -770 0 1 {name=l63 lab=vsn}
C {lab_pin.sym} 2220 -800 0 1 {name=l64 lab=vdd}
T {80 nA into the sink replica} 2310 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -660 0 0 {name=Mrcasc l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -690 0 1 {name=l65 lab=vsn}
C {lab_pin.sym} 2180 -660 0 0 {name=l66 lab=vsn}
C {lab_pin.sym} 2220 -630 0 1 {name=l67 lab=rep_casc}
C {lab_pin.sym} 2220 -660 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -560 0 0 {name=Mrsink l=5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -590 0 1 {name=l69 lab=rep_casc}
C {lab_pin.sym} 2180 -560 0 0 {name=l70 lab=vsn}
C {lab_pin.sym} 2220 -530 0 1 {name=l71 lab=rep_src}
C {lab_pin.sym} 2220 -560 0 1 {name=l72 lab=vss}
T {replica of the pixel Ib1 sink; vsn is its gate} 2310 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -460 0 0 {name=Mrdeg1 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -490 0 1 {name=l73 lab=rep_src}
C {lab_pin.sym} 2180 -460 0 0 {name=l74 lab=vsn}
C {lab_pin.sym} 2220 -430 0 1 {name=l75 lab=rep_deg1}
C {lab_pin.sym} 2220 -460 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -360 0 0 {name=Mrdeg2 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -390 0 1 {name=l77 lab=rep_deg1}
C {lab_pin.sym} 2180 -360 0 0 {name=l78 lab=vsn}
C {lab_pin.sym} 2220 -330 0 1 {name=l79 lab=rep_deg2}
C {lab_pin.sym} 2220 -360 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -260 0 0 {name=Mrdeg3 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -290 0 1 {name=l81 lab=rep_deg2}
C {lab_pin.sym} 2180 -260 0 0 {name=l82 lab=vsn}
C {lab_pin.sym} 2220 -230 0 1 {name=l83 lab=rep_deg3}
C {lab_pin.sym} 2220 -260 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -160 0 0 {name=Mrdeg4 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -190 0 1 {name=l85 lab=rep_deg3}
C {lab_pin.sym} 2180 -160 0 0 {name=l86 lab=vsn}
C {lab_pin.sym} 2220 -130 0 1 {name=l87 lab=rep_deg4}
C {lab_pin.sym} 2220 -160 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -60 0 0 {name=Mrdeg5 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -90 0 1 {name=l89 lab=rep_deg4}
C {lab_pin.sym} 2180 -60 0 0 {name=l90 lab=vsn}
C {lab_pin.sym} 2220 -30 0 1 {name=l91 lab=rep_deg5}
C {lab_pin.sym} 2220 -60 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 40 0 0 {name=Mrdeg6 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 10 0 1 {name=l93 lab=rep_deg5}
C {lab_pin.sym} 2180 40 0 0 {name=l94 lab=vsn}
C {lab_pin.sym} 2220 70 0 1 {name=l95 lab=rep_deg6}
C {lab_pin.sym} 2220 40 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 140 0 0 {name=Mrdeg7 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 110 0 1 {name=l97 lab=rep_deg6}
C {lab_pin.sym} 2180 140 0 0 {name=l98 lab=vsn}
C {lab_pin.sym} 2220 170 0 1 {name=l99 lab=rep_deg7}
C {lab_pin.sym} 2220 140 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 240 0 0 {name=Mrdeg8 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 210 0 1 {name=l101 lab=rep_deg7}
C {lab_pin.sym} 2180 240 0 0 {name=l102 lab=vsn}
C {lab_pin.sym} 2220 270 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 2220 240 0 1 {name=l104 lab=vss}
T {bias sink cascode gate} 2800 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 -800 0 0 {name=Mfeed_snc l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -830 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 2780 -800 0 0 {name=l106 lab=pgate}
C {lab_pin.sym} 2820 -770 0 1 {name=l107 lab=vsnc}
C {lab_pin.sym} 2820 -800 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 -660 0 0 {name=Msnc1 l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -690 0 1 {name=l109 lab=vsnc}
C {lab_pin.sym} 2780 -660 0 0 {name=l110 lab=vsnc}
C {lab_pin.sym} 2820 -630 0 1 {name=l111 lab=vsnc_mid}
C {lab_pin.sym} 2820 -660 0 1 {name=l112 lab=vss}
T {two stacked diodes, 25 nA, about 1.45 V} 2910 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 -560 0 0 {name=Msnc2 l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -590 0 1 {name=l113 lab=vsnc_mid}
C {lab_pin.sym} 2780 -560 0 0 {name=l114 lab=vsnc_mid}
C {lab_pin.sym} 2820 -530 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 2820 -560 0 1 {name=l116 lab=vss}
T {OTA load cascode gate} 4400 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4400 -800 0 0 {name=Mlpc1 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 -830 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 4380 -800 0 0 {name=l118 lab=vlpc}
C {lab_pin.sym} 4420 -770 0 1 {name=l119 lab=vlpc_stack1}
C {lab_pin.sym} 4420 -800 0 1 {name=l120 lab=vdd}
T {small W/L diode, 50 nA, leaves about 0.4 V across every OTA load} 4510 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4400 -700 0 0 {name=Mlpc2 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 -730 0 1 {name=l121 lab=vlpc_stack1}
C {lab_pin.sym} 4380 -700 0 0 {name=l122 lab=vlpc}
C {lab_pin.sym} 4420 -670 0 1 {name=l123 lab=vlpc_stack2}
C {lab_pin.sym} 4420 -700 0 1 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 4400 -600 0 0 {name=Mlpc3 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 -630 0 1 {name=l125 lab=vlpc_stack2}
C {lab_pin.sym} 4380 -600 0 0 {name=l126 lab=vlpc}
C {lab_pin.sym} 4420 -570 0 1 {name=l127 lab=vlpc}
C {lab_pin.sym} 4420 -600 0 1 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4400 -460 0 0 {name=Mdrain_lpc_c l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 -490 0 1 {name=l129 lab=vlpc}
C {lab_pin.sym} 4380 -460 0 0 {name=l130 lab=vsnc}
C {lab_pin.sym} 4420 -430 0 1 {name=l131 lab=lpc_sink}
C {lab_pin.sym} 4420 -460 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4400 -360 0 0 {name=Mdrain_lpc l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 -390 0 1 {name=l133 lab=lpc_sink}
C {lab_pin.sym} 4380 -360 0 0 {name=l134 lab=ngate}
C {lab_pin.sym} 4420 -330 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 4420 -360 0 1 {name=l136 lab=vss}
T {shared half} 5000 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5000 -800 0 0 {name=Mload l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 -830 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 4980 -800 0 0 {name=l138 lab=vlp}
C {lab_pin.sym} 5020 -770 0 1 {name=l139 lab=shared_mid}
C {lab_pin.sym} 5020 -800 0 1 {name=l140 lab=vdd}
T {diode through its cascode; vlp mirrors the shared half current into every segment} 5110 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5000 -700 0 0 {name=Mloadc l=2u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 -730 0 1 {name=l141 lab=shared_mid}
C {lab_pin.sym} 4980 -700 0 0 {name=l142 lab=vlpc}
C {lab_pin.sym} 5020 -670 0 1 {name=l143 lab=vlp}
C {lab_pin.sym} 5020 -700 0 1 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 5000 -560 0 0 {name=Mincasc l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5020 -590 0 1 {name=l145 lab=vlp}
C {lab_pin.sym} 4980 -560 0 0 {name=l146 lab=vcn}
C {lab_pin.sym} 5020 -530 0 1 {name=l147 lab=shared_in_drain}
C {lab_pin.sym} 5020 -560 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 5000 -460 0 0 {name=Minput l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5020 -490 0 1 {name=l149 lab=shared_in_drain}
C {lab_pin.sym} 4980 -460 0 0 {name=l150 lab=vwe}
C {lab_pin.sym} 5020 -430 0 1 {name=l151 lab=vc}
C {lab_pin.sym} 5020 -460 0 1 {name=l152 lab=vss}
T {VWE half, matched to the pixel Minput} 5110 -480 0 0 0.2 0.2 {}
T {vc loop} 5600 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5600 -800 0 0 {name=Mref l=10u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 -830 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 5580 -800 0 0 {name=l154 lab=pgate}
C {lab_pin.sym} 5620 -770 0 1 {name=l155 lab=ref_mid}
C {lab_pin.sym} 5620 -800 0 1 {name=l156 lab=vdd}
T {300 nA reference for the shared half} 5710 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5600 -700 0 0 {name=Mrefc l=2u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 -730 0 1 {name=l157 lab=ref_mid}
C {lab_pin.sym} 5580 -700 0 0 {name=l158 lab=vlpc}
C {lab_pin.sym} 5620 -670 0 1 {name=l159 lab=sense}
C {lab_pin.sym} 5620 -700 0 1 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 5600 -560 0 0 {name=Mcopyc l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 -590 0 1 {name=l161 lab=sense}
C {lab_pin.sym} 5580 -560 0 0 {name=l162 lab=vcn}
C {lab_pin.sym} 5620 -530 0 1 {name=l163 lab=copy_drain}
C {lab_pin.sym} 5620 -560 0 1 {name=l164 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 5600 -460 0 0 {name=Mcopy l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 -490 0 1 {name=l165 lab=copy_drain}
C {lab_pin.sym} 5580 -460 0 0 {name=l166 lab=vwe}
C {lab_pin.sym} 5620 -430 0 1 {name=l167 lab=vc}
C {lab_pin.sym} 5620 -460 0 1 {name=l168 lab=vss}
T {copy of the VWE half; compares its current with Mref} 5710 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6000 -800 0 0 {name=Minject l=10u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6020 -830 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 5980 -800 0 0 {name=l170 lab=sense}
C {lab_pin.sym} 6020 -770 0 1 {name=l171 lab=vc}
C {lab_pin.sym} 6020 -800 0 1 {name=l172 lab=vdd}
T {returns the tail current that the six halves do not take} 6110 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 6000 -600 0 0 {name=Cloop model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 6000 -630 0 1 {name=l173 lab=sense}
C {lab_pin.sym} 6000 -570 0 1 {name=l174 lab=vdd}
T {2 pF keeps the vc loop below the pixel loops, which it would otherwise ring with} 6090 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6000 -420 0 0 {name=Mtail l=2u w=84u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6020 -450 0 1 {name=l175 lab=vc}
C {lab_pin.sym} 5980 -420 0 0 {name=l176 lab=ngate}
C {lab_pin.sym} 6020 -390 0 1 {name=l177 lab=vss}
C {lab_pin.sym} 6020 -420 0 1 {name=l178 lab=vss}
T {42 units, 2.1 uA; 1.8 uA for six halves, the rest through Minject} 6110 -440 0 0 0.2 0.2 {}
T {input cascode gate} 6400 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6400 -800 0 0 {name=Mshift_src l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6420 -830 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 6380 -800 0 0 {name=l180 lab=pgate}
C {lab_pin.sym} 6420 -770 0 1 {name=l181 lab=vcn}
C {lab_pin.sym} 6420 -800 0 1 {name=l182 lab=vdd}
T {25 nA} 6510 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6400 -660 0 0 {name=Mshift l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6420 -690 0 1 {name=l183 lab=vcn}
C {lab_pin.sym} 6380 -660 0 0 {name=l184 lab=vwe}
C {lab_pin.sym} 6420 -630 0 1 {name=l185 lab=vss}
C {lab_pin.sym} 6420 -660 0 1 {name=l186 lab=vcn}
T {follower, vcn = vwe + Vsg, so the cascodes track VWE} 6510 -680 0 0 0.2 0.2 {}
T {bias outputs} 6800 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6800 -800 0 0 {name=Mout_c0 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6820 -830 0 1 {name=l187 lab=ib_g0}
C {lab_pin.sym} 6780 -800 0 0 {name=l188 lab=vsnc}
C {lab_pin.sym} 6820 -770 0 1 {name=l189 lab=ib_g0_mid}
C {lab_pin.sym} 6820 -800 0 1 {name=l190 lab=vss}
T {cascoded sinks; 200 nA for ib_g, 1 uA for ib_tia and ib_vref} 6910 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6800 -700 0 0 {name=Mout0 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6820 -730 0 1 {name=l191 lab=ib_g0_mid}
C {lab_pin.sym} 6780 -700 0 0 {name=l192 lab=ngate}
C {lab_pin.sym} 6820 -670 0 1 {name=l193 lab=vss}
C {lab_pin.sym} 6820 -700 0 1 {name=l194 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 7100 -800 0 0 {name=Mout_c1 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7120 -830 0 1 {name=l195 lab=ib_g1}
C {lab_pin.sym} 7080 -800 0 0 {name=l196 lab=vsnc}
C {lab_pin.sym} 7120 -770 0 1 {name=l197 lab=ib_g1_mid}
C {lab_pin.sym} 7120 -800 0 1 {name=l198 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 7100 -700 0 0 {name=Mout1 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7120 -730 0 1 {name=l199 lab=ib_g1_mid}
C {lab_pin.sym} 7080 -700 0 0 {name=l200 lab=ngate}
C {lab_pin.sym} 7120 -670 0 1 {name=l201 lab=vss}
C {lab_pin.sym} 7120 -700 0 1 {name=l202 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 7400 -800 0 0 {name=Mout_c2 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7420 -830 0 1 {name=l203 lab=ib_g2}
C {lab_pin.sym} 7380 -800 0 0 {name=l204 lab=vsnc}
C {lab_pin.sym} 7420 -770 0 1 {name=l205 lab=ib_g2_mid}
C {lab_pin.sym} 7420 -800 0 1 {name=l206 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 7400 -700 0 0 {name=Mout2 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7420 -730 0 1 {name=l207 lab=ib_g2_mid}
C {lab_pin.sym} 7380 -700 0 0 {name=l208 lab=ngate}
C {lab_pin.sym} 7420 -670 0 1 {name=l209 lab=vss}
C {lab_pin.sym} 7420 -700 0 1 {name=l210 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 7700 -800 0 0 {name=Mout_c3 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7720 -830 0 1 {name=l211 lab=ib_g3}
C {lab_pin.sym} 7680 -800 0 0 {name=l212 lab=vsnc}
C {lab_pin.sym} 7720 -770 0 1 {name=l213 lab=ib_g3_mid}
C {lab_pin.sym} 7720 -800 0 1 {name=l214 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 7700 -700 0 0 {name=Mout3 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7720 -730 0 1 {name=l215 lab=ib_g3_mid}
C {lab_pin.sym} 7680 -700 0 0 {name=l216 lab=ngate}
C {lab_pin.sym} 7720 -670 0 1 {name=l217 lab=vss}
C {lab_pin.sym} 7720 -700 0 1 {name=l218 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 8000 -800 0 0 {name=Mout_c4 l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 8020 -830 0 1 {name=l219 lab=ib_tia}
C {lab_pin.sym} 7980 -800 0 0 {name=l220 lab=vsnc}
C {lab_pin.sym} 8020 -770 0 1 {name=l221 lab=ib_tia_mid}
C {lab_pin.sym} 8020 -800 0 1 {name=l222 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 8000 -700 0 0 {name=Mout4 l=2u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 8020 -730 0 1 {name=l223 lab=ib_tia_mid}
C {lab_pin.sym} 7980 -700 0 0 {name=l224 lab=ngate}
C {lab_pin.sym} 8020 -670 0 1 {name=l225 lab=vss}
C {lab_pin.sym} 8020 -700 0 1 {name=l226 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 8300 -800 0 0 {name=Mout_c5 l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 8320 -830 0 1 {name=l227 lab=ib_vref}
C {lab_pin.sym} 8280 -800 0 0 {name=l228 lab=vsnc}
C {lab_pin.sym} 8320 -770 0 1 {name=l229 lab=ib_vref_mid}
C {lab_pin.sym} 8320 -800 0 1 {name=l230 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 8300 -700 0 0 {name=Mout5 l=2u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 8320 -730 0 1 {name=l231 lab=ib_vref_mid}
C {lab_pin.sym} 8280 -700 0 0 {name=l232 lab=ngate}
C {lab_pin.sym} 8320 -670 0 1 {name=l233 lab=vss}
C {lab_pin.sym} 8320 -700 0 1 {name=l234 lab=vss}

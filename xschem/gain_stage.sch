v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
gain_stage.sch  channel current gain stage, B = 10
------------------------------------------------------------} -400 -520 0 0 0.35 0.35 {}
C {iopin.sym} -360 -400 0 0 {name=pin1 lab=vdd}
C {iopin.sym} -360 -370 0 0 {name=pin2 lab=vss}
C {ipin.sym} -360 -340 0 0 {name=pin3 lab=vwe}
C {iopin.sym} -360 -310 0 0 {name=pin4 lab=o1}
C {opin.sym} -360 -280 0 0 {name=pin5 lab=o2}
C {iopin.sym} -360 -250 0 0 {name=pin6 lab=ibias}
T {------------------------------
Bias
------------------------------} 140 -50 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 100 0 0 {name=MBD l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 220 130 0 1 {name=l3 lab=nb}
C {lab_pin.sym} 220 100 0 1 {name=l4 lab=vdd}
T {triode, W/L 0.1, about 0.1 V drop} 260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 340 0 0 {name=MB l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 310 0 1 {name=l5 lab=nb}
C {lab_pin.sym} 180 340 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 220 370 0 1 {name=l7 lab=ibias}
C {lab_pin.sym} 220 340 0 1 {name=l8 lab=nb}
T {weak diode, W/L 0.05, so ibias
also biases the pMOS cascodes} 260 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 100 0 0 {name=MRD l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 560 70 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 520 100 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 560 130 0 1 {name=l11 lab=nr}
C {lab_pin.sym} 560 100 0 1 {name=l12 lab=vdd}
T {1:1 copy of the bias diode} 600 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 340 0 0 {name=MR l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 560 310 0 1 {name=l13 lab=nr}
C {lab_pin.sym} 520 340 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 560 370 0 1 {name=l15 lab=vgn}
C {lab_pin.sym} 560 340 0 1 {name=l16 lab=nr}
T {feeds the nMOS reference} 600 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 580 0 0 {name=MNR l=10u w=2.72u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 560 550 0 1 {name=l17 lab=vgn}
C {lab_pin.sym} 520 580 0 0 {name=l18 lab=vgn}
C {lab_pin.sym} 560 610 0 1 {name=l19 lab=sr}
C {lab_pin.sym} 560 580 0 1 {name=l20 lab=vss}
T {0.68 x sink unit, diode} 600 520 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 540 820 0 0 {name=RNR w=0.5u l=36.7u b=9 m=1 model=rhigh body=vss spiceprefix=X}
C {lab_pin.sym} 540 790 0 1 {name=l21 lab=sr}
C {lab_pin.sym} 540 850 0 1 {name=l22 lab=vss}
T {1.1 Mohm, scaled with MNR} 580 760 0 0 0.2 0.2 {}
T {------------------------------
Error amplifier
------------------------------} 820 -50 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 100 0 0 {name=ML1 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 70 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 860 100 0 0 {name=l24 lab=da}
C {lab_pin.sym} 900 130 0 1 {name=l25 lab=da}
C {lab_pin.sym} 900 100 0 1 {name=l26 lab=vdd}
T {long load, low offset} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 100 0 0 {name=ML2 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 70 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1200 100 0 0 {name=l28 lab=da}
C {lab_pin.sym} 1240 130 0 1 {name=l29 lab=fg}
C {lab_pin.sym} 1240 100 0 1 {name=l30 lab=vdd}
T {matches ML1} 1280 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 340 0 0 {name=MI1 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 310 0 1 {name=l31 lab=da}
C {lab_pin.sym} 860 340 0 0 {name=l32 lab=vwe}
C {lab_pin.sym} 900 370 0 1 {name=l33 lab=tail}
C {lab_pin.sym} 900 340 0 1 {name=l34 lab=vss}
T {16 um^2 pair, weak inversion} 940 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 340 0 0 {name=MI2 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 310 0 1 {name=l35 lab=fg}
C {lab_pin.sym} 1200 340 0 0 {name=l36 lab=o1}
C {lab_pin.sym} 1240 370 0 1 {name=l37 lab=tail}
C {lab_pin.sym} 1240 340 0 1 {name=l38 lab=vss}
T {matches MI1} 1280 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 580 0 0 {name=MT l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 550 0 1 {name=l39 lab=tail}
C {lab_pin.sym} 860 580 0 0 {name=l40 lab=vgn}
C {lab_pin.sym} 900 610 0 1 {name=l41 lab=st}
C {lab_pin.sym} 900 580 0 1 {name=l42 lab=vss}
T {half unit, 150 nA tail} 940 520 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 880 820 0 0 {name=RT w=0.5u l=50.1u b=9 m=1 model=rhigh body=vss spiceprefix=X}
C {lab_pin.sym} 880 790 0 1 {name=l43 lab=st}
C {lab_pin.sym} 880 850 0 1 {name=l44 lab=vss}
T {1.5 Mohm for the half-unit tail} 920 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1220 580 0 0 {name=CC model=cap_cmim w=23u l=23u m=1 spiceprefix=X}
C {lab_pin.sym} 1220 550 0 1 {name=l45 lab=fg}
C {lab_pin.sym} 1220 610 0 1 {name=l46 lab=vss}
T {0.8 pF at the Mf2 gate puts
the crossover near 200 kHz} 1260 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 340 0 0 {name=MF2 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 310 0 1 {name=l47 lab=din}
C {lab_pin.sym} 1540 340 0 0 {name=l48 lab=fg}
C {lab_pin.sym} 1580 370 0 1 {name=l49 lab=o1}
C {lab_pin.sym} 1580 340 0 1 {name=l50 lab=vss}
T {common gate, carries Ib2 - I1,
W/L 4 for gm in weak inversion} 1620 280 0 0 0.2 0.2 {}
T {------------------------------
Sinks
------------------------------} 1840 430 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 580 0 0 {name=MC0 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 550 0 1 {name=l51 lab=o1}
C {lab_pin.sym} 1880 580 0 0 {name=l52 lab=vwe}
C {lab_pin.sym} 1920 610 0 1 {name=l53 lab=cs0}
C {lab_pin.sym} 1920 580 0 1 {name=l54 lab=vss}
T {cascodes take their gate
from vwe, no bias branch} 1960 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 820 0 0 {name=MS0 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 790 0 1 {name=l55 lab=cs0}
C {lab_pin.sym} 1880 820 0 0 {name=l56 lab=vgn}
C {lab_pin.sym} 1920 850 0 1 {name=l57 lab=ss0}
C {lab_pin.sym} 1920 820 0 1 {name=l58 lab=vss}
T {40 um^2 unit, Ib2 = 300 nA. Ib2 covers
A x 10 nA and 3 sigma of the bias spread
at slow_cold} 1960 760 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1900 1060 0 0 {name=RS0 w=0.5u l=24.8u b=9 m=1 model=rhigh body=vss spiceprefix=X}
C {lab_pin.sym} 1900 1030 0 1 {name=l59 lab=ss0}
C {lab_pin.sym} 1900 1090 0 1 {name=l60 lab=vss}
T {0.75 Mohm poly degeneration, low flicker
noise. 0.24 V at Ib2 leaves MS 0.2 V at
slow_cold} 1940 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 580 0 0 {name=MC1 l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 550 0 1 {name=l61 lab=o2}
C {lab_pin.sym} 2220 580 0 0 {name=l62 lab=vwe}
C {lab_pin.sym} 2260 610 0 1 {name=l63 lab=cs1}
C {lab_pin.sym} 2260 580 0 1 {name=l64 lab=vss}
T {B x MC0, same density} 2300 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 820 0 0 {name=MS1 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 790 0 1 {name=l65 lab=cs1}
C {lab_pin.sym} 2220 820 0 0 {name=l66 lab=vgn}
C {lab_pin.sym} 2260 850 0 1 {name=l67 lab=ss1}
C {lab_pin.sym} 2260 820 0 1 {name=l68 lab=vss}
T {B x Ib2 sink on o2} 2300 760 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2240 1060 0 0 {name=RS1 w=0.5u l=24.8u b=9 m=1 model=rhigh body=vss spiceprefix=X}
C {lab_pin.sym} 2240 1030 0 1 {name=l69 lab=ss1}
C {lab_pin.sym} 2240 1090 0 1 {name=l70 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2580 820 0 0 {name=MS2 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2600 790 0 1 {name=l71 lab=cs1}
C {lab_pin.sym} 2560 820 0 0 {name=l72 lab=vgn}
C {lab_pin.sym} 2600 850 0 1 {name=l73 lab=ss2}
C {lab_pin.sym} 2600 820 0 1 {name=l74 lab=vss}
C {sg13g2_pr/rhigh.sym} 2580 1060 0 0 {name=RS2 w=0.5u l=24.8u b=9 m=1 model=rhigh body=vss spiceprefix=X}
C {lab_pin.sym} 2580 1030 0 1 {name=l75 lab=ss2}
C {lab_pin.sym} 2580 1090 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2920 820 0 0 {name=MS3 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2940 790 0 1 {name=l77 lab=cs1}
C {lab_pin.sym} 2900 820 0 0 {name=l78 lab=vgn}
C {lab_pin.sym} 2940 850 0 1 {name=l79 lab=ss3}
C {lab_pin.sym} 2940 820 0 1 {name=l80 lab=vss}
C {sg13g2_pr/rhigh.sym} 2920 1060 0 0 {name=RS3 w=0.5u l=24.8u b=9 m=1 model=rhigh body=vss spiceprefix=X}
C {lab_pin.sym} 2920 1030 0 1 {name=l81 lab=ss3}
C {lab_pin.sym} 2920 1090 0 1 {name=l82 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3260 820 0 0 {name=MS4 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3280 790 0 1 {name=l83 lab=cs1}
C {lab_pin.sym} 3240 820 0 0 {name=l84 lab=vgn}
C {lab_pin.sym} 3280 850 0 1 {name=l85 lab=ss4}
C {lab_pin.sym} 3280 820 0 1 {name=l86 lab=vss}
C {sg13g2_pr/rhigh.sym} 3260 1060 0 0 {name=RS4 w=0.5u l=24.8u b=9 m=1 model=rhigh body=vss spiceprefix=X}
C {lab_pin.sym} 3260 1030 0 1 {name=l87 lab=ss4}
C {lab_pin.sym} 3260 1090 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 820 0 0 {name=MS5 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 790 0 1 {name=l89 lab=cs1}
C {lab_pin.sym} 3580 820 0 0 {name=l90 lab=vgn}
C {lab_pin.sym} 3620 850 0 1 {name=l91 lab=ss5}
C {lab_pin.sym} 3620 820 0 1 {name=l92 lab=vss}
C {sg13g2_pr/rhigh.sym} 3600 1060 0 0 {name=RS5 w=0.5u l=24.8u b=9 m=1 model=rhigh body=vss spiceprefix=X}
C {lab_pin.sym} 3600 1030 0 1 {name=l93 lab=ss5}
C {lab_pin.sym} 3600 1090 0 1 {name=l94 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3940 820 0 0 {name=MS6 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3960 790 0 1 {name=l95 lab=cs1}
C {lab_pin.sym} 3920 820 0 0 {name=l96 lab=vgn}
C {lab_pin.sym} 3960 850 0 1 {name=l97 lab=ss6}
C {lab_pin.sym} 3960 820 0 1 {name=l98 lab=vss}
C {sg13g2_pr/rhigh.sym} 3940 1060 0 0 {name=RS6 w=0.5u l=24.8u b=9 m=1 model=rhigh body=vss spiceprefix=X}
C {lab_pin.sym} 3940 1030 0 1 {name=l99 lab=ss6}
C {lab_pin.sym} 3940 1090 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4280 820 0 0 {name=MS7 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4300 790 0 1 {name=l101 lab=cs1}
C {lab_pin.sym} 4260 820 0 0 {name=l102 lab=vgn}
C {lab_pin.sym} 4300 850 0 1 {name=l103 lab=ss7}
C {lab_pin.sym} 4300 820 0 1 {name=l104 lab=vss}
C {sg13g2_pr/rhigh.sym} 4280 1060 0 0 {name=RS7 w=0.5u l=24.8u b=9 m=1 model=rhigh body=vss spiceprefix=X}
C {lab_pin.sym} 4280 1030 0 1 {name=l105 lab=ss7}
C {lab_pin.sym} 4280 1090 0 1 {name=l106 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4620 820 0 0 {name=MS8 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4640 790 0 1 {name=l107 lab=cs1}
C {lab_pin.sym} 4600 820 0 0 {name=l108 lab=vgn}
C {lab_pin.sym} 4640 850 0 1 {name=l109 lab=ss8}
C {lab_pin.sym} 4640 820 0 1 {name=l110 lab=vss}
C {sg13g2_pr/rhigh.sym} 4620 1060 0 0 {name=RS8 w=0.5u l=24.8u b=9 m=1 model=rhigh body=vss spiceprefix=X}
C {lab_pin.sym} 4620 1030 0 1 {name=l111 lab=ss8}
C {lab_pin.sym} 4620 1090 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4960 820 0 0 {name=MS9 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4980 790 0 1 {name=l113 lab=cs1}
C {lab_pin.sym} 4940 820 0 0 {name=l114 lab=vgn}
C {lab_pin.sym} 4980 850 0 1 {name=l115 lab=ss9}
C {lab_pin.sym} 4980 820 0 1 {name=l116 lab=vss}
C {sg13g2_pr/rhigh.sym} 4960 1060 0 0 {name=RS9 w=0.5u l=24.8u b=9 m=1 model=rhigh body=vss spiceprefix=X}
C {lab_pin.sym} 4960 1030 0 1 {name=l117 lab=ss9}
C {lab_pin.sym} 4960 1090 0 1 {name=l118 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 5300 820 0 0 {name=MS10 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5320 790 0 1 {name=l119 lab=cs1}
C {lab_pin.sym} 5280 820 0 0 {name=l120 lab=vgn}
C {lab_pin.sym} 5320 850 0 1 {name=l121 lab=ss10}
C {lab_pin.sym} 5320 820 0 1 {name=l122 lab=vss}
C {sg13g2_pr/rhigh.sym} 5300 1060 0 0 {name=RS10 w=0.5u l=24.8u b=9 m=1 model=rhigh body=vss spiceprefix=X}
C {lab_pin.sym} 5300 1030 0 1 {name=l123 lab=ss10}
C {lab_pin.sym} 5300 1090 0 1 {name=l124 lab=vss}
T {------------------------------
Mirror, 1 : B
------------------------------} 1840 -1250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -1100 0 0 {name=MP0D1 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -1130 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 1880 -1100 0 0 {name=l126 lab=vss}
C {lab_pin.sym} 1920 -1070 0 1 {name=l127 lab=sp0_1}
C {lab_pin.sym} 1920 -1100 0 1 {name=l128 lab=vdd}
T {four in series, triode, 0.14 V at Ib2, so
the B units keep 0.28 V at slow_cold. Gate
on vss keeps them off din.} 1960 -1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -860 0 0 {name=MP0D2 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -890 0 1 {name=l129 lab=sp0_1}
C {lab_pin.sym} 1880 -860 0 0 {name=l130 lab=vss}
C {lab_pin.sym} 1920 -830 0 1 {name=l131 lab=sp0_2}
C {lab_pin.sym} 1920 -860 0 1 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -620 0 0 {name=MP0D3 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -650 0 1 {name=l133 lab=sp0_2}
C {lab_pin.sym} 1880 -620 0 0 {name=l134 lab=vss}
C {lab_pin.sym} 1920 -590 0 1 {name=l135 lab=sp0_3}
C {lab_pin.sym} 1920 -620 0 1 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -380 0 0 {name=MP0D4 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -410 0 1 {name=l137 lab=sp0_3}
C {lab_pin.sym} 1880 -380 0 0 {name=l138 lab=vss}
C {lab_pin.sym} 1920 -350 0 1 {name=l139 lab=sp0}
C {lab_pin.sym} 1920 -380 0 1 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -140 0 0 {name=MP0 l=10u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -170 0 1 {name=l141 lab=sp0}
C {lab_pin.sym} 1880 -140 0 0 {name=l142 lab=din}
C {lab_pin.sym} 1920 -110 0 1 {name=l143 lab=cp0}
C {lab_pin.sym} 1920 -140 0 1 {name=l144 lab=sp0}
T {40 um^2 unit, well on own source} 1960 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 100 0 0 {name=MPC0 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 70 0 1 {name=l145 lab=cp0}
C {lab_pin.sym} 1880 100 0 0 {name=l146 lab=ibias}
C {lab_pin.sym} 1920 130 0 1 {name=l147 lab=din}
C {lab_pin.sym} 1920 100 0 1 {name=l148 lab=cp0}
T {low-voltage cascode, W/L 1} 1960 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 -1100 0 0 {name=MP1D1 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 -1130 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 2220 -1100 0 0 {name=l150 lab=vss}
C {lab_pin.sym} 2260 -1070 0 1 {name=l151 lab=sp1_1}
C {lab_pin.sym} 2260 -1100 0 1 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 -860 0 0 {name=MP1D2 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 -890 0 1 {name=l153 lab=sp1_1}
C {lab_pin.sym} 2220 -860 0 0 {name=l154 lab=vss}
C {lab_pin.sym} 2260 -830 0 1 {name=l155 lab=sp1_2}
C {lab_pin.sym} 2260 -860 0 1 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 -620 0 0 {name=MP1D3 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 -650 0 1 {name=l157 lab=sp1_2}
C {lab_pin.sym} 2220 -620 0 0 {name=l158 lab=vss}
C {lab_pin.sym} 2260 -590 0 1 {name=l159 lab=sp1_3}
C {lab_pin.sym} 2260 -620 0 1 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 -380 0 0 {name=MP1D4 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 -410 0 1 {name=l161 lab=sp1_3}
C {lab_pin.sym} 2220 -380 0 0 {name=l162 lab=vss}
C {lab_pin.sym} 2260 -350 0 1 {name=l163 lab=sp1}
C {lab_pin.sym} 2260 -380 0 1 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 -140 0 0 {name=MP1 l=10u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 -170 0 1 {name=l165 lab=sp1}
C {lab_pin.sym} 2220 -140 0 0 {name=l166 lab=din}
C {lab_pin.sym} 2260 -110 0 1 {name=l167 lab=cp1}
C {lab_pin.sym} 2260 -140 0 1 {name=l168 lab=sp1}
T {B units into o2} 2300 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2580 -1100 0 0 {name=MP2D1 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2600 -1130 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 2560 -1100 0 0 {name=l170 lab=vss}
C {lab_pin.sym} 2600 -1070 0 1 {name=l171 lab=sp2_1}
C {lab_pin.sym} 2600 -1100 0 1 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2580 -860 0 0 {name=MP2D2 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2600 -890 0 1 {name=l173 lab=sp2_1}
C {lab_pin.sym} 2560 -860 0 0 {name=l174 lab=vss}
C {lab_pin.sym} 2600 -830 0 1 {name=l175 lab=sp2_2}
C {lab_pin.sym} 2600 -860 0 1 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2580 -620 0 0 {name=MP2D3 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2600 -650 0 1 {name=l177 lab=sp2_2}
C {lab_pin.sym} 2560 -620 0 0 {name=l178 lab=vss}
C {lab_pin.sym} 2600 -590 0 1 {name=l179 lab=sp2_3}
C {lab_pin.sym} 2600 -620 0 1 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2580 -380 0 0 {name=MP2D4 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2600 -410 0 1 {name=l181 lab=sp2_3}
C {lab_pin.sym} 2560 -380 0 0 {name=l182 lab=vss}
C {lab_pin.sym} 2600 -350 0 1 {name=l183 lab=sp2}
C {lab_pin.sym} 2600 -380 0 1 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2580 -140 0 0 {name=MP2 l=10u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2600 -170 0 1 {name=l185 lab=sp2}
C {lab_pin.sym} 2560 -140 0 0 {name=l186 lab=din}
C {lab_pin.sym} 2600 -110 0 1 {name=l187 lab=cp1}
C {lab_pin.sym} 2600 -140 0 1 {name=l188 lab=sp2}
C {sg13g2_pr/sg13_hv_pmos.sym} 2920 -1100 0 0 {name=MP3D1 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2940 -1130 0 1 {name=l189 lab=vdd}
C {lab_pin.sym} 2900 -1100 0 0 {name=l190 lab=vss}
C {lab_pin.sym} 2940 -1070 0 1 {name=l191 lab=sp3_1}
C {lab_pin.sym} 2940 -1100 0 1 {name=l192 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2920 -860 0 0 {name=MP3D2 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2940 -890 0 1 {name=l193 lab=sp3_1}
C {lab_pin.sym} 2900 -860 0 0 {name=l194 lab=vss}
C {lab_pin.sym} 2940 -830 0 1 {name=l195 lab=sp3_2}
C {lab_pin.sym} 2940 -860 0 1 {name=l196 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2920 -620 0 0 {name=MP3D3 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2940 -650 0 1 {name=l197 lab=sp3_2}
C {lab_pin.sym} 2900 -620 0 0 {name=l198 lab=vss}
C {lab_pin.sym} 2940 -590 0 1 {name=l199 lab=sp3_3}
C {lab_pin.sym} 2940 -620 0 1 {name=l200 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2920 -380 0 0 {name=MP3D4 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2940 -410 0 1 {name=l201 lab=sp3_3}
C {lab_pin.sym} 2900 -380 0 0 {name=l202 lab=vss}
C {lab_pin.sym} 2940 -350 0 1 {name=l203 lab=sp3}
C {lab_pin.sym} 2940 -380 0 1 {name=l204 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2920 -140 0 0 {name=MP3 l=10u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2940 -170 0 1 {name=l205 lab=sp3}
C {lab_pin.sym} 2900 -140 0 0 {name=l206 lab=din}
C {lab_pin.sym} 2940 -110 0 1 {name=l207 lab=cp1}
C {lab_pin.sym} 2940 -140 0 1 {name=l208 lab=sp3}
C {sg13g2_pr/sg13_hv_pmos.sym} 3260 -1100 0 0 {name=MP4D1 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3280 -1130 0 1 {name=l209 lab=vdd}
C {lab_pin.sym} 3240 -1100 0 0 {name=l210 lab=vss}
C {lab_pin.sym} 3280 -1070 0 1 {name=l211 lab=sp4_1}
C {lab_pin.sym} 3280 -1100 0 1 {name=l212 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3260 -860 0 0 {name=MP4D2 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3280 -890 0 1 {name=l213 lab=sp4_1}
C {lab_pin.sym} 3240 -860 0 0 {name=l214 lab=vss}
C {lab_pin.sym} 3280 -830 0 1 {name=l215 lab=sp4_2}
C {lab_pin.sym} 3280 -860 0 1 {name=l216 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3260 -620 0 0 {name=MP4D3 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3280 -650 0 1 {name=l217 lab=sp4_2}
C {lab_pin.sym} 3240 -620 0 0 {name=l218 lab=vss}
C {lab_pin.sym} 3280 -590 0 1 {name=l219 lab=sp4_3}
C {lab_pin.sym} 3280 -620 0 1 {name=l220 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3260 -380 0 0 {name=MP4D4 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3280 -410 0 1 {name=l221 lab=sp4_3}
C {lab_pin.sym} 3240 -380 0 0 {name=l222 lab=vss}
C {lab_pin.sym} 3280 -350 0 1 {name=l223 lab=sp4}
C {lab_pin.sym} 3280 -380 0 1 {name=l224 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3260 -140 0 0 {name=MP4 l=10u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3280 -170 0 1 {name=l225 lab=sp4}
C {lab_pin.sym} 3240 -140 0 0 {name=l226 lab=din}
C {lab_pin.sym} 3280 -110 0 1 {name=l227 lab=cp1}
C {lab_pin.sym} 3280 -140 0 1 {name=l228 lab=sp4}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 -1100 0 0 {name=MP5D1 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -1130 0 1 {name=l229 lab=vdd}
C {lab_pin.sym} 3580 -1100 0 0 {name=l230 lab=vss}
C {lab_pin.sym} 3620 -1070 0 1 {name=l231 lab=sp5_1}
C {lab_pin.sym} 3620 -1100 0 1 {name=l232 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 -860 0 0 {name=MP5D2 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -890 0 1 {name=l233 lab=sp5_1}
C {lab_pin.sym} 3580 -860 0 0 {name=l234 lab=vss}
C {lab_pin.sym} 3620 -830 0 1 {name=l235 lab=sp5_2}
C {lab_pin.sym} 3620 -860 0 1 {name=l236 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 -620 0 0 {name=MP5D3 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -650 0 1 {name=l237 lab=sp5_2}
C {lab_pin.sym} 3580 -620 0 0 {name=l238 lab=vss}
C {lab_pin.sym} 3620 -590 0 1 {name=l239 lab=sp5_3}
C {lab_pin.sym} 3620 -620 0 1 {name=l240 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 -380 0 0 {name=MP5D4 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -410 0 1 {name=l241 lab=sp5_3}
C {lab_pin.sym} 3580 -380 0 0 {name=l242 lab=vss}
C {lab_pin.sym} 3620 -350 0 1 {name=l243 lab=sp5}
C {lab_pin.sym} 3620 -380 0 1 {name=l244 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 -140 0 0 {name=MP5 l=10u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -170 0 1 {name=l245 lab=sp5}
C {lab_pin.sym} 3580 -140 0 0 {name=l246 lab=din}
C {lab_pin.sym} 3620 -110 0 1 {name=l247 lab=cp1}
C {lab_pin.sym} 3620 -140 0 1 {name=l248 lab=sp5}
C {sg13g2_pr/sg13_hv_pmos.sym} 3940 -1100 0 0 {name=MP6D1 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3960 -1130 0 1 {name=l249 lab=vdd}
C {lab_pin.sym} 3920 -1100 0 0 {name=l250 lab=vss}
C {lab_pin.sym} 3960 -1070 0 1 {name=l251 lab=sp6_1}
C {lab_pin.sym} 3960 -1100 0 1 {name=l252 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3940 -860 0 0 {name=MP6D2 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3960 -890 0 1 {name=l253 lab=sp6_1}
C {lab_pin.sym} 3920 -860 0 0 {name=l254 lab=vss}
C {lab_pin.sym} 3960 -830 0 1 {name=l255 lab=sp6_2}
C {lab_pin.sym} 3960 -860 0 1 {name=l256 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3940 -620 0 0 {name=MP6D3 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3960 -650 0 1 {name=l257 lab=sp6_2}
C {lab_pin.sym} 3920 -620 0 0 {name=l258 lab=vss}
C {lab_pin.sym} 3960 -590 0 1 {name=l259 lab=sp6_3}
C {lab_pin.sym} 3960 -620 0 1 {name=l260 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3940 -380 0 0 {name=MP6D4 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3960 -410 0 1 {name=l261 lab=sp6_3}
C {lab_pin.sym} 3920 -380 0 0 {name=l262 lab=vss}
C {lab_pin.sym} 3960 -350 0 1 {name=l263 lab=sp6}
C {lab_pin.sym} 3960 -380 0 1 {name=l264 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3940 -140 0 0 {name=MP6 l=10u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3960 -170 0 1 {name=l265 lab=sp6}
C {lab_pin.sym} 3920 -140 0 0 {name=l266 lab=din}
C {lab_pin.sym} 3960 -110 0 1 {name=l267 lab=cp1}
C {lab_pin.sym} 3960 -140 0 1 {name=l268 lab=sp6}
C {sg13g2_pr/sg13_hv_pmos.sym} 4280 -1100 0 0 {name=MP7D1 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4300 -1130 0 1 {name=l269 lab=vdd}
C {lab_pin.sym} 4260 -1100 0 0 {name=l270 lab=vss}
C {lab_pin.sym} 4300 -1070 0 1 {name=l271 lab=sp7_1}
C {lab_pin.sym} 4300 -1100 0 1 {name=l272 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 4280 -860 0 0 {name=MP7D2 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4300 -890 0 1 {name=l273 lab=sp7_1}
C {lab_pin.sym} 4260 -860 0 0 {name=l274 lab=vss}
C {lab_pin.sym} 4300 -830 0 1 {name=l275 lab=sp7_2}
C {lab_pin.sym} 4300 -860 0 1 {name=l276 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 4280 -620 0 0 {name=MP7D3 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4300 -650 0 1 {name=l277 lab=sp7_2}
C {lab_pin.sym} 4260 -620 0 0 {name=l278 lab=vss}
C {lab_pin.sym} 4300 -590 0 1 {name=l279 lab=sp7_3}
C {lab_pin.sym} 4300 -620 0 1 {name=l280 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 4280 -380 0 0 {name=MP7D4 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4300 -410 0 1 {name=l281 lab=sp7_3}
C {lab_pin.sym} 4260 -380 0 0 {name=l282 lab=vss}
C {lab_pin.sym} 4300 -350 0 1 {name=l283 lab=sp7}
C {lab_pin.sym} 4300 -380 0 1 {name=l284 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 4280 -140 0 0 {name=MP7 l=10u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4300 -170 0 1 {name=l285 lab=sp7}
C {lab_pin.sym} 4260 -140 0 0 {name=l286 lab=din}
C {lab_pin.sym} 4300 -110 0 1 {name=l287 lab=cp1}
C {lab_pin.sym} 4300 -140 0 1 {name=l288 lab=sp7}
C {sg13g2_pr/sg13_hv_pmos.sym} 4620 -1100 0 0 {name=MP8D1 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4640 -1130 0 1 {name=l289 lab=vdd}
C {lab_pin.sym} 4600 -1100 0 0 {name=l290 lab=vss}
C {lab_pin.sym} 4640 -1070 0 1 {name=l291 lab=sp8_1}
C {lab_pin.sym} 4640 -1100 0 1 {name=l292 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 4620 -860 0 0 {name=MP8D2 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4640 -890 0 1 {name=l293 lab=sp8_1}
C {lab_pin.sym} 4600 -860 0 0 {name=l294 lab=vss}
C {lab_pin.sym} 4640 -830 0 1 {name=l295 lab=sp8_2}
C {lab_pin.sym} 4640 -860 0 1 {name=l296 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 4620 -620 0 0 {name=MP8D3 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4640 -650 0 1 {name=l297 lab=sp8_2}
C {lab_pin.sym} 4600 -620 0 0 {name=l298 lab=vss}
C {lab_pin.sym} 4640 -590 0 1 {name=l299 lab=sp8_3}
C {lab_pin.sym} 4640 -620 0 1 {name=l300 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 4620 -380 0 0 {name=MP8D4 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4640 -410 0 1 {name=l301 lab=sp8_3}
C {lab_pin.sym} 4600 -380 0 0 {name=l302 lab=vss}
C {lab_pin.sym} 4640 -350 0 1 {name=l303 lab=sp8}
C {lab_pin.sym} 4640 -380 0 1 {name=l304 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 4620 -140 0 0 {name=MP8 l=10u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4640 -170 0 1 {name=l305 lab=sp8}
C {lab_pin.sym} 4600 -140 0 0 {name=l306 lab=din}
C {lab_pin.sym} 4640 -110 0 1 {name=l307 lab=cp1}
C {lab_pin.sym} 4640 -140 0 1 {name=l308 lab=sp8}
C {sg13g2_pr/sg13_hv_pmos.sym} 4960 -1100 0 0 {name=MP9D1 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4980 -1130 0 1 {name=l309 lab=vdd}
C {lab_pin.sym} 4940 -1100 0 0 {name=l310 lab=vss}
C {lab_pin.sym} 4980 -1070 0 1 {name=l311 lab=sp9_1}
C {lab_pin.sym} 4980 -1100 0 1 {name=l312 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 4960 -860 0 0 {name=MP9D2 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4980 -890 0 1 {name=l313 lab=sp9_1}
C {lab_pin.sym} 4940 -860 0 0 {name=l314 lab=vss}
C {lab_pin.sym} 4980 -830 0 1 {name=l315 lab=sp9_2}
C {lab_pin.sym} 4980 -860 0 1 {name=l316 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 4960 -620 0 0 {name=MP9D3 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4980 -650 0 1 {name=l317 lab=sp9_2}
C {lab_pin.sym} 4940 -620 0 0 {name=l318 lab=vss}
C {lab_pin.sym} 4980 -590 0 1 {name=l319 lab=sp9_3}
C {lab_pin.sym} 4980 -620 0 1 {name=l320 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 4960 -380 0 0 {name=MP9D4 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4980 -410 0 1 {name=l321 lab=sp9_3}
C {lab_pin.sym} 4940 -380 0 0 {name=l322 lab=vss}
C {lab_pin.sym} 4980 -350 0 1 {name=l323 lab=sp9}
C {lab_pin.sym} 4980 -380 0 1 {name=l324 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 4960 -140 0 0 {name=MP9 l=10u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4980 -170 0 1 {name=l325 lab=sp9}
C {lab_pin.sym} 4940 -140 0 0 {name=l326 lab=din}
C {lab_pin.sym} 4980 -110 0 1 {name=l327 lab=cp1}
C {lab_pin.sym} 4980 -140 0 1 {name=l328 lab=sp9}
C {sg13g2_pr/sg13_hv_pmos.sym} 5300 -1100 0 0 {name=MP10D1 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5320 -1130 0 1 {name=l329 lab=vdd}
C {lab_pin.sym} 5280 -1100 0 0 {name=l330 lab=vss}
C {lab_pin.sym} 5320 -1070 0 1 {name=l331 lab=sp10_1}
C {lab_pin.sym} 5320 -1100 0 1 {name=l332 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 5300 -860 0 0 {name=MP10D2 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5320 -890 0 1 {name=l333 lab=sp10_1}
C {lab_pin.sym} 5280 -860 0 0 {name=l334 lab=vss}
C {lab_pin.sym} 5320 -830 0 1 {name=l335 lab=sp10_2}
C {lab_pin.sym} 5320 -860 0 1 {name=l336 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 5300 -620 0 0 {name=MP10D3 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5320 -650 0 1 {name=l337 lab=sp10_2}
C {lab_pin.sym} 5280 -620 0 0 {name=l338 lab=vss}
C {lab_pin.sym} 5320 -590 0 1 {name=l339 lab=sp10_3}
C {lab_pin.sym} 5320 -620 0 1 {name=l340 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 5300 -380 0 0 {name=MP10D4 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5320 -410 0 1 {name=l341 lab=sp10_3}
C {lab_pin.sym} 5280 -380 0 0 {name=l342 lab=vss}
C {lab_pin.sym} 5320 -350 0 1 {name=l343 lab=sp10}
C {lab_pin.sym} 5320 -380 0 1 {name=l344 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 5300 -140 0 0 {name=MP10 l=10u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5320 -170 0 1 {name=l345 lab=sp10}
C {lab_pin.sym} 5280 -140 0 0 {name=l346 lab=din}
C {lab_pin.sym} 5320 -110 0 1 {name=l347 lab=cp1}
C {lab_pin.sym} 5320 -140 0 1 {name=l348 lab=sp10}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 100 0 0 {name=MPC1 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 70 0 1 {name=l349 lab=cp1}
C {lab_pin.sym} 2220 100 0 0 {name=l350 lab=ibias}
C {lab_pin.sym} 2260 130 0 1 {name=l351 lab=o2}
C {lab_pin.sym} 2260 100 0 1 {name=l352 lab=cp1}
T {B x MPC0, same density} 2300 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 580 0 0 {name=Mclamp l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 550 0 1 {name=l353 lab=o1}
C {lab_pin.sym} 1540 580 0 0 {name=l354 lab=vwe}
C {lab_pin.sym} 1580 610 0 1 {name=l355 lab=vss}
C {lab_pin.sym} 1580 580 0 1 {name=l356 lab=o1}
T {o1 clamp, off within 0.8 V of vwe. It catches
o1 when the pixel mirror outruns Ib2 during start-up
or overload, so o1 never reaches the rail, where
the solver lost the operating point at fast_hot.} 1300 640 0 0 0.2 0.2 {}

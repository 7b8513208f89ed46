v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
tia.sch  transimpedance amplifier, Rf = 680 kohm
------------------------------------------------------------} -400 -520 0 0 0.35 0.35 {}
C {iopin.sym} -360 -400 0 0 {name=pin1 lab=vdd}
C {iopin.sym} -360 -370 0 0 {name=pin2 lab=vss}
C {ipin.sym} -360 -340 0 0 {name=pin3 lab=sum}
C {ipin.sym} -360 -310 0 0 {name=pin4 lab=vmid}
C {opin.sym} -360 -280 0 0 {name=pin5 lab=out}
C {iopin.sym} -360 -250 0 0 {name=pin6 lab=ibias}
T {------------------------------
Bias and stacks
------------------------------} 140 -50 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 100 0 0 {name=MB l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 220 130 0 1 {name=l3 lab=ibias}
C {lab_pin.sym} 220 100 0 1 {name=l4 lab=vdd}
T {bias diode, 1 uA} 260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 100 0 0 {name=MNF l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 560 70 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 520 100 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 560 130 0 1 {name=l7 lab=vbn}
C {lab_pin.sym} 560 100 0 1 {name=l8 lab=vdd}
T {0.25 uA into the nMOS stack} 600 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 340 0 0 {name=MNA l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 560 310 0 1 {name=l9 lab=vbn}
C {lab_pin.sym} 520 340 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 560 370 0 1 {name=l11 lab=vgn}
C {lab_pin.sym} 560 340 0 1 {name=l12 lab=vss}
T {same as MFN} 600 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 580 0 0 {name=MNB l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 560 550 0 1 {name=l13 lab=vgn}
C {lab_pin.sym} 520 580 0 0 {name=l14 lab=vgn}
C {lab_pin.sym} 560 610 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 560 580 0 1 {name=l16 lab=vss}
T {MNO / 10} 600 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 100 0 0 {name=MPA l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 70 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 860 100 0 0 {name=l18 lab=vgp}
C {lab_pin.sym} 900 130 0 1 {name=l19 lab=vgp}
C {lab_pin.sym} 900 100 0 1 {name=l20 lab=vdd}
T {MPO / 10} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 340 0 0 {name=MPB l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 310 0 1 {name=l21 lab=vgp}
C {lab_pin.sym} 860 340 0 0 {name=l22 lab=vbp}
C {lab_pin.sym} 900 370 0 1 {name=l23 lab=vbp}
C {lab_pin.sym} 900 340 0 1 {name=l24 lab=vdd}
T {same as MFP} 940 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 580 0 0 {name=MPS l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 550 0 1 {name=l25 lab=vbp}
C {lab_pin.sym} 860 580 0 0 {name=l26 lab=vgn}
C {lab_pin.sym} 900 610 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 900 580 0 1 {name=l28 lab=vss}
T {copy of MNB} 940 520 0 0 0.2 0.2 {}
T {------------------------------
Input stage
------------------------------} 1160 -50 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 100 0 0 {name=MT l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 70 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1200 100 0 0 {name=l30 lab=ibias}
C {lab_pin.sym} 1240 130 0 1 {name=l31 lab=tail}
C {lab_pin.sym} 1240 100 0 1 {name=l32 lab=vdd}
T {1 uA tail} 1280 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 340 0 0 {name=MI1 l=4u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 310 0 1 {name=l33 lab=tail}
C {lab_pin.sym} 1200 340 0 0 {name=l34 lab=sum}
C {lab_pin.sym} 1240 370 0 1 {name=l35 lab=da}
C {lab_pin.sym} 1240 340 0 1 {name=l36 lab=tail}
T {wide pair, gm against
the X and Y currents} 1280 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 340 0 0 {name=MI2 l=4u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 310 0 1 {name=l37 lab=tail}
C {lab_pin.sym} 1540 340 0 0 {name=l38 lab=vmid}
C {lab_pin.sym} 1580 370 0 1 {name=l39 lab=x}
C {lab_pin.sym} 1580 340 0 1 {name=l40 lab=tail}
T {matches MI1} 1620 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 580 0 0 {name=ML1A l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 550 0 1 {name=l41 lab=da}
C {lab_pin.sym} 1200 580 0 0 {name=l42 lab=da}
C {lab_pin.sym} 1240 610 0 1 {name=l43 lab=dam}
C {lab_pin.sym} 1240 580 0 1 {name=l44 lab=vss}
T {loads in strong inversion,
two in series for area} 1280 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 820 0 0 {name=ML1B l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 790 0 1 {name=l45 lab=dam}
C {lab_pin.sym} 1200 820 0 0 {name=l46 lab=da}
C {lab_pin.sym} 1240 850 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1240 820 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 580 0 0 {name=ML2A l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 550 0 1 {name=l49 lab=x}
C {lab_pin.sym} 1540 580 0 0 {name=l50 lab=da}
C {lab_pin.sym} 1580 610 0 1 {name=l51 lab=xlm}
C {lab_pin.sym} 1580 580 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 820 0 0 {name=ML2B l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 790 0 1 {name=l53 lab=xlm}
C {lab_pin.sym} 1540 820 0 0 {name=l54 lab=da}
C {lab_pin.sym} 1580 850 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1580 820 0 1 {name=l56 lab=vss}
T {------------------------------
Class-AB output
------------------------------} 1840 -50 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 100 0 0 {name=MY1 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 70 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1880 100 0 0 {name=l58 lab=ibias}
C {lab_pin.sym} 1920 130 0 1 {name=l59 lab=y}
C {lab_pin.sym} 1920 100 0 1 {name=l60 lab=vdd}
T {0.5 uA floating source} 1960 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 100 0 0 {name=MY2 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 70 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 2220 100 0 0 {name=l62 lab=ibias}
C {lab_pin.sym} 2260 130 0 1 {name=l63 lab=y}
C {lab_pin.sym} 2260 100 0 1 {name=l64 lab=vdd}
T {copy of MY1} 2300 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 340 0 0 {name=MFP l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 310 0 1 {name=l65 lab=y}
C {lab_pin.sym} 1880 340 0 0 {name=l66 lab=vbp}
C {lab_pin.sym} 1920 370 0 1 {name=l67 lab=x}
C {lab_pin.sym} 1920 340 0 1 {name=l68 lab=vdd}
T {floating current source,
same as MPB} 1960 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 340 0 0 {name=MFN l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 310 0 1 {name=l69 lab=y}
C {lab_pin.sym} 2220 340 0 0 {name=l70 lab=vbn}
C {lab_pin.sym} 2260 370 0 1 {name=l71 lab=x}
C {lab_pin.sym} 2260 340 0 1 {name=l72 lab=vss}
T {same as MNA} 2300 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3260 100 0 0 {name=MYR1 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3280 70 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 3240 100 0 0 {name=l74 lab=ibias}
C {lab_pin.sym} 3280 130 0 1 {name=l75 lab=xd}
C {lab_pin.sym} 3280 100 0 1 {name=l76 lab=vdd}
T {replica of MY1 and MY2, so the
X sink matches the Y source} 3320 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 100 0 0 {name=MYR2 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 70 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 3580 100 0 0 {name=l78 lab=ibias}
C {lab_pin.sym} 3620 130 0 1 {name=l79 lab=xd}
C {lab_pin.sym} 3620 100 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3260 340 0 0 {name=MXDA l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3280 310 0 1 {name=l81 lab=xd}
C {lab_pin.sym} 3240 340 0 0 {name=l82 lab=xd}
C {lab_pin.sym} 3280 370 0 1 {name=l83 lab=xdm}
C {lab_pin.sym} 3280 340 0 1 {name=l84 lab=vss}
T {long diode, low mismatch} 3320 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3260 580 0 0 {name=MXDB l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3280 550 0 1 {name=l85 lab=xdm}
C {lab_pin.sym} 3240 580 0 0 {name=l86 lab=xd}
C {lab_pin.sym} 3280 610 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 3280 580 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 340 0 0 {name=MXA l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 310 0 1 {name=l89 lab=x}
C {lab_pin.sym} 3580 340 0 0 {name=l90 lab=xd}
C {lab_pin.sym} 3620 370 0 1 {name=l91 lab=xm}
C {lab_pin.sym} 3620 340 0 1 {name=l92 lab=vss}
T {X sink, copy of MXDA} 3660 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 580 0 0 {name=MXB l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 550 0 1 {name=l93 lab=xm}
C {lab_pin.sym} 3580 580 0 0 {name=l94 lab=xd}
C {lab_pin.sym} 3620 610 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 3620 580 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2580 100 0 0 {name=MPO l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2600 70 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 2560 100 0 0 {name=l98 lab=y}
C {lab_pin.sym} 2600 130 0 1 {name=l99 lab=out}
C {lab_pin.sym} 2600 100 0 1 {name=l100 lab=vdd}
T {10 x MPA, 2.5 uA} 2640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2580 580 0 0 {name=MNO l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2600 550 0 1 {name=l101 lab=out}
C {lab_pin.sym} 2560 580 0 0 {name=l102 lab=x}
C {lab_pin.sym} 2600 610 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 2600 580 0 1 {name=l104 lab=vss}
T {10 x MNB, 2.5 uA} 2640 520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2920 100 0 0 {name=CCP model=cap_cmim w=52u l=52u m=1 spiceprefix=X}
C {lab_pin.sym} 2920 70 0 1 {name=l105 lab=out}
C {lab_pin.sym} 2920 130 0 1 {name=l106 lab=y}
T {Miller, 4 pF on each gate} 2960 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2920 580 0 0 {name=CCN model=cap_cmim w=52u l=52u m=1 spiceprefix=X}
C {lab_pin.sym} 2920 550 0 1 {name=l107 lab=out}
C {lab_pin.sym} 2920 610 0 1 {name=l108 lab=x}
T {------------------------------
Feedback
------------------------------} 4220 -50 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 4280 100 0 0 {name=RF w=1u l=44.9u b=9 m=1 model=rhigh body=vss spiceprefix=X}
C {lab_pin.sym} 4280 70 0 1 {name=l109 lab=out}
C {lab_pin.sym} 4280 130 0 1 {name=l110 lab=sum}
T {680 kohm} 4320 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4280 580 0 0 {name=CF model=cap_cmim w=79u l=79u m=1 spiceprefix=X}
C {lab_pin.sym} 4280 550 0 1 {name=l111 lab=out}
C {lab_pin.sym} 4280 610 0 1 {name=l112 lab=sum}
T {9.36 pF, band edge 25 kHz} 4320 520 0 0 0.2 0.2 {}

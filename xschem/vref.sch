v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
vref.sch  mid-supply reference and park buffer
------------------------------------------------------------} -400 -520 0 0 0.35 0.35 {}
C {iopin.sym} -360 -400 0 0 {name=pin1 lab=vdd}
C {iopin.sym} -360 -370 0 0 {name=pin2 lab=vss}
C {opin.sym} -360 -340 0 0 {name=pin3 lab=vmid}
C {opin.sym} -360 -310 0 0 {name=pin4 lab=vpark}
C {iopin.sym} -360 -280 0 0 {name=pin5 lab=ibias}
T {------------------------------
Divider
------------------------------} -540 -50 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} -480 100 0 0 {name=RD1 w=0.5u l=41.66u b=9 m=1 model=rhigh body=vss spiceprefix=X}
C {lab_pin.sym} -480 70 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -480 130 0 1 {name=l2 lab=rd1}
T {four equal 1.25 Mohm segments} -440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -480 340 0 0 {name=RD2 w=0.5u l=41.66u b=9 m=1 model=rhigh body=vss spiceprefix=X}
C {lab_pin.sym} -480 310 0 1 {name=l3 lab=rd1}
C {lab_pin.sym} -480 370 0 1 {name=l4 lab=vmid}
C {sg13g2_pr/rhigh.sym} -480 580 0 0 {name=RD3 w=0.5u l=41.66u b=9 m=1 model=rhigh body=vss spiceprefix=X}
C {lab_pin.sym} -480 550 0 1 {name=l5 lab=vmid}
C {lab_pin.sym} -480 610 0 1 {name=l6 lab=rd2}
C {sg13g2_pr/rhigh.sym} -480 820 0 0 {name=RD4 w=0.5u l=41.66u b=9 m=1 model=rhigh body=vss spiceprefix=X}
C {lab_pin.sym} -480 790 0 1 {name=l7 lab=rd2}
C {lab_pin.sym} -480 850 0 1 {name=l8 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -140 580 0 0 {name=CMID model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
C {lab_pin.sym} -140 550 0 1 {name=l9 lab=vmid}
C {lab_pin.sym} -140 610 0 1 {name=l10 lab=vss}
T {5 pF filter} -100 520 0 0 0.2 0.2 {}
T {------------------------------
Bias and stacks
------------------------------} 140 -50 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 100 0 0 {name=MB l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 180 100 0 0 {name=l12 lab=ibias}
C {lab_pin.sym} 220 130 0 1 {name=l13 lab=ibias}
C {lab_pin.sym} 220 100 0 1 {name=l14 lab=vdd}
T {bias diode, 1 uA} 260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 100 0 0 {name=MNF l=8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 560 70 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 520 100 0 0 {name=l16 lab=ibias}
C {lab_pin.sym} 560 130 0 1 {name=l17 lab=vbn}
C {lab_pin.sym} 560 100 0 1 {name=l18 lab=vdd}
T {0.125 uA into the nMOS stack} 600 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 340 0 0 {name=MNA l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 560 310 0 1 {name=l19 lab=vbn}
C {lab_pin.sym} 520 340 0 0 {name=l20 lab=vbn}
C {lab_pin.sym} 560 370 0 1 {name=l21 lab=vgn}
C {lab_pin.sym} 560 340 0 1 {name=l22 lab=vss}
T {same as MFN} 600 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 580 0 0 {name=MNB l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 560 550 0 1 {name=l23 lab=vgn}
C {lab_pin.sym} 520 580 0 0 {name=l24 lab=vgn}
C {lab_pin.sym} 560 610 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 560 580 0 1 {name=l26 lab=vss}
T {MNO / 6} 600 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 100 0 0 {name=MPA l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 70 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 860 100 0 0 {name=l28 lab=vgp}
C {lab_pin.sym} 900 130 0 1 {name=l29 lab=vgp}
C {lab_pin.sym} 900 100 0 1 {name=l30 lab=vdd}
T {MPO / 6} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 340 0 0 {name=MPB l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 310 0 1 {name=l31 lab=vgp}
C {lab_pin.sym} 860 340 0 0 {name=l32 lab=vbp}
C {lab_pin.sym} 900 370 0 1 {name=l33 lab=vbp}
C {lab_pin.sym} 900 340 0 1 {name=l34 lab=vdd}
T {same as MFP} 940 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 580 0 0 {name=MPS l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 550 0 1 {name=l35 lab=vbp}
C {lab_pin.sym} 860 580 0 0 {name=l36 lab=vgn}
C {lab_pin.sym} 900 610 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 900 580 0 1 {name=l38 lab=vss}
T {copy of MNB} 940 520 0 0 0.2 0.2 {}
T {------------------------------
Input stage
------------------------------} 1160 -50 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 100 0 0 {name=MT l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 70 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1200 100 0 0 {name=l40 lab=ibias}
C {lab_pin.sym} 1240 130 0 1 {name=l41 lab=tail}
C {lab_pin.sym} 1240 100 0 1 {name=l42 lab=vdd}
T {0.5 uA tail} 1280 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 340 0 0 {name=MI1 l=4u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 310 0 1 {name=l43 lab=tail}
C {lab_pin.sym} 1200 340 0 0 {name=l44 lab=vpark}
C {lab_pin.sym} 1240 370 0 1 {name=l45 lab=da}
C {lab_pin.sym} 1240 340 0 1 {name=l46 lab=tail}
T {wide pair, gm against
the X and Y currents} 1280 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 340 0 0 {name=MI2 l=4u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 310 0 1 {name=l47 lab=tail}
C {lab_pin.sym} 1540 340 0 0 {name=l48 lab=vmid}
C {lab_pin.sym} 1580 370 0 1 {name=l49 lab=x}
C {lab_pin.sym} 1580 340 0 1 {name=l50 lab=tail}
T {matches MI1} 1620 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 580 0 0 {name=ML1A l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 550 0 1 {name=l51 lab=da}
C {lab_pin.sym} 1200 580 0 0 {name=l52 lab=da}
C {lab_pin.sym} 1240 610 0 1 {name=l53 lab=dam}
C {lab_pin.sym} 1240 580 0 1 {name=l54 lab=vss}
T {loads in strong inversion,
two in series for area} 1280 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 820 0 0 {name=ML1B l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 790 0 1 {name=l55 lab=dam}
C {lab_pin.sym} 1200 820 0 0 {name=l56 lab=da}
C {lab_pin.sym} 1240 850 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 1240 820 0 1 {name=l58 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 580 0 0 {name=ML2A l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 550 0 1 {name=l59 lab=x}
C {lab_pin.sym} 1540 580 0 0 {name=l60 lab=da}
C {lab_pin.sym} 1580 610 0 1 {name=l61 lab=xlm}
C {lab_pin.sym} 1580 580 0 1 {name=l62 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 820 0 0 {name=ML2B l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 790 0 1 {name=l63 lab=xlm}
C {lab_pin.sym} 1540 820 0 0 {name=l64 lab=da}
C {lab_pin.sym} 1580 850 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 1580 820 0 1 {name=l66 lab=vss}
T {------------------------------
Class-AB output
------------------------------} 1840 -50 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 100 0 0 {name=MY1 l=8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 70 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1880 100 0 0 {name=l68 lab=ibias}
C {lab_pin.sym} 1920 130 0 1 {name=l69 lab=y}
C {lab_pin.sym} 1920 100 0 1 {name=l70 lab=vdd}
T {0.25 uA floating source} 1960 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 100 0 0 {name=MY2 l=8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 70 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 2220 100 0 0 {name=l72 lab=ibias}
C {lab_pin.sym} 2260 130 0 1 {name=l73 lab=y}
C {lab_pin.sym} 2260 100 0 1 {name=l74 lab=vdd}
T {copy of MY1} 2300 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 340 0 0 {name=MFP l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 310 0 1 {name=l75 lab=y}
C {lab_pin.sym} 1880 340 0 0 {name=l76 lab=vbp}
C {lab_pin.sym} 1920 370 0 1 {name=l77 lab=x}
C {lab_pin.sym} 1920 340 0 1 {name=l78 lab=vdd}
T {floating current source,
same as MPB} 1960 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 340 0 0 {name=MFN l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 310 0 1 {name=l79 lab=y}
C {lab_pin.sym} 2220 340 0 0 {name=l80 lab=vbn}
C {lab_pin.sym} 2260 370 0 1 {name=l81 lab=x}
C {lab_pin.sym} 2260 340 0 1 {name=l82 lab=vss}
T {same as MNA} 2300 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3260 100 0 0 {name=MYR1 l=8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3280 70 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 3240 100 0 0 {name=l84 lab=ibias}
C {lab_pin.sym} 3280 130 0 1 {name=l85 lab=xd}
C {lab_pin.sym} 3280 100 0 1 {name=l86 lab=vdd}
T {replica of MY1 and MY2, so the
X sink matches the Y source} 3320 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 100 0 0 {name=MYR2 l=8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 70 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 3580 100 0 0 {name=l88 lab=ibias}
C {lab_pin.sym} 3620 130 0 1 {name=l89 lab=xd}
C {lab_pin.sym} 3620 100 0 1 {name=l90 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3260 340 0 0 {name=MXDA l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3280 310 0 1 {name=l91 lab=xd}
C {lab_pin.sym} 3240 340 0 0 {name=l92 lab=xd}
C {lab_pin.sym} 3280 370 0 1 {name=l93 lab=xdm}
C {lab_pin.sym} 3280 340 0 1 {name=l94 lab=vss}
T {long diode, low mismatch} 3320 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3260 580 0 0 {name=MXDB l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3280 550 0 1 {name=l95 lab=xdm}
C {lab_pin.sym} 3240 580 0 0 {name=l96 lab=xd}
C {lab_pin.sym} 3280 610 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 3280 580 0 1 {name=l98 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 340 0 0 {name=MXA l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 310 0 1 {name=l99 lab=x}
C {lab_pin.sym} 3580 340 0 0 {name=l100 lab=xd}
C {lab_pin.sym} 3620 370 0 1 {name=l101 lab=xm}
C {lab_pin.sym} 3620 340 0 1 {name=l102 lab=vss}
T {X sink, copy of MXDA} 3660 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 580 0 0 {name=MXB l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 550 0 1 {name=l103 lab=xm}
C {lab_pin.sym} 3580 580 0 0 {name=l104 lab=xd}
C {lab_pin.sym} 3620 610 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 3620 580 0 1 {name=l106 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2580 100 0 0 {name=MPO l=1u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2600 70 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 2560 100 0 0 {name=l108 lab=y}
C {lab_pin.sym} 2600 130 0 1 {name=l109 lab=vpark}
C {lab_pin.sym} 2600 100 0 1 {name=l110 lab=vdd}
T {6 x MPA, 0.75 uA} 2640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2580 580 0 0 {name=MNO l=2u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2600 550 0 1 {name=l111 lab=vpark}
C {lab_pin.sym} 2560 580 0 0 {name=l112 lab=x}
C {lab_pin.sym} 2600 610 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 2600 580 0 1 {name=l114 lab=vss}
T {6 x MNB, 0.75 uA} 2640 520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2920 100 0 0 {name=CCP model=cap_cmim w=29.8u l=29.8u m=1 spiceprefix=X}
C {lab_pin.sym} 2920 70 0 1 {name=l115 lab=vpark}
C {lab_pin.sym} 2920 130 0 1 {name=l116 lab=y}
T {Miller, 1.3 pF on each gate} 2960 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2920 580 0 0 {name=CCN model=cap_cmim w=29.8u l=29.8u m=1 spiceprefix=X}
C {lab_pin.sym} 2920 550 0 1 {name=l117 lab=vpark}
C {lab_pin.sym} 2920 610 0 1 {name=l118 lab=x}

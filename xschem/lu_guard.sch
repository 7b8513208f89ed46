v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
lu_guard.sch  VDDD detector for the eight LevelUp shifters
------------------------------------------------------------
While VDDD is absent both latch inputs of a kit sg13g2_LevelUp are at 0 V,
its lvld_n node floats to about 1.5 V and its output inverter conducts
(about 170 uA at fast_hot) with the control half high. hold rises with VDD
while VDDD is absent: the headers cut the LevelUp iovdd pins and the
pull-downs hold the outputs low (channel off, injector off). vlu0 to 3
and out0 to 3 go to the on_h shifters, 4 to 7 to the inj_h shifters. VDDD above
about 0.65 V pulls hold to vss and the shifters run as before.} -120 -620 0 0 0.3 0.3 {}
C {iopin.sym} -100 -360 0 0 {name=p1 lab=vdd}
C {iopin.sym} -100 -330 0 0 {name=p2 lab=vss}
C {ipin.sym} -100 -300 0 0 {name=p3 lab=vddd}
C {opin.sym} -100 -270 0 0 {name=p4 lab=vlu0}
C {opin.sym} -100 -240 0 0 {name=p5 lab=vlu1}
C {opin.sym} -100 -210 0 0 {name=p6 lab=vlu2}
C {opin.sym} -100 -180 0 0 {name=p7 lab=vlu3}
C {opin.sym} -100 -150 0 0 {name=p8 lab=vlu4}
C {opin.sym} -100 -120 0 0 {name=p9 lab=vlu5}
C {opin.sym} -100 -90 0 0 {name=p10 lab=vlu6}
C {opin.sym} -100 -60 0 0 {name=p11 lab=vlu7}
C {iopin.sym} -100 -30 0 0 {name=p12 lab=out0}
C {iopin.sym} -100 0 0 0 {name=p13 lab=out1}
C {iopin.sym} -100 30 0 0 {name=p14 lab=out2}
C {iopin.sym} -100 60 0 0 {name=p15 lab=out3}
C {iopin.sym} -100 90 0 0 {name=p16 lab=out4}
C {iopin.sym} -100 120 0 0 {name=p17 lab=out5}
C {iopin.sym} -100 150 0 0 {name=p18 lab=out6}
C {iopin.sym} -100 180 0 0 {name=p19 lab=out7}
T {------------------------------
Bias stack and sense
------------------------------} 300 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 -300 0 0 {name=MB1 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -330 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 340 -300 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 380 -270 0 1 {name=l3 lab=vbp}
C {lab_pin.sym} 380 -300 0 1 {name=l4 lab=vdd}
T {bias stack top, gate vbp for MU; four diodes
across VDD: 0.7 nA (slow_cold) to 43 nA
(fast_hot), minimum W and maximum L} 420 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 -60 0 0 {name=MB2 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -90 0 1 {name=l5 lab=vbp}
C {lab_pin.sym} 340 -60 0 0 {name=l6 lab=bs2}
C {lab_pin.sym} 380 -30 0 1 {name=l7 lab=bs2}
C {lab_pin.sym} 380 -60 0 1 {name=l8 lab=vdd}
T {second pMOS diode, same as MB1} 420 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 180 0 0 {name=MB3 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 150 0 1 {name=l9 lab=bs2}
C {lab_pin.sym} 340 180 0 0 {name=l10 lab=bs2}
C {lab_pin.sym} 380 210 0 1 {name=l11 lab=bs3}
C {lab_pin.sym} 380 180 0 1 {name=l12 lab=vss}
T {nMOS diode; a third threshold in the stack} 420 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 420 0 0 {name=MB4 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 390 0 1 {name=l13 lab=bs3}
C {lab_pin.sym} 340 420 0 0 {name=l14 lab=bs3}
C {lab_pin.sym} 380 450 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 380 420 0 1 {name=l16 lab=vss}
T {nMOS diode; a fourth threshold keeps the stack
below 50 nA at 3.6 V} 420 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -300 0 0 {name=MU l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 980 -300 0 0 {name=l18 lab=vbp}
C {lab_pin.sym} 1020 -270 0 1 {name=l19 lab=hold}
C {lab_pin.sym} 1020 -300 0 1 {name=l20 lab=vdd}
T {copy of MB1: pull-up of hold at the stack
current, full swing with no load current} 1060 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -60 0 0 {name=MS l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -90 0 1 {name=l21 lab=hold}
C {lab_pin.sym} 980 -60 0 0 {name=l22 lab=vddd}
C {lab_pin.sym} 1020 -30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1020 -60 0 1 {name=l24 lab=vss}
T {senses VDDD: 0.3/10 against MU trips at VDDD
0.63 V (slow_cold) to 0.68 V (fast_hot), above
the 0.55 V where the LevelUp latch takes its state} 1060 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 180 0 0 {name=MC l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 150 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 980 180 0 0 {name=l26 lab=hold}
C {lab_pin.sym} 1020 210 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1020 180 0 1 {name=l28 lab=vdd}
T {16 um2 gate to vdd: hold follows a fast VDD ramp
before the stack conducts} 1060 120 0 0 0.2 0.2 {}
T {------------------------------
Headers and output holds, one each per LevelUp
------------------------------} 1560 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1620 -300 0 0 {name=MH0 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1640 -330 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1600 -300 0 0 {name=l30 lab=hold}
C {lab_pin.sym} 1640 -270 0 1 {name=l31 lab=vlu0}
C {lab_pin.sym} 1640 -300 0 1 {name=l32 lab=vdd}
T {header into the LevelUp iovdd pin;
4 um like its 3.9 um output pMOS} 1680 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1620 -20 0 0 {name=MQ0 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 -50 0 1 {name=l33 lab=out0}
C {lab_pin.sym} 1600 -20 0 0 {name=l34 lab=hold}
C {lab_pin.sym} 1640 10 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1640 -20 0 1 {name=l36 lab=vss}
T {holds the control low while the header
is off; 0.3/2 is ample against the leakage
of an unpowered LevelUp, 2 fF on the control} 1680 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 -300 0 0 {name=MH1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 -330 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1940 -300 0 0 {name=l38 lab=hold}
C {lab_pin.sym} 1980 -270 0 1 {name=l39 lab=vlu1}
C {lab_pin.sym} 1980 -300 0 1 {name=l40 lab=vdd}
T {same as MH0} 2020 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 -20 0 0 {name=MQ1 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 -50 0 1 {name=l41 lab=out1}
C {lab_pin.sym} 1940 -20 0 0 {name=l42 lab=hold}
C {lab_pin.sym} 1980 10 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1980 -20 0 1 {name=l44 lab=vss}
T {same as MQ0} 2020 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -300 0 0 {name=MH2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -330 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 2280 -300 0 0 {name=l46 lab=hold}
C {lab_pin.sym} 2320 -270 0 1 {name=l47 lab=vlu2}
C {lab_pin.sym} 2320 -300 0 1 {name=l48 lab=vdd}
T {same as MH0} 2360 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 -20 0 0 {name=MQ2 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -50 0 1 {name=l49 lab=out2}
C {lab_pin.sym} 2280 -20 0 0 {name=l50 lab=hold}
C {lab_pin.sym} 2320 10 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 2320 -20 0 1 {name=l52 lab=vss}
T {same as MQ0} 2360 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2640 -300 0 0 {name=MH3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2660 -330 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 2620 -300 0 0 {name=l54 lab=hold}
C {lab_pin.sym} 2660 -270 0 1 {name=l55 lab=vlu3}
C {lab_pin.sym} 2660 -300 0 1 {name=l56 lab=vdd}
T {same as MH0} 2700 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2640 -20 0 0 {name=MQ3 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2660 -50 0 1 {name=l57 lab=out3}
C {lab_pin.sym} 2620 -20 0 0 {name=l58 lab=hold}
C {lab_pin.sym} 2660 10 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 2660 -20 0 1 {name=l60 lab=vss}
T {same as MQ0} 2700 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2980 -300 0 0 {name=MH4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3000 -330 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 2960 -300 0 0 {name=l62 lab=hold}
C {lab_pin.sym} 3000 -270 0 1 {name=l63 lab=vlu4}
C {lab_pin.sym} 3000 -300 0 1 {name=l64 lab=vdd}
T {same as MH0} 3040 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2980 -20 0 0 {name=MQ4 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3000 -50 0 1 {name=l65 lab=out4}
C {lab_pin.sym} 2960 -20 0 0 {name=l66 lab=hold}
C {lab_pin.sym} 3000 10 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 3000 -20 0 1 {name=l68 lab=vss}
T {same as MQ0} 3040 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3320 -300 0 0 {name=MH5 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3340 -330 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 3300 -300 0 0 {name=l70 lab=hold}
C {lab_pin.sym} 3340 -270 0 1 {name=l71 lab=vlu5}
C {lab_pin.sym} 3340 -300 0 1 {name=l72 lab=vdd}
T {same as MH0} 3380 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3320 -20 0 0 {name=MQ5 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3340 -50 0 1 {name=l73 lab=out5}
C {lab_pin.sym} 3300 -20 0 0 {name=l74 lab=hold}
C {lab_pin.sym} 3340 10 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 3340 -20 0 1 {name=l76 lab=vss}
T {same as MQ0} 3380 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3660 -300 0 0 {name=MH6 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3680 -330 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 3640 -300 0 0 {name=l78 lab=hold}
C {lab_pin.sym} 3680 -270 0 1 {name=l79 lab=vlu6}
C {lab_pin.sym} 3680 -300 0 1 {name=l80 lab=vdd}
T {same as MH0} 3720 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3660 -20 0 0 {name=MQ6 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3680 -50 0 1 {name=l81 lab=out6}
C {lab_pin.sym} 3640 -20 0 0 {name=l82 lab=hold}
C {lab_pin.sym} 3680 10 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 3680 -20 0 1 {name=l84 lab=vss}
T {same as MQ0} 3720 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 -300 0 0 {name=MH7 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 -330 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 3980 -300 0 0 {name=l86 lab=hold}
C {lab_pin.sym} 4020 -270 0 1 {name=l87 lab=vlu7}
C {lab_pin.sym} 4020 -300 0 1 {name=l88 lab=vdd}
T {same as MH0} 4060 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 -20 0 0 {name=MQ7 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 -50 0 1 {name=l89 lab=out7}
C {lab_pin.sym} 3980 -20 0 0 {name=l90 lab=hold}
C {lab_pin.sym} 4020 10 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 4020 -20 0 1 {name=l92 lab=vss}
T {same as MQ0} 4060 -80 0 0 0.2 0.2 {}

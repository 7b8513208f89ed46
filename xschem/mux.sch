v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
mux.sch  four-channel SPDT switch onto sum or vpark
------------------------------------------------------------} -120 -560 0 0 0.3 0.3 {}
C {iopin.sym} -100 -440 0 0 {name=p1 lab=vdd}
C {iopin.sym} -100 -410 0 0 {name=p2 lab=vss}
C {ipin.sym} -100 -380 0 0 {name=p3 lab=o2_0}
C {ipin.sym} -100 -350 0 0 {name=p4 lab=o2_1}
C {ipin.sym} -100 -320 0 0 {name=p5 lab=o2_2}
C {ipin.sym} -100 -290 0 0 {name=p6 lab=o2_3}
C {iopin.sym} -100 -260 0 0 {name=p7 lab=sum}
C {iopin.sym} -100 -230 0 0 {name=p8 lab=vpark}
C {ipin.sym} -100 -200 0 0 {name=p9 lab=on_h0}
C {ipin.sym} -100 -170 0 0 {name=p10 lab=on_h1}
C {ipin.sym} -100 -140 0 0 {name=p11 lab=on_h2}
C {ipin.sym} -100 -110 0 0 {name=p12 lab=on_h3}
C {ipin.sym} -100 -80 0 0 {name=p13 lab=on_l0}
C {ipin.sym} -100 -50 0 0 {name=p14 lab=on_l1}
C {ipin.sym} -100 -20 0 0 {name=p15 lab=on_l2}
C {ipin.sym} -100 10 0 0 {name=p16 lab=on_l3}
T {Sum switch pair (upper row) and park switch pair (lower row) per channel. Every switch is 0.5u/0.45u, n and p alike, so the gate charges injected by complementary edges roughly cancel. Bodies sit on the rails.} 200 -500 0 0 0.2 0.2 {}
T {channel 0} 180 -400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -300 0 0 {name=MS0N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=l17 lab=o2_0}
C {lab_pin.sym} 180 -300 0 0 {name=l18 lab=on_h0}
C {lab_pin.sym} 220 -270 0 1 {name=l19 lab=sum}
C {lab_pin.sym} 220 -300 0 1 {name=l20 lab=vss}
T {MS0N  sum switch, minimum size, charge-matched to MS0P} 230 -255 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 -300 0 0 {name=MS0P l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -330 0 1 {name=l21 lab=o2_0}
C {lab_pin.sym} 420 -300 0 0 {name=l22 lab=on_l0}
C {lab_pin.sym} 460 -270 0 1 {name=l23 lab=sum}
C {lab_pin.sym} 460 -300 0 1 {name=l24 lab=vdd}
T {MS0P  sum switch, minimum size, charge-matched to MS0N} 470 -255 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 100 0 0 {name=MP0N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l25 lab=o2_0}
C {lab_pin.sym} 180 100 0 0 {name=l26 lab=on_l0}
C {lab_pin.sym} 220 130 0 1 {name=l27 lab=vpark}
C {lab_pin.sym} 220 100 0 1 {name=l28 lab=vss}
T {MP0N  park switch, minimum size, charge-matched to MP0P} 230 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 100 0 0 {name=MP0P l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 460 70 0 1 {name=l29 lab=o2_0}
C {lab_pin.sym} 420 100 0 0 {name=l30 lab=on_h0}
C {lab_pin.sym} 460 130 0 1 {name=l31 lab=vpark}
C {lab_pin.sym} 460 100 0 1 {name=l32 lab=vdd}
T {MP0P  park switch, minimum size, charge-matched to MP0N} 470 145 0 0 0.15 0.15 {}
T {channel 1} 660 -400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 -300 0 0 {name=MS1N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 -330 0 1 {name=l33 lab=o2_1}
C {lab_pin.sym} 660 -300 0 0 {name=l34 lab=on_h1}
C {lab_pin.sym} 700 -270 0 1 {name=l35 lab=sum}
C {lab_pin.sym} 700 -300 0 1 {name=l36 lab=vss}
T {MS1N  sum switch, minimum size, charge-matched to MS1P} 710 -255 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 -300 0 0 {name=MS1P l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -330 0 1 {name=l37 lab=o2_1}
C {lab_pin.sym} 900 -300 0 0 {name=l38 lab=on_l1}
C {lab_pin.sym} 940 -270 0 1 {name=l39 lab=sum}
C {lab_pin.sym} 940 -300 0 1 {name=l40 lab=vdd}
T {MS1P  sum switch, minimum size, charge-matched to MS1N} 950 -255 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 100 0 0 {name=MP1N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 70 0 1 {name=l41 lab=o2_1}
C {lab_pin.sym} 660 100 0 0 {name=l42 lab=on_l1}
C {lab_pin.sym} 700 130 0 1 {name=l43 lab=vpark}
C {lab_pin.sym} 700 100 0 1 {name=l44 lab=vss}
T {MP1N  park switch, minimum size, charge-matched to MP1P} 710 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 100 0 0 {name=MP1P l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 940 70 0 1 {name=l45 lab=o2_1}
C {lab_pin.sym} 900 100 0 0 {name=l46 lab=on_h1}
C {lab_pin.sym} 940 130 0 1 {name=l47 lab=vpark}
C {lab_pin.sym} 940 100 0 1 {name=l48 lab=vdd}
T {MP1P  park switch, minimum size, charge-matched to MP1N} 950 145 0 0 0.15 0.15 {}
T {channel 2} 1140 -400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 -300 0 0 {name=MS2N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -330 0 1 {name=l49 lab=o2_2}
C {lab_pin.sym} 1140 -300 0 0 {name=l50 lab=on_h2}
C {lab_pin.sym} 1180 -270 0 1 {name=l51 lab=sum}
C {lab_pin.sym} 1180 -300 0 1 {name=l52 lab=vss}
T {MS2N  sum switch, minimum size, charge-matched to MS2P} 1190 -255 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -300 0 0 {name=MS2P l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 1 {name=l53 lab=o2_2}
C {lab_pin.sym} 1380 -300 0 0 {name=l54 lab=on_l2}
C {lab_pin.sym} 1420 -270 0 1 {name=l55 lab=sum}
C {lab_pin.sym} 1420 -300 0 1 {name=l56 lab=vdd}
T {MS2P  sum switch, minimum size, charge-matched to MS2N} 1430 -255 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 100 0 0 {name=MP2N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 70 0 1 {name=l57 lab=o2_2}
C {lab_pin.sym} 1140 100 0 0 {name=l58 lab=on_l2}
C {lab_pin.sym} 1180 130 0 1 {name=l59 lab=vpark}
C {lab_pin.sym} 1180 100 0 1 {name=l60 lab=vss}
T {MP2N  park switch, minimum size, charge-matched to MP2P} 1190 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 100 0 0 {name=MP2P l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 70 0 1 {name=l61 lab=o2_2}
C {lab_pin.sym} 1380 100 0 0 {name=l62 lab=on_h2}
C {lab_pin.sym} 1420 130 0 1 {name=l63 lab=vpark}
C {lab_pin.sym} 1420 100 0 1 {name=l64 lab=vdd}
T {MP2P  park switch, minimum size, charge-matched to MP2N} 1430 145 0 0 0.15 0.15 {}
T {channel 3} 1620 -400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1640 -300 0 0 {name=MS3N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 -330 0 1 {name=l65 lab=o2_3}
C {lab_pin.sym} 1620 -300 0 0 {name=l66 lab=on_h3}
C {lab_pin.sym} 1660 -270 0 1 {name=l67 lab=sum}
C {lab_pin.sym} 1660 -300 0 1 {name=l68 lab=vss}
T {MS3N  sum switch, minimum size, charge-matched to MS3P} 1670 -255 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 -300 0 0 {name=MS3P l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 -330 0 1 {name=l69 lab=o2_3}
C {lab_pin.sym} 1860 -300 0 0 {name=l70 lab=on_l3}
C {lab_pin.sym} 1900 -270 0 1 {name=l71 lab=sum}
C {lab_pin.sym} 1900 -300 0 1 {name=l72 lab=vdd}
T {MS3P  sum switch, minimum size, charge-matched to MS3N} 1910 -255 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1640 100 0 0 {name=MP3N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 70 0 1 {name=l73 lab=o2_3}
C {lab_pin.sym} 1620 100 0 0 {name=l74 lab=on_l3}
C {lab_pin.sym} 1660 130 0 1 {name=l75 lab=vpark}
C {lab_pin.sym} 1660 100 0 1 {name=l76 lab=vss}
T {MP3N  park switch, minimum size, charge-matched to MP3P} 1670 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 100 0 0 {name=MP3P l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 70 0 1 {name=l77 lab=o2_3}
C {lab_pin.sym} 1860 100 0 0 {name=l78 lab=on_h3}
C {lab_pin.sym} 1900 130 0 1 {name=l79 lab=vpark}
C {lab_pin.sym} 1900 100 0 1 {name=l80 lab=vdd}
T {MP3P  park switch, minimum size, charge-matched to MP3N} 1910 145 0 0 0.15 0.15 {}

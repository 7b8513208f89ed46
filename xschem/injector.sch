v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
injector.sch  self-test charge injector onto one WE
------------------------------------------------------------} -120 -400 0 0 0.3 0.3 {}
T {C1  8.11u x 8.11u MIM, 100 fF at tt. The top plate (c0) faces we, so the larger bottom-plate parasitic sits on the driven plate node.} 440 -110 0 0 0.2 0.2 {}
T {MR1, MR2  ramp switch, minimum size, n/p charge-matched} 160 160 0 0 0.2 0.2 {}
T {MG  clamps the plate to vss whenever inj is low, minimum size} 640 160 0 0 0.2 0.2 {}
T {A single nMOS clamps to vss because a pMOS cannot pass 0 V. The we node touches only C1, so no switch leakage reaches the electrode.} 160 260 0 0 0.2 0.2 {}
C {iopin.sym} -100 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -100 -270 0 0 {name=p2 lab=vss}
C {ipin.sym} -100 -240 0 0 {name=p3 lab=ramp}
C {iopin.sym} -100 -210 0 0 {name=p4 lab=we}
C {ipin.sym} -100 -180 0 0 {name=p5 lab=inj_h}
C {ipin.sym} -100 -150 0 0 {name=p6 lab=inj_l}
C {sg13g2_pr/cap_cmim.sym} 400 -100 0 0 {name=C1 model=cap_cmim w=8.11u l=8.11u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -130 0 1 {name=l1 lab=we}
C {lab_pin.sym} 400 -70 0 1 {name=l2 lab=plate}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 100 0 0 {name=MR1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l3 lab=ramp}
C {lab_pin.sym} 180 100 0 0 {name=l4 lab=inj_h}
C {lab_pin.sym} 220 100 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 220 130 0 1 {name=l6 lab=plate}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 100 0 0 {name=MR2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 460 70 0 1 {name=l7 lab=ramp}
C {lab_pin.sym} 420 100 0 0 {name=l8 lab=inj_l}
C {lab_pin.sym} 460 100 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 460 130 0 1 {name=l10 lab=plate}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 100 0 0 {name=MG l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 70 0 1 {name=l11 lab=plate}
C {lab_pin.sym} 660 100 0 0 {name=l12 lab=inj_l}
C {lab_pin.sym} 700 100 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 700 130 0 1 {name=l14 lab=vss}

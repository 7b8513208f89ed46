v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
inv33.sch  3.3 V inverter for switch complements
------------------------------------------------------------} -120 -360 0 0 0.3 0.3 {}
T {M1  pull-up, twice the nMOS width against the lower hole mobility} 260 -110 0 0 0.2 0.2 {}
T {M2  pull-down, minimum length, a few fF of gate load} 260 90 0 0 0.2 0.2 {}
C {iopin.sym} -100 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -100 -170 0 0 {name=p2 lab=vss}
C {ipin.sym} -100 -140 0 0 {name=p3 lab=in}
C {opin.sym} -100 -110 0 0 {name=p4 lab=out}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -100 0 0 {name=M1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=p5 lab=vdd}
C {lab_pin.sym} 180 -100 0 0 {name=p6 lab=in}
C {lab_pin.sym} 220 -100 0 1 {name=p7 lab=vdd}
C {lab_pin.sym} 220 -70 0 1 {name=p8 lab=out}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 100 0 0 {name=M2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=p9 lab=out}
C {lab_pin.sym} 180 100 0 0 {name=p10 lab=in}
C {lab_pin.sym} 220 100 0 1 {name=p11 lab=vss}
C {lab_pin.sym} 220 130 0 1 {name=p12 lab=vss}

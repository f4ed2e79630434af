v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=A}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=B}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=D0}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=D1}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=D2}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=D3}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 -190 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/rppd.sym} -200 0 0 0 {name=R0 w=2e-6 l=22.35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -30 0 0 {name=l1 lab=B}
C {lab_pin.sym} -200 30 0 0 {name=l2 lab=A}
T {fixed branch 2.93 kohm, RF2 at code 0} -160 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RB0 w=0.5e-6 l=139.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l3 lab=T0}
C {lab_pin.sym} 0 30 0 0 {name=l4 lab=A}
T {bit 0: 71 kohm / 1, width-scaled so every bit has the same ratio} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -130 0 0 {name=MS0 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 -160 0 0 {name=l5 lab=B}
C {lab_pin.sym} -40 -130 0 0 {name=l6 lab=D0}
C {lab_pin.sym} 0 -100 0 0 {name=l7 lab=T0}
C {lab_pin.sym} 0 -130 0 0 {name=l8 lab=VSS}
T {switch at OUT side keeps its gate cap off the op-amp input, Ron near 3 % of its branch at ss_cold} 20 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=RB1 w=1.0e-6 l=139.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l9 lab=T1}
C {lab_pin.sym} 300 30 0 0 {name=l10 lab=A}
T {bit 1: 71 kohm / 2} 340 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -130 0 0 {name=MS1 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -160 0 0 {name=l11 lab=B}
C {lab_pin.sym} 260 -130 0 0 {name=l12 lab=D1}
C {lab_pin.sym} 300 -100 0 0 {name=l13 lab=T1}
C {lab_pin.sym} 300 -130 0 0 {name=l14 lab=VSS}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RB2 w=2.0e-6 l=139.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l15 lab=T2}
C {lab_pin.sym} 600 30 0 0 {name=l16 lab=A}
T {bit 2: 71 kohm / 4} 640 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -130 0 0 {name=MS2 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 -160 0 0 {name=l17 lab=B}
C {lab_pin.sym} 560 -130 0 0 {name=l18 lab=D2}
C {lab_pin.sym} 600 -100 0 0 {name=l19 lab=T2}
C {lab_pin.sym} 600 -130 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=RB3 w=4.0e-6 l=139.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 0 {name=l21 lab=T3}
C {lab_pin.sym} 900 30 0 0 {name=l22 lab=A}
T {bit 3: 71 kohm / 8} 940 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -130 0 0 {name=MS3 l=0.5u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 -160 0 0 {name=l23 lab=B}
C {lab_pin.sym} 860 -130 0 0 {name=l24 lab=D3}
C {lab_pin.sym} 900 -100 0 0 {name=l25 lab=T3}
C {lab_pin.sym} 900 -130 0 0 {name=l26 lab=VSS}
T {RF2 falls as the code rises: 2.93 kohm at code 0, 2.2 kohm at code 8, 1.81 kohm at code 15 (tt)} -200 -300 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RF2 trim array} -400 -460 0 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=A}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=B}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=D0}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=D1}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=D2}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=D3}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 -190 0 0 {name=p8 lab=VSS}
T {RF2 falls as the code rises, 650 ohm at code 0 and 490 ohm at code 8 (tt), so that the tt null sits near code 7} -200 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -200 0 0 0 {name=R0 w=8.5e-6 l=21.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -30 0 0 {name=l1 lab=B}
C {lab_pin.sym} -200 30 0 0 {name=l2 lab=A}
T {fixed branch 650 ohm} -160 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -130 0 0 {name=RB0 w=0.85e-6 l=51.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -160 0 0 {name=l3 lab=B}
C {lab_pin.sym} 0 -100 0 0 {name=l4 lab=T0}
T {bit 0, 15.6 kohm, width-scaled so every bit has the same ratio} 40 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 0 0 0 {name=MS0 l=0.5u w=17u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l5 lab=T0}
C {lab_pin.sym} -40 0 0 0 {name=l6 lab=D0}
C {lab_pin.sym} 0 30 0 0 {name=l7 lab=A}
C {lab_pin.sym} 0 0 0 0 {name=l8 lab=VSS}
T {switch on the virtual-ground end, where its Ron sees no swing, Ron 2.4 % of its branch at ss_cold} 20 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -130 0 0 {name=RB1 w=1.7e-6 l=51.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -160 0 0 {name=l9 lab=B}
C {lab_pin.sym} 300 -100 0 0 {name=l10 lab=T1}
T {bit 1, 15.6 kohm / 2} 340 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 0 0 0 {name=MS1 l=0.5u w=34u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l11 lab=T1}
C {lab_pin.sym} 260 0 0 0 {name=l12 lab=D1}
C {lab_pin.sym} 300 30 0 0 {name=l13 lab=A}
C {lab_pin.sym} 300 0 0 0 {name=l14 lab=VSS}
T {twice MS0, same share of its branch} 320 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -130 0 0 {name=RB2 w=3.4e-6 l=51.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -160 0 0 {name=l15 lab=B}
C {lab_pin.sym} 600 -100 0 0 {name=l16 lab=T2}
T {bit 2, 15.6 kohm / 4} 640 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 0 0 0 {name=MS2 l=0.5u w=68u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l17 lab=T2}
C {lab_pin.sym} 560 0 0 0 {name=l18 lab=D2}
C {lab_pin.sym} 600 30 0 0 {name=l19 lab=A}
C {lab_pin.sym} 600 0 0 0 {name=l20 lab=VSS}
T {four times MS0} 620 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 -130 0 0 {name=RB3 w=6.8e-6 l=51.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -160 0 0 {name=l21 lab=B}
C {lab_pin.sym} 900 -100 0 0 {name=l22 lab=T3}
T {bit 3, 15.6 kohm / 8} 940 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 0 0 0 {name=MS3 l=0.5u w=136u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l23 lab=T3}
C {lab_pin.sym} 860 0 0 0 {name=l24 lab=D3}
C {lab_pin.sym} 900 30 0 0 {name=l25 lab=A}
C {lab_pin.sym} 900 0 0 0 {name=l26 lab=VSS}
T {eight times MS0, its Ron costs 0.19 of an LSB step at ss_cold} 920 50 0 0 0.2 0.2 {}

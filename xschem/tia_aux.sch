v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=IN}
C {opin.sym} -400 -370 0 0 {name=p2 lab=OUT}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=D0}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=D1}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=D2}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=D3}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 -190 0 0 {name=p8 lab=VSS}
C {opamp3.sym} 0 0 0 0 {name=xamp}
C {lab_pin.sym} -60 0 0 0 {name=l1 lab=IN}
C {lab_pin.sym} 60 0 0 0 {name=l2 lab=OUT}
C {lab_pin.sym} 0 -40 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 0 40 0 0 {name=l4 lab=VSS}
C {rf2_trim.sym} 0 -300 0 0 {name=xrf2}
C {lab_pin.sym} -70 -300 0 0 {name=l5 lab=IN}
C {lab_pin.sym} 70 -300 0 0 {name=l6 lab=OUT}
C {lab_pin.sym} -30 -260 0 0 {name=l7 lab=D0}
C {lab_pin.sym} -10 -260 0 0 {name=l8 lab=D1}
C {lab_pin.sym} 10 -260 0 0 {name=l9 lab=D2}
C {lab_pin.sym} 30 -260 0 0 {name=l10 lab=D3}
C {lab_pin.sym} -30 -340 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} -10 -340 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 250 -300 0 0 {name=CF2 model=cap_cmim w=16.7e-6 l=16.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 250 -330 0 0 {name=l13 lab=OUT}
C {lab_pin.sym} 250 -270 0 0 {name=l14 lab=IN}
T {CF2 0.42 pF, RF2*CF2 = RF1*CF1 - RES*(CN + LNTA input) with RES 122 ohm and RF2 507 ohm, the tt null} 290 -350 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Combiner, crossed main and aux halves} -600 -520 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -100 -100 0 0 {name=R1 w=4u l=5.9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 -130 0 0 {name=l1 lab=AUXP}
C {lab_pin.sym} -100 -70 0 0 {name=l2 lab=OUTP}
T {400 ohm, 4 um wide for matching} -70 -120 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 -100 0 0 {name=R2 w=4u l=5.9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -130 0 0 {name=l3 lab=MAINN}
C {lab_pin.sym} 100 -70 0 0 {name=l4 lab=OUTP}
T {400 ohm, matched to R1} 130 -120 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -100 100 0 0 {name=R3 w=4u l=5.9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 70 0 0 {name=l5 lab=AUXN}
C {lab_pin.sym} -100 130 0 0 {name=l6 lab=OUTN}
T {400 ohm} -70 80 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 100 0 0 {name=R4 w=4u l=5.9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 70 0 0 {name=l7 lab=MAINP}
C {lab_pin.sym} 100 130 0 0 {name=l8 lab=OUTN}
T {400 ohm, matched to R3} 130 80 0 0 0 0.2 0.2 {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=MAINP}
C {ipin.sym} -600 -370 0 0 {name=p2 lab=MAINN}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=AUXP}
C {ipin.sym} -600 -310 0 0 {name=p4 lab=AUXN}
C {opin.sym} -600 -280 0 0 {name=p5 lab=OUTP}
C {opin.sym} -600 -250 0 0 {name=p6 lab=OUTN}
C {iopin.sym} -600 -220 0 0 {name=p7 lab=VSS}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=BB}
C {opin.sym} -400 -370 0 0 {name=p2 lab=OUT}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=VSS}
C {opamp3.sym} 0 0 0 0 {name=xamp}
C {lab_pin.sym} -60 0 0 0 {name=l1 lab=INM}
C {lab_pin.sym} 60 0 0 0 {name=l2 lab=OUT}
C {lab_pin.sym} 0 -40 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 0 40 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/rppd.sym} -300 0 0 0 {name=RB w=4e-6 l=1.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 -30 0 0 {name=l5 lab=BB}
C {lab_pin.sym} -300 30 0 0 {name=l6 lab=INM}
T {RB 120 ohm, matching resistor} -260 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -250 0 0 {name=RF1 w=2e-6 l=10.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -280 0 0 {name=l7 lab=OUT}
C {lab_pin.sym} 0 -220 0 0 {name=l8 lab=INM}
T {RF1 1.33 kohm sets the main path gain} 40 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 -250 0 0 {name=CF1 model=cap_cmim w=28.28e-6 l=28.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -280 0 0 {name=l9 lab=OUT}
C {lab_pin.sym} 200 -220 0 0 {name=l10 lab=INM}
T {CF1 1.2 pF, feedback pole near 100 MHz} 240 -300 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=RFP}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=RFN}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=G0}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=G1}
C {ipin.sym} -400 -180 0 0 {name=p5 lab=G2}
C {ipin.sym} -400 -150 0 0 {name=p6 lab=G3}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=BBIP}
C {iopin.sym} -400 -90 0 0 {name=p8 lab=BBIN}
C {iopin.sym} -400 -60 0 0 {name=p9 lab=BBQP}
C {iopin.sym} -400 -30 0 0 {name=p10 lab=BBQN}
C {iopin.sym} -400 0 0 0 {name=p11 lab=VSS}
T {I quad} 0 -160 0 0 0 0.2 0.2 {}
T {Q quad} 800 -160 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=RFP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=G0}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=BBIP}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2 l=0.13u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=RFN}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=G0}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=BBIN}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M3 l=0.13u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=RFP}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=G2}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=BBIN}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M4 l=0.13u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=RFN}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=G2}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=BBIP}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M5 l=0.13u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=RFP}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=G1}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=BBQP}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M6 l=0.13u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=RFN}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=G1}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=BBQN}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M7 l=0.13u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 lab=RFP}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=G3}
C {lab_pin.sym} 1220 30 0 0 {name=l27 lab=BBQN}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=M8 l=0.13u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l29 lab=RFN}
C {lab_pin.sym} 1380 0 0 0 {name=l30 lab=G3}
C {lab_pin.sym} 1420 30 0 0 {name=l31 lab=BBQP}
C {lab_pin.sym} 1420 0 0 0 {name=l32 lab=VSS}
T {L 0.13 um gives the lowest RSW except at ss_cold, where 0.15 um is 2 % better} 0 -120 0 0 0 0.2 0.2 {}
T {W 100 um gives RSW 8.9 ohm at tt and 12.2 ohm at ss_hot with the gate at VG + 0.64 VDD} 0 -100 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 250 0 0 {name=C1 model=cap_cmim w=81.5e-6 l=81.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 220 0 0 {name=l33 lab=BBIP}
C {lab_pin.sym} 0 280 0 0 {name=l34 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 250 0 0 {name=C2 model=cap_cmim w=81.5e-6 l=81.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 220 0 0 {name=l35 lab=BBIN}
C {lab_pin.sym} 200 280 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 250 0 0 {name=C3 model=cap_cmim w=81.5e-6 l=81.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 220 0 0 {name=l37 lab=BBQP}
C {lab_pin.sym} 400 280 0 0 {name=l38 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 250 0 0 {name=C4 model=cap_cmim w=81.5e-6 l=81.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 220 0 0 {name=l39 lab=BBQN}
C {lab_pin.sym} 600 280 0 0 {name=l40 lab=VSS}
T {CN about 10 pF, N-path pole above 200 MHz} 0 320 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 250 0 0 {name=R1 w=0.5e-6 l=50e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 220 0 0 {name=l41 lab=RFP}
C {lab_pin.sym} 1000 280 0 0 {name=l42 lab=BBIP}
C {sg13g2_pr/rppd.sym} 1150 250 0 0 {name=R2 w=0.5e-6 l=50e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1150 220 0 0 {name=l43 lab=RFN}
C {lab_pin.sym} 1150 280 0 0 {name=l44 lab=BBIN}
T {26 kohm holds RFP and RFN at VCM with every switch off} 1000 320 0 0 0 0.2 0.2 {}
T {and loads the 50 ohm RF nodes by only 0.2 %} 1000 340 0 0 0 0.2 0.2 {}

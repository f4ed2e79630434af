v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=IN}
C {opin.sym} -400 -370 0 0 {name=p2 lab=OUT}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP1 l=0.5u w=60u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 0 {name=l1 lab=N1}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 -130 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=VDD}
T {input stage, L=0.5u for ss_cold headroom and flicker noise; its trip point sets VCM} 40 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN1 l=0.5u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=N1}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MP2 l=0.35u w=24u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -70 0 0 {name=l9 lab=N2}
C {lab_pin.sym} 380 -100 0 0 {name=l10 lab=N1}
C {lab_pin.sym} 420 -130 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 420 -100 0 0 {name=l12 lab=VDD}
T {small gm2 to save power, Wp=3Wn puts the trip point near VCM} 440 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MN2 l=0.35u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l13 lab=N2}
C {lab_pin.sym} 380 100 0 0 {name=l14 lab=N1}
C {lab_pin.sym} 420 130 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 420 100 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=MP3 l=0.35u w=24u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -70 0 0 {name=l17 lab=OUT}
C {lab_pin.sym} 780 -100 0 0 {name=l18 lab=N2}
C {lab_pin.sym} 820 -130 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 820 -100 0 0 {name=l20 lab=VDD}
T {low gm3 keeps the feedforward zero below the loop crossover} 840 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MN3 l=0.35u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 0 {name=l21 lab=OUT}
C {lab_pin.sym} 780 100 0 0 {name=l22 lab=N2}
C {lab_pin.sym} 820 130 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 820 100 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=MPF l=0.35u w=120u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -70 0 0 {name=l25 lab=OUT}
C {lab_pin.sym} 1180 -100 0 0 {name=l26 lab=IN}
C {lab_pin.sym} 1220 -130 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 1220 -100 0 0 {name=l28 lab=VDD}
T {feedforward stage carries the loop above 100 MHz; 1.25 times wider takes over early enough to keep the main loop phase dip at ss_cold above 30 deg of margin} 1240 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=MNF l=0.35u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l29 lab=OUT}
C {lab_pin.sym} 1180 100 0 0 {name=l30 lab=IN}
C {lab_pin.sym} 1220 130 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1220 100 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=CC model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l33 lab=N1}
C {lab_pin.sym} 0 430 0 0 {name=l34 lab=Z}
T {Miller capacitor 0.5 pF, a larger one dips the main loop phase near 30 MHz at ss_cold} 40 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 400 0 0 {name=RZ w=1e-6 l=2.26e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 370 0 0 {name=l35 lab=Z}
C {lab_pin.sym} 400 430 0 0 {name=l36 lab=N2}
T {650 ohm, above 1/gm2 at ss_cold so the zero stays in the left half plane; more costs margin at GHz at ff_cold} 440 350 0 0 0.2 0.2 {}

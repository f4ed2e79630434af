v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LNTA, degenerated inverter with split gate bias} -600 -520 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -300 -200 0 0 {name=C1 model=cap_cmim w=115.5u l=115.5u m=1 spiceprefix=X}
C {lab_pin.sym} -300 -230 0 0 {name=l1 lab=IN}
C {lab_pin.sym} -300 -170 0 0 {name=l2 lab=GN}
T {20 pF, over 20 times the gate capacitance, 32 kHz with R1} -270 -220 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -300 200 0 0 {name=C2 model=cap_cmim w=115.5u l=115.5u m=1 spiceprefix=X}
C {lab_pin.sym} -300 170 0 0 {name=l3 lab=IN}
C {lab_pin.sym} -300 230 0 0 {name=l4 lab=GP}
T {20 pF, same as C1} -270 180 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -100 -300 0 0 {name=R1 w=0.5u l=486u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 -330 0 0 {name=l5 lab=VBN}
C {lab_pin.sym} -100 -270 0 0 {name=l6 lab=GN}
T {250 kohm, noise near Xc^2/R stays under 3 ohm at 10 MHz} -70 -320 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -100 300 0 0 {name=R2 w=0.5u l=486u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 270 0 0 {name=l7 lab=VBP}
C {lab_pin.sym} -100 330 0 0 {name=l8 lab=GP}
T {250 kohm, as R1} -70 280 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M3 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l9 lab=VBN}
C {lab_pin.sym} -20 -300 0 0 {name=l10 lab=SUB}
C {lab_pin.sym} 20 -270 0 0 {name=l11 lab=GN}
C {lab_pin.sym} 20 -300 0 0 {name=l12 lab=VDD}
T {PMOS half of the VBN switch, conducts where VBN is high} 50 -320 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -400 0 0 {name=M7 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -430 0 0 {name=l41 lab=VBN}
C {lab_pin.sym} 180 -400 0 0 {name=l42 lab=SU}
C {lab_pin.sym} 220 -370 0 0 {name=l43 lab=GN}
C {lab_pin.sym} 220 -400 0 0 {name=l44 lab=VSS}
T {NMOS half, L = 0.5 um for its lower threshold: 7 kohm at ss_cold, where the PMOS alone leaves GN 50 mV short at 1 us; small, so that the release moves GN by about 1 mV} 250 -420 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M4 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l13 lab=VBP}
C {lab_pin.sym} -20 300 0 0 {name=l14 lab=SU}
C {lab_pin.sym} 20 330 0 0 {name=l15 lab=GP}
C {lab_pin.sym} 20 300 0 0 {name=l16 lab=VSS}
T {NMOS, because VBP sits near VSS + VT, wide for 20 pF within 1 us} 50 280 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -500 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -530 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} -320 -500 0 0 {name=l18 lab=SU}
C {lab_pin.sym} -280 -470 0 0 {name=l19 lab=SUB}
C {lab_pin.sym} -280 -500 0 0 {name=l20 lab=VDD}
T {minimum inverter, drives two gates} -250 -520 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -400 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -430 0 0 {name=l21 lab=SUB}
C {lab_pin.sym} -320 -400 0 0 {name=l22 lab=SU}
C {lab_pin.sym} -280 -370 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} -280 -400 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 150 0 0 {name=M2 l=0.25u w=600u ng=120 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 120 0 0 {name=l25 lab=SP}
C {lab_pin.sym} 280 150 0 0 {name=l26 lab=GP}
C {lab_pin.sym} 320 180 0 0 {name=l27 lab=OUT}
C {lab_pin.sym} 320 150 0 0 {name=l28 lab=VDD}
T {gm near 28 mS at 2.8 mA, 5 um fingers, short L for less gate capacitance per gm} 350 130 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -150 0 0 {name=M1 l=0.3u w=400u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -180 0 0 {name=l29 lab=OUT}
C {lab_pin.sym} 280 -150 0 0 {name=l30 lab=GN}
C {lab_pin.sym} 320 -120 0 0 {name=l31 lab=SN}
C {lab_pin.sym} 320 -150 0 0 {name=l32 lab=VSS}
T {gm near 37 mS at 2.8 mA, 5 um fingers, L = 0.3 um keeps the gate near 0.56 pF} 350 -170 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 -100 0 0 {name=R3 w=2u l=7.5u model=rppd body=VSS spiceprefix=X b=0 m=20}
C {lab_pin.sym} 500 -130 0 0 {name=l33 lab=SN}
C {lab_pin.sym} 500 -70 0 0 {name=l34 lab=VSS}
T {50 ohm, 20 units of 1 kohm in parallel, gm*R near 1.8 and 0.14 V at tt} 530 -120 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 100 0 0 {name=R4 w=2u l=7.5u model=rppd body=VSS spiceprefix=X b=0 m=20}
C {lab_pin.sym} 500 70 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 500 130 0 0 {name=l36 lab=SP}
T {50 ohm, same units as R3} 530 80 0 0 0 0.2 0.2 {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=IN}
C {opin.sym} -600 -370 0 0 {name=p2 lab=OUT}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=VBN}
C {ipin.sym} -600 -310 0 0 {name=p4 lab=VBP}
C {ipin.sym} -600 -280 0 0 {name=p5 lab=SU}
C {iopin.sym} -600 -250 0 0 {name=p6 lab=VDD}
C {iopin.sym} -600 -220 0 0 {name=p7 lab=VSS}

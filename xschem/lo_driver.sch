v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=LO0}
C {ipin.sym} -400 -270 0 0 {name=p2 lab=LO1}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=LO2}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=LO3}
C {opin.sym} -400 -180 0 0 {name=p5 lab=G0}
C {opin.sym} -400 -150 0 0 {name=p6 lab=G1}
C {opin.sym} -400 -120 0 0 {name=p7 lab=G2}
C {opin.sym} -400 -90 0 0 {name=p8 lab=G3}
C {ipin.sym} -400 -60 0 0 {name=p9 lab=VG}
C {iopin.sym} -400 -30 0 0 {name=p10 lab=VDD}
C {iopin.sym} -400 0 0 0 {name=p11 lab=VSS}
T {phase 0} -100 -160 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M1 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -60 0 0 {name=l2 lab=LO0}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=chain0_1}
C {lab_pin.sym} 20 -60 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l5 lab=chain0_1}
C {lab_pin.sym} -20 60 0 0 {name=l6 lab=LO0}
C {lab_pin.sym} 20 90 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 60 0 0 {name=l8 lab=VSS}
T {light load on the 50 ohm LO source} -40 -110 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -60 0 0 {name=M3 l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -90 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 230 -60 0 0 {name=l10 lab=chain0_1}
C {lab_pin.sym} 270 -30 0 0 {name=l11 lab=chain0_2}
C {lab_pin.sym} 270 -60 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 60 0 0 {name=M4 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 30 0 0 {name=l13 lab=chain0_2}
C {lab_pin.sym} 230 60 0 0 {name=l14 lab=chain0_1}
C {lab_pin.sym} 270 90 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 270 60 0 0 {name=l16 lab=VSS}
T {taper near 3, Wp/Wn 2.4 for equal edges} 210 -140 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -60 0 0 {name=M5 l=0.13u w=36u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -90 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 480 -60 0 0 {name=l18 lab=chain0_2}
C {lab_pin.sym} 520 -30 0 0 {name=l19 lab=chain0_3}
C {lab_pin.sym} 520 -60 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 60 0 0 {name=M6 l=0.13u w=14u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 30 0 0 {name=l21 lab=chain0_3}
C {lab_pin.sym} 480 60 0 0 {name=l22 lab=chain0_2}
C {lab_pin.sym} 520 90 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 520 60 0 0 {name=l24 lab=VSS}
T {taper near 3, keeps the last input edge fast} 460 -110 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 -60 0 0 {name=M7 l=0.13u w=80u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 -90 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 730 -60 0 0 {name=l26 lab=chain0_3}
C {lab_pin.sym} 770 -30 0 0 {name=l27 lab=drive0}
C {lab_pin.sym} 770 -60 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 60 0 0 {name=M8 l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 30 0 0 {name=l29 lab=drive0}
C {lab_pin.sym} 730 60 0 0 {name=l30 lab=chain0_3}
C {lab_pin.sym} 770 90 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 770 60 0 0 {name=l32 lab=VSS}
T {31 ps gate edges at tt, larger gains little} 710 -140 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1050 0 0 0 {name=C1 model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1050 -30 0 0 {name=l33 lab=G0}
C {lab_pin.sym} 1050 30 0 0 {name=l34 lab=drive0}
C {sg13g2_pr/rppd.sym} 1250 0 0 0 {name=R1 w=0.5e-6 l=195e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1250 -30 0 0 {name=l35 lab=VG}
C {lab_pin.sym} 1250 30 0 0 {name=l36 lab=G0}
C {sg13g2_pr/cap_cpara.sym} 1400 0 0 0 {name=C5 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l37 lab=G0}
C {lab_pin.sym} 1400 30 0 0 {name=l38 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 900 100 0 0 {name=C9 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 900 70 0 0 {name=l39 lab=drive0}
C {lab_pin.sym} 900 130 0 0 {name=l40 lab=VSS}
T {C1: 3 pF against the gate and wire load gives k near 0.9} 1010 -160 0 0 0 0.2 0.2 {}
T {C1 bottom plate (c1) faces the driver to keep its parasitic off the gate} 1010 -140 0 0 0 0.2 0.2 {}
T {R1: 100 kohm, rests the gate at VG while the LO is idle} 1010 -120 0 0 0 0.2 0.2 {}
T {C5: gate wire estimate 50 fF, C9: bottom plate and wire estimate 20 fF} 1010 -100 0 0 0 0.2 0.2 {}
T {phases 1 to 3 repeat phase 0, each restored by the opposite phase} 1010 -80 0 0 0 0.2 0.2 {}
T {phase 1} -100 340 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=M9 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} -20 440 0 0 {name=l42 lab=LO1}
C {lab_pin.sym} 20 470 0 0 {name=l43 lab=chain1_1}
C {lab_pin.sym} 20 440 0 0 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 560 0 0 {name=M10 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 0 {name=l45 lab=chain1_1}
C {lab_pin.sym} -20 560 0 0 {name=l46 lab=LO1}
C {lab_pin.sym} 20 590 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 20 560 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 440 0 0 {name=M11 l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 410 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 230 440 0 0 {name=l50 lab=chain1_1}
C {lab_pin.sym} 270 470 0 0 {name=l51 lab=chain1_2}
C {lab_pin.sym} 270 440 0 0 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 560 0 0 {name=M12 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 530 0 0 {name=l53 lab=chain1_2}
C {lab_pin.sym} 230 560 0 0 {name=l54 lab=chain1_1}
C {lab_pin.sym} 270 590 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 270 560 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 440 0 0 {name=M13 l=0.13u w=36u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 410 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 480 440 0 0 {name=l58 lab=chain1_2}
C {lab_pin.sym} 520 470 0 0 {name=l59 lab=chain1_3}
C {lab_pin.sym} 520 440 0 0 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 560 0 0 {name=M14 l=0.13u w=14u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 530 0 0 {name=l61 lab=chain1_3}
C {lab_pin.sym} 480 560 0 0 {name=l62 lab=chain1_2}
C {lab_pin.sym} 520 590 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 520 560 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 440 0 0 {name=M15 l=0.13u w=80u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 410 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 730 440 0 0 {name=l66 lab=chain1_3}
C {lab_pin.sym} 770 470 0 0 {name=l67 lab=drive1}
C {lab_pin.sym} 770 440 0 0 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 560 0 0 {name=M16 l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 530 0 0 {name=l69 lab=drive1}
C {lab_pin.sym} 730 560 0 0 {name=l70 lab=chain1_3}
C {lab_pin.sym} 770 590 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 770 560 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1050 500 0 0 {name=C2 model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1050 470 0 0 {name=l73 lab=G1}
C {lab_pin.sym} 1050 530 0 0 {name=l74 lab=drive1}
C {sg13g2_pr/rppd.sym} 1250 500 0 0 {name=R2 w=0.5e-6 l=195e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1250 470 0 0 {name=l75 lab=VG}
C {lab_pin.sym} 1250 530 0 0 {name=l76 lab=G1}
C {sg13g2_pr/cap_cpara.sym} 1400 500 0 0 {name=C6 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1400 470 0 0 {name=l77 lab=G1}
C {lab_pin.sym} 1400 530 0 0 {name=l78 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 900 600 0 0 {name=C10 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 900 570 0 0 {name=l79 lab=drive1}
C {lab_pin.sym} 900 630 0 0 {name=l80 lab=VSS}
T {phase 2} -100 840 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 940 0 0 {name=M17 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 910 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} -20 940 0 0 {name=l82 lab=LO2}
C {lab_pin.sym} 20 970 0 0 {name=l83 lab=chain2_1}
C {lab_pin.sym} 20 940 0 0 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1060 0 0 {name=M18 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 0 {name=l85 lab=chain2_1}
C {lab_pin.sym} -20 1060 0 0 {name=l86 lab=LO2}
C {lab_pin.sym} 20 1090 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 20 1060 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 940 0 0 {name=M19 l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 910 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 230 940 0 0 {name=l90 lab=chain2_1}
C {lab_pin.sym} 270 970 0 0 {name=l91 lab=chain2_2}
C {lab_pin.sym} 270 940 0 0 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 1060 0 0 {name=M20 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 1030 0 0 {name=l93 lab=chain2_2}
C {lab_pin.sym} 230 1060 0 0 {name=l94 lab=chain2_1}
C {lab_pin.sym} 270 1090 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 270 1060 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 940 0 0 {name=M21 l=0.13u w=36u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 910 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 480 940 0 0 {name=l98 lab=chain2_2}
C {lab_pin.sym} 520 970 0 0 {name=l99 lab=chain2_3}
C {lab_pin.sym} 520 940 0 0 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1060 0 0 {name=M22 l=0.13u w=14u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1030 0 0 {name=l101 lab=chain2_3}
C {lab_pin.sym} 480 1060 0 0 {name=l102 lab=chain2_2}
C {lab_pin.sym} 520 1090 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 520 1060 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 940 0 0 {name=M23 l=0.13u w=80u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 910 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 730 940 0 0 {name=l106 lab=chain2_3}
C {lab_pin.sym} 770 970 0 0 {name=l107 lab=drive2}
C {lab_pin.sym} 770 940 0 0 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 1060 0 0 {name=M24 l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 1030 0 0 {name=l109 lab=drive2}
C {lab_pin.sym} 730 1060 0 0 {name=l110 lab=chain2_3}
C {lab_pin.sym} 770 1090 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 770 1060 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1050 1000 0 0 {name=C3 model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1050 970 0 0 {name=l113 lab=G2}
C {lab_pin.sym} 1050 1030 0 0 {name=l114 lab=drive2}
C {sg13g2_pr/rppd.sym} 1250 1000 0 0 {name=R3 w=0.5e-6 l=195e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1250 970 0 0 {name=l115 lab=VG}
C {lab_pin.sym} 1250 1030 0 0 {name=l116 lab=G2}
C {sg13g2_pr/cap_cpara.sym} 1400 1000 0 0 {name=C7 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1400 970 0 0 {name=l117 lab=G2}
C {lab_pin.sym} 1400 1030 0 0 {name=l118 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 900 1100 0 0 {name=C11 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 900 1070 0 0 {name=l119 lab=drive2}
C {lab_pin.sym} 900 1130 0 0 {name=l120 lab=VSS}
T {phase 3} -100 1340 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1440 0 0 {name=M25 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1410 0 0 {name=l121 lab=VDD}
C {lab_pin.sym} -20 1440 0 0 {name=l122 lab=LO3}
C {lab_pin.sym} 20 1470 0 0 {name=l123 lab=chain3_1}
C {lab_pin.sym} 20 1440 0 0 {name=l124 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1560 0 0 {name=M26 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l125 lab=chain3_1}
C {lab_pin.sym} -20 1560 0 0 {name=l126 lab=LO3}
C {lab_pin.sym} 20 1590 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 20 1560 0 0 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 1440 0 0 {name=M27 l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 1410 0 0 {name=l129 lab=VDD}
C {lab_pin.sym} 230 1440 0 0 {name=l130 lab=chain3_1}
C {lab_pin.sym} 270 1470 0 0 {name=l131 lab=chain3_2}
C {lab_pin.sym} 270 1440 0 0 {name=l132 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 1560 0 0 {name=M28 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 1530 0 0 {name=l133 lab=chain3_2}
C {lab_pin.sym} 230 1560 0 0 {name=l134 lab=chain3_1}
C {lab_pin.sym} 270 1590 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 270 1560 0 0 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1440 0 0 {name=M29 l=0.13u w=36u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1410 0 0 {name=l137 lab=VDD}
C {lab_pin.sym} 480 1440 0 0 {name=l138 lab=chain3_2}
C {lab_pin.sym} 520 1470 0 0 {name=l139 lab=chain3_3}
C {lab_pin.sym} 520 1440 0 0 {name=l140 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1560 0 0 {name=M30 l=0.13u w=14u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1530 0 0 {name=l141 lab=chain3_3}
C {lab_pin.sym} 480 1560 0 0 {name=l142 lab=chain3_2}
C {lab_pin.sym} 520 1590 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 520 1560 0 0 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 1440 0 0 {name=M31 l=0.13u w=80u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 1410 0 0 {name=l145 lab=VDD}
C {lab_pin.sym} 730 1440 0 0 {name=l146 lab=chain3_3}
C {lab_pin.sym} 770 1470 0 0 {name=l147 lab=drive3}
C {lab_pin.sym} 770 1440 0 0 {name=l148 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 1560 0 0 {name=M32 l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 1530 0 0 {name=l149 lab=drive3}
C {lab_pin.sym} 730 1560 0 0 {name=l150 lab=chain3_3}
C {lab_pin.sym} 770 1590 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 770 1560 0 0 {name=l152 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1050 1500 0 0 {name=C4 model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1050 1470 0 0 {name=l153 lab=G3}
C {lab_pin.sym} 1050 1530 0 0 {name=l154 lab=drive3}
C {sg13g2_pr/rppd.sym} 1250 1500 0 0 {name=R4 w=0.5e-6 l=195e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1250 1470 0 0 {name=l155 lab=VG}
C {lab_pin.sym} 1250 1530 0 0 {name=l156 lab=G3}
C {sg13g2_pr/cap_cpara.sym} 1400 1500 0 0 {name=C8 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1400 1470 0 0 {name=l157 lab=G3}
C {lab_pin.sym} 1400 1530 0 0 {name=l158 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 900 1600 0 0 {name=C12 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 900 1570 0 0 {name=l159 lab=drive3}
C {lab_pin.sym} 900 1630 0 0 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 0 0 0 {name=M33 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1570 -30 0 0 {name=l161 lab=G0}
C {lab_pin.sym} 1530 0 0 0 {name=l162 lab=G2}
C {lab_pin.sym} 1570 30 0 0 {name=l163 lab=VG}
C {lab_pin.sym} 1570 0 0 0 {name=l164 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 500 0 0 {name=M34 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1570 470 0 0 {name=l165 lab=G1}
C {lab_pin.sym} 1530 500 0 0 {name=l166 lab=G3}
C {lab_pin.sym} 1570 530 0 0 {name=l167 lab=VG}
C {lab_pin.sym} 1570 500 0 0 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 1000 0 0 {name=M35 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1570 970 0 0 {name=l169 lab=G2}
C {lab_pin.sym} 1530 1000 0 0 {name=l170 lab=G0}
C {lab_pin.sym} 1570 1030 0 0 {name=l171 lab=VG}
C {lab_pin.sym} 1570 1000 0 0 {name=l172 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 1500 0 0 {name=M36 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1570 1470 0 0 {name=l173 lab=G3}
C {lab_pin.sym} 1530 1500 0 0 {name=l174 lab=G1}
C {lab_pin.sym} 1570 1530 0 0 {name=l175 lab=VG}
C {lab_pin.sym} 1570 1500 0 0 {name=l176 lab=VSS}
T {M33: pulls the gate to VG while the opposite phase is on, so the low level is VG and the high level VG + k VDD from the first pulse} 1510 -160 0 0 0 0.2 0.2 {}
T {M33: 4 um keeps the low level within a few mV of VG against R1 at ss_cold, 10 fF on each gate} 1510 -140 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1750 0 0 0 {name=C13 model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1750 -30 0 0 {name=l177 lab=VG}
C {lab_pin.sym} 1750 30 0 0 {name=l178 lab=VSS}
T {C13: 3 pF decoupling, VG supplies the restore charge} 1710 60 0 0 0 0.2 0.2 {}

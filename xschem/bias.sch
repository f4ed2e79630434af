v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LNTA bias, common-mode loop, VG and start-up} -600 -620 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -300 0 0 {name=M1 l=0.5u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -330 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -420 -300 0 0 {name=l2 lab=VCM}
C {lab_pin.sym} -380 -270 0 0 {name=l3 lab=VCM}
C {lab_pin.sym} -380 -300 0 0 {name=l4 lab=VDD}
T {opamp3 MP1 at 1/10, same 3 um fingers and L} -350 -320 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -200 0 0 {name=M2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -230 0 0 {name=l5 lab=VCM}
C {lab_pin.sym} -420 -200 0 0 {name=l6 lab=VCM}
C {lab_pin.sym} -380 -170 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} -380 -200 0 0 {name=l8 lab=VSS}
T {opamp3 MN1 at 1/10} -350 -220 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -400 0 0 0 {name=R1 w=0.5u l=195u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} -400 30 0 0 {name=l10 lab=VG}
T {100 kohm, VG halfway between VCM and VDD} -370 -20 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -400 100 0 0 {name=R2 w=0.5u l=195u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 70 0 0 {name=l11 lab=VG}
C {lab_pin.sym} -400 130 0 0 {name=l12 lab=VCM}
T {100 kohm, sources the 3 uA that R11 takes from VCM} -370 80 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -100 -400 0 0 {name=R3 w=1u l=52u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 -430 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} -100 -370 0 0 {name=l14 lab=NR}
T {13.6 kohm, 2 mA in each LNTA at tt} -70 -420 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -300 0 0 {name=M3 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -330 0 0 {name=l15 lab=NR}
C {lab_pin.sym} -120 -300 0 0 {name=l16 lab=NR}
C {lab_pin.sym} -80 -270 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} -80 -300 0 0 {name=l18 lab=VSS}
T {long L for mirror accuracy} -50 -320 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -300 0 0 {name=M4 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -330 0 0 {name=l19 lab=PR}
C {lab_pin.sym} 80 -300 0 0 {name=l20 lab=NR}
C {lab_pin.sym} 120 -270 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 120 -300 0 0 {name=l22 lab=VSS}
T {copy of M3} 150 -320 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -450 0 0 {name=M5 l=1u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -480 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 80 -450 0 0 {name=l24 lab=PR}
C {lab_pin.sym} 120 -420 0 0 {name=l25 lab=PR}
C {lab_pin.sym} 120 -450 0 0 {name=l26 lab=VDD}
T {three times M3 for the weaker PMOS} 150 -470 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -450 0 0 {name=M6 l=1u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -480 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 280 -450 0 0 {name=l28 lab=PR}
C {lab_pin.sym} 320 -420 0 0 {name=l29 lab=VBN}
C {lab_pin.sym} 320 -450 0 0 {name=l30 lab=VDD}
T {copy of M5, feeds 50 uA} 350 -470 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -300 0 0 {name=M7 l=0.3u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 0 {name=l31 lab=VBN}
C {lab_pin.sym} 280 -300 0 0 {name=l32 lab=VBN}
C {lab_pin.sym} 320 -270 0 0 {name=l33 lab=RSN}
C {lab_pin.sym} 320 -300 0 0 {name=l34 lab=VSS}
T {LNTA M1 at 1/40} 350 -320 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -200 0 0 {name=R4 w=0.5u l=6.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -230 0 0 {name=l35 lab=RSN}
C {lab_pin.sym} 300 -170 0 0 {name=l36 lab=VSS}
T {LNTA R3 at 1/40 width, 3.7 kohm} 330 -220 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 -500 0 0 {name=R5 w=0.5u l=6.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -530 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 500 -470 0 0 {name=l38 lab=RSP}
T {LNTA R4 at 1/40 width, 3.7 kohm} 530 -520 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -400 0 0 {name=M8 l=0.25u w=12.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -430 0 0 {name=l39 lab=RSP}
C {lab_pin.sym} 480 -400 0 0 {name=l40 lab=VBP}
C {lab_pin.sym} 520 -370 0 0 {name=l41 lab=VBP}
C {lab_pin.sym} 520 -400 0 0 {name=l42 lab=VDD}
T {LNTA M2 at 1/40} 550 -420 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -300 0 0 {name=M9 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -330 0 0 {name=l43 lab=VBP}
C {lab_pin.sym} 480 -300 0 0 {name=l44 lab=NR}
C {lab_pin.sym} 520 -270 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 520 -300 0 0 {name=l46 lab=VSS}
T {copy of M3, sinks 50 uA} 550 -320 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 0 0 0 {name=R6 w=0.5u l=778u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -30 0 0 {name=l47 lab=AUXIP}
C {lab_pin.sym} 700 30 0 0 {name=l48 lab=AUXM}
T {400 kohm, four in parallel against R10} 730 -20 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R7 w=0.5u l=778u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l49 lab=AUXIN}
C {lab_pin.sym} 800 30 0 0 {name=l50 lab=AUXM}
T {400 kohm} 830 -20 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=R8 w=0.5u l=778u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 0 {name=l51 lab=AUXQP}
C {lab_pin.sym} 900 30 0 0 {name=l52 lab=AUXM}
T {400 kohm} 930 -20 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=R9 w=0.5u l=778u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l53 lab=AUXQN}
C {lab_pin.sym} 1000 30 0 0 {name=l54 lab=AUXM}
T {400 kohm} 1030 -20 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 200 0 0 {name=R10 w=0.5u l=195u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 170 0 0 {name=l55 lab=AUXM}
C {lab_pin.sym} 700 230 0 0 {name=l56 lab=VSS}
T {100 kohm, halves the mean for PMOS input headroom} 730 180 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 200 0 0 {name=R11 w=0.5u l=195u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 170 0 0 {name=l57 lab=VCM}
C {lab_pin.sym} 900 230 0 0 {name=l58 lab=VCMD}
T {100 kohm, same ratio as the aux average} 930 180 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 300 0 0 {name=R12 w=0.5u l=195u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 270 0 0 {name=l59 lab=VCMD}
C {lab_pin.sym} 900 330 0 0 {name=l60 lab=VSS}
T {100 kohm} 930 280 0 0 0 0.2 0.2 {}
T {The output current trims VBP. The loop gain stays near 10 so that the LNTA gate RC is its only dominant pole.} 1100 -560 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 -500 0 0 {name=R13 w=1u l=29u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -530 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 1200 -470 0 0 {name=l62 lab=TA}
T {7.5 kohm tail, 60 uA at tt} 1230 -520 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -400 0 0 {name=M10 l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -430 0 0 {name=l63 lab=TA}
C {lab_pin.sym} 1080 -400 0 0 {name=l64 lab=VCMD}
C {lab_pin.sym} 1120 -370 0 0 {name=l65 lab=MA}
C {lab_pin.sym} 1120 -400 0 0 {name=l66 lab=VDD}
T {wide for weak inversion, gm near 0.8 mS} 1150 -420 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -400 0 0 {name=M11 l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -430 0 0 {name=l67 lab=TA}
C {lab_pin.sym} 1280 -400 0 0 {name=l68 lab=AUXM}
C {lab_pin.sym} 1320 -370 0 0 {name=l69 lab=VBP}
C {lab_pin.sym} 1320 -400 0 0 {name=l70 lab=VDD}
T {matched to M10} 1350 -420 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -250 0 0 {name=M12 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -280 0 0 {name=l71 lab=MA}
C {lab_pin.sym} 1080 -250 0 0 {name=l72 lab=MA}
C {lab_pin.sym} 1120 -220 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 1120 -250 0 0 {name=l74 lab=VSS}
T {long L mirror} 1150 -270 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -250 0 0 {name=M13 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -280 0 0 {name=l75 lab=VBP}
C {lab_pin.sym} 1280 -250 0 0 {name=l76 lab=MA}
C {lab_pin.sym} 1320 -220 0 0 {name=l77 lab=VSS}
C {lab_pin.sym} 1320 -250 0 0 {name=l78 lab=VSS}
T {copy of M12} 1350 -270 0 0 0 0.2 0.2 {}
T {C1 turns the supply slope into current. After the ramp the diode node decays as C*n*UT/t, so SU is released a few us after the end of any ramp.} -400 320 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -400 450 0 0 {name=C1 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} -400 420 0 0 {name=l79 lab=VDD}
C {lab_pin.sym} -400 480 0 0 {name=l80 lab=RS}
T {2 pF, 48 nA at a 50 us ramp} -370 430 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 600 0 0 {name=M14 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 570 0 0 {name=l81 lab=RS}
C {lab_pin.sym} -420 600 0 0 {name=l82 lab=RS}
C {lab_pin.sym} -380 630 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} -380 600 0 0 {name=l84 lab=VSS}
T {small diode, log decay} -350 580 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 600 0 0 {name=M15 l=2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 570 0 0 {name=l85 lab=SUN}
C {lab_pin.sym} -220 600 0 0 {name=l86 lab=RS}
C {lab_pin.sym} -180 630 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} -180 600 0 0 {name=l88 lab=VSS}
T {20 times M14} -150 580 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 450 0 0 {name=M16 l=6u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 420 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} -220 450 0 0 {name=l90 lab=PR}
C {lab_pin.sym} -180 480 0 0 {name=l91 lab=SUN}
C {lab_pin.sym} -180 450 0 0 {name=l92 lab=VDD}
T {1/72 of M5, sets the release delay} -150 430 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 450 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 420 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} -20 450 0 0 {name=l94 lab=SUN}
C {lab_pin.sym} 20 480 0 0 {name=l95 lab=SU1}
C {lab_pin.sym} 20 450 0 0 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 550 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 520 0 0 {name=l97 lab=SU1}
C {lab_pin.sym} -20 550 0 0 {name=l98 lab=SUN}
C {lab_pin.sym} 20 580 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 20 550 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 450 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 420 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} 180 450 0 0 {name=l102 lab=SU1}
C {lab_pin.sym} 220 480 0 0 {name=l103 lab=SU2}
C {lab_pin.sym} 220 450 0 0 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 550 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 520 0 0 {name=l105 lab=SU2}
C {lab_pin.sym} 180 550 0 0 {name=l106 lab=SU1}
C {lab_pin.sym} 220 580 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 220 550 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 450 0 0 {name=M21 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 420 0 0 {name=l109 lab=VDD}
C {lab_pin.sym} 380 450 0 0 {name=l110 lab=SU2}
C {lab_pin.sym} 420 480 0 0 {name=l111 lab=SU}
C {lab_pin.sym} 420 450 0 0 {name=l112 lab=VDD}
T {drives four LNTAs} 450 430 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 550 0 0 {name=M22 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 520 0 0 {name=l113 lab=SU}
C {lab_pin.sym} 380 550 0 0 {name=l114 lab=SU2}
C {lab_pin.sym} 420 580 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 420 550 0 0 {name=l116 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 700 450 0 0 {name=C2 model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 700 420 0 0 {name=l117 lab=VBN}
C {lab_pin.sym} 700 480 0 0 {name=l118 lab=VSS}
T {VBN to four LNTAs, 1 mm} 730 430 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 450 0 0 {name=C3 model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 800 420 0 0 {name=l119 lab=VBP}
C {lab_pin.sym} 800 480 0 0 {name=l120 lab=VSS}
T {VBP to four LNTAs, 1 mm} 830 430 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 450 0 0 {name=C4 model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 900 420 0 0 {name=l121 lab=SU}
C {lab_pin.sym} 900 480 0 0 {name=l122 lab=VSS}
T {SU to four LNTAs, 1 mm} 930 430 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 450 0 0 {name=C5 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1000 420 0 0 {name=l123 lab=AUXM}
C {lab_pin.sym} 1000 480 0 0 {name=l124 lab=VSS}
T {aux sense lines, 0.5 mm} 1030 430 0 0 0 0.2 0.2 {}
C {opin.sym} -600 -400 0 0 {name=p1 lab=VBN}
C {opin.sym} -600 -370 0 0 {name=p2 lab=VBP}
C {opin.sym} -600 -340 0 0 {name=p3 lab=VG}
C {opin.sym} -600 -310 0 0 {name=p4 lab=SU}
C {ipin.sym} -600 -280 0 0 {name=p5 lab=AUXIP}
C {ipin.sym} -600 -250 0 0 {name=p6 lab=AUXIN}
C {ipin.sym} -600 -220 0 0 {name=p7 lab=AUXQP}
C {ipin.sym} -600 -190 0 0 {name=p8 lab=AUXQN}
C {iopin.sym} -600 -160 0 0 {name=p9 lab=VDD}
C {iopin.sym} -600 -130 0 0 {name=p10 lab=VSS}

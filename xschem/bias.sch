v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LNTA bias, common-mode loop, VG and start-up} -600 -700 0 0 0.3 0.3 {}
C {opin.sym} -600 -600 0 0 {name=p1 lab=VBN}
C {opin.sym} -600 -570 0 0 {name=p2 lab=VBP}
C {opin.sym} -600 -540 0 0 {name=p3 lab=VG}
C {opin.sym} -600 -510 0 0 {name=p4 lab=SU}
C {ipin.sym} -600 -480 0 0 {name=p5 lab=AUXIP}
C {ipin.sym} -600 -450 0 0 {name=p6 lab=AUXIN}
C {ipin.sym} -600 -420 0 0 {name=p7 lab=AUXQP}
C {ipin.sym} -600 -390 0 0 {name=p8 lab=AUXQN}
C {iopin.sym} -600 -360 0 0 {name=p9 lab=VDD}
C {iopin.sym} -600 -330 0 0 {name=p10 lab=VSS}
T {common mode and LO gate bias} -400 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -300 0 0 {name=M1 l=0.5u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -330 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -420 -300 0 0 {name=l2 lab=VCM}
C {lab_pin.sym} -380 -270 0 0 {name=l3 lab=VCM}
C {lab_pin.sym} -380 -300 0 0 {name=l4 lab=VDD}
T {opamp3 MP1 at 1/10, same 3 um fingers and L} -350 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -200 0 0 {name=M2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -230 0 0 {name=l5 lab=VCM}
C {lab_pin.sym} -420 -200 0 0 {name=l6 lab=VCM}
C {lab_pin.sym} -380 -170 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} -380 -200 0 0 {name=l8 lab=VSS}
T {opamp3 MN1 at 1/10} -350 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -400 0 0 0 {name=R1 w=0.5u l=348.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} -400 30 0 0 {name=l10 lab=VG}
T {179 kohm; with R2 and R16 sets VG = VCM/2 + 0.28 VDD from 50 kohm, the low level of the LO gates, which keeps the switches on-level of the former mean bias} -370 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -400 100 0 0 {name=R2 w=0.5u l=195u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 70 0 0 {name=l11 lab=VG}
C {lab_pin.sym} -400 130 0 0 {name=l12 lab=VCM}
T {100 kohm} -370 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -400 200 0 0 {name=R16 w=0.5u l=443.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 170 0 0 {name=l163 lab=VG}
C {lab_pin.sym} -400 230 0 0 {name=l164 lab=VSS}
T {227 kohm} -370 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -250 0 0 0 {name=R17 w=0.5u l=483u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -250 -30 0 0 {name=l165 lab=VDD}
C {lab_pin.sym} -250 30 0 0 {name=l166 lab=VCM}
T {248 kohm, with R2 sources the 3 uA that R11 takes from VCM} -220 -20 0 0 0.2 0.2 {}
T {constant-gm reference, gm of M3 near 1/R3} 0 -1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -700 0 0 {name=M3 l=2u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -730 0 0 {name=l13 lab=VN}
C {lab_pin.sym} -20 -700 0 0 {name=l14 lab=VN}
C {lab_pin.sym} 20 -670 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 20 -700 0 0 {name=l16 lab=VSS}
T {L = 2 um, near the current density per square of the LNTA NMOS} 50 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -700 0 0 {name=M4 l=2u w=96u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -730 0 0 {name=l17 lab=PB}
C {lab_pin.sym} 180 -700 0 0 {name=l18 lab=VN}
C {lab_pin.sym} 220 -670 0 0 {name=l19 lab=RS}
C {lab_pin.sym} 220 -700 0 0 {name=l20 lab=VSS}
T {four times M3} 250 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -560 0 0 {name=R3 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -590 0 0 {name=l21 lab=RS}
C {lab_pin.sym} 200 -530 0 0 {name=l22 lab=VSS}
T {3.2 kohm rppd, 23 uA at tt, every LNTA Gm follows its 1/R} 230 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -900 0 0 {name=M5 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -930 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 180 -900 0 0 {name=l24 lab=PB}
C {lab_pin.sym} 220 -870 0 0 {name=l25 lab=PB}
C {lab_pin.sym} 220 -900 0 0 {name=l26 lab=VDD}
T {long L for mirror accuracy} 250 -920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -900 0 0 {name=M6 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -930 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} -20 -900 0 0 {name=l28 lab=PB}
C {lab_pin.sym} 20 -870 0 0 {name=l29 lab=VN}
C {lab_pin.sym} 20 -900 0 0 {name=l30 lab=VDD}
T {half of M5} 50 -920 0 0 0.2 0.2 {}
T {reference start-up and reference-good} 500 -1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -900 0 0 {name=M7 l=20u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -930 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 480 -900 0 0 {name=l32 lab=VSS}
C {lab_pin.sym} 520 -870 0 0 {name=l33 lab=STN}
C {lab_pin.sym} 520 -900 0 0 {name=l34 lab=VDD}
T {weak pull-up, 0.65 to 1.3 uA} 550 -920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -700 0 0 {name=M8 l=2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -730 0 0 {name=l35 lab=STN}
C {lab_pin.sym} 480 -700 0 0 {name=l36 lab=VN}
C {lab_pin.sym} 520 -670 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 520 -700 0 0 {name=l38 lab=VSS}
T {M3 at 1/8, pulls STN low once the reference passes a third to a half of its current} 550 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -700 0 0 {name=M9 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -730 0 0 {name=l39 lab=PB}
C {lab_pin.sym} 680 -700 0 0 {name=l40 lab=STN}
C {lab_pin.sym} 720 -670 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 720 -700 0 0 {name=l42 lab=VSS}
T {kicks M5 and M6 on while STN is high} 750 -720 0 0 0.2 0.2 {}
T {LNTA NMOS replica} 0 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M23 l=1u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l44 lab=PB}
C {lab_pin.sym} 20 -270 0 0 {name=l45 lab=VBN}
C {lab_pin.sym} 20 -300 0 0 {name=l46 lab=VDD}
T {three times M5, 70 uA at tt} 50 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -300 0 0 {name=M24 l=0.3u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 0 {name=l47 lab=VBN}
C {lab_pin.sym} 180 -300 0 0 {name=l48 lab=VDD}
C {lab_pin.sym} 220 -270 0 0 {name=l49 lab=RD}
C {lab_pin.sym} 220 -300 0 0 {name=l50 lab=VSS}
T {triode level shift, puts the drain of M25 near the LNTA output so that the LNTA runs at 40 times M25 within 3 %} 250 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -150 0 0 {name=M25 l=0.3u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -180 0 0 {name=l51 lab=RD}
C {lab_pin.sym} 180 -150 0 0 {name=l52 lab=VBN}
C {lab_pin.sym} 220 -120 0 0 {name=l53 lab=RSN}
C {lab_pin.sym} 220 -150 0 0 {name=l54 lab=VSS}
T {LNTA M1 at 1/40, same 5 um fingers and L} 250 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R4 w=2u l=7.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l55 lab=RSN}
C {lab_pin.sym} 200 30 0 0 {name=l56 lab=RNM}
T {two LNTA degeneration units in series, exactly 40 times R3 of lnta} 230 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 100 0 0 {name=R5 w=2u l=7.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 70 0 0 {name=l57 lab=RNM}
C {lab_pin.sym} 200 130 0 0 {name=l58 lab=VSS}
T {as R4} 230 80 0 0 0.2 0.2 {}
T {LNTA PMOS replica} 500 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 -400 0 0 {name=R14 w=2u l=7.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -430 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 500 -370 0 0 {name=l60 lab=RPM}
T {two LNTA degeneration units in series, exactly 40 times R4 of lnta} 530 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 -300 0 0 {name=R15 w=2u l=7.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -330 0 0 {name=l61 lab=RPM}
C {lab_pin.sym} 500 -270 0 0 {name=l62 lab=RSP}
T {as R14} 530 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -150 0 0 {name=M26 l=0.25u w=15u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -180 0 0 {name=l63 lab=RSP}
C {lab_pin.sym} 480 -150 0 0 {name=l64 lab=VBP}
C {lab_pin.sym} 520 -120 0 0 {name=l65 lab=VBP}
C {lab_pin.sym} 520 -150 0 0 {name=l66 lab=VDD}
T {LNTA M2 at 1/40, same 5 um fingers and L} 550 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 300 0 0 {name=R6 w=0.5u l=778u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 270 0 0 {name=l67 lab=AUXIP}
C {lab_pin.sym} 700 330 0 0 {name=l68 lab=AUXM}
T {400 kohm, four in parallel against R10} 730 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 300 0 0 {name=R7 w=0.5u l=778u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 270 0 0 {name=l69 lab=AUXIN}
C {lab_pin.sym} 800 330 0 0 {name=l70 lab=AUXM}
T {400 kohm} 830 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 300 0 0 {name=R8 w=0.5u l=778u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 270 0 0 {name=l71 lab=AUXQP}
C {lab_pin.sym} 900 330 0 0 {name=l72 lab=AUXM}
T {400 kohm} 930 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 300 0 0 {name=R9 w=0.5u l=778u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 270 0 0 {name=l73 lab=AUXQN}
C {lab_pin.sym} 1000 330 0 0 {name=l74 lab=AUXM}
T {400 kohm} 1030 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 500 0 0 {name=R10 w=0.5u l=195u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 470 0 0 {name=l75 lab=AUXM}
C {lab_pin.sym} 700 530 0 0 {name=l76 lab=VSS}
T {100 kohm, halves the mean for PMOS input headroom} 730 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 500 0 0 {name=R11 w=0.5u l=195u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 470 0 0 {name=l77 lab=VCM}
C {lab_pin.sym} 900 530 0 0 {name=l78 lab=VCMD}
T {100 kohm, same ratio as the aux average} 930 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 600 0 0 {name=R12 w=0.5u l=195u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 570 0 0 {name=l79 lab=VCMD}
C {lab_pin.sym} 900 630 0 0 {name=l80 lab=VSS}
T {100 kohm} 930 580 0 0 0.2 0.2 {}
T {The pair difference, mirrored six times, trims the PMOS replica current. The loop gain stays between 14 and 32 so that the LNTA gate RC is its only dominant pole.} 1100 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 -500 0 0 {name=R13 w=1u l=29u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -530 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 1200 -470 0 0 {name=l82 lab=TA}
T {7.5 kohm tail, 60 uA at tt} 1230 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -400 0 0 {name=M10 l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -430 0 0 {name=l83 lab=TA}
C {lab_pin.sym} 1080 -400 0 0 {name=l84 lab=VCMD}
C {lab_pin.sym} 1120 -370 0 0 {name=l85 lab=X}
C {lab_pin.sym} 1120 -400 0 0 {name=l86 lab=VDD}
T {wide for weak inversion, gm near 0.8 mS} 1150 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -400 0 0 {name=M11 l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -430 0 0 {name=l87 lab=TA}
C {lab_pin.sym} 1280 -400 0 0 {name=l88 lab=AUXM}
C {lab_pin.sym} 1320 -370 0 0 {name=l89 lab=MA}
C {lab_pin.sym} 1320 -400 0 0 {name=l90 lab=VDD}
T {matched to M10} 1350 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -250 0 0 {name=M12 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -280 0 0 {name=l91 lab=MA}
C {lab_pin.sym} 1280 -250 0 0 {name=l92 lab=MA}
C {lab_pin.sym} 1320 -220 0 0 {name=l93 lab=VSS}
C {lab_pin.sym} 1320 -250 0 0 {name=l94 lab=VSS}
T {long L mirror} 1350 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -250 0 0 {name=M13 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -280 0 0 {name=l95 lab=X}
C {lab_pin.sym} 1080 -250 0 0 {name=l96 lab=MA}
C {lab_pin.sym} 1120 -220 0 0 {name=l97 lab=VSS}
C {lab_pin.sym} 1120 -250 0 0 {name=l98 lab=VSS}
T {copy of M12} 1150 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -400 0 0 {name=M27 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -430 0 0 {name=l99 lab=VDD}
C {lab_pin.sym} 1480 -400 0 0 {name=l100 lab=PB}
C {lab_pin.sym} 1520 -370 0 0 {name=l101 lab=X}
C {lab_pin.sym} 1520 -400 0 0 {name=l102 lab=VDD}
T {half of M5} 1550 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -250 0 0 {name=M29 l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -280 0 0 {name=l103 lab=X}
C {lab_pin.sym} 1480 -250 0 0 {name=l104 lab=X}
C {lab_pin.sym} 1520 -220 0 0 {name=l105 lab=VSS}
C {lab_pin.sym} 1520 -250 0 0 {name=l106 lab=VSS}
T {carries M27 plus the pair difference, wide so that M10 keeps 0.3 V at 1.08 V and 85 C} 1550 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -250 0 0 {name=M30 l=2u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -280 0 0 {name=l107 lab=VBP}
C {lab_pin.sym} 1680 -250 0 0 {name=l108 lab=X}
C {lab_pin.sym} 1720 -220 0 0 {name=l109 lab=VSS}
C {lab_pin.sym} 1720 -250 0 0 {name=l110 lab=VSS}
T {six times M29, sinks the PMOS replica current from VBP} 1750 -270 0 0 0.2 0.2 {}
T {SU is held during a supply ramp and while the reference is not running, then released after a settling time} -400 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -400 450 0 0 {name=C1 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} -400 420 0 0 {name=l111 lab=VDD}
C {lab_pin.sym} -400 480 0 0 {name=l112 lab=RS1}
T {2 pF, turns the supply slope into current} -370 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 600 0 0 {name=M14 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 570 0 0 {name=l113 lab=RS1}
C {lab_pin.sym} -420 600 0 0 {name=l114 lab=RS1}
C {lab_pin.sym} -380 630 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} -380 600 0 0 {name=l116 lab=VSS}
T {small diode, log decay after the ramp} -350 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 600 0 0 {name=M15 l=2u w=48u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 570 0 0 {name=l117 lab=SUN}
C {lab_pin.sym} -220 600 0 0 {name=l118 lab=RS1}
C {lab_pin.sym} -180 630 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} -180 600 0 0 {name=l120 lab=VSS}
T {48 fingers of M14, same 1 um width so that the ratio holds in weak inversion} -150 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 750 0 0 {name=M28 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 720 0 0 {name=l121 lab=SUN}
C {lab_pin.sym} -220 750 0 0 {name=l122 lab=STN}
C {lab_pin.sym} -180 780 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} -180 750 0 0 {name=l124 lab=VSS}
T {holds SU while the reference is not running} -150 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 450 0 0 {name=M16 l=3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 420 0 0 {name=l125 lab=VDD}
C {lab_pin.sym} -220 450 0 0 {name=l126 lab=PB}
C {lab_pin.sym} -180 480 0 0 {name=l127 lab=SUN}
C {lab_pin.sym} -180 450 0 0 {name=l128 lab=VDD}
T {pull-up from the reference, 0.7 to 1.4 uA, below M15 during a 50 us ramp} -150 430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 750 0 0 {name=C6 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 720 0 0 {name=l129 lab=SUN}
C {lab_pin.sym} 0 780 0 0 {name=l130 lab=VSS}
T {2 pF, at least 0.7 us of settling after the reference runs} 30 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 450 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 420 0 0 {name=l131 lab=VDD}
C {lab_pin.sym} -20 450 0 0 {name=l132 lab=SUN}
C {lab_pin.sym} 20 480 0 0 {name=l133 lab=SU1}
C {lab_pin.sym} 20 450 0 0 {name=l134 lab=VDD}
T {minimum inverter, squares the slow SUN} 50 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 550 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 520 0 0 {name=l135 lab=SU1}
C {lab_pin.sym} -20 550 0 0 {name=l136 lab=SUN}
C {lab_pin.sym} 20 580 0 0 {name=l137 lab=VSS}
C {lab_pin.sym} 20 550 0 0 {name=l138 lab=VSS}
T {minimum} 50 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 450 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 420 0 0 {name=l139 lab=VDD}
C {lab_pin.sym} 180 450 0 0 {name=l140 lab=SU1}
C {lab_pin.sym} 220 480 0 0 {name=l141 lab=SU2}
C {lab_pin.sym} 220 450 0 0 {name=l142 lab=VDD}
T {minimum inverter} 250 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 550 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 520 0 0 {name=l143 lab=SU2}
C {lab_pin.sym} 180 550 0 0 {name=l144 lab=SU1}
C {lab_pin.sym} 220 580 0 0 {name=l145 lab=VSS}
C {lab_pin.sym} 220 550 0 0 {name=l146 lab=VSS}
T {minimum} 250 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 450 0 0 {name=M21 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 420 0 0 {name=l147 lab=VDD}
C {lab_pin.sym} 380 450 0 0 {name=l148 lab=SU2}
C {lab_pin.sym} 420 480 0 0 {name=l149 lab=SU}
C {lab_pin.sym} 420 450 0 0 {name=l150 lab=VDD}
T {drives four LNTAs} 450 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 550 0 0 {name=M22 l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 520 0 0 {name=l151 lab=SU}
C {lab_pin.sym} 380 550 0 0 {name=l152 lab=SU2}
C {lab_pin.sym} 420 580 0 0 {name=l153 lab=VSS}
C {lab_pin.sym} 420 550 0 0 {name=l154 lab=VSS}
T {weak, SU falls in about 50 ns so that the release step in the aux common mode stays under 5 mV} 450 530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 850 0 0 {name=C2 model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 700 820 0 0 {name=l155 lab=VBN}
C {lab_pin.sym} 700 880 0 0 {name=l156 lab=VSS}
T {VBN to four LNTAs, 1 mm} 730 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 850 0 0 {name=C3 model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 800 820 0 0 {name=l157 lab=VBP}
C {lab_pin.sym} 800 880 0 0 {name=l158 lab=VSS}
T {VBP to four LNTAs, 1 mm} 830 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 850 0 0 {name=C4 model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 900 820 0 0 {name=l159 lab=SU}
C {lab_pin.sym} 900 880 0 0 {name=l160 lab=VSS}
T {SU to four LNTAs, 1 mm} 930 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 850 0 0 {name=C5 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1000 820 0 0 {name=l161 lab=AUXM}
C {lab_pin.sym} 1000 880 0 0 {name=l162 lab=VSS}
T {aux sense lines, 0.5 mm} 1030 830 0 0 0.2 0.2 {}

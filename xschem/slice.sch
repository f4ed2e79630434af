v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {one channel: main and aux TIA pairs, LNTA pair, combiner} -400 -560 0 0 0.3 0.3 {}
C {iopin.sym} -600 -480 0 0 {name=p1 lab=BBP}
C {iopin.sym} -600 -450 0 0 {name=p2 lab=BBN}
C {opin.sym} -500 -480 0 0 {name=p3 lab=OUTP}
C {opin.sym} -500 -450 0 0 {name=p4 lab=OUTN}
C {opin.sym} -500 -420 0 0 {name=p5 lab=MAINP}
C {opin.sym} -500 -390 0 0 {name=p6 lab=MAINN}
C {opin.sym} -500 -360 0 0 {name=p7 lab=AUXP}
C {opin.sym} -500 -330 0 0 {name=p8 lab=AUXN}
C {ipin.sym} -600 -420 0 0 {name=p9 lab=D0}
C {ipin.sym} -600 -390 0 0 {name=p10 lab=D1}
C {ipin.sym} -600 -360 0 0 {name=p11 lab=D2}
C {ipin.sym} -600 -330 0 0 {name=p12 lab=D3}
C {ipin.sym} -600 -300 0 0 {name=p13 lab=VBN}
C {ipin.sym} -600 -270 0 0 {name=p14 lab=VBP}
C {ipin.sym} -600 -240 0 0 {name=p15 lab=SU}
C {iopin.sym} -600 -210 0 0 {name=p16 lab=VDD}
C {iopin.sym} -600 -180 0 0 {name=p17 lab=VSS}

T {main path, + side} -60 -80 0 0 0.2 0.2 {}
C {tia_main.sym} 0 0 0 0 {name=xmain_p}
C {lab_pin.sym} -60 0 0 0 {name=l1 lab=BBP}
C {lab_pin.sym} 60 0 0 0 {name=l2 lab=MAINP}
C {lab_pin.sym} 0 -40 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 0 40 0 0 {name=l4 lab=VSS}

T {main path, - side} -60 120 0 0 0.2 0.2 {}
C {tia_main.sym} 0 200 0 0 {name=xmain_n}
C {lab_pin.sym} -60 200 0 0 {name=l5 lab=BBN}
C {lab_pin.sym} 60 200 0 0 {name=l6 lab=MAINN}
C {lab_pin.sym} 0 160 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 0 240 0 0 {name=l8 lab=VSS}

T {LNTA senses the mixer side of RB} -100 360 0 0 0.2 0.2 {}
C {lnta.sym} 0 500 0 0 {name=xlnta_p}
C {lab_pin.sym} -100 460 0 0 {name=l9 lab=BBP}
C {lab_pin.sym} 100 460 0 0 {name=l10 lab=LNTAP}
C {lab_pin.sym} -100 500 0 0 {name=l11 lab=VBN}
C {lab_pin.sym} -100 520 0 0 {name=l12 lab=VBP}
C {lab_pin.sym} -100 540 0 0 {name=l13 lab=SU}
C {lab_pin.sym} 0 420 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 0 580 0 0 {name=l15 lab=VSS}

C {lnta.sym} 0 800 0 0 {name=xlnta_n}
C {lab_pin.sym} -100 760 0 0 {name=l16 lab=BBN}
C {lab_pin.sym} 100 760 0 0 {name=l17 lab=LNTAN}
C {lab_pin.sym} -100 800 0 0 {name=l18 lab=VBN}
C {lab_pin.sym} -100 820 0 0 {name=l19 lab=VBP}
C {lab_pin.sym} -100 840 0 0 {name=l20 lab=SU}
C {lab_pin.sym} 0 720 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 0 880 0 0 {name=l22 lab=VSS}

T {aux path, + side} 300 420 0 0 0.2 0.2 {}
C {tia_aux.sym} 400 500 0 0 {name=xaux_p}
C {lab_pin.sym} 330 500 0 0 {name=l23 lab=LNTAP}
C {lab_pin.sym} 470 500 0 0 {name=l24 lab=AUXP}
C {lab_pin.sym} 370 540 0 0 {name=l25 lab=D0}
C {lab_pin.sym} 390 540 0 0 {name=l26 lab=D1}
C {lab_pin.sym} 410 540 0 0 {name=l27 lab=D2}
C {lab_pin.sym} 430 540 0 0 {name=l28 lab=D3}
C {lab_pin.sym} 370 460 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 390 460 0 0 {name=l30 lab=VSS}

T {aux path, - side} 300 720 0 0 0.2 0.2 {}
C {tia_aux.sym} 400 800 0 0 {name=xaux_n}
C {lab_pin.sym} 330 800 0 0 {name=l31 lab=LNTAN}
C {lab_pin.sym} 470 800 0 0 {name=l32 lab=AUXN}
C {lab_pin.sym} 370 840 0 0 {name=l33 lab=D0}
C {lab_pin.sym} 390 840 0 0 {name=l34 lab=D1}
C {lab_pin.sym} 410 840 0 0 {name=l35 lab=D2}
C {lab_pin.sym} 430 840 0 0 {name=l36 lab=D3}
C {lab_pin.sym} 370 760 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 390 760 0 0 {name=l38 lab=VSS}

T {crossed sum: OUTP = (AUXP + MAINN)/2} 700 20 0 0 0.2 0.2 {}
C {combiner.sym} 800 100 0 0 {name=xcomb}
C {lab_pin.sym} 700 60 0 0 {name=l39 lab=MAINP}
C {lab_pin.sym} 700 80 0 0 {name=l40 lab=MAINN}
C {lab_pin.sym} 700 100 0 0 {name=l41 lab=AUXP}
C {lab_pin.sym} 700 120 0 0 {name=l42 lab=AUXN}
C {lab_pin.sym} 900 80 0 0 {name=l43 lab=OUTP}
C {lab_pin.sym} 900 100 0 0 {name=l44 lab=OUTN}
C {lab_pin.sym} 800 180 0 0 {name=l45 lab=VSS}



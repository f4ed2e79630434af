v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
B 5 97.5 -42.5 102.5 -37.5 {name=VBN dir=out}
L 4 100 -40 80 -40 {}
T {VBN} 51 -46 0 0 0.15 0.15 {}
B 5 97.5 -22.5 102.5 -17.5 {name=VBP dir=out}
L 4 100 -20 80 -20 {}
T {VBP} 51 -26 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=VG dir=out}
L 4 100 0 80 0 {}
T {VG} 59 -6 0 0 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=SU dir=out}
L 4 100 20 80 20 {}
T {SU} 59 14 0 0 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=AUXIP dir=in}
L 4 -100 -40 -80 -40 {}
T {AUXIP} -75 -46 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=AUXIN dir=in}
L 4 -100 -20 -80 -20 {}
T {AUXIN} -75 -26 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=AUXQP dir=in}
L 4 -100 0 -80 0 {}
T {AUXQP} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=AUXQN dir=in}
L 4 -100 20 -80 20 {}
T {AUXQN} -75 14 0 0 0.15 0.15 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
L 4 0 -80 0 -60 {}
T {VDD} -10 -56 0 0 0.15 0.15 {}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
L 4 0 80 0 60 {}
T {VSS} -10 44 0 0 0.15 0.15 {}
T {@symname} -30 -6 0 0 0.2 0.2 {}
T {@name} -30 -76 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
L 4 -80 -40 -60 -40 {}
T {LO0} -56 -46 0 0 0.15 0.15 {}
L 4 -80 -20 -60 -20 {}
T {LO1} -56 -26 0 0 0.15 0.15 {}
L 4 -80 0 -60 0 {}
T {LO2} -56 -6 0 0 0.15 0.15 {}
L 4 -80 20 -60 20 {}
T {LO3} -56 14 0 0 0.15 0.15 {}
L 4 60 -40 80 -40 {}
T {G0} 56 -46 0 1 0.15 0.15 {}
L 4 60 -20 80 -20 {}
T {G1} 56 -26 0 1 0.15 0.15 {}
L 4 60 0 80 0 {}
T {G2} 56 -6 0 1 0.15 0.15 {}
L 4 60 20 80 20 {}
T {G3} 56 14 0 1 0.15 0.15 {}
L 4 -80 40 -60 40 {}
T {VG} -56 34 0 0 0.15 0.15 {}
L 4 -30 -80 -30 -60 {}
T {VDD} -38 -56 0 0 0.15 0.15 {}
L 4 -30 60 -30 80 {}
T {VSS} -38 44 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=LO0 dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=LO1 dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=LO2 dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=LO3 dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=G0 dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=G1 dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=G2 dir=out}
B 5 77.5 17.5 82.5 22.5 {name=G3 dir=out}
B 5 -82.5 37.5 -77.5 42.5 {name=VG dir=in}
B 5 -32.5 -82.5 -27.5 -77.5 {name=VDD dir=inout}
B 5 -32.5 77.5 -27.5 82.5 {name=VSS dir=inout}
T {@symname} -50 -10 0 0 0.2 0.2 {}
T {@name} -60 -100 0 0 0.2 0.2 {}

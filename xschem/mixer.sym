v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 60 -50 60 50 {}
L 4 -80 -30 -60 -30 {}
T {RFP} -56 -36 0 0 0.15 0.15 {}
L 4 -80 -10 -60 -10 {}
T {RFN} -56 -16 0 0 0.15 0.15 {}
L 4 -30 -70 -30 -50 {}
T {G0} -38 -46 0 0 0.15 0.15 {}
L 4 -10 -70 -10 -50 {}
T {G1} -18 -46 0 0 0.15 0.15 {}
L 4 10 -70 10 -50 {}
T {G2} 2 -46 0 0 0.15 0.15 {}
L 4 30 -70 30 -50 {}
T {G3} 22 -46 0 0 0.15 0.15 {}
L 4 60 -30 80 -30 {}
T {BBIP} 56 -36 0 1 0.15 0.15 {}
L 4 60 -10 80 -10 {}
T {BBIN} 56 -16 0 1 0.15 0.15 {}
L 4 60 10 80 10 {}
T {BBQP} 56 4 0 1 0.15 0.15 {}
L 4 60 30 80 30 {}
T {BBQN} 56 24 0 1 0.15 0.15 {}
L 4 -30 50 -30 70 {}
T {VSS} -38 34 0 0 0.15 0.15 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=RFP dir=inout}
B 5 -82.5 -12.5 -77.5 -7.5 {name=RFN dir=inout}
B 5 -32.5 -72.5 -27.5 -67.5 {name=G0 dir=in}
B 5 -12.5 -72.5 -7.5 -67.5 {name=G1 dir=in}
B 5 7.5 -72.5 12.5 -67.5 {name=G2 dir=in}
B 5 27.5 -72.5 32.5 -67.5 {name=G3 dir=in}
B 5 77.5 -32.5 82.5 -27.5 {name=BBIP dir=inout}
B 5 77.5 -12.5 82.5 -7.5 {name=BBIN dir=inout}
B 5 77.5 7.5 82.5 12.5 {name=BBQP dir=inout}
B 5 77.5 27.5 82.5 32.5 {name=BBQN dir=inout}
B 5 -32.5 67.5 -27.5 72.5 {name=VSS dir=inout}
T {@symname} -50 -10 0 0 0.2 0.2 {}
T {@name} -60 -90 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -50 -20 50 -20 {}
L 4 -50 20 50 20 {}
L 4 -50 -20 -50 20 {}
L 4 50 -20 50 20 {}
B 5 -72.5 -2.5 -67.5 2.5 {name=IN dir=in}
L 4 -70 0 -50 0 {}
T {IN} -46 -6 0 0 0.15 0.15 {}
B 5 67.5 -2.5 72.5 2.5 {name=OUT dir=out}
L 4 50 0 70 0 {}
T {OUT} 46 -6 0 1 0.15 0.15 {}
B 5 -32.5 37.5 -27.5 42.5 {name=D0 dir=in}
L 4 -30 20 -30 40 {}
T {D0} -27 6 0 0 0.12 0.12 {}
B 5 -12.5 37.5 -7.5 42.5 {name=D1 dir=in}
L 4 -10 20 -10 40 {}
T {D1} -7 6 0 0 0.12 0.12 {}
B 5 7.5 37.5 12.5 42.5 {name=D2 dir=in}
L 4 10 20 10 40 {}
T {D2} 13 6 0 0 0.12 0.12 {}
B 5 27.5 37.5 32.5 42.5 {name=D3 dir=in}
L 4 30 20 30 40 {}
T {D3} 33 6 0 0 0.12 0.12 {}
B 5 -32.5 -42.5 -27.5 -37.5 {name=VDD dir=inout}
L 4 -30 -40 -30 -20 {}
T {VDD} -27 -18 0 0 0.12 0.12 {}
B 5 -12.5 -42.5 -7.5 -37.5 {name=VSS dir=inout}
L 4 -10 -40 -10 -20 {}
T {VSS} -7 -18 0 0 0.12 0.12 {}
T {@symname} -46 -60 0 0 0.2 0.2 {}
T {@name} -46 44 0 0 0.2 0.2 {}

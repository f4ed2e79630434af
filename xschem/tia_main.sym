v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -20 40 -20 {}
L 4 -40 20 40 20 {}
L 4 -40 -20 -40 20 {}
L 4 40 -20 40 20 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=BB dir=inout}
L 4 -60 0 -40 0 {}
T {BB} -36 -6 0 0 0.15 0.15 {}
B 5 57.5 -2.5 62.5 2.5 {name=OUT dir=out}
L 4 40 0 60 0 {}
T {OUT} 36 -6 0 1 0.15 0.15 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
L 4 0 -40 0 -20 {}
T {VDD} 3 -18 0 0 0.12 0.12 {}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
L 4 0 20 0 40 {}
T {VSS} 3 6 0 0 0.12 0.12 {}
T {@symname} -36 -60 0 0 0.2 0.2 {}
T {@name} -36 44 0 0 0.2 0.2 {}

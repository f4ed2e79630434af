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
B 5 -102.5 -42.5 -97.5 -37.5 {name=IN dir=in}
L 4 -100 -40 -80 -40 {}
T {IN} -75 -46 0 0 0.15 0.15 {}
B 5 97.5 -42.5 102.5 -37.5 {name=OUT dir=out}
L 4 100 -40 80 -40 {}
T {OUT} 51 -46 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VBN dir=in}
L 4 -100 0 -80 0 {}
T {VBN} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VBP dir=in}
L 4 -100 20 -80 20 {}
T {VBP} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=SU dir=in}
L 4 -100 40 -80 40 {}
T {SU} -75 34 0 0 0.15 0.15 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
L 4 0 -80 0 -60 {}
T {VDD} -10 -56 0 0 0.15 0.15 {}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
L 4 0 80 0 60 {}
T {VSS} -10 44 0 0 0.15 0.15 {}
T {@symname} -30 -6 0 0 0.2 0.2 {}
T {@name} -30 -76 0 0 0.2 0.2 {}

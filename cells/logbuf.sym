v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 60 60 60 {}
L 4 -60 -20 -60 60 {}
L 4 60 -20 60 60 {}
L 4 -80 0 -60 0 {}
T {A} -55 -6 0 0 0.12 0.12 {}
L 4 60 0 80 0 {}
T {Y} 55 -6 0 1 0.12 0.12 {}
L 4 -20 -40 -20 -20 {}
T {VDD} -17 -36 0 0 0.12 0.12 {}
L 4 20 80 20 60 {}
T {VSS} 23 66 0 0 0.12 0.12 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=A dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=Y dir=out}
B 5 -22.5 -42.5 -17.5 -37.5 {name=VDD dir=inout}
B 5 17.5 77.5 22.5 82.5 {name=VSS dir=inout}
T {@symname} -30 20.0 0 0 0.2 0.2 {}
T {@name} 60 -40 0 0 0.2 0.2 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -30 40 -30 {}
L 4 40 -30 40 30 {}
L 4 40 30 -40 30 {}
L 4 -40 30 -40 -30 {}
L 4 -60 0 -40 0 {}
L 4 40 -20 60 -20 {}
L 4 40 20 60 20 {}
L 4 0 -50 0 -30 {}
L 4 0 30 0 50 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=A dir=in}
B 5 57.5 -22.5 62.5 -17.5 {name=T dir=out}
B 5 57.5 17.5 62.5 22.5 {name=C dir=out}
B 5 -2.5 -52.5 2.5 -47.5 {name=VDD dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=VSS dir=inout}
T {@symname} -34 -8 0 0 0.15 0.15 {}
T {@name} -38 -46 0 0 0.15 0.15 {}
T {A} -36 -6 0 0 0.1 0.1 {}
T {T} 28 -26 0 0 0.1 0.1 {}
T {C} 28 14 0 0 0.1 0.1 {}

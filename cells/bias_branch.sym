v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 0 -60 0 {}
L 4 60 -40 80 -40 {}
L 4 60 -20 80 -20 {}
L 4 60 0 80 0 {}
L 4 60 20 80 20 {}
L 4 60 40 80 40 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=IBIAS dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=VBP dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=VBPC dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=VBNC dir=out}
B 5 77.5 17.5 82.5 22.5 {name=VBN dir=out}
B 5 77.5 37.5 82.5 42.5 {name=GC dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {@symname} -50 -8 0 0 0.18 0.18 {}
T {@name} -56 -76 0 0 0.15 0.15 {}
T {IBIAS} -56 -14 0 0 0.1 0.1 {}
T {VBP} 36 -46 0 0 0.1 0.1 {}
T {VBPC} 30 -26 0 0 0.1 0.1 {}
T {VBNC} 30 -6 0 0 0.1 0.1 {}
T {VBN} 36 14 0 0 0.1 0.1 {}
T {GC} 42 34 0 0 0.1 0.1 {}

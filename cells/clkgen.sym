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
L 4 -60 220 60 220 {}
L 4 -60 -20 -60 220 {}
L 4 60 -20 60 220 {}
L 4 -80 0 -60 0 {}
T {CLK} -55 -6 0 0 0.12 0.12 {}
L 4 -80 20 -60 20 {}
T {RSTIN} -55 14 0 0 0.12 0.12 {}
L 4 60 0 80 0 {}
T {P1} 55 -6 0 1 0.12 0.12 {}
L 4 60 20 80 20 {}
T {P1B} 55 14 0 1 0.12 0.12 {}
L 4 60 40 80 40 {}
T {P2} 55 34 0 1 0.12 0.12 {}
L 4 60 60 80 60 {}
T {P2B} 55 54 0 1 0.12 0.12 {}
L 4 60 80 80 80 {}
T {P1D} 55 74 0 1 0.12 0.12 {}
L 4 60 100 80 100 {}
T {P1DB} 55 94 0 1 0.12 0.12 {}
L 4 60 120 80 120 {}
T {P2D} 55 114 0 1 0.12 0.12 {}
L 4 60 140 80 140 {}
T {P2DB} 55 134 0 1 0.12 0.12 {}
L 4 60 160 80 160 {}
T {RST} 55 154 0 1 0.12 0.12 {}
L 4 60 180 80 180 {}
T {RSTB} 55 174 0 1 0.12 0.12 {}
L 4 -20 -40 -20 -20 {}
T {VDD} -17 -36 0 0 0.12 0.12 {}
L 4 20 240 20 220 {}
T {VSS} 23 226 0 0 0.12 0.12 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=CLK dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=RSTIN dir=in}
B 5 -22.5 -42.5 -17.5 -37.5 {name=VDD dir=inout}
B 5 17.5 237.5 22.5 242.5 {name=VSS dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=P1 dir=out}
B 5 77.5 17.5 82.5 22.5 {name=P1B dir=out}
B 5 77.5 37.5 82.5 42.5 {name=P2 dir=out}
B 5 77.5 57.5 82.5 62.5 {name=P2B dir=out}
B 5 77.5 77.5 82.5 82.5 {name=P1D dir=out}
B 5 77.5 97.5 82.5 102.5 {name=P1DB dir=out}
B 5 77.5 117.5 82.5 122.5 {name=P2D dir=out}
B 5 77.5 137.5 82.5 142.5 {name=P2DB dir=out}
B 5 77.5 157.5 82.5 162.5 {name=RST dir=out}
B 5 77.5 177.5 82.5 182.5 {name=RSTB dir=out}
T {@symname} -30 100.0 0 0 0.2 0.2 {}
T {@name} 60 -40 0 0 0.2 0.2 {}

v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -140 120 -140 {}
L 4 -120 140 120 140 {}
L 4 -120 -140 -120 140 {}
L 4 120 -140 120 140 {}
B 5 -142.5 -122.5 -137.5 -117.5 {name=INP dir=in}
L 4 -140 -120 -120 -120 {}
T {INP} -115 -126 0 0 0.2 0.2 {}
B 5 -142.5 -102.5 -137.5 -97.5 {name=INN dir=in}
L 4 -140 -100 -120 -100 {}
T {INN} -115 -106 0 0 0.2 0.2 {}
B 5 137.5 -122.5 142.5 -117.5 {name=OUTP dir=out}
L 4 120 -120 140 -120 {}
T {OUTP} 115 -126 0 1 0.2 0.2 {}
B 5 137.5 -102.5 142.5 -97.5 {name=OUTN dir=out}
L 4 120 -100 140 -100 {}
T {OUTN} 115 -106 0 1 0.2 0.2 {}
B 5 137.5 -82.5 142.5 -77.5 {name=VDD dir=inout}
L 4 120 -80 140 -80 {}
T {VDD} 115 -86 0 1 0.2 0.2 {}
B 5 137.5 -62.5 142.5 -57.5 {name=VSS dir=inout}
L 4 120 -60 140 -60 {}
T {VSS} 115 -66 0 1 0.2 0.2 {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=VBP dir=in}
L 4 -140 -80 -120 -80 {}
T {VBP} -115 -86 0 0 0.2 0.2 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=VBPC dir=in}
L 4 -140 -60 -120 -60 {}
T {VBPC} -115 -66 0 0 0.2 0.2 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=VBNC dir=in}
L 4 -140 -40 -120 -40 {}
T {VBNC} -115 -46 0 0 0.2 0.2 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=VBN dir=in}
L 4 -140 -20 -120 -20 {}
T {VBN} -115 -26 0 0 0.2 0.2 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=VCMO dir=in}
L 4 -140 0 -120 0 {}
T {VCMO} -115 -6 0 0 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=P1 dir=in}
L 4 -140 20 -120 20 {}
T {P1} -115 14 0 0 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=P1B dir=in}
L 4 -140 40 -120 40 {}
T {P1B} -115 34 0 0 0.2 0.2 {}
B 5 -142.5 57.5 -137.5 62.5 {name=P2 dir=in}
L 4 -140 60 -120 60 {}
T {P2} -115 54 0 0 0.2 0.2 {}
B 5 -142.5 77.5 -137.5 82.5 {name=P2B dir=in}
L 4 -140 80 -120 80 {}
T {P2B} -115 74 0 0 0.2 0.2 {}
B 5 -142.5 97.5 -137.5 102.5 {name=RST dir=in}
L 4 -140 100 -120 100 {}
T {RST} -115 94 0 0 0.2 0.2 {}
B 5 -142.5 117.5 -137.5 122.5 {name=RSTB dir=in}
L 4 -140 120 -120 120 {}
T {RSTB} -115 114 0 0 0.2 0.2 {}
T {@symname} -110 -165 0 0 0.3 0.3 {}
T {@name} -110 145 0 0 0.2 0.2 {}

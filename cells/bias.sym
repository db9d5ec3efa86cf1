v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -210 120 -210 {}
L 4 -120 210 120 210 {}
L 4 -120 -210 -120 210 {}
L 4 120 -210 120 210 {}
B 5 -142.5 -192.5 -137.5 -187.5 {name=IBIAS dir=in}
L 4 -140 -190 -120 -190 {}
T {IBIAS} -115 -196 0 0 0.2 0.2 {}
B 5 137.5 -192.5 142.5 -187.5 {name=VDD dir=inout}
L 4 120 -190 140 -190 {}
T {VDD} 115 -196 0 1 0.2 0.2 {}
B 5 137.5 -172.5 142.5 -167.5 {name=VSS dir=inout}
L 4 120 -170 140 -170 {}
T {VSS} 115 -176 0 1 0.2 0.2 {}
B 5 137.5 -152.5 142.5 -147.5 {name=VBP1 dir=out}
L 4 120 -150 140 -150 {}
T {VBP1} 115 -156 0 1 0.2 0.2 {}
B 5 137.5 -132.5 142.5 -127.5 {name=VBPC1 dir=out}
L 4 120 -130 140 -130 {}
T {VBPC1} 115 -136 0 1 0.2 0.2 {}
B 5 137.5 -112.5 142.5 -107.5 {name=VBNC1 dir=out}
L 4 120 -110 140 -110 {}
T {VBNC1} 115 -116 0 1 0.2 0.2 {}
B 5 137.5 -92.5 142.5 -87.5 {name=VBN1 dir=out}
L 4 120 -90 140 -90 {}
T {VBN1} 115 -96 0 1 0.2 0.2 {}
B 5 137.5 -72.5 142.5 -67.5 {name=VBP2 dir=out}
L 4 120 -70 140 -70 {}
T {VBP2} 115 -76 0 1 0.2 0.2 {}
B 5 137.5 -52.5 142.5 -47.5 {name=VBPC2 dir=out}
L 4 120 -50 140 -50 {}
T {VBPC2} 115 -56 0 1 0.2 0.2 {}
B 5 137.5 -32.5 142.5 -27.5 {name=VBNC2 dir=out}
L 4 120 -30 140 -30 {}
T {VBNC2} 115 -36 0 1 0.2 0.2 {}
B 5 137.5 -12.5 142.5 -7.5 {name=VBN2 dir=out}
L 4 120 -10 140 -10 {}
T {VBN2} 115 -16 0 1 0.2 0.2 {}
B 5 137.5 7.5 142.5 12.5 {name=VBP3 dir=out}
L 4 120 10 140 10 {}
T {VBP3} 115 4 0 1 0.2 0.2 {}
B 5 137.5 27.5 142.5 32.5 {name=VBPC3 dir=out}
L 4 120 30 140 30 {}
T {VBPC3} 115 24 0 1 0.2 0.2 {}
B 5 137.5 47.5 142.5 52.5 {name=VBNC3 dir=out}
L 4 120 50 140 50 {}
T {VBNC3} 115 44 0 1 0.2 0.2 {}
B 5 137.5 67.5 142.5 72.5 {name=VBN3 dir=out}
L 4 120 70 140 70 {}
T {VBN3} 115 64 0 1 0.2 0.2 {}
B 5 137.5 87.5 142.5 92.5 {name=VBP4 dir=out}
L 4 120 90 140 90 {}
T {VBP4} 115 84 0 1 0.2 0.2 {}
B 5 137.5 107.5 142.5 112.5 {name=VBPC4 dir=out}
L 4 120 110 140 110 {}
T {VBPC4} 115 104 0 1 0.2 0.2 {}
B 5 137.5 127.5 142.5 132.5 {name=VBNC4 dir=out}
L 4 120 130 140 130 {}
T {VBNC4} 115 124 0 1 0.2 0.2 {}
B 5 137.5 147.5 142.5 152.5 {name=VBN4 dir=out}
L 4 120 150 140 150 {}
T {VBN4} 115 144 0 1 0.2 0.2 {}
B 5 137.5 167.5 142.5 172.5 {name=VCMO dir=out}
L 4 120 170 140 170 {}
T {VCMO} 115 164 0 1 0.2 0.2 {}
B 5 137.5 187.5 142.5 192.5 {name=VCMI dir=out}
L 4 120 190 140 190 {}
T {VCMI} 115 184 0 1 0.2 0.2 {}
T {@symname} -110 -235 0 0 0.3 0.3 {}
T {@name} -110 215 0 0 0.2 0.2 {}

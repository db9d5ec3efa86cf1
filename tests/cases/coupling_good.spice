* test netlist: every biquad net on a dummy device, known couplings
.subckt biquad1 INP INN OUTP OUTN VDD VSS
X0 x1p OUTN cap_cmim l=2u w=2u
X1 x1n OUTP cap_cmim l=2u w=2u
X2 x2p v2n cap_cmim l=2u w=2u
X3 x2n v2p cap_cmim l=2u w=2u
X4 apt apb cap_cmim l=2u w=2u
X5 ant anb cap_cmim l=2u w=2u
X6 cpt cpb cap_cmim l=2u w=2u
X7 cnt cnb cap_cmim l=2u w=2u
X8 ept epb cap_cmim l=2u w=2u
X9 ent enb cap_cmim l=2u w=2u
X10 gpt gpb cap_cmim l=2u w=2u
X11 gnt gnb cap_cmim l=2u w=2u
Cw0 apt cpb 4e-17
Cw1 cpb apt 2e-17
Cw2 ept gnb 0.08f
Cw3 x1p OUTP 9e-16
Cw4 x2n v2p 5e-14
Cw5 OUTP OUTN 3e-15
Cw6 x1n gpb 1.2e-16
Cw7 VSS x1p 1e-14
.ends

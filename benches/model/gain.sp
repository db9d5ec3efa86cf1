* Breqo OTA gain over the output swing, each OTA with its own bias set
* ==============================================================================
* gain.sp  --  DC gain of the four OTAs against differential output level
* ==============================================================================
* A servo sets each OTA's differential output to the swept level, so the
* written input is the OTA's own input for that output. Each CMFB node is
* held at its switched-capacitor steady state (VBN plus the output
* common-mode error) through a large inductor, as in the loop bench. Each OTA
* has a bias cell of its own and takes its own branch set from it, because
* with one bias cell for all four the operating point fails at slow_cold.

VSUP  VDD   0     {vdd}

* OTA in its transfer phase, reset released
VP1   P1    0     {vdd}
VP1B  P1B   0     0
VP2   P2    0     0
VP2B  P2B   0     {vdd}
VRST  RST   0     0
VRSTB RSTB  0     {vdd}
VLEV  LEVEL 0     0

.subckt servo INP INN OUTP OUTN LEVEL VCMI
BS    DRIVE 0     v = v(LEVEL) - (v(OUTP) - v(OUTN))
RS    DRIVE VD    1
EP    INP   VCMI  VD 0 0.5
EN    INN   VCMI  VD 0 -0.5
.ends servo

* OTA 1 on branch set 1
IB1   VDD   IB1   10u
RB1   VDD   IB1   10meg
XBIAS1 IB1 VDD 0
+ VBP1_1 VBPC1_1 VBNC1_1 VBN1_1 VBP2_1 VBPC2_1 VBNC2_1 VBN2_1
+ VBP3_1 VBPC3_1 VBNC3_1 VBN3_1 VBP4_1 VBPC4_1 VBNC4_1 VBN4_1 VCMO1 VCMI1
+ bias
XOTA1 I1P I1N O1P O1N VDD 0 VBP1_1 VBPC1_1 VBNC1_1 VBN1_1 VCMO1 P1 P1B P2 P2B RST RSTB ota
XS1   I1P I1N O1P O1N LEVEL VCMI1 servo
BC1   C1    0     v = v(VBN1_1) + (v(O1P)+v(O1N))/2 - v(VCMO1)
LC1   C1    XOTA1.CMFB 1e9

* OTA 2 on branch set 2
IB2   VDD   IB2   10u
RB2   VDD   IB2   10meg
XBIAS2 IB2 VDD 0
+ VBP1_2 VBPC1_2 VBNC1_2 VBN1_2 VBP2_2 VBPC2_2 VBNC2_2 VBN2_2
+ VBP3_2 VBPC3_2 VBNC3_2 VBN3_2 VBP4_2 VBPC4_2 VBNC4_2 VBN4_2 VCMO2 VCMI2
+ bias
XOTA2 I2P I2N O2P O2N VDD 0 VBP2_2 VBPC2_2 VBNC2_2 VBN2_2 VCMO2 P1 P1B P2 P2B RST RSTB ota
XS2   I2P I2N O2P O2N LEVEL VCMI2 servo
BC2   C2    0     v = v(VBN2_2) + (v(O2P)+v(O2N))/2 - v(VCMO2)
LC2   C2    XOTA2.CMFB 1e9

* OTA 3 on branch set 3
IB3   VDD   IB3   10u
RB3   VDD   IB3   10meg
XBIAS3 IB3 VDD 0
+ VBP1_3 VBPC1_3 VBNC1_3 VBN1_3 VBP2_3 VBPC2_3 VBNC2_3 VBN2_3
+ VBP3_3 VBPC3_3 VBNC3_3 VBN3_3 VBP4_3 VBPC4_3 VBNC4_3 VBN4_3 VCMO3 VCMI3
+ bias
XOTA3 I3P I3N O3P O3N VDD 0 VBP3_3 VBPC3_3 VBNC3_3 VBN3_3 VCMO3 P1 P1B P2 P2B RST RSTB ota
XS3   I3P I3N O3P O3N LEVEL VCMI3 servo
BC3   C3    0     v = v(VBN3_3) + (v(O3P)+v(O3N))/2 - v(VCMO3)
LC3   C3    XOTA3.CMFB 1e9

* OTA 4 on branch set 4
IB4   VDD   IB4   10u
RB4   VDD   IB4   10meg
XBIAS4 IB4 VDD 0
+ VBP1_4 VBPC1_4 VBNC1_4 VBN1_4 VBP2_4 VBPC2_4 VBNC2_4 VBN2_4
+ VBP3_4 VBPC3_4 VBNC3_4 VBN3_4 VBP4_4 VBPC4_4 VBNC4_4 VBN4_4 VCMO4 VCMI4
+ bias
XOTA4 I4P I4N O4P O4N VDD 0 VBP4_4 VBPC4_4 VBNC4_4 VBN4_4 VCMO4 P1 P1B P2 P2B RST RSTB ota
XS4   I4P I4N O4P O4N LEVEL VCMI4 servo
BC4   C4    0     v = v(VBN4_4) + (v(O4P)+v(O4N))/2 - v(VCMO4)
LC4   C4    XOTA4.CMFB 1e9

.option reltol=1e-6 vntol=1e-10
.control
* 0.25 V a side about the output common mode
dc vlev -0.5 0.5 0.025
wrdata gain.txt v(O1P)-v(O1N) v(I1P)-v(I1N) v(O2P)-v(O2N) v(I2P)-v(I2N) v(O3P)-v(O3N) v(I3P)-v(I3N) v(O4P)-v(O4N) v(I4P)-v(I4N)
echo "breqo_done = 1"
.endc
.end

* ==============================================================================
* biquad1.spice  --  biquad 1: core with its capacitor array
* ==============================================================================

.subckt biquad1 INP INN OUTP OUTN VDD VSS
+ VBP1 VBPC1 VBNC1 VBN1 VBP2 VBPC2 VBNC2 VBN2 VCMO VCMI
+ P1 P1B P2 P2B P1D P1DB P2D P2DB RST RSTB

XCORE INP INN OUTP OUTN X1P X1N X2P X2N V2P V2N X1P X1N X2P X2N VDD VSS
+ VBP1 VBPC1 VBNC1 VBN1 VBP2 VBPC2 VBNC2 VBN2 VCMO VCMI
+ P1 P1B P2 P2B P1D P1DB P2D P2DB RST RSTB
+ APT APB ANT ANB CPT CPB CNT CNB EPT EPB ENT ENB GPT GPB GNT GNB
+ biquad_core

* D from each summing node of OTA1 to its opposite output, B likewise on OTA2
XCAPS APT APB ANT ANB X2P V2N X2N V2P CPT CPB CNT CNB
+ X1P OUTN X1N OUTP EPT EPB ENT ENB GPT GPB GNT GNB
+ caps_b1
.ends biquad1

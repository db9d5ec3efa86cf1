* ==============================================================================
* biquad2.spice  --  biquad 2: core with its capacitor array
* ==============================================================================

.subckt biquad2 INP INN OUTP OUTN VDD VSS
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
+ caps_b2

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

* Biquad 2 is not drawn, so it keeps schematic-level estimates: 8 fF on each
* summing node, 15 fF on each OTA output, 2 fF on each plate net.
CWX1P X1P VSS 8f
CWX1N X1N VSS 8f
CWX2P X2P VSS 8f
CWX2N X2N VSS 8f
CWV1P OUTP VSS 15f
CWV1N OUTN VSS 15f
CWV2P V2P VSS 15f
CWV2N V2N VSS 15f
CWAPT APT VSS 2f
CWAPB APB VSS 2f
CWANT ANT VSS 2f
CWANB ANB VSS 2f
CWCPT CPT VSS 2f
CWCPB CPB VSS 2f
CWCNT CNT VSS 2f
CWCNB CNB VSS 2f
CWEPT EPT VSS 2f
CWEPB EPB VSS 2f
CWENT ENT VSS 2f
CWENB ENB VSS 2f
CWGPT GPT VSS 2f
CWGPB GPB VSS 2f
CWGNT GNT VSS 2f
CWGNB GNB VSS 2f
.ends biquad2

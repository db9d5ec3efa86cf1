* ==============================================================================
* fixtures.spice  --  testbench loads and drivers around the filter
* ==============================================================================
* Ports are driven as a system would drive them: 1 kOhm per signal side,
* 1 ns clock edges through 50 Ohm, 1 Ohm supply, 10 uA bias with a 10 MOhm
* shunt. Loads are the next stage's, built from the kit's devices and the
* project's own switches.

* ------------------------------------------------------------------------------
* ADC sampling load
* ------------------------------------------------------------------------------

* 80 units per side (505 fF, as one cap_cmim of equal area and perimeter),
* sampled in the middle of the output phase and reset to VDD/2 in the other.
.subckt adcload INP INN P1D P1DB P2D P2DB VMID VDD VSS
XSP INP SP   P2D P2DB VDD VSS tgate
XRP SP  VMID P1D P1DB VDD VSS tgate
XCP SP  VSS  cap_cmim w=18.3u l=18.3u
XSN INN SN   P2D P2DB VDD VSS tgate
XRN SN  VMID P1D P1DB VDD VSS tgate
XCN SN  VSS  cap_cmim w=18.3u l=18.3u
.ends adcload

* ------------------------------------------------------------------------------
* ADC sampling phases
* ------------------------------------------------------------------------------

* Ideal phases locked to the bench clock, whose edges start at 10 ns (rising)
* and 10 ns + T/2 (falling). The ADC connects 10 ns after the falling edge,
* when the filter's P1 switches have opened at every corner. It opens 60 ns
* after that edge, late enough for the output to settle from the pull of the
* reset load and early enough for it to recover from the ADC's own kick
* before biquad 2's P2D ends the sampling of C and E. The reset to VDD/2 runs
* from 9 ns after the rising edge to 8 ns after the falling one.
.subckt adcphases P1D P1DB P2D P2DB VSS period=166.6667n
VP1D  P1D  VSS pulse(0 {vdd} 19n 1n 1n {period/2-2n} {period})
VP1DB P1DB VSS pulse({vdd} 0 19n 1n 1n {period/2-2n} {period})
VP2D  P2D  VSS pulse(0 {vdd} {20n+period/2} 1n 1n 49n {period})
VP2DB P2DB VSS pulse({vdd} 0 {20n+period/2} 1n 1n 49n {period})
.ends adcphases

* ------------------------------------------------------------------------------
* Next-stage input load
* ------------------------------------------------------------------------------

* The input capacitor of a following biquad (25 units, 158 fF per side),
* charged from the output in the output phase, with the pair shorted together
* in the other. Its far plate sits on VCMI, where the next summing node would be.
.subckt stageload INP INN P1D P1DB P2D P2DB VCMI VDD VSS
XSP INP BP   P2D P2DB VDD VSS tgate
XCP VCMI BP  cap_cmim w=10.21u l=10.21u
XSN INN BN   P2D P2DB VDD VSS tgate
XCN VCMI BN  cap_cmim w=10.21u l=10.21u
XSH BP  BN   P1D P1DB VDD VSS tgate
.ends stageload

* ------------------------------------------------------------------------------
* One biquad with its phases held, for the loop bench
* ------------------------------------------------------------------------------

* The whole biquad of the filter (switches, reset held off, kit capacitor
* array, its own bias cell, its real next-stage load) with P1 held high
* (ph1=1) or P2 held high (ph1=0). Both biquads take bias sets 1 and 2, which
* are copies of sets 3 and 4. Each OTA has its loop break, and the bench sets
* the injection of one of them.
.subckt loopbiquad VDD VSS biquad=1 ph1=1
IBIAS VDD  IBIAS 10u
RBIAS VDD  IBIAS 10meg
VMID  VMID VSS   {vdd/2}
XBIAS IBIAS VDD VSS
+ VBP1 VBPC1 VBNC1 VBN1 VBP2 VBPC2 VBNC2 VBN2
+ VBP3 VBPC3 VBNC3 VBN3 VBP4 VBPC4 VBNC4 VBN4 VCMO VCMI
+ bias

* held phases and reset
VP1   P1   VSS {ph1*vdd}
VP1B  P1B  VSS {(1-ph1)*vdd}
VP1D  P1D  VSS {ph1*vdd}
VP1DB P1DB VSS {(1-ph1)*vdd}
VP2   P2   VSS {(1-ph1)*vdd}
VP2B  P2B  VSS {ph1*vdd}
VP2D  P2D  VSS {(1-ph1)*vdd}
VP2DB P2DB VSS {ph1*vdd}
VRST  RST  VSS 0
VRSTB RSTB VSS {vdd}

* quiet input, 1 kOhm a side
RINP  VMID INP 1k
RINN  VMID INN 1k

XCORE INP INN OUTP OUTN X1P X1N X2P X2N V2P V2N I1P I1N I2P I2N VDD VSS
+ VBP1 VBPC1 VBNC1 VBN1 VBP2 VBPC2 VBNC2 VBN2 VCMO VCMI
+ P1 P1B P2 P2B P1D P1DB P2D P2DB RST RSTB
+ APT APB ANT ANB CPT CPB CNT CNB EPT EPB ENT ENB GPT GPB GNT GNB
+ biquad_core

.if (biquad == 1)
XCAPS APT APB ANT ANB X2P V2N X2N V2P CPT CPB CNT CNB
+ X1P OUTN X1N OUTP EPT EPB ENT ENB GPT GPB GNT GNB
+ caps_b1
XLOAD OUTP OUTN P1D P1DB P2D P2DB VCMI VDD VSS stageload
.else
XCAPS APT APB ANT ANB X2P V2N X2N V2P CPT CPB CNT CNB
+ X1P OUTN X1N OUTP EPT EPB ENT ENB GPT GPB GNT GNB
+ caps_b2
XLOAD OUTP OUTN P1D P1DB P2D P2DB VMID VDD VSS adcload
.endif

XBRK1 X1P X1N I1P I1N OUTP OUTN XCORE.XOTA1.CMFB VCMI VBN1 VCMO VSS loopbreak
XBRK2 X2P X2N I2P I2N V2P V2N XCORE.XOTA2.CMFB VCMI VBN2 VCMO VSS loopbreak
.ends loopbiquad

* ------------------------------------------------------------------------------
* Loop break at one OTA
* ------------------------------------------------------------------------------

* Voltage and current injection between the summing nodes (SP, SN) and the
* OTA inputs (BP, BN), all zero until the bench sets an AC magnitude. The
* summing nodes and the CMFB node have no DC path with the switches held, so
* ideal fixtures set the operating point through inductors that are open at
* every analysed frequency.
.subckt loopbreak SP SN BP BN OUTP OUTN CMFB VCMI VBN VCMO VSS
Vinjp BP   SP   dc 0 ac 0
Vinjn BN   SN   dc 0 ac 0
Iinjp VSS  BP   dc 0 ac 0
Iinjn VSS  BN   dc 0 ac 0
Bdp   dcp  VSS  v = v(VCMI) - 0.5*(v(OUTP)-v(OUTN))
Bdn   dcn  VSS  v = v(VCMI) + 0.5*(v(OUTP)-v(OUTN))
Ldp   dcp  SP   1e9
Ldn   dcn  SN   1e9
Bcm   dccm VSS  v = max(0, min({vdd}, v(VBN) + 20*((v(OUTP)+v(OUTN))/2 - v(VCMO))))
Lcm   dccm CMFB 1e9

* common-mode drive of the CMFB node, then of the outputs
Vcmt  cmt  VSS  dc 0 ac 0
Ccmt  cmt  CMFB 1e-18
Vcmo  cmo  VSS  dc 0 ac 0
Ccop  cmo  OUTP 1e-18
Ccon  cmo  OUTN 1e-18
.ends loopbreak

* ------------------------------------------------------------------------------
* One OTA in its feedback network (noise bench)
* ------------------------------------------------------------------------------
* csum: capacitance from each summing node to AC ground besides the feedback cap
* cfb: integrating capacitor, cload: output load, ph1: 1 in P1, 0 in P2
.subckt loopcase vdd vss vbp vbpc vbnc vbn vcmo vcmi
+ csum=1p cfb=1p cload=1p ph1=1 cwire_sum=20f cwire_out=50f

* phases and reset
Vp1   p1   vss  {ph1*vdd}
Vp1b  p1b  vss  {(1-ph1)*vdd}
Vp2   p2   vss  {(1-ph1)*vdd}
Vp2b  p2b  vss  {ph1*vdd}
Vrst  rst  vss  0
Vrstb rstb vss  {vdd}

Xota  bp bn outp outn vdd vss vbp vbpc vbnc vbn vcmo p1 p1b p2 p2b rst rstb ota

* network
Cfbp  outp an   {cfb}
Cfbn  outn ap   {cfb}
Csp   ap   vss  {csum + cwire_sum}
Csn   an   vss  {csum + cwire_sum}
Clp   outp vss  {cload + cwire_out}
Cln   outn vss  {cload + cwire_out}

* differential break at the OTA inputs (voltage and current injection)
Vinjp bp   ap   dc 0 ac 0
Vinjn bn   an   dc 0 ac 0
Iinjp vss  bp   dc 0 ac 0
Iinjn vss  bn   dc 0 ac 0

* The summing nodes and the CMFB node have no DC path in a switched-capacitor
* circuit, so ideal fixtures set the operating point through large inductors
* that are open at every analysed frequency.
Bdp   dcp  vss  v = v(vcmi) - 0.5*(v(outp)-v(outn))
Bdn   dcn  vss  v = v(vcmi) + 0.5*(v(outp)-v(outn))
Ldp   dcp  ap   1e9
Ldn   dcn  an   1e9
Bcm   dccm vss  v = max(0, min({vdd}, v(vbn) + 20*((v(outp)+v(outn))/2 - v(vcmo))))
Lcm   dccm xota.cmfb 1e9

* common-mode break: force the CMFB node, then the outputs
Vcmt  cmt  vss  dc 0 ac 0
Ccmt  cmt  xota.cmfb 1e-18
Vcmo  cmo  vss  dc 0 ac 0
Ccop  cmo  outp 1e-18
Ccon  cmo  outn 1e-18
.ends

* ------------------------------------------------------------------------------
* One biquad with its phases held, for the booster loop bench
* ------------------------------------------------------------------------------

* The loopbiquad network with both OTAs as ota_break. The differential and
* common-mode breaks stay in place without injection, only to set the
* operating point, so the main loops are closed at every analysed frequency.
* Each booster input is tied back to its folding node through a break of its
* own, and the bench sets the injection of one of them.
.subckt boosterbiquad VDD VSS biquad=1 ph1=1
IBIAS VDD  IBIAS 10u
RBIAS VDD  IBIAS 10meg
VMID  VMID VSS   {vdd/2}
XBIAS IBIAS VDD VSS
+ VBP1 VBPC1 VBNC1 VBN1 VBP2 VBPC2 VBNC2 VBN2
+ VBP3 VBPC3 VBNC3 VBN3 VBP4 VBPC4 VBNC4 VBN4 VCMO VCMI
+ bias

* held phases and reset
VP1   P1   VSS {ph1*vdd}
VP1B  P1B  VSS {(1-ph1)*vdd}
VP1D  P1D  VSS {ph1*vdd}
VP1DB P1DB VSS {(1-ph1)*vdd}
VP2   P2   VSS {(1-ph1)*vdd}
VP2B  P2B  VSS {ph1*vdd}
VP2D  P2D  VSS {(1-ph1)*vdd}
VP2DB P2DB VSS {ph1*vdd}
VRST  RST  VSS 0
VRSTB RSTB VSS {vdd}

* quiet input, 1 kOhm a side
RINP  VMID INP 1k
RINN  VMID INN 1k

XCORE INP INN OUTP OUTN X1P X1N X2P X2N V2P V2N I1P I1N I2P I2N VDD VSS
+ VBP1 VBPC1 VBNC1 VBN1 VBP2 VBPC2 VBNC2 VBN2 VCMO VCMI
+ P1 P1B P2 P2B P1D P1DB P2D P2DB RST RSTB
+ APT APB ANT ANB CPT CPB CNT CNB EPT EPB ENT ENB GPT GPB GNT GNB
+ SENSE1P SENSE1N SENSE2P SENSE2N
+ biquad_core_break

.if (biquad == 1)
XCAPS APT APB ANT ANB X2P V2N X2N V2P CPT CPB CNT CNB
+ X1P OUTN X1N OUTP EPT EPB ENT ENB GPT GPB GNT GNB
+ caps_b1
XLOAD OUTP OUTN P1D P1DB P2D P2DB VCMI VDD VSS stageload
.else
XCAPS APT APB ANT ANB X2P V2N X2N V2P CPT CPB CNT CNB
+ X1P OUTN X1N OUTP EPT EPB ENT ENB GPT GPB GNT GNB
+ caps_b2
XLOAD OUTP OUTN P1D P1DB P2D P2DB VMID VDD VSS adcload
.endif

XBRK1 X1P X1N I1P I1N OUTP OUTN XCORE.XOTA1.CMFB VCMI VBN1 VCMO VSS loopbreak
XBRK2 X2P X2N I2P I2N V2P V2N XCORE.XOTA2.CMFB VCMI VBN2 VCMO VSS loopbreak

* booster breaks: folding node, then booster input
XBST1P XCORE.XOTA1.FP SENSE1P VSS boosterbreak
XBST1N XCORE.XOTA1.FN SENSE1N VSS boosterbreak
XBST2P XCORE.XOTA2.FP SENSE2P VSS boosterbreak
XBST2N XCORE.XOTA2.FN SENSE2N VSS boosterbreak
.ends boosterbiquad

* ------------------------------------------------------------------------------
* Loop break at one booster input
* ------------------------------------------------------------------------------

* Voltage and current injection between the folding node (FOLD) and the
* booster input (SENSE), both zero until the bench sets an AC magnitude.
.subckt boosterbreak FOLD SENSE VSS
Vinj  SENSE FOLD  dc 0 ac 0
Iinj  VSS   SENSE dc 0 ac 0
.ends boosterbreak

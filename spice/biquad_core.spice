* ==============================================================================
* biquad_core.spice  --  OTAs, switches and wiring of one biquad
* ==============================================================================
* Hand-written. Capacitor plates and the integrator nodes are ports so that
* biquad1 and biquad2 attach their own arrays. T is the top plate (OTA side),
* B the bottom plate. The bottom plates of each pair are shorted together in
* their idle phase instead of returned to VCMO, so no signal charge reaches the
* reference.
* OTA1 integrates on P1 into D and drives the biquad output (band-pass),
* OTA2 integrates on P2 into B. Every switched capacitor samples an output
* while that output is held: OUT during P2, V2 during P1.
*
*   D dV1 = -A V2 - E V1 + G VIN     (on P1, A delay-free, E and G sampled on P2)
*   B dV2 =  C V1                    (on P2, C delay-free)

* The OTA inputs (I1, I2) are ports of their own, tied to the summing nodes
* by biquad1 and biquad2, so that the loop bench can break each loop there.

.subckt biquad_core INP INN OUTP OUTN X1P X1N X2P X2N V2P V2N I1P I1N I2P I2N VDD VSS
+ VBP1 VBPC1 VBNC1 VBN1 VBP2 VBPC2 VBNC2 VBN2 VCMO VCMI
+ P1 P1B P2 P2B P1D P1DB P2D P2DB RST RSTB
+ APT APB ANT ANB CPT CPB CNT CNB EPT EPB ENT ENB GPT GPB GNT GNB

* ------------------------------------------------------------------------------
* Integrators
* ------------------------------------------------------------------------------

XOTA1 I1P I1N OUTP OUTN VDD VSS VBP1 VBPC1 VBNC1 VBN1 VCMO P1 P1B P2 P2B RST RSTB ota
XOTA2 I2P I2N V2P V2N VDD VSS VBP2 VBPC2 VBNC2 VBN2 VCMO P2 P2B P1 P1B RST RSTB ota

* start-up reset across the pairs, so both common modes stay where they work
XRD1 X1P  X1N  RST RSTB VDD VSS tgate
XRD2 OUTP OUTN RST RSTB VDD VSS tgate
XRB1 X2P  X2N  RST RSTB VDD VSS tgate
XRB2 V2P  V2N  RST RSTB VDD VSS tgate

* ------------------------------------------------------------------------------
* A: V2 into OTA1, delay-free on P1, crossed (negative)
* ------------------------------------------------------------------------------

XAPT1 APT X1P  P1  P1B  VDD VSS tgate wnmos=3u lnmos=0.13u wpmos=1u lpmos=0.13u
XAPT2 APT VCMI P2  P2B  VDD VSS tgate wnmos=3u lnmos=0.13u wpmos=1u lpmos=0.13u
XAPB1 APB V2N  P1D P1DB VDD VSS tgate
XANT1 ANT X1N  P1  P1B  VDD VSS tgate wnmos=3u lnmos=0.13u wpmos=1u lpmos=0.13u
XANT2 ANT VCMI P2  P2B  VDD VSS tgate wnmos=3u lnmos=0.13u wpmos=1u lpmos=0.13u
XANB1 ANB V2P  P1D P1DB VDD VSS tgate
XAB   APB ANB  P2D P2DB VDD VSS tgate

* ------------------------------------------------------------------------------
* E: damping, OUT sampled on P2 into OTA1 on P1 (negative)
* ------------------------------------------------------------------------------

XEPT1 EPT VCMI P2  P2B  VDD VSS tgate wnmos=3u lnmos=0.13u wpmos=1u lpmos=0.13u
XEPT2 EPT X1P  P1  P1B  VDD VSS tgate wnmos=3u lnmos=0.13u wpmos=1u lpmos=0.13u
XEPB1 EPB OUTP P2D P2DB VDD VSS tgate
XENT1 ENT VCMI P2  P2B  VDD VSS tgate wnmos=3u lnmos=0.13u wpmos=1u lpmos=0.13u
XENT2 ENT X1N  P1  P1B  VDD VSS tgate wnmos=3u lnmos=0.13u wpmos=1u lpmos=0.13u
XENB1 ENB OUTN P2D P2DB VDD VSS tgate
XEB   EPB ENB  P1D P1DB VDD VSS tgate

* ------------------------------------------------------------------------------
* G: input, sampled on P2 into OTA1 on P1, crossed (positive)
* ------------------------------------------------------------------------------

XGPT1 GPT VCMI P2  P2B  VDD VSS tgate wnmos=3u lnmos=0.13u wpmos=1u lpmos=0.13u
XGPT2 GPT X1P  P1  P1B  VDD VSS tgate wnmos=3u lnmos=0.13u wpmos=1u lpmos=0.13u
XGPB1 GPB INN  P2D P2DB VDD VSS tgate
XGNT1 GNT VCMI P2  P2B  VDD VSS tgate wnmos=3u lnmos=0.13u wpmos=1u lpmos=0.13u
XGNT2 GNT X1N  P1  P1B  VDD VSS tgate wnmos=3u lnmos=0.13u wpmos=1u lpmos=0.13u
XGNB1 GNB INP  P2D P2DB VDD VSS tgate
XGB   GPB GNB  P1D P1DB VDD VSS tgate

* ------------------------------------------------------------------------------
* C: OUT into OTA2, delay-free on P2 (positive)
* ------------------------------------------------------------------------------

XCPT1 CPT X2P  P2  P2B  VDD VSS tgate wnmos=3u lnmos=0.13u wpmos=1u lpmos=0.13u
XCPT2 CPT VCMI P1  P1B  VDD VSS tgate wnmos=3u lnmos=0.13u wpmos=1u lpmos=0.13u
XCPB1 CPB OUTP P2D P2DB VDD VSS tgate
XCNT1 CNT X2N  P2  P2B  VDD VSS tgate wnmos=3u lnmos=0.13u wpmos=1u lpmos=0.13u
XCNT2 CNT VCMI P1  P1B  VDD VSS tgate wnmos=3u lnmos=0.13u wpmos=1u lpmos=0.13u
XCNB1 CNB OUTN P2D P2DB VDD VSS tgate
XCB   CPB CNB  P1D P1DB VDD VSS tgate

.ends biquad_core

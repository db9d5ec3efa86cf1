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
* sampled in the output phase and reset to VDD/2 in the other.
.subckt adcload INP INN P1D P1DB P2D P2DB VMID VDD VSS
XSP INP SP   P2D P2DB VDD VSS tgate
XRP SP  VMID P1D P1DB VDD VSS tgate
XCP SP  VSS  cap_cmim w=18.3u l=18.3u
XSN INN SN   P2D P2DB VDD VSS tgate
XRN SN  VMID P1D P1DB VDD VSS tgate
XCN SN  VSS  cap_cmim w=18.3u l=18.3u
.ends adcload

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
* One OTA in its feedback network (loop and noise benches)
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

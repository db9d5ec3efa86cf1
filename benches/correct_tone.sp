* Breqo correction run: one biquad, one tone
* ==============================================================================
* correct_tone.sp  --  template of one transient of the capacitor search
* ==============================================================================
* scripts/correct.tcl fills the @...@ fields. The tone runs from a set
* initial state at t = 0, and the fit takes the samples from period 12 on
* with the biquad's own decaying pole term.

@HEADER@
@CELLS@
.include @ROOT@/spice/biquad_core.spice
.include @ROOT@/spice/@BIQUAD@.spice
.include @CAPS@
.include @ROOT@/benches/fixtures.spice

.param period=166.6667n amp=@AMP@ fin=@FREQ@

* ------------------------------------------------------------------------------
* Supply, bias and phases
* ------------------------------------------------------------------------------

VSUP  SUP   0     {vdd}
RSUP  SUP   VDD   1
VGND  VSS   0     0
IBIAS SUP   IBIAS 10u
RBIAS SUP   IBIAS 10meg
VMID  VMID  0     {vdd/2}

XBIAS IBIAS VDD VSS
+ VBP1 VBPC1 VBNC1 VBN1 VBP2 VBPC2 VBNC2 VBN2
+ VBP3 VBPC3 VBNC3 VBN3 VBP4 VBPC4 VBNC4 VBN4 VCMO VCMI
+ bias

* Phases timed like clkgen at tt (3.1 ns gap, 1.7 ns lag, 0.8 ns edges) and
* the reset held off. The search runs thousands of periods, and clkgen's own
* fast inner edges would triple each transient; the ring-down and response
* benches drive the biquads from clkgen itself.
.param t1={10n+6.3n} t2={10n+6.3n+period/2} width={period/2-5.6n}
VP1   P1    0     pulse(0 {vdd} {t1} 0.8n 0.8n {width} {period})
VP1B  P1B   0     pulse({vdd} 0 {t1} 0.8n 0.8n {width} {period})
VP1D  P1D   0     pulse(0 {vdd} {t1+1.7n} 0.8n 0.8n {width} {period})
VP1DB P1DB  0     pulse({vdd} 0 {t1+1.7n} 0.8n 0.8n {width} {period})
VP2   P2    0     pulse(0 {vdd} {t2} 0.8n 0.8n {width} {period})
VP2B  P2B   0     pulse({vdd} 0 {t2} 0.8n 0.8n {width} {period})
VP2D  P2D   0     pulse(0 {vdd} {t2+1.7n} 0.8n 0.8n {width} {period})
VP2DB P2DB  0     pulse({vdd} 0 {t2+1.7n} 0.8n 0.8n {width} {period})
VRST  RST   0     0
VRSTB RSTB  0     {vdd}

* ------------------------------------------------------------------------------
* Tone source, biquad and its load
* ------------------------------------------------------------------------------

VIP   SIP   0     sin(0.6 {amp/2} {fin})
VIN   SIN   0     sin(0.6 {-amp/2} {fin})
RIP   SIP   IP    1k
RIN   SIN   IN    1k
XBQ   IP IN OUTP OUTN VDD VSS
+ @BIAS@ VCMO VCMI
+ P1 P1B P2 P2B P1D P1DB P2D P2DB RST RSTB
+ @BIQUAD@
@LOAD@

* The switched-capacitor nodes float at DC, so the start is set here.
.ic v(VCMO)={vdd/2} v(VCMI)={vdd/4} v(OUTP)={vdd/2} v(OUTN)={vdd/2}
+   v(XBQ.V2P)={vdd/2} v(XBQ.V2N)={vdd/2}
+   v(XBQ.X1P)={vdd/4} v(XBQ.X1N)={vdd/4} v(XBQ.X2P)={vdd/4} v(XBQ.X2N)={vdd/4}
+   v(XBQ.XCORE.XOTA1.CMFB)=0.256 v(XBQ.XCORE.XOTA2.CMFB)=0.256

.option method=trap reltol=@RELTOL@ klu
.save v(OUTP) v(OUTN)
.control
tran 10n @STOP@
wrdata tone.txt v(OUTP)-v(OUTN)
echo breqo_done = 1
.endc
.end

* ==============================================================================
* breqo.spice  --  the whole channel-select filter
* ==============================================================================
* Hand-written. One clock generator drives both biquads. breqo_core is the
* analog part, reset from RST_INT; breqo adds the start-up sequencer.

.subckt breqo VDD VSS INP INN OUTP OUTN CLK IBIAS RST_N READY
XSEQ  CLK RST_N RST_INT READY VDD VSS sequencer
XCORE VDD VSS INP INN OUTP OUTN CLK IBIAS RST_INT breqo_core
.ends breqo

.subckt breqo_core VDD VSS INP INN OUTP OUTN CLK IBIAS RST_INT

* ------------------------------------------------------------------------------
* Bias and references
* ------------------------------------------------------------------------------

XBIAS IBIAS VDD VSS
+ VBP1 VBPC1 VBNC1 VBN1 VBP2 VBPC2 VBNC2 VBN2
+ VBP3 VBPC3 VBNC3 VBN3 VBP4 VBPC4 VBNC4 VBN4 VCMO VCMI
+ bias

* ------------------------------------------------------------------------------
* Clock phases
* ------------------------------------------------------------------------------

XCLK  CLK RST_INT VDD VSS
+ P1 P1B P2 P2B P1D P1DB P2D P2DB RST RSTB
+ clkgen

* ------------------------------------------------------------------------------
* Biquads
* ------------------------------------------------------------------------------

XBQ1 INP INN MIDP MIDN VDD VSS
+ VBP1 VBPC1 VBNC1 VBN1 VBP2 VBPC2 VBNC2 VBN2 VCMO VCMI
+ P1 P1B P2 P2B P1D P1DB P2D P2DB RST RSTB
+ biquad1
XBQ2 MIDP MIDN OUTP OUTN VDD VSS
+ VBP3 VBPC3 VBNC3 VBN3 VBP4 VBPC4 VBNC4 VBN4 VCMO VCMI
+ P1 P1B P2 P2B P1D P1DB P2D P2DB RST RSTB
+ biquad2

* 20 fF estimated for the wire between the biquads
CWMIDP MIDP VSS 20f
CWMIDN MIDN VSS 20f
.ends breqo_core

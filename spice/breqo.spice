* ==============================================================================
* breqo.spice  --  the whole channel-select filter
* ==============================================================================
* Hand-written. Each biquad has its own clock generator, so the phases of one
* biquad never carry the other's switch load. breqo_core is the analog part,
* reset from RST_INT; breqo adds the start-up sequencer.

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

XCLK1 CLK RST_INT VDD VSS
+ AP1 AP1B AP2 AP2B AP1D AP1DB AP2D AP2DB ARST ARSTB
+ clkgen
XCLK2 CLK RST_INT VDD VSS
+ BP1 BP1B BP2 BP2B BP1D BP1DB BP2D BP2DB BRST BRSTB
+ clkgen

* ------------------------------------------------------------------------------
* Biquads
* ------------------------------------------------------------------------------

XBQ1 INP INN MIDP MIDN VDD VSS
+ VBP1 VBPC1 VBNC1 VBN1 VBP2 VBPC2 VBNC2 VBN2 VCMO VCMI
+ AP1 AP1B AP2 AP2B AP1D AP1DB AP2D AP2DB ARST ARSTB
+ biquad1
XBQ2 MIDP MIDN OUTP OUTN VDD VSS
+ VBP3 VBPC3 VBNC3 VBN3 VBP4 VBPC4 VBNC4 VBN4 VCMO VCMI
+ BP1 BP1B BP2 BP2B BP1D BP1DB BP2D BP2DB BRST BRSTB
+ biquad2

* 20 fF estimated for the wire between the biquads
CWMIDP MIDP VSS 20f
CWMIDN MIDN VSS 20f
.ends breqo_core

* Breqo ring-down of each biquad alone
* ==============================================================================
* ringdown.sp  --  pole frequency and Q of each biquad from its free decay
* ==============================================================================
* 27 clock periods: reset to period 5, a 50 mV differential input pulse of
* 7 periods from period 6, free decay from period 15 on. The outputs are
* written for the post-processing fit, one sample a period at the ADC instant.
* One clock generator drives both biquads, as in the filter.

.include spice/biquad_core.spice
.include spice/biquad1.spice
.include spice/biquad2.spice
.include benches/fixtures.spice

.param period=166.6667n

* ------------------------------------------------------------------------------
* Supply, bias and clock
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

VCLK  CLKS  0     pulse(0 {vdd} 10n 1n 1n {period/2-1n} {period})
RCLK  CLKS  CLK   50
VRST  RSTIN 0     pwl(0 {vdd} {5*period} {vdd} {5*period+1n} 0)

XCLK  CLK RSTIN VDD VSS P1 P1B P2 P2B P1D P1DB P2D P2DB RST RSTB clkgen

* ------------------------------------------------------------------------------
* Biquad 1 into the next stage's input
* ------------------------------------------------------------------------------

VIP1  SIP1  0     pulse(0.6 0.625 {6*period+60n} 1n 1n {7*period} 1)
VIN1  SIN1  0     pulse(0.6 0.575 {6*period+60n} 1n 1n {7*period} 1)
RIP1  SIP1  IP1   1k
RIN1  SIN1  IN1   1k
XBQ1  IP1 IN1 O1P O1N VDD VSS
+ VBP1 VBPC1 VBNC1 VBN1 VBP2 VBPC2 VBNC2 VBN2 VCMO VCMI
+ P1 P1B P2 P2B P1D P1DB P2D P2DB RST RSTB
+ biquad1
XLD1  O1P O1N P1D P1DB P2D P2DB VCMI VDD VSS stageload

* ------------------------------------------------------------------------------
* Biquad 2 into the ADC
* ------------------------------------------------------------------------------

VIP2  SIP2  0     pulse(0.6 0.625 {6*period+60n} 1n 1n {7*period} 1)
VIN2  SIN2  0     pulse(0.6 0.575 {6*period+60n} 1n 1n {7*period} 1)
RIP2  SIP2  IP2   1k
RIN2  SIN2  IN2   1k
XBQ2  IP2 IN2 O2P O2N VDD VSS
+ VBP3 VBPC3 VBNC3 VBN3 VBP4 VBPC4 VBNC4 VBN4 VCMO VCMI
+ P1 P1B P2 P2B P1D P1DB P2D P2DB RST RSTB
+ biquad2
XADCP AP1D AP1DB AP2D AP2DB VSS adcphases period={period}
XLD2  O2P O2N AP1D AP1DB AP2D AP2DB VMID VDD VSS adcload

* The switched-capacitor nodes float at DC, so the start is set here. Biquad
* 1 is left to its reset, because its inner net names differ between the
* schematic and the extracted layout.
.ic v(VCMO)={vdd/2} v(VCMI)={vdd/4} v(O1P)={vdd/2} v(O1N)={vdd/2}
+   v(O2P)={vdd/2} v(O2N)={vdd/2} v(XBQ2.V2P)={vdd/2} v(XBQ2.V2N)={vdd/2}
+   v(XBQ2.X1P)={vdd/4} v(XBQ2.X1N)={vdd/4} v(XBQ2.X2P)={vdd/4} v(XBQ2.X2N)={vdd/4}
+   v(XBQ2.XCORE.XOTA1.CMFB)=0.256 v(XBQ2.XCORE.XOTA2.CMFB)=0.256

.save v(O1P) v(O1N) v(O2P) v(O2N)
.control
* trtol 20 cuts the Newton iterations by two fifths and moved f0 and Q by
* under 0.03 kHz and 0.007 at tt (runs/bench_lengths). reltol stays at its
* default, because with reltol 2e-3 one mismatch sample stopped with timestep
* too small at a clock edge.
option trtol=20
* Without the 5 ns step limit ngspice stops at fast_hot with timestep too
* small at a rising clock edge (runs/fast_hot).
tran 10n 4.5u 0 5n
wrdata ringdown.txt v(O1P)-v(O1N) v(O2P)-v(O2N)
.endc
.end

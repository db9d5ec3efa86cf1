* Breqo ring-down of biquad 1 alone
* ==============================================================================
* ringdown_b1.sp  --  pole frequency and Q of biquad 1 from its free decay
* ==============================================================================
* The biquad 1 half of ringdown.sp, with the same timing, source, clock
* generator and next-stage load, so that the drawn biquad 1 is judged alone.

.include spice/biquad_core.spice
.include spice/biquad1.spice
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

XBIAS IBIAS VDD VSS
+ VBP1 VBPC1 VBNC1 VBN1 VBP2 VBPC2 VBNC2 VBN2
+ VBP3 VBPC3 VBNC3 VBN3 VBP4 VBPC4 VBNC4 VBN4 VCMO VCMI
+ bias

VCLK  CLKS  0     pulse(0 {vdd} 10n 1n 1n {period/2-1n} {period})
RCLK  CLKS  CLK   50
VRST  RSTIN 0     pwl(0 {vdd} {5*period} {vdd} {5*period+1n} 0)

XCLK1 CLK RSTIN VDD VSS AP1 AP1B AP2 AP2B AP1D AP1DB AP2D AP2DB ARST ARSTB clkgen

* ------------------------------------------------------------------------------
* Biquad 1 into the next stage's input
* ------------------------------------------------------------------------------

VIP1  SIP1  0     pulse(0.6 0.625 {6*period+60n} 1n 1n {7*period} 1)
VIN1  SIN1  0     pulse(0.6 0.575 {6*period+60n} 1n 1n {7*period} 1)
RIP1  SIP1  IP1   1k
RIN1  SIN1  IN1   1k
XBQ1  IP1 IN1 O1P O1N VDD VSS
+ VBP1 VBPC1 VBNC1 VBN1 VBP2 VBPC2 VBNC2 VBN2 VCMO VCMI
+ AP1 AP1B AP2 AP2B AP1D AP1DB AP2D AP2DB ARST ARSTB
+ biquad1
XLD1  O1P O1N AP1D AP1DB AP2D AP2DB VCMI VDD VSS stageload

* The switched-capacitor nodes float at DC, so the start is set here. Biquad
* 1 is left to its reset, because its inner net names differ between the
* schematic and the extracted layout.
.ic v(VCMO)={vdd/2} v(VCMI)={vdd/4} v(O1P)={vdd/2} v(O1N)={vdd/2}

.save v(O1P) v(O1N)
.control
* trtol 20 cuts the Newton iterations by two fifths and moved f0 and Q by
* under 0.03 kHz and 0.007 at tt (runs/bench_lengths). reltol stays at its
* default, because with reltol 2e-3 one mismatch sample stopped with timestep
* too small at a clock edge.
option trtol=20
* Biquad 1 alone, with trtol 20 and a 5 ns step limit, rang from point to
* point under the trapezoidal rule by about 1e-4 V at the sample instants at
* slow_cold and fast_hot, above the fit's residual guard. A 2 ns step limit
* holds the ringing down and costs fewer points than the default trtol
* (runs/bench_lengths). A step limit is needed at fast_hot in any case, where
* ngspice stops with timestep too small at a rising clock edge without one
* (runs/fast_hot).
tran 10n 4.5u 0 2n
wrdata ringdown.txt v(O1P)-v(O1N)
.endc
.end

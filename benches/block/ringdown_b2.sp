* Breqo ring-down of biquad 2 alone
* ==============================================================================
* ringdown_b2.sp  --  pole frequency and Q of biquad 2 from its free decay
* ==============================================================================
* The biquad 2 half of ringdown.sp, with its own bias branches, clock
* generator and ADC load, so that biquad 2 can be run at a corner by itself.

.include spice/biquad_core.spice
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

* The switched-capacitor nodes float at DC, so the start is set here.
.ic v(VCMO)={vdd/2} v(VCMI)={vdd/4} v(O2P)={vdd/2} v(O2N)={vdd/2}
+   v(XBQ2.V2P)={vdd/2} v(XBQ2.V2N)={vdd/2} v(XBQ2.X1P)={vdd/4} v(XBQ2.X1N)={vdd/4}
+   v(XBQ2.X2P)={vdd/4} v(XBQ2.X2N)={vdd/4} v(XBQ2.XCORE.XOTA1.CMFB)=0.256 v(XBQ2.XCORE.XOTA2.CMFB)=0.256

.save v(O2P) v(O2N)
.control
* 27 clock periods with the 5 ns step limit of ringdown.sp, which keeps
* ngspice from stopping at a rising clock edge at fast_hot.
let tend = 27*166.6667n
tran 10n $&tend 0 5n
wrdata ringdown.txt v(O2P)-v(O2N)
.endc
.end

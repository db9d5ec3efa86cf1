* Breqo settling error of each OTA in its biquad
* ==============================================================================
* settle.sp  --  output short of its final value at the end of the transfer
* ==============================================================================
* A 0.4 V differential input step from period 3. The clock holds P1 of
* period 4 and the P2 that follows for one more period each, so the outputs
* settle fully, and the settling error is the share of the step that is still
* missing when the phase ends in a normal period. Both biquads drive the
* next-stage load, because the ADC's ideal phases would not follow the held
* clock.

.include spice/biquad_core.spice
.include spice/biquad1.spice
.include spice/biquad2.spice
.include benches/fixtures.spice

.param period=166.6667n

VSUP  SUP   0     {vdd}
RSUP  SUP   VDD   1
VGND  VSS   0     0
IBIAS SUP   IBIAS 10u
RBIAS SUP   IBIAS 10meg

XBIAS IBIAS VDD VSS
+ VBP1 VBPC1 VBNC1 VBN1 VBP2 VBPC2 VBNC2 VBN2
+ VBP3 VBPC3 VBNC3 VBN3 VBP4 VBPC4 VBNC4 VBN4 VCMO VCMI
+ bias

* normal periods 0 to 3, P1 of period 4 held to 5.5 T, P2 held to 7 T
VCLK  CLKS  0     pwl(0 0 10n 0 11n {vdd}
+ {10n+0.5*period} {vdd} {11n+0.5*period} 0 {10n+1*period} 0 {11n+1*period} {vdd}
+ {10n+1.5*period} {vdd} {11n+1.5*period} 0 {10n+2*period} 0 {11n+2*period} {vdd}
+ {10n+2.5*period} {vdd} {11n+2.5*period} 0 {10n+3*period} 0 {11n+3*period} {vdd}
+ {10n+3.5*period} {vdd} {11n+3.5*period} 0 {10n+4*period} 0 {11n+4*period} {vdd}
+ {10n+5.5*period} {vdd} {11n+5.5*period} 0 {10n+7*period} 0 {11n+7*period} {vdd}
+ {10n+7.5*period} {vdd} {11n+7.5*period} 0 {10n+8*period} 0 {11n+8*period} {vdd})
RCLK  CLKS  CLK   50
VRST  RSTIN 0     pwl(0 {vdd} {2*period} {vdd} {2*period+1n} 0)

XCLK  CLK RSTIN VDD VSS P1 P1B P2 P2B P1D P1DB P2D P2DB RST RSTB clkgen

VIP   SIP   0     pwl(0 0.6 {3*period+60n} 0.6 {3*period+61n} 0.8)
VIN   SIN   0     pwl(0 0.6 {3*period+60n} 0.6 {3*period+61n} 0.4)
RIP1  SIP   IP1   1k
RIN1  SIN   IN1   1k
RIP2  SIP   IP2   1k
RIN2  SIN   IN2   1k

XBQ1  IP1 IN1 O1P O1N VDD VSS
+ VBP1 VBPC1 VBNC1 VBN1 VBP2 VBPC2 VBNC2 VBN2 VCMO VCMI
+ P1 P1B P2 P2B P1D P1DB P2D P2DB RST RSTB
+ biquad1
XLD1  O1P O1N P1D P1DB P2D P2DB VCMI VDD VSS stageload

XBQ2  IP2 IN2 O2P O2N VDD VSS
+ VBP3 VBPC3 VBNC3 VBN3 VBP4 VBPC4 VBNC4 VBN4 VCMO VCMI
+ P1 P1B P2 P2B P1D P1DB P2D P2DB RST RSTB
+ biquad2
XLD2  O2P O2N P1D P1DB P2D P2DB VCMI VDD VSS stageload

.ic v(VCMO)={vdd/2} v(VCMI)={vdd/4} v(O1P)={vdd/2} v(O1N)={vdd/2}
+   v(O2P)={vdd/2} v(O2N)={vdd/2} v(XBQ2.V2P)={vdd/2} v(XBQ2.V2N)={vdd/2}
+   v(XBQ2.X1P)={vdd/4} v(XBQ2.X1N)={vdd/4} v(XBQ2.X2P)={vdd/4} v(XBQ2.X2N)={vdd/4}
+   v(XBQ2.XCORE.XOTA1.CMFB)=0.256 v(XBQ2.XCORE.XOTA2.CMFB)=0.256

.save v(O1P) v(O1N) v(O2P) v(O2N) v(XBQ1.V2P) v(XBQ1.V2N) v(XBQ2.V2P) v(XBQ2.V2N) v(P1) v(P2)
.control
* The error is some ten microvolts of an 80 mV step, so reltol is ten times
* tighter than in the other benches. At 1e-5 the operating point fails.
option reltol=1e-4
tran 0.1n 1.4267u 0 1n
let o1 = v(O1P) - v(O1N)
let o2 = v(O2P) - v(O2N)
let w1 = v(XBQ1.V2P) - v(XBQ1.V2N)
let w2 = v(XBQ2.V2P) - v(XBQ2.V2N)

* phase ends of a normal period, against the clock edge that ends them
meas tran p1_end when v(P1)=0.6 fall=4
meas tran p2_end when v(P2)=0.6 fall=5
let p1_delay = p1_end - (10n + 3.5*166.6667n)
let p2_delay = p2_end - (10n + 4*166.6667n)
echo "p1_delay_ns = $&p1_delay"
echo "p2_delay_ns = $&p2_delay"
let t_p1_start = 10n + 4*166.6667n - 2n
let t_p1_end = 10n + 4.5*166.6667n + p1_delay
let t_p1_held = 10n + 5.5*166.6667n - 1n
let t_p2_start = 10n + 5.5*166.6667n - 2n
let t_p2_end = 10n + 6*166.6667n + p2_delay
let t_p2_held = 10n + 7*166.6667n - 1n
echo "t_p1_end_ns = $&t_p1_end"
echo "t_p2_end_ns = $&t_p2_end"
meas tran o1_start find o1 at=$&t_p1_start
meas tran o1_end   find o1 at=$&t_p1_end
meas tran o1_held  find o1 at=$&t_p1_held
meas tran o2_start find o2 at=$&t_p1_start
meas tran o2_end   find o2 at=$&t_p1_end
meas tran o2_held  find o2 at=$&t_p1_held
meas tran w1_start find w1 at=$&t_p2_start
meas tran w1_end   find w1 at=$&t_p2_end
meas tran w1_held  find w1 at=$&t_p2_held
meas tran w2_start find w2 at=$&t_p2_start
meas tran w2_end   find w2 at=$&t_p2_end
meas tran w2_held  find w2 at=$&t_p2_held
echo "breqo_done = 1"
.endc
.end

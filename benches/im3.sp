* Breqo two-tone intermodulation of the whole filter
* ==============================================================================
* im3.sp  --  IM3 for tones at 380 and 420 kHz
* ==============================================================================
* 32 mV peak differential per tone, fixed so that the weaker tone reaches
* 0.4 Vpp at the output at the lowest-gain corner. 600 clock periods; the fit
* window is the last 300 (a 20 kHz grid).

.include spice/biquad_core.spice
.include spice/biquad1.spice
.include spice/biquad2.spice
.include spice/breqo.spice
.include benches/fixtures.spice

.param period=166.6667n amp=16m

* ------------------------------------------------------------------------------
* Supply, bias, clock and reset
* ------------------------------------------------------------------------------

VSUP  SUP   0     {vdd}
RSUP  SUP   VDD   1
VGND  VSS   0     0
IBIAS SUP   IBIAS 10u
RBIAS SUP   IBIAS 10meg
VMID  VMID  0     {vdd/2}

VCLK  CLKS  0     pulse(0 {vdd} 10n 1n 1n {period/2-1n} {period})
RCLK  CLKS  CLK   50
* RST_INT as the sequencer gives it: high until 16 periods after RST_N,
* which rises at period 2. The sequencer itself runs in the start-up bench.
VRST  RSTS  0     pwl(0 {vdd} {18*period+12n} {vdd} {18*period+13n} 0)
RRST  RSTS  RST_INT 50

* ------------------------------------------------------------------------------
* Two tones, 1 kOhm a side
* ------------------------------------------------------------------------------

VP380 SP1 0    sin(0.6 {amp} 380k)
VP420 SP2 SP1  sin(0 {amp} 420k)
VN380 SN1 0    sin(0.6 {-amp} 380k)
VN420 SN2 SN1  sin(0 {-amp} 420k)
RINP  SP2 INP  1k
RINN  SN2 INN  1k

* ------------------------------------------------------------------------------
* Filter and ADC load
* ------------------------------------------------------------------------------

XDUT  VDD VSS INP INN OUTP OUTN CLK IBIAS RST_INT breqo_core
* The ADC and its phases run from their own supply, outside the power figure.
VADC  VDDA  0     {vdd}
XCLKA CLK VSS VDDA VSS AP1 AP1B AP2 AP2B AP1D AP1DB AP2D AP2DB ARST ARSTB clkgen
XADC  OUTP OUTN AP1D AP1DB AP2D AP2DB VMID VDDA VSS adcload

* The switched-capacitor nodes float at DC, so the start is set here.
.ic v(XDUT.VCMO)={vdd/2} v(XDUT.VCMI)={vdd/4} v(XDUT.MIDP)={vdd/2} v(XDUT.MIDN)={vdd/2}
+   v(XDUT.XBQ1.V2P)={vdd/2} v(XDUT.XBQ1.V2N)={vdd/2} v(XDUT.XBQ1.X1P)={vdd/4} v(XDUT.XBQ1.X1N)={vdd/4}
+   v(XDUT.XBQ1.X2P)={vdd/4} v(XDUT.XBQ1.X2N)={vdd/4} v(XDUT.XBQ1.XCORE.XOTA1.CMFB)=0.256 v(XDUT.XBQ1.XCORE.XOTA2.CMFB)=0.256
+   v(OUTP)={vdd/2} v(OUTN)={vdd/2} v(XDUT.XBQ2.V2P)={vdd/2} v(XDUT.XBQ2.V2N)={vdd/2}
+   v(XDUT.XBQ2.X1P)={vdd/4} v(XDUT.XBQ2.X1N)={vdd/4} v(XDUT.XBQ2.X2P)={vdd/4} v(XDUT.XBQ2.X2N)={vdd/4}
+   v(XDUT.XBQ2.XCORE.XOTA1.CMFB)=0.256 v(XDUT.XBQ2.XCORE.XOTA2.CMFB)=0.256

.save v(OUTP) v(OUTN)
.control
tran 10n 100u
wrdata im3.txt v(OUTP)-v(OUTN)
.endc
.end

* Breqo response of the whole filter
* ==============================================================================
* response.sp  --  gain, passband shape, 1 MHz rejection and power
* ==============================================================================
* Six small tones on a 25 kHz grid (350 to 450 kHz and 1 MHz, 10 mV peak
* differential each) for 540 clock periods. The fit window is the last 240
* periods, after 300 periods of settling.

.include spice/biquad_core.spice
.include spice/biquad1.spice
.include spice/biquad2.spice
.include spice/breqo.spice
.include benches/fixtures.spice

.param period=166.6667n amp=5m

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
* Signal source, 1 kOhm a side
* ------------------------------------------------------------------------------

VP350 SP1 0    sin(0.6 {amp} 350k)
VP375 SP2 SP1  sin(0 {amp} 375k)
VP400 SP3 SP2  sin(0 {amp} 400k)
VP425 SP4 SP3  sin(0 {amp} 425k)
VP450 SP5 SP4  sin(0 {amp} 450k)
VP1M  SP6 SP5  sin(0 {amp} 1meg)
VN350 SN1 0    sin(0.6 {-amp} 350k)
VN375 SN2 SN1  sin(0 {-amp} 375k)
VN400 SN3 SN2  sin(0 {-amp} 400k)
VN425 SN4 SN3  sin(0 {-amp} 425k)
VN450 SN5 SN4  sin(0 {-amp} 450k)
VN1M  SN6 SN5  sin(0 {-amp} 1meg)
RINP  SP6 INP  1k
RINN  SN6 INN  1k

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

.save v(OUTP) v(OUTN) v(SUP) i(VSUP)
.control
tran 10n 90u
meas tran isup avg i(VSUP) from=50u to=90u
let power_mw = -isup * v(sup)[0] * 1000
print power_mw
wrdata response.txt v(OUTP)-v(OUTN)
.endc
.end

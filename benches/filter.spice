* ==============================================================================
* filter.spice  --  whole filter with clock, reset and ADC load
* ==============================================================================
* Included by the whole-filter benches after the supply, bias and inputs. RST_N
* rises at period 2, so seq releases RST_INT at period 18.

VCLK  CLKS  0     pulse(0 {vdd} 10n 1n 1n {period/2-1n} {period})
RCLK  CLKS  CLK   50
VRSTN RSTNS 0     pwl(0 0 {2*period+12n} 0 {2*period+13n} {vdd})
RRSTN RSTNS RST_N 50

XDUT  VDD VSS INP INN OUTP OUTN CLK IBIAS RST_N READY breqo

* The ADC and its phases run from their own supply, outside the power figure.
VADC  VDDA  0     {vdd}
XADCP AP1D AP1DB AP2D AP2DB VSS adcphases period={period}
XADC  OUTP OUTN AP1D AP1DB AP2D AP2DB VMID VDDA VSS adcload

* The switched-capacitor nodes float at DC, so the start is set here. Biquad
* 1 is left to its reset, because its inner net names differ between the
* schematic and the extracted layout.
.ic v(XDUT.XCORE.VCMO)={vdd/2} v(XDUT.XCORE.VCMI)={vdd/4}
+   v(XDUT.XCORE.MIDP)={vdd/2} v(XDUT.XCORE.MIDN)={vdd/2}
+   v(OUTP)={vdd/2} v(OUTN)={vdd/2}
+   v(XDUT.XCORE.XBQ2.V2P)={vdd/2} v(XDUT.XCORE.XBQ2.V2N)={vdd/2}
+   v(XDUT.XCORE.XBQ2.X1P)={vdd/4} v(XDUT.XCORE.XBQ2.X1N)={vdd/4}
+   v(XDUT.XCORE.XBQ2.X2P)={vdd/4} v(XDUT.XCORE.XBQ2.X2N)={vdd/4}
+   v(XDUT.XCORE.XBQ2.XCORE.XOTA1.CMFB)=0.256 v(XDUT.XCORE.XBQ2.XCORE.XOTA2.CMFB)=0.256

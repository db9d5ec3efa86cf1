* Breqo start-up of the whole filter
* ==============================================================================
* startup.sp  --  supply ramp, reset sequence and output settling
* ==============================================================================
* The supply ramps from 0 to VDD in 10 us and RST_N rises 2 periods after the
* ramp. A second bias cell on a steady supply gives the working output common
* mode (VCMO) that the outputs must reach and the working level of every
* reference, against which the clocked filter's own are read. 140 clock periods.

.include spice/biquad_core.spice
.include spice/biquad1.spice
.include spice/biquad2.spice
.include spice/sequencer.spice
.include spice/breqo.spice
.include benches/fixtures.spice

.param period=166.6667n ramp=10u

* ------------------------------------------------------------------------------
* Ramped supply, bias, clock and reset
* ------------------------------------------------------------------------------

VSUP  SUP   0     pwl(0 0 {ramp} {vdd})
RSUP  SUP   VDD   1
VGND  VSS   0     0
IBIAS SUP   IBIAS 10u
RBIAS SUP   IBIAS 10meg
VMID  VMID  0     {vdd/2}

VCLK  CLKS  0     pulse(0 {vdd} 10n 1n 1n {period/2-1n} {period})
RCLK  CLKS  CLK   50
VRSTN RSTNS 0     pwl(0 0 {ramp+2*period} 0 {ramp+2*period+1n} {vdd})
RRSTN RSTNS RST_N 50

* ------------------------------------------------------------------------------
* Working common mode, from a bias cell on a steady supply
* ------------------------------------------------------------------------------

VREF  REFS  0     {vdd}
IREF  REFS  REFI  10u
RREF  REFS  REFI  10meg
XREF  REFI REFS VSS
+ RB1 RB2 RB3 RB4 RB5 RB6 RB7 RB8 RB9 RB10 RB11 RB12 RB13 RB14 RB15 RB16 VCMO_REF RCMI
+ bias

* ------------------------------------------------------------------------------
* Quiet inputs, 1 kOhm a side
* ------------------------------------------------------------------------------

VINP  SP    0     0.6
VINN  SN    0     0.6
RINP  SP    INP   1k
RINN  SN    INN   1k

* ------------------------------------------------------------------------------
* Filter and ADC load
* ------------------------------------------------------------------------------

XDUT  VDD VSS INP INN OUTP OUTN CLK IBIAS RST_N READY breqo
* The ADC and its phases run from their own supply, outside the power figure.
VADC  VDDA  0     {vdd}
XADCP AP1D AP1DB AP2D AP2DB VSS adcphases period={period}
XADC  OUTP OUTN AP1D AP1DB AP2D AP2DB VMID VDDA VSS adcload

.save v(OUTP) v(OUTN) v(VCMO_REF) v(RCMI) v(XDUT.XCORE.VCMO) v(XDUT.XCORE.VCMI)
+ v(READY) v(XDUT.XCORE.VBP1) v(XDUT.XCORE.VBPC1) v(XDUT.XCORE.VBNC1)
+ v(XDUT.XCORE.VBN1) v(XDUT.XCORE.VBP2) v(XDUT.XCORE.VBPC2) v(XDUT.XCORE.VBNC2)
+ v(XDUT.XCORE.VBN2) v(XDUT.XCORE.VBP3) v(XDUT.XCORE.VBPC3) v(XDUT.XCORE.VBNC3)
+ v(XDUT.XCORE.VBN3) v(XDUT.XCORE.VBP4) v(XDUT.XCORE.VBPC4) v(XDUT.XCORE.VBNC4)
+ v(XDUT.XCORE.VBN4) v(RB1) v(RB2) v(RB3) v(RB4) v(RB5) v(RB6) v(RB7) v(RB8)
+ v(RB9) v(RB10) v(RB11) v(RB12) v(RB13) v(RB14) v(RB15) v(RB16)
.control
* Any XSPICE device makes ngspice set trtol to xtrtol (default 1) for the whole
* circuit, so xtrtol 20 gives the ring-down's step control. reltol stays at
* its default: 2e-3 stopped the schematic view at slow_cold with timestep too
* small and saved no time at tt (runs/bench_lengths).
set xtrtol=20
* Without the 5 ns step limit ngspice stops at fast_hot with timestep too
* small at a rising clock edge (runs/fast_hot).
tran 10n 23.34u 0 5n
wrdata startup.txt v(OUTP) v(OUTN) v(VCMO_REF) v(RCMI) v(XDUT.XCORE.VCMO) v(XDUT.XCORE.VCMI) v(READY) v(XDUT.XCORE.VBP1) v(XDUT.XCORE.VBPC1) v(XDUT.XCORE.VBNC1) v(XDUT.XCORE.VBN1) v(XDUT.XCORE.VBP2) v(XDUT.XCORE.VBPC2) v(XDUT.XCORE.VBNC2) v(XDUT.XCORE.VBN2) v(XDUT.XCORE.VBP3) v(XDUT.XCORE.VBPC3) v(XDUT.XCORE.VBNC3) v(XDUT.XCORE.VBN3) v(XDUT.XCORE.VBP4) v(XDUT.XCORE.VBPC4) v(XDUT.XCORE.VBNC4) v(XDUT.XCORE.VBN4) v(RB1) v(RB2) v(RB3) v(RB4) v(RB5) v(RB6) v(RB7) v(RB8) v(RB9) v(RB10) v(RB11) v(RB12) v(RB13) v(RB14) v(RB15) v(RB16)
.endc
.end

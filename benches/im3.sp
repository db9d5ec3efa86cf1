* Breqo two-tone intermodulation of the whole filter
* ==============================================================================
* im3.sp  --  IM3 for tones at 380 and 420 kHz
* ==============================================================================
* 32 mV peak differential per tone, fixed so that the weaker tone reaches
* 0.4 Vpp at the output at the lowest-gain corner. 176 clock periods; the fit
* takes periods 24 to 174 with the decaying pole terms.

.include spice/biquad_core.spice
.include spice/biquad1.spice
.include spice/biquad2.spice
.include spice/sequencer.spice
.include spice/breqo.spice
.include benches/fixtures.spice

.param period=166.6667n amp=16m

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------

VSUP  SUP   0     {vdd}
RSUP  SUP   VDD   1
VGND  VSS   0     0
IBIAS SUP   IBIAS 10u
RBIAS SUP   IBIAS 10meg
VMID  VMID  0     {vdd/2}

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
* Filter with seq, clock and ADC load
* ------------------------------------------------------------------------------

.include benches/filter.spice

.save v(OUTP) v(OUTN)
.control
* Any XSPICE device makes ngspice set trtol to xtrtol (default 1) for the whole
* circuit. A looser time-step tolerance (xtrtol 20 in place of 7) moved IM3 by
* 0.02 dB at tt and halved the run time (runs/bench_lengths). The Newton
* tolerance stays at its default, because a looser reltol raised the fit's
* floor from -89 to -73 dBc.
set xtrtol=20
* Without the 5 ns step limit ngspice stops at fast_hot with timestep too
* small at a rising clock edge (runs/fast_hot).
tran 10n 29.3333u 0 5n
wrdata im3.txt v(OUTP)-v(OUTN)
.endc
.end

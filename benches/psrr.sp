* Breqo supply rejection of the whole filter
* ==============================================================================
* psrr.sp  --  20 mV supply tones at 400 kHz and 1 MHz
* ==============================================================================
* Both tones ride on the supply from the start, with the inputs held at 0.6 V
* through their source resistors. 125 clock periods; the fit takes periods 24
* to 123 with the decaying pole terms.

.include spice/biquad_core.spice
.include spice/biquad1.spice
.include spice/biquad2.spice
.include spice/sequencer.spice
.include spice/breqo.spice
.include benches/fixtures.spice

.param period=166.6667n tone=20m

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------

VSUP  SUP1  0     sin({vdd} {tone} 400k)
VSUP2 SUP   SUP1  sin(0 {tone} 1meg)
RSUP  SUP   VDD   1
VGND  VSS   0     0
IBIAS SUP   IBIAS 10u
RBIAS SUP   IBIAS 10meg
VMID  VMID  0     {vdd/2}

* ------------------------------------------------------------------------------
* Quiet inputs, 1 kOhm a side
* ------------------------------------------------------------------------------

VINP  SP    0     0.6
VINN  SN    0     0.6
RINP  SP    INP   1k
RINN  SN    INN   1k

* ------------------------------------------------------------------------------
* Filter with seq, clock and ADC load
* ------------------------------------------------------------------------------

.include benches/filter.spice

.save v(OUTP) v(OUTN)
.control
* Any XSPICE device makes ngspice set trtol to xtrtol (default 1) for the whole
* circuit. With xtrtol 20 the step follows the 5 ns limit and the clock edges,
* and the fit's floor on sample 1 at tt fell from 7.1 to 1.2 uV at 40% of the
* run time (runs/bench_lengths). The Newton tolerance stays at its default.
set xtrtol=20
* Without the 5 ns step limit ngspice stops at fast_hot with timestep too
* small at a rising clock edge (runs/fast_hot).
tran 10n 20.8333u 0 5n
wrdata psrr.txt v(OUTP)-v(OUTN)
.endc
.end

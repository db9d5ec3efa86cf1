* Breqo response of the whole filter
* ==============================================================================
* response.sp  --  gain, passband shape, 1 MHz rejection and power
* ==============================================================================
* Six small tones on a 25 kHz grid (350 to 450 kHz and 1 MHz, 10 mV peak
* differential each) for 201 clock periods. The fit takes periods 24 to 199
* with the decaying pole terms, so it needs no settling time.

.include spice/biquad_core.spice
.include spice/biquad1.spice
.include spice/biquad2.spice
.include spice/sequencer.spice
.include spice/breqo.spice
.include benches/fixtures.spice

.param period=166.6667n amp=5m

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
* Filter with seq, clock and ADC load
* ------------------------------------------------------------------------------

.include benches/filter.spice

.save v(OUTP) v(OUTN) v(AP2D) v(SUP) i(VSUP)
.control
* Any XSPICE device makes ngspice set trtol to xtrtol (default 1) for the whole
* circuit. xtrtol 20 in place of 7 roughly halves the run time. The Newton
* tolerance stays at its default, because a looser reltol made the six-tone
* fit of a record shorter than 250 periods move by 0.15 dB (runs/bench_lengths).
set xtrtol=20
* Without the 5 ns step limit ngspice stops at fast_hot with timestep too
* small at a rising clock edge (runs/fast_hot).
tran 10n 33.5u 0 5n
* power over the 101 whole periods after reset and start-up (16.67 to 33.5 us)
meas tran isup avg i(VSUP) from=16.6667u to=33.5u
let power_mw = -isup * v(sup)[0] * 1000
print power_mw
wrdata response.txt v(OUTP)-v(OUTN) v(AP2D)
.endc
.end

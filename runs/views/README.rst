.. ============================================================================
.. README.rst  --  schematic view of every row at the three corners
.. ============================================================================

=====================================
Breqo rows on the schematic view
=====================================

Every row of the sign-off configurations was run on the schematic view at
tt, slow_cold and fast_hot, with ``signoff sim CONFIG BENCH --corner ...
--schematic``. In this view every cell is simulated from its schematic.
Biquad 1 is spice/biquad1.spice with no wire loads, and biquad 2 carries the
couplings of the extracted biquad 1 less the OTA's own wiring
(scripts/loads.tcl). Because its OTAs are simulated from their schematic
here, biquad 2 carries no OTA wiring at all on this view (runs/loads).

The benches of signoff/breqo.toml were run on commit 80dfe63 (biquad 2's
loads from the mended layout of doc/failures.rst, section 3.4), in a
scratch clone on 25 December 2026, six simulations at a time on a machine
that also ran a few hand decks (build/views of that clone, not kept):

* ``signoff sim signoff/breqo.toml response psrr im3 startup loop noise
  --corner tt,slow_cold,fast_hot --schematic -j 6``
* ``signoff sim signoff/breqo.toml ringdown --corner tt --schematic -j 6``
  (the nominal circuit and the 30 mismatch samples at tt)
* ``signoff sim signoff/breqo.toml ringdown --corner slow_cold,fast_hot
  --samples 0 --schematic -j 6``

The benches of signoff/ota.toml and signoff/biquad1.toml were run the same
way on commit 31959b3, whose schematics of the OTA, bias, clkgen, tgate and
biquad 1 are those of commit 80dfe63. The extracted figures of the same rows
come from the clean-clone CI and are given in the README, section 3.

1 Ring-down
===========

=========  ============  ============  ======  ======
Corner     f0 b1 (kHz)   f0 b2 (kHz)   Q b1    Q b2
=========  ============  ============  ======  ======
tt         399.880       399.838       6.4632  6.4618
slow_cold  400.097       399.926       6.4813  6.4686
fast_hot   399.821       399.766       6.4553  6.4336
=========  ============  ============  ======  ======

The 30 mismatch samples at tt all ran through, with f0 from 399.53 to
400.22 kHz in biquad 1 and from 399.57 to 400.10 kHz in biquad 2, and fit
residuals up to 1.1e-5 of the amplitude. The sigma of f0 is 0.041% in
biquad 1 and 0.039% in biquad 2, against 0.3%. At slow_cold biquad 1's fit
leaves a residual of 8.3e-5, from the mode near half the clock rate that
the schematic shows under the bench's step control (runs/layout_shift,
section 1).

Biquad 1 alone (``signoff sim signoff/biquad1.toml ringdown``, 27-period
bench) gave 399.846 kHz and Q 6.4527 at tt, 400.450 kHz and Q 6.6053 at
slow_cold (residual 9.6e-4, the same mode) and 399.767 kHz and Q 6.4057 at
fast_hot (1.2e-4). The shift of biquad 1 from schematic to extracted is
measured on a longer record in runs/layout_shift, because on this short
window both views carry a transient under the fit.

2 Response and IM3
==================

===========================  ========  =========  ========
Row                          tt        slow_cold  fast_hot
===========================  ========  =========  ========
gain at 400 kHz (dB)         20.108    20.109     20.084
passband shape (dB)          0.108     0.109      0.113
rejection at 1 MHz (dB)      44.684    44.681     44.665
power (mW)                   0.401     0.312      0.505
IM3 (dBc)                    -78.20    -68.98     -73.30
tone level (Vpp)             0.4504    0.4496     0.4502
===========================  ========  =========  ========

3 Start-up
==========

The start-up bench settled in 12.341 us at tt, 13.008 us at slow_cold and
11.675 us at fast_hot, with VCMO at the end 0.8, 1.1 and 0.5 mV from its
working level. On commit 31959b3, whose biquad 2 carried the loads of the
earlier layout, the same schematic run stopped at slow_cold with timestep
too small at 5.45 us (doc/failures.rst, section 2.16); on commit 80dfe63
it ran through.

4 OTA loops
===========

The loop bench of signoff/breqo.toml and the loop and booster benches of
signoff/ota.toml gave the worst phase margins below, over both OTAs and
both biquads in both switch states.

=========  ===================  ===========  ===============
Corner     differential (deg)   CM (deg)     booster (deg)
=========  ===================  ===========  ===============
tt         84.35                81.07        71.15
slow_cold  85.74                80.00        71.47
fast_hot   83.46                82.35        70.75
=========  ===================  ===========  ===============

5 Supply rejection
==================

The table gives 400 kHz and 1 MHz in dB and the fit's floor in uV of
output, for the three mismatch samples of each corner.

=========  ======  ==================  ======
Corner     Sample  400 kHz / 1 MHz     floor
=========  ======  ==================  ======
tt         1       59.87 / 54.91       1.90
tt         2       70.92 / 44.84       6.75
tt         3       60.73 / 59.88       0.89
slow_cold  1       60.25 / 46.92       5.03
slow_cold  2       69.08 / 51.25       3.23
slow_cold  3       49.36 / 42.07       9.28
fast_hot   1       45.79 / 36.15       18.36
fast_hot   2       60.31 / 51.09       3.29
fast_hot   3       56.86 / 47.78       4.81
=========  ======  ==================  ======

At 1 MHz the ideal gain is 0.0589, so a floor of 11.8 uV stands for 40 dB.
fast_hot sample 1 reads 36.15 dB, at its floor of 18.4 uV, so the figure is
set by the fit's floor and not by the circuit. The floor is numerical noise
of the transient, which varies with the mismatch draw and the step control
without order (runs/bench_lengths, section "Numerical noise of the supply
rejection and response records").

6 Noise estimate
================

The noise estimate gave 2726, 2344 and 3051 uV rms at tt, slow_cold and
fast_hot, against the stretch row's 400 uV.

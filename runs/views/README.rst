.. ============================================================================
.. README.rst  --  schematic view of every row at the three corners
.. ============================================================================

=====================================
Breqo rows on the schematic view
=====================================

Every row of the sign-off configurations was run on the schematic view at
tt, slow_cold and fast_hot, with ``signoff sim CONFIG BENCH --corner
tt,slow_cold,fast_hot --schematic``. In this view every cell is simulated
from its schematic. Biquad 1 is spice/biquad1.spice with no wire loads, and
biquad 2 carries the couplings of the extracted biquad 1 (scripts/loads.tcl).
The runs were made on commit ec1944a, with biquad 2's loads from the layout
of that commit, on a machine shared with one other job of two to three
simulations. The folders are under build/views (not committed). The
extracted figures of the same rows come from the clean-clone CI and are
given in the README, section 3.

1 Ring-down
===========

The whole-filter ring-down (``signoff sim signoff/breqo.toml ringdown``,
build/views/ringdown) gave the nominal figures below.

=========  ============  ============  ======  ======
Corner     f0 b1 (kHz)   f0 b2 (kHz)   Q b1    Q b2
=========  ============  ============  ======  ======
tt         399.883       400.062       6.4632  6.4517
slow_cold  400.007       400.124       6.4718  6.4584
fast_hot   399.822       400.021       6.4558  6.4398
=========  ============  ============  ======  ======

Because the corners were named on the command line, signoff ran the 30
mismatch samples at every corner, not only at tt. The 30 samples at tt all
ran through, with f0 from 399.540 to 400.222 kHz in biquad 1 and from
399.794 to 400.325 kHz in biquad 2, and fit residuals up to 1.8e-4 of the
amplitude. Three of the 60 samples at the other corners stopped with
timestep too small at node vdd (slow_cold samples 4 and 9, fast_hot sample
22), so signoff left both sigma rows unmeasured in this run. No row asks for
mismatch at those corners, but the stop is the one of runs/fast_hot. It is
set up by a rising clock edge, and the loose truncation tolerance (trtol 20)
lets the step reach the 5 ns limit more often. A copy of slow_cold sample 4
ran through with a 2 ns step limit (174 s, 6,641 points) and with trtol 7
(213 s, 7,218 points), against about 125 s and 4,780 points for the samples
that ran through at 5 ns. The bench keeps 5 ns and trtol 20 (signoff/pending,
ringdown_mismatch_corners).

Biquad 1 alone (``signoff sim signoff/biquad1.toml ringdown``, the deck of
ringdown_b1.sp with its 2 ns step limit) gave the schematic and extracted
figures below. The schematic runs are build/signoff/rb1_sch. The extracted
runs of the earlier layout (commit ec1944a) are
build/signoff/biquad1.sim.ringdown (tt), build/signoff/rb1_sc and
build/signoff/rb1_fh. The extracted runs of the layout with balanced supply
coupling (runs/psrr_balance, merged in commit 144b1c2) are
build/views/rb1_ext.

=========  =========  ===========  ===========  =======  =======  =======
Corner     Layout     f0 sch       f0 ext       Q sch    Q ext    shift
=========  =========  ===========  ===========  =======  =======  =======
tt         earlier    399.848      400.116      6.4620   6.4601   +0.067% / -0.03%
slow_cold  earlier    399.964      400.092      6.4455   6.4560   +0.032% / +0.16%
fast_hot   earlier    399.784      400.087      6.4574   6.4506   +0.076% / -0.11%
tt         balanced   399.848      399.887      6.4620   6.4609   +0.010% / -0.02%
slow_cold  balanced   399.964      399.886      6.4455   6.4577   -0.020% / +0.19%
fast_hot   balanced   399.784      399.830      6.4574   6.4509   +0.012% / -0.10%
=========  =========  ===========  ===========  =======  =======  =======

The shift column gives f0 and then Q. The schematic at slow_cold left a fit
residual of 1.03e-3 of the amplitude, against below 1e-6 at the other two
corners. Its residual sits in the first ten samples of the record and
alternates in sign from one period to the next, so a fast decaying mode near
half the clock rate is taken in with the pair, and its Q of 6.4455 lies
below those of tt and fast_hot while the whole-filter schematic gives 6.4718
there. The Breqo architecture, section 5, gives the parasitic spread as
0.10% of f0 and 0.3% of Q. On the balanced layout every f0 shift is within
half of that share, and the Q shift at slow_cold, +0.19%, is more than half
of its share against that schematic figure.

2 Response and IM3
==================

The response (build/views/response) and IM3 (build/views/im3) benches gave
the figures below.

===========================  ========  =========  ========
Row                          tt        slow_cold  fast_hot
===========================  ========  =========  ========
gain at 400 kHz (dB)         20.099    20.078     20.065
passband shape (dB)          0.099     0.089      0.071
rejection at 1 MHz (dB)      44.665    44.641     44.634
power (mW)                   0.401     0.312      0.505
IM3 (dBc)                    -76.09    -69.04     -81.23
tone level (Vpp)             0.4488    0.4492     0.4486
===========================  ========  =========  ========

3 Start-up
==========

The start-up bench (build/views/startup) settled in 12.34 us at tt and
11.68 us at fast_hot. At slow_cold it stopped with timestep too small at
5.49 us under its option reltol=2e-3. A copy of that deck ran through with
the default reltol (13.01 us, 361 s) and with a 2 ns step limit at reltol
2e-3 (13.84 us, 410 s). The bench has since taken the default reltol, which
left tt unchanged (runs/bench_lengths).

4 OTA loops
===========

The loop bench (``signoff sim signoff/ota.toml loop --schematic``,
build/views/loop_sch) and the booster bench (build/views/booster_sch) gave
the worst phase margins below, over both OTAs and both biquads in both
switch states.

=========  ===================  ===========  ===============
Corner     differential (deg)   CM (deg)     booster (deg)
=========  ===================  ===========  ===============
tt         84.36                81.08        71.15
slow_cold  85.74                80.01        71.47
fast_hot   83.47                82.36        70.75
=========  ===================  ===========  ===============

5 Supply rejection
==================

The supply-rejection bench was run on the layout with balanced supply
coupling (merged in commit 144b1c2, biquad 2's loads regenerated from
it), on the schematic view (build/views/psrr) and on the extracted view
(build/views/psrr_ext), with the three mismatch samples of each corner. The
table gives 400 kHz and 1 MHz in dB, and the fit's floor in uV of output.

=========  ======  ==================  ==================  ============
Corner     Sample  schematic           extracted           floor sch / ext
=========  ======  ==================  ==================  ============
tt         1       61.99 / 46.42       63.03 / 51.08       5.62 / 1.08
tt         2       71.75 / 46.38       54.64 / 53.71       5.65 / 0.83
tt         3       61.87 / 60.15       60.35 / 48.62       0.51 / 1.83
slow_cold  1       59.72 / 48.24       62.76 / 50.80       1.71 / 2.58
slow_cold  2       76.71 / 51.30       55.37 / 51.11       0.73 / 3.28
slow_cold  3       50.18 / 42.60       47.00 / 42.74       8.74 / 8.60
fast_hot   1       49.42 / 40.26       61.02 / 53.53       11.44 / 0.26
fast_hot   2       64.27 / 46.11       49.84 / 45.04       5.83 / 6.60
fast_hot   3       58.57 / 50.90       66.18 / 39.79       3.00 / 12.08
=========  ======  ==================  ==================  ============

At 1 MHz the ideal gain is 0.0589, so a floor of 11.8 uV stands for 40 dB.
Where the floor is within a few dB of the figure, as on slow_cold sample 3
in both views, fast_hot sample 1 of the schematic and fast_hot sample 3 of
the extracted view, the figure is set by the fit's floor and not by the
circuit. The extracted fast_hot sample 3 reads 39.79 dB, below the row's
40 dB, exactly at its floor, so psrr_1m stays open (signoff/pending).

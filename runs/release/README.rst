.. ============================================================================
.. README.rst  --  release run of every sign-off configuration
.. ============================================================================

==============================
Breqo release run
==============================

``signoff run signoff/NAME.toml --release`` was run once on each
configuration on 25 December 2026, in the clean clone of commit 7d888a1
that had just passed ``bash .ci/run`` (its build, one configuration after
the other, nothing else running on the 8 cores). A release run allows no
open item, so every row that signoff/pending holds fails it. Commit 7d888a1
differs from the head only in records, documents and the include plumbing
of the model's testbenches, which moves no figure. The clone had no shared
folder beside it, so the lock check of each run had nothing to compare and
reported N/A.

1 Verdicts
==========

Each configuration's last line and run time are given in the table below.

=============  ==============================================  ========  ==========
Configuration  Last line                                       Wall (s)  CPU (s)
=============  ==============================================  ========  ==========
biquad1        SIGNOFF FAIL: 4 passed, failed spec             47        128
ota            SIGNOFF FAIL: 3 passed, failed spec             91        493
breqo          SIGNOFF FAIL: 1 passed, failed spec             1,180     8,244
=============  ==============================================  ========  ==========

2 Items that fail
=================

Every failing item is on signoff/pending with its reason. They fall in
two groups.

The first holds rows that are met but that signoff counts as schematic
figures, because their benches contain blocks that are not drawn:

* biquad1 f0_biquad1: 399.903, 399.899 and 399.801 kHz at tt, slow_cold and
  fast_hot against 398 to 402 kHz. Bias, clkgen and tgate have no layout.
* ota ota_phase_margin: worst 81.9 deg at fast_hot against 60 deg. Bias,
  tgate and the two arrays have no layout.
* ota booster_phase_margin: worst 70.75 deg at fast_hot against 60 deg, on
  ota_break, the OTA's netlist with its booster inputs as ports. Bias,
  tgate and the arrays have no layout.

In signoff/breqo.toml, a configuration of kind models, the same rows on the
same view pass, and only one item fails:

* breqo psrr_1m: 36.957 dB on fast_hot sample 2 against 40 dB, and 39.903 dB
  on tt sample 3. Both sit at their fit's floor of numerical noise
  (doc/failures.rst, section 2.19). After three recorded attempts (the
  balanced layout, the step control of the first cut, and the settings of
  section 2.19) its best figure stays every sample at 40.55 dB or more, in
  the CI of commit 31959b3.

The stretch rows (noise, and supply rejection at 50 dB) are printed and
gate nothing. Every fault was caught: damping_phase and cascode_bias by
q_biquad1 and reset_count by logic_bench in breqo, and unit_wiring by the
LVS of biquad 1.

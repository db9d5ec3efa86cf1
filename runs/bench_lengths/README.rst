.. ============================================================================
.. README.rst  --  bench lengths, clock generation and seq at tt
.. ============================================================================

Bench lengths, clock generation and seq
=======================================

The benches were cut to the counts of the Breqo architecture, section 7, and
the clock generation made cheaper (section 8). Every figure below is from the
schematic view at tt, sample 1 of the mismatch draw for supply rejection and
the nominal circuit for the rest. The runs were made by hand outside CI from
signoff's own run folders (build/me, not committed).

Three states of each bench are compared:

* before: the circuit and bench of the last landed CI (two clkgens, a third
  clkgen for the ADC load, RST_INT from the testbench, 150 to 600 periods);
* length: the same circuit and deck with only the stop time and the fit
  window changed to the new count;
* after: the committed benches, one clkgen with doubled output stages for
  both biquads, ideal ADC phases, breqo with seq in d_cosim and xtrtol 7.

The tenth of tolerance is a tenth of the row's window for two-sided rows.
One-sided rows have no window, and their shift is given against the margin
to the limit.

.. list-table::
   :header-rows: 1

   * - Figure
     - Row limit
     - Before
     - Length
     - After
     - Tenth of tolerance
   * - f0 biquad 1 / 2 (kHz), ring-down 150 to 60 periods
     - 398 to 402
     - 399.858 / 399.856
     - 399.856 / 399.854
     - 399.863 / 399.857
     - 0.4
   * - Q biquad 1 / 2
     - 6.114 to 6.758
     - 6.4579 / 6.4579
     - 6.4569 / 6.4569
     - 6.4575 / 6.4561
     - 0.064
   * - gain at 400 kHz (dB), response 540 to 250 periods
     - 19.5 to 20.5
     - 20.0827
     - 20.0843
     - 20.0727
     - 0.1
   * - passband shape (dB)
     - at most 0.5
     - 0.0985
     - 0.1000
     - 0.0979
     - margin 0.40
   * - rejection at 1 MHz (dB)
     - at least 40
     - 44.649
     - 44.667
     - 44.646
     - margin 4.6
   * - power (mW)
     - at most 1.0
     - 0.3973
     - 0.3973
     - 0.3956
     - margin 0.60
   * - IM3 (dBc), 600 to 250 periods
     - at most -55
     - -77.61
     - -79.27
     - -84.39
     - margin 22.6
   * - tone level (Vpp)
     - at least 0.4
     - 0.45036
     - 0.45044
     - 0.45042
     - margin 0.050
   * - supply rejection 400 kHz / 1 MHz (dB), 360 to 150 periods, sample 1
     - at least 40
     - 52.23 / 42.54
     - 57.12 / 39.90
     - not run
     - margin 12.2 / 2.5

Every two-sided row moved by less than a tenth of its tolerance. The IM3
figure moved by 1.7 dB with the length and by 5.1 dB more with the circuit,
both far inside its margin. Supply rejection did not hold: the same 360-period
record gives 52.2 dB at 400 kHz with the old window (periods 120 to 359) and
57.7 dB with a window from period 24, so the figure depends on the window by
more than the length change. Its residual is 15 to 31 uV rms against a 1 MHz
output of 9 to 12 uV, and tone columns at the likely mixing products
(200 kHz to 2.2 MHz) did not lower it. The 1 MHz figure of 39.9 dB at the
new length misses its row on this sample, and the row stays pending.

Run time and time points
------------------------

Eight microseconds (48 periods) of the whole filter at tt, the old and new
circuits started together on a lightly loaded machine (build/me/cmp_old,
cmp_new, cmp_A):

.. list-table::
   :header-rows: 1

   * - Deck
     - Time points
     - Transient time (s)
   * - before: three clkgens, no seq
     - 6,691
     - 173
   * - after: one clkgen, ideal ADC phases, seq, xtrtol 7
     - 8,809
     - 137
   * - after without seq
     - 8,808
     - 221 (run later, under more load)

seq adds one time point in 8,808. Without xtrtol, ngspice lowers trtol to 1
for any XSPICE device: over 2 us of clkgen alone an adc_bridge on VSS raised
the time points from 1,825 to 6,083, and `set xtrtol=7` brought them back to
1,825 (build/me/x).

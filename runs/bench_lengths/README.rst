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

Second cut: ring-down length and step control
---------------------------------------------

With biquad 1 and the OTAs of biquad 2 extracted, a 60-period ring-down took
477 s at tt on a quiet machine, and device evaluation took 85% of ngspice's
time (`rusage all` on 12 periods: 100.6 s of 116.4 s in matrix load). KLU in
place of Sparse 1.3 saved 10%, so the cost is the number of Newton
iterations. The ring-down runs below are signoff's own tt deck of commit
45ae579 run again by hand (scratch folders, not kept), with one change each.
The spread is the fit's residual relative to the amplitude.

.. list-table::
   :header-rows: 1

   * - Ring-down deck
     - f0 biquad 1 / 2 (kHz)
     - Q biquad 1 / 2
     - Spread biquad 1 / 2
     - Newton iterations
   * - committed (60 periods)
     - 400.1295 / 399.8619
     - 6.45051 / 6.46397
     - 7.2e-6 / 6.3e-6
     - not counted (477 s)
   * - reltol 2e-3
     - 400.1843 / 399.8820
     - 6.44238 / 6.45889
     - 3.2e-4 / 9.4e-5
     - 31,691
   * - trtol 20
     - 400.1442 / 399.8819
     - 6.45302 / 6.47050
     - 1.1e-4 / 1.3e-4
     - 27,799
   * - reltol 2e-3 and trtol 20
     - 400.1243 / 399.8745
     - 6.45518 / 6.46067
     - 5.5e-5 / 5.3e-5
     - 26,525
   * - biquad 1 without .ic (60 periods)
     - 400.1329 / 399.8596
     - 6.45056 / 6.46580
     - 7.0e-5 / 4.9e-5
     - 45,896
   * - 43 periods, reset to period 8, no .ic in biquad 1
     - 400.1266 / 399.8613
     - 6.45665 / 6.46229
     - 9.8e-5 / 2.1e-5
     - 32,953

Every change moved f0 by less than 0.06 kHz and Q by less than 0.009, against
tenths of tolerance of 0.4 kHz and 0.064. The ring-down bench now runs 43
periods with reltol 2e-3 and trtol 20 (0.72 x 0.59 of the iterations).

The whole-filter benches were compared on the schematic view at tt
(`signoff sim ... --schematic`, scratch copies of the project started
together, so both saw the same load). Loose means reltol 2e-3 with xtrtol 20,
and xtrtol means xtrtol 20 with the default reltol.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Default
     - Loose
     - xtrtol 20 only
   * - response, 250 periods
     - gain / shape / rejection (dB), power (mW)
     - 20.094 / 0.103 / 44.668, 0.4037 (1,420 s)
     - 20.086 / 0.105 / 44.653, 0.4046 (685 s)
     - not run
   * - IM3, 250 periods
     - IM3 (dBc) / tone (Vpp)
     - -89.02 / 0.45055 (1,411 s)
     - -72.59 / 0.45052 (1,070 s)
     - -89.04 / 0.45053 (639 s)
   * - supply rejection, 150 periods, sample 1
     - 400 kHz / 1 MHz (dB), fit floor
     - 60.10 / 44.39, 7.1 uV (855 s)
     - 55.53 / 42.54, 8.8 uV (631 s)
     - 57.84 / 51.25, 1.2 uV (339 s)
   * - start-up, 140 periods
     - settling time (us)
     - 12.341 (628 s)
     - 12.341 (356 s)
     - not run

The response and start-up benches take the loose control, IM3 and supply
rejection xtrtol 20 alone, because a looser reltol raised the floor of their
fits. With xtrtol 20 the supply-rejection figure moved by -2.3 dB at
400 kHz and +6.9 dB at 1 MHz while the floor fell from 7.1 to 1.2 uV: the
default run's 1 MHz output (about 11 uV) sat near its floor, so its figure
was set by numerical noise rather than by the circuit. This move is larger
than a tenth of any tolerance and is kept as it is, because the figure with
the lower floor is the better measurement. The supply-rejection rows stay
pending.

Shorter records were tried on the recorded outputs by fitting their first
periods only. The response fit is ill-conditioned below 250 periods: at 176
periods the gain moved by -0.15 dB and at 151 periods by +0.42 dB on the loose
record. IM3 read -72 to -80 dBc at 176 to 201 periods against -84 dBc at 250
on the record of the first cut. Both benches keep 250 periods.

The supply-rejection record of sample 1 at tt from the first cut (150
periods, default step control, build/me/psrr_s1_len) was also fitted from
later periods, to see whether a slow start-up term set its floor:

.. list-table::
   :header-rows: 1

   * - Fit window (periods)
     - 400 kHz (dB)
     - 1 MHz (dB)
     - Floor (uV)
   * - 24 to 149
     - 57.12
     - 39.90
     - 10.4
   * - 40 to 149
     - 55.32
     - 41.89
     - 9.0
   * - 60 to 149
     - 60.12
     - 40.44
     - 7.0
   * - 80 to 149
     - 56.68
     - 41.35
     - 7.3

A later window lowered the floor by a third at most, so the floor of that
record was not a start-up term. The step control, above, lowered it by a
factor of six.

Response and IM3 at 201 periods
-------------------------------

The loose control made the response fit of a shortened record move (above),
while the default control did not: fitting the default record's first 201
periods gave 20.099 dB, 0.102 dB and 44.672 dB against 20.094, 0.103 and
44.668 at 250. The response bench was therefore run again with xtrtol 20 and
the default reltol (schematic view at tt, scratch copy, 518 s on a lightly
loaded machine):

.. list-table::
   :header-rows: 1

   * - Record
     - Gain (dB)
     - Shape (dB)
     - Rejection (dB)
   * - default control, 250 periods
     - 20.094
     - 0.103
     - 44.668
   * - xtrtol 20, 250 periods
     - 20.104
     - 0.106
     - 44.678
   * - xtrtol 20, first 201 periods
     - 20.117
     - 0.117
     - 44.691

The IM3 record with xtrtol 20 gave -87.87 dBc at 201 periods against -89.04
at 250, with 34 dB of margin to its row. Both benches now run 201 periods
with xtrtol 20 and the default reltol. Power is now taken over the 101 whole
periods after start-up. That window was not measured on its own, but the
same record gave 0.4013 mW over 51 periods and 0.4012 mW over 150.

Ring-down with the default reltol
---------------------------------

In the clean-clone CI of commit b8b427c, the ring-down with reltol 2e-3 and
trtol 20 stopped on mismatch sample 8 at tt with timestep too small at a
rising clock edge (2.513 us). signoff's deck of that run was run again by
hand with trtol 20 alone: it ran through in 216 s and gave f0 400.211 and
400.304 kHz and Q 6.4580 and 6.4487 for biquads 1 and 2. The ring-down
benches now take trtol 20 with the default reltol, the variant of the table
above with 27,799 iterations and shifts of +0.015 / +0.020 kHz and
+0.0025 / +0.0065 at tt.

Ring-down of biquad 1 alone: step limit
---------------------------------------

In the clean-clone CI of commit f633ef9, the ring-down of biquad 1 alone
(ringdown_b1.sp, trtol 20, 5 ns step limit) left a fit residual above the
2e-3 guard at slow_cold and fast_hot. Its residual at slow_cold had no
shape of a second mode. The record rang from point to point by about 1e-4 V
near the sample instants, the ringing of the trapezoidal rule when the step
is set by the loose truncation tolerance. signoff's deck at slow_cold
(``signoff sim signoff/biquad1.toml ringdown --corner slow_cold --samples 0``,
extracted biquad 1) was copied to scratch folders and run by hand with one
setting changed in each copy. Four copies ran at once, so the times compare
only within that group.

.. list-table::
   :header-rows: 1

   * - Setting at slow_cold
     - f0 (kHz)
     - Q
     - Spread
     - Points
   * - trtol 20, 5 ns (CI)
     - 399.866
     - 6.5454
     - 2.01e-3
     - 3,222
   * - trtol 7, 5 ns
     - 400.134
     - 6.4622
     - 1.83e-4
     - 5,910
   * - gear, trtol 20, 5 ns
     - 400.090
     - 6.4575
     - 2.52e-4
     - 5,097
   * - trtol 20, 2 ns
     - 400.092
     - 6.4560
     - 9.80e-5
     - 4,569

The same comparison at tt, with a reference of trtol 7 and a 1 ns step
limit, each copy run alone:

.. list-table::
   :header-rows: 1

   * - Setting at tt
     - f0 (kHz)
     - Q
     - Spread
     - CPU (s)
   * - trtol 20, 5 ns (CI)
     - 399.961
     - 6.4562
     - 1.21e-4
     - 92
   * - trtol 20, 2 ns
     - 400.116
     - 6.4601
     - 1.11e-4
     - 112
   * - trtol 7, 1 ns (reference)
     - 400.118
     - 6.4579
     - 1.07e-4
     - 213

The 5 ns step limit put biquad 1 alone 0.039% low in f0 at tt, and the 2 ns
limit comes within 0.002 kHz of the reference, so the move of +0.155 kHz is
a correction, below a tenth of the row's 4 kHz window. The bench now takes
the 2 ns limit with trtol 20. Through signoff
(``signoff sim signoff/biquad1.toml ringdown --corner X --samples 0``) it
gave 400.116 kHz (spread 1.11e-4) at tt and 400.087 kHz (5.0e-5) at
fast_hot. The whole-filter ring-down keeps its 5 ns limit: in the CI of
commit f633ef9 it gave 400.13 kHz for biquad 1 at tt, within 0.01 kHz of the
reference above, because biquad 2 and its load hold the step down.

Start-up with the default reltol
--------------------------------

On the schematic view at slow_cold (``signoff sim signoff/breqo.toml
startup --corner tt,slow_cold,fast_hot --schematic``, build/views/startup,
runs/views) the start-up bench stopped with timestep too small at 5.49 us
under its reltol 2e-3. Copies of signoff's decks were run by hand with one
setting changed, each alone on a machine shared with one other job.

.. list-table::
   :header-rows: 1

   * - Deck
     - Settling (us)
     - VCMO at the end (mV from working level)
     - Run time (s)
   * - tt, reltol 2e-3 and xtrtol 20 (as benched)
     - 12.341
     - +0.8
     - 344
   * - tt, default reltol and xtrtol 20
     - 12.341
     - +0.8
     - 348
   * - slow_cold, reltol 2e-3 and xtrtol 20 (as benched)
     - stopped at 5.49 us
     -
     - 72
   * - slow_cold, default reltol and xtrtol 20
     - 13.008
     - +1.1
     - 361
   * - slow_cold, reltol 2e-3, xtrtol 20, 2 ns step limit
     - 13.841
     - -2.0
     - 410

At tt the default reltol left the settling time and the common modes
unchanged and cost 1% of run time, so the xtrtol of 20 alone gave the saving
recorded above. The bench now takes the default reltol with xtrtol 20.

Third cut: merged fingers
-------------------------

Magic writes every gate finger of the drawn OTA as an instance of its own,
so the extracted OTA held 153 transistors against 32 in its schematic, and
biquad 1 held 370. A profile of 30 periods of the whole-filter supply
rejection deck at tt (``rusage all``, sample 1, extracted view) spent 124 s
of its 144 s transient in device evaluation. scripts/merge.tcl (``make
merged``) now writes Magic's netlist with every group of parallel fingers as
one instance of ``m`` fingers: same model, gate, bulk, width and length, with
drain and source on the same two nets in either order. The junction area and
perimeter on each net are summed over the group and shared out per finger.
Devices whose four terminals sit on one net, and unit capacitors with both
plates on one net, are left out, because they carry no current. Every wiring
capacitance stays as extracted. The OTA falls to 32 devices and biquad 1 to
128. The configurations take the merged netlist through their ``extracted``
key, and ``make`` extracts with that key set empty to get Magic's own.

A single device was checked first (scratch deck, tt): three fingers of
4 um by 1 um with unequal junctions, one of them with drain and source
swapped, against one ``m=3`` instance with the shared-out junctions. Drain
current and the AC gate and drain currents at 1 MHz and 1 GHz agree to ten
digits. An ``ng=3`` instance of the same total width gave 3% less gate
capacitance, so the merge uses ``m``. Mismatch is drawn once per instance
with its sigma scaled by the total area, as in the schematic, so the
mismatch samples of the merged netlist are new draws, not the old ones.

Every bench was run at tt on both netlists. Magic's figures are from the
clean-clone CI of commit 2048fbc (build/signoff, not committed), the merged
ones from ``signoff sim ... --corner tt --samples 0`` on a lightly loaded
machine (build/merge_*, not committed).

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Magic's netlist
     - Merged netlist
   * - f0 biquad 1 / 2 (kHz), ring-down, 43 periods
     - 399.8966 / 399.8669
     - 399.8969 / 399.8672
   * - Q biquad 1 / 2
     - 6.45771 / 6.45228
     - 6.45777 / 6.45238
   * - gain at 400 kHz (dB), response, 201 periods
     - 20.0834
     - 20.0832
   * - passband shape (dB)
     - 0.0947
     - 0.0945
   * - rejection at 1 MHz (dB)
     - 44.6315
     - 44.6314
   * - power (mW)
     - 0.404227
     - 0.404219
   * - IM3 (dBc), 201 periods
     - -78.623
     - -78.450
   * - tone level (Vpp)
     - 0.45011
     - 0.45013
   * - phase margin, differential / CM (deg), whole-filter loop
     - 82.7541 / 82.1785
     - 82.7541 / 82.1785
   * - f0 / Q of biquad 1 alone, 31 periods (signoff/biquad1.toml)
     - 399.9203 / 6.44916
     - 399.9204 / 6.44919

The supply rejection deck was compared on its waveform, because its samples
draw mismatch. With the nominal models, 30 periods of the differential
output of both netlists differ by at most 1.4 uV against a swing of 485 uV,
and the largest part of that is the interpolation between their different
time points at the clock edges. The same 30 periods took 157 s with Magic's
netlist and 78 s with the merged one, at the same 3,600 time points, each
run alone. Device evaluation still took 59 s of the merged run's 73 s
transient. KLU in place of Sparse 1.3 (``.option klu``) failed the merged
deck's operating point with timestep too small, so Sparse 1.3 stays.

Third cut: shorter records
--------------------------

With the merged netlist, the records below were cut further, all but the
response record for good. Each was run at tt
before and after on the merged netlist (ring-down also at slow_cold and
fast_hot), through ``signoff sim`` or, for supply rejection, from a copy of
signoff's deck of sample 1 at tt with only the stop time changed
(build/merge_*, build/rd27, build/rdb1_27, build/len176_*, scratch copies
for supply rejection, none committed).

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Before
     - After
     - Tenth of tolerance
   * - f0 biquad 1 / 2 (kHz), ring-down 43 to 27 periods
     - 399.8969 / 399.8672
     - 399.9387 / 399.8576
     - 0.4
   * - Q biquad 1 / 2
     - 6.45777 / 6.45238
     - 6.44490 / 6.45658
     - 0.064
   * - f0 / Q of biquad 1 alone, 43 to 27 periods
     - 399.8874 / 6.46092
     - 399.9407 / 6.45372
     - 0.4 / 0.064
   * - gain at 400 kHz (dB), response 201 to 176 periods (not kept)
     - 20.0832
     - 20.0811
     - 0.05
   * - passband shape (dB)
     - 0.0945
     - 0.0927
     - margin 0.41
   * - rejection at 1 MHz (dB)
     - 44.6314
     - 44.6294
     - margin 4.6
   * - IM3 (dBc), 201 to 176 periods
     - -78.450
     - -83.066
     - margin 23.4
   * - tone level (Vpp)
     - 0.45013
     - 0.45003
     - margin 0.050
   * - supply rejection 400 kHz / 1 MHz (dB), 150 to 125 periods, sample 1
     - 59.550 / 51.172
     - 59.648 / 50.942
     - margin 19.6 / 11.2
   * - fit floor (uV)
     - 0.84
     - 1.00
     -
   * - phase margin, differential / CM (deg), loop 40 to 20 points a decade
     - 82.7541 / 82.1785
     - 82.7517 / 82.1642
     - margin 22.8 / 22.2
   * - booster phase margin (deg), 40 to 20 points a decade
     - 71.152
     - 71.153
     - margin 11.2

The ring-down now resets to period 5, drives its 7-period pulse from period 6
and fits periods 15 to 26. At the other corners the whole-filter ring-down
moved by at most 0.03 kHz and 0.025 in Q, and biquad 1 alone by at most
0.05 kHz and 0.016, with residuals below 5.1e-5 of the amplitude. The
fit of the 30 mismatch samples of the CI of commit 2048fbc, refitted on
their first 12 free periods (periods 19 to 30 of the old timing), gave a
sigma of 0.031% and 0.044% for biquads 1 and 2, the same as the 24-period
fit. The 30 mismatch samples at tt of the committed 27-period bench
(``signoff sim signoff/breqo.toml ringdown --corner tt``, build/rd27_mm, with
biquad 2's corrected loads of runs/loads) all ran through, with residuals of
2.1e-6 to 1.2e-5 of the amplitude and a sigma of 0.037% and 0.039% for
biquads 1 and 2. They took 41 CPU-minutes in all, six at a time. A shorter
variant, 24 periods with the reset to period 4 and a 5-period pulse, moved Q
of biquad 1 alone by +0.077 at tt, more than a tenth of its window, and was
not kept.

The 12-period window has a cost on the schematic view of biquad 1 alone.
There, at slow_cold, a mode near half the clock rate decays over the first
ten periods after the pulse (runs/layout_shift, section 1), and the short window
takes it in: the schematic gave 400.450 kHz and Q 6.605 with a residual of
9.6e-4 at slow_cold, and 399.992 kHz and Q 6.357 with 1.8e-3 at
slow_mos_fast_rc (``tclsh scripts/crossings.tcl ringdown_b1
ringdown_b1_extracted slow_mos_fast_rc``, build/crossings). The extracted
view, which CI judges, shows no such mode: 399.933 kHz and Q 6.442 at
slow_cold with 7.2e-6, and 399.955 kHz and Q 6.431 with 1.2e-5 at
slow_mos_fast_rc. The schematic-to-extracted shifts of biquad 1 are
therefore measured on a 43-period record in runs/layout_shift.

The response record was not cut in the end. Refitting the 201-period
records of the CI of commit 2048fbc on their first 176 periods moved the
gain by -0.001 dB at tt but by +0.025 dB at slow_cold and +0.075 dB at
fast_hot, more than a tenth of the window, and the CI of commit 88fc973,
which ran the 176-period bench, gave 20.098, 20.187 and 20.165 dB at the
three corners. Even at 201 periods, moving the start of the window from
period 24 to 32 moves the gain by up to 0.03 dB, so the record is kept at
201 periods and the figure carries that uncertainty. IM3 sits near the
fit's floor, so its figure moves with the window by a few dB, as it did in
the first cut: on the same records the first 176 periods moved it by -3.7,
-1.5 and +7.4 dB at tt, slow_cold and fast_hot, against margins of 14 dB or
more, and the tone level by at most 0.0005 Vpp. The IM3 bench keeps 176
periods. Supply rejection was also refitted on shorter windows of the
nine records of the CI of commit 2048fbc: fitting periods 24 to 123 in place
of 24 to 148 moved the figures by -0.8 to +0.8 dB at 400 kHz and -1.6 to
+2.3 dB at 1 MHz, except fast_hot sample 3. That sample went from its floor
at 1 MHz (39.79 dB) to 42.09 dB, because the last 25 periods of its record
raised the floor, and from 66.2 to 54.5 dB at 400 kHz, where its tone lies
near the floor on both windows.

Numerical noise of the supply rejection and response records
------------------------------------------------------------

In the clean-clone CI of commit 80dfe63 (the mended layout of
doc/failures.rst, section 3.4, whose changed dummy count also gives new
mismatch draws), supply rejection at 1 MHz read 36.957 dB on fast_hot
sample 2 and 39.903 dB on tt sample 3, each at its fit's floor (16.7 and
11.9 uV of output), and the gain at 400 kHz read 19.832 dB at fast_hot
against 20.075 dB in the CI of commit 31959b3. The fits' residuals there
were 39 uV, 28 uV and 18.5 uV rms, against 1 to 3 uV on the clean records,
and they hold jumps of up to 95 uV from one sample to the next. The sampled
output is flat to 1 uV over several nanoseconds around each sample instant
(fast_hot sample 2, periods 58 to 61), so the jumps lie in the simulated
waveform, not in the sampling. signoff's decks of those runs were copied
and run by hand with one setting changed in each (scratch folders, not
kept; ten to twelve simulations at a time on the 8 cores, so the run times
compare only roughly):

.. list-table::
   :header-rows: 1

   * - Deck, fast_hot unless named
     - Setting
     - Figure
     - Residual or floor
     - Time points
   * - response
     - xtrtol 20 (CI)
     - 19.832 dB
     - 1.85e-5 V
     - 22,718
   * - response
     - xtrtol 14
     - 20.058 dB
     - 3.6e-7 V
     - 24,245
   * - response
     - xtrtol 10
     - 19.936 dB
     - 1.0e-5 V
     - 29,387
   * - response
     - xtrtol 7
     - 20.061 dB
     - 1.65e-6 V
     - 32,949
   * - response
     - xtrtol 20, reltol 3e-4
     - 20.059 dB
     - 2.4e-6 V
     - 36,146
   * - response
     - xtrtol 20, reltol 1e-4
     - 20.057 dB
     - 5.4e-7 V
     - 61,844
   * - response
     - xtrtol 20, xmu 0.45
     - 20.079 dB
     - 7.6e-6 V
     - 22,481
   * - supply rejection, sample 2
     - xtrtol 20 (CI)
     - 50.45 / 36.96 dB
     - 16.7 uV
     - 14,139
   * - supply rejection, sample 2
     - xtrtol 20, 2 ns step limit
     - 46.59 / 43.85 dB
     - 4.2 uV
     - 19,275
   * - supply rejection, sample 2
     - xtrtol 10
     - 44.01 / 38.82 dB
     - 13.5 uV
     - 17,799
   * - supply rejection, sample 2
     - xtrtol 7
     - 51.15 / 45.00 dB
     - 1.3 uV
     - 20,705
   * - supply rejection, sample 2
     - xtrtol 20, reltol 3e-4
     - 46.02 / 42.34 dB
     - 9.0 uV
     - 22,886
   * - supply rejection, sample 2
     - xtrtol 20, reltol 1e-4
     - 51.23 / 44.20 dB
     - 1.5 uV
     - 38,309
   * - supply rejection, sample 2
     - xtrtol 20, xmu 0.45
     - 47.65 / 41.89 dB
     - 5.4 uV
     - 14,253
   * - supply rejection, tt sample 2
     - xtrtol 20 (CI)
     - 47.75 / 43.56 dB
     - 7.8 uV
     - 13,854
   * - supply rejection, tt sample 2
     - xtrtol 20, reltol 3e-4
     - 61.24 / 37.63 dB
     - 15.5 uV
     - 22,216
   * - supply rejection, tt sample 2
     - xtrtol 20, reltol 1e-4
     - operating point failed
     -
     -
   * - supply rejection, tt sample 2
     - xtrtol 20, xmu 0.45
     - 53.42 / 48.84 dB
     - 1.1 uV
     - 13,832

The gain at fast_hot converges on 20.06 dB as the record gets clean, so
the CI's 19.832 dB is 0.23 dB low from the noise, and the 1 MHz figure of
sample 2 lies between 41.9 and 45.0 dB once its floor falls. No setting lowers
the noise on every record: the whole supply-rejection bench run with
xtrtol 7 (five of its nine samples, then stopped) raised the floors of tt
samples 2 and 3 and slow_cold samples 1 and 2 to 15 to 19 uV, and run with
xmu 0.45 (all nine samples, ``signoff sim signoff/breqo.toml psrr --corner
tt,slow_cold,fast_hot`` on a copy of the bench) it left fast_hot sample 3
at 36.40 dB on a floor of 17.8 uV and slow_cold sample 2 at 39.49 dB on
10.8 uV. Only reltol 1e-4 cleaned both records it ran, at 2.7 times the
time points, and it stopped the operating point of tt sample 2. The cause
of the noise was not found: it appears on the nominal response record at
fast_hot as well as on the mismatch samples of supply rejection, and it
changes without order with every setting of the step control tried. The
benches were left as they are; supply rejection at 1 MHz is back on the
pending list, and the gain at fast_hot carries this uncertainty.

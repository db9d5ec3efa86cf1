.. ============================================================================
.. README.rst  --  supply coupling of the drawn halves and its mend
.. ============================================================================

==========================================
Breqo supply coupling of the drawn halves
==========================================

1 Design
========

The supply rejection bench (benches/psrr.sp) puts a 20 mV tone at 400 kHz
and another at 1 MHz on VDD and refers the differential output to the input
through the ideal filter gain. A fully differential circuit turns a supply
tone into a differential signal only where its two halves differ. With
biquad 1 extracted, the row psrr_1m (at least 40 dB) read 28.2 to 33.5 dB
over the nine mismatch samples of the last clean-clone CI, against 51.3 dB on
sample 1 of the schematic view at tt. The drawn cells coupled the two halves
of several pairs unequally to VDD, and biquad 2 carried the same couplings
through its loads (scripts/loads.tcl).

Every figure below comes from the extracted view (biquad 1 and the OTAs of
biquad 2 from their layouts, capacitance only) of the nominal circuit, with
`--samples 0`, unless a row says otherwise. The run folders are under build/
of the worktree and are not committed. At 1 MHz the ideal gain is 0.0589, so
a figure of 40 dB is an output tone of 11.8 uV and 44.4 dB is 7.1 uV.

2 Diagnosis at tt
=================

The present layout was run once through signoff, and the same deck was then
run again by hand in copies of its folder, with the extracted netlists
changed by balance.tcl (this folder). That script adds, to the smaller side
of each P/N pair, a capacitor equal to the difference of the two couplings.
The hand runs used signoff's own run.sp, cells.spice and .spiceinit (with
SPICE_USERINIT_DIR pointing at it) and the same link to seq.vvp, and the
figures came from benches/post/psrr.tcl with SIGNOFF_DIR set to the folder.

The runs are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Run folder
     - Netlist
     - 400 kHz (dB)
     - 1 MHz (dB)
     - Fit floor (uV)
   * - psrr_tt_base
     - present layout (commit e904678)
     - 48.77
     - 31.48
     - 0.366
   * - psrr_tt_balvdd
     - VDD coupling equal for every pair (mode vdd)
     - 57.57
     - 52.66
     - 0.075
   * - psrr_tt_balota
     - VDD coupling equal for the pairs inside the OTAs only (mode ota)
     - 48.73
     - 31.47
     - 0.366
   * - psrr_tt_balsum
     - VDD coupling equal for the summing nodes only (mode sum)
     - 58.34
     - 48.15
     - 0.057
   * - psrr_tt_balall
     - every coupling of every pair equal to its mirror (mode all)
     - 134.07
     - 116.23
     - 0.002

The cause is confirmed: equal VDD couplings raise the 1 MHz figure from
31.5 dB to 52.7 dB, above the schematic's 51.3 dB on a mismatch sample. The
pairs inside the OTA (the cascode sources SP and SN, 5.4 fF apart) do
nothing, because those nodes follow VDD through the bias. The summing nodes
do most of it. In the present layout X1P and X2P had 0.34 fF and 0.51 fF more
to VDD than X1N and X2N, of which 0.52 fF came from the OTA's INP gate line,
which faced the VDD well while INN faced a ground tie. Biquad 2 carries the
extracted summing-node couplings of biquad 1 through its loads and the OTA's
own once more, so the summing-node differences summed to 2.7 fF. The rest,
2.7 uV after every VDD coupling was equalised, comes from the clock and bias
lines, which switch or sit at VDD.

3 Bound
=======

Equalising the summing nodes removed 27 uV of the 31.4 uV tone at 2.7 fF of
summed difference, so a summing node gives at most 10 uV per fF if every
part adds in phase. The outputs and the signal-side plates held 12 fF of
summed difference and gave at most the 4.6 uV left after the summing nodes,
0.4 uV per fF.

A margin of 40% on the limit is taken on the tone: at most 7.1 uV (44.4 dB)
at the worst sample. Sample 1 of the schematic view at tt gives 3.2 uV, and
the CI's worst corner (fast_hot) sat 2.4 dB (a factor of 1.3) below tt, which
leaves 3.0 uV for the layout at tt. With 2 uV for the summing nodes and 1 uV
for the rest, the bounds below follow. A clock line counts as VDD, because it
sits at VDD for half of each period.

The bounds on the difference between the two halves of a pair, to VDD and to
each clock or bias line that follows VDD, are given in the table below.

.. list-table::
   :header-rows: 1

   * - Class
     - Pairs
     - Bound (fF)
   * - summing
     - X1P/X1N, X2P/X2N (the OTA's INP/INN)
     - 0.05
   * - output
     - OUTP/OUTN, V2P/V2N, signal-side plates of A, C, E and G
     - 0.5
   * - inner
     - SP/SN, FP/FN, GP/GN, RP/RN, BT1/BT2, BM1/BM2
     - none (no effect measured)

4 Mend
======

The layout changes are listed in doc/failures.rst, section 2.15. The
remaining differences of the final layout are in pairs_final.txt, and those
of the present layout in pairs_base.txt (this folder, both from pairs.tcl),
which list every difference above 0.02 fF. The worst of each class are given
in the table below.

.. list-table::
   :header-rows: 1

   * - Pair and line
     - Present layout (fF)
     - Final layout (fF)
     - Bound (fF)
   * - X1P/X1N to VDD
     - +0.34
     - -0.09
     - 0.05
   * - X2P/X2N to VDD
     - +0.51
     - -0.07
     - 0.05
   * - X1P/X1N, X2P/X2N to one clock
     - -0.09
     - +0.08
     - 0.05
   * - INP/INN of the OTA to VDD
     - +0.52
     - +0.00
     - 0.05
   * - OUTP/OUTN to VDD
     - +2.03
     - -0.15
     - 0.5
   * - V2P/V2N to VDD
     - -3.43
     - -0.15
     - 0.5
   * - APB/ANB, CPB/CNB to VDD
     - +0.13, -0.45
     - +0.33, -0.33
     - 0.5
   * - OUTP/OUTN to P2
     - below 0.02
     - +0.24
     - 0.5

The summing nodes are not within their bound, which assumes that every part
adds in phase. Their largest differences are 0.09 fF to VDD and 0.08 fF to
single clocks. No VDD shape lies within 1.5 um of either summing net in the
final layout (a KLayout search of the drawn metal), so these differences
likely come through the wells of the switch banks, and no cause was found.
The simulated figures below meet the 44.4 dB target at every corner run.

Commit dcb8f5d ran every OTA clock line across both channels, so that each
summing-node trunk crossed all four clocks. That brought the summing nodes to
within 0.04 fF of each clock, but the clock line nearest the switch row then
coupled 0.57 fF more to OUTP than to OUTN. At tt the 1 MHz figure was
53.52 dB with it (build/psrr_tt_v3, a state just before that commit) against
56.01 dB without it (build/psrr_tt_v2, an earlier uncommitted state), so the
clock lines went back to their own channels in commit 79a53b6.

5 Results
=========

The final layout (commit 79a53b6) was run through signoff at each
corner, with biquad 2's loads regenerated from it (`make loads`). The nominal
figures of the present layout are from the diagnosis above. At slow_cold and
fast_hot the present layout was not run nominally, and the mismatch samples
of the clean-clone CI of commit b8b427c stand in for it.

The figures are given in the table below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Run folder
     - 400 kHz (dB)
     - 1 MHz (dB)
     - Fit floor (uV)
     - Present layout, 1 MHz (dB)
   * - tt
     - psrr_tt_final
     - 58.41
     - 67.09
     - 0.498
     - 31.48 (nominal), 30.6 to 32.0 (CI samples)
   * - slow_cold
     - psrr_slow_cold_final
     - 63.42
     - 58.44
     - 1.376
     - 32.3 to 33.5 (CI samples)
   * - fast_hot
     - psrr_fast_hot_final
     - 54.69
     - 48.57
     - 3.945
     - 28.2 to 32.2 (CI samples)

At tt the 1 MHz tone (0.52 uV) lies at the fit floor, and at fast_hot the
tone (4.4 uV) lies just above a floor of 3.9 uV, so both figures are limited
by the fit rather than by the circuit. The nominal figures meet the 44.4 dB
target at every corner, by 4.2 dB at fast_hot.

Mismatch sample 1 at fast_hot (`signoff sim signoff/breqo.toml psrr --corner
fast_hot --samples 3 -j 1`, build/psrr_fast_hot_samples/spec/psrr/
fast_hot_sample_1) gives 61.02 dB at 400 kHz and 53.53 dB at 1 MHz, with a fit
floor of 0.26 uV, against 28.2 to 32.2 dB at 1 MHz over the CI's fast_hot
samples. Sample 2 (fast_hot_sample_2) gives 49.84 dB and 45.04 dB, where the
1 MHz tone lies at a fit floor of 6.6 uV, so the figure is limited by the fit
and meets the 44.4 dB target by 0.6 dB. Sample 3 at fast_hot and the samples at tt and
slow_cold were not run for want of time.

6 Ring-down of biquad 1 alone
=============================

The ring-down of biquad 1 alone (benches/ringdown_b1.sp) was run at tt on
the schematic view and on the extracted view before and after the mend, and
at slow_cold and fast_hot on the final layout by its sign-off run. The
figures are given in the table below.

.. list-table::
   :header-rows: 1

   * - Corner and view
     - Run folder
     - f0 (kHz)
     - Q
     - Shift of f0
     - Shift of Q
   * - tt, schematic
     - ringdown_tt_sch
     - 399.7511
     - 6.4670
     -
     -
   * - tt, present layout
     - ringdown_tt_base
     - 399.9614
     - 6.4562
     - +0.053%
     - -0.167%
   * - tt, final layout
     - signoff/biquad1
     - 399.7347
     - 6.4571
     - -0.004%
     - -0.154%
   * - slow_cold, final layout
     - signoff/biquad1
     - 399.7162
     - 6.4399
     -
     -
   * - fast_hot, final layout
     - signoff/biquad1
     - 399.7924
     - 6.4261
     -
     -

The Breqo architecture, section 5, gives the parasitic spread 0.10% of f0 and
0.3% of Q. The f0 shift at tt fell from +0.053% to -0.004%, because the
output trunks moved to the outer places of the OTA's channels: the coupling
of each output to its own OTA's summing node of the same sign (X1P to OUTP,
X2P to V2P) acts as a negative part of D and B, and fell from 0.567 fF to
0.165 fF. The schematic view was not run at slow_cold and fast_hot, so the
shifts there are not known. The earlier figures of runs/biquad1/summary.txt
(400.134 kHz extracted against 399.883 kHz on the schematic at tt) came from
an earlier state of the bench and are not compared here.

7 Commands
==========

Present layout at tt::

    signoff sim signoff/breqo.toml psrr --corner tt --samples 0 --out build/psrr_tt_base

Hand runs, in a copy of build/psrr_tt_base/spec/psrr/tt with its .spiceinit
in spice/ (MODE is vdd, ota, sum or all)::

    tclsh runs/psrr_balance/balance.tcl MODE <base>/cells.spice cells.spice
    tclsh runs/psrr_balance/balance.tcl MODE <base>/run.sp run.sp
    SPICE_USERINIT_DIR=$PWD/spice ngspice -b $PWD/run.sp
    SIGNOFF_DIR=$PWD tclsh benches/post/psrr.tcl

Final layout::

    make layout coupling loads
    signoff sim signoff/breqo.toml psrr --corner CORNER --samples 0 --out build/psrr_CORNER_final
    signoff sim signoff/biquad1.toml ringdown --corner tt --samples 0 [--schematic]

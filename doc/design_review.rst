.. ============================================================================
.. design_review.rst  --  review findings and what covers them
.. ============================================================================

==============================
Breqo design review record
==============================

1 Findings on the plan
======================

The plan was reviewed before design work by reviewers who had no part in it.
Each finding below was worked as a concrete failing case. The table gives the
fix taken into the design and the test or run that covers it. A run that comes
with a later part of the work is marked as such.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With A, C and the input capacitor searched, one unit of A or C moves
       f0 by about 1%, so f0 rounding reached 0.5% at some corners.
     - fatal
     - A, C and D are searched on the unit grid; the input capacitor is
       scaled from the measured gain afterwards.
     - ``make correct``: runs/correct/b1/search.log and b2/search.log give
       every evaluation, the chosen point and its f0, Q and gain.
   * - 2
     - The gain was read before the cascade had settled (0.18 dB low).
     - serious
     - The response bench runs 540 periods and fits the last 240. The
       search's fit takes the decaying pole term with the tone.
     - Tests fit_tone_under_pole_pair and fit_tone_under_repeated_pole_pair (tests/fit.test); response bench.
   * - 3
     - The gain budget ignored that centre gain follows pole Q.
     - serious
     - The budget allocates only the spread after correction, with
       A0 at least 66 dB and at most 6 dB between corners.
     - gain_400k at the three corners (``signoff run``). A0 per corner from
       the model bench (benches/model/gain.sp): 70.6 to 74.1 dB, a 3.5 dB
       spread at the centre of the swing.
   * - 4
     - Both integrators transferred on one phase, so one OTA settled behind
       the other (0.73% error).
     - serious
     - The integrators transfer on alternate phases and every capacitor
       samples a held output (spice/biquad_core.spice).
     - ringdown and response benches. Settling error in the biquad from the
       model bench (benches/model/settle.sp): 1.2e-4 to 4.3e-4.
   * - 5
     - Phase margin was measured only in the transfer state.
     - serious
     - Each OTA is measured in both switch states with its real load.
     - loop bench (benches/loop.sp), four cases at each corner.
   * - 6
     - Mid-rail transmission gates are below threshold at slow_cold.
     - serious
     - Signal-side gates use 0.5 um channels, sized from an on-resistance
       sweep at slow_cold (1.81 kOhm worst over 0.30 to 0.90 V).
     - runs/tgate/ron_sweep.txt. The crossing corners come with the next
       stage of the work.
   * - 7
     - The output range left no room for the IM3 tones at slow_cold.
     - serious
     - Output range 0.30 V to VDD - 0.30 V, VCMO at mid-range, one fixed
       IM3 drive for the lowest-gain corner.
     - im3 and im3_tone_level at slow_cold (``signoff run``).
   * - 8
     - Supply rejection of a circuit without mismatch is a ratio to zero.
     - serious
     - Both rows are judged on 3 fixed-seed mismatch samples at every
       corner, and a tone below the fit's floor is reported at the floor.
     - psrr bench; test fit_floor_known_residual (tests/fit.test).
   * - 9
     - The CI budget was low by a factor of 1.6 to 3.
     - serious
     - Bench lengths as planned, 3 supply-rejection samples per corner.
     - CI log; the bench times are recorded in the README.
   * - 10
     - The correction ran about 8 hours in series.
     - serious
     - Both biquads are searched at once; short single-tone transients fit
       the decaying pole term.
     - runs/correct, evaluation count and wall time per biquad.
   * - 11
     - The noise stretch row cannot be met within the power row.
     - serious (stretch)
     - None within the binding rows; the row stays printed as unmet.
     - noise bench, an estimate that states the kT/C floor.

2 Cases from the second reading of the plan
===========================================

Four further cases were raised by reading the plan and the specification.
The table gives how each stands in this design.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - Only the OTA and the array are drawn and extracted, so the wires
       between them (summing nodes beside outputs) escape LVS and the pole
       rows.
     - serious
     - Not built yet. The drawn block must be the whole biquad (both OTAs,
       array, switches and wiring), checked, extracted and put back.
     - Pending (layout).
   * - 13
     - A model without the parasitics that the correction absorbs rings
       about 1% away from the transistors.
     - serious
     - The model takes effective capacitances, parasitics included, from an
       AC bench of the extracted array at the same corner, with A0 and the
       settling error from their own benches, never from the ring-down it
       is compared with (benches/model.tcl).
     - model_f0 at the three corners (``signoff run``), worst 0.049%; tests
       in tests/model.test.
   * - 14
     - The start-up row passes with both outputs stuck at a rail if the idle
       level is taken from the end of the record.
     - serious
     - The idle level is the VCMO of a second bias cell on a steady supply
       in the same deck. If either output is outside 20 mV of it at the end,
       the bench prints settled = 0 and the whole record as the time, which
       fails the start-up row.
     - startup bench. It caught a real offset: both outputs end 24 mV below
       VCMO, so the row is unmet and pending.
   * - 15
     - The search bounds an absolute gain that A, C and D cannot set, so it
       prefers a wrong Q and never reaches zero.
     - serious
     - One of the four tones is 400 kHz, and the other three are bounded
       relative to its measured magnitude. The input capacitor is set from
       the absolute gain afterwards.
     - Test objective_relative_bounds (tests/objective.test);
       runs/correct search logs.

3 Change to the plan made during design
=======================================

The plan's first-cut damping and input capacitors (E about 20, input about
62 units) belong to a section whose damping term is A E / (B D). With the
integrators on alternate phases and every capacitor sampling a held output,
the damping capacitor is switched around the first integrator instead, so
the pole radius is r^2 = 1 - E/D. Pole Q 6.436 then needs E = 8 units and
the 10 dB section gain an input capacitor of 25 units, which scripts/firstcut.tcl
computes from the exact z-domain poles. A, C and D still set f0 and Q
independently, so the search is unchanged. The review of the first circuit
and the revised plan (Design review of the architecture, part "Review of
the first circuit and the revised plan") took this arrangement in with a
reviewer new to the design and found that it holds: the ideal values give
Q 6.491, f0 400.04 kHz and 10.09 dB per biquad, every switched capacitor
samples a held output, and the 8-unit E adds 0.18% of sigma to Q.

4 Findings on the first circuit
===============================

The first whole circuit was reviewed once it ran, together with the revised
plan. Its findings are numbered as in that review, so the numbers 12 and 13
below are not those of section 2. The table gives the fix and the run that
covers each.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - At slow_cold the output range ended at 0.355 V, so the IM3 swing
       reached the bottom, the OTA gain fell to 39.7 dB and IM3 was
       -53.7 dBc.
     - fatal
     - PMOS-input cascode boosters hold the sink drain at VBNC (0.149 V at
       slow_cold), wider PMOS cascodes, and VCMO from replicas of both range
       ends in bias. Gain at ±0.25 V a side about the output common mode is
       72.2, 70.3 and 68.3 dB at slow_cold, tt and fast_hot.
     - runs/ota_range (block bench, three corners); im3 at slow_cold
       -63.7 dBc (runs/range_reset, one run outside signoff's limit); the
       im3 rows at every corner in ``signoff run``.
   * - 13
     - Signal-side plates returned to VCMO pumped it low in operation, and
       the reset dragged VCMI 140 mV high, so the outputs ended 24 mV below
       VCMO.
     - serious
     - The reset shorts the summing-node pair and the output pair of each
       OTA. Signal-side plates of a pair are shorted together in their idle
       phase. At tt the outputs end 4.1 mV below
       VCMO, every reference holds within 2.1 mV while the filter clocks,
       and VCMI and VCMO are within 8 mV at READY (start-up 12.34 us). With
       slow_cold models at 1.2 V, VCMO is still 16.2 mV low at READY.
     - startup bench, which prints VCMI and VCMO at READY and at its end and
       every reference against a steady bias cell (runs/range_reset); the
       startup row at every corner in ``signoff run``.
   * - 14
     - The first CI took 66 minutes on 8 cores, about 500 CPU-minutes, and
       long runs reached signoff's 30-minute run limit on a loaded machine.
     - serious
     - Bench lengths of the Breqo architecture, section 7 (ring-down 60,
       response and IM3 250, supply rejection 150, start-up 140 periods),
       with every fit taking the decaying pole terms. One clkgen with
       doubled output stages drives both biquads, and the benches' ADC load
       takes ideal phases instead of a third clkgen. seq costs nothing once
       xtrtol is set back to 7 (ngspice lowers trtol to 1 for any XSPICE
       device). With biquad 1 and the OTAs extracted the cost rose again, so
       the ring-down was cut to 43 periods with a looser step control, and
       response and IM3 to 201 periods with xtrtol 20. Magic's netlists
       are then simulated with the parallel fingers of each device merged
       (scripts/merge.tcl), which halved each run, and the ring-down went
       to 27 periods, IM3 to 176 and supply rejection to 125. The
       clean-clone CI of commit 80dfe63 took 122 CPU-minutes and 19 min of
       wall time on 8 cores, and its longest run 429 s. With the model, the
       sequencer's benches and flow and a second circuit fault, the CI of
       commit 7d888a1 took 136 CPU-minutes and 21 min 42 s, and its longest
       run 424 s.
     - runs/bench_lengths (tt before and after each change, time points);
       CI's wall and CPU time and each bench's run times in the README.
   * - 15
     - The loop bench held OTA2's switches in states that never occur and
       used plain capacitors of the first-cut counts.
     - serious
     - biquad_core takes the OTA inputs as ports of their own, and the loop
       bench builds each OTA's whole biquad (kit capacitor arrays of the
       corrected counts, real switches held in each phase, its next-stage
       load, its own bias cell) and breaks the loop at that OTA: eight cases,
       differential and common mode.
     - loop bench, ``signoff run`` at every corner. The local loops of the
       regulated cascodes are broken at the booster inputs by the booster
       bench (row booster_phase_margin of the OTA's configuration), with a
       worst margin of 70.75 deg at fast_hot on the schematic OTA
       (runs/booster).
   * - 16
     - Coupling between E-like plate nets moves Q and no row would see it.
     - serious
     - Biquad 1 is drawn with grounded TopMetal1 and Metal5 strips between
       the array columns and grounded Metal4 lines beside every riser.
     - scripts/coupling.tcl on the extracted biquad 1 (runs/biquad1): worst
       E-like coupling below 0.0001 fF, worst output to summing node
       0.165 fF. Every bench simulates that biquad 1 extracted, and biquad 2
       carries its couplings less the OTA's own wiring (scripts/loads.tcl,
       runs/loads). The coupling between a capacitor's own plates held a
       constant of 0.07 fF per column, which weighed most on the single
       column of E and lowered Q by about 0.1%; each column's top-plate
       island now sits 1 um further from its bottom plate, and the Q shift
       from schematic to extracted is -0.04% to -0.08% at tt, by step
       control, and -0.08% at fast_hot (runs/layout_shift, doc/failures.rst,
       section 3.4).
   * - 17
     - No bench ran at fast_hot: timestep too small at a rising clock edge.
     - serious
     - Every transient bench limits the time step to 5 ns.
     - The ring-down at tt moved by 0.0001% in f0 with the limit (scratch
       runs of the 150-period deck, 399.8580 against 399.8575 kHz); every
       bench at fast_hot in ``signoff run``.
   * - 18
     - The ring-down fit had no guard against a second decaying mode.
     - serious
     - The fit fails when its residual exceeds 0.2% of the pair's
       amplitude, and the bench prints that ratio (about 1e-5 to 1e-4 on the
       circuit).
     - Tests fit_ringdown_second_mode and fit_ringdown_bench_record
       (tests/fit.test).
   * - 19
     - The leaf schematics are device grids, not drawn schematics.
     - serious
     - ota, bias, clkgen (from gate cells), tgate and logbuf are drawn with
       wires, and the device tables and their generator are retired.
     - Flattened netlists matched against the retired ones by netgen, LVS of
       the drawn OTA and biquad 1, and every row unchanged in the CI of
       commit 7d888a1.
   * - 20
     - The benches' ADC opened on P2D's kick, 6.5 ns after the rising edge,
       where no bench read the output (20.63 dB at slow_cold).
     - serious
     - The ADC connects 10 ns and opens 60 ns after the falling edge, and
       every bench reads there.
     - Row gain_400k_adc_open, runs/adc_timing.
   * - 21
     - The datasheet let the ADC connect any time after 10 ns; connected
       50 ns after CLK falls, IM3 fails at slow_cold.
     - serious
     - The datasheet gives the connection as 10 ns, the benches' instant.
     - Datasheet sections 3 and 4.
   * - 22
     - The IM3 figures, fitted while the tones still build up, read as
       steady-state figures and lie below the steady-state IM3.
     - serious
     - The datasheet says so and the README marks the IM3 margin.
     - Datasheet section 5.2.

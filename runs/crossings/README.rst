.. ============================================================================
.. README.rst  --  block benches at the corner crossings
.. ============================================================================

=====================================
Breqo block benches at the crossings
=====================================

1 Corners
=========

The sign-off corners pair slow transistors with worst-case resistors and
capacitors at the low supply, and fast transistors with best-case ones at the
high supply. The supply range of 1.14 to 1.26 V and the kit's independent
MOS, resistor and capacitor corners also allow the crossings below. Each
block's shortest bench was run once at each of them, outside CI, together
with slow_cold, tt and fast_hot from the same script for comparison.

The corners run are listed in the table below. HBT and diode corners follow
the MOS corner, and no cell of the filter holds either device.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - VDD (V)
     - Temperature (C)
     - Resistors, capacitors
   * - fast_hot_low
     - ff
     - 1.14
     - 85
     - bcs
   * - fast_mos_slow_rc
     - ff
     - 1.26
     - 85
     - wcs
   * - slow_mos_fast_rc
     - ss
     - 1.14
     - -40
     - bcs
   * - slow_cold
     - ss
     - 1.14
     - -40
     - wcs
   * - tt
     - tt
     - 1.2
     - 27
     - typical
   * - fast_hot
     - ff
     - 1.26
     - 85
     - bcs

2 Runs
======

``make crossings`` runs scripts/crossings.tcl, which writes one folder per
bench and corner, build/crossings/<bench>_<corner>, and runs at most two
ngspice processes at once, each on one thread. Each folder holds the deck
with the corner's model header (.lib lines, .temp and .param vdd in the form
that signoff writes), the .spiceinit, run.log, the post-processing output
where the bench has one, and record.txt with the commit and the run time.
The script then writes summary.txt in this folder from every run folder, with
every figure as printed. ``tclsh scripts/crossings.tcl NAME ...`` narrows the
runs to the benches and corners named.

Every bench but one simulates the schematic view: the xschem netlists of
the leaf cells, the hand-written biquads and the generated capacitor arrays.
The bench ringdown_b1_extracted runs ringdown_b1.sp with biquad 1 as
extracted from its layout (``signoff extract signoff/biquad1.toml biquad1``,
capacitance only) in place of its schematic, and bias, clkgen and the load
from their schematics. The extracted OTAs of biquad 2 were not used. The
block benches keep their own options. The loop and ring-down decks get the
options of their sign-off configurations (method=trap, reltol=1e-3,
rshunt=1e12), and every run gets seed 1.

The runs were made on commits 45ae579, 762c3b6, 0b74015, 4a4fe6b and
a0fec57, as record.txt of each run gives. These commits hold the same cells,
biquads, arrays, layout and benches and differ only in the crossings script,
its make target, the biquad 2 ring-down deck and these notes. A commit
marked "dirty" had uncommitted edits of those same files only. In all of
them the ring-down benches read the outputs 2 ns before the rising clock
edge and opened the ADC load 6.5 ns after it.

Biquad 2 has no short bench of its own in the sign-off set, because
ringdown.sp runs both biquads in one deck. benches/block/ringdown_b2.sp is
the biquad 2 half of that deck (bias branches 3 and 4, one clkgen, the ADC
load on its own phases), in the way that ringdown_b1.sp is the biquad 1 half.
Its clkgen drives biquad 2 alone, where in ringdown.sp the same clkgen
drives both biquads. It is more than a two-line change of ringdown_b1.sp, because biquad 2 drives
the ADC load and not the next stage's input.

3 Results
=========

The table below gives every block figure at every corner. The target is the
block's own from the Breqo architecture, section 6, or the locked limit where
a row applies (marked "row"). Every figure is from the schematic view, except
the two lines of the extracted biquad 1. The run folder of a figure is
build/crossings/<run>_<corner>.

.. list-table::
   :header-rows: 1

   * - Block, figure
     - Target
     - fast_hot_low
     - fast_mos_slow_rc
     - slow_mos_fast_rc
     - slow_cold
     - tt
     - fast_hot
     - Run
   * - OTA, DC gain at zero output (dB)
     - at least 66
     - 69.14
     - 72.33
     - 72.61
     - 74.13
     - 72.41
     - 70.55
     - ota_range
   * - OTA, DC gain at 0.25 V a side (dB)
     - at least 60
     - 64.07
     - 69.29
     - 70.57
     - 72.16
     - 70.27
     - 68.26
     - ota_range
   * - OTA, output common mode less VCMO, DC servo (mV)
     - within 10
     - -5.7
     - -6.9
     - -5.3
     - -5.7
     - -5.2
     - -5.7
     - ota_range
   * - OTA, output common mode less VCMO, switched network (mV)
     - within 10
     - -2.4
     - -3.8
     - -2.5
     - -3.4
     - -2.1
     - -2.0
     - ota_startup
   * - OTA, supply current (uA)
     - at most 105
     - 72.0
     - 73.1
     - 53.4
     - 52.7
     - 64.3
     - 73.9
     - ota_range
   * - OTA, differential phase margin (deg)
     - row ota_phase_margin, at least 60
     - 83.88
     - 84.73
     - 84.13
     - 85.74
     - 84.36
     - 83.47
     - loop
   * - OTA, common-mode phase margin (deg)
     - row cmfb_phase_margin, at least 60
     - 82.42
     - 81.07
     - 80.85
     - 80.00
     - 81.08
     - 82.36
     - loop
   * - bias, VCMI (V)
     - 0.3 +/- 0.05
     - 0.285
     - 0.315
     - 0.285
     - 0.285
     - 0.300
     - 0.315
     - ota_ref
   * - bias, VCMO at 20 us from its working level (mV)
     - within 20 (start-up row band)
     - 0.0
     - -1.1
     - -0.2
     - -1.4
     - -0.6
     - -0.1
     - ota_startup
   * - bias, output common mode at 20 us from its working level (mV)
     - within 20
     - 3.9
     - 2.8
     - 0.7
     - -0.9
     - 1.4
     - 4.7
     - ota_startup
   * - clkgen, gap P2D to P1 and P1D to P2 (ns)
     - 2 to 5
     - 3.51
     - 3.09
     - 3.94
     - 3.94
     - 3.41
     - 3.09
     - clkgen
   * - clkgen, lag P1 to P1D and P2 to P2D (ns)
     - 1 to 2
     - **2.08**
     - 1.87
     - 1.82
     - 1.82
     - 1.83
     - 1.87
     - clkgen
   * - clkgen, worst complement skew (ps)
     - a few hundred
     - 166
     - 146
     - 223
     - 223
     - 130
     - 146
     - clkgen
   * - clkgen, worst 10-90% edge (ns)
     - under 1.5
     - 1.11
     - 0.98
     - 1.39
     - 1.39
     - 1.09
     - 0.98
     - clkgen
   * - clkgen, P2D falls after CLK rises (ns)
     - none (record)
     - 5.45
     - 4.84
     - 5.70
     - 5.70
     - 5.16
     - 4.84
     - clkgen
   * - clkgen, P1 rises after CLK rises (ns)
     - none (record)
     - 8.96
     - 7.93
     - 9.64
     - 9.64
     - 8.57
     - 7.93
     - clkgen
   * - tgate, signal side, worst Ron over 0.30 to 0.90 V (kOhm)
     - under 2
     - 1.00
     - 0.84
     - 1.81
     - 1.81
     - 1.11
     - 0.84
     - tgate_ron
   * - tgate, OTA side, worst Ron over 0.20 to 0.40 V (kOhm)
     - at most 1.22 (its slow_cold sizing)
     - 0.62
     - 0.43
     - 1.22
     - 1.22
     - 0.61
     - 0.43
     - tgate_ron
   * - biquad 1, f0 (kHz)
     - row f0_biquad1, 398 to 402
     - 399.815
     - 399.861
     - 399.870
     - 399.870
     - 399.883
     - 399.826
     - ringdown_b1
   * - biquad 1, Q
     - row q_biquad1, 6.114 to 6.758
     - 6.451
     - 6.462
     - 6.469
     - 6.471
     - 6.463
     - 6.456
     - ringdown_b1
   * - biquad 1 extracted, f0 (kHz)
     - row f0_biquad1, 398 to 402
     - 400.073
     - 400.068
     - 400.163
     - 400.115
     - 400.134
     - not run
     - ringdown_b1_extracted
   * - biquad 1 extracted, Q
     - row q_biquad1, 6.114 to 6.758
     - 6.433
     - 6.450
     - 6.445
     - 6.456
     - 6.452
     - not run
     - ringdown_b1_extracted
   * - biquad 2, f0 (kHz)
     - row f0_biquad2, 398 to 402
     - 399.788
     - 399.843
     - 399.859
     - 399.884
     - 399.874
     - 399.806
     - ringdown_b2
   * - biquad 2, Q
     - row q_biquad2, 6.114 to 6.758
     - 6.448
     - 6.455
     - 6.464
     - 6.469
     - 6.462
     - 6.448
     - ringdown_b2

The derived lines are read from the figures that the benches print. In
ota_range the output common mode less VCMO is outcm_v less vcmo_v, with the
CMFB node held by a DC servo. In ota_startup it is the difference of the two
working levels (outcm_working_mv_from_vdd_half less
vcmo_working_mv_from_vdd_half), with one OTA in its switched OTA1 network.
The clkgen delays are the bench's own edge times less the middle of the
clock edge at two periods (0.3338 us). The ADC connects 10 ns and opens 60 ns
after the falling clock edge (Breqo datasheet, section 3), away from both
edges that these two delays time, so they are records only. clkgen and tgate hold no
kit resistor or capacitor, so slow_mos_fast_rc repeats slow_cold and
fast_mos_slow_rc repeats fast_hot for them.

Every run ended with exit 0 and printed every figure of the table. None
stopped with "timestep too small", fast_hot_low included.

4 Findings
==========

4.1 clkgen lag above 2 ns at fast_hot_low
-----------------------------------------

At fast_hot_low the delayed phases fall 2.08 ns after the advanced ones,
above the clock generator's own target of 1 to 2 ns (runs/clkgen). The gap
between phases stays at 3.51 ns, so no row or other block target is
affected. The lag is 1.87 ns at fast_hot and
grows by 0.21 ns when the supply falls to 1.14 V, because the lag stage is a
starved inverter pair (L 0.5 um) into MOS gate loads. The smallest mend
proposed is to shorten the lag loads from 2u x 0.55u to 2u x 0.5u. That
removes about 9% of the load, which should bring fast_hot_low under 2 ns and
leave slow_cold near 1.7 ns, inside the target. It was not made or run.

4.2 OTA gain at the ends spreads 8.1 dB over the corners
--------------------------------------------------------

The gain at 0.25 V a side meets 60 dB at every corner, but it ranges from
64.07 dB at fast_hot_low to 72.16 dB at slow_cold. The gain at zero output
spreads 5.0 dB (69.14 to 74.13 dB), inside the 6 dB of the target line. The
error budget (Breqo architecture, section 5) counts the spread of the centre
gain, and at fast_hot_low both biquads stay within 0.03% of f0 and 0.4% of Q
of their slow_cold figures. If the 6 dB applies to the ends as well,
fast_hot_low misses it by 2.1 dB.

The cause is headroom. The 60 dB window of the output common mode (gain at
0.25 V a side read from the cmrow lines of ota_range, linear between 20 mV
steps) is 0.479 to 0.578 V at fast_hot_low, 99 mV wide, against 0.458 to
0.675 V at tt. The upper end is 38 mV above the working output common mode
and the lower end 60 mV below it, so the PMOS side of the output stack limits
first, and VCMO sits 16.6 mV above the window's centre. The smallest mend
proposed is to look first at the cascode bias of that stack (VBPC), so that
its current sources keep their drain-source margin at 1.14 V with fast, hot
transistors, and to rerun ota_range at fast_hot_low. It was not made or run.

The windows at the other crossings are 0.512 to 0.685 V (fast_mos_slow_rc,
VCMO 3.6 mV above the centre), 0.404 to 0.672 V (slow_mos_fast_rc, VCMO 5.3
mV below) and 0.427 to 0.661 V (slow_cold, VCMO 10.0 mV below).

4.3 Extracted biquad 1 loses more Q at slow_mos_fast_rc
-------------------------------------------------------

The extracted biquad 1 rings 0.05% to 0.07% higher in f0 and 0.19% to 0.38%
lower in Q than its schematic at the same corner. The Breqo architecture, section 5, allows 0.10% of f0 and 0.3% of Q for the
parasitic spread, extracted layout against schematic included. At
slow_mos_fast_rc the Q shift of -0.38% exceeds that share, although Q (6.445)
stays well inside the row.

The shift of each crossing is listed in the table below, from the
ringdown_b1 and ringdown_b1_extracted runs of that corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - f0 shift
     - Q shift
   * - fast_hot_low
     - +0.065%
     - -0.27%
   * - fast_mos_slow_rc
     - +0.052%
     - -0.18%
   * - slow_mos_fast_rc
     - +0.073%
     - -0.38%
   * - slow_cold
     - +0.061%
     - -0.23%
   * - tt
     - +0.063%
     - -0.17%

The Q shift grows with best-case capacitors and with slow transistors. The
first points at wiring capacitance that does not shrink with the units. The
smallest mend proposed is in the array: equal wiring capacitance per unit on
E and D, so that their ratio stays exact when the unit's area term moves with
the capacitor corner, and the extracted ring-down rerun at slow_mos_fast_rc.
It was not made or run.

5 Whole-filter ring-down at ss, 85 C and 1.14 V
===============================================

``make crossing-ringdown`` runs the sign-off ring-down (benches/ringdown.sp)
on the sign-off view, biquad 1 and the OTAs of biquad 2 extracted, with
slow_cold's models and supply at 85 C. It was run once, with the ADC
connected 10 ns and opened 60 ns after the falling clock edge and both
outputs read at that opening, and its output is kept in
ringdown_slow_hot_low.txt. The table below gives its figures.

==============  ==========  ======  ==========  ======
Corner          f0 b1 kHz   Q b1    f0 b2 kHz   Q b2
==============  ==========  ======  ==========  ======
ss, 85 C        399.689     6.451   400.014     6.455
==============  ==========  ======  ==========  ======

Both biquads hold their pole frequency within 0.08% and their Q within 0.3%
of the design values, so every ring-down row is met at this crossing.

6 Not run
=========

The following were not run at the crossings: the OTA settling bench
(ota_settle.sp), the OTA DC bench, the rail recovery, mismatch samples and
the whole-filter benches other than the ring-down of section 5. The extracted
biquad 1 was not run at fast_hot, where CI runs it. seq is logic and has no
corner.

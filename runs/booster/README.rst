.. ============================================================================
.. README.rst  --  booster loop gain at the three corners
.. ============================================================================

==============================
Booster loops of the OTA
==============================

1 Bench
=======

Each NMOS cascode of the OTA (MN5, MN6) is regulated by its own booster
(MB1 to MK1 on the P side, MB2 to MK2 on the N side). The booster bench
(benches/booster.sp) breaks each of these local loops at the booster input,
between the folding node (FP, FN) and the gate of MB1 or MB2, with
Middlebrook's voltage and current injection. The rest of the OTA, the
differential loop and the common-mode loop stay live, with the OTA in its own
biquad network as in the loop bench: kit capacitor arrays of the corrected
counts, switches held in each phase, the next-stage load and its own bias
cell. Each OTA of each biquad is run in its transfer and its hold state, and
each side separately, which gives 16 loops per corner.

The break needs an OTA whose booster inputs are ports. That OTA (ota_break)
is typed out from the OTA's own device table (cells/ota_table.tcl) and
differs from ota only by the ports SENSEP and SENSEN on the gates of MB1 and
MB2. The biquad core around it is generated from spice/biquad_core.spice by
scripts/gen_break_core.tcl.

All figures below come from the schematic view. The OTA's layout has no
booster input port, so the extracted OTA cannot be broken there, and bias,
tgate and the capacitor arrays are schematics in signoff/ota.toml anyway.

2 Runs
======

The three corners were run in one command on the state of commit ff53294:

.. code-block:: sh

   signoff sim signoff/ota.toml booster --corner tt,slow_cold,fast_hot \
       --samples 0 -j 2 --out build/signoff/booster

Each corner took about 100 s of one core and under 1 GB. The figure lines of
each run's log (``grep '^booster'`` of run.log) are kept here as tt.txt,
slow_cold.txt and fast_hot.txt. Every one of the 16 loops crossed 0 dB, and
no log holds a failed measure.

Both rows of the OTA's configuration were then judged together on the same
state:

.. code-block:: sh

   signoff run signoff/ota.toml --only spec -j 2 --out build/signoff/ota_spec -v

That run took 598 s on two cores. It gave booster_phase_margin 70.751 to
71.469 deg and ota_phase_margin 83.503 to 85.547 deg over the three corners,
the latter on the extracted OTA. Both rows are met on the schematic and both
fail as sign-off items, because bias, tgate, the capacitor arrays and
ota_break have no layout. The row for ota_phase_margin is on the pending
list for that reason, and booster_phase_margin needs a row of the same kind.

3 Results
=========

The table below gives the worst phase margin and the lowest unity-gain
frequency over the 16 loops at each corner, against the project's row
booster_phase_margin (at least 60 deg).

.. list-table::
   :header-rows: 1

   * - Corner
     - booster_pm_deg (deg)
     - booster_ugf_mhz (MHz)
     - Low-frequency loop gain (dB)
     - Status
   * - tt
     - 71.15
     - 17.90
     - 26.79 to 26.86
     - met on the schematic
   * - slow_cold
     - 71.47
     - 18.81
     - 26.90 to 26.94
     - met on the schematic
   * - fast_hot
     - 70.75
     - 17.17
     - 26.33 to 26.43
     - met on the schematic

The worst margin is always OTA2 in its hold state, in either biquad. The
table below gives each case at fast_hot, the corner with the lowest margin.
The P and N sides agree to the printed digits in every case, because the
network and the operating point are symmetric and no mismatch is drawn.

.. list-table::
   :header-rows: 1

   * - Case
     - UGF (MHz)
     - Loop gain at 100 Hz (dB)
     - Phase margin (deg)
   * - biquad 1, OTA1, transfer
     - 17.18
     - 26.33
     - 72.93
   * - biquad 1, OTA1, hold
     - 17.52
     - 26.43
     - 71.22
   * - biquad 1, OTA2, transfer
     - 17.27
     - 26.34
     - 72.41
   * - biquad 1, OTA2, hold
     - 17.75
     - 26.43
     - 70.75
   * - biquad 2, OTA1, transfer
     - 17.17
     - 26.33
     - 72.96
   * - biquad 2, OTA1, hold
     - 17.42
     - 26.43
     - 71.33
   * - biquad 2, OTA2, transfer
     - 17.28
     - 26.34
     - 72.38
   * - biquad 2, OTA2, hold
     - 17.74
     - 26.43
     - 70.75

The loop gain of every case at tt was also written out point by point in a
scratch copy of the tt run (build/me/curve, not committed). Each loop falls
from one dominant pole near 1 MHz, crosses 0 dB once near 18 MHz and stays at
least 20 dB below 0 dB from 100 MHz up to 10 GHz. The other corners were
checked only through their printed figures.

4 Placement against the main loop
==================================

The loop bench run at tt on the extracted OTA (``signoff sim
signoff/ota.toml loop --corner tt --samples 0`` on commit 45ae579, figure
lines in loop_tt.txt) puts the differential crossover of the eight cases at
21.1 to 51.7 MHz, with a worst margin of 84.3 deg. Every booster crossover
(17.2 to 19.4 MHz over the corners) is therefore below the crossover of the
differential loop around the same OTA. This does not bear on stability, but
the pole-zero doublet of each regulated cascode then lies inside the
closed-loop bandwidth and settles with a time constant near that of the
booster loop, about 9 ns. No row
judges that tail directly. It reaches the filter only through the ring-down
and response rows, which run the whole biquads.

The booster capacitors CB1 and CB2 are not what holds the crossover down.
Two scratch copies of the tt run folder were run again by ngspice with only
those capacitors changed in the OTA's netlist (cells.spice of the copy,
``ngspice -b run.sp``). The table below gives their figures, kept as
tt_cb_2u.txt and tt_cb_none.txt.

.. list-table::
   :header-rows: 1

   * - CB1 and CB2
     - booster_pm_deg (deg)
     - booster_ugf_mhz (MHz)
   * - 4u x 4u (as drawn)
     - 71.15
     - 17.90
   * - 2u x 2u
     - 66.99
     - 22.65
   * - removed
     - 65.22
     - 24.95

Even with no capacitor the crossover stays near 25 MHz, because the gate
capacitance of the 40 um cascode loads the booster output. Placing the
booster crossover above the differential crossover would take more booster
current or a smaller cascode, which changes the OTA's operating point and
was not tried.

5 Not run
=========

The booster loops were not run on an extracted view, with mismatch samples,
or with a fault that moves them. The booster compensation was left as it is
because every margin is above 60 deg.

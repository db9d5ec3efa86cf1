.. ============================================================================
.. failures.rst  --  design failures met on the way, with cause and fix
.. ============================================================================

===========================
Breqo design failure notes
===========================

1 Circuit
=========

1.1 First-cut damping gave Q 2.5
--------------------------------

The plan's first cut (E about 20 and an input capacitor of about 62 units)
gave f0 407.6 kHz and Q 2.51 in the section as built. The cause is the
damping arrangement: with E switched around the first integrator, so that it
samples a held output, the pole radius is r^2 = 1 - E/D and Q 6.436 needs
E/D = 0.063. The first cut is now computed from the exact z-domain poles
(scripts/firstcut.tcl): E 8, D 127, A = C = 52, B 128 and input 25 units.

1.2 OTA reset dragged VCMO to 0.07 V
------------------------------------

The first OTA tied both outputs to VCMO through switches during reset. The
biquad shorts each integrating capacitor during reset, so the OTA was a unity
follower whose DC mismatch current flowed into VCMO, a 300 kOhm reference.
VCMO sat at 0.07 V in the operating point and the biquad started at the
bottom rail (scratch run build/me/bq1). The output switches were removed: the
common-mode loop now regulates through reset, with refresh capacitors equal
to the sense capacitors so that a wrong charge clears within the reset.

1.3 VCMO settled with a 6 us time constant
------------------------------------------

With 20 pF behind about 300 kOhm, VCMO lagged VDD/2 by 0.36 V at the end of a
10 us supply ramp and needed 17 us more to come within 20 mV, against 20 us
for the whole start-up. The reference string was cut to four 75 kOhm
resistors (tau 1.3 us at tt, corner 126 kHz, VDD to VCMO still -16 dB at
400 kHz).

1.4 Output common mode sits below VCMO
--------------------------------------

The outputs settle 10 to 15 mV below VCMO because the VBN replica is above the
gate voltage at which the sinks balance. Every capacitor that samples an
output and returns to VCMO then pumps that offset into the reference string.
In the whole filter both outputs end 24 mV below VCMO at every corner, so the
start-up row fails (24.8 us, the whole record). Not fixed yet: the replica
needs trimming.

2 Simulation
============

2.1 Transients took six times the planned time points
-----------------------------------------------------

A 0.5 ns print step limits ngspice's largest step to 0.5 ns, which forced
about 490 time points per clock period with clkgen instead of about 80. The
benches now use a 10 ns print step, trapezoidal integration at reltol 1e-3 and
KLU (dropped later, section 2.4). Against gear at reltol 1e-4 the sampled
outputs differ by 0.02% of the peak, and a biquad with clkgen runs four times
faster (build/me/speed).

2.2 A search stopped on a repeated time point
---------------------------------------------

Two time points closer than wrdata's printed digits come out equal, and the
record reader took that as time running backwards. The first search run
stopped with an error at its eighth evaluation. The reader now keeps the
later of two equal time points and still fails on time that decreases
(tests spice_readdata_repeated_time and spice_readdata_time_backwards).

2.3 A switch parameter named ln
-------------------------------

The transmission gate's length parameter was first called ln, which ngspice
reads as its logarithm function ("Expression err: ln"). The parameters are
wnmos, lnmos, wpmos and lpmos.

2.4 Timestep too small at clock edges
-------------------------------------

With KLU, eleven of the first full sign-off runs stopped with "Timestep too
small" at a clock edge (ring-down at fast_hot, every supply-rejection sample,
response and IM3 at fast_hot), next to singular-matrix warnings on the
internal nodes of the bias resistors. Gear integration alone did not cure it.
The sparse solver with a 1 TOhm shunt on every node (rshunt) ran the IM3 and
supply-rejection cases through (build/me/ts, cases M3 and P2), so the benches
no longer ask for KLU. The ring-down at fast_hot still stops at 2.34 us in
the CI run of this state. A largest time step of 2 ns (tran 10n 25u 0 2n)
runs that deck through (build/me/ts2, case T) but is not applied yet, so the
ring-down rows at fast_hot stand on the pending list.

2.5 The sequencer tripled the whole filter's time points
--------------------------------------------------------

seq in d_cosim raised 30 periods of the whole filter from 3,359 time points
and 76 s to 10,855 points and 229 s (build/me/speed2); hysteresis on the
bridges changed nothing. At that cost the response, supply-rejection and IM3
benches would not fit in CI. They now use breqo_core and drive RST_INT from
the testbench with the sequencer's timing, and the sequencer runs in the
start-up bench, where its reset sequence is what is measured. This stands on
the pending list.

2.6 A goal on a bench figure
----------------------------

A [[goal]] on startup.settled could not be judged, because goals see only the
rows' figures (spec.startup and so on). The goal was removed: the start-up
bench already reports the whole record when an output ends outside the band,
which fails the locked start-up row itself.

3 Layout
========

3.1 Top-plate strips coupled to the next column's bottom plates
---------------------------------------------------------------

The first capacitor array of biquad 1 put its columns 4 um apart with a
grounded Metal5 line between the bottom plates. The extraction gave E-like
couplings of up to 0.81 fF (APT to CPB) and 3.7 fF from OTA1's summing node
to OTA2's output (X1P to V2N), against bounds of 0.1 fF and 1 fF (scratch
extraction in build/extracted). The edge of each column's TopMetal1 strip
sees the next column's bottom plate across the gap, and a Metal5 line does
not screen it: a two-column test gave 0.18 fF for 30 um of column with or
without the Metal5 line (scratch run build/probe/pair). A grounded TopMetal1
strip between the columns removed it, so the columns are now 6.56 um apart
with a grounded TopMetal1 strip over a grounded Metal5 strip between every
two of them. The worst E-like coupling fell to 0.079 fF.

3.2 Risers beside the plates of a longer column
-----------------------------------------------

The remaining E-like couplings (EPT to APB 0.079 fF, APT to CPB 0.057 fF)
came from the Metal4 risers that take a short column's plates out under its
dummies, beside the bottom plate of a longer neighbour. Grounded Metal4 lines
1.2 um either side of every riser brought every E-like pair below 0.0001 fF
in the extraction.

3.3 Damping capacitor split over two columns
--------------------------------------------

Each column adds about 0.10 fF between its own plates at its ends, on top of
0.19 fF per unit. With E split into two columns of four units a side, E
carried 0.218 fF of parasitic per unit against 0.203 fF for D, so E/D rose
by 0.23%. The extracted biquad 1 rang down with Q 6.433 against 6.459 on the
schematic at tt (-0.40%), more than half of the 0.3% that the Breqo
architecture, section 5, gives the parasitic spread (scratch runs
build/signoff/b1ext_tt and b1sch of that state). E now takes one centre
column a side, which brings its parasitic to 0.205 fF per unit, and A moved
to the two columns beside it (25 and 24 units).
After the move, Q of the extracted biquad 1 is 0.12% below the schematic at
tt but 0.41% below it at slow_cold (runs/biquad1/summary.txt). Extracted
capacitance to ground put on the schematic explains 0.06% of that, so the
cause is not found yet.

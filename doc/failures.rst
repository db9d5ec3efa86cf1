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
In the whole filter both outputs ended 24 mV below VCMO at every corner, so
the start-up row failed (24.8 us, the whole record). The VBN replica now sits
with its drain at VBNC, as the regulated sink drain does, the sinks run near
weak inversion so that a current error moves their gate little, and no plate
returns to VCMO any more (section 1.7). At tt both outputs now end 4.1 mV
below VCMO and the start-up takes 12.34 us (schematic, runs/range_reset).

1.5 The output range ended 0.36 V above ground at slow_cold
-----------------------------------------------------------

Each NMOS cascode of the first OTA was regulated by a single NMOS booster with
its gate on the sink drain, so the sink drain sat at the booster's own
gate-source voltage (about 0.25 V) and the lowest usable output at 0.355 V at
slow_cold and 1.14 V. With the output common mode below VDD/2, the IM3 swing
reached that edge, the OTA gain fell to 39.7 dB there and IM3 was -53.7 dBc
against -55 dBc in the first whole-circuit sign-off run. Each booster is now a
PMOS-input differential stage that holds the sink drain at VBNC (2 uA through
85 kOhm of rppd, 0.149 V at slow_cold), and the PMOS cascodes were widened for
a lower saturation voltage. With ±0.25 V a side about the working output
common mode the OTA gain is now 72.2 dB at slow_cold, 70.3 dB at tt and
68.3 dB at fast_hot (block bench, schematic, runs/ota_range). VCMO is no
longer VDD/2 but is taken from replicas of both ends of the output range in
bias. It lies 0.5 mV from the centre of the 60 dB window at tt and about
10 mV from it at slow_cold and fast_hot, in a window 0.22 to 0.23 V wide.

1.6 The reset dragged VCMI 140 mV high
--------------------------------------

The first reset shorted each summing node to the opposite output while the
phases ran on. Every OTA then followed at about 0.57 V, and the OTA-side
plates, returned to VCMI in every period, dragged VCMI from 0.30 to 0.44 V, so
READY rose with VCMI 140 mV above its working level. The reset now shorts the
two summing nodes of each OTA together and its two outputs together. That
clears every integrating capacitor differentially and leaves both common
modes to the CMFB and the references. In the
start-up bench at tt, VCMI is 6.3 mV high and VCMO 7.9 mV low when READY
rises, and both are within 2 mV of their working levels at the end
(schematic, runs/range_reset). The same deck with slow_cold models at -40 C,
but at 1.2 V, gives VCMI 10.6 mV high and VCMO 16.2 mV low at READY, because
both references are still settling after the supply ramp. That misses the
10 mV asked at READY and is not mended yet, and the slow_cold corner itself
(1.14 V) has not been run.

1.7 Signal charge pumped VCMO low
---------------------------------

In the first biquads 251 units a side returned their signal-side plates to
VCMO in their idle phase (3.2 pF at 6 MHz, about 52 kOhm against the string's
75 kOhm), so every output common-mode offset was pumped into the reference and
VCMO settled about 1.4 times that offset low. The signal-side plates of each
pair are now shorted together in their idle phase, which gives the same
differential charge and sends none to VCMO. The next-stage load of the
ring-down bench and the correction's deck follow the same rule. While the filter
clocks, every reference (VBP, VBPC, VBNC and VBN of the four branch sets,
VCMO and VCMI) stays within 2.1 mV at tt of the same reference in a steady
bias cell (schematic, runs/range_reset).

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
runs that deck through (build/me/ts2, case T) but was not applied then.

The stop is a NaN: a floating-point trap preloaded into ngspice found the
first invalid operation to be a log of a negative argument inside the PSP
model, in the PMOS of a transmission gate that was on, reached by a Newton
iterate at the clock edge (the OSDI models have no voltage limiting). Every
transient bench now limits the step to 5 ns, which moves the typical
ring-down f0 by 0.0005% at most and costs 3% in run time (runs/fast_hot).

2.5 The sequencer tripled the whole filter's time points
--------------------------------------------------------

seq in d_cosim raised 30 periods of the whole filter from 3,359 time points
and 76 s to 10,855 points and 229 s (build/me/speed2); hysteresis on the
bridges changed nothing. At that cost the response, supply-rejection and IM3
benches would not fit in CI, so for a while they drove RST_INT from the
testbench.

The cause is not the sequencer. When a circuit holds any XSPICE device,
ngspice lowers the truncation-error tolerance trtol from 7 to 1 for the whole
circuit and prints "Reducing trtol to 1 for xspice 'A' devices"; an explicit
trtol option is overridden too. Over 2 us of clkgen alone (build/me/x), a lone
adc_bridge on VSS raised the time points from 1,825 to 6,083, exactly what
trtol 1 gives without any bridge, and `set xtrtol=7` in the deck's control
section brought them back to 1,825. Every whole-filter bench now runs breqo
with seq in d_cosim and sets xtrtol to 7, the value of the benches without
XSPICE devices.

2.6 A goal on a bench figure
----------------------------

A [[goal]] on startup.settled could not be judged, because goals see only the
rows' figures (spec.startup and so on). The goal was removed: the start-up
bench already reports the whole record when an output ends outside the band,
which fails the locked start-up row itself.

2.7 Ideal ADC phases moved biquad 2 by 1%
-----------------------------------------

The third clkgen that clocked the benches' ADC load was replaced by ideal
phases. With the ADC sampling from 3 ns after the clock's falling edge to its
rising edge, the 60-period ring-down at tt gave biquad 2 at 403.94 kHz and Q
6.388, against 399.90 kHz with the same ADC load on clkgen's own phases
(build/me/rd_new and rd_t1). Starting the ADC's sampling 10.5 ns after the
falling edge, after clkgen's P2 has risen, changed nothing (403.93 kHz,
rd_t2). The cause is the end of the sample: the ADC switch opened at the
clock's rising edge, 5 ns before biquad 2's own P2D switches, so its charge
injection landed on the output while E and C were still sampling it. The ADC
was then opened 6.5 ns after the rising edge, after P2D had fallen at every
corner on clkgen's own bench (4.9 to 5.7 ns) and before P1 rose (7.9 ns at
the earliest), which gave 399.857 kHz and Q 6.456 (rd_t3). That instant
did not hold under the whole filter's load (section 2.20).

2.8 Long benches passed signoff's run limit under load
------------------------------------------------------

With the other work on the machine, the start-up bench at tt and the IM3
bench at slow_cold both stopped at signoff's 30-minute run limit and gave no
value. The ring-down at tt took 640 s against 305 s in the clean-clone CI run
for about the same number of time points, so the load roughly doubled every
run time. The decks that signoff wrote were run again by ngspice without a
limit (2,368 s of CPU for the start-up at tt, 2,714 s for IM3), and their
figures are recorded in runs/range_reset. Those runs predate xtrtol 7 in the
benches with seq (section 2.5) and the lengths of the Breqo architecture,
section 7 (runs/bench_lengths).

2.9 Initial conditions on nets that the extracted view renames
--------------------------------------------------------------

The benches set the start of the switched-capacitor nets of both biquads with
.ic. In the extracted biquad 1 those nets are renamed, and in a fault copy,
where the layout no longer matches the patched schematic, they have no names
at all. ngspice ignored the missing nodes in the whole-filter benches and
stopped with an .ic syntax error in the fault copy, so the damping fault gave
no value. The .ic lines now name only top-level nets and biquad 2, and
biquad 1 starts from its reset. At tt the 60-period ring-down moved by
+0.003 and -0.002 kHz in f0 and by less than 0.002 in Q (schematic view of
the rest, build/me, runs/bench_lengths).

2.10 A fault in the core could not move the drawn biquad
--------------------------------------------------------

The damping-phase fault patches biquad_core.spice, and it was aimed at Q of
biquad 1. Biquad 1 is simulated from its layout, so the patch reached only
biquad 2, which then oscillated (pole radius 1.03 a period). The ring-down
fit stopped with an error on a growing oscillation, and a fault that ends in
no value is not caught. The fit now returns the unstable pair with a negative
Q (-6.53 for biquad 2 at tt), and the fault is aimed at Q of biquad 2.

2.11 Letters in a control-block test are vectors
------------------------------------------------

The first booster bench chose its injection with ``if $kind = v`` and its
side with ``if $s = p``. ngspice reads a bare word on the right of such a
test as a vector, found none, and printed only a warning, so no break was
injected and every case came back with a flat 0 dB or with no crossover.
A second slip in the same deck compared against ``{$plot}.vector`` inside
``if``, where the braces are not taken away. The bench now loops over
numbers and keeps the worst margin in a shell variable. The failed runs
were scratch runs at tt and were not kept.

2.12 Wider OTA fingers moved the output common mode
---------------------------------------------------

Magic extracts every gate finger as a PSP instance of its own, while the
schematic holds a device of 16 fingers as one instance. The drawn OTA held
153 transistors against 32 in the schematic, and the extracted biquad 1 held
370, so every bench with a drawn OTA paid for each finger. The OTA was
redrawn in fingers of 12 to 24 um (57 transistors, biquad 1 178), which cut
the whole filter's 60-period ring-down at tt from 546.8 to 350.9 s.

The wide fingers no longer matched the bias cell's unit devices (4 um for the
PMOS sources, 6 um for the sink replica), and the kit's model gives a
different gate voltage for the same current density at the wider finger. In
the OTA block bench at tt the output common mode moved from 5 to 38 mV below
VCMO and the OTA current fell from 64.3 to 58.3 uA (schematic, ng only).
The whole-filter start-up bench then ended with its outputs 42 to 46 mV
below VCMO and never settled, on the schematic and on the extracted view.
The wide-finger layout was withdrawn. Its record is runs/biquad1/wide_fingers.txt.
A layout with fewer transistors must keep the unit finger of every mirrored
device equal to its bias replica.

2.13 A looser Newton tolerance stopped a mismatch sample
--------------------------------------------------------

The ring-down bench first took reltol 2e-3 together with trtol 20, which
moved f0 and Q at tt by less than 0.02 kHz and 0.005. In the clean-clone CI
of commit b8b427c, mismatch sample 8 at tt stopped with timestep too small
(6.25e-21 s at node vdd, 2.513 us, a rising clock edge), the failure that the
5 ns step limit had cured at fast_hot, so both sigma rows gave no value. The
same deck ran through with trtol 20 and the default reltol, and with the
default options. The ring-down benches now take trtol 20 alone.

2.14 Biquad 1 alone rang under the trapezoidal rule
---------------------------------------------------

In the clean-clone CI of commit f633ef9, the ring-down of biquad 1 alone
(ringdown_b1.sp, 43 periods, trtol 20, biquad 1 started from its reset with
no .ic) left a fit residual of 2.01e-3 and 2.48e-3 of the amplitude at
slow_cold and fast_hot, above the fit's 2e-3 guard, so f0_biquad1 of the
biquad 1 configuration gave no value. The same deck at slow_cold with the
60-period timing (reset to period 16) still left 2.55e-3, a hand run of
signoff's deck. The whole-filter ring-down, with both biquads, ran through
at every corner and sample.

The residual had no shape of a second mode. With trtol 20 and a 5 ns step
limit, the trapezoidal rule let biquad 1 alone ring from point to point by
about 1e-4 V near the sample instants, and at tt it put f0 0.039% low against
a run with trtol 7 and a 1 ns limit. In the whole filter, biquad 2 and its
load hold the step down, so the ringing stayed below the guard there. The
bench now takes a 2 ns step limit, which gave spreads of 0.5e-4 to 1.1e-4 at
the three corners and came within 0.002 kHz of the reference at tt
(runs/bench_lengths, section on the step limit).

2.15 Unequal supply coupling of the drawn halves
------------------------------------------------

With biquad 1 extracted, supply rejection at 1 MHz fell to 28.2 to 33.5 dB
over the mismatch samples of the three corners, against 51.3 dB on the
schematic view. The drawn cells coupled the two halves of each pair
unequally to VDD, so the supply tone became a differential signal. The
summing nodes carried most of it: the OTA's INP gate line ran along the top
of the input pair, facing the VDD well, while INN faced the ground tie below,
which gave INP 0.52 fF more to VDD than INN. Biquad 1 added 0.34 fF on X1P
and 0.51 fF on X2P, and biquad 2 carried both through its loads. Equalising
only the summing-node couplings in a copy of the extracted netlist raised the
figure at tt from 31.5 to 48.2 dB (runs/psrr_balance).

The OTA now has a second tail tap and a substrate tie between the input pair
and the VDD well, VDD and VSS trunks on both sides with every supply line
running across to both, the trunks of each pair at mirrored places with the
outputs outermost, and the cascode straps fenced by VDD on both sides.
Biquad 1 runs its output risers between grounded Metal5 shields and
its output band between grounded Metal4 lines, mirrors the stubs of the N
half's switches and extends the OTA-side bank past the outer summing-node
risers. The largest remaining summing-node difference is 0.09 fF (X1N to
VDD). The nominal circuit now gives 67.1, 58.4 and 48.6 dB at 1 MHz at tt,
slow_cold and fast_hot, the first and last at the fit's floor. A first try
that ran the OTA's clock lines across both channels coupled one clock
0.57 fF more to OUTP than to OUTN and lost 2.5 dB at tt, and was undone.

2.16 Start-up stopped on the schematic view at slow_cold
--------------------------------------------------------

Run on the schematic view at the three corners (build/views of commit
ec1944a, a record since replaced in runs/views), the start-up
bench stopped at slow_cold with timestep too small at 5.49 us under its
reltol of 2e-3. The extracted view had run through in CI. A copy with the
default reltol ran through (13.01 us), and at tt the default reltol left the
settling time unchanged to 1 ns and cost 1% of run time, so the looser
reltol had bought nothing. The bench now takes the default reltol with
xtrtol 20 (runs/bench_lengths). On commit 31959b3 the schematic view stopped
again at slow_cold, at 5.45 us under the default reltol, and on commit
80dfe63, with biquad 2's loads from the mended layout, it ran through
(runs/views, section 3), so the stop depends on small changes of the
circuit and is not mended.

The same run of the whole-filter ring-down with 30 mismatch samples at
every corner stopped on three of the 60 samples at slow_cold and fast_hot,
at node vdd as in runs/fast_hot. No row asks for mismatch there and the
samples at tt all ran through. A 2 ns step limit or trtol 7 ran the failing
sample through at 40% to 70% more run time, which was not taken. The case
stays on the pending list.

2.17 Biquad 2 carried the OTA's own wiring twice
------------------------------------------------

Biquad 2's wire loads are taken from the extracted biquad 1, whose flat
netlist also holds the wiring inside its two OTAs. Because every
whole-filter bench simulates biquad 2's OTAs extracted, biquad 2 carried
that wiring twice, 44.6 fF on OUTP, 48.0 fF on OUTN and 9.1 and 9.9 fF on
the summing nodes, most of it to the OTA's inner nets. The loads script now
reads the OTA extracted alone, places its couplings through both OTA
instances of the core under Magic's names and subtracts them from biquad 1
pair by pair. Pairs of an inner net come out up to 0.78 fF below zero,
because biquad 1's wiring around the OTA takes over part of their coupling
to the substrate. They are kept negative, so every net keeps its total in
biquad 1. Biquad 2's f0 rose by 0.028 to 0.035 kHz over the three corners
(399.867 to 399.901 kHz at tt) and its Q moved by 0.0012 at most
(runs/loads).

2.18 The damping fault stopped before it ran
--------------------------------------------

Once the benches took the merged netlist of biquad 1 through the
configuration's extracted key, the planted fault damping_phase went
uncaught in the clean-clone CI of commit 88fc973. Its patch switched E on
the wrong phases in the core's schematic only, and signoff checks a given
netlist against the schematic before each run, so all three ring-downs
stopped with "not an extraction of this cell" and no row failed. The patch
now makes the same slip in the core's schematic and in the switch tables of
layout/biquad1.py, and the fault's build (make layout merged) redraws and
extracts biquad 1 again. By hand at tt the slipped circuit rings with Q
-6.52 in both biquads, a growing oscillation, so both Q rows fail.

2.19 Numerical noise set the supply-rejection floor
---------------------------------------------------

After the mend of section 3.4, the clean-clone CI of commit 80dfe63 read
supply rejection at 1 MHz of 36.957 dB on fast_hot sample 2 and 39.903 dB
on tt sample 3, below the row's 40 dB, each at its fit's floor, and a gain
at 400 kHz of 19.832 dB at fast_hot, 0.24 dB below the CI of commit
31959b3. The layout change also changed the dummy count and so the
mismatch draws. The fits' residuals on those records were 18 to 39 uV rms
with jumps of up to 95 uV between neighbouring samples, while the sampled
waveform is flat around each sample instant. Runs of the same decks with
tighter step control (runs/bench_lengths, section "Numerical noise of the
supply rejection and response records") put the gain at fast_hot at
20.06 dB and sample 2's 1 MHz figure at 41.9 to 45.0 dB, so the shortfall is
noise of the transient, not the circuit. No affordable setting lowered the
noise on every record: xtrtol 7, reltol 3e-4 and xmu 0.45 each lowered it
on some samples and raised it on others, and reltol 1e-4, which cleaned
both records it ran, took 2.7 times the time points and stopped the
operating point of tt sample 2. The row psrr_1m went back on the pending
list, after the balanced layout (section 2.15), the step control of the
first cut (runs/bench_lengths) and these settings. Once the benches read the
output where the ADC opens, in the middle of P2 (section 2.20), the floors
fell to 0.5 to 8.1 uV and every sample met the row, the worst at 41.66 dB
(CI of commit 6bbef58).

2.20 The ADC opened on the kick of P2D
--------------------------------------

The datasheet told the ADC to take its sample 5.7 to 7.9 ns after the
rising clock edge, and the benches opened their ADC load 6.5 ns after it.
That window came from clkgen's phases on its 6 pF bench (P2D falling 4.8
to 5.7 ns after the rising edge, runs/clkgen), not from the output, which
still carries the kick of P2D's switches when the ADC opens, about 5% of
the signal at tt. The benches read the output 2 ns before the rising edge,
while their ADC was still tracking, so none saw it. Read where the ADC phase
starts to fall, the response bench gave 20.502, 20.626 and 20.498 dB at tt,
slow_cold and fast_hot against the 20.5 dB bound (runs/adc_timing). Opening
the ADC at the end of P2 instead puts its own kick on the output while C and
E sample it (section 2.7).

The ADC now connects 10 ns after the falling clock edge and opens 60 ns
after it, and every whole-filter bench reads the output where the ADC phase
starts to fall. The response bench reads it there from the phase itself as
well, in the row gain_400k_adc_open. The middle of the phase's fall is no
reading instant, because the output then already carries about 3% of kick
from the ADC's own switch. An opening 50 ns after the falling edge met every
row in the CI of commit 58a80aa, but the output was still settling from the
pull of the ADC's reset load, which is not linear, and IM3 at slow_cold
read -56.45 dBc against -55. An opening 70 ns after it left 0.4% of the
ADC's kick on the output when P2D fell. At 60 ns IM3 at slow_cold reads
-65.87 dBc and the kick has decayed to about 0.2% (runs/adc_timing).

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
After the move, Q of the extracted biquad 1 was 0.12% below the schematic at
tt but 0.41% below it at slow_cold, on the layout of the earlier OTA and
switch set (the records of that state were replaced when the layout followed
the present circuit). Extracted capacitance to ground put on the schematic
explained 0.06% of that. The cause is in section 3.4.

3.4 Top-plate island beside the bottom plate
--------------------------------------------

On the layout of commit 31959b3 the extracted biquad 1 alone rang with Q
0.17% below its schematic at tt and 0.18% below at fast_hot, on a 43-period
ring-down fitted over periods 30 to 42, where both views leave residuals
below 4e-6 of the amplitude (runs/layout_shift). Taking the wiring
capacitance out of a copy of the extracted netlist in groups showed the
cause: with the couplings between signal nets removed, f0 and Q came back to
the schematic's, while removing only the couplings to the clock nets changed
nothing. Among the signal couplings, the parasitic between the two plates of
each capacitor is 0.196 fF per unit plus 0.07 fF per column. E has one
column of 8 units a side, so the constant adds 0.13% to E against 0.03 to
0.04% to A, C and D. Lowering only E's plate coupling by 0.07 fF in the
copy raised Q by 0.14%. The constant came from the Metal5 island under each
column's top-plate via, which faced the end of the bottom plate across a
0.3 um gap: moving the island 1 um further up took 0.069 fF off every
column. The array ring now stands 1.5 um further out at each end, so that
the 32-unit columns of B and D have room for the same island, and the cell
grew from 278.4 um to 281.5 um in height. With the mend the f0 shift is
under 0.02% and the Q shift -0.04% to -0.08% at tt, by step control, and
-0.08% at fast_hot, within half of the share of the Breqo architecture,
section 5 (runs/layout_shift).

4 Corner crossings
==================

4.1 clkgen lag above its target at fast_hot_low
-----------------------------------------------

With ff transistors at 85 C and 1.14 V, the delayed phases fell 2.08 ns
after the advanced ones, against the clock generator's own target of 1 to
2 ns and 1.87 ns at fast_hot (schematic, build/crossings/clkgen_fast_hot_low,
runs/crossings). The starved lag inverters slow down more than the supply
falls. The gap still holds. Not mended: the proposed fix
is lag loads of 2u x 0.5u in place of 2u x 0.55u, which has not been run.

4.2 OTA gain at the ends of the swing at fast_hot_low
-----------------------------------------------------

At ff, 85 C and 1.14 V the OTA gives 64.07 dB at 0.25 V a side against
72.16 dB at slow_cold, an 8.1 dB spread, and its 60 dB window of output
common mode narrows to 0.479 to 0.578 V, with VCMO 16.6 mV above the centre
(schematic, build/crossings/ota_range_fast_hot_low, runs/crossings). The
upper end limits, so the PMOS output stack runs out of headroom first. Not
mended: the proposed fix is a cascode bias (VBPC) that keeps the PMOS
current sources' drain-source margin at the low supply, which has not been
run.

4.3 Extracted Q of biquad 1 at slow_mos_fast_rc
-----------------------------------------------

At ss, -40 C and 1.14 V with best-case resistors and capacitors, the
extracted biquad 1 rang down with Q 6.445 against 6.469 on the schematic
(-0.38%), above the 0.3% that the Breqo architecture, section 5, gives the
parasitic spread (build/crossings/ringdown_b1_extracted_slow_mos_fast_rc,
runs/crossings). The cause was the plate coupling of section 3.4. On the
mended layout, a 43-period ring-down at slow_mos_fast_rc with trtol 7 and a
1 ns step limit gave Q 6.4652 on the schematic (residual 2.6e-7) and 6.4547
extracted (1.7e-5), -0.16%, within the share (scratch copies of signoff's
slow_cold decks with the best-case resistor and capacitor sections, not
kept; runs/layout_shift).

5 Model, logic and drawn cells
==============================

5.1 The OTA gain bench lost its operating point at slow_cold
------------------------------------------------------------

With the four OTAs of the model's gain bench on one bias cell, each held by
its own output servo, the DC operating point failed at slow_cold ("timestep
too small", trouble at node IBIAS) at every tolerance tried (reltol 1e-6 and
1e-5, gmin and source stepping), while one OTA alone converged. Each OTA now
has a bias cell of its own and takes its own branch set from it
(benches/model/gain.sp), and the bench gives 74.15 dB at slow_cold, as the
OTA's block bench does.

5.2 The settling bench lost its operating point below reltol 1e-4
-----------------------------------------------------------------

The settling error is some ten microvolts of an 80 mV step, so the settling
bench was first run at reltol 1e-6 and then 1e-5. Both stopped in the
transient's operating point. At reltol 1e-4 the bench runs through, and its
errors (1.3e-4 and 3.4e-4 of OTA1 and OTA2 at tt in a scratch run) are 1.5
to 2.4 times those at the default 1e-3, so the numerical part of the figure
is near 1e-4. Its share of
the pole frequency is below 0.01% at every corner (runs/model_records).

5.3 A gate cell parameter named ln stopped ngspice
--------------------------------------------------

The first drawn gate cells passed their sizes as wn, ln, wp and lp. ngspice
reads ln in an expression as its logarithm, and the first ring-down stopped
with a fatal formula error. The parameters are now wnmos, lnmos, wpmos and
lpmos, as on the tgate symbol.

5.4 Icarus reads a concatenation as unknown
-------------------------------------------

In Icarus 13, $isunknown({rst_int, ready}) returned 1 with both bits known,
which would count failures in the reset test of a correct sequencer. The
test checks each output on its own (rtl/tb/tb_seq_reset.sv).

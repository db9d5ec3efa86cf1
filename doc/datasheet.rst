.. ============================================================================
.. datasheet.rst  --  Breqo channel-select filter datasheet
.. ============================================================================

=============================================
Breqo channel-select filter for IHP SG13G2
=============================================

1 Description
=============

Breqo is the channel-select filter of a low-IF receiver. It is a
fourth-order switched-capacitor band-pass made of two cascaded, fully
differential Fleischer–Laker biquads of the E type, both tuned to a pole at
400 kHz with pole Q 6.436, so the cascade has an overall Q of 10 and 20 dB
of gain at its centre. The clock is 6 MHz. The IP runs from a 1.2 V supply
that it shares with the modem's logic, takes a 10 uA bias current, and
drives the sampling load of the ADC that follows it.

The capacitor ratios are corrected by simulation in the loop. A differential
evolution written in Tcl, refined by a Nelder–Mead simplex, drives
transistor-level ngspice transients of one biquad at a time and searches its
capacitors A, C and D on the unit grid, so finite OTA gain, settling, switch
resistance and parasitics are absorbed into the unit counts at the typical
corner. The input capacitor is then set from the measured gain. Robustness
over corners comes from the OTA and switch margins, because the corrected
counts are fixed in silicon.

2 Block diagram
===============

.. code-block:: text

                +-----------+       +-----------+
     INP/INN -->|  biquad1  |------>|  biquad2  |--> OUTP/OUTN --> ADC load
                | OTA x2,   |       | OTA x2,   |    (opens 60 ns after CLK falls)
                | caps_b1   |       | caps_b2   |
                +-----^-----+       +-----^-----+
                      |  P1, P2, P1D, P2D, RST |
                      +-----------+-----------+
                            +-----+-----+
     CLK ------------------>|  clkgen   |
                            +-----^-----+
                                  | RST_INT
     RST_N ---> seq ---> logbuf --+---------------------------------> READY
     IBIAS ---> bias: one cascode branch set per OTA, VCMO, VCMI

Each biquad holds two integrators that transfer on alternate phases. OTA1
integrates into D on P1 (clock high) and drives the biquad output. OTA2
integrates into B on P2. A and C are delay-free, E damps OTA1 and the input
capacitor G samples the input on P2 and delivers its charge on P1, so every
switched capacitor samples an output while that output is held. The switches
on the OTA side open on the advanced phases and those on the signal side on
the delayed phases, which keeps charge injection independent of the signal
to first order.

The unit capacitor is a 2 um by 2 um cap_cmim. The unit counts of each
capacitor are given in the table below.

=========  =========  ==========  ==========
Biquad     A / C      B / D       E / G
=========  =========  ==========  ==========
biquad1    49 / 56    128 / 128   8 / 25
biquad2    56 / 49    128 / 128   8 / 25
=========  =========  ==========  ==========

After RST_N rises, the sequencer seq holds RST_INT for 16 clock periods. The
reset shorts the summing nodes and the outputs of each OTA pair together and
presets the common-mode feedback, so both common-mode references stay at
their working levels, and READY rises when the reset ends.

The leaf cells are drawn xschem schematics. The levels above are SPICE, and
the capacitor arrays are typed out from the unit counts by
scripts/gen_caps.tcl.

.. figure:: schematic_ota.png

   The OTA: PMOS input pair, folded cascode with boosted NMOS cascodes, and
   the switched-capacitor common-mode feedback drawn below the VSS rail.

.. figure:: schematic_clkgen.png

   The clock generator: NOR phase gates with cross-coupled delayed phases,
   gap and lag delays, and splitters into true and complement drivers.

3 Ports
=======

The top cell breqo (spice/breqo.spice) has the ports below.

==========  =========  ==========================================================
Port        Direction  Description
==========  =========  ==========================================================
VDD, VSS    supply     1.2 V, shared with the modem logic
INP, INN    input      differential signal, 0.6 V common mode
OUTP, OUTN  output     differential output, sampled 60 ns after CLK falls
CLK         input      6 MHz clock, CMOS levels
IBIAS       input      bias current, sunk by the IP
RST_N       input      asynchronous reset, active low
READY       output     high once the 16-period reset sequence has ended
==========  =========  ==========================================================

Biquad 2 holds the output while CLK is low, and the ADC that follows samples
it there. The instants below are counted from the start of CLK's falling
edge to the start of the edge of the ADC's own sampling switch, with 1 ns
edges. The ADC connects 10 ns after CLK falls, once the filter's P1
switches have opened. Its reset load then pulls the output towards the
common mode, and the output's recovery from that pull is not linear. A
later connection leaves the output too little time to recover before the
opening: with the ADC connected 50 ns after CLK falls, IM3 fails at
slow_cold. That case is not one of the benches, which all connect at 10 ns.
The ADC opens late enough for the output to settle from the pull and early
enough for the output to recover from the ADC's own kick before biquad 2's
delayed phase P2D ends the sampling of C and E.

=====================  =================================  ==============================
Event                  Instant after CLK falls            Bench model
=====================  =================================  ==============================
ADC switch connects    10 ns                              10 ns
ADC switch opens       60 ns, 23.3 ns before CLK rises    60 ns, where every bench reads
ADC reset to VDD/2     between opening and connecting     from 9 ns after CLK rises to
                                                          8 ns after CLK falls
=====================  =================================  ==============================

At the opening the output at tt still lies about 0.25% below the level that
it reaches by the end of P2 (runs/adc_timing). Every row of section 5 is read
at the opening.

4 Operating conditions
======================

The conditions below are those of every bench. The signal source, the clock
and the bias current are fed as a real system would feed them.

=====================  ==============================  ==========================
Parameter              Value                           Bench model
=====================  ==============================  ==========================
Supply voltage         1.14 to 1.26 V, 1.2 V typical   1 Ohm series resistance
Temperature            -40 to 85 C, 27 C typical
Clock                  6 MHz, 50% duty                 1 ns edges through 50 Ohm
Bias current           10 uA                           10 MOhm shunt
Input common mode      0.6 V                           1 kOhm per side
Output load            0.5 pF per side (80 units),     connects 10 ns and opens
                       connects 10 ns after CLK        60 ns after CLK falls
                       falls, reset to VDD/2
=====================  ==============================  ==========================

The three corners of every result are given in the next table.

===========  ========  ===========  ===========  ======  ============
Corner       MOS       R, C, HBT    Temperature  Supply  Name
===========  ========  ===========  ===========  ======  ============
typical      tt        typical      27 C         1.2 V   tt
slow, cold   ss        wcs          -40 C        1.14 V  slow_cold
fast, hot    ff        bcs          85 C         1.26 V  fast_hot
===========  ========  ===========  ===========  ======  ============

5 Electrical characteristics
============================

5.1 Views and runs
------------------

Every transistor figure below comes from the clean-clone CI of commit
6bbef58 (``bash .ci/run``, build/signoff of that clone, not committed). Its
benches simulate biquad 1 extracted from its layout and the OTAs of biquad 2
extracted from theirs, capacitance only, with the parallel fingers of each
device merged. Bias, clkgen, tgate, logbuf and biquad 2's switches and array
are schematics with the kit's junction areas, and biquad 2 carries the
wiring capacitance of the extracted biquad 1 between the same nets. This
view is marked E below. Because those blocks are not drawn, signoff counts
these rows as met on the schematic. A figure marked S is from the schematic
view, M from the real-number model, and N is an estimate from .noise.

5.2 Results
-----------

Minimum and maximum are taken over the three corners and typical is the tt
corner. A row that the specification sets at tt alone has its typical figure
only.

======================================  ======  ========  ========  ========  ==================  ====
Parameter                               Unit    Min       Typ       Max       Limit               View
======================================  ======  ========  ========  ========  ==================  ====
Pole frequency, biquad 1                kHz     399.821   399.904   399.962   398 to 402          E
Pole frequency, biquad 2                kHz     400.140   400.160   400.160   398 to 402          E
Pole Q, biquad 1                                6.449     6.455     6.469     6.114 to 6.758      E
Pole Q, biquad 2                                6.453     6.463     6.476     6.114 to 6.758      E
Gain at 400 kHz                         dB      20.044    20.067    20.071    19.5 to 20.5        E
Gain at 400 kHz, from the ADC's phase   dB      20.045    20.068    20.072    19.5 to 20.5        E
Passband shape, 350 to 450 kHz          dB                0.067               at most 0.5         E
Rejection at 1 MHz                      dB      44.63     44.65     44.65     at least 40         E
Supply rejection, 400 kHz, 20 mV tone   dB      46.8      51.2      54.9      at least 40         E
Supply rejection, 1 MHz, 20 mV tone     dB      41.7      44.8      44.8      at least 40         E
IM3, 380 and 420 kHz tones              dBc     -82.4     -74.8     -65.9     at most -55         E
Tone level at the IM3 test              Vpp     0.4458    0.4464    0.4464    at least 0.4        E
Start-up, to 20 mV of VCMO              us      11.82     12.49     13.32     at most 20          E
OTA phase margin, differential          deg     81.9      82.8      84.0      at least 60         E
OTA phase margin, common mode           deg     80.8      82.2      83.7      at least 60         E
Booster loop phase margin               deg     70.8      71.2      71.5      at least 60         S
Pole frequency, biquad 1 alone          kHz     399.805   399.903   399.904   398 to 402          E
Power                                   mW                0.404               at most 1.0         E
Passband output noise, 380 to 420 kHz   uV rms  2244      2601      2901      at most 400 (goal)  N
Model against transistors, pole         %       0.035     0.044     0.049     at most 0.3         M, E
======================================  ======  ========  ========  ========  ==================  ====

Every row is read at the ADC's opening (section 3). The second gain row
reads it at the instants where the ADC's sampling phase starts to fall,
taken from that phase itself. The supply rejection rows give the worst of
three fixed-seed mismatch samples at each corner, and the model row the
worse biquad's difference at each corner. The worst supply rejection at 1
MHz is fast_hot sample 3 at 41.66 dB, and the fits' floors lie at 0.5 to 8.1
uV.

The IM3 fit takes periods 24 to 174 of the record, from 1 us after the
reset ends, while the tones still build up through the filter: each
biquad's envelope settles with a time constant of 2Q/w0, about 5 us from
the pole frequency and Q above. The IM3 figures therefore lie below the
steady-state IM3, in which the output's recovery from the ADC's pull
(section 3) adds more distortion. No bench of this IP records the steady
state, and this datasheet gives no steady-state IM3 figure.

The booster loops of the OTA are broken in ota_break, the OTA's netlist with
its booster inputs as ports (signoff/ota.toml), so that row is a schematic
figure. The OTA phase margins come from the loop bench of signoff/breqo.toml
and the pole frequency of biquad 1 alone from signoff/biquad1.toml.

5.3 Mismatch
------------

Each unit capacitor and each device draws its own mismatch. The pole
frequency spread was taken over 30 fixed-seed samples of the ring-down at
the typical corner, and the supply rejection over three samples at each
corner.

=================================================  ==========  ===========  ====
Parameter                                          biquad 1    biquad 2     View
=================================================  ==========  ===========  ====
Pole frequency sigma, 30 samples (limit 0.3%)      0.042%      0.037%       E
=================================================  ==========  ===========  ====

5.4 Noise
---------

ngspice has no periodic noise analysis and its devices are silent in a
transient, so the output noise is an estimate. The noise bench
(benches/noise.sp) takes the OTA's output noise in its transfer network from
.noise and the kT/C charge of every switched capacitor, refers both to the
input of each biquad as sampled white noise, and shapes them by the ideal
response. Over 380 to 420 kHz it gives 2601 uV rms at tt and 2244 to 2901 uV
rms over the corners, against the stretch goal of 400 uV rms. The kT/C floor
alone is 829 uV rms at tt, and the OTA noise held on D dominates. The goal
is out of reach within the power row: the kT/C of A and C alone needs three
times the capacitance, and so three times the OTA current, to come near it.

5.5 Power
---------

The supply current of the whole filter, with the clock generator, the bias
cell and the sequencer running, gives 0.404 mW at tt in the response bench.
The plan allocates 0.50 mW to the four OTAs, 0.12 mW to clkgen and the
switch drivers and 0.06 mW to bias and the references.

6 Area
======

Biquad 1 and the OTA are drawn. Their areas are the bounding boxes reported
by signoff (signoff/biquad1.toml, signoff/ota.toml). Every other figure in
the table below is an estimate and is marked as such.

=================  ===========  ============================================================
Block              Area (um2)   Source
=================  ===========  ============================================================
biquad1            66,118       drawn, 234.9 um x 281.5 um (layout/biquad1.py)
ota                7,535        drawn, 75.2 um x 100.2 um, placed twice in biquad 1
biquad2            66,000       estimate: equal to the drawn biquad 1, same unit counts
bias               16,000       estimate: 7,900 um2 of devices (decoupling MOS and MIM, rppd),
                                twice that for spacing and wiring
clkgen, logbuf     1,000        estimate: 125 um2 of gate area at the drawn
OTA's ratio of
                                cell to device area (6.5), rounded up
seq                19,600       estimate: the 140 um die of the stock flow
(flow/config.mk),
                                its core mostly empty
whole IP           169,000      estimate, about 0.17 mm2
=================  ===========  ============================================================

7 Real-number model
===================

7.1 Equations and parameters
----------------------------

model/biquad_model.sv is a real-number SystemVerilog model of one biquad and
model/breqo_model.sv the cascade. The state is the charge on each summing
node. With g(v) = (v + k v^3)/A0 the OTA's input for an output v, each
transfer phase obeys

.. code-block:: text

   D V1' + S1 g1(V1') = D V1 + H1 g1(V1) - E V1 + G VIN - A V2     end of P1
   B V2' + S2 g2(V2') = B V2 + H2 g2(V2) + C V1                    end of P2

where S is the summing node's whole capacitance while the input capacitors
are joined to it and H its capacitance alone. An output that is short of its
step by the settling error eps when the phase ends leaves part of the charge
on the input capacitors, which lose it in their other phase, and the rest
settles while the output is held.

The command bench benches/model.tcl measures every parameter at the corner
through the corner's models and netlists, and takes none from the ring-down
that it compares with:

* the effective capacitances of each array (benches: the capacitor network
  of the extracted biquad 1, and of biquad 2's array with its wire loads,
  switched into the states of P1 and P2, read by AC charge);
* A0 and k of each OTA from a DC sweep of its output over 0.25 V a side
  about the output common mode, each OTA on its own bias branch set
  (benches/model/gain.sp);
* eps of each OTA in its biquad, from a clock whose P1 and P2 are each held
  one period longer so the output settles fully (benches/model/settle.sp).

The parameters are in the table below at each corner, from the model bench
runs recorded in runs/model (capacitances in fF, per side).

==========  =======  =======  =======  =======  =======  =======  ========  =========  =========
Corner      A        B, D     C        E        G        S1       A0 (dB)   eps1       eps2
==========  =======  =======  =======  =======  =======  =======  ========  =========  =========
tt          319.17   833.74   364.76   52.13    162.87   1613.5   72.44     1.3e-4     3.7e-4
slow_cold   348.49   910.33   398.27   56.92    177.83   1739.2   74.15     1.2e-4     4.3e-4
fast_hot    289.83   757.09   331.23   47.34    147.91   1487.8   70.60     1.4e-4     3.0e-4
==========  =======  =======  =======  =======  =======  =======  ========  =========  =========

The table gives biquad 1 and its OTA1 (eps1) and OTA2 (eps2). The unit comes
out at 6.514 fF at tt, and A, B, C and D of biquad 1 hold their unit counts
to 0.002%. E is 0.045% and G 0.022% above theirs, which is the remaining
coupling between their plates and the summing-node wiring.

7.2 Agreement with transistors
------------------------------

The model's ring-down and the transistor ring-down (benches/ringdown.sp,
view E) are fitted alike over periods 15 to 26. The table below gives the
pole frequency of each from the CI of commit 6bbef58.

==========  ==============  ==============  ==========  ==============  ==============  ==========
Corner      biquad 1 model  transistor      difference  biquad 2 model  transistor      difference
==========  ==============  ==============  ==========  ==============  ==============  ==========
tt          399.874         399.904         -0.008%     399.983         400.160         -0.044%
slow_cold   399.895         399.962         -0.017%     399.998         400.140         -0.035%
fast_hot    399.842         399.821         +0.005%     399.960         400.154         -0.049%
==========  ==============  ==============  ==========  ==============  ==============  ==========

The model of biquad 2 is 0.035% to 0.049% low at every corner. The model
holds no ADC load, while the transistors' biquad 2 drives the ADC, whose
opening still leaves about 0.2% of the signal as kick on the output when C
and E sample it (runs/adc_timing). A signal-proportional error of that size
in C raises the pole by about half as much. The model bench at tt with the
ADC opening 50 ns after the falling edge, where less of that kick is left,
put the model of biquad 2 0.004% above the transistors.

With the gate of the NMOS cascode MN5 tied to the wrong bias (the planted
fault of section 10), the model's OTA gain falls to 56.3 dB at tt and 40.8
dB at fast_hot, and its pole follows the transistors to within 0.24%
(runs/model/fault_cascode_bias.txt).

7.3 Records from the model
--------------------------

Records that are too long for CI are made from the model with the recorded
parameters (``make im3-level``, ``make spectrum``, ``make budget``,
runs/model_records). IM3 against output level rises 2 dB a dB as a cubic
should and stays below -55 dBc up to 0.8 Vpp at every corner. At 0.4 Vpp it
reads -89.8, -91.8 and -87.4 dBc at tt, slow_cold and fast_hot. The model's
only nonlinearity is the OTA's static cubic term, and it holds no ADC load,
from whose pull the transistors' output is still settling at the opening.
At the transistor bench's level these figures are therefore 5 to 26 dB
better than the transistors' and can't stand for margin against the IM3
row. The 4,096-period spectrum at 0.4
Vpp has the third harmonic as its largest spur, at -119.2 dBc at tt.

8 Sequencer
===========

seq (rtl/seq.sv) holds RST_INT for 16 periods of the clock after RST_N
rises, through a two-flop synchronizer, and then raises READY. In the filter
benches it runs in ngspice through d_cosim and Icarus, and drives the analog
through logbuf.

The table below gives its own checks, from the CI of commit 6bbef58.

======================================================  ===========  =================
Check                                                   Result       Limit
======================================================  ===========  =================
Self-checking bench around the model and reset test     0 failures   0
Setup and hold slack, slow Liberty, 5% derate           0.296 ns     at least 0
Setup and hold slack, fast Liberty, 5% derate           0.125 ns     at least 0
Routing DRC, antenna and unrouted nets                  0            0
======================================================  ===========  =================

The bench (rtl/tb/tb_seq.sv) checks the reset and release edges, that the
model's output stays at zero while RST_INT is high, the gain of a 400 kHz
tone after READY, and a second reset during operation. The reset test
(rtl/tb/tb_seq_reset.sv) fails on any unknown output from power-up. The
stock OpenROAD flow takes seq through synthesis, placement, clock tree and
routing (flow/run.tcl), and both slacks are the worst hold paths, the setup
slack being about 132 ns.

9 Design
========

9.1 Error budget
----------------

The correction removes the systematic error at the typical corner, so the
budget splits what is left at each corner among its causes. The shares of
the unit-grid rounding, the effective capacitances, the OTA gain and the
settling come from the model (runs/model_records/budget.txt, each effect
added in turn to the unit counts with ideal OTAs). The share of the layout
comes from the schematic-to-extracted comparison of biquad 1 alone
(runs/layout_shift). Switch resistance, charge injection and every effect
the model leaves out are the difference between the transistor ring-down and
the model (section 7.2). Mismatch is the sigma of section 5.3. The table
below gives the pole frequency and Q of biquad 1 in percent.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - Source
     - f0 tt
     - f0 slow_cold
     - f0 fast_hot
     - Q tt
     - Q slow_cold
     - Q fast_hot
   * - unit-grid rounding (model)
     - +0.010
     - +0.010
     - +0.010
     - +0.855
     - +0.855
     - +0.855
   * - effective capacitances (model)
     - +0.001
     - +0.001
     - +0.001
     - -0.045
     - -0.041
     - -0.050
   * - OTA gain and cubic term (model)
     - -0.034
     - -0.028
     - -0.043
     - -0.472
     - -0.384
     - -0.592
   * - settling (model)
     - -0.008
     - -0.009
     - -0.008
     - -0.003
     - -0.004
     - -0.002
   * - switches and the rest (transistors less model)
     - +0.008
     - +0.017
     - -0.005
     - -0.034
     - +0.097
     - -0.006
   * - layout, extracted against schematic (biquad 1 alone)
     - within 0.02
     - within 0.02
     - within 0.02
     - -0.04 to -0.08
     - -0.01
     - -0.08
   * - mismatch, one sigma (30 samples at tt)
     - 0.042
     -
     -
     - no row
     -
     -

The pole frequency of biquad 1 ends 0.010% to 0.045% below 400 kHz and its Q
0.20% to 0.52% above 6.436 over the corners, against the plan's allocation
of 0.30% of the 0.5% row in pole frequency and 2.5% of the 5% row in Q. The
cascade gain at 400 kHz is 20.09 dB in the model at tt, of which the
rounding gives +0.18 dB and the OTA gain -0.08 dB, and the transistors give
20.067 dB at the ADC's opening.

9.2 Layout
----------

Biquad 1 is drawn whole by layout/biquad1.py: both OTAs, the switches, the
common-centroid array mirrored between the two halves with a ring of dummy
units, and the wiring, with the summing-node wires between grounded shields.
Its largest E-like coupling is below 0.0001 fF (bound 0.1 fF) and its
largest output-to-summing-node coupling 0.165 fF (bound 1 fF), from the
coupling list of the extracted netlist (runs/biquad1/coupling.txt).

.. figure:: biquad1_layout.png

   Layout of biquad 1, 234.9 um by 281.5 um.

10 Verification
===============

Every row is judged by signoff on three corners, with the extracted views of
section 5.1, on every landing. The planted faults below are patches applied
to a copy of the project. Each must turn a passing row or check into a
failing one.

.. list-table::
   :header-rows: 1
   :widths: 16 54 30

   * - Fault
     - Slip
     - Caught by
   * - damping_phase
     - E of biquad 1 switched on the wrong phases (schematic and layout)
     - Q of biquad 1, ring-down
   * - cascode_bias
     - gate of the NMOS cascode MN5 on VBPC instead of its booster
       (schematic and layout)
     - Q of biquad 1 at fast_hot, ring-down
   * - unit_wiring
     - one unit of A drawn in a column of C
     - LVS of biquad 1
   * - reset_count
     - the sequencer's hold count one period short
     - logic bench, 4 failures

Every block's shortest bench was also run once outside CI at the corner
crossings (slow and cold, fast and hot at 1.14 V, passives against
transistors, runs/crossings). Two targets of the plan are missed there and
listed in signoff/pending: the clkgen lag at fast and hot with low supply
(2.08 ns against 1 to 2 ns) and the OTA gain spread at the ends of the swing
(8.1 dB against 6 dB). The whole-filter ring-down on the view of section 5.1 was
run once at ss, 85 C and 1.14 V (``make crossing-ringdown``) and gave
399.689 and 400.014 kHz with Q 6.451 and 6.455 for biquads 1 and 2.

11 Typical performance
======================

The plots below are made by ``make plots`` from the records in runs/plots,
which were taken at tt on commit fcdae16, whose circuit the later commits
leave unchanged (view E). Those benches read the output 2 ns before the
rising clock edge and opened the ADC load 6.5 ns after it, not at the
instants of section 3.

.. figure:: response.png

   Measured magnitude response of the whole filter (response bench, six
   tones) over the ideal response of the two sections.

.. figure:: ringdown.png

   Ring-down of each biquad, one sample a period.

.. figure:: loop_gain.png

   Loop gain of the OTAs with the lowest differential and common-mode phase
   margin, each in its biquad network.

12 Open items
=============

The rows and parts that are not met stand in signoff/pending. Every row of
the whole-filter configuration is met. The two stretch rows, noise and
supply rejection at 50 dB, are printed and unmet.
The OTA phase margin, the booster loops and the pole frequency of biquad 1
alone are met, but signoff counts them as schematic figures, because the
bias, clkgen, tgate and array cells of their benches are not drawn.

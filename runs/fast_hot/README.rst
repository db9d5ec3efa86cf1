.. ============================================================================
.. README.rst  --  whole-filter benches at fast_hot
.. ============================================================================

================================
Breqo benches at fast_hot
================================

All figures below come from the schematic view (transistor-level leaf cells
from xschem with estimated wire loads). No layout was simulated. Every run is
one ngspice process on one thread, in its own folder under build/fh, made
from the deck that ``signoff sim`` writes for the bench and corner, with a
.spiceinit holding ``set num_threads=1``, ``set ng_nomodcheck`` and the kit's
four OSDI models. build/ is not committed.

1 Cause
=======

At fast_hot (ff MOS, 85 C, 1.26 V behind the bench's 1 Ohm supply) the
ring-down stopped at 2.34 us and the response at 1.18 us, each at the start
of a rising clock edge, with "Timestep too small ... timestep = 1.25e-20:
trouble with node vdd".

With ``set ngdebug`` ngspice reports "non-convergence, node vdd is nan" just
before it stops (build/fh/gdbg2). vdd is only the first node that the
convergence test reads. A NaN has entered the solution, and from then on every
retry with a step eight times shorter fails too, down to 1.25e-20 s.

The first NaN was found with a floating-point trap preloaded into ngspice
(fptrap.c in this folder). It logs the first invalid operation after each
quiet spell of 20 ms, with a backtrace and the name of the OSDI instance. In
both failing decks below, the first invalid operation of the transient is a
``log`` of a negative argument inside the PSP model (psp103.osdi, eval_0 at
offset 0x2c16c, the argument being (a + b/2)/(a - b/2)), in the pmos of a
transmission gate that was on. All later invalid operations take the NaN in.

The table below lists the two decks.

=================  ================================  ============  ==============================
Deck               Options                           Stop          First NaN
=================  ================================  ============  ==============================
build/fh/trapfpe   trap, reltol 1e-3 (as benched)    2.34333 us    XBQ1.XCORE.XRBN pmos (reset)
build/fh/gfpe6     gear, reltol 1e-3                 0.176667 us   XBQ2.XCORE.XGNB1 pmos (P2D)
=================  ================================  ============  ==============================

In the gear deck every node was quiet and inside the rails at the last
accepted point (build/fh/geardump), and the GNB1 switch had 20 uV across it.
The negative argument therefore comes from a Newton iterate at the edge, not
from a real bias. Because the OSDI models have no voltage limiting, a
divergent iterate reaches the model unchecked.

2 Causes ruled out
==================

Each case below is the ring-down deck cut to 2.6 us (tran 10n 2.6u, so the
largest step stays 10 ns), run at fast_hot with one change.

=============================================  ======================  ================
Change                                         Result                  Folder
=============================================  ======================  ================
none (trap, reltol 1e-3)                       stops at 2.34333 us     build/fh/base
cap_cmim without its 55 mOhm resistor, trap    runs through            build/fh/nr
cap_cmim without its 55 mOhm resistor, gear    stops at 0.176667 us    build/fh/gearnr
gear, reltol 1e-3                              stops at 0.176667 us    build/fh/gear
trap, xmu 0.45                                 stops at 2.34333 us     build/fh/xmu
trap, itl4 100                                 stops at 2.34333 us     build/fh/itl
trap, trtol 1e4                                stops at 0.179667 us    build/fh/trtol
trap, cshunt 1e-17 on every node               stops at 1.67667 us     build/fh/r2
trap, largest step 2 ns                        runs through            build/fh/r1
=============================================  ======================  ================

The series resistor of cap_cmim is not the cause: without it the gear deck
stops at the same edge. Trapezoidal ringing is not the cause either. Before
the trap deck stops, the supply current alternates between 0.12 and 0.56 mA
from one 10 ns step to the next, but gear stops from a quiet state and xmu
0.45 damps the ringing without moving the stop.

The temperature was moved device by device in the gear deck (.temp 27, with
trise 58 on chosen transistors). With only clkgen's transistors at 85 C the
deck still stops (1.68 us, build/fh/tclk). Its output drivers alone or its
other gates alone at 85 C run through 2.6 us (build/fh/tdrv, build/fh/tnodrv),
and so do its MOS capacitors alone (build/fh/tload). The harder edges of a
hot clock generator set up the divergent iterate, and the NaN then appears in
whichever switch the iterate carries furthest.

3 Remedy
========

The five transient benches (ringdown, response, psrr, im3, startup) now give
tran a largest step of 5 ns (``tran 10n <stop> 0 5n``). The clock keeps its
1 ns edges and the supply its 1 Ohm. Options, circuit and cells are
unchanged.

4 Typical corner before and after
=================================

Both ring-down decks (150 periods) ran at the same time on the same machine,
so their run times compare directly. The record of 10 ns steps is
build/fh/tt_base_re2 and the record of 5 ns steps is build/fh/tt_t5. The
figures come from benches/post/ringdown.tcl.

==========================  ===============  ===============  ==========
Figure                      10 ns (before)   5 ns (after)     Change
==========================  ===============  ===============  ==========
f0 biquad 1 (kHz)           399.85799        399.85751        -0.00012%
f0 biquad 2 (kHz)           399.85587        399.85386        -0.00050%
Q biquad 1                  6.45791          6.45774          -0.0026%
Q biquad 2                  6.45792          6.45779          -0.0020%
accepted time points        15,883           17,810           +12.1%
points per period           106              119
Newton iterations           90,892           95,616           +5.2%
run time (s)                604              623              +3.1%
run time per period (s)     4.03             4.15
==========================  ===============  ===============  ==========

The 10 ns figures equal those of ``signoff sim signoff/breqo.toml ringdown
--corner tt --samples 0`` on the unchanged benches (621 s under another load,
copied to build/fh/tt_before), and the 5 ns figures equal those of the same
command on the changed benches (593 s, copied to build/fh/signoff_tt_after). A largest step of 2 ns also ran the fast_hot
ring-down through (build/fh/fh_t2), but it took 50% more time points and 23%
more run time at tt (build/fh/tt_t2_re against build/fh/tt_base_re, paired),
so 5 ns was taken.

5 Results at fast_hot
=====================

The table gives the fast_hot runs with 5 ns steps. The ring-down was run by
``signoff sim signoff/breqo.toml ringdown --corner fast_hot --samples 0`` on
the changed benches (copied to build/fh/signoff_fh_after, with its summary in
summary.log). The response deck is the one that ``signoff sim
signoff/breqo.toml response --corner fast_hot --samples 0`` wrote, cut by
hand to 100 periods (``tran 10n 16.6667u 0 5n``), with the power averaged
over periods 50 to 100 instead of the bench's window.

============================  ==========  ===========================================  ========
Run                           Periods     Result                                       Time (s)
============================  ==========  ===========================================  ========
ring-down (signoff sim)       150         f0 399.5688 / 399.5630 kHz, Q 6.40556 /      748
                                          6.40553, all four rows met, 18,393 points
ring-down (build/fh/fh_t5)    150         the same figures from a deck copy            541
response (build/fh/resp_t5)   100         ran through, 12,608 points, power            519
                                          0.501 mW
============================  ==========  ===========================================  ========

Before the change the same response deck stopped at 1.17667 us
(build/fh/resp_base) and the ring-down at 2.34333 us (build/fh/base).

The whole filter took 5.2 s per period at fast_hot under this machine's load,
so the 540-period response bench would need about 47 minutes, beyond
signoff's 30-minute run limit. The benches have since been cut to the counts
of the Breqo architecture, section 7 (runs/bench_lengths).

6 Not run
=========

Supply rejection, IM3 and start-up were not run at fast_hot. Their decks have
the same change and come with the next full sign-off run. The response was
run for 100 periods only, so its gain and rejection fits were not read and
the gain and rejection rows at fast_hot are still unmeasured. Mismatch
samples and slow_cold were not run with the change.

7 Commands
==========

The decks were made and run as follows, from the project's root.

.. code-block:: sh

   make all
   signoff sim signoff/breqo.toml ringdown --corner fast_hot --samples 0
   signoff sim signoff/breqo.toml ringdown --corner tt --samples 0
   signoff sim signoff/breqo.toml response --corner fast_hot --samples 0

   # each case: copy the run folder to build/fh/CASE, add the .spiceinit,
   # edit the .option or tran line, then
   cd build/fh/CASE && /usr/bin/time ngspice -b run.sp > run.log

   # the floating-point trap
   gcc -O1 -shared -fPIC -o fptrap.so runs/fast_hot/fptrap.c -lm
   cd build/fh/trapfpe && LD_PRELOAD=$ROOT/fptrap.so ngspice -b run.sp > run.log 2> trap.log

   # ring-down figures of a deck copy
   SIGNOFF_DIR=$PWD/build/fh/CASE tclsh benches/post/ringdown.tcl


.. ============================================================================
.. README.rst  --  biquad 2 loads without the OTA's own wiring
.. ============================================================================

=============================================
Biquad 2 loads without the OTA's own wiring
=============================================

Biquad 2 is simulated from its schematic with the extracted OTA in both of
its places, and it carries wire loads taken from the extracted biquad 1 by
scripts/loads.tcl. Biquad 1's flat netlist also holds the wiring inside its
two OTAs, so that wiring was counted twice in biquad 2. The loads now leave
out the couplings of the OTA extracted alone, placed through XOTA1 and XOTA2
of the core under the names Magic gives them in biquad 1 (xcore_xota1_fn,
for example) and subtracted pair by pair.

The extractions were made by ``make loads`` on the layout of commit 020b3f6,
which this change leaves as it is (build/extracted/biquad1.spice and
build/extracted/ota.spice, not committed). The output of the script is
loads.txt, and inner.txt is written by inner.tcl from the same two netlists.

1 Wiring taken out
==================

The OTA alone holds 233 coupling pairs. Placed through both instances they
land on 446 pairs of biquad 1 and sum to 1076.25 fF. The table below gives,
for each net of biquad 2 that an OTA port meets, the OTA's total on that port
and the sum of biquad 2's capacitors on the net before and after
(spice/biquad2.spice of commits 020b3f6 and b586413). Every drop equals the
OTA's total within the rounding of the written values to four digits.

======  ============  ===========  ===========  ==========
Net     OTA port      OTA (fF)     before (fF)  after (fF)
======  ============  ===========  ===========  ==========
X1P     XOTA1 INP     9.12         176.55       167.44
X1N     XOTA1 INN     9.88         174.50       164.59
X2P     XOTA2 INP     9.12         169.83       160.72
X2N     XOTA2 INN     9.88         168.90       159.10
OUTP    XOTA1 OUTP    44.56        370.61       326.01
OUTN    XOTA1 OUTN    48.03        376.03       327.99
V2P     XOTA2 OUTP    44.56        365.31       320.72
V2N     XOTA2 OUTN    48.03        371.72       323.74
======  ============  ===========  ===========  ==========

Most of it went to VSS, because a coupling to an inner net of biquad 1 is
grounded at the listed end. The kept OUTN to OUTP capacitor fell from 62.56
to 52.78 fF (the OTA's own 9.78 fF), and the 0.268 fF from P1 to V2P, which
is only the OTA's OUTP to its P2 pin in XOTA2, went away. The OTA's INP to
VDD, 0.52 fF before the layout balanced its supply coupling (Breqo design
failure notes, section 2.15), is 0.004 fF in the present OTA, so X1P to VDD
moved only from 0.9032 to 0.8993 fF. The largest share of the summing nodes
is INP to the tail, 5.82 fF.

2 Pairs below zero
==================

Of the placed pairs, 134 come out below zero and sum to -7.743 fF. The
largest is the OTA's FP to VSS (11.994 fF in biquad 1 against 12.777 fF
alone). Every one of them holds an inner net of the OTA. None lies between
two nets of biquad 2's schematic, and the pairs that only the OTA's own
wiring reaches come out at zero (P1 to V2P above, VBNC1 to VBP1 at
1.6819 fF in both netlists).

The inner nets of each OTA carry as much as alone or more in biquad 1, while
their share to VSS is the same or smaller. The rows below are taken from
inner.txt, which lists all 15 inner nets of both instances.

======  ===========  ============  ========  ===========  ============
Net     total b1     total alone   change    VSS b1       VSS alone
======  ===========  ============  ========  ===========  ============
FP      48.450       47.817        +1.32%    11.994       12.777
FN      47.348       46.874        +1.01%    8.514        9.265
GN      35.162       34.915        +0.71%    14.915       15.425
GP      35.555       35.399        +0.44%    11.513       11.946
BT2     13.800       12.751        +8.23%    0.675        0.730
SP      26.799       26.799        +0.00%    0.188        0.188
======  ===========  ============  ========  ===========  ============

Values are in fF. The wiring of biquad 1 around and above the OTA takes
over part of each inner net's coupling to the substrate and adds couplings
of its own, so the negatives come from the context of the extraction and
not from the naming. A placed net that biquad 1 does not hold stops the
script. The negative pairs are kept as they are. Those with a listed net
are grounded at that net, so every net keeps the total it has in biquad 1,
which lowers the loads to VSS by 0.031 fF on OUTP and V2P and by 0.010 fF
on OUTN and V2N. The rest join no load. A negative pair of 0.1 fF or more
between two nets of the schematic, or a negative load to VSS, stops the
script, because no capacitor can carry it.

3 Ring-down
===========

The whole-filter ring-down was run on the nominal circuit before and after
the change at each corner with ``signoff sim signoff/breqo.toml ringdown
--corner tt --samples 0 -j 1 --out build/loads_before_tt`` (and the same for
slow_cold and fast_hot, and for after), one ngspice run each (summary.txt).
The runs before the change at slow_cold and fast_hot were made with
spice/biquad2.spice of commit 020b3f6 put back in the worktree. In every run
biquad 1 is extracted and biquad 2 is its schematic with extracted OTAs,
while bias, clkgen, tgate, logbuf and caps_b2 are schematics, which is why
signoff calls each row met on the schematic. The figures are given in the
table below.

=========  =======  ============  ==========  ============  ==========
Corner     Loads    f0 b1 (kHz)   Q b1        f0 b2 (kHz)   Q b2
=========  =======  ============  ==========  ============  ==========
tt         before   399.8969      6.45777     399.8672      6.45238
tt         after    399.8967      6.45770     399.9012      6.45229
slow_cold  before   399.9444      6.46362     399.9237      6.45945
slow_cold  after    399.9446      6.46362     399.9521      6.45952
fast_hot   before   399.8383      6.44500     399.8194      6.43887
fast_hot   after    399.8382      6.44490     399.8547      6.43765
=========  =======  ============  ==========  ============  ==========

Biquad 2's f0 rose by 0.034, 0.028 and 0.035 kHz at tt, slow_cold and
fast_hot (under 0.01%), and its Q moved by -0.0001, +0.0001 and -0.0012,
against a tenth of the row's window of 0.4 kHz and 0.064. Biquad 1 moved by
at most 0.0002 kHz and 0.0001 in Q. Every run took 4,710 to 4,882 time
points, the same before and after within 0.3%, and 109 to 146 s of CPU time
on a machine shared with other jobs.

Not run: the mismatch samples and the other benches of signoff/breqo.toml.
The schematic view (``--schematic``) simulates biquad 2's OTAs from their
schematic, so there biquad 2 now carries no OTA wiring at all.

The loads were written again (``make loads``) from the layout of commit
80dfe63, whose top-plate islands were moved (doc/failures.rst, section
3.4): every plate-to-plate coupling of biquad 2 fell by 0.069 fF a column,
and the whole-filter ring-down moved by -0.03 to -0.04 kHz and +0.005 to
+0.031 in Q together with biquad 1 (runs/layout_shift, section 4).

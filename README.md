# Breqo channel-select filter

Breqo is the channel-select filter of a low-IF receiver on IHP SG13G2. It is a
fourth-order switched-capacitor band-pass made of two fully differential
Fleischer–Laker biquads, centred at 400 kHz with a 6 MHz clock, with 20 dB of
gain at the centre and an overall Q of 10. It runs from a 1.2 V supply shared
with the modem's logic. The capacitor ratios are not taken from the ideal
z-domain design: a Tcl differential evolution, refined by a Nelder–Mead simplex,
drives transistor-level ngspice transients of each biquad and moves finite OTA
gain, settling, switch resistance and parasitics into the unit counts.

## 1 Block diagram

```
            +-----------+       +-----------+
 INP/INN -->|  biquad1  |------>|  biquad2  |--> OUTP/OUTN --> ADC load
  1 kOhm    | OTA x2,   |       | OTA x2,   |    (valid at the end of P2)
            | caps_b1   |       | caps_b2   |
            +-----^-----+       +-----^-----+
                  |  P1, P2, P1D, P2D, RST |
                  +-----------+-----------+
                        +-----+-----+
 CLK ------------------>|  clkgen   |
                        +-----^-----+
                              | RST_INT
 RST_N ---> seq (SystemVerilog, Icarus via d_cosim) --> READY
 IBIAS ---> bias: one cascode branch set per OTA, VCMO (range centre), VCMI (VDD/4)
```

Each biquad holds two integrators that transfer on alternate phases. OTA1
integrates into D on P1 and drives the output, OTA2 integrates into B on P2,
and every switched capacitor samples an output while that output is held.

## 2 Ports

The top cell `breqo` (spice/breqo.spice) has the ports below.

| Port       | Direction | Description                                              |
|------------|-----------|----------------------------------------------------------|
| VDD, VSS   | supply    | 1.2 V (1.14 to 1.26 V), shared with the modem logic      |
| INP, INN   | input     | differential signal, 0.6 V common mode                   |
| OUTP, OUTN | output    | differential output, valid at the end of P2              |
| CLK        | input     | 6 MHz clock, CMOS levels                                 |
| IBIAS      | input     | 10 uA bias current, sunk by the IP                       |
| RST_N      | input     | asynchronous reset, active low                           |
| READY      | output    | high 16 clock periods after RST_N rises                  |

The ADC that follows must hold its sample after the filter's own sampling
switches open and before the next transfer starts: between 5.7 ns and 7.9 ns
after the rising clock edge over the three corners (runs/clkgen). Opening it
at the clock edge instead moved biquad 2's f0 by 1% in the ring-down
(doc/failures.rst, section 2.7).

## 3 Results

Every bench of signoff/breqo.toml simulates biquad 1 extracted from its
layout (layout/biquad1.py, 234.9 um x 281.5 um, capacitance only) and the
OTAs of biquad 2 extracted from layout/ota.py (75.2 um x 100.2 um), each as
Magic's netlist with the parallel fingers of every device merged into one
instance (scripts/merge.tcl, runs/bench_lengths). Biquad 2 carries the wiring
capacitance of the extracted biquad 1 between the same nets, less the OTA's
own wiring, which its extracted OTAs already hold (scripts/loads.tcl,
runs/loads). Bias, clkgen, tgate, logbuf and biquad 2's switches and array
are schematics with the kit's junction areas, so signoff reports every row
as met on the schematic. The figures below come from the clean-clone run of
.ci/run on commit 80dfe63 on 25 December 2026 (build/signoff of that clone,
not committed); the commits after it change only records and the pending
list. The margin column gives the worst corner's distance to its limit, and
for two-sided rows the share of the half window left. The same rows on the
schematic view are given in runs/views.

| Row | Limit | tt | slow_cold | fast_hot | Margin at the worst corner |
|-----|-------|----|-----------|----------|----------------------------|
| f0 biquad 1 / 2 (kHz) | 398 to 402 | 399.902 / 399.851 | 399.939 / 399.899 | 399.823 / 399.791 | 91% / 90% |
| Q biquad 1 / 2 | 6.114 to 6.758 | 6.451 / 6.464 | 6.460 / 6.470 | 6.444 / 6.453 | 93% / 89% |
| f0 sigma biquad 1 / 2, 30 samples | at most 0.3% | 0.042% / 0.039% | | | 86% / 87% |
| gain at 400 kHz (dB) | 19.5 to 20.5 | 20.089 | 20.120 | 19.832 | 66% |
| passband shape (dB) | at most 0.5 | 0.104 | 0.120 (no row) | 0.168 (no row) | 0.40 dB |
| rejection at 1 MHz (dB) | at least 40 | 44.65 | 44.68 | 44.43 | 4.4 dB |
| power (mW) | at most 1.0 | 0.404 | | | 0.60 mW |
| supply rejection 400 kHz (dB), 3 samples | at least 40 | 47.7 to 56.1 | 55.8 to 56.7 | 48.9 to 56.6 | 7.7 dB |
| supply rejection 1 MHz (dB), 3 samples | at least 40 | 39.9 to 55.0 | 42.5 to 50.6 | 37.0 to 48.0 | missed by 3.0 dB (pending) |
| IM3 (dBc) | at most -55 | -82.5 | -71.3 | -79.6 | 16.3 dB |
| tone level (Vpp) | at least 0.4 | 0.4505 | 0.4504 | 0.4504 | 0.050 Vpp |
| start-up (us) | at most 20 | 12.68 | 13.34 | 11.84 | 6.7 us |
| OTA phase margin, differential / CM (deg) | at least 60 | 82.8 / 82.2 | 84.0 / 80.8 | 81.9 / 83.7 | 21.9 / 20.8 deg |
| booster loops, phase margin (deg), schematic OTA | at least 60 | 71.2 | 71.5 | 70.8 | 10.8 deg |
| f0 biquad 1 alone (kHz), signoff/biquad1.toml | 398 to 402 | 399.903 | 399.899 | 399.801 | 90% |

Supply rejection at 1 MHz is not met. Its two low samples, fast_hot sample
2 (36.96 dB) and tt sample 3 (39.90 dB), sit at their fit's floor, and the
floor is numerical noise of the transient: rerun with tighter step control,
sample 2 reads 41.9 to 45.0 dB, but no affordable setting lowered the noise on
every sample (runs/bench_lengths, doc/failures.rst, section 2.19). The
same noise puts the gain at fast_hot 0.23 dB low: the record run cleaner
gives 20.06 dB. In the CI of commit 31959b3, before the mend of the array
below, which also changed the mismatch draws, all nine samples read
40.55 dB or more.

The layout of biquad 1 and the OTA was mended so that the two halves of
every pair couple equally to VDD and to the clocks (runs/psrr_balance), and
each column's top-plate island was moved 1 um away from its bottom plate,
which took a constant 0.07 fF per column out of the plate-to-plate coupling
that weighed most on the single column of E (doc/failures.rst, section 3.4).
Biquad 1 alone, extracted, now rings within 0.02% of its schematic in f0
and within 0.04% to 0.08% in Q at tt, by step control, and 0.08% at
fast_hot (runs/layout_shift). The worst E-like coupling of the extracted
biquad 1 is below 0.0001 fF (bound 0.1 fF) and the worst output to summing
node coupling is 0.165 fF (X2P to V2P, bound 1 fF). Every block's shortest
bench was run at the corner crossings (runs/crossings), and the booster
loops of the OTA are broken by their own bench (runs/booster). Rows that CI
leaves unmet, and every part not built yet, are listed in signoff/pending.

CI of commit 80dfe63 took 19 min 6 s of wall time on 8 cores and 122
minutes of CPU (7,245 s user and 43 s system), against a budget of 200. Its
runs took, under CI's own load (each run's time from the start of its deck
to the end of its post-processing, build/signoff of that clone):

| Bench | Runs | Each (s) | All (s) |
|-------|------|----------|---------|
| ringdown, whole filter (3 corners and 30 samples at tt) | 33 | 40 to 54 | 1,445 |
| response, 201 periods | 3 | 379 (tt), 313 (slow_cold), 429 (fast_hot) | 1,121 |
| psrr, 125 periods (3 samples a corner) | 9 | 201 to 359 | 2,088 |
| im3, 176 periods | 3 | 299 to 373 | 990 |
| startup, 140 periods | 3 | 243 to 274 | 784 |
| loop (whole-filter configuration) | 3 | 67 to 80 | 223 |
| loop and booster (signoff/ota.toml) | 6 | 53 to 72 | 374 |
| ringdown of biquad 1 alone (signoff/biquad1.toml) | 3 | 21 to 27 | 70 |
| fault damping_phase, its build and three ring-downs | 1 | 57 | 57 |

The longest run, the response at fast_hot, took 429 s against the plan's
10 minutes. The clean-clone CI of commit d8bc162, which adds only records
to commit 80dfe63, gave the same figure for every row at every corner and
sample, in 16 min 46 s of wall time and 107 CPU-minutes (6,393 s user and
40 s system), with 348 s for its longest run. These times depend on the machine and its load: in the CI of
commit 31959b3 on the same machine the same run took 580 s, and the CI of
commit 88fc973, with a 176-period response and a fault that stopped before
its runs, took 199 CPU-minutes and 29 min 44 s on the machine it ran on,
with ring-downs of 74 to 119 s and the response at fast_hot at 703 s. The
CI of commit 2048fbc, before the merge of parallel fingers and the shorter
records of runs/bench_lengths, took 491 CPU-minutes. The capacitor search
was not run again: the shifts of the mended layout lie well below its
one-unit resolution (runs/layout_shift). Its last run (`make correct`,
runs/correct) took biquad 1 to zero objective after 106 evaluations in
3,155 s and biquad 2 after 4 evaluations in 206 s.

## 4 Use

The tools the project needs are ngspice 45, xschem, Icarus Verilog, KLayout
with its Python module (the interpreter named by $PYTHON_EXE), tclsh 8.6 with
tcllib, python3 with scipy (for one test), and `signoff`, the project's
sign-off command. `make setup` installs the Debian and Python packages; the
other tools must be on the PATH. Only a run whose last line is
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item is
on the pending list (signoff/pending).

On a fresh machine, two commands do all the set-up:

| Command     | What it does                                                              |
|-------------|---------------------------------------------------------------------------|
| `make filter` | builds everything and runs the whole filter at the typical corner, printing its response |
| `make test`   | builds everything, runs the tests of the measurement code, runs `signoff run` on every configuration and prints signoff/pending |

Further targets:

| Target         | What it does                                                              |
|----------------|---------------------------------------------------------------------------|
| `make correct` | the simulation-in-the-loop capacitor search of both biquads (about an hour on 8 cores), then the input capacitors; writes design/caps.tcl and runs/correct |
| `make netlists`| xschem netlists of the leaf cells into build/netlists                     |
| `make tests`   | the Tcl tests alone                                                       |
| `make layout`  | the drawn cells (the OTA and biquad 1) from their KLayout scripts into build/layout |
| `make layout-rules` | the project's own LU.b and wide-metal spacing check on every drawn cell |
| `make layout-rules-test` | the test of that check on small planted layouts                  |
| `make merged`  | extracts the OTA and biquad 1 with Magic and merges the parallel fingers of each device into one instance (build/merged), the netlists every bench simulates |
| `make coupling` | extracts biquad 1 and lists the coupling of every pair of its switched nets against the E-like and output bounds |
| `make loads`   | writes biquad 2's wire loads into spice/biquad2.spice from the extracted biquad 1 (scripts/loads.tcl) |
| `make crossings` | every block's shortest bench at the corner crossings, outside CI (runs/crossings) |
| `make doc/ota_layout.png`, `make doc/biquad1_layout.png` | the pictures of the two layouts |

## 5 Layout of the sources

| Folder      | Contents                                                                  |
|-------------|---------------------------------------------------------------------------|
| cells/      | xschem leaf cells (ota, bias, tgate, clkgen, logbuf) and the device tables they are typed out from |
| spice/      | hand-written SPICE above the leaves: biquad_core, biquad1, biquad2, breqo, sequencer |
| design/     | first-cut and corrected unit counts, design targets                       |
| rtl/        | seq, the start-up sequencer                                              |
| tcl/breqo/  | the correction library: fits, objective, differential evolution, simplex, ngspice runs, net-pair coupling, finger merge |
| scripts/    | first cut, array and schematic generators, the correction driver, the coupling list, biquad 2's loads, the finger merge |
| benches/    | sign-off benches (ngspice decks), their post-processing and block benches |
| signoff/    | sign-off configuration, locked limits and the pending list                |
| layout/     | KLayout scripts: the OTA and biquad 1 layouts, the own rule check, the layout picture |
| runs/       | recorded results of runs made outside CI                                  |
| doc/        | design review record and design failure notes                             |

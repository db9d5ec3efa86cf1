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
layout (layout/biquad1.py, 230.9 um x 275.3 um, capacitance only) and the
OTAs of biquad 2 extracted from layout/ota.py (70.7 um x 97.0 um). Bias,
clkgen, tgate, logbuf and biquad 2's switches and array are schematics with
the kit's junction areas, so signoff reports every row as met on the
schematic. The table below gives the figures that were measured on the state
of this commit, each with its run:

* CI: the clean-clone run of .ci/run on 24 December 2026 (build/signoff/breqo);
* pre: `signoff sim signoff/breqo.toml ... --corner slow_cold,fast_hot
  --samples 3` on the schematic view a few commits earlier, with the same
  OTA, clkgen and benches (scratch folder build/me/pre2);
* tt: single `signoff sim` runs at tt on the schematic view of the merged
  OTA (build/me/merge1, loop_m1) or, where marked, before the OTA change
  (build/me/response_new, im3_new; runs/bench_lengths).

| Row | Limit | tt | slow_cold | fast_hot |
|-----|-------|----|-----------|----------|
| f0 biquad 1 / 2 (kHz) | 398 to 402 | 400.129 / 399.862 (CI) | 400.094 / 399.877 (CI) | 400.095 / 399.782 (CI) |
| Q biquad 1 / 2 | 6.114 to 6.758 | 6.451 / 6.464 (CI) | 6.442 / 6.466 (CI) | 6.439 / 6.452 (CI) |
| f0 biquad 1 / 2, schematic (kHz) | 398 to 402 | 399.896 / 399.891 (tt) | 399.880 / 399.887 (pre) | 399.827 / 399.812 (pre) |
| gain at 400 kHz (dB) | 19.5 to 20.5 | 20.073 (before the OTA change) | see CI | 20.070 (build/me/fh1) |
| passband shape (dB) | at most 0.5 | 0.098 (before the OTA change) | | |
| rejection at 1 MHz (dB) | at least 40 | 44.65 (before the OTA change) | see CI | 44.65 (build/me/fh1) |
| power (mW) | at most 1.0 | 0.396 (before the OTA change) | | |
| supply rejection 400 kHz / 1 MHz (dB) | at least 40 | 57.1 / 39.9, sample 1, before the OTA change | 55.8 / 45.1 and 57.9 / 45.8, samples 1 and 2 (pre) | see CI |
| OTA phase margin, differential / CM (deg) | at least 60 | 84.5 / 80.9 (tt); 84.3 / 83.8 with the extracted OTA (build/me/ext1) | | |
| IM3 (dBc) | at most -55 | -84.4 (before the OTA change) | -63.7 (runs/range_reset, 600-period bench) | see CI |
| start-up (us) | at most 20 | 12.34 (tt) | see CI | see CI |

The extracted biquad 1 rings 0.06% higher in f0 and 0.18% lower in Q than
its schematic at tt (runs/biquad1). The worst E-like coupling of the extracted
biquad 1 is below 0.0001 fF (bound 0.1 fF) and the worst output to summing
node coupling is 0.567 fF (X2P to V2P, bound 1 fF). Rows that the CI run
leaves unmet, and every part not built yet, are listed in signoff/pending.

Bench run times in the CI run on 8 cores: each 60-period ring-down took 555
to 631 s under CI's own load, so the plan's bound of 10 minutes per run is
exceeded at tt and slow_cold. The capacitor search was not run again: the changes moved the
schematic f0 by less than 0.01% (runs/bench_lengths, runs/fast_hot). Its last
run (`make correct`, runs/correct) took biquad 1 to zero objective after 106
evaluations in 3,155 s and biquad 2 after 4 evaluations in 206 s.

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
| tcl/breqo/  | the correction library: fits, objective, differential evolution, simplex, ngspice runs, net-pair coupling |
| scripts/    | first cut, array and schematic generators, the correction driver, the coupling list |
| benches/    | sign-off benches (ngspice decks), their post-processing and block benches |
| signoff/    | sign-off configuration, locked limits and the pending list                |
| layout/     | KLayout scripts: the OTA and biquad 1 layouts, the own rule check, the layout picture |
| runs/       | recorded results of runs made outside CI                                  |
| doc/        | design review record and design failure notes                             |

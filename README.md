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

The figures below come from one `signoff run signoff/breqo.toml` of this
state on a clean clone (.ci/run, 24 December 2026), on the schematic view:
transistor-level leaf cells from xschem with estimated wire loads, and the
kit's junction areas. No layout exists yet. A figure marked "not measured"
comes from a run that ngspice stopped (doc/failures.rst, section 2.4).

Biquad 1 has since been drawn (layout/biquad1.py, 63,561 um2). Its own
sign-off run, its ring-down on the schematic and on the extracted layout,
and the coupling of its switched nets are recorded in runs/biquad1; the
table below predates it.

| Row                   | Limit            | tt              | slow_cold       | fast_hot     |
|-----------------------|------------------|-----------------|-----------------|--------------|
| f0 biquad 1 / 2 (kHz) | 398 to 402       | 399.86 / 399.86 | 399.88 / 399.90 | not measured |
| Q biquad 1 / 2        | 6.114 to 6.758   | 6.458 / 6.458   | 6.470 / 6.468   | not measured |
| f0 sigma, 30 samples  | at most 0.3%     | 0.040% / 0.035% |                 |              |
| gain at 400 kHz (dB)  | 19.5 to 20.5     | 20.08           | 20.13           | not measured |
| passband shape (dB)   | at most 0.5      | 0.10            |                 |              |
| rejection at 1 MHz (dB)| at least 40     | 44.65           | 44.66           | not measured |
| power (mW)            | at most 1.0      | 0.397           |                 |              |
| supply rejection 400 kHz / 1 MHz, worst of 3 samples (dB) | at least 40 | 48.8 / 42.5 | 56.4 / 40.3 | see pending |
| OTA phase margin, differential / CM (deg) | at least 60 | 76.9 / 70.9 | 77.4 / 69.3 | 75.5 / 74.1 |
| IM3 (dBc)             | at most -55      | -77.6           | -53.7 (unmet)   | not measured |
| tone level (Vpp)      | at least 0.4     | 0.450           | 0.454           | not measured |
| start-up (us)         | at most 20       | 24.8 (unmet)    | 24.8 (unmet)    | 24.8 (unmet) |
| passband noise, estimate (uV rms) | stretch, at most 400 | 2663 (kT/C floor 829) | 2311 | 2939 |

That run ended SIGNOFF FAIL because the unmet and unmeasured rows were not
yet on the pending list and a goal on a bench figure could not be judged. The
list was completed from that run's report and the goal removed; the whole
run has not been repeated since. The start-up row is unmet because both outputs end 24 mV
below VCMO. Bench times on 8 cores, one run each at tt in that run: ring-down 305 s (150
periods, two biquads with their clkgens, about 100 s per 100 periods for each
biquad), response 1,273 s (540 periods, 236 s per 100 periods of the whole
filter), IM3 1,409 s (600 periods), supply rejection 990 s (360 periods),
start-up with the sequencer in d_cosim 1,289 s (150 periods), loop and noise
under a minute. The whole CI run took 66 minutes. The capacitor search ran outside CI
(`make correct`, runs/correct): biquad 1 reached zero objective after 106
evaluations in 3,155 s at A 49, C 56, D 128 (ring-down of the search's own
deck 400.15 kHz, Q 6.419), biquad 2 after 4 evaluations in 206 s at A 56,
C 49, D 128 (400.08 kHz, Q 6.415). The input capacitors stayed at 25 units,
for 19.99 dB in the search's decks. The search drives the phases from sources
timed like clkgen; the ring-down bench, with clkgen itself, reads 0.07% lower.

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

# Breqo channel-select filter

Breqo is the channel-select filter of a low-IF receiver on IHP SG13G2. It is a
fourth-order switched-capacitor band-pass made of two fully differential
Fleischer–Laker biquads, centred at 400 kHz with a 6 MHz clock, with 20 dB of
gain at the centre and an overall Q of 10. It runs from a 1.2 V supply shared
with the modem's logic. The capacitor ratios are not taken from the ideal
z-domain design: a Tcl differential evolution, refined by a Nelder–Mead simplex,
drives transistor-level ngspice transients of each biquad and moves finite OTA
gain, settling, switch resistance and parasitics into the unit counts.

The datasheet, doc/datasheet.rst, gives the block diagram, the ports, the
operating conditions, every result with its view and run, the area, the
real-number model, the sequencer's checks and the error budget. The design
review record is doc/design_review.rst and the design failures met on the
way are in doc/failures.rst.

## 1 Results

Every bench of signoff/breqo.toml simulates biquad 1 extracted from its
layout and the OTAs of biquad 2 extracted from theirs, with the rest as
schematics, so signoff reports every row as met on the schematic. The main
rows from the clean-clone CI of commit 6bbef58 are below, with every
whole-filter output read where the ADC opens, 60 ns after the clock falls
(datasheet, section 3). The margin column gives the worst corner's distance
to its limit.

| Row | Limit | tt | slow_cold | fast_hot | Margin |
|-----|-------|----|-----------|----------|--------|
| f0 biquad 1 / 2 (kHz) | 398 to 402 | 399.904 / 400.160 | 399.962 / 400.140 | 399.821 / 400.154 | 91% / 92% |
| Q biquad 1 / 2 | 6.114 to 6.758 | 6.455 / 6.463 | 6.469 / 6.476 | 6.449 / 6.453 | 90% / 88% |
| gain at 400 kHz (dB) | 19.5 to 20.5 | 20.067 | 20.071 | 20.044 | 86% |
| gain at 400 kHz, read from the ADC's phase (dB) | 19.5 to 20.5 | 20.068 | 20.072 | 20.045 | 86% |
| rejection at 1 MHz (dB) | at least 40 | 44.65 | 44.65 | 44.63 | 4.6 dB |
| supply rejection 1 MHz (dB), 3 samples | at least 40 | 44.8 to 52.9 | 43.2 to 49.4 | 41.7 to 60.3 | 1.7 dB |
| IM3 (dBc) | at most -55 | -74.8 | -65.9 | -82.4 | 10.9 dB, taken before steady state (datasheet, section 5.2) |
| model against transistors, pole (%) | at most 0.3 | 0.044 | 0.035 | 0.049 | 0.25% |
| power (mW) | at most 1.0 | 0.404 | | | 0.60 mW |

Every row of signoff/breqo.toml is met, and that configuration ends SIGNOFF
PASS. The sequencer's bench counts no failures, and the stock flow routes it
with no violation and 0.296 ns and 0.125 ns of slack at its slow and fast
corners (datasheet, section 8). The release run of every configuration
recorded in runs/release was made on commit 7d888a1, before the ADC timing
of section 3 of the datasheet.

CI of commit 6bbef58 took 30 min 3 s of wall time on 8 cores and 199.1
minutes of CPU (11,875 s user and 72 s system), against a budget of 200.
The clean-clone CI of commit 29e4e46, which changes only documents and the
model testbench's sample instant after 6bbef58, gave the same figure for
every row at every corner and sample in 30 min 15 s and 203.5 CPU-minutes
(12,133 s user and 74 s system), with the response at fast_hot at 635 s, so
on this machine the CI is over its budget of 200 CPU-minutes and its longest
run over the plan's 10 minutes. The runs of 6bbef58 took, under
CI's own load (each run's time from its first file to its last,
build/signoff of that clone, not committed):

| Bench | Runs | Each (s) | All (s) |
|-------|------|----------|---------|
| ringdown, whole filter (3 corners and 30 samples at tt) | 33 | 64 to 126 | 2,695 |
| response, 201 periods | 3 | 536 (tt), 500 (slow_cold), 595 (fast_hot) | 1,630 |
| psrr, 125 periods (3 samples a corner) | 9 | 302 to 437 | 3,033 |
| im3, 176 periods | 3 | 428 to 509 | 1,378 |
| startup, 140 periods | 3 | 345 to 372 | 1,073 |
| model: array, gain and settling benches, ring-down and the model | 3 | 171 to 190 | 533 |
| loop (whole-filter configuration) | 3 | 97 to 115 | 315 |
| loop and booster (signoff/ota.toml) | 6 | 79 to 109 | 580 |
| ringdown of biquad 1 alone (signoff/biquad1.toml) | 3 | 35 to 40 | 112 |
| flow of the sequencer (two threads) | 1 | 64 | 64 |
| faults damping_phase and cascode_bias, each its build and three ring-downs | 2 | 147 and 155 | 302 |

The longest run, the response at fast_hot, took 595 s against the plan's 10
minutes. The logic bench, the noise estimate and the reset_count fault take
about a second each. These times depend on the machine and its load: the
clean-clone CI of commit 58a80aa, whose benches differ from 6bbef58 only in
the ADC's opening instant, took 180 CPU-minutes on the same machine (the
response at tt took 21,537 time points with either instant), and the CI of
commit 7d888a1 took 136 CPU-minutes with the response at fast_hot at 424 s.
Run alone on this machine, the response at tt took 366 s for 22,063 time
points with the earlier ADC timing at the start of the session that made
6bbef58, and 418 s for 21,537 time points after its last CI, so the machine
itself slowed by about a sixth per time point over that session. The capacitor search
was not run again: the shifts of the mended layout lie well below its
one-unit resolution (runs/layout_shift). Its last run (`make correct`,
runs/correct) took biquad 1 to zero objective after 106 evaluations in
3,155 s and biquad 2 after 4 evaluations in 206 s. It read the outputs 2 ns
before the rising clock edge, the benches' instant of that time.

## 2 Use

The tools the project needs are ngspice 45, xschem, Icarus Verilog 13
(iverilog and vvp, for the model, the sequencer's benches and d_cosim),
KLayout with its Python module (the interpreter named by $PYTHON_EXE), Magic
and netgen, Yosys and OpenROAD with the stock flow in $FLOW_HOME (platform
ihp-sg13g2) for the sequencer's flow, GNU make, tclsh 8.6 with tcllib,
python3 with scipy (for one test), and `signoff`, the project's sign-off
command. `make setup` installs the Debian and Python packages and checks that
the other tools are on the PATH. The plots of the datasheet need gnuplot
with its pngcairo terminal, and the schematic pictures need ImageMagick;
neither is used by CI. Only a run whose last line is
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
| `make netlists`| xschem netlists of the leaf cells into build/netlists, and ota_break from the OTA's netlist |
| `make tests`   | the Tcl tests alone                                                       |
| `make layout`  | the drawn cells (the OTA and biquad 1) from their KLayout scripts into build/layout |
| `make layout-rules` | the project's own LU.b and wide-metal spacing check on every drawn cell |
| `make layout-rules-test` | the test of that check on small planted layouts                  |
| `make merged`  | extracts the OTA and biquad 1 with Magic and merges the parallel fingers of each device into one instance (build/merged), the netlists every bench simulates |
| `make coupling` | extracts biquad 1 and lists the coupling of every pair of its switched nets against the E-like and output bounds |
| `make loads`   | writes biquad 2's wire loads into spice/biquad2.spice from the extracted biquad 1 (scripts/loads.tcl) |
| `make crossings` | every block's shortest bench at the corner crossings, outside CI (runs/crossings) |
| `make crossing-ringdown` | the whole-filter ring-down on the sign-off view at ss, 85 C and 1.14 V, outside CI (runs/crossings) |
| `make im3-level`, `make spectrum`, `make budget` | records of the real-number model at the three corners, from the parameters in runs/model: IM3 against output level, a 4,096-period output spectrum and the error budget (runs/model_records) |
| `make plots`   | the datasheet's plots doc/response.png, doc/ringdown.png and doc/loop_gain.png from the records in runs/plots (`tclsh scripts/plots.tcl record ringdown\|response\|loop FOLDER` records a `signoff sim` run) |
| `make doc/ota_layout.png`, `make doc/biquad1_layout.png` | the pictures of the two layouts |
| `make doc/schematic_CELL.png` | the picture of a drawn schematic |

The benches of the model, the sequencer and its flow run under signoff as
`signoff sim signoff/breqo.toml model|logic|flow --corner tt`. The flow alone
is `tclsh flow/run.tcl FOLDER`, which writes only under FOLDER.

## 3 Layout of the sources

| Folder      | Contents                                                                  |
|-------------|---------------------------------------------------------------------------|
| cells/      | drawn xschem leaf cells: ota, bias and its branch set, tgate, clkgen and its gate cells, logbuf |
| spice/      | hand-written SPICE above the leaves: biquad_core, biquad1, biquad2, breqo, sequencer |
| design/     | first-cut and corrected unit counts, design targets                       |
| rtl/        | seq, the start-up sequencer, and its testbenches (rtl/tb)                |
| model/      | the real-number model of each biquad and of the filter, and its testbenches |
| flow/       | the sequencer's configuration, constraints and script for the stock OpenROAD flow |
| tcl/breqo/  | the correction library: fits, objective, differential evolution, simplex, ngspice runs, net-pair coupling, finger merge, the model's parameters and records |
| scripts/    | first cut, array generator, the correction driver, the coupling list, biquad 2's loads, the finger merge, the booster-break OTA, the model records, the plots and schematic pictures |
| benches/    | sign-off benches (ngspice decks and the model, logic and flow commands), their post-processing and block benches |
| signoff/    | sign-off configuration, locked limits and the pending list                |
| layout/     | KLayout scripts: the OTA and biquad 1 layouts, the own rule check, the layout picture |
| runs/       | recorded results of runs made outside CI                                  |
| doc/        | datasheet, design review record, design failure notes and the pictures     |

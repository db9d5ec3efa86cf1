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
rows from the clean-clone CI of commit 7d888a1 are below. The margin column
gives the worst corner's distance to its limit.

| Row | Limit | tt | slow_cold | fast_hot | Margin |
|-----|-------|----|-----------|----------|--------|
| f0 biquad 1 / 2 (kHz) | 398 to 402 | 399.902 / 399.851 | 399.939 / 399.899 | 399.823 / 399.791 | 91% / 90% |
| Q biquad 1 / 2 | 6.114 to 6.758 | 6.451 / 6.464 | 6.460 / 6.470 | 6.444 / 6.453 | 93% / 89% |
| gain at 400 kHz (dB) | 19.5 to 20.5 | 20.089 | 20.120 | 19.832 | 66% |
| rejection at 1 MHz (dB) | at least 40 | 44.65 | 44.68 | 44.43 | 4.4 dB |
| supply rejection 1 MHz (dB), 3 samples | at least 40 | 39.9 to 55.0 | 42.5 to 50.6 | 37.0 to 48.0 | missed by 3.0 dB (pending) |
| IM3 (dBc) | at most -55 | -82.5 | -71.3 | -79.6 | 16.3 dB |
| model against transistors, pole (%) | at most 0.3 | 0.033 | 0.025 | 0.042 | 0.26% |
| power (mW) | at most 1.0 | 0.404 | | | 0.60 mW |

The sequencer's bench counts no failures, and the stock flow routes it with
no violation and 0.296 ns and 0.125 ns of slack at its slow and fast corners
(datasheet, section 8). The release run of every configuration is recorded
in runs/release.

CI of commit 7d888a1 took 21 min 42 s of wall time on 8 cores and 136
minutes of CPU (8,108 s user and 69 s system), against a budget of 200. Its
runs took, under CI's own load (each run's time from its first file to its
last, build/signoff of that clone, not committed):

| Bench | Runs | Each (s) | All (s) |
|-------|------|----------|---------|
| ringdown, whole filter (3 corners and 30 samples at tt) | 33 | 43 to 69 | 1,767 |
| response, 201 periods | 3 | 368 (tt), 333 (slow_cold), 424 (fast_hot) | 1,125 |
| psrr, 125 periods (3 samples a corner) | 9 | 210 to 285 | 2,032 |
| im3, 176 periods | 3 | 277 to 353 | 921 |
| startup, 140 periods | 3 | 243 to 279 | 778 |
| model: array, gain and settling benches, ring-down and the model | 3 | 117 to 126 | 365 |
| loop (whole-filter configuration) | 3 | 65 to 84 | 226 |
| loop and booster (signoff/ota.toml) | 6 | 62 to 88 | 436 |
| ringdown of biquad 1 alone (signoff/biquad1.toml) | 3 | 27 to 41 | 96 |
| flow of the sequencer (two threads) | 1 | 61 | 61 |
| faults damping_phase and cascode_bias, each its build and three ring-downs | 2 | 112 and 123 | 235 |

The longest run, the response at fast_hot, took 424 s against the plan's 10
minutes. The clean-clone CI of commit 28ce1d8, which changes only records
and documents after 7d888a1, gave the same figure for every row at every
corner and sample, in 25 min 8 s of wall time and 165 CPU-minutes (9,800 s
user and 80 s system), with every run about a fifth slower than above and
the response at fast_hot at 521 s. The logic bench, the noise estimate and the reset_count fault take
about a second each. These times depend on the machine and its load: the CI
of commit 88fc973 took 199 CPU-minutes on a slower machine, with ring-downs
of 74 to 119 s and the response at fast_hot at 703 s. The capacitor search
was not run again: the shifts of the mended layout lie well below its
one-unit resolution (runs/layout_shift). Its last run (`make correct`,
runs/correct) took biquad 1 to zero objective after 106 evaluations in
3,155 s and biquad 2 after 4 evaluations in 206 s.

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

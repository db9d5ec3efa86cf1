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
            +-----+-----+       +-----+-----+
 CLK ------>|  clkgen   |       |  clkgen   |<---- CLK
            +-----^-----+       +-----^-----+
                  +---- RST_INT ------+
 RST_N ---> seq (SystemVerilog, Icarus via d_cosim) --> READY
 IBIAS ---> bias: one cascode branch set per OTA, VCMO (VDD/2), VCMI (VDD/4)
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

## 3 Results

RESULTS_TABLE

## 4 Use

The tools the project needs are ngspice 45, xschem, Icarus Verilog, tclsh 8.6
with tcllib, python3 with scipy (for one test), and `signoff`, the project's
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

## 5 Layout of the sources

| Folder      | Contents                                                                  |
|-------------|---------------------------------------------------------------------------|
| cells/      | xschem leaf cells (ota, bias, tgate, clkgen, logbuf) and the device tables they are typed out from |
| spice/      | hand-written SPICE above the leaves: biquad_core, biquad1, biquad2, breqo, sequencer |
| design/     | first-cut and corrected unit counts, design targets                       |
| rtl/        | seq, the start-up sequencer                                              |
| tcl/breqo/  | the correction library: fits, objective, differential evolution, simplex, ngspice runs |
| scripts/    | first cut, array and schematic generators, the correction driver          |
| benches/    | sign-off benches (ngspice decks), their post-processing and block benches |
| signoff/    | sign-off configuration, locked limits and the pending list                |
| runs/       | recorded results of runs made outside CI                                  |
| doc/        | design review record and design failure notes                             |

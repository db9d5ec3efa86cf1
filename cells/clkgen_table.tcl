# ==============================================================================
# clkgen_table.tcl  --  device table of the two-phase clock generator
# ==============================================================================

# Usage: tclsh scripts/gen_sch.tcl cells/clkgen_table.tcl cells/clkgen.sch
# The gates below are expanded into kit devices M1 to M108.

set banner  "clkgen.sch  --  two-phase non-overlapping clock generator"
set columns 4
set pins {
    ipin  CLK   ipin  RSTIN iopin VDD   iopin VSS
    opin  P1    opin  P1B   opin  P2    opin  P2B
    opin  P1D   opin  P1DB  opin  P2D   opin  P2DB
    opin  RST   opin  RSTB
}
set devices {}

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

array set size {
    clock_n    {w=1u   l=0.13u ng=1}
    clock_p    {w=2u   l=0.13u ng=1}
    reset_n    {w=0.5u l=0.13u ng=1}
    reset_p    {w=1u   l=0.13u ng=1}
    nor_n      {w=0.5u l=0.13u ng=1}
    nor_p      {w=2u   l=0.13u ng=1}
    delay_n    {w=0.3u l=0.5u  ng=1}
    delay_p    {w=0.6u l=0.5u  ng=1}
    gap_load   {w=2u   l=1u    ng=1}
    lag_load   {w=2u   l=0.55u ng=1}
    small_n    {w=0.5u l=0.13u ng=1}
    small_p    {w=1.2u l=0.13u ng=1}
    middle_n   {w=4u   l=0.13u ng=2}
    middle_p   {w=10u  l=0.13u ng=4}
    driver_n   {w=16u  l=0.13u ng=8}
    driver_p   {w=40u  l=0.13u ng=16}
}

# ------------------------------------------------------------------------------
# Gates
# ------------------------------------------------------------------------------

proc device {type nets params note} {
    global devices
    lappend devices [list $type M[expr {[llength $devices] + 1}] $nets $params $note]
}

proc inverter {in out nsize psize note} {
    device pmos [list $out $in VDD VDD] $psize $note
    device nmos [list $out $in VSS VSS] $nsize $note
}

proc nor2 {a b out mid nsize psize note} {
    device pmos [list $mid $a VDD VDD] $psize $note
    device pmos [list $out $b $mid VDD] $psize $note
    device nmos [list $out $a VSS VSS] $nsize $note
    device nmos [list $out $b VSS VSS] $nsize $note
}

proc pass_gate {in out nsize psize note} {
    device pmos [list $out VSS $in VDD] $psize $note
    device nmos [list $out VDD $in VSS] $nsize $note
}

# MOS capacitors on a delay node, drain and source tied to the bulk
proc gate_load {node nsize psize note} {
    device pmos [list VDD $node VDD VDD] $psize $note
    device nmos [list VSS $node VSS VSS] $nsize $note
}

# true and complement outputs with matched delay
proc splitter {node true complement tag} {
    global size
    pass_gate $node ${tag}_t1 $size(small_n) $size(small_p) \
        "$true path: always-on pass gate, matches the delay of the first inverter of $complement"
    inverter ${tag}_t1 ${tag}_t2 $size(middle_n) $size(middle_p) \
        "$true pre-driver: 8x from the first stage, 4x into the output stage"
    inverter ${tag}_t2 $true $size(driver_n) $size(driver_p) \
        "$true driver: both biquads, 6 pF, with 10-90% edges under 1.5 ns at slow_cold"
    inverter $node ${tag}_c1 $size(small_n) $size(small_p) \
        "$complement path: first inversion, same load on $node as the pass gate"
    inverter ${tag}_c1 ${tag}_c2 $size(middle_n) $size(middle_p) \
        "$complement pre-driver: same size as the $true pre-driver"
    inverter ${tag}_c2 $complement $size(driver_n) $size(driver_p) \
        "$complement driver: same size as the $true driver, so edges align"
}

# NOR gate, gap delay, phase outputs, lag delay, delayed outputs
proc phase {k clock feedback} {
    global size
    set other [expr {$k == 1 ? 2 : 1}]
    nor2 $clock $feedback a$k nor${k}_mid $size(nor_n) $size(nor_p) \
        "phase $k NOR: rises only once P${other}D has fallen, 2u series PMOS for a balanced edge"

    set node a$k
    foreach next [list g${k}_1 s$k] {
        inverter $node $next $size(delay_n) $size(delay_p) \
            "gap delay: L 0.5u starves the stage, with the gate caps below it sets the 2-5 ns gap"
        gate_load $next $size(gap_load) $size(gap_load) \
            "gap delay load: 2u x 1u NMOS and PMOS gates, one is inverted at either level"
        set node $next
    }
    splitter s$k P$k P${k}B o$k

    inverter s$k e$k $size(delay_n) $size(delay_p) \
        "lag delay: P${k}D falls 1.7 ns after P$k, almost flat over corners"
    gate_load e$k $size(lag_load) $size(lag_load) \
        "lag delay load: 2u x 0.55u gates, trimmed for 1.7 ns over two stages"
    inverter e$k sd$k $size(delay_n) $size(delay_p) \
        "lag delay, second inversion"
    gate_load sd$k $size(lag_load) $size(lag_load) \
        "lag delay load: 2u x 0.55u gates, trimmed for 1.7 ns over two stages"
    splitter sd$k P${k}D P${k}DB d$k
}

# ------------------------------------------------------------------------------
# Clock generator
# ------------------------------------------------------------------------------

inverter CLK ckb $size(clock_n) $size(clock_p) \
    "clock input: 1u/2u is a light load on the 50 Ohm source"
inverter ckb ck $size(clock_n) $size(clock_p) \
    "true clock for the phase 2 gate"

phase 1 ckb P2D
phase 2 ck P1D

inverter RSTIN reset_b $size(reset_n) $size(reset_p) "reset input buffer"
inverter reset_b reset $size(reset_n) $size(reset_p) "reset input buffer, true polarity"
splitter reset RST RSTB r

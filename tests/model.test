# ==============================================================================
# model.test  --  model parameters from block benches, and the model itself
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] support.tcl]

# ------------------------------------------------------------------------------
# A small biquad netlist of plain capacitors
# ------------------------------------------------------------------------------

# Per side, in fF: D 100, B 90, A 40, C 30, E 8, G 20, with 10 fF from each
# summing node to ground and 5 fF from each top-plate net to ground. A MOS
# device and an OTA-internal net must be left out of the array bench.
proc small_biquad {{swap_e 0}} {
    set epb [expr {$swap_e ? "ENB" : "EPB"}]
    set enb [expr {$swap_e ? "EPB" : "ENB"}]
    return [join [list \
        ".subckt biquad1 INP INN OUTP OUTN VDD VSS VCMI P1 P2" \
        "CD1 X1N OUTP 100f" "CD2 X1P OUTN 100f" \
        "CB1 X2P V2N 90f"   "CB2 X2N V2P 90f" \
        "CA1 APT APB 40f"   "CA2 ANT ANB 40f" \
        "CC1 CPT CPB 30f"   "CC2 CNT CNB 30f" \
        "CE1 EPT $epb 8f"   "CE2 ENT $enb 8f" \
        "CG1 GPT GPB 20f"   "CG2 GNT GNB 20f" \
        "CS1 X1P VSS 10f"   "CS2 X1N VSS 10f" "CS3 X2P VSS 10f" "CS4 X2N VSS 10f" \
        "CT1 APT VSS 5f"    "CT2 ANT VSS 5f"  "CT3 EPT VSS 5f"  "CT4 ENT VSS 5f" \
        "CT5 GPT VSS 5f"    "CT6 GNT VSS 5f"  "CT7 CPT VSS 5f"  "CT8 CNT VSS 5f" \
        "CO1 X1P xcore_xota1_tail 50f" \
        "XM1 OUTP X1P VSS VSS sg13_lv_nmos w=1u l=1u" \
        ".ends biquad1"] \n]
}

# run_array name capacitors: effective capacitances from both phases
proc run_array {name capacitors} {
    set folder [scratch $name]
    set init [open [file join $folder .spiceinit] w]
    puts $init "set num_threads=1"
    close $init
    set figures [dict create]
    foreach phase {p1 p2} {
        lassign [::breqo::model::array_deck $capacitors $phase] deck dropped
        set channel [open [file join $folder $phase.sp] w]
        puts $channel "* array bench test\n.option rshunt=1e12\n[join $deck \n]\n.end"
        close $channel
        set figures [dict merge $figures [::breqo::spice::run $folder $phase.sp]]
    }
    return [::breqo::model::ratios $figures]
}

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

test model_subckts_joins_continuations {continuation lines and comments} -body {
    set cells [::breqo::model::subckts ".subckt top A B\n* note\nC1 A\n+ B 1p\n.ends top\n"]
    check {[dict keys $cells] eq "top"} "one subcircuit"
    check {[lindex [dict get $cells top] 0] eq "a b"} "its ports"
    check {[lindex [dict get $cells top] 1] eq "{c1 a b 1p}"} "the joined line"
} -result {}

test model_subckts_missing_ends {a subcircuit without .ends fails} -body {
    ::breqo::model::subckts ".subckt top A B\nC1 A B 1p\n"
} -returnCodes error -match glob -result {*top has no .ends*}

test model_capacitors_flattens_arrays {an array subcircuit is expanded, a core with devices is not} -body {
    set text [join {
        ".subckt units P M" "XU1 P M cap_cmim w=2u l=2u" "XU2 P M cap_cmim w=2u l=2u" ".ends units"
        ".subckt core A" "XM1 A A 0 0 sg13_lv_nmos w=1u l=1u" "C9 A 0 1f" ".ends core"
        ".subckt biquad2 X Y" "XA X Y units" "XC X core" "CW1 X 0 3f" ".ends biquad2"
    } \n]
    set capacitors [::breqo::model::capacitors [::breqo::model::subckts $text] biquad2]
    check {[llength $capacitors] == 3} "two units and one wire load, got $capacitors"
    check {[lindex $capacitors 0] eq "x y {cap_cmim w=2u l=2u}"} "a unit on the instance's nets"
    check {[lindex $capacitors 2] eq "x 0 3f"} "the wire load"
} -result {}

test model_capacitors_unknown_cell {an unknown biquad fails} -body {
    ::breqo::model::capacitors [::breqo::model::subckts [small_biquad]] biquad7
} -returnCodes error -match glob -result {*no subcircuit biquad7*}

# ------------------------------------------------------------------------------
# Array bench
# ------------------------------------------------------------------------------

test model_array_drops_other_nets {the OTA-internal net and the device are left out} -body {
    set capacitors [::breqo::model::capacitors [::breqo::model::subckts [small_biquad]] biquad1]
    lassign [::breqo::model::array_deck $capacitors p1] deck dropped
    check {$dropped == 1} "one capacitor to an OTA net dropped, got $dropped"
    check {![string match *xcore* $deck]} "no OTA net in the deck"
} -result {}

test model_array_effective_capacitances {each path and summing node of a known network} -body {
    set ratios [run_array array_known \
        [::breqo::model::capacitors [::breqo::model::subckts [small_biquad]] biquad1]]
    foreach {key value} {cap_d 100 cap_b 90 cap_a 40 cap_c 30 cap_e 8 cap_g 20
                         sum1 193 hold1 110 sum2 135 hold2 100} {
        near [dict get $ratios $key] $value 1e-3 $key
    }
} -result {}

test model_array_swapped_plate {an E bottom plate on the wrong output fails} -body {
    run_array array_swapped \
        [::breqo::model::capacitors [::breqo::model::subckts [small_biquad 1]] biquad1]
} -returnCodes error -match glob -result {*cap_e is * of the wrong sign*}

test model_ratios_missing_figure {a figure missing from the bench fails} -body {
    ::breqo::model::ratios {p1_o_s1 100}
} -returnCodes error -match glob -result {*no figure p1_v_s1*}

# ------------------------------------------------------------------------------
# Gain and settling
# ------------------------------------------------------------------------------

proc sweep {gain cubic offset} {
    set outputs {}
    set inputs {}
    for {set k -10} {$k <= 10} {incr k} {
        set v [expr {0.05 * $k}]
        lappend outputs $v
        lappend inputs [expr {$offset + ($v + $cubic * $v**3) / $gain}]
    }
    return [list $outputs $inputs]
}

test model_gain_fit_known {A0 and the cubic term of a known curve} -body {
    set fit [::breqo::model::gain_fit {*}[sweep 4000.0 0.3 2e-5]]
    within [dict get $fit gain] 4000.0 1e-9 "gain"
    near [dict get $fit cubic] 0.3 1e-9 "cubic"
} -result {}

test model_gain_fit_falling {an input that falls with the output fails} -body {
    ::breqo::model::gain_fit {*}[sweep -4000.0 0.0 0.0]
} -returnCodes error -match glob -result {*does not rise*}

test model_gain_fit_garbled {a non-numeric point fails} -body {
    lassign [sweep 4000.0 0.0 0.0] outputs inputs
    ::breqo::model::gain_fit $outputs [lreplace $inputs 3 3 nan]
} -returnCodes error -match glob -result {*not a number*}

test model_gain_fit_short {too few points fail} -body {
    ::breqo::model::gain_fit {0 0.1} {0 1e-5}
} -returnCodes error -match glob -result {*five or more*}

test model_settle_error_known {rising and falling steps} -body {
    near [::breqo::model::settle_error 0.0 0.0999 0.1] 1e-3 1e-12 "rising step"
    near [::breqo::model::settle_error 0.1 0.0001 0.0] 1e-3 1e-12 "falling step"
    near [::breqo::model::settle_error 0.0 0.1001 0.1] -1e-3 1e-12 "overshoot"
} -result {}

test model_settle_error_no_step {a step too small to measure fails} -body {
    ::breqo::model::settle_error 0.05 0.05 0.05001
} -returnCodes error -match glob -result {*too small*}

test model_settle_error_garbled {a missing value fails} -body {
    ::breqo::model::settle_error 0.0 {} 0.1
} -returnCodes error -match glob -result {*not a number*}

test model_worst_difference_both_orders {the larger magnitude in either order} -body {
    near [::breqo::model::worst_difference {-0.2 0.05}] 0.2 1e-12 "first larger"
    near [::breqo::model::worst_difference {0.05 -0.2}] 0.2 1e-12 "second larger"
} -result {}

test model_worst_difference_empty {no figure fails} -body {
    ::breqo::model::worst_difference {}
} -returnCodes error -match glob -result {*no difference*}

# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

# model_poles overrides: f0 and Q of each biquad from the model's ring-down
proc model_poles {name overrides} {
    set folder [scratch $name]
    set binary [file join $folder ringdown.vvp]
    exec iverilog -g2012 -grelative-include -o $binary {*}[lmap {key value} $overrides {list -Pringdown_tb.$key=$value}] \
        [file join $::root model ringdown_tb.sv] [file join $::root model biquad_model.sv]
    exec vvp -n $binary +out=[file join $folder ringdown.txt]
    set rows [read_lines [file join $folder ringdown.txt]]
    set result {}
    foreach column {1 2} {
        set samples [lmap row [lrange $rows 15 26] {lindex $row $column}]
        lappend result [::breqo::fit::ringdown $samples 6e6]
    }
    return $result
}

# pole_of a b c d: f0 and Q of z^2 - (a + c - b d) z + a c, one period of the
# two integrators with V1 updated first
proc pole_of {a b c d} {
    set sum [expr {$a + $c - $b * $d}]
    set product [expr {$a * $c}]
    set r [expr {sqrt($product)}]
    set theta [expr {acos($sum / (2.0 * $r))}]
    set w [expr {hypot(log($r), $theta)}]
    return [list [expr {6e6 * $w / (2.0 * acos(-1.0))}] [expr {$w / (-2.0 * log($r))}]]
}

test model_ideal_pole {the ideal model rings at the pole of its unit counts} -body {
    lassign [model_poles model_ideal {}] first second
    set pole [::breqo::fit::biquad_poles {A 49 B 128 C 56 D 128 E 8 G 25} 6e6]
    set w [expr {hypot(log([dict get $pole r]), [dict get $pole theta])}]
    within [dict get $first f0] [expr {6e6 * $w / (2.0 * acos(-1.0))}] 1e-6 "f0 of biquad 1"
    within [dict get $second f0] [dict get $first f0] 1e-9 "biquad 2, same product A C"
} -result {}

test model_finite_gain_pole {finite gain moves the pole as the charge equations say} -body {
    set gain 300.0
    set d 808.96; set b 808.96; set e 50.56
    set a 309.68; set c 353.92
    set sum1 1500.0; set hold1 900.0; set sum2 1250.0; set hold2 880.0
    lassign [model_poles model_gain [list B1_GAIN1 $gain B1_GAIN2 $gain \
        B1_SUM1 $sum1 B1_HOLD1 $hold1 B1_SUM2 $sum2 B1_HOLD2 $hold2]] first
    set one [expr {$d + $sum1 / $gain}]
    set two [expr {$b + $sum2 / $gain}]
    lassign [pole_of [expr {($d + $hold1 / $gain - $e) / $one}] [expr {$a / $one}] \
                     [expr {($b + $hold2 / $gain) / $two}] [expr {$c / $two}]] f0 q
    within [dict get $first f0] $f0 1e-6 "f0"
    within [dict get $first q] $q 1e-5 "Q"
    check {$f0 < 399.5e3} "a gain of 300 lowers the pole frequency"
} -result {}

test model_settling_pole {a settling error leaves charge on the input capacitors} -body {
    set error 0.01
    set d 808.96; set b 808.96; set e 50.56
    set a 309.68; set c 353.92
    set sum1 1327.2; set sum2 1162.88
    lassign [model_poles model_settle [list B1_SETTLE1 $error B1_SETTLE2 $error]] first second
    # the held output keeps the step less the share that left on A, E and G
    set one [expr {1.0 - $error * ($sum1 - $d) / $sum1}]
    set two [expr {1.0 - $error * ($sum2 - $b) / $sum2}]
    lassign [pole_of [expr {1.0 - $one * $e / $d}] [expr {$one * $a / $d}] 1.0 [expr {$two * $c / $b}]] f0 q
    within [dict get $first f0] $f0 1e-6 "f0"
    within [dict get $first q] $q 1e-5 "Q"
    check {[dict get $first f0] < [dict get $second f0]} "the pole frequency falls"
} -result {}

cleanupTests

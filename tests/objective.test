# ==============================================================================
# objective.test  --  bound violation, relative bounds and worst cases
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] support.tcl]

# ------------------------------------------------------------------------------
# Violation
# ------------------------------------------------------------------------------

test objective_lower_violation {violation below the lower bound} -body {
    near [::breqo::objective::violation {0.9} {1.0} {1.2}] 0.1 1e-15 "below the lower bound"
    near [::breqo::objective::violation {0.5} {2.0} {3.0}] 0.75 1e-15 "far below the lower bound"
} -result {}

test objective_upper_violation {violation above the upper bound} -body {
    near [::breqo::objective::violation {1.5} {1.0} {1.2}] 0.25 1e-15 "above the upper bound"
} -result {}

test objective_summed_violation {violations of several magnitudes add up} -body {
    set measured {1.0 2.0 3.0 2.2}
    set lower    {1.1 1.5 2.0 2.0}
    set upper    {1.2 2.5 2.7 2.5}
    set expected [expr {(1.1 - 1.0) / 1.1 + (3.0 - 2.7) / 2.7}]
    near [::breqo::objective::violation $measured $lower $upper] $expected 1e-15 "summed violation"
    near [::breqo::objective::violation {1.1 1.2} {1.1 1.0} {1.2 1.2}] 0.0 0.0 "on the bounds"
    near [::breqo::objective::violation {5.0 0.1} {{} 1.0} {{} {}}] 0.9 1e-15 "unbounded sides"
} -result {}

test objective_violation_bad_inputs {violation refuses bad inputs} -body {
    fails {::breqo::objective::violation {1.0 2.0} {1.0} {1.0}} "*2 magnitudes against 1 lower*"
    fails {::breqo::objective::violation {nan} {1.0} {2.0}} "*not a finite number*"
    fails {::breqo::objective::violation {abc} {1.0} {2.0}} "*not a finite number*"
    fails {::breqo::objective::violation {1.0} {0.0} {2.0}} "*lower bound 0.0 is not positive*"
} -match glob -result "*lower bound 0.0 is not positive*"

# ------------------------------------------------------------------------------
# Bounds relative to the measured reference
# ------------------------------------------------------------------------------

test objective_relative_bounds {bounds relative to the measured reference} -body {
    set ideal {2.0 4.0 3.0 1.0}
    set bounds [::breqo::objective::bounds $ideal 0.05 1 5.0]
    set factor [expr {pow(10.0, 0.05 / 20.0)}]
    set lower [dict get $bounds lower]
    set upper [dict get $bounds upper]
    check {[lindex $lower 1] eq "" && [lindex $upper 1] eq ""} "the reference tone is unbounded"
    foreach index {0 2 3} target {2.5 3.75 1.25} {
        near [lindex $lower $index] [expr {$target / $factor}] 1e-12 "lower bound $index"
        near [lindex $upper $index] [expr {$target * $factor}] 1e-12 "upper bound $index"
    }

    # 0.06 dB off one tone violates, 0.04 dB does not
    set measured [list [expr {2.5 * pow(10.0, 0.06 / 20.0)}] 5.0 [expr {3.75 * pow(10.0, -0.04 / 20.0)}] 1.25]
    set value [::breqo::objective::violation $measured $lower $upper]
    near $value [expr {pow(10.0, 0.01 / 20.0) - 1.0}] 1e-12 "violation of 0.01 dB"
} -result {}

test objective_bounds_bad_inputs {bounds refuse bad inputs} -body {
    fails {::breqo::objective::bounds {1.0 2.0} 0.05 2 1.0} "*reference index 2 is outside*"
    fails {::breqo::objective::bounds {1.0 2.0} 0.05 0 0.0} "*measured reference 0.0 is not positive*"
} -match glob -result "*measured reference 0.0 is not positive*"

# ------------------------------------------------------------------------------
# Worst cases, each in both orders
# ------------------------------------------------------------------------------

test objective_worst_abs_both_orders {largest magnitude in both orders} -body {
    set found [::breqo::objective::worst {0.2 -0.4} {375e3 425e3}]
    check {[dict get $found label] eq "425e3" && [dict get $found value] == -0.4} "worst last: $found"
    set found [::breqo::objective::worst {-0.4 0.2} {425e3 375e3}]
    check {[dict get $found label] eq "425e3" && [dict get $found index] == 0} "worst first: $found"
} -result {}

test objective_worst_tie_takes_first {a tie takes the first value} -body {
    set found [::breqo::objective::worst {0.4 -0.4} {375e3 425e3}]
    check {[dict get $found label] eq "375e3"} "tie: $found"
} -result {}

test objective_worst_max_min_both_orders {largest and smallest value in every order} -body {
    foreach values {{1.0 3.0 2.0} {2.0 3.0 1.0} {3.0 1.0 2.0} {2.0 1.0 3.0}} {
        set labels [lmap v $values {format v%g $v}]
        set found [::breqo::objective::worst $values $labels -by max]
        check {[dict get $found label] eq "v3"} "max of $values"
        set found [::breqo::objective::worst $values $labels -by min]
        check {[dict get $found label] eq "v1"} "min of $values"
    }
    fails {::breqo::objective::worst {} {}} "*no values*"
    fails {::breqo::objective::worst {1.0 nan} {a b}} "*not a finite number*"
} -match glob -result "*not a finite number*"

test objective_worst_deviation_both_orders {worst deviation from the ideal in both orders} -body {
    set freqs {375e3 400e3 425e3}
    set ideal {2.0 3.16 2.0}
    set up [expr {pow(10.0, 0.03 / 20.0)}]
    set down [expr {pow(10.0, -0.08 / 20.0)}]

    # 375 kHz 0.03 dB high and 425 kHz 0.08 dB low
    set measured [list [expr {2.0 * $up}] 3.16 [expr {2.0 * $down}]]
    set found [::breqo::objective::worst_deviation $measured $ideal $freqs 1]
    near [dict get $found deviation] -0.08 1e-9 "worst deviation"
    check {[dict get $found frequency] eq "425e3"} "worst frequency [dict get $found frequency]"

    # mirrored: 375 kHz 0.08 dB low and 425 kHz 0.03 dB high
    set measured [list [expr {2.0 * $down}] 3.16 [expr {2.0 * $up}]]
    set found [::breqo::objective::worst_deviation $measured $ideal $freqs 1]
    near [dict get $found deviation] -0.08 1e-9 "worst deviation mirrored"
    check {[dict get $found frequency] eq "375e3"} "worst frequency mirrored [dict get $found frequency]"

    # deviation is taken relative to the reference tone
    set measured [list [expr {4.0 * $up}] 6.32 [expr {4.0 * $down}]]
    set found [::breqo::objective::worst_deviation $measured $ideal $freqs 1]
    near [dict get $found deviation] -0.08 1e-9 "worst deviation at twice the gain"
} -result {}

cleanupTests

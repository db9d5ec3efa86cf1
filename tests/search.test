# ==============================================================================
# search.test  --  generator, evolution and simplex on known minima
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] support.tcl]

# Minimum of the grid problem, inside +-15 % of the first cut
set centre {55 120 49}
set first {52 128 52}
set lower [lmap x $first {expr {0.85 * $x}}]
set upper [lmap x $first {expr {1.15 * $x}}]

# sphere centre point: squared distance, counting calls
proc sphere {centre point} {
    incr ::calls
    set sum 0.0
    foreach x $point c $centre {
        set sum [expr {$sum + ($x - $c) ** 2}]
    }
    return $sum
}

# ellipsoid centre point: weighted squared distance
proc ellipsoid {centre point} {
    set sum 0.0
    foreach x $point c $centre weight {1.0 10.0 100.0} {
        set sum [expr {$sum + $weight * ($x - $c) ** 2}]
    }
    return $sum
}

# record index point value: evaluation log callback
proc record {index point value} {
    lappend ::logged [list $index $point $value]
}

# grid_evaluator ?options?: sphere evaluator with a log and a call counter
proc grid_evaluator {args} {
    set ::calls 0
    set ::logged {}
    ::breqo::search::new [list sphere $::centre] -lower $::lower -upper $::upper \
        -log record {*}$args
}

# ------------------------------------------------------------------------------
# Generator
# ------------------------------------------------------------------------------

test random_reference_stream {SplitMix64 reference stream and uniform draws} -body {
    # SplitMix64 from seed 0 starts with these two outputs
    set random [::breqo::random::new 0]
    check {[::breqo::random::next $random] == 0xE220A8397B1DCDAF} "first output"
    check {[::breqo::random::next $random] == 0x6E789E6AA1B965F4} "second output"
    ::breqo::random::free $random

    set a [::breqo::random::new 42]
    set b [::breqo::random::new 42]
    for {set k 0} {$k < 100} {incr k} {
        set u [::breqo::random::uniform $a 0.1 1.4]
        check {$u == [::breqo::random::uniform $b 0.1 1.4]} "same seed, same stream"
        check {$u >= 0.1 && $u < 1.4} "uniform within its interval"
    }
} -result {}

test de_regeneration_half_intervals {out-of-range points regenerate into half intervals} -body {
    set random [::breqo::random::new 3]
    for {set k 0} {$k < 200} {incr k} {
        set low [::breqo::de::Regenerate $random 40.0 44.2 59.8]
        check {$low >= 44.2 && $low <= 52.0} "below the range: $low"
        set high [::breqo::de::Regenerate $random 70.0 44.2 59.8]
        check {$high >= 52.0 && $high <= 59.8} "above the range: $high"
    }
    check {[::breqo::de::Regenerate $random 50.0 44.2 59.8] == 50.0} "inside the range"
    ::breqo::random::free $random
} -result {}

# ------------------------------------------------------------------------------
# Evolution on the grid
# ------------------------------------------------------------------------------

test de_grid_known_minimum {evolution finds the grid minimum} -body {
    set evaluator [grid_evaluator]
    set result [::breqo::de::minimize $evaluator $::first -seed 2]
    check {[dict get $result point] eq $::centre} "minimum [dict get $result point]"
    check {[dict get $result value] == 0.0} "objective zero"
    check {[dict get $result stop] eq "zero"} "stopped at zero"

    # every objective call is one distinct, logged grid point
    set points [lmap entry $::logged {lindex $entry 1}]
    set count [dict get $result evaluations]
    check {$::calls == $count} "$::calls calls against $count evaluations"
    check {[llength $::logged] == $count} "[llength $::logged] log lines against $count"
    check {[llength [lsort -unique $points]] == $count} "points repeat in the log"
    set index 0
    foreach entry $::logged {
        lassign $entry number point value
        check {$number == [incr index]} "log index $number"
        foreach x $point low $::lower high $::upper {
            check {[string is integer -strict $x] && $x >= $low && $x <= $high} "point $point on the grid and in bounds"
        }
    }
    ::breqo::search::free $evaluator
} -result {}

test de_repeatable {same seed gives the same evaluations} -body {
    set evaluator [grid_evaluator]
    ::breqo::de::minimize $evaluator $::first -seed 5
    set firstLog $::logged
    ::breqo::search::free $evaluator
    set evaluator [grid_evaluator]
    ::breqo::de::minimize $evaluator $::first -seed 5
    check {$::logged eq $firstLog} "the same seed must give the same evaluations"
    ::breqo::search::free $evaluator
} -result {}

test de_budget {evolution stops at its budget} -body {
    set evaluator [grid_evaluator -maxeval 20]
    set result [::breqo::de::minimize $evaluator $::first -seed 2]
    check {[dict get $result stop] eq "budget"} "stopped by the budget"
    check {[dict get $result evaluations] == 20 && $::calls == 20} "exactly 20 evaluations"
    ::breqo::search::free $evaluator
} -result {}

test de_objective_error_aborts {a failing objective aborts the evolution} -body {
    proc broken {point} {
        if {[lindex $point 0] > 53} {
            error "ngspice run failed"
        }
        return 1.0
    }
    set evaluator [::breqo::search::new broken -lower $::lower -upper $::upper]
    fails {::breqo::de::minimize $evaluator $::first -seed 2} "objective failed at point*ngspice run failed*"
    ::breqo::search::free $evaluator

    set evaluator [::breqo::search::new {apply {{point} {return ""}}} -lower $::lower -upper $::upper]
    fails {::breqo::de::minimize $evaluator $::first} "objective returned ''*not a number*"
    ::breqo::search::free $evaluator
} -result {}

test de_continuous_known_minimum {evolution finds a continuous minimum} -body {
    set target {1.545 1.92 2.625}
    set start {1.5 2.0 2.5}
    set evaluator [::breqo::search::new [list ellipsoid $target] -integer 0 -maxeval 1500 \
                       -lower [lmap x $start {expr {0.85 * $x}}] -upper [lmap x $start {expr {1.15 * $x}}]]
    set result [::breqo::de::minimize $evaluator $start -seed 1]
    foreach x [dict get $result point] c $target {
        near $x $c 1e-6 "coordinate"
    }
    ::breqo::search::free $evaluator
} -result {}

# ------------------------------------------------------------------------------
# Simplex
# ------------------------------------------------------------------------------

test simplex_grid_known_minimum {simplex finds the grid minimum} -body {
    set evaluator [grid_evaluator]
    set result [::breqo::simplex::refine $evaluator {52 126 52}]
    check {[dict get $result point] eq $::centre} "minimum [dict get $result point]"
    check {[dict get $result stop] eq "zero"} "stopped at zero"
    set points [lmap entry $::logged {lindex $entry 1}]
    check {$::calls == [dict get $result evaluations]} "calls equal evaluations"
    check {[llength [lsort -unique $points]] == $::calls} "no grid point evaluated twice"
    ::breqo::search::free $evaluator
} -result {}

test simplex_after_de_shares_cache {simplex after evolution shares its cache} -body {
    # seed 1 leaves the evolution one unit short, and the simplex finishes
    set evaluator [grid_evaluator]
    set evolved [::breqo::de::minimize $evaluator $::first -seed 1]
    check {[dict get $evolved value] > 0.0} "evolution alone stops short: $evolved"
    set refined [::breqo::simplex::refine $evaluator [dict get $evolved point]]
    check {[dict get $refined point] eq $::centre} "refined [dict get $refined point]"
    check {[dict get $refined evaluations] <= 200} "within the budget"
    set points [lmap entry $::logged {lindex $entry 1}]
    check {[llength [lsort -unique $points]] == [llength $points]} "no point repeats across both stages"
    check {$::calls == [dict get $refined evaluations]} "calls equal evaluations"
    ::breqo::search::free $evaluator
} -result {}

test simplex_grid_local_minimum {simplex converges on a non-zero minimum} -body {
    # a grid minimum that is not zero ends as converged, at the true minimum
    proc offset_sphere {point} {
        expr {[sphere $::centre $point] + 0.5}
    }
    set evaluator [::breqo::search::new offset_sphere -lower $::lower -upper $::upper]
    set result [::breqo::simplex::refine $evaluator $::first]
    check {[dict get $result point] eq $::centre} "minimum [dict get $result point]"
    check {[dict get $result stop] eq "converged"} "stop [dict get $result stop]"
    ::breqo::search::free $evaluator
} -result {}

test simplex_continuous_known_minimum {simplex finds a continuous minimum} -body {
    set target {1.545 1.92 2.625}
    set evaluator [::breqo::search::new [list ellipsoid $target] -integer 0 -maxeval 2000 \
                       -lower {1.0 1.0 1.0} -upper {3.0 3.0 3.0}]
    set result [::breqo::simplex::refine $evaluator {1.5 2.0 2.5}]
    foreach x [dict get $result point] c $target {
        near $x $c 1e-4 "coordinate"
    }
    check {[dict get $result stop] eq "converged"} "stop [dict get $result stop]"
    ::breqo::search::free $evaluator
} -result {}

cleanupTests

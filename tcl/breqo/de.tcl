# ==============================================================================
# de.tcl  --  DE/rand-to-best/1/bin on a cached evaluator
# ==============================================================================

# Control constants follow Optimization of Real Periodically Switched Circuits,
# section 2.2.6 and Table 4, and out-of-range values are drawn again in the
# violated half of the interval (section 2.2.4, equation 5).

namespace eval ::breqo::de {}

# minimize evaluator first ?options?: evolve from a first cut, returns point value evaluations stop
proc ::breqo::de::minimize {evaluator first args} {
    set options [dict create -population 15 -cr 0.9 -f 0.5 -lambda {0.1 1.4} \
                     -spread 0.1 -seed 1 -stall 20]
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            error "de: unknown option $key"
        }
        dict set options $key $value
    }
    set size [dict get $options -population]
    set cr [dict get $options -cr]
    set factor [dict get $options -f]
    lassign [dict get $options -lambda] lambdaLow lambdaHigh
    set spread [dict get $options -spread]
    set stall [dict get $options -stall]
    if {$size < 4} {
        error "de: the population needs at least 4 members"
    }

    set lower [::breqo::search::get $evaluator lower]
    set upper [::breqo::search::get $evaluator upper]
    set dimension [llength $lower]
    if {[llength $first] != $dimension} {
        error "de: first cut '$first' has [llength $first] values, not $dimension"
    }
    set random [::breqo::random::new [dict get $options -seed]]

    try {
        # initial population: the first cut and members within the spread
        set population [list [::breqo::search::snap $evaluator $first]]
        while {[llength $population] < $size} {
            set member [lmap x $first {
                expr {$x * (1.0 + $spread * [::breqo::random::uniform $random -1.0 1.0])}
            }]
            lappend population [::breqo::search::snap $evaluator $member]
        }
        set values {}
        foreach member $population {
            lappend values [::breqo::search::evaluate $evaluator $member]
            if {[::breqo::search::finished $evaluator]} {
                return [::breqo::search::result $evaluator zero]
            }
        }

        set idle 0
        while {1} {
            set best 0
            for {set j 1} {$j < $size} {incr j} {
                if {[lindex $values $j] < [lindex $values $best]} {
                    set best $j
                }
            }
            set bestMember [lindex $population $best]
            set before [::breqo::search::get $evaluator used]

            # one generation of trials against the current population
            set trials {}
            set trialValues {}
            for {set j 0} {$j < $size} {incr j} {
                lassign [Pick $random $size $j] r1 r2 r3
                set lambda [::breqo::random::uniform $random $lambdaLow $lambdaHigh]
                set forced [::breqo::random::integer $random $dimension]
                set base [lindex $population $r1]
                set trial {}
                for {set i 0} {$i < $dimension} {incr i} {
                    set x1 [lindex $base $i]
                    set mutant [expr {$x1 + $lambda * ([lindex $bestMember $i] - $x1)
                                      + $factor * ([lindex $population $r2 $i] - [lindex $population $r3 $i])}]
                    if {$i == $forced || [::breqo::random::uniform $random] < $cr} {
                        lappend trial [Regenerate $random $mutant [lindex $lower $i] [lindex $upper $i]]
                    } else {
                        lappend trial [lindex $population $j $i]
                    }
                }
                set trial [::breqo::search::snap $evaluator $trial]
                lappend trials $trial
                lappend trialValues [::breqo::search::evaluate $evaluator $trial]
                if {[::breqo::search::finished $evaluator]} {
                    return [::breqo::search::result $evaluator zero]
                }
            }

            for {set j 0} {$j < $size} {incr j} {
                if {[lindex $trialValues $j] <= [lindex $values $j]} {
                    lset population $j [lindex $trials $j]
                    lset values $j [lindex $trialValues $j]
                }
            }

            # On the grid a collapsed population only repeats cached points,
            # which costs nothing but would never end.
            if {[::breqo::search::get $evaluator used] == $before} {
                if {[incr idle] >= $stall} {
                    return [::breqo::search::result $evaluator stalled]
                }
            } else {
                set idle 0
            }
        }
    } trap {BREQO BUDGET} {} {
        return [::breqo::search::result $evaluator budget]
    } finally {
        ::breqo::random::free $random
    }
}

# Pick random size j: three distinct member indices, none equal to j
proc ::breqo::de::Pick {random size j} {
    set chosen {}
    while {[llength $chosen] < 3} {
        set k [::breqo::random::integer $random $size]
        if {$k != $j && $k ni $chosen} {
            lappend chosen $k
        }
    }
    return $chosen
}

# Regenerate random value low high: draw again in the violated half-interval (equation 5)
proc ::breqo::de::Regenerate {random value low high} {
    set middle [expr {0.5 * ($low + $high)}]
    if {$value < $low} {
        return [::breqo::random::uniform $random $low $middle]
    }
    if {$value > $high} {
        return [::breqo::random::uniform $random $middle $high]
    }
    return $value
}

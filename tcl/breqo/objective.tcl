# ==============================================================================
# objective.tcl  --  magnitude bounds, violation and worst cases
# ==============================================================================

# The violation follows Using Evolutionary Algorithms for Optimization of
# Analogue Electronic Filters, section 3.1 (equations 9 to 11). Magnitudes are
# linear, and an empty bound means that side is not bounded.

namespace eval ::breqo::objective {}

# CheckNumber what value: error unless value is a finite number
proc ::breqo::objective::CheckNumber {what value} {
    if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
        error "$what '$value' is not a finite number"
    }
}

# violation measured lower upper: summed relative violation of the bounds
proc ::breqo::objective::violation {measured lower upper} {
    set count [llength $measured]
    if {[llength $lower] != $count || [llength $upper] != $count} {
        error "violation: [llength $measured] magnitudes against [llength $lower] lower and [llength $upper] upper bounds"
    }
    set sum 0.0
    foreach m $measured l $lower u $upper {
        CheckNumber "violation: magnitude" $m
        if {$l ne ""} {
            CheckNumber "violation: lower bound" $l
            if {$l <= 0.0} {
                error "violation: lower bound $l is not positive"
            }
            if {$m < $l} {
                set sum [expr {$sum + ($l - $m) / $l}]
            }
        }
        if {$u ne ""} {
            CheckNumber "violation: upper bound" $u
            if {$u <= 0.0} {
                error "violation: upper bound $u is not positive"
            }
            if {$m > $u} {
                set sum [expr {$sum + ($m - $u) / $u}]
            }
        }
    }
    return $sum
}

# bounds ideal tolerance_db reference measured_reference: lower and upper bounds scaled to the measured reference
proc ::breqo::objective::bounds {ideal tolerance_db reference measured_reference} {
    CheckNumber "bounds: tolerance" $tolerance_db
    CheckNumber "bounds: measured reference" $measured_reference
    if {$reference < 0 || $reference >= [llength $ideal]} {
        error "bounds: reference index $reference is outside the [llength $ideal] frequencies"
    }
    if {$measured_reference <= 0.0} {
        error "bounds: measured reference $measured_reference is not positive"
    }
    set base [lindex $ideal $reference]
    CheckNumber "bounds: ideal magnitude" $base
    if {$base <= 0.0} {
        error "bounds: ideal reference magnitude $base is not positive"
    }
    set factor [expr {pow(10.0, $tolerance_db / 20.0)}]

    # The reference tone carries no bound because the input capacitor sets
    # the absolute gain after the search.
    set lower {}
    set upper {}
    set index 0
    foreach magnitude $ideal {
        CheckNumber "bounds: ideal magnitude" $magnitude
        if {$index == $reference} {
            lappend lower {}
            lappend upper {}
        } else {
            set target [expr {$magnitude / $base * $measured_reference}]
            lappend lower [expr {$target / $factor}]
            lappend upper [expr {$target * $factor}]
        }
        incr index
    }
    return [dict create lower $lower upper $upper]
}

# deviation measured ideal reference: dB deviation of each tone from ideal, relative to the reference tone
proc ::breqo::objective::deviation {measured ideal reference} {
    if {[llength $measured] != [llength $ideal]} {
        error "deviation: [llength $measured] magnitudes against [llength $ideal] ideal ones"
    }
    set offset [expr {[::breqo::fit::magdb [lindex $measured $reference]] - [::breqo::fit::magdb [lindex $ideal $reference]]}]
    lmap m $measured i $ideal {
        expr {[::breqo::fit::magdb $m] - [::breqo::fit::magdb $i] - $offset}
    }
}

# ------------------------------------------------------------------------------
# Worst cases
# ------------------------------------------------------------------------------

# worst values labels ?-by abs|max|min?: the worst value, its label and index (first one on ties)
proc ::breqo::objective::worst {values labels {option -by} {by abs}} {
    if {$option ne "-by" || $by ni {abs max min}} {
        error "worst: expected -by abs, max or min"
    }
    if {[llength $values] == 0} {
        error "worst: no values to pick from"
    }
    if {[llength $labels] != [llength $values]} {
        error "worst: [llength $values] values against [llength $labels] labels"
    }
    set best {}
    set index 0
    foreach value $values {
        CheckNumber "worst: value" $value
        set key [switch -- $by {
            abs {expr {abs($value)}}
            max {expr {$value}}
            min {expr {-$value}}
        }]
        if {$best eq "" || $key > $best} {
            set best $key
            set chosen $index
        }
        incr index
    }
    return [dict create value [lindex $values $chosen] label [lindex $labels $chosen] index $chosen]
}

# worst_deviation measured ideal freqs reference: largest dB deviation from ideal and its frequency
proc ::breqo::objective::worst_deviation {measured ideal freqs reference} {
    set found [worst [deviation $measured $ideal $reference] $freqs -by abs]
    return [dict create deviation [dict get $found value] frequency [dict get $found label] \
                index [dict get $found index]]
}

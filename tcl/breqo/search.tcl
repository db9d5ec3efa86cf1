# ==============================================================================
# search.tcl  --  cached, budgeted objective shared by the optimizers
# ==============================================================================

# One evaluator is shared by the evolution and the simplex, so a grid point is
# simulated once and both stages draw on the same budget.

namespace eval ::breqo::search {
    variable count 0
}

# new objective -lower list -upper list ?-integer 1? ?-maxeval 200? ?-log command?: create an evaluator
proc ::breqo::search::new {objective args} {
    variable count
    set options [dict create -lower {} -upper {} -integer 1 -maxeval 200 -log {}]
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            error "search: unknown option $key"
        }
        dict set options $key $value
    }
    set lower [dict get $options -lower]
    set upper [dict get $options -upper]
    if {[llength $lower] == 0 || [llength $lower] != [llength $upper]} {
        error "search: -lower and -upper must be lists of the same, non-zero length"
    }
    foreach low $lower high $upper {
        if {![string is double -strict $low] || ![string is double -strict $high] || $low > $high} {
            error "search: bound pair $low $high is not a valid interval"
        }
        if {[dict get $options -integer] && ceil($low) > floor($high)} {
            error "search: the interval $low to $high holds no whole unit"
        }
    }
    if {![string is integer -strict [dict get $options -maxeval]] || [dict get $options -maxeval] < 1} {
        error "search: -maxeval must be a positive integer"
    }

    set handle ::breqo::search::evaluator[incr count]
    upvar #0 $handle state
    array set state [list \
        objective $objective \
        lower     $lower \
        upper     $upper \
        integer   [expr {bool([dict get $options -integer])}] \
        maxeval   [dict get $options -maxeval] \
        log       [dict get $options -log] \
        cache     [dict create] \
        used      0 \
        best      {} \
        value     {}]
    return $handle
}

# snap handle point: the point rounded to the grid (integer mode) and clamped to the bounds
proc ::breqo::search::snap {handle point} {
    upvar #0 $handle state
    if {[llength $point] != [llength $state(lower)]} {
        error "search: point '$point' has [llength $point] coordinates, not [llength $state(lower)]"
    }
    lmap x $point low $state(lower) high $state(upper) {
        if {$state(integer)} {
            expr {min(max(round($x), entier(ceil($low))), entier(floor($high)))}
        } else {
            expr {min(max(double($x), double($low)), double($high))}
        }
    }
}

# evaluate handle point: objective at the snapped point, from the cache when it was seen before
proc ::breqo::search::evaluate {handle point} {
    upvar #0 $handle state
    set point [snap $handle $point]
    if {[dict exists $state(cache) $point]} {
        return [dict get $state(cache) $point]
    }
    if {$state(used) >= $state(maxeval)} {
        return -code error -errorcode {BREQO BUDGET} \
            "search: the budget of $state(maxeval) evaluations is spent"
    }

    # An objective that fails or returns no number stops the whole search,
    # because a guessed value would steer it wrongly.
    if {[catch {uplevel #0 [linsert $state(objective) end $point]} value options]} {
        return -code error -errorcode [dict get $options -errorcode] \
            "objective failed at point {$point}: $value"
    }
    if {![string is double -strict $value] || $value != $value} {
        error "objective returned '$value' at point {$point}, not a number"
    }
    set value [expr {double($value)}]

    incr state(used)
    dict set state(cache) $point $value
    if {$state(value) eq "" || $value < $state(value)} {
        set state(best) $point
        set state(value) $value
    }
    if {$state(log) ne ""} {
        uplevel #0 [linsert $state(log) end $state(used) $point $value]
    }
    return $value
}

# finished handle: true once the objective has reached zero
proc ::breqo::search::finished {handle} {
    upvar #0 $handle state
    expr {$state(value) ne "" && $state(value) <= 0.0}
}

# spent handle: true once the budget is used up
proc ::breqo::search::spent {handle} {
    upvar #0 $handle state
    expr {$state(used) >= $state(maxeval)}
}

# get handle key: one of lower upper integer maxeval used best value cache
proc ::breqo::search::get {handle key} {
    upvar #0 $handle state
    return $state($key)
}

# result handle stop: summary dict of a finished stage
proc ::breqo::search::result {handle stop} {
    upvar #0 $handle state
    return [dict create point $state(best) value $state(value) evaluations $state(used) stop $stop]
}

# free handle: delete an evaluator
proc ::breqo::search::free {handle} {
    unset -nocomplain $handle
}

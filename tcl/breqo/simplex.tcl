# ==============================================================================
# simplex.tcl  --  Nelder-Mead refinement on a cached evaluator
# ==============================================================================

# Coefficients are the usual ones (Optimization of Real Periodically Switched
# Circuits, section 2.2.8): reflection 1, contraction 0.5, expansion 2 and
# shrink 0.5.

namespace eval ::breqo::simplex {}

# refine evaluator start ?options?: Nelder-Mead from start, returns point value evaluations stop
proc ::breqo::simplex::refine {evaluator start args} {
    set options [dict create -step {} -alpha 1.0 -beta 0.5 -gamma 2.0 -delta 0.5 \
                     -tolerance 1e-9 -idle 30]
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            error "simplex: unknown option $key"
        }
        dict set options $key $value
    }
    set alpha [dict get $options -alpha]
    set beta [dict get $options -beta]
    set gamma [dict get $options -gamma]
    set delta [dict get $options -delta]
    set tolerance [dict get $options -tolerance]
    set idleLimit [dict get $options -idle]

    set integer [::breqo::search::get $evaluator integer]
    set dimension [llength [::breqo::search::get $evaluator lower]]
    if {[llength $start] != $dimension} {
        error "simplex: start '$start' has [llength $start] values, not $dimension"
    }
    set step [dict get $options -step]
    if {$step eq ""} {
        set step [lmap x $start {
            expr {$integer ? max(1, round(0.05 * abs($x))) : ($x == 0 ? 0.05 : 0.05 * abs($x))}
        }]
    } elseif {[llength $step] == 1} {
        set step [lrepeat $dimension $step]
    }

    if {[::breqo::search::finished $evaluator]} {
        return [::breqo::search::result $evaluator zero]
    }

    try {
        set start [::breqo::search::snap $evaluator $start]
        set vertices [Initial $evaluator $start $step]
        set values [lmap vertex $vertices {Value $evaluator $vertex}]
        if {[::breqo::search::finished $evaluator]} {
            return [::breqo::search::result $evaluator zero]
        }
        set idle 0

        while {1} {
            lassign [Order $vertices $values] vertices values
            set worst [lindex $vertices end]
            set worstValue [lindex $values end]
            set bestValue [lindex $values 0]
            set nextValue [lindex $values end-1]
            set before [::breqo::search::get $evaluator used]

            # Once the simplex sits inside one grid cell, the axis neighbours
            # of the best point are polled. A better neighbour starts a new
            # simplex with unit steps, and none means a grid minimum.
            if {[Collapsed $evaluator $vertices $integer $tolerance] || $idle >= $idleLimit} {
                if {!$integer} {
                    return [::breqo::search::result $evaluator converged]
                }
                set best [::breqo::search::get $evaluator best]
                set bestValue [::breqo::search::get $evaluator value]
                set improved 0
                foreach neighbour [Neighbours $evaluator $best] {
                    if {[Value $evaluator $neighbour] < $bestValue} {
                        set improved 1
                        break
                    }
                }
                if {[::breqo::search::finished $evaluator]} {
                    return [::breqo::search::result $evaluator zero]
                }
                if {!$improved} {
                    return [::breqo::search::result $evaluator converged]
                }
                set vertices [Initial $evaluator [::breqo::search::get $evaluator best] [lrepeat $dimension 1]]
                set values [lmap vertex $vertices {Value $evaluator $vertex}]
                set idle 0
                continue
            }

            set centroid [Centroid [lrange $vertices 0 end-1]]
            set reflected [Along $evaluator $centroid $centroid $worst $alpha]
            set reflectedValue [Value $evaluator $reflected]

            if {$reflectedValue < $bestValue} {
                set expanded [Along $evaluator $centroid $reflected $centroid $gamma]
                set expandedValue [Value $evaluator $expanded]
                if {$expandedValue < $reflectedValue} {
                    lset vertices end $expanded
                    lset values end $expandedValue
                } else {
                    lset vertices end $reflected
                    lset values end $reflectedValue
                }
            } elseif {$reflectedValue < $nextValue} {
                lset vertices end $reflected
                lset values end $reflectedValue
            } else {
                if {$reflectedValue < $worstValue} {
                    set contracted [Along $evaluator $centroid $reflected $centroid $beta]
                    set limit $reflectedValue
                } else {
                    set contracted [Along $evaluator $centroid $worst $centroid $beta]
                    set limit $worstValue
                }
                set contractedValue [Value $evaluator $contracted]
                if {$contractedValue <= $limit} {
                    lset vertices end $contracted
                    lset values end $contractedValue
                } else {
                    set anchor [lindex $vertices 0]
                    for {set k 1} {$k <= $dimension} {incr k} {
                        set vertex [Along $evaluator $anchor [lindex $vertices $k] $anchor $delta]
                        lset vertices $k $vertex
                        lset values $k [Value $evaluator $vertex]
                    }
                }
            }

            if {[::breqo::search::finished $evaluator]} {
                return [::breqo::search::result $evaluator zero]
            }
            if {[::breqo::search::get $evaluator used] == $before} {
                incr idle
            } else {
                set idle 0
            }
        }
    } trap {BREQO BUDGET} {} {
        return [::breqo::search::result $evaluator budget]
    }
}

# Value evaluator vertex: objective at a vertex, read on the grid
proc ::breqo::simplex::Value {evaluator vertex} {
    ::breqo::search::evaluate $evaluator $vertex
}

# Initial evaluator start step: start and one vertex per coordinate, stepped inside the bounds
proc ::breqo::simplex::Initial {evaluator start step} {
    set lower [::breqo::search::get $evaluator lower]
    set upper [::breqo::search::get $evaluator upper]
    set vertices [list $start]
    for {set i 0} {$i < [llength $start]} {incr i} {
        set vertex $start
        set x [lindex $start $i]
        set moved [expr {$x + [lindex $step $i]}]
        if {$moved > [lindex $upper $i]} {
            set moved [expr {$x - [lindex $step $i]}]
        }
        lset vertex $i $moved
        lappend vertices [::breqo::search::snap $evaluator $vertex]
    }
    return $vertices
}

# Neighbours evaluator point: grid points one unit away along each axis
proc ::breqo::simplex::Neighbours {evaluator point} {
    set result {}
    for {set i 0} {$i < [llength $point]} {incr i} {
        foreach offset {1 -1} {
            set neighbour $point
            lset neighbour $i [expr {[lindex $point $i] + $offset}]
            set neighbour [::breqo::search::snap $evaluator $neighbour]
            if {$neighbour ne $point && $neighbour ni $result} {
                lappend result $neighbour
            }
        }
    }
    return $result
}

# Order vertices values: vertices and values sorted by value, stable
proc ::breqo::simplex::Order {vertices values} {
    set order [lsort -real -indices $values]
    list [lmap k $order {lindex $vertices $k}] [lmap k $order {lindex $values $k}]
}

# Centroid vertices: mean of the vertices
proc ::breqo::simplex::Centroid {vertices} {
    set sum [lindex $vertices 0]
    foreach vertex [lrange $vertices 1 end] {
        set sum [lmap a $sum b $vertex {expr {$a + $b}}]
    }
    set count [llength $vertices]
    lmap a $sum {expr {double($a) / $count}}
}

# Along evaluator origin a b factor: origin + factor*(a - b), clamped to the bounds
proc ::breqo::simplex::Along {evaluator origin a b factor} {
    set lower [::breqo::search::get $evaluator lower]
    set upper [::breqo::search::get $evaluator upper]
    lmap o $origin x $a y $b low $lower high $upper {
        expr {min(max($o + $factor * ($x - $y), double($low)), double($high))}
    }
}

# Collapsed evaluator vertices integer tolerance: true when the simplex has shrunk to nothing
proc ::breqo::simplex::Collapsed {evaluator vertices integer tolerance} {
    set first [lindex $vertices 0]
    if {$integer} {
        set grid [::breqo::search::snap $evaluator $first]
        foreach vertex [lrange $vertices 1 end] {
            if {[::breqo::search::snap $evaluator $vertex] ne $grid} {
                return 0
            }
        }
        return 1
    }
    foreach vertex [lrange $vertices 1 end] {
        foreach x $vertex y $first {
            if {abs($x - $y) > $tolerance * (1.0 + abs($y))} {
                return 0
            }
        }
    }
    return 1
}

# ==============================================================================
# coupling.tcl  --  net-pair coupling of an extracted biquad
# ==============================================================================

namespace eval ::breqo::coupling {
    variable top_plates    {APT ANT CPT CNT EPT ENT GPT GNT}
    variable bottom_plates {APB ANB CPB CNB EPB ENB GPB GNB}
    variable summing       {X1P X1N X2P X2N}
    variable outputs       {OUTP OUTN V2P V2N}

    # the plates of one capacitor, and each integrating capacitor's two nets
    variable own {
        {APT APB} {ANT ANB} {CPT CPB} {CNT CNB} {EPT EPB} {ENT ENB} {GPT GPB} {GNT GNB}
        {X1P OUTN} {X1N OUTP} {X2P V2N} {X2N V2P}
    }

    # bounds in fF
    variable bound [dict create e_like 0.1 output_summing 1.0]
}

# nets: every net of the list, in a fixed order
proc ::breqo::coupling::nets {} {
    variable top_plates
    variable bottom_plates
    variable summing
    variable outputs
    return [concat $summing $outputs $top_plates $bottom_plates]
}

# value text: a SPICE number in farads; meg is no scale for a capacitance
proc ::breqo::coupling::value {text} {
    if {[regexp -nocase {meg[a-z]*$} $text]} {
        error "capacitance '$text' has an unknown unit"
    }
    if {[catch {::breqo::spice::number $text} farad]} {
        error "capacitance $farad"
    }
    return $farad
}

# Slurp file what: the whole text of a file that must exist
proc ::breqo::coupling::Slurp {file what} {
    if {![file readable $file]} {
        error "no $what $file"
    }
    set channel [open $file r]
    set text [::read $channel]
    close $channel
    return $text
}

# scan file cell: ports, net pairs (sorted upper-case, summed F) and every net
# of one subcircuit of an extracted netlist
proc ::breqo::coupling::scan {file cell} {
    set text [Slurp $file "extracted netlist"]

    set inside 0
    set ended 0
    set ports {}
    set pairs [dict create]
    set seen [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $line]} {
            set inside 1
            foreach net [lrange $line 2 end] {
                lappend ports [string toupper $net]
                dict set seen [string toupper $net] 1
            }
            continue
        }
        if {!$inside || $line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            set ended 1
            break
        }
        if {[string index $line 0] eq "+"} {
            error "continuation line in $file: '$line'"
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[string toupper [string index $line 0]] eq "C"} {
            if {[llength $fields] != 4} {
                error "capacitor line in $file is not 'name net net value': '$line'"
            }
            lassign $fields name a b text
            set a [string toupper $a]
            set b [string toupper $b]
            set key [lsort [list $a $b]]
            dict set pairs $key [expr {[value $text] + ([dict exists $pairs $key] ? [dict get $pairs $key] : 0.0)}]
        }
        foreach net [lrange $fields 1 end] {
            if {![string match *=* $net]} {
                dict set seen [string toupper $net] 1
            }
        }
    }
    if {!$inside} {
        error "no subcircuit $cell in $file"
    }
    if {!$ended} {
        error "subcircuit $cell in $file has no .ends"
    }
    return [dict create ports $ports pairs $pairs nets [dict keys $seen]]
}

# read file cell: dict of sorted upper-case net pair to summed capacitance (F)
proc ::breqo::coupling::read {file cell} {
    set netlist [scan $file $cell]
    set seen [dict get $netlist nets]
    foreach net [nets] {
        if {$net ni $seen} {
            error "net $net is not in the extracted $cell"
        }
    }
    return [dict get $netlist pairs]
}

# deck file cell: ports and instances {NAME {model nodes}} of one subcircuit
# of a hand-written deck, upper case
proc ::breqo::coupling::deck {file cell} {
    set text [Slurp $file deck]

    set statements [::breqo::spice::statements $text $file]

    set inside 0
    set ports {}
    set instances [dict create]
    foreach statement $statements {
        set fields [regexp -all -inline {\S+} [string toupper $statement]]
        if {!$inside} {
            if {[lindex $fields 0] eq ".SUBCKT" && [lindex $fields 1] eq [string toupper $cell]} {
                set inside 1
                set ports [lrange $fields 2 end]
            }
            continue
        }
        if {[lindex $fields 0] eq ".ENDS"} {
            return [dict create ports $ports instances $instances]
        }
        if {[string index $statement 0] ni {X x}} {
            continue
        }
        set nodes {}
        foreach field [lrange $fields 1 end] {
            if {![string match *=* $field]} {
                lappend nodes $field
            }
        }
        if {[llength $nodes] < 2} {
            error "instance '[lindex $fields 0]' of $cell in $file has no nodes"
        }
        dict set instances [lindex $fields 0] [list [lindex $nodes end] [lrange $nodes 0 end-1]]
    }
    if {!$inside} {
        error "no subcircuit $cell in $file"
    }
    error "subcircuit $cell in $file has no .ends"
}

# flat net path: the name a net of the innermost cell takes in the flat netlist
# of the top cell. Each level of the path, from the top down, is
# {instance ports nodes}: the instance name, the ports of its cell and the
# nodes it is connected to. An inner net is prefixed with the instance names
# from the top down, joined by underscores, as Magic writes it.
proc ::breqo::coupling::flat {net path} {
    set net [string toupper $net]
    for {set level [expr {[llength $path] - 1}]} {$level >= 0} {incr level -1} {
        lassign [lindex $path $level] instance ports nodes
        set index [lsearch -exact $ports $net]
        if {$index < 0} {
            set names {}
            foreach step [lrange $path 0 $level] {
                lappend names [lindex $step 0]
            }
            return [string toupper [join [list {*}$names $net] _]]
        }
        set net [lindex $nodes $index]
    }
    return $net
}

# place pairs path: the couplings of one cell, named as in the flat
# netlist of the top cell through one instance path (see flat)
proc ::breqo::coupling::place {pairs path} {
    foreach level $path {
        lassign $level instance ports nodes
        if {[llength $ports] != [llength $nodes]} {
            error "instance $instance has [llength $nodes] nodes for [llength $ports] ports"
        }
    }
    set placed [dict create]
    dict for {key farad} $pairs {
        set names {}
        foreach net $key {
            lappend names [flat $net $path]
        }
        # two ports tied together lose their coupling in the flat netlist too
        if {[lindex $names 0] eq [lindex $names 1]} {
            continue
        }
        set names [lsort $names]
        dict set placed $names [expr {$farad + ([dict exists $placed $names] ? [dict get $placed $names] : 0.0)}]
    }
    return $placed
}

# subtract pairs part: pairs less part, pair by pair. A pair of part that is
# larger than the same pair of pairs, or missing there, is left negative and
# listed, never clamped. Returns {pairs negatives}, each negative {a b whole part}.
proc ::breqo::coupling::subtract {pairs part} {
    set negatives {}
    dict for {key farad} $part {
        set whole [expr {[dict exists $pairs $key] ? [dict get $pairs $key] : 0.0}]
        set rest [expr {$whole - $farad}]
        if {$rest < 0.0} {
            lappend negatives [list {*}$key $whole $farad]
        }
        dict set pairs $key $rest
    }
    set negatives [lsort -command [list apply {{x y} {
        set left  [expr {[lindex $x 2] - [lindex $x 3]}]
        set right [expr {[lindex $y 2] - [lindex $y 3]}]
        expr {$left < $right ? -1 : ($left > $right ? 1 : 0)}
    }}] $negatives]
    return [list $pairs $negatives]
}

# classify a b: class of a net pair and its bound in fF ("" for none)
proc ::breqo::coupling::classify {a b} {
    variable own
    variable top_plates
    variable bottom_plates
    variable summing
    variable outputs
    variable bound
    set pair [lsort [list $a $b]]
    foreach nets $own {
        if {[lsort $nets] eq $pair} {
            return [list own {}]
        }
    }
    foreach {one other} [list $a $b $b $a] {
        if {$one in $bottom_plates && ($other in $top_plates || $other in $summing)} {
            return [list e_like [dict get $bound e_like]]
        }
        if {$one in $outputs && $other in $summing} {
            return [list output_summing [dict get $bound output_summing]]
        }
    }
    return [list other {}]
}

# table pairs: one row per net pair {a b class fF bound verdict}, bounded first, largest first
proc ::breqo::coupling::table {pairs} {
    set rows {}
    set nets [nets]
    foreach a $nets {
        foreach b [lrange $nets [expr {[lsearch $nets $a] + 1}] end] {
            set key [lsort [list $a $b]]
            set farad [expr {[dict exists $pairs $key] ? [dict get $pairs $key] : 0.0}]
            lassign [classify $a $b] class limit
            set femto [expr {$farad * 1e15}]
            if {$limit eq ""} {
                set verdict -
            } elseif {$femto < $limit} {
                set verdict met
            } else {
                set verdict unmet
            }
            lappend rows [list $a $b $class $femto $limit $verdict]
        }
    }
    set order [dict create e_like 0 output_summing 1 own 2 other 3]
    return [lsort -command [list apply {{order x y} {
        set rank [expr {[dict get $order [lindex $x 2]] - [dict get $order [lindex $y 2]]}]
        if {$rank != 0} { return $rank }
        return [expr {[lindex $y 3] > [lindex $x 3] ? 1 : ([lindex $y 3] < [lindex $x 3] ? -1 : 0)}]
    }} $order] $rows]
}

# worst rows class: the largest coupling of one class
proc ::breqo::coupling::worst {rows class} {
    set best {}
    foreach row $rows {
        if {[lindex $row 2] eq $class && ($best eq "" || [lindex $row 3] > [lindex $best 3])} {
            set best $row
        }
    }
    return $best
}

# loads pairs ports ?least?: capacitors that carry the extracted couplings of the
# listed nets into a schematic biquad. A coupling to a listed net or a port is
# kept between the two nets; one below least, or to an inner net of the
# extracted cell, goes to VSS at each listed end, so every net keeps its total.
# A negative coupling (left by subtract) is grounded the same way, and fails
# where it would have been kept, because no capacitor can carry it.
proc ::breqo::coupling::loads {pairs ports {least 0.1e-15}} {
    set listed [nets]
    set kept [dict create]
    set ground [dict create]
    foreach net $listed {
        dict set ground $net 0.0
    }
    dict for {key farad} $pairs {
        lassign $key a b
        if {$a eq $b || $farad == 0.0} {
            continue
        }
        set inner_a [expr {$a ni $listed}]
        set inner_b [expr {$b ni $listed}]
        if {$inner_a && $inner_b} {
            continue
        }
        set far_a [expr {$inner_a && $a ni $ports}]
        set far_b [expr {$inner_b && $b ni $ports}]
        set grounded [expr {$far_a || $far_b || "VSS" in $key}]
        if {$farad <= -$least && !$grounded} {
            error [format "coupling %s-%s is negative (%.4f fF)" $a $b [expr {$farad * 1e15}]]
        }
        if {$farad < $least || $grounded} {
            foreach net $key {
                if {$net in $listed} {
                    dict set ground $net [expr {[dict get $ground $net] + $farad}]
                }
            }
        } else {
            dict set kept $key $farad
        }
    }
    set rows {}
    foreach net $listed {
        set farad [dict get $ground $net]
        if {$farad < 0.0} {
            error [format "load of %s to VSS is negative (%.4f fF)" $net [expr {$farad * 1e15}]]
        }
        lappend rows [list $net VSS $farad]
    }
    foreach key [lsort [dict keys $kept]] {
        lappend rows [list {*}$key [dict get $kept $key]]
    }
    return $rows
}

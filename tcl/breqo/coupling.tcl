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

    variable scale [dict create f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 a 1e-18]
}

# nets: every net of the list, in a fixed order
proc ::breqo::coupling::nets {} {
    variable top_plates
    variable bottom_plates
    variable summing
    variable outputs
    return [concat $summing $outputs $top_plates $bottom_plates]
}

# value text: a SPICE number in farads
proc ::breqo::coupling::value {text} {
    variable scale
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)$} $text -> number suffix]} {
        error "capacitance '$text' is not a number"
    }
    set suffix [string tolower $suffix]
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    if {$suffix ni {a f p n u m af ff pf nf uf mf}} {
        error "capacitance '$text' has an unknown unit"
    }
    return [expr {double($number) * [dict get $scale [string index $suffix 0]]}]
}

# read file cell: dict of sorted upper-case net pair to summed capacitance (F)
proc ::breqo::coupling::read {file cell} {
    if {![file readable $file]} {
        error "no extracted netlist $file"
    }
    set channel [open $file r]
    set text [::read $channel]
    close $channel

    set inside 0
    set ended 0
    set pairs [dict create]
    set seen [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $line]} {
            set inside 1
            foreach net [lrange $line 2 end] {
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
    foreach net [nets] {
        if {![dict exists $seen $net]} {
            error "net $net is not in the extracted $cell"
        }
    }
    return $pairs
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
proc ::breqo::coupling::loads {pairs ports {least 0.1e-15}} {
    set listed [nets]
    set kept [dict create]
    set ground [dict create]
    foreach net $listed {
        dict set ground $net 0.0
    }
    dict for {key farad} $pairs {
        lassign $key a b
        if {$a eq $b || $farad <= 0.0} {
            continue
        }
        set inner_a [expr {$a ni $listed}]
        set inner_b [expr {$b ni $listed}]
        if {$inner_a && $inner_b} {
            continue
        }
        set far_a [expr {$inner_a && $a ni $ports}]
        set far_b [expr {$inner_b && $b ni $ports}]
        if {$farad < $least || $far_a || $far_b || "VSS" in $key} {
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
        lappend rows [list $net VSS [dict get $ground $net]]
    }
    foreach key [lsort [dict keys $kept]] {
        lappend rows [list {*}$key [dict get $kept $key]]
    }
    return $rows
}

# ==============================================================================
# merge.tcl  --  parallel fingers of an extracted netlist as one device
# ==============================================================================

namespace eval ::breqo::merge {
    variable mos {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}
}

# Lines joins continuation lines
proc ::breqo::merge::Lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Parameters words: dict of key to value of the key=value words
proc ::breqo::merge::Parameters {words line} {
    set parameters [dict create]
    foreach word $words {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $word -> key value]} {
            error "unparsed word '$word' in '$line'"
        }
        dict set parameters [string tolower $key] $value
    }
    return $parameters
}

# netlist text: the same netlist with every group of parallel MOS fingers
# written as one instance of m fingers, and with devices whose terminals
# all sit on one net left out
#
# Fingers are parallel when model, gate, bulk, width and length agree and
# their drain and source join the same two nets in either order. The
# junction area and perimeter on each of those nets are summed over the
# group and shared out per finger, so the m-fold instance carries the same
# junctions as the fingers it stands for.
proc ::breqo::merge::netlist {text} {
    variable mos

    set out {}
    set groups [dict create]
    set order {}
    set inside 0
    set kept 0
    set dropped 0
    set fingers 0

    foreach line [Lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]

        if {$head eq ".subckt"} {
            if {$inside} {
                error "nested .subckt at '$line'"
            }
            set inside 1
            lappend out $line
            continue
        }
        if {$head eq ".ends"} {
            if {!$inside} {
                error ".ends without .subckt"
            }
            foreach key $order {
                lappend out [Instance [dict get $groups $key]]
                incr kept
            }
            set groups [dict create]
            set order {}
            set inside 0
            lappend out $line
            continue
        }

        if {!$inside || ![string match x* $head]} {
            lappend out $line
            continue
        }

        # kit MOS devices only
        set model [lsearch -inline -exact -nocase $mos [lindex $words 5]]
        if {$model eq ""} {
            set first [lsearch -regexp $words {=}]
            if {$first < 0} {
                set first [llength $words]
            }
            set nets [lrange $words 1 end-[expr {[llength $words] - $first + 1}]]
            if {[llength $nets] == 2 && [lindex $nets 0] eq [lindex $nets 1]} {
                incr dropped
                continue
            }
            lappend out $line
            continue
        }

        lassign [lrange $words 0 4] name drain gate source bulk
        set parameters [Parameters [lrange $words 6 end] $line]
        foreach key {w l} {
            if {![dict exists $parameters $key]} {
                error "no $key in '$line'"
            }
        }
        if {[dict exists $parameters m] && [::breqo::spice::number [dict get $parameters m]] != 1.0} {
            error "m other than 1 in '$line'"
        }
        if {[dict exists $parameters ng] && [::breqo::spice::number [dict get $parameters ng]] != 1.0} {
            error "ng other than 1 in '$line'"
        }
        foreach key {ad as pd ps} {
            if {![dict exists $parameters $key]} {
                dict set parameters $key 0
            }
        }

        incr fingers
        if {$drain eq $gate && $gate eq $source && $source eq $bulk} {
            incr dropped
            continue
        }

        set width [::breqo::spice::number [dict get $parameters w]]
        set length [::breqo::spice::number [dict get $parameters l]]
        set pair [lsort [list $drain $source]]
        set key [list $model $gate $bulk {*}$pair $width $length]
        set junctions [dict create \
            $drain  [list [::breqo::spice::number [dict get $parameters ad]] [::breqo::spice::number [dict get $parameters pd]]] \
            $source [list [::breqo::spice::number [dict get $parameters as]] [::breqo::spice::number [dict get $parameters ps]]]]
        if {$drain eq $source} {
            dict set junctions $drain [list \
                [expr {[::breqo::spice::number [dict get $parameters ad]] + [::breqo::spice::number [dict get $parameters as]]}] \
                [expr {[::breqo::spice::number [dict get $parameters pd]] + [::breqo::spice::number [dict get $parameters ps]]}]]
        }

        if {![dict exists $groups $key]} {
            lappend order $key
            dict set groups $key [dict create name $name model $model gate $gate bulk $bulk \
                nets $pair w [dict get $parameters w] l [dict get $parameters l] count 0 \
                area [dict create] perimeter [dict create] \
                rest [dict remove $parameters w l ad as pd ps m ng]]
        }
        set group [dict get $groups $key]
        dict incr group count
        dict for {net junction} $junctions {
            lassign $junction area perimeter
            dict set group area $net [expr {[Get [dict get $group area] $net] + $area}]
            dict set group perimeter $net [expr {[Get [dict get $group perimeter] $net] + $perimeter}]
        }
        dict set groups $key $group
    }

    if {$inside} {
        error "netlist ends inside a .subckt"
    }
    if {$fingers == 0} {
        error "no kit MOS device in the netlist"
    }
    return [dict create text "[join $out \n]\n" fingers $fingers devices $kept dropped $dropped]
}

proc ::breqo::merge::Get {dictionary key} {
    if {[dict exists $dictionary $key]} {
        return [dict get $dictionary $key]
    }
    return 0.0
}

# Instance group: the instance line of one merged group
proc ::breqo::merge::Instance {group} {
    dict with group {
        lassign $nets drain source
        set share [expr {double($count)}]
        set ad [expr {[Get $area $drain] / $share}]
        set pd [expr {[Get $perimeter $drain] / $share}]
        if {$drain eq $source} {
            set ad [expr {$ad / 2.0}]
            set pd [expr {$pd / 2.0}]
            set as $ad
            set ps $pd
        } else {
            set as [expr {[Get $area $source] / $share}]
            set ps [expr {[Get $perimeter $source] / $share}]
        }
        set line [format "%s %s %s %s %s %s ad=%.9g pd=%.9g as=%.9g ps=%.9g w=%s l=%s m=%d" \
            $name $drain $gate $source $bulk $model $ad $pd $as $ps $w $l $count]
        dict for {key value} $rest {
            append line " $key=$value"
        }
    }
    return $line
}

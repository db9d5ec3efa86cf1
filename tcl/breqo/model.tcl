# ==============================================================================
# model.tcl  --  parameters of the real-number model from block benches
# ==============================================================================

namespace eval ::breqo::model {
    variable pi 3.141592653589793

    # Nets of one biquad that the array bench keeps. Every other net of an
    # extracted biquad belongs to an OTA, whose own bench takes its wiring.
    variable static_nets {
        vdd vss vcmo vcmi p1 p1b p2 p2b p1d p1db p2d p2db rst rstb
        vbp1 vbpc1 vbnc1 vbn1 vbp2 vbpc2 vbnc2 vbn2
    }
    variable signal_nets {
        inp inn outp outn x1p x1n x2p x2n v2p v2n
        apt apb ant anb cpt cpb cnt cnb ept epb ent enb gpt gpb gnt gnb
    }

    # Switch states of the array in each phase: every net joins the group
    # named beside it. Groups beginning with "float_" are a shorted pair of
    # bottom plates with no reference.
    variable groups {
        p1 {
            x1p s1p apt s1p ept s1p gpt s1p
            x1n s1n ant s1n ent s1n gnt s1n
            outp op outn on
            v2p vp anb vp v2n vn apb vn
            x2p s2p x2n s2n
            cpt 0 cnt 0
            epb float_e enb float_e gpb float_g gnb float_g cpb float_c cnb float_c
            inp ip inn in
        }
        p2 {
            x1p s1p x1n s1n
            outp op epb op cpb op outn on enb on cnb on
            v2p vp v2n vn
            x2p s2p cpt s2p x2n s2n cnt s2n
            apb float_a anb float_a
            inp ip gnb ip inn in gpb in
            apt atp ant atn ept etp ent etn gpt gtp gnt gtn
        }
    }

    # Pairs that are driven in turn and pairs whose charge is read
    variable drives {p1 {o v i s1 s2} p2 {o v i s1 s2}}
    variable senses {p1 {s1 s2} p2 {s1 s2 at et gt}}
}

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

# Finite value: a plain number, neither NaN nor infinite
proc ::breqo::model::Finite {value} {
    return [regexp $::breqo::spice::number_pattern $value]
}

# subckts text: dict of subcircuit name -> {ports body}
proc ::breqo::model::subckts {text} {
    set result [dict create]
    set name ""
    foreach line [::breqo::spice::statements $text netlist] {
        set words [split [regsub -all {\s+} [string tolower $line] " "] " "]
        switch -- [lindex $words 0] {
            .subckt {
                set name [lindex $words 1]
                set ports [lsearch -all -inline -not -glob [lrange $words 2 end] *=*]
                set body {}
            }
            .ends {
                if {$name eq ""} {
                    error "netlist has .ends without .subckt"
                }
                dict set result $name [list $ports $body]
                set name ""
            }
            default {
                if {$name ne ""} {
                    lappend body $words
                }
            }
        }
    }
    if {$name ne ""} {
        error "subcircuit $name has no .ends"
    }
    return $result
}

# capacitors subckts name ?map?: {net net element} of every capacitor under name
proc ::breqo::model::capacitors {subckts name {map {}}} {
    if {![dict exists $subckts $name]} {
        error "no subcircuit $name in the netlist"
    }
    lassign [dict get $subckts $name] ports body
    set result {}
    foreach words $body {
        set kind [string index [lindex $words 0] 0]
        if {$kind eq "c"} {
            set nets [lrange $words 1 2]
            set element [lrange $words 3 end]
        } elseif {$kind eq "x"} {
            set tail [lsearch -all -inline -not -glob [lrange $words 1 end] *=*]
            set cell [lindex $tail end]
            if {$cell eq "cap_cmim"} {
                set nets [lrange $tail 0 1]
                set element [concat cap_cmim [lsearch -all -inline -glob $words *=*]]
            } elseif {[dict exists $subckts $cell] && [OnlyCapacitors $subckts $cell]} {
                set inner [lindex [dict get $subckts $cell] 0]
                set outer {}
                foreach port $inner net [lrange $tail 0 end-1] {
                    lappend outer $port [Net $map $net]
                }
                lappend result {*}[capacitors $subckts $cell $outer]
                continue
            } else {
                continue
            }
        } else {
            continue
        }
        lappend result [list [Net $map [lindex $nets 0]] [Net $map [lindex $nets 1]] $element]
    }
    return $result
}

proc ::breqo::model::Net {map net} {
    if {[dict exists $map $net]} {
        return [dict get $map $net]
    }
    return $net
}

proc ::breqo::model::OnlyCapacitors {subckts name} {
    foreach words [lindex [dict get $subckts $name] 1] {
        set kind [string index [lindex $words 0] 0]
        if {$kind eq "c"} {
            continue
        }
        set cell [lindex [lsearch -all -inline -not -glob $words *=*] end]
        if {$kind ne "x" || $cell ne "cap_cmim"} {
            return 0
        }
    }
    return 1
}

# ------------------------------------------------------------------------------
# Array bench
# ------------------------------------------------------------------------------

# array_deck capacitors phase: ngspice lines that read the charge of each pair
proc ::breqo::model::array_deck {capacitors phase} {
    variable static_nets
    variable signal_nets
    variable groups
    variable drives
    variable senses

    set join [dict get $groups $phase]
    foreach net $static_nets {
        dict set join $net 0
    }
    set deck {}
    set index 0
    set dropped 0
    foreach capacitor $capacitors {
        lassign $capacitor first second element
        if {![dict exists $join $first] || ![dict exists $join $second]} {
            incr dropped
            continue
        }
        set first [dict get $join $first]
        set second [dict get $join $second]
        if {$first eq $second} {
            continue
        }
        incr index
        if {[lindex $element 0] eq "cap_cmim"} {
            lappend deck "XA$index $first $second $element"
        } else {
            lappend deck "CA$index $first $second [lindex $element 0]"
        }
    }
    if {$index == 0} {
        error "array bench of $phase: no capacitor between the biquad's nets"
    }

    set pairs [lsort -unique [concat [dict get $drives $phase] [dict get $senses $phase]]]
    foreach pair $pairs {
        lappend deck "V${pair}p ${pair}p 0 dc 0 ac 0" "V${pair}n ${pair}n 0 dc 0 ac 0 180"
    }
    lappend deck ".control"
    foreach drive [dict get $drives $phase] {
        lappend deck "alter @V${drive}p\[acmag\] = 0.5" "alter @V${drive}n\[acmag\] = 0.5"
        lappend deck "ac lin 1 1meg 1meg"
        foreach sense [dict get $senses $phase] {
            set name ${phase}_${drive}_$sense
            lappend deck "let $name = 1e15*(imag(i(V${sense}n)) - imag(i(V${sense}p)))/(2*pi*1e6)"
            lappend deck "echo \"$name = \$&$name\""
        }
        lappend deck "alter @V${drive}p\[acmag\] = 0" "alter @V${drive}n\[acmag\] = 0"
    }
    lappend deck "echo \"breqo_done = 1\"" ".endc"
    return [list $deck $dropped]
}

# ratios figures: effective capacitances (fF) of the model from the array bench
proc ::breqo::model::ratios {figures} {
    foreach {key name sign} {
        cap_d p1_o_s1  1   cap_a p1_v_s1  1   sum1  p1_s1_s1 1   hold2 p1_s2_s2 1
        cap_b p2_v_s2  1   cap_c p2_o_s2 -1   sum2  p2_s2_s2 1   hold1 p2_s1_s1 1
        cap_e p2_o_et -1   cap_g p2_i_gt  1
    } {
        if {![dict exists $figures $name]} {
            error "array bench: no figure $name"
        }
        set value [expr {$sign * [dict get $figures $name]}]
        if {$value <= 0.0} {
            error "array bench: $key is $value fF, of the wrong sign"
        }
        dict set result $key $value
    }
    dict with result {
        if {$sum1 < $cap_d + $cap_a + $cap_e + $cap_g || $hold1 < $cap_d
                || $sum2 < $cap_b + $cap_c || $hold2 < $cap_b} {
            error "array bench: a summing node holds less than its capacitors"
        }
    }
    return $result
}

# ------------------------------------------------------------------------------
# OTA gain
# ------------------------------------------------------------------------------

# gain_fit outputs inputs: A0 and the cubic term k of input = (v + k v^3) / A0,
# fitted by least squares to a DC sweep of the differential output
proc ::breqo::model::gain_fit {outputs inputs} {
    if {[llength $outputs] != [llength $inputs] || [llength $outputs] < 5} {
        error "gain fit: needs five or more output and input pairs"
    }
    # input = c1 v + c3 v^3 + c0 + c2 v^2, the even terms take the offset
    set columns [lrepeat 4 {}]
    foreach v $outputs x $inputs {
        if {![Finite $v] || ![Finite $x]} {
            error "gain fit: '$v' or '$x' is not a number"
        }
        for {set power 0} {$power < 4} {incr power} {
            lset columns $power end+1 [expr {$v ** $power}]
        }
    }
    set c [lindex [::breqo::linear::lsq $columns $inputs] 0]
    set c1 [lindex $c 1]
    if {$c1 <= 0.0} {
        error "gain fit: the input does not rise with the output"
    }
    return [dict create gain [expr {1.0/$c1}] cubic [expr {[lindex $c 3]/$c1}]]
}

# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

# settle_error start reached final: share of the step still missing when the
# transfer phase ends
proc ::breqo::model::settle_error {start reached final} {
    foreach value [list $start $reached $final] {
        if {![Finite $value]} {
            error "settling: '$value' is not a number"
        }
    }
    set step [expr {$final - $start}]
    if {abs($step) < 1e-4} {
        error "settling: the step of [format %.3g $step] V is too small to measure"
    }
    return [expr {($final - $reached)/$step}]
}

# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

# worst_difference differences: the largest magnitude among the biquads' figures
proc ::breqo::model::worst_difference {differences} {
    if {![llength $differences]} {
        error "no difference to compare"
    }
    set worst 0.0
    foreach difference $differences {
        if {![Finite $difference]} {
            error "difference '$difference' is not a number"
        }
        set worst [expr {max($worst, abs($difference))}]
    }
    return $worst
}

# ==============================================================================
# loads.test  --  OTA wiring taken out of biquad 2's loads
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] support.tcl]

proc loads_write {folder name text} {
    set file [file join $folder $name]
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
    return $file
}

proc loads_row {rows a b} {
    foreach row $rows {
        if {[lsort [lrange $row 0 1]] eq [lsort [list $a $b]]} {
            return [expr {[lindex $row 2] * 1e15}]
        }
    }
    return ""
}

proc loads_pair {pairs a b} {
    set key [lsort [list $a $b]]
    if {![dict exists $pairs $key]} {
        return ""
    }
    return [expr {[dict get $pairs $key] * 1e15}]
}

# an OTA with the real port order, a tail and three couplings
set ::loads_ota [join {
    "* test OTA"
    ".subckt ota INP INN OUTP OUTN VDD VSS VBP VBPC VBNC VBN VCMO P1 P1B P2 P2B RST RSTB"
    "X0 tail INP OUTN VSS sg13_lv_nmos w=1u l=1u"
    "X1 tail INN OUTP VSS sg13_lv_nmos w=1u l=1u"
    "Cw0 INP tail 2e-15"
    "Cw1 OUTP OUTN 1e-15"
    "Cw2 INP VDD 0.5e-15"
    ".ends"
} \n]

# biquad 1 with each OTA's pairs beside its own wiring
proc loads_biquad {} {
    set channel [open [case_file coupling_good.spice] r]
    set text [read $channel]
    close $channel
    return [string map [list ".ends" [join {
        "Cw8 x1p xcore_xota1_tail 3e-15"
        "Cw9 x2p xcore_xota2_tail 2e-15"
        "Cw10 v2p v2n 1.5e-15"
        "Cw11 x1p VDD 0.8e-15"
        "Cw12 x2p VDD 0.5e-15"
        ".ends"
    } \n]] $text]
}

set ::loads_target [join {
    ".subckt biquad2 INP INN OUTP OUTN VDD VSS"
    "* Wire loads from the extracted biquad 1"
    "CW1 X1P VSS 1f"
    ".ends biquad2"
    ""
} \n]

proc loads_run {folder biquad ota} {
    set target [loads_write $folder biquad2.spice $::loads_target]
    exec [info nameofexecutable] [file join $::root scripts loads.tcl] $biquad $ota $target
    set rows [dict create]
    set channel [open $target r]
    foreach line [split [read $channel] \n] {
        if {[regexp {^CW\d+\s+(\S+)\s+(\S+)\s+(\S+)f$} $line -> a b femto]} {
            dict set rows [lsort [list $a $b]] $femto
        }
    }
    close $channel
    return $rows
}

# ------------------------------------------------------------------------------
# Names through the instances
# ------------------------------------------------------------------------------

test loads_flat_names {net names through the instance path} -body {
    set path [list \
        [list XCORE {I1P OUTP VDD} {X1P OUTP VDD}] \
        [list XOTA1 {INP OUTP VDD CMFB} {I1P OUTP VDD MID}]]
    check {[::breqo::coupling::flat inp $path] eq "X1P"} "INP reaches X1P through I1P"
    check {[::breqo::coupling::flat VDD $path] eq "VDD"} "VDD stays VDD"
    check {[::breqo::coupling::flat fn $path] eq "XCORE_XOTA1_FN"} "an inner net of the OTA"
    check {[::breqo::coupling::flat CMFB $path] eq "XCORE_MID"} "an inner net of the core"
} -result {}

test loads_place_sums_and_ties {placed pairs add up and tied pairs go} -body {
    set path [list [list XOTA2 {A B C D} {N1 N2 N2 N3}]]
    set pairs [dict create {A B} 1e-15 {B C} 4e-15 {A C} 2e-15 {D E} 5e-16]
    set placed [::breqo::coupling::place $pairs $path]
    near [loads_pair $placed N1 N2] 3.0 1e-9 "A-B and A-C both land on N1-N2"
    check {[loads_pair $placed N2 N2] eq ""} "B-C are tied, so their coupling goes"
    near [loads_pair $placed N3 XOTA2_E] 0.5 1e-9 "D-E"
    check {[dict size $placed] == 2} "two placed pairs, not [dict size $placed]"
} -result {}

test loads_place_wrong_node_count {an instance with the wrong node count is refused} -body {
    ::breqo::coupling::place {{A B} 1e-15} [list [list XOTA1 {A B C} {N1 N2}]]
} -returnCodes error -match glob -result "*2 nodes for 3 ports*"

# ------------------------------------------------------------------------------
# Subtraction
# ------------------------------------------------------------------------------

test loads_subtract_known {subtraction of known pairs} -body {
    set whole [dict create {A B} 5e-15 {A C} 1e-15]
    set part [dict create {A B} 2e-15 {B C} 3e-16]
    lassign [::breqo::coupling::subtract $whole $part] rest negatives
    near [loads_pair $rest A B] 3.0 1e-9 "A-B"
    near [loads_pair $rest A C] 1.0 1e-9 "A-C untouched"
    near [loads_pair $rest B C] -0.3 1e-9 "B-C missing from the whole stays negative"
    check {[llength $negatives] == 1} "one negative"
    lassign [lindex $negatives 0] a b whole_farad part_farad
    check {"$a $b" eq "B C" && $whole_farad == 0.0} "B-C listed with a whole of zero"
} -result {}

test loads_subtract_largest_first_either_order {largest negative first in either order} -body {
    set whole [dict create {A B} 1e-15 {C D} 1e-15]
    foreach part [list \
            [dict create {A B} 1.1e-15 {C D} 1.4e-15] \
            [dict create {C D} 1.4e-15 {A B} 1.1e-15]] {
        lassign [::breqo::coupling::subtract $whole $part] - negatives
        check {[lrange [lindex $negatives 0] 0 1] eq {C D}} "C-D, 0.4 fF below, comes first: $negatives"
    }
} -result {}

# ------------------------------------------------------------------------------
# Negative couplings in the loads
# ------------------------------------------------------------------------------

test loads_negative_grounded {a negative inner coupling comes off the ground load} -body {
    set pairs [dict create {VSS X1P} 10e-15 {X1P XCORE_XOTA1_TAIL} -0.2e-15 {OUTN OUTP} 2e-15]
    set rows [::breqo::coupling::loads $pairs {VDD VSS}]
    near [loads_row $rows X1P VSS] 9.8 1e-9 "X1P to VSS less the shielded 0.2 fF"
    near [loads_row $rows OUTN OUTP] 2.0 1e-9 "OUTN-OUTP kept"
} -result {}

test loads_negative_kept_fails {a negative kept coupling is refused} -body {
    set pairs [dict create {VSS X1P} 10e-15 {OUTP X1P} -0.5e-15]
    fails {::breqo::coupling::loads $pairs {VDD VSS}} "*OUTP-X1P is negative*"
} -match glob -result "*OUTP-X1P is negative*"

test loads_negative_ground_fails {a negative ground load is refused} -body {
    set pairs [dict create {VSS X1P} 0.1e-15 {X1P XCORE_XOTA1_TAIL} -0.3e-15]
    fails {::breqo::coupling::loads $pairs {VDD VSS}} "*X1P to VSS is negative*"
} -match glob -result "*X1P to VSS is negative*"

# ------------------------------------------------------------------------------
# Hand-written decks
# ------------------------------------------------------------------------------

test loads_deck_continuations {deck lines with continuations} -body {
    set file [loads_write [scratch deck] deck.spice [join {
        "* test deck"
        ".subckt top A B"
        "+ C"
        "* a comment between"
        "XONE A B"
        "+ C cell w=1u"
        "R1 A B 1k"
        ".ends top"
    } \n]]
    set deck [::breqo::coupling::deck $file top]
    check {[dict get $deck ports] eq {A B C}} "ports over two lines: [dict get $deck ports]"
    check {[dict get $deck instances XONE] eq {CELL {A B C}}} "XONE: [dict get $deck instances XONE]"
    check {[dict size [dict get $deck instances]] == 1} "only X lines are instances"
} -result {}

test loads_deck_missing {missing decks and subcircuits are refused} -body {
    set folder [scratch deck_missing]
    fails {::breqo::coupling::deck [file join $folder none.spice] top} "*no deck*"
    set file [loads_write $folder open.spice ".subckt top A B\nX1 A B cell\n"]
    fails {::breqo::coupling::deck $file top} "*has no .ends*"
    fails {::breqo::coupling::deck $file other} "*no subcircuit other*"
} -match glob -result "*no subcircuit other*"

# ------------------------------------------------------------------------------
# The script on the project's own decks
# ------------------------------------------------------------------------------

test loads_script_known {loads script on known decks} -body {
    set folder [scratch loads_script]
    set biquad [loads_write $folder biquad1.spice [loads_biquad]]
    set ota [loads_write $folder ota.spice $::loads_ota]
    set rows [loads_run $folder $biquad $ota]
    near [dict get $rows {VSS X1P}] 11.0 1e-9 "X1P to VSS: its own 10 fF and 1 fF left of the tail"
    near [dict get $rows {OUTN OUTP}] 2.0 1e-9 "OUTN-OUTP, 3 fF less the OTA's 1 fF"
    near [dict get $rows {V2N V2P}] 0.5 1e-9 "V2N-V2P, 1.5 fF less the OTA's 1 fF"
    near [dict get $rows {VDD X1P}] 0.3 1e-9 "X1P-VDD, 0.8 fF less 0.5 fF"
    check {![dict exists $rows {VDD X2P}]} "X2P-VDD is all OTA, so no capacitor"
    near [dict get $rows {VSS X2P}] 0.0 1e-9 "X2P to VSS, all OTA"
} -result {}

test loads_script_negative_between_nets {loads script refuses a negative pair} -body {
    set folder [scratch loads_negative]
    set biquad [loads_write $folder biquad1.spice [string map {"Cw10 v2p v2n 1.5e-15" ""} [loads_biquad]]]
    set ota [loads_write $folder ota.spice $::loads_ota]
    fails {loads_run $folder $biquad $ota} "*V2N-V2P is negative*"
} -match glob -result "*V2N-V2P is negative*"

test loads_script_unknown_inner_net {loads script refuses an unknown inner net} -body {
    set folder [scratch loads_unknown]
    set biquad [loads_write $folder biquad1.spice [loads_biquad]]
    set ota [loads_write $folder ota.spice [string map {"INP tail" "INP bias"} $::loads_ota]]
    fails {loads_run $folder $biquad $ota} "*XCORE_XOTA1_BIAS, which is not in the extracted biquad 1*"
} -match glob -result "*XCORE_XOTA1_BIAS, which is not in the extracted biquad 1*"

test loads_script_garbled_ota {loads script refuses a garbled OTA netlist} -body {
    set folder [scratch loads_garbled]
    set biquad [loads_write $folder biquad1.spice [loads_biquad]]
    set ota [loads_write $folder ota.spice [string map {"Cw1 OUTP OUTN 1e-15" "Cw1 OUTP OUTN"} $::loads_ota]]
    fails {loads_run $folder $biquad $ota} "*not 'name net net value'*"
} -match glob -result "*not 'name net net value'*"

test loads_script_missing_ota {loads script refuses a missing OTA netlist} -body {
    set folder [scratch loads_missing_ota]
    set biquad [loads_write $folder biquad1.spice [loads_biquad]]
    fails {loads_run $folder $biquad [file join $folder none.spice]} "*no extracted netlist*"
} -match glob -result "*no extracted netlist*"

cleanupTests

# ==============================================================================
# merge.test  --  parallel fingers of an extracted netlist
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] support.tcl]

proc merge_lines {result} {
    set lines {}
    foreach line [split [dict get $result text] \n] {
        if {[regexp {^X} $line]} {
            lappend lines $line
        }
    }
    return $lines
}

proc merge_field {line key} {
    if {![regexp "\\m$key=(\\S+)" $line -> value]} {
        error "no $key in '$line'"
    }
    return [::breqo::spice::number $value]
}

proc merge_find {lines pattern} {
    set found [lsearch -all -inline -regexp $lines $pattern]
    if {[llength $found] != 1} {
        error "[llength $found] lines match '$pattern'"
    }
    return [lindex $found 0]
}

# ------------------------------------------------------------------------------
# Known groups
# ------------------------------------------------------------------------------

test merge_swapped_fingers {fingers with swapped terminals merge into one device} -body {
    set text [join {
        "* test"
        ".subckt cell a b d g s VSS"
        "X1 d g s VSS sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=1u pre_layout=0"
        "X2 s g d VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=1u pre_layout=0"
        "X3 d g s VSS sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=1u pre_layout=0"
        "X4 d g s VSS sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=1u pre_layout=0"
        "X5 d a s VSS sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=4u l=1u pre_layout=0"
        "X6 VSS VSS VSS VSS sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=4u l=1u pre_layout=0"
        "X7 a b cap_cmim l=2u w=2u"
        "X8 VSS VSS cap_cmim l=2u w=2u"
        "C1 a b 1.5f"
        ".ends cell"
    } \n]
    set result [::breqo::merge::netlist $text]
    check {[dict get $result fingers] == 6} "6 MOS fingers, not [dict get $result fingers]"
    check {[dict get $result devices] == 3} "3 MOS devices, not [dict get $result devices]"
    check {[dict get $result dropped] == 2} "2 shorted devices, not [dict get $result dropped]"

    set lines [merge_lines $result]
    set group [merge_find $lines {w=4u l=1u m=3}]
    check {[regexp {^X1 d g s VSS } $group]} "group keeps X1's terminal order: '$group'"
    # d side: 0.76 + 0.76 (X2's source) + 0.76; s side: 1.36 + 0.76 + 1.36
    near [merge_field $group ad] 0.76e-12 1e-18 "ad per finger"
    near [merge_field $group as] 1.16e-12 1e-18 "as per finger"
    near [merge_field $group pd] 4.38e-6 1e-12 "pd per finger"
    near [merge_field $group ps] [expr {(8.68 + 4.38 + 8.68) / 3 * 1e-6}] 1e-12 "ps per finger"

    check {[llength [lsearch -all -regexp $lines {w=2u l=1u m=1}]] == 1} "the 2 um finger stays alone"
    check {[llength [lsearch -all -regexp $lines {^X5 d a s }]] == 1} "another gate stays alone"
    check {[lsearch -regexp $lines {^X6 }] < 0} "a device on one net is left out"
    check {[lsearch -regexp $lines {^X7 a b cap_cmim}] >= 0} "an active unit capacitor stays"
    check {[lsearch -regexp $lines {^X8 }] < 0} "a shorted unit capacitor is left out"
    check {[string match "*\nC1 a b 1.5f\n*" [dict get $result text]]} "wiring capacitance stays"
} -result {}

test merge_same_net_junctions {junctions of fingers on one net} -body {
    set text [join {
        ".subckt cell t g VDD"
        "X1 t g t VDD sg13_lv_pmos ad=1p pd=4u as=2p ps=6u w=4u l=1u"
        "X2 t g t VDD sg13_lv_pmos ad=3p pd=8u as=2p ps=6u w=4u l=1u"
        ".ends cell"
    } \n]
    set line [lindex [merge_lines [::breqo::merge::netlist $text]] 0]
    # 8p and 24u on net t, shared by two fingers and two sides
    near [merge_field $line ad] 2e-12 1e-18 "ad"
    near [merge_field $line as] 2e-12 1e-18 "as"
    near [merge_field $line ps] 6e-6 1e-12 "ps"
    check {[merge_field $line m] == 2} "two fingers"
} -result {}

test merge_numbers {SPICE numbers with unit suffixes} -body {
    near [::breqo::spice::number 0.34p] 0.34e-12 1e-20 "0.34p"
    near [::breqo::spice::number 2u] 2e-6 1e-15 "2u"
    near [::breqo::spice::number 1e-3] 1e-3 1e-15 "1e-3"
    near [::breqo::spice::number 3meg] 3e6 1e-6 "3meg"
    fails {::breqo::spice::number 2q} "*unknown unit*"
    fails {::breqo::spice::number u2} "*not a number*"
} -match glob -result "*not a number*"

# ------------------------------------------------------------------------------
# Garbled input
# ------------------------------------------------------------------------------

test merge_garbled {garbled netlists are refused} -body {
    fails {::breqo::merge::netlist ".subckt c a b\nX1 a b a b sg13_lv_nmos w=1u l=1u junk\n.ends c\n"} "*unparsed word*"
    fails {::breqo::merge::netlist ".subckt c a b\nX1 a b a b sg13_lv_nmos l=1u\n.ends c\n"} "*no w*"
    fails {::breqo::merge::netlist ".subckt c a b\nX1 a b a b sg13_lv_nmos w=1u l=1u m=2\n.ends c\n"} "*m other than 1*"
    fails {::breqo::merge::netlist ".subckt c a b\nX1 a b a b sg13_lv_nmos w=1u l=1u\n"} "*ends inside*"
    fails {::breqo::merge::netlist ".subckt c a b\nC1 a b 1f\n.ends c\n"} "*no kit MOS*"
    fails {::breqo::merge::netlist ""} "*no kit MOS*"
} -match glob -result "*no kit MOS*"

cleanupTests

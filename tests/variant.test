# ==============================================================================
# variant.test  --  the booster-break OTA and core against their sources
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] support.tcl]

proc derive_ota_break {source target} {
    exec tclsh [file join $::root scripts gen_ota_break.tcl] $source $target
    return $target
}

proc device_lines {lines} {
    lsearch -all -inline -regexp $lines {^X}
}

proc line_of {lines name} {
    lsearch -inline -regexp $lines "^$name\\s"
}

set otaNetlist [file join $root build netlists ota.spice]
set breakNetlist [file join $root build netlists ota_break.spice]

# ------------------------------------------------------------------------------
# OTA variant
# ------------------------------------------------------------------------------

test ota_break_moves_only_the_booster_gates {only the gates of MB1 and MB2 leave their nets} -body {
    check {[file exists $otaNetlist]} "no $otaNetlist; run make netlists"
    set folder [scratch ota_break]
    set plain [read_lines $otaNetlist]
    set variant [read_lines [derive_ota_break $otaNetlist [file join $folder ota_break.spice]]]

    check {[llength [lsearch -all -regexp $variant {^\.subckt ota_break .* SENSEP SENSEN$}]] == 1} "SENSEP and SENSEN close the port list"
    check {[llength [device_lines $plain]] == [llength [device_lines $variant]]} "the device count is kept"

    set moved {}
    foreach line [device_lines $plain] {
        set words [regexp -all -inline {\S+} $line]
        set name [lindex $words 0]
        set derived [regexp -all -inline {\S+} [line_of $variant $name]]
        check {[llength $derived] > 0} "$name is kept"
        if {$derived ne $words} {
            check {[lreplace $derived 2 2] eq [lreplace $words 2 2]} "$name changes only its gate"
            lappend moved $name [lindex $words 2] [lindex $derived 2]
        }
    }
    check {$moved eq {XMB1 FP SENSEP XMB2 FN SENSEN}} "MB1 moves from FP to SENSEP and MB2 from FN to SENSEN, not: $moved"
} -result {}

test ota_break_built_matches_derivation {the built ota_break is a fresh derivation of the built ota} -body {
    check {[file exists $breakNetlist]} "no $breakNetlist; run make netlists"
    set folder [scratch ota_break_built]
    set fresh [read_lines [derive_ota_break $otaNetlist [file join $folder ota_break.spice]]]
    check {$fresh eq [read_lines $breakNetlist]} "build/netlists/ota_break.spice is stale; run make netlists"
} -result {}

test gen_ota_break_refuses_missing_device {a netlist without MB1 is refused} -body {
    set folder [scratch gen_ota_break_missing]
    set source [file join $folder ota.spice]
    set channel [open $source w]
    puts $channel ".subckt ota INP INN OUTP OUTN VDD VSS"
    puts $channel "XMB9 GP FP BT1 VDD sg13_lv_pmos w=1u l=1u ng=1 m=1"
    puts $channel "XMB2 GN FN BT2 VDD sg13_lv_pmos w=1u l=1u ng=1 m=1"
    puts $channel ".ends"
    close $channel
    fails {derive_ota_break $source [file join $folder out.spice]} {*no XMB1 line*}
} -result {*no XMB1 line*} -match glob

# ------------------------------------------------------------------------------
# Core variant
# ------------------------------------------------------------------------------

test break_core_rewires_both_otas {both OTAs of the core become ota_break} -body {
    set folder [scratch break_core]
    set target [file join $folder core.spice]
    exec tclsh [file join $::root scripts gen_break_core.tcl] [file join $::root spice biquad_core.spice] $target
    set plain [read_lines [file join $::root spice biquad_core.spice]]
    set lines [read_lines $target]

    check {[llength [lsearch -all -regexp $lines {^XOTA1 .* SENSE1P SENSE1N ota_break$}]] == 1} "OTA1 is ota_break on SENSE1P SENSE1N"
    check {[llength [lsearch -all -regexp $lines {^XOTA2 .* SENSE2P SENSE2N ota_break$}]] == 1} "OTA2 is ota_break on SENSE2P SENSE2N"
    check {[llength [lsearch -all -regexp $lines {\sota$}]] == 0} "no plain ota is left"
    check {"+ SENSE1P SENSE1N SENSE2P SENSE2N" in $lines} "the sense ports close the header"
    check {".ends biquad_core_break" in $lines} "the subcircuit is renamed"

    # every other device line is kept as it was
    set devices [lsearch -all -inline -regexp $plain {^X(?!OTA)}]
    set kept [lsearch -all -inline -regexp $lines {^X(?!OTA)}]
    check {$devices eq $kept} "switches and resets are copied unchanged"
} -result {}

test break_core_refuses_core_without_otas {a core without OTAs is refused} -body {
    set folder [scratch break_core_bad]
    set source [file join $folder core.spice]
    set channel [open $source w]
    puts $channel ".subckt biquad_core A B\nXR1 A B tgate\n.ends biquad_core"
    close $channel
    fails {exec tclsh [file join $::root scripts gen_break_core.tcl] $source [file join $folder out.spice]} {*no ota1 line*}
} -result {*no ota1 line*} -match glob

cleanupTests

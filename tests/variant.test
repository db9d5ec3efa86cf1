# ==============================================================================
# variant.test  --  the booster-break OTA and core against their sources
# ==============================================================================

proc generate_sch {folder args} {
    set file [file join $folder [lindex $args 0].sch]
    exec tclsh [file join $::root scripts gen_sch.tcl] [file join $::root cells ota_table.tcl] \
        $file {*}[lrange $args 1 end]
    return $file
}

proc read_lines {file} {
    set channel [open $file r]
    set lines [split [read $channel] \n]
    close $channel
    return $lines
}

# ------------------------------------------------------------------------------
# OTA variant
# ------------------------------------------------------------------------------

case ota_break_moves_only_the_booster_gates {
    set folder [scratch ota_break]
    set plain [read_lines [generate_sch $folder ota]]
    set variant [read_lines [generate_sch $folder ota_break ota_break]]

    set added [lmap line $variant {expr {$line in $plain ? [continue] : $line}}]
    set dropped [lmap line $plain {expr {$line in $variant ? [continue] : $line}}]
    # texts and the banner differ by design
    set added [lsearch -all -inline -not -regexp $added {^T |\.sch  --  }]
    set dropped [lsearch -all -inline -not -regexp $dropped {^T |\.sch  --  }]

    check {[llength $dropped] == 2} "two labels move, not [llength $dropped]: $dropped"
    check {[string match {*l_MB1_G lab=FP*} [lindex $dropped 0]]} "MB1 gate left FP"
    check {[string match {*l_MB2_G lab=FN*} [lindex $dropped 1]]} "MB2 gate left FN"
    check {[llength $added] == 4} "two pins and two labels added, not [llength $added]: $added"
    check {[llength [lsearch -all $added {*lab=SENSEP*}]] == 2} "SENSEP is a pin and the MB1 gate"
    check {[llength [lsearch -all $added {*lab=SENSEN*}]] == 2} "SENSEN is a pin and the MB2 gate"
}

case ota_break_committed_matches_table {
    set folder [scratch ota_break_committed]
    set fresh [read_lines [generate_sch $folder ota_break ota_break]]
    set committed [read_lines [file join $::root cells ota_break.sch]]
    check {$fresh eq $committed} "cells/ota_break.sch is not the table's variant; run make cells/ota_break.sch"
}

case gen_sch_refuses_unknown_device {
    set folder [scratch gen_sch_unknown]
    set table [file join $folder table.tcl]
    set channel [open $table w]
    puts $channel {set banner "x.sch  --  test"}
    puts $channel {set columns 1}
    puts $channel {set pins {ipin A}}
    puts $channel {set devices {{nmos M1 {A A VSS VSS} {w=1u l=1u ng=1} "test"}}}
    puts $channel {set variants {x {banner "x" pins {} rewire {M9 G B}}}}
    close $channel
    fails {exec tclsh [file join $::root scripts gen_sch.tcl] $table [file join $folder x.sch] x} {*no device M9*}
}

# ------------------------------------------------------------------------------
# Core variant
# ------------------------------------------------------------------------------

case break_core_rewires_both_otas {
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
}

case break_core_refuses_core_without_otas {
    set folder [scratch break_core_bad]
    set source [file join $folder core.spice]
    set channel [open $source w]
    puts $channel ".subckt biquad_core A B\nXR1 A B tgate\n.ends biquad_core"
    close $channel
    fails {exec tclsh [file join $::root scripts gen_break_core.tcl] $source [file join $folder out.spice]} {*no ota1 line*}
}

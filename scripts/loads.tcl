#!/usr/bin/env tclsh
# ==============================================================================
# loads.tcl  --  biquad 2 wire loads from the extracted biquad 1
# ==============================================================================

# Usage: tclsh scripts/loads.tcl build/extracted/biquad1.spice build/extracted/ota.spice spice/biquad2.spice

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require breqo

lassign $argv extracted cell target
if {$target eq ""} {
    puts stderr "usage: loads.tcl EXTRACTED_BIQUAD1 EXTRACTED_OTA BIQUAD2"
    exit 2
}

# ------------------------------------------------------------------------------
# Extracted biquad 1 and OTA, and the instances that place the OTA
# ------------------------------------------------------------------------------

if {[catch {
    set biquad [::breqo::coupling::scan $extracted biquad1]
    set pairs [::breqo::coupling::read $extracted biquad1]
    set ota [::breqo::coupling::scan $cell ota]
    set top [::breqo::coupling::deck [file join $root spice biquad1.spice] biquad1]
    set core [::breqo::coupling::deck [file join $root spice biquad_core.spice] biquad_core]
} message]} {
    puts stderr "loads: $message"
    exit 2
}
set ports [dict get $biquad ports]

if {![dict exists $top instances XCORE]} {
    puts stderr "loads: biquad1 has no instance XCORE"
    exit 2
}
lassign [dict get $top instances XCORE] model nodes
if {$model ne "BIQUAD_CORE"} {
    puts stderr "loads: XCORE of biquad1 is $model, not biquad_core"
    exit 2
}
set outer [list XCORE [dict get $core ports] $nodes]

set paths [dict create]
dict for {name instance} [dict get $core instances] {
    lassign $instance model nodes
    if {$model eq "OTA"} {
        dict set paths $name [list $outer [list $name [dict get $ota ports] $nodes]]
    }
}
if {[dict size $paths] != 2} {
    puts stderr "loads: biquad_core places [dict size $paths] OTAs, expected 2"
    exit 2
}

# ------------------------------------------------------------------------------
# OTA wiring taken out of biquad 1
# ------------------------------------------------------------------------------

# The extracted OTA goes into biquad 2 with its own wiring, so each instance's
# share of biquad 1 is removed here. Every placed net must exist in biquad 1,
# so a naming that differs from Magic's fails instead of subtracting nothing.
set nets [dict get $biquad nets]
set negatives {}
set removed 0.0
dict for {name path} $paths {
    if {[catch {::breqo::coupling::place [dict get $ota pairs] $path} part]} {
        puts stderr "loads: $name: $part"
        exit 2
    }
    dict for {key farad} $part {
        foreach net $key {
            if {$net ni $nets} {
                puts stderr "loads: $name places net $net, which is not in the extracted biquad 1"
                exit 2
            }
        }
        set removed [expr {$removed + $farad}]
    }
    lassign [::breqo::coupling::subtract $pairs $part] pairs below
    foreach row $below {
        lappend negatives [list $name {*}$row]
    }
}
puts [format "loads: %.2f fF of OTA wiring taken out of biquad 1 (%s)" \
    [expr {$removed * 1e15}] [join [dict keys $paths] ", "]]

# Biquad 1's surroundings shield part of the OTA's own wiring, so a pair can
# come out below zero. Those are printed and kept negative: grounded at the
# listed end, they take the shielding off that net's load as well.
if {[llength $negatives]} {
    set order {}
    set sum 0.0
    set reach [dict create]
    foreach row $negatives {
        lassign $row name a b whole farad
        set rest [expr {$whole - $farad}]
        set sum [expr {$sum + $rest}]
        lappend order [list $rest $row]
        foreach net [list $a $b] {
            if {$net in [::breqo::coupling::nets]} {
                dict set reach $net [expr {$rest + ([dict exists $reach $net] ? [dict get $reach $net] : 0.0)}]
            }
        }
    }
    puts [format "loads: %d OTA pairs exceed biquad 1's, summing to %.3f fF, the largest:" \
        [llength $negatives] [expr {$sum * 1e15}]]
    puts [format "  %-6s %-18s %-18s %9s %9s %9s" instance net net "b1 (fF)" "OTA (fF)" "rest (fF)"]
    foreach item [lrange [lsort -real -index 0 $order] 0 9] {
        lassign [lindex $item 1] name a b whole farad
        puts [format "  %-6s %-18s %-18s %9.4f %9.4f %9.4f" $name $a $b \
            [expr {$whole * 1e15}] [expr {$farad * 1e15}] [expr {($whole - $farad) * 1e15}]]
    }
    puts "loads: below zero on the listed nets, carried into their loads to VSS:"
    foreach net [::breqo::coupling::nets] {
        if {[dict exists $reach $net]} {
            puts [format "  %-5s %9.4f fF" $net [expr {[dict get $reach $net] * 1e15}]]
        }
    }
}

# ------------------------------------------------------------------------------
# Loads
# ------------------------------------------------------------------------------

if {[catch {::breqo::coupling::loads $pairs $ports} rows]} {
    puts stderr "loads: $rows"
    exit 2
}

set marker "* Wire loads from the extracted biquad 1"
set block [list $marker \
    "* Generated by scripts/loads.tcl from the extracted biquad 1 (make loads)." \
    "* Couplings between the listed nets and to the ports are kept, the rest" \
    "* goes to VSS, so biquad 2 sees the parasitics of the drawn biquad 1." \
    "* The wiring of the extracted OTA is taken out, because biquad 2's OTAs" \
    "* are simulated extracted and carry it already." \
    ""]
set index 0
foreach row $rows {
    lassign $row a b farad
    lappend block [format "CW%-3d %-5s %-5s %.4gf" [incr index] $a $b [expr {$farad*1e15}]]
}

set channel [open $target r]
set lines [split [read $channel] \n]
close $channel
set start [lsearch -exact $lines $marker]
set end [lsearch -regexp $lines {^\.ends biquad2}]
if {$start < 0 || $end < $start} {
    puts stderr "loads: no '$marker' block before .ends biquad2 in $target"
    exit 2
}
set lines [lreplace $lines $start [expr {$end - 1}] {*}$block]
set channel [open $target w]
puts -nonewline $channel [join $lines \n]
close $channel
puts "loads: [llength $rows] capacitors written into $target"

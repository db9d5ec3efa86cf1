#!/usr/bin/env tclsh
# ==============================================================================
# merge.tcl  --  merges the parallel fingers of an extracted netlist
# ==============================================================================

# Usage: tclsh scripts/merge.tcl IN.spice OUT.spice

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require breqo

lassign $argv input output
if {$input eq "" || $output eq ""} {
    puts stderr "usage: merge.tcl IN.spice OUT.spice"
    exit 2
}

if {[catch {
    set channel [open $input r]
    set text [read $channel]
    close $channel
    set result [::breqo::merge::netlist $text]
} message]} {
    puts stderr "merge: $message"
    exit 1
}

set channel [open $output w]
puts -nonewline $channel "* parallel fingers merged by scripts/merge.tcl from [file tail $input]\n"
puts -nonewline $channel [dict get $result text]
close $channel

puts [format "merge: %s, %d MOS fingers as %d devices, %d shorted devices left out" \
    [file tail $output] [dict get $result fingers] [dict get $result devices] [dict get $result dropped]]

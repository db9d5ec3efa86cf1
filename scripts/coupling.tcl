#!/usr/bin/env tclsh
# ==============================================================================
# coupling.tcl  --  net-pair coupling of the extracted biquad 1
# ==============================================================================

# Usage: tclsh scripts/coupling.tcl build/extracted/biquad1.spice [cell]

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require breqo

lassign $argv file cell
if {$file eq ""} {
    puts stderr "usage: coupling.tcl NETLIST ?CELL?"
    exit 2
}
if {$cell eq ""} {
    set cell biquad1
}

if {[catch {::breqo::coupling::read $file $cell} pairs]} {
    puts stderr "coupling: $pairs"
    exit 2
}
set rows [::breqo::coupling::table $pairs]

puts [format "%-5s %-5s %-15s %10s %7s  %s" net net class "C (fF)" "bound" verdict]
foreach row $rows {
    lassign $row a b class femto limit verdict
    puts [format "%-5s %-5s %-15s %10.4f %7s  %s" $a $b $class $femto $limit $verdict]
}

puts ""
set status 0
foreach class {e_like output_summing} {
    lassign [::breqo::coupling::worst $rows $class] a b - femto limit
    puts [format "worst %-15s %-5s %-5s %.4f fF, bound %s fF" $class $a $b $femto $limit]
    if {$femto >= $limit} {
        set status 1
    }
}
puts [expr {$status ? "coupling UNMET" : "coupling MET"}]
exit $status

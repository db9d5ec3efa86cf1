#!/usr/bin/env tclsh
# ==============================================================================
# pairs.tcl  --  supply and clock coupling of each P/N pair
# ==============================================================================

# Usage: tclsh pairs.tcl NETLIST CELL
# One row per pair and aggressor where the two halves differ by more than
# 0.02 fF. The class and bound of each pair are those of the README.

lassign $argv file cell

lappend auto_path [file join [file dirname [file normalize [info script]]] .. .. tcl]
package require breqo

set aggressors {VDD VBP VBPC VBP1 VBPC1 VBP2 VBPC2 P1 P1B P2 P2B P1D P1DB P2D P2DB RST RSTB}
set classes {
    summing {X1P X1N  X2P X2N}
    output  {OUTP OUTN  V2P V2N  APB ANB  CPB CNB  EPB ENB  GPB GNB}
    inner   {SP SN  FP FN  GP GN  RP RN  BT1 BT2  BM1 BM2}
}
set bound {summing 0.05 output 0.5 inner -}
if {$cell eq "ota"} {
    set classes {
        summing {INP INN}
        output  {OUTP OUTN}
        inner   {SP SN  FP FN  GP GN  RP RN  BT1 BT2  BM1 BM2}
    }
}

# ------------------------------------------------------------------------------
# Read the cell's couplings
# ------------------------------------------------------------------------------

set channel [open $file]
set inside 0
set coupling {}
while {[gets $channel line] >= 0} {
    set words [regexp -all -inline {\S+} $line]
    set first [string tolower [lindex $words 0]]
    if {$first eq ".subckt"} {
        set inside [expr {[lindex $words 1] eq $cell}]
        continue
    }
    if {!$inside || ![string match c* $first] || [llength $words] != 4} {
        continue
    }
    set a [string toupper [lindex $words 1]]
    set b [string toupper [lindex $words 2]]
    dict incr coupling "$a $b" 0
    dict incr coupling "$b $a" 0
    dict set coupling "$a $b" [expr {[dict get $coupling "$a $b"] + [::breqo::coupling::value [lindex $words 3]]}]
    dict set coupling "$b $a" [dict get $coupling "$a $b"]
}
close $channel

# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

proc value {key} {
    global coupling
    return [expr {[dict exists $coupling $key] ? [dict get $coupling $key] * 1e15 : 0.0}]
}

puts [format "%-8s %-5s %-5s %-6s %8s %8s %8s %6s" class P N net "P (fF)" "N (fF)" "diff" bound]
dict for {class members} $classes {
    foreach {p n} $members {
        foreach aggressor $aggressors {
            set cp [value "$p $aggressor"]
            set cn [value "$n $aggressor"]
            if {abs($cp - $cn) > 0.02} {
                puts [format "%-8s %-5s %-5s %-6s %8.3f %8.3f %+8.3f %6s" \
                    $class $p $n $aggressor $cp $cn [expr {$cp - $cn}] [dict get $bound $class]]
            }
        }
    }
}

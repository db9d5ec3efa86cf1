#!/usr/bin/env tclsh
# ==============================================================================
# balance.tcl  --  equalise the P/N couplings of an extracted netlist
# ==============================================================================

# Usage: tclsh balance.tcl MODE IN OUT
#   MODE vdd   each half of a pair gets the larger of the two couplings to VDD
#   MODE ota   as vdd, for the pairs inside the OTAs alone
#   MODE top   as vdd, for the pairs of biquad 1's own nets alone
#   MODE sum   as vdd, for the summing nodes alone (X1, X2, the OTA's inputs)
#   MODE out   as vdd, for the outputs alone (OUT, V2, the OTA's outputs)
#   MODE all   the same against every net outside the pairs, and each coupling
#              to a member of another pair is matched by its mirror
# Only subcircuits biquad1, ota and biquad2 are touched. The added capacitors
# are named Cbal and printed to stdout with the imbalance they remove.

lassign $argv mode input output

lappend auto_path [file join [file dirname [file normalize [info script]]] .. .. tcl]
package require breqo

set pairs {
    INP INN  OUTP OUTN  X1P X1N  X2P X2N  V2P V2N
    APT ANT  APB ANB  CPT CNT  CPB CNB  EPT ENT  EPB ENB  GPT GNT  GPB GNB
}
set otaPairs {SP SN  FP FN  GP GN  RP RN  BT1 BT2  BM1 BM2}

# ------------------------------------------------------------------------------
# Mirror of a net name
# ------------------------------------------------------------------------------

set mirror {}
set inner {}
foreach {a b} $pairs {
    dict set mirror $a $b
    dict set mirror $b $a
}
foreach prefix {"" XCORE_XOTA1_ XCORE_XOTA2_} {
    foreach {a b} $otaPairs {
        dict set mirror $prefix$a $prefix$b
        dict set mirror $prefix$b $prefix$a
        lappend inner $prefix$a $prefix$b
    }
}

# ------------------------------------------------------------------------------
# Balancing capacitors of one subcircuit
# ------------------------------------------------------------------------------

proc balance {cell couplings} {
    global mirror mode inner
    set extra {}
    set count 0
    dict for {key farad} $couplings {
        lassign $key a b
        foreach {victim other} [list $a $b $b $a] {
            if {![dict exists $mirror $victim]} {
                continue
            }
            if {$mode ne "all" && $other ne "VDD"} {
                continue
            }
            if {($mode eq "ota" && $victim ni $inner) || ($mode eq "top" && $victim in $inner)} {
                continue
            }
            if {($mode eq "sum" && ![regexp {^(X[12][PN]|IN[PN])$} $victim])
                || ($mode eq "out" && ![regexp {^(OUT[PN]|V2[PN])$} $victim])} {
                continue
            }
            set image [dict get $mirror $victim]
            set otherImage $other
            if {[dict exists $mirror $other]} {
                if {$mode ne "all"} {
                    continue
                }
                set otherImage [dict get $mirror $other]
            }
            if {$otherImage eq $victim} {
                continue
            }
            set imageKey [lsort [list $image $otherImage]]
            set mirrored 0.0
            if {[dict exists $couplings $imageKey]} {
                set mirrored [dict get $couplings $imageKey]
            }
            if {$mirrored < $farad} {
                dict set extra $imageKey [expr {$farad - $mirrored}]
            }
        }
    }
    set lines {}
    dict for {key farad} $extra {
        lassign $key a b
        incr count
        lappend lines [format "Cbal%d %s %s %.5g" $count $a $b $farad]
        puts [format "%-8s %-14s %-14s %8.3f fF" $cell $a $b [expr {$farad * 1e15}]]
    }
    return $lines
}

# ------------------------------------------------------------------------------
# Read, add and write
# ------------------------------------------------------------------------------

set in [open $input]
set out [open $output w]
set cell ""
while {[gets $in line] >= 0} {
    set words [regexp -all -inline {\S+} $line]
    set first [string tolower [lindex $words 0]]
    if {$first eq ".subckt"} {
        set cell [string tolower [lindex $words 1]]
        set couplings {}
    } elseif {$first eq ".ends" && $cell in {biquad1 ota biquad2}} {
        foreach added [balance $cell $couplings] {
            puts $out $added
        }
        set cell ""
    } elseif {$cell ne "" && [string match c* $first] && [llength $words] == 4} {
        set key [lsort [list [string toupper [lindex $words 1]] [string toupper [lindex $words 2]]]]
        set farad [::breqo::coupling::value [lindex $words 3]]
        if {[dict exists $couplings $key]} {
            set farad [expr {$farad + [dict get $couplings $key]}]
        }
        dict set couplings $key $farad
    }
    puts $out $line
}
close $in
close $out

#!/usr/bin/env tclsh
# ==============================================================================
# inner.tcl  --  OTA inner nets in biquad 1 against the OTA alone
# ==============================================================================

# Usage: tclsh runs/loads/inner.tcl build/extracted/biquad1.spice build/extracted/ota.spice

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require breqo

lassign $argv biquad ota
set placed [dict get [::breqo::coupling::scan $biquad biquad1] pairs]
set alone [dict get [::breqo::coupling::scan $ota ota] pairs]
set ports [dict get [::breqo::coupling::scan $ota ota] ports]

# inner nets of the OTA
set inner {}
dict for {key farad} $alone {
    foreach net $key {
        if {$net ni $ports && $net ni $inner} {
            lappend inner $net
        }
    }
}

puts [format "%-8s %-5s %10s %10s %8s %10s %10s" instance net "b1 (fF)" "alone (fF)" change "VSS b1" "VSS alone"]
foreach instance {XOTA1 XOTA2} {
    foreach net [lsort $inner] {
        set name XCORE_${instance}_$net
        lassign {0.0 0.0 0.0 0.0} total own ground ground_own
        dict for {key farad} $placed {
            if {$name in $key} {
                set total [expr {$total + $farad}]
                if {"VSS" in $key} {
                    set ground $farad
                }
            }
        }
        dict for {key farad} $alone {
            if {$net in $key} {
                set own [expr {$own + $farad}]
                if {"VSS" in $key} {
                    set ground_own $farad
                }
            }
        }
        puts [format "%-8s %-5s %10.3f %10.3f %+7.2f%% %10.3f %10.3f" $instance $net \
            [expr {$total * 1e15}] [expr {$own * 1e15}] [expr {100.0 * ($total / $own - 1.0)}] \
            [expr {$ground * 1e15}] [expr {$ground_own * 1e15}]]
    }
}

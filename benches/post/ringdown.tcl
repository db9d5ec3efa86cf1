# ==============================================================================
# ringdown.tcl  --  pole frequency and Q of each biquad from its decay
# ==============================================================================

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require breqo
source [file join $root design targets.tcl]

set period $::breqo::target::period
set offset $::breqo::target::sample_offset
set fs     $::breqo::target::fs

# free decay from period 29 to the end of the 150-period record
set first 29
set count 121

set data [::breqo::spice::readdata [file join $::env(SIGNOFF_DIR) ringdown.txt]]
foreach column {0 1} index {1 2} {
    set samples [::breqo::spice::sample $data [expr {$first*$period + $offset}] $period $count $column]
    set fit [::breqo::fit::ringdown $samples $fs]
    puts [format "f0_b%d_khz = %.5f" $index [expr {[dict get $fit f0]/1e3}]]
    puts [format "q_b%d = %.5f" $index [dict get $fit q]]
}

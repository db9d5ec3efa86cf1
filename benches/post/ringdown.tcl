# ==============================================================================
# ringdown.tcl  --  pole frequency and Q of each biquad from its decay
# ==============================================================================

source [file join [file dirname [info script]] common.tcl]

# free decay from period 15 to the end of the 27-period record
set first 15
set count 12

# The arguments name the biquads in the record's column order (default both).
set biquads [expr {[llength $argv] ? $argv : {1 2}}]

set data [adc_record ringdown.txt]
set column 0
foreach index $biquads {
    set samples [adc_samples $data $first $count $column]
    set fit [::breqo::fit::ringdown $samples $fs]
    puts [format "f0_b%d_khz = %.5f" $index [expr {[dict get $fit f0]/1e3}]]
    puts [format "q_b%d = %.5f" $index [dict get $fit q]]
    puts [format "spread_b%d = %.3e" $index [dict get $fit spread]]
    incr column
}

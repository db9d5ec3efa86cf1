# ==============================================================================
# startup.tcl  --  time for the outputs to reach the working common mode
# ==============================================================================

source [file join [file dirname [info script]] common.tcl]

set count  149
set band   0.020

set outp [adc_samples startup.txt 0 $count 0]
set outn [adc_samples startup.txt 0 $count 1]
set vcmo [adc_samples startup.txt 0 $count 2]

# The idle level is the steady reference cell's VCMO, not the record's own end,
# so outputs stuck at a rail never count as settled.
set reference [lindex $vcmo end]
set last -1
for {set k 0} {$k < $count} {incr k} {
    if {abs([lindex $outp $k] - $reference) > $band || abs([lindex $outn $k] - $reference) > $band} {
        set last $k
    }
}
puts [format "idle_level_v = %.4f" $reference]
puts [format "end_outp_v = %.4f" [lindex $outp end]]
puts [format "end_outn_v = %.4f" [lindex $outn end]]
if {$last == $count - 1} {
    # never settled: report the whole record, which fails the row
    puts "settled = 0"
    puts [format "settle_us = %.3f" [expr {$count*$period*1e6}]]
} else {
    puts "settled = 1"
    puts [format "settle_us = %.3f" [expr {($last + 1)*$period*1e6 + $offset*1e6}]]
}

# ==============================================================================
# startup.tcl  --  time for the outputs to reach the working common mode
# ==============================================================================

source [file join [file dirname [info script]] common.tcl]

set count  140
set band   0.020

set data [adc_record startup.txt]
set outp [adc_samples $data 0 $count 0]
set outn [adc_samples $data 0 $count 1]
set vcmo [adc_samples $data 0 $count 2]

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

# ------------------------------------------------------------------------------
# References when READY rises and at the end
# ------------------------------------------------------------------------------

set time    [dict get $data time]
set columns [dict get $data values]
lassign [lrange $columns 2 6] vcmo_ref vcmi_ref vcmo vcmi ready

set high [tcl::mathfunc::max {*}$ready]
if {$high < 0.5} {
    puts stderr "startup: READY never rose"
    exit 1
}
set rise -1
for {set k 1} {$k < [llength $time]} {incr k} {
    set a [lindex $ready [expr {$k - 1}]]
    set b [lindex $ready $k]
    if {$a < 0.5*$high && $b >= 0.5*$high} {
        set ta [lindex $time [expr {$k - 1}]]
        set tb [lindex $time $k]
        set rise [expr {$ta + (0.5*$high - $a) / ($b - $a) * ($tb - $ta)}]
        break
    }
}
if {$rise < 0} {
    puts stderr "startup: READY never rose"
    exit 1
}

proc value_at {time values t} {
    set index 0
    while {$index < [llength $time] - 2 && [lindex $time [expr {$index + 1}]] < $t} {
        incr index
    }
    set ta [lindex $time $index]
    set tb [lindex $time [expr {$index + 1}]]
    set va [lindex $values $index]
    set vb [lindex $values [expr {$index + 1}]]
    return [expr {$va + ($t - $ta) / ($tb - $ta) * ($vb - $va)}]
}

set working_vcmo [lindex $vcmo_ref end]
set working_vcmi [lindex $vcmi_ref end]
puts [format "ready_us = %.3f" [expr {$rise*1e6}]]
puts [format "working_vcmo_v = %.4f" $working_vcmo]
puts [format "working_vcmi_v = %.4f" $working_vcmi]
foreach {name values working} [list vcmo $vcmo $working_vcmo vcmi $vcmi $working_vcmi] {
    set at_ready [value_at $time $values $rise]
    set at_end   [lindex $values end]
    puts [format "%s_ready_v = %.4f" $name $at_ready]
    puts [format "%s_end_v = %.4f" $name $at_end]
    puts [format "%s_ready_err_mv = %.1f" $name [expr {($at_ready - $working)*1e3}]]
    puts [format "%s_end_err_mv = %.1f" $name [expr {($at_end - $working)*1e3}]]
}
puts [format "outcm_end_err_mv = %.1f" [expr {(([lindex $outp end] + [lindex $outn end])/2 - $working_vcmo)*1e3}]]
puts [format "outcm_end_vcmo_err_mv = %.1f" [expr {(([lindex $outp end] + [lindex $outn end])/2 - [lindex $vcmo end])*1e3}]]

# ------------------------------------------------------------------------------
# References in operation
# ------------------------------------------------------------------------------

# Each reference of the clocked filter is read at the ADC instant over the last
# 20 periods against the same reference of the steady bias cell.
set window 20
set first  [expr {$count - $window}]
set names  {}
foreach set {1 2 3 4} {
    lappend names vbp$set vbpc$set vbnc$set vbn$set
}
set worst 0.0
set pairs [list vcmo 4 2 vcmi 5 3]
set column 7
foreach name $names {
    lappend pairs $name $column [expr {$column + 16}]
    incr column
}
foreach {name own steady} $pairs {
    set values    [adc_samples $data $first $window $own]
    set reference [adc_samples $data $first $window $steady]
    set error 0.0
    foreach value $values level $reference {
        set error [expr {max($error, abs($value - $level))}]
    }
    puts [format "ref_%s_err_mv = %.1f" $name [expr {$error*1e3}]]
    set worst [expr {max($worst, $error)}]
}
puts [format "ref_worst_err_mv = %.1f" [expr {$worst*1e3}]]

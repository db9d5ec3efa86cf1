# ==============================================================================
# response.tcl  --  gain, passband shape and 1 MHz rejection
# ==============================================================================

source [file join [file dirname [info script]] common.tcl]

# source tones of 10 mV peak differential; periods 24 to 199 of 201, with the
# decaying terms of the two cascaded poles fitted along
set input  0.010
set tones  {350e3 375e3 400e3 425e3 450e3 1e6}
set first  24
set count  176

set data    [adc_record response.txt]
set samples [adc_samples $data $first $count]
set fit     [pole_fit $samples $tones]

set worst 0.0
foreach f $tones a [dict get $fit amplitude] {
    set gain [expr {20.0*log10($a/$input)}]
    set ideal [expr {20.0*log10([::breqo::target::filter_ideal $f])}]
    puts [format "gain_%dk_db = %.4f" [expr {round($f/1e3)}] $gain]
    dict set gains $f $gain
    if {$f < 500e3} {
        set worst [::tcl::mathfunc::max $worst [expr {abs($gain - $ideal)}]]
    }
}
puts [format "gain_db = %.4f" [dict get $gains 400e3]]
puts [format "mask_db = %.4f" $worst]
puts [format "reject_1m_db = %.4f" [expr {[dict get $gains 400e3] - [dict get $gains 1e6]}]]

# ------------------------------------------------------------------------------
# Gain at the instant the ADC opens
# ------------------------------------------------------------------------------

# The ADC holds what the output carries when its switch opens, where its
# sampling phase (AP2D) starts to fall, so the same fit is made again at those
# instants, read from the phase itself. Half a nanosecond later the output
# already carries the switch's own kick.
set start [expr {$first*$period}]
set stop  [expr {($first + $count)*$period}]
set opens [lmap t [::breqo::spice::falls $data 1 0.999] {
    expr {$t >= $start && $t < $stop ? $t : [continue]}
}]
if {[llength $opens] != $count} {
    puts stderr "response: [llength $opens] ADC openings in periods $first to [expr {$first + $count - 1}], not $count"
    exit 1
}
foreach earlier [lrange $opens 0 end-1] later [lrange $opens 1 end] {
    if {abs($later - $earlier - $period) > 10e-12} {
        puts stderr "response: ADC openings at $earlier and $later are not one period apart"
        exit 1
    }
}
set fit [pole_fit [::breqo::spice::values_at $data $opens] $tones]
set gain [expr {20.0*log10([lindex [dict get $fit amplitude] [lsearch $tones 400e3]]/$input)}]
puts [format "gain_adc_db = %.4f" $gain]

# counted from the start of the period, in which the bench clock rises at 10 ns
puts [format "adc_open_ns = %.3f" [expr {([lindex $opens 0] - $start)*1e9}]]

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

set samples [adc_samples response.txt $first $count]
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

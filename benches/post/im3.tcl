# ==============================================================================
# im3.tcl  --  third-order intermodulation and tone level
# ==============================================================================

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require breqo
source [file join $root design targets.tcl]

set period $::breqo::target::period
set offset $::breqo::target::sample_offset
set fs     $::breqo::target::fs

# window of the last 300 of 600 periods (20 kHz grid)
set tones {340e3 380e3 420e3 460e3}
set first 300
set count 300

set data    [::breqo::spice::readdata [file join $::env(SIGNOFF_DIR) im3.txt]]
set samples [::breqo::spice::sample $data [expr {$first*$period + $offset}] $period $count 0]
set fit     [::breqo::fit::sine $samples $fs $tones]

foreach f $tones a [dict get $fit amplitude] { dict set amp $f $a }
set floor [dict get $fit floor]
set weaker [::tcl::mathfunc::min [dict get $amp 380e3] [dict get $amp 420e3]]
set product [::tcl::mathfunc::max [dict get $amp 340e3] [dict get $amp 460e3] $floor]
puts [format "im3_dbc = %.3f" [expr {20.0*log10($product/$weaker)}]]
puts [format "tone_vpp = %.5f" [expr {2.0*$weaker}]]

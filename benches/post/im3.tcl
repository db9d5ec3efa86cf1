# ==============================================================================
# im3.tcl  --  third-order intermodulation and tone level
# ==============================================================================

source [file join [file dirname [info script]] common.tcl]

# periods 24 to 174 of 176, with the decaying terms of the two cascaded poles
set tones {340e3 380e3 420e3 460e3}
set first 24
set count 151

set data    [adc_record im3.txt]
set samples [adc_samples $data $first $count]
set fit     [pole_fit $samples $tones]

foreach f $tones a [dict get $fit amplitude] { dict set amp $f $a }
set floor [dict get $fit floor]
set weaker [::tcl::mathfunc::min [dict get $amp 380e3] [dict get $amp 420e3]]
set product [::tcl::mathfunc::max [dict get $amp 340e3] [dict get $amp 460e3] $floor]
puts [format "im3_dbc = %.3f" [expr {20.0*log10($product/$weaker)}]]
puts [format "tone_vpp = %.5f" [expr {2.0*$weaker}]]

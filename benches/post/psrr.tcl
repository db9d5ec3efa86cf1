# ==============================================================================
# psrr.tcl  --  supply rejection referred to the input
# ==============================================================================

source [file join [file dirname [info script]] common.tcl]

# 20 mV supply tones; periods 24 to 123 of 125, with the decaying terms of
# the two cascaded poles fitted along
set tone   0.020
set tones  {400e3 1e6}
set first  24
set count  100

set data    [adc_record psrr.txt]
set samples [adc_samples $data $first $count]
set fit     [pole_fit $samples $tones]

# a tone below the fit's floor is reported at the floor
set floor [dict get $fit floor]
foreach f $tones name {psrr_400k_db psrr_1m_db} a [dict get $fit amplitude] {
    set out [::tcl::mathfunc::max $a $floor]
    set gain [::breqo::target::filter_ideal $f]
    puts [format "%s = %.3f" $name [expr {20.0*log10($gain*$tone/$out)}]]
}
puts [format "psrr_floor_uv = %.4f" [expr {$floor*1e6}]]

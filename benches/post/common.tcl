# ==============================================================================
# common.tcl  --  shared set-up of the bench post-processing scripts
# ==============================================================================

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require breqo
source [file join $root design targets.tcl]

set period $::breqo::target::period
set offset $::breqo::target::sample_offset
set fs     $::breqo::target::fs

# adc_record file: a wrdata record of the run folder
proc adc_record {file} {
    return [::breqo::spice::readdata [file join $::env(SIGNOFF_DIR) $file]]
}

# adc_samples data first count ?column?: one sample a period at the ADC instant
proc adc_samples {data first count {column 0}} {
    global period offset
    return [::breqo::spice::sample $data [expr {$first*$period + $offset}] $period $count $column]
}

# pole_fit samples tones: tone fit with the double pole pair of the two biquads,
# started from the pole of the exact capacitor ratios
proc pole_fit {samples tones} {
    global fs
    set pole [::breqo::fit::biquad_poles [::breqo::target::exact_caps] $fs]
    return [::breqo::fit::sine $samples $fs $tones \
        -poles [list [list [dict get $pole r] [dict get $pole theta]]] -fitpoles 2]
}

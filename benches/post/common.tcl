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

# adc_samples file first count ?column?: one sample a period at the ADC instant
proc adc_samples {file first count {column 0}} {
    global period offset
    set data [::breqo::spice::readdata [file join $::env(SIGNOFF_DIR) $file]]
    return [::breqo::spice::sample $data [expr {$first*$period + $offset}] $period $count $column]
}

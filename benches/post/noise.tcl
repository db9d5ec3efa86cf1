# ==============================================================================
# noise.tcl  --  passband output noise from kT/C and the OTA, an estimate
# ==============================================================================

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root design targets.tcl]
source [file join $root scripts caps_array.tcl]

# OTA output noise of the transfer network, from the deck's log
set log [open [file join $::env(SIGNOFF_DIR) run.log]]
set text [read $log]
close $log
if {![regexp -line {^ota_out_uv\s*=\s*([-+0-9.eE]+)\s*$} $text -> ota_out_uv]} {
    puts stderr "noise: no ota_out_uv line in run.log"
    exit 1
}

set boltzmann 1.380649e-23
set kelvin    [expr {273.15 + ([info exists ::env(SIGNOFF_TEMP)] ? $::env(SIGNOFF_TEMP) : 27.0)}]
set unit      6.32e-15
set fs        $::breqo::target::fs

# Input-referred variance of one biquad (differential), per sample:
#   every switched capacitor X leaves 2 kT X of charge a side, referred through G
#   the OTA noise held on D refers to the input as (D / G), one term per OTA
proc input_variance {caps ota_out} {
    global boltzmann kelvin unit
    dict with caps {}
    set charge 0.0
    foreach x [list $A $C $E $G] {
        set charge [expr {$charge + 2.0*$boltzmann*$kelvin*$x*$unit}]
    }
    set ktc [expr {2.0*$charge/(($G*$unit)**2)}]
    set ota [expr {2.0*($D/double($G))**2*$ota_out**2}]
    return [list $ktc $ota]
}

set counts [read_counts [file join $root design caps.tcl]]
lassign [input_variance [dict get $counts b1] [expr {$ota_out_uv*1e-6}]] ktc1 ota1
lassign [input_variance [dict get $counts b2] [expr {$ota_out_uv*1e-6}]] ktc2 ota2

# Sampled white noise over 0 to fs/2, shaped by the ideal response over 380 to 420 kHz
set step 250.0
set total 0.0
set floor 0.0
for {set f 380e3} {$f <= 420e3} {set f [expr {$f + $step}]} {
    set whole [expr {[::breqo::target::filter_ideal $f]**2}]
    set second [expr {[::breqo::target::section_ideal $f]**2}]
    set density1 [expr {($ktc1 + $ota1)/($fs/2.0)}]
    set density2 [expr {($ktc2 + $ota2)/($fs/2.0)}]
    set total [expr {$total + ($density1*$whole + $density2*$second)*$step}]
    set floor [expr {$floor + ($ktc1*$whole + $ktc2*$second)/($fs/2.0)*$step}]
}
puts [format "ota_out_uvrms = %.3f" $ota_out_uv]
puts [format "ktc_floor_uvrms = %.2f" [expr {sqrt($floor)*1e6}]]
puts [format "out_uvrms = %.2f" [expr {sqrt($total)*1e6}]]

# ==============================================================================
# records.test  --  measurements of the long model records
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $::root tcl breqo records.tcl]

set pi 3.141592653589793
set fs 6e6

# waves count pairs: samples of cosines given as {frequency amplitude phase}
proc waves {count pairs} {
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        set value 0.0
        foreach pair $pairs {
            lassign $pair f amplitude phase
            set value [expr {$value + $amplitude * cos(2.0 * $::pi * $f * $n / $::fs + $phase)}]
        }
        lappend samples $value
    }
    return $samples
}

# write_text file text: a scratch input
proc write_text {file text} {
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
    return $file
}

# ------------------------------------------------------------------------------
# Parameter files
# ------------------------------------------------------------------------------

test records_parameters_read {names and values, comments skipped} -body {
    set file [write_text [file join [scratch parameters] parameters_tt.txt] \
        "# corner tt\nB1_GAIN1     2500\n\nB1_CUBIC1    -0.25\n"]
    set values [::breqo::records::read_parameters $file {B1_GAIN1 B1_CUBIC1}]
    near [dict get $values B1_GAIN1] 2500.0 1e-12 "B1_GAIN1"
    near [dict get $values B1_CUBIC1] -0.25 1e-12 "B1_CUBIC1"
    check {[::breqo::records::corner_of $file] eq "tt"} "corner of parameters_tt.txt"
} -result {}

test records_parameters_garbled {a garbled, unknown, doubled or missing name fails} -body {
    set folder [scratch parameters_bad]
    set names {B1_GAIN1 B1_CUBIC1}
    fails {::breqo::records::read_parameters [write_text [file join $folder a.txt] \
        "B1_GAIN1 25e\nB1_CUBIC1 0\n"] $names} "*not NAME VALUE*"
    fails {::breqo::records::read_parameters [write_text [file join $folder b.txt] \
        "B1_GAIN1 2500 dB\nB1_CUBIC1 0\n"] $names} "*not NAME VALUE*"
    fails {::breqo::records::read_parameters [write_text [file join $folder f.txt] \
        "B1_GAIN1 \{2500\nB1_CUBIC1 0\n"] $names} "*not NAME VALUE*"
    fails {::breqo::records::read_parameters [write_text [file join $folder c.txt] \
        "B1_GAIN1 2500\nB1_CUBIC1 0\nB1_GAIN3 1\n"] $names} "*no model parameter*B1_GAIN3*"
    fails {::breqo::records::read_parameters [write_text [file join $folder d.txt] \
        "B1_GAIN1 2500\nB1_GAIN1 2600\nB1_CUBIC1 0\n"] $names} "*twice*"
    fails {::breqo::records::read_parameters [write_text [file join $folder e.txt] \
        "B1_GAIN1 2500\n"] $names} "*lacks B1_CUBIC1*"
    fails {::breqo::records::read_parameters [file join $folder none.txt] $names} "*cannot be read*"
    fails {::breqo::records::corner_of runs/model/params.txt} "*not parameters_CORNER.txt*"
} -match glob -result "*not parameters_CORNER.txt*"

test records_model_parameters {every real parameter of breqo_model with its default} -body {
    set values [::breqo::records::model_parameters [file join $::root model breqo_model.sv] breqo_model]
    check {[dict size $values] == 32} "32 parameters, not [dict size $values]"
    near [dict get $values B1_CAP_A] 309.68 1e-9 "B1_CAP_A default"
    near [dict get $values B2_CAP_C] 309.68 1e-9 "B2_CAP_C default"
    fails {::breqo::records::model_parameters [file join $::root model breqo_model.sv] nomodule} \
        "*no parameter list*"
} -match glob -result "*no parameter list*"

test records_budget_stages {each group adds its own names to the ones before} -body {
    set parameters [dict create B1_CAP_A 310 B2_SUM1 1370 B1_GAIN1 2e3 B2_CUBIC2 0.1 B1_SETTLE2 1e-3]
    set stages [::breqo::records::budget_stages $parameters]
    check {[dict keys $stages] eq {ideal capacitances ota settling}} "stage order [dict keys $stages]"
    check {[dict size [dict get $stages ideal]] == 0} "ideal stage overrides nothing"
    check {[lsort [dict keys [dict get $stages capacitances]]] eq {B1_CAP_A B2_SUM1}} "capacitance stage"
    check {[lsort [dict keys [dict get $stages ota]]] eq {B1_CAP_A B1_GAIN1 B2_CUBIC2 B2_SUM1}} "OTA stage"
    check {[dict get $stages settling] eq $parameters} "last stage holds every parameter"
    fails {::breqo::records::budget_stages [dict create B1_CAP_A 310 B1_SLEW1 2]} "*no group holds B1_SLEW1*"
} -match glob -result "*no group holds B1_SLEW1*"

test records_shares {changes in percent of f0 and Q and in dB of gain} -body {
    set before [dict create f0_b1 400.0 q_b1 6.4 f0_b2 400.0 q_b2 6.5 gain 20.0]
    set after [dict create f0_b1 401.0 q_b1 6.2 f0_b2 398.0 q_b2 6.5 gain 19.5]
    set changes [::breqo::records::shares $before $after]
    near [lindex $changes 0] 0.25 1e-9 "f0 of biquad 1"
    near [lindex $changes 1] -3.125 1e-9 "Q of biquad 1"
    near [lindex $changes 2] -0.5 1e-9 "f0 of biquad 2"
    near [lindex $changes 3] 0.0 1e-9 "Q of biquad 2"
    near [lindex $changes 4] -0.5 1e-9 "gain"
    fails {::breqo::records::shares $before [dict remove $after q_b2]} "*q_b2 is missing*"
} -match glob -result "*q_b2 is missing*"

# ------------------------------------------------------------------------------
# Sample records
# ------------------------------------------------------------------------------

test records_samples_read {k value lines from the first count} -body {
    set file [write_text [file join [scratch samples] s.txt] "1500 0.25\n1501 -1.5e-3\n1502 0\n"]
    check {[::breqo::records::read_samples $file 1500 3] eq {0.25 -1.5e-3 0}} "values"
    set rows [::breqo::records::read_rows [write_text [file join [scratch rows] r.txt] \
        "0 1.0 2.0\n1 3.0 4.0\n"] 0 2 2]
    check {$rows eq {{1.0 2.0} {3.0 4.0}}} "rows $rows"
} -result {}

test records_samples_garbled {a short, skipped, garbled or missing record fails} -body {
    set folder [scratch samples_bad]
    fails {::breqo::records::read_samples [write_text [file join $folder a.txt] "0 1\n1 2\n"] 0 3} \
        "*holds 2 samples, not 3*"
    fails {::breqo::records::read_samples [write_text [file join $folder b.txt] "0 1\n2 2\n"] 0 2} \
        "*sample 1 * garbled*"
    fails {::breqo::records::read_samples [write_text [file join $folder c.txt] "0 1\n1 nan(x)\n"] 0 2} \
        "*garbled*"
    fails {::breqo::records::read_samples [write_text [file join $folder d.txt] "0 1\n1 \{2\n"] 0 2} \
        "*garbled*"
    fails {::breqo::records::read_samples [file join $folder none.txt] 0 2} "*cannot be read*"
} -match glob -result "*cannot be read*"

# ------------------------------------------------------------------------------
# Two tones
# ------------------------------------------------------------------------------

test records_two_tone_known {IM3 and level of a known two-tone record} -body {
    set samples [waves 3000 {{380e3 0.2 0.3} {420e3 0.21 1.1} {340e3 2e-4 -0.4} {460e3 1e-4 2.0}}]
    set figures [::breqo::records::two_tone $samples $::fs {380e3 420e3} {340e3 460e3}]
    near [dict get $figures im3_dbc] -60.0 1e-6 "IM3 of a 2e-4 product under a 0.2 tone"
    near [dict get $figures level_vpp] 0.4 1e-9 "level of the weaker tone"
} -result {}

test records_two_tone_orders {the weaker tone and the larger product in both orders} -body {
    set samples [waves 3000 {{380e3 0.3 0.0} {420e3 0.1 0.5} {340e3 1e-5 0.0} {460e3 1e-3 1.0}}]
    set figures [::breqo::records::two_tone $samples $::fs {380e3 420e3} {340e3 460e3}]
    near [dict get $figures im3_dbc] -40.0 1e-6 "IM3, weaker tone and product second"
    near [dict get $figures level_vpp] 0.2 1e-9 "level, weaker tone second"
    set samples [waves 3000 {{380e3 0.1 0.0} {420e3 0.3 0.5} {340e3 1e-3 0.0} {460e3 1e-5 1.0}}]
    set figures [::breqo::records::two_tone $samples $::fs {380e3 420e3} {340e3 460e3}]
    near [dict get $figures im3_dbc] -40.0 1e-6 "IM3, weaker tone and product first"
    near [dict get $figures level_vpp] 0.2 1e-9 "level, weaker tone first"
} -result {}

test records_two_tone_garbled {a garbled sample or a wrong tone list fails} -body {
    set samples [waves 300 {{380e3 0.2 0.0} {420e3 0.2 0.0}}]
    lset samples 10 x
    fails {::breqo::records::two_tone $samples $::fs {380e3 420e3} {340e3 460e3}} "*not a number*"
    fails {::breqo::records::two_tone [waves 300 {{380e3 0.2 0.0}}] $::fs {380e3} {340e3 460e3}} \
        "*two tones*"
} -match glob -result "*two tones*"

test records_level_interpolation {value at a level and the level of a crossing} -body {
    set levels {0.1 0.2 0.4 0.8}
    set values {-100.0 -88.0 -76.0 -64.0}
    near [::breqo::records::at $levels $values 0.4] -76.0 1e-9 "value at a step"
    near [::breqo::records::at $levels $values [expr {0.4 * sqrt(2.0)}]] -70.0 1e-9 "value between steps"
    near [::breqo::records::crossing $levels $values -70.0] [expr {0.4 * sqrt(2.0)}] 1e-9 "crossing"
    check {[::breqo::records::crossing $levels $values -55.0] eq ""} "no crossing below the limit"
    near [::breqo::records::crossing $levels {-50.0 -48.0 -46.0 -44.0} -55.0] 0.1 1e-12 "above from the start"
    fails {::breqo::records::at $levels $values 0.05} "*outside*"
    fails {::breqo::records::at {0.2 0.1} {-80.0 -90.0} 0.15} "*must rise*"
    fails {::breqo::records::crossing {0.1} {-80.0} -55.0} "*two or more*"
} -match glob -result "*two or more*"

# ------------------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------------------

test records_coherent_cycles {odd cycle count nearest to the tone} -body {
    check {[::breqo::records::coherent_cycles $::fs 400e3 4096] == 273} "cycles in 4096 samples"
    check {[::breqo::records::coherent_cycles $::fs 400e3 32768] == 2185} "cycles in 32768 samples"
    fails {::breqo::records::coherent_cycles $::fs 400e3 3000} "*not a power of two*"
    fails {::breqo::records::coherent_cycles $::fs 3.1e6 4096} "*does not fit*"
} -match glob -result "*does not fit*"

test records_amplitudes_known {bin amplitudes of a tone, a harmonic and DC} -body {
    set count 1024
    set pairs [list [list [expr {101 * $::fs / $count}] 0.2 0.4] [list [expr {303 * $::fs / $count}] 2e-3 1.0]]
    set samples [lmap value [waves $count $pairs] {expr {$value + 0.01}}]
    set amplitudes [::breqo::records::amplitudes $samples]
    check {[llength $amplitudes] == 513} "bins from DC to half the rate"
    near [lindex $amplitudes 101] 0.2 1e-12 "tone"
    near [lindex $amplitudes 303] 2e-3 1e-12 "third harmonic"
    near [lindex $amplitudes 0] 0.01 1e-12 "DC"
    near [lindex $amplitudes 102] 0.0 1e-12 "bin beside the tone"
} -result {}

test records_amplitudes_garbled {a garbled sample or a length other than a power of two fails} -body {
    set samples [waves 256 {{400e3 0.1 0.0}}]
    lset samples 3 {}
    fails {::breqo::records::amplitudes $samples} "*not a number*"
    fails {::breqo::records::amplitudes [waves 300 {{400e3 0.1 0.0}}]} "*not a power of two*"
} -match glob -result "*not a power of two*"

test records_tone_figures_known {harmonics, spur and floor of a known spectrum} -body {
    set count 4096
    set step [expr {$::fs / $count}]
    set spectrum [lrepeat [expr {$count / 2 + 1}] 1e-8]
    lset spectrum 273 0.2
    lset spectrum 819 2e-5
    lset spectrum 1365 2e-7
    set figures [::breqo::records::tone_figures $spectrum $::fs 273 {380e3 420e3} 8]
    near [dict get $figures frequency] [expr {273 * $step}] 1e-6 "tone frequency"
    set orders [dict get $figures harmonics]
    check {[lmap row $orders {lindex $row 0}] eq {2 3 4 5 6 7 8}} "orders"
    near [lindex $orders 1 1] [expr {819 * $step}] 1e-6 "third harmonic frequency"
    near [lindex $orders 1 2] -80.0 1e-9 "third harmonic"
    near [lindex $orders 3 2] -120.0 1e-9 "fifth harmonic"
    near [lindex $orders 0 2] -146.0206 1e-3 "second harmonic on the floor"
    near [lindex $orders 6 1] [expr {(4096 - 8 * 273) * $step}] 1e-6 "eighth harmonic folded"
    lassign [dict get $figures spur] where value
    near $where [expr {819 * $step}] 1e-6 "spur frequency"
    near $value -80.0 1e-9 "spur"
    near [dict get $figures floor_dbc] -146.0206 1e-3 "floor a bin"
    check {[dict get $figures inband_bins] == 26} "26 bins in band besides the tone"
} -result {}

test records_tone_figures_orders {the larger spur in both orders} -body {
    set spectrum [lrepeat 2049 1e-8]
    lset spectrum 273 0.2
    lset spectrum 500 2e-4
    lset spectrum 1500 2e-3
    lassign [dict get [::breqo::records::tone_figures $spectrum $::fs 273 {380e3 420e3}] spur] where value
    near $where [expr {1500 * $::fs / 4096}] 1e-6 "larger spur second"
    near $value -40.0 1e-9 "larger spur second"
    lset spectrum 500 2e-3
    lset spectrum 1500 2e-4
    lassign [dict get [::breqo::records::tone_figures $spectrum $::fs 273 {380e3 420e3}] spur] where value
    near $where [expr {500 * $::fs / 4096}] 1e-6 "larger spur first"
    near $value -40.0 1e-9 "larger spur first"
} -result {}

test records_tone_figures_missing {no tone or no band fails} -body {
    set spectrum [lrepeat 2049 1e-8]
    lset spectrum 273 0.0
    fails {::breqo::records::tone_figures $spectrum $::fs 273 {380e3 420e3}} "*holds no tone*"
    fails {::breqo::records::tone_figures [lrange $spectrum 0 100] $::fs 273 {380e3 420e3}} "*holds no tone*"
    lset spectrum 273 0.2
    fails {::breqo::records::tone_figures $spectrum $::fs 273 {400e3 400.5e3}} "*no bin besides*"
} -match glob -result "*no bin besides*"

test records_thin_keeps_peaks {each group keeps its largest bin} -body {
    set spectrum [lrepeat 2049 1e-8]
    lset spectrum 273 0.2
    lset spectrum 819 2e-5
    set points [::breqo::records::thin $spectrum $::fs 0.2 256]
    check {[llength $points] > 200 && [llength $points] <= 256} "[llength $points] points"
    set peaks [lmap point $points {expr {[lindex $point 1] > -140.0 ? $point : [continue]}}]
    check {[llength $peaks] == 2} "two peaks kept: $peaks"
    near [lindex $peaks 0 0] [expr {273 * $::fs / 4096}] 1e-6 "tone frequency"
    near [lindex $peaks 0 1] 0.0 1e-9 "tone at 0 dBc"
    near [lindex $peaks 1 1] -80.0 1e-9 "harmonic"
} -result {}

cleanupTests

#!/usr/bin/env tclsh
# ==============================================================================
# records.tcl  --  long records of the filter model in Icarus
# ==============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require breqo
source [file join $root tcl breqo records.tcl]
source [file join $root design targets.tcl]

set usage "usage: tclsh scripts/records.tcl im3|spectrum|budget RECORD PARAMETERS ?PARAMETERS ...?"

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

set fs        $::breqo::target::fs
set work      [file join $root build model_records]
set sources   [lmap name {breqo_model biquad_model} {file join $root model $name.sv}]

# Every record starts after 1500 periods. The double pole of the cascade
# (r near 0.968 a period) has decayed there by more than 300 dB.
set skip      1500

set im3_tones    {380e3 420e3}
set im3_products {340e3 460e3}
set im3_count    3000
set im3_levels   {0.05 0.07 0.1 0.14 0.2 0.28 0.4 0.56 0.8}
set im3_limit    -55.0
set im3_pilot    0.001

set spectrum_count  4096
set spectrum_level  0.4
set spectrum_points 256
set spectrum_band   {380e3 420e3}

set gain_input 0.010
set gain_count 3000

# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------

# build top name overrides: compiled testbench with parameter overrides
proc build {top name overrides} {
    global work sources root
    file mkdir $work
    set binary [file join $work $name.vvp]
    set options [dict values [dict map {key value} $overrides {
        format -P%s.%s=%.10g $top $key $value
    }]]
    exec iverilog -g2012 -grelative-include -o $binary {*}$options [file join $root model $top.sv] {*}$sources
    return $binary
}

# tones binary name tones first count: output samples for {frequency amplitude} pairs
proc tones {binary name tones first count} {
    global work
    set record [file join $work $name.txt]
    file delete $record
    set arguments [list +out=$record +skip=$first +count=$count]
    set index 0
    foreach pair $tones {
        lassign $pair frequency amplitude
        lappend arguments +freq$index=[format %.12g $frequency] +amp$index=[format %.12g $amplitude]
        incr index
    }
    exec vvp -n $binary {*}$arguments
    return [::breqo::records::read_samples $record $first $count]
}

# ringdown name overrides: f0 (kHz) and Q of each biquad from the model ring-down
proc ringdown {name overrides} {
    global work fs
    set binary [build ringdown_tb $name $overrides]
    set record [file join $work $name.txt]
    file delete $record
    exec vvp -n $binary +out=$record
    set rows [::breqo::records::read_rows $record 0 27 2]
    set result [dict create]
    foreach biquad {1 2} {
        set samples [lmap row [lrange $rows 15 26] {lindex $row [expr {$biquad - 1}]}]
        set fit [::breqo::fit::ringdown $samples $fs]
        dict set result f0_b$biquad [expr {[dict get $fit f0] / 1e3}]
        dict set result q_b$biquad [dict get $fit q]
    }
    return $result
}

# gain binary name: cascade gain at 400 kHz in dB
proc gain {binary name} {
    global fs skip gain_input gain_count
    set f $::breqo::target::f0
    set samples [tones $binary $name [list [list $f $gain_input]] $skip $gain_count]
    set fit [::breqo::fit::sine $samples $fs [list $f]]
    return [::breqo::fit::magdb [expr {[lindex [dict get $fit amplitude] 0] / $gain_input}]]
}

# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

proc header {title holds files} {
    global argv
    set text "# $title\n"
    append text "# Made by: tclsh scripts/records.tcl [join $argv { }]\n"
    append text "# Every figure comes from the real-number model (model/breqo_model.sv and\n"
    append text "# model/biquad_model.sv in Icarus), not from transistors.\n"
    foreach file $files {
        if {[catch {::breqo::records::corner_of $file} corner]} {
            set corner "not in the file name"
        }
        append text "# Parameters: $file (corner $corner)\n"
    }
    foreach line $holds {
        append text "# $line\n"
    }
    return $text
}

# im3 parameters corner: text of one corner's level sweep and its summary
proc im3 {parameters corner} {
    global fs skip im3_tones im3_products im3_count im3_levels im3_limit im3_pilot
    set binary [build tones_tb im3_$corner $parameters]
    set cycles [lmap f $im3_tones {list $f $im3_pilot}]
    set samples [tones $binary im3_${corner}_pilot $cycles $skip $im3_count]
    set fit [::breqo::fit::sine $samples $fs $im3_tones]
    set weaker [expr {[::tcl::mathfunc::min {*}[dict get $fit amplitude]] / $im3_pilot}]

    set text [format "%-10s %10s %10s %10s %10s %10s\n" corner input_mv level_vpp im3_dbc low_dbc high_dbc]
    set levels {}
    set values {}
    foreach level $im3_levels {
        set input [expr {$level / (2.0 * $weaker)}]
        set cycles [lmap f $im3_tones {list $f $input}]
        set samples [tones $binary im3_${corner}_level $cycles $skip $im3_count]
        set figures [::breqo::records::two_tone $samples $fs $im3_tones $im3_products]
        set measured [dict get $figures level_vpp]
        set tone [expr {$measured / 2.0}]
        lassign [dict get $figures products] low high
        append text [format "%-10s %10.4f %10.4f %10.2f %10.2f %10.2f\n" $corner [expr {1e3 * $input}] \
            $measured [dict get $figures im3_dbc] \
            [::breqo::records::Dbc $low $tone] [::breqo::records::Dbc $high $tone]]
        lappend levels $measured
        lappend values [dict get $figures im3_dbc]
    }

    set at [::breqo::records::at $levels $values 0.4]
    set crossing [::breqo::records::crossing $levels $values $im3_limit]
    append text [format "%s im3_at_0.4vpp_dbc = %.2f\n" $corner $at]
    if {$crossing eq ""} {
        append text [format "%s level_at_%g_dbc_vpp = none below %.3f\n" $corner $im3_limit [lindex $levels end]]
    } else {
        append text [format "%s level_at_%g_dbc_vpp = %.4f\n" $corner $im3_limit $crossing]
    }
    return $text
}

# spectrum parameters corner: text of one corner's long spectrum
proc spectrum {parameters corner} {
    global fs skip spectrum_count spectrum_level spectrum_points spectrum_band
    set cycles [::breqo::records::coherent_cycles $fs $::breqo::target::f0 $spectrum_count]
    set f [expr {$cycles * $fs / $spectrum_count}]
    set binary [build tones_tb spectrum_$corner $parameters]
    set pilot 0.005
    set samples [tones $binary spectrum_${corner}_pilot [list [list $f $pilot]] $skip $spectrum_count]
    set gain [expr {[lindex [::breqo::records::amplitudes $samples] $cycles] / $pilot}]
    set input [expr {$spectrum_level / (2.0 * $gain)}]
    set samples [tones $binary spectrum_${corner} [list [list $f $input]] $skip $spectrum_count]
    set amplitudes [::breqo::records::amplitudes $samples]
    set figures [::breqo::records::tone_figures $amplitudes $fs $cycles $spectrum_band]
    set carrier [dict get $figures carrier]

    set text ""
    append text [format "tone_khz          = %.5f (%d cycles in %d periods)\n" [expr {$f / 1e3}] $cycles $spectrum_count]
    append text [format "input_mv          = %.4f\n" [expr {1e3 * $input}]]
    append text [format "level_vpp         = %.5f\n" [expr {2.0 * $carrier}]]
    lassign [dict get $figures spur] where value
    append text [format "spur_khz          = %.3f\n" [expr {$where / 1e3}]]
    append text [format "spur_dbc          = %.2f\n" $value]
    append text [format "floor_dbc_per_bin = %.2f (%d bins from %g to %g kHz)\n" [dict get $figures floor_dbc] \
        [dict get $figures inband_bins] [expr {[lindex $spectrum_band 0] / 1e3}] [expr {[lindex $spectrum_band 1] / 1e3}]]
    append text [format "inband_dbc        = %.2f\n" [dict get $figures inband_dbc]]
    append text "\n[format {%-9s %14s %10s} harmonic frequency_khz dbc]\n"
    foreach row [dict get $figures harmonics] {
        lassign $row order where value
        append text [format "%-9d %14.3f %10.2f\n" $order [expr {$where / 1e3}] $value]
    }
    append text "\n[format {%-14s %10s} frequency_khz dbc]\n"
    foreach point [::breqo::records::thin $amplitudes $fs $carrier $spectrum_points] {
        lassign $point where value
        append text [format "%-14.3f %10.2f\n" [expr {$where / 1e3}] $value]
    }
    return $text
}

# budget parameters corner: stage table and the share of each effect
proc budget {parameters corner} {
    set labels {
        ideal        "unit counts, ideal OTA"
        capacitances "+ effective capacitances"
        ota          "+ OTA gain and cubic term"
        settling     "+ settling error"
    }
    set rows {}
    foreach {stage overrides} [::breqo::records::budget_stages $parameters] {
        set figures [ringdown budget_${corner}_$stage $overrides]
        set binary [build tones_tb budget_${corner}_$stage $overrides]
        dict set figures gain [gain $binary budget_${corner}_${stage}_tone]
        lappend rows $stage $figures
    }

    set names {f0_b1 q_b1 f0_b2 q_b2 gain}
    set text [format "%-28s %12s %10s %12s %10s %10s\n" $corner f0_b1_khz q_b1 f0_b2_khz q_b2 gain_db]
    append text [format "%-28s %12.4f %10.4f %12.4f %10.4f %10.4f\n" target \
        [expr {$::breqo::target::f0 / 1e3}] $::breqo::target::q [expr {$::breqo::target::f0 / 1e3}] \
        $::breqo::target::q $::breqo::target::gain_db]
    foreach {stage figures} $rows {
        append text [format "%-28s %12.4f %10.4f %12.4f %10.4f %10.4f\n" [dict get $labels $stage] \
            {*}[lmap name $names {dict get $figures $name}]]
    }

    append text "\n[format {%-28s %12s %10s %12s %10s %10s} "$corner share" f0_b1_pct q_b1_pct f0_b2_pct q_b2_pct gain_db]\n"
    set before [dict create f0_b1 [expr {$::breqo::target::f0 / 1e3}] q_b1 $::breqo::target::q \
        f0_b2 [expr {$::breqo::target::f0 / 1e3}] q_b2 $::breqo::target::q gain $::breqo::target::gain_db]
    set first $before
    foreach {stage figures} $rows {
        append text [format "%-28s %12.4f %10.4f %12.4f %10.4f %10.4f\n" [dict get $labels $stage] \
            {*}[::breqo::records::shares $before $figures]]
        set before $figures
    }
    append text [format "%-28s %12.4f %10.4f %12.4f %10.4f %10.4f\n" "total against target" \
        {*}[::breqo::records::shares $first $before]]
    return $text
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

if {[llength $argv] < 3} {
    puts stderr $usage
    exit 2
}
set files [lassign $argv command record]
set titles [dict create \
    im3      "IM3 against output level" \
    spectrum "long output spectrum" \
    budget   "error budget of f0, Q and gain"]
set holds [dict create \
    im3 [list \
        "IM3 of tones at [join [lmap f $im3_tones {format %g [expr {$f / 1e3}]}] { and }] kHz against the output level, which is" \
        "the Vpp differential of the weaker tone (the two-tone envelope reaches about twice" \
        "that). The tones and the products at [join [lmap f $im3_products {format %g [expr {$f / 1e3}]}] { and }] kHz are fitted over" \
        "$im3_count periods after $skip, one sample a period at the ADC instant. The input" \
        "column is the peak differential input of each tone. The cubic term of each OTA is" \
        "fitted over a DC sweep of 0.5 V either side of zero differential output, so the" \
        "rows above 0.5 Vpp, whose two-tone envelope goes further, extrapolate it."] \
    spectrum [list \
        "Spectrum of one tone at $spectrum_level Vpp differential output, $spectrum_count periods after" \
        "$skip, by math::fourier, with its harmonics, largest spur and in-band floor, and" \
        "for a plot at most $spectrum_points points, each the largest bin of its group. The tone" \
        "is the odd number of cycles in the record nearest to 400 kHz, so every harmonic" \
        "lands on a bin of its own. The model holds no noise, so the floor is the" \
        "rounding of its arithmetic."] \
    budget [list \
        "Pole frequency and Q of each biquad (model ring-down, samples 15 to 26) and the" \
        "cascade gain at 400 kHz ([expr {1e3 * $gain_input}] mV peak tone), with each group of parameters" \
        "added in turn to the unit counts with ideal OTAs. A share is the change that its" \
        "group makes, in percent of f0 and Q and in dB of gain."]]
if {![dict exists $holds $command]} {
    puts stderr $usage
    exit 2
}
if {$command eq "spectrum" && [llength $files] != 1} {
    puts stderr "records: spectrum takes exactly one parameter file"
    exit 2
}

set names [dict keys [::breqo::records::model_parameters [file join $root model breqo_model.sv] breqo_model]]
set text [header "[file tail $record]  --  [dict get $titles $command] from the filter model" [dict get $holds $command] $files]
set failed 0
foreach file $files {
    append text \n
    if {[catch {
        set corner [::breqo::records::corner_of $file]
        set parameters [::breqo::records::read_parameters $file $names]
        append text [$command $parameters $corner]
    } message]} {
        append text "FAILED ([file tail $file]): [lindex [split $message \n] 0]\n"
        puts stderr "records: $command with $file failed: $message"
        set failed 1
    }
}

file mkdir [file dirname $record]
set channel [open $record w]
puts -nonewline $channel $text
close $channel
puts -nonewline $text
exit $failed

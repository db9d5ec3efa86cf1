#!/usr/bin/env tclsh
# ==============================================================================
# model.tcl  --  real-number model against the transistor ring-down
# ==============================================================================

set root [pwd]
lappend auto_path [file join $root tcl]
package require breqo
source [file join $root design targets.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)]} {
        puts stderr "model: $name is not set"
        exit 2
    }
}
set work    $env(SIGNOFF_DIR)
set header  $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)

proc read_file {file} {
    set channel [open $file r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {file text} {
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
}

set cells [::breqo::model::subckts [read_file $netlist]]

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

# folder name: a run folder of its own with the kit's compiled models
proc folder {name} {
    global work
    set path [file join $work $name]
    file mkdir $path
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set init "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
    foreach model {mosvar psp103 psp103_nqs r3_cmc} {
        append init "osdi [file join $models $model.osdi]\n"
    }
    write_file [file join $path .spiceinit] $init
    return $path
}

# compose deck path: the deck under the corner's header and netlist. A
# project include whose subcircuits the netlist already holds is dropped, as
# signoff drops a deck's own copies of its cells.
# The end line that the log check looks for goes in before .endc.
proc compose {deck path} {
    global root header netlist cells
    set lines [split [read_file [file join $root $deck]] \n]
    set text "[lindex $lines 0]\n.include $header\n.include $netlist\n"
    foreach line [lrange $lines 1 end] {
        if {[string match -nocase .endc* [string trim $line]] && ![string match *breqo_done* $text]} {
            append text "echo \"breqo_done = 1\"\n"
        }
        if {[regexp -nocase {^\.include\s+(\S+)} $line -> file]} {
            set file [file join $root $file]
            set own [dict keys [::breqo::model::subckts [read_file $file]]]
            set missing [lmap cell $own {expr {[dict exists $cells $cell] ? [continue] : $cell}}]
            if {[llength $missing] == 0} {
                continue
            }
            set line ".include $file"
        }
        append text $line\n
    }
    write_file $path $text
}

# ------------------------------------------------------------------------------
# Effective capacitances of each array
# ------------------------------------------------------------------------------

set ratios [dict create]
set arrays [list 1 $cells 2 [::breqo::model::subckts \
    "[read_file $netlist]\n[read_file [file join $root spice biquad2.spice]]"]]
foreach {biquad definitions} $arrays {
    set capacitors [::breqo::model::capacitors $definitions biquad$biquad]
    set figures [dict create]
    foreach phase {p1 p2} {
        set path [folder array_b${biquad}_$phase]
        lassign [::breqo::model::array_deck $capacitors $phase] deck dropped
        write_file [file join $path run.sp] \
            "* Breqo capacitor array of biquad $biquad in $phase\n.include $header\n[join $deck \n]\n.end\n"
        set figures [dict merge $figures [::breqo::spice::run $path run.sp]]
    }
    dict set ratios $biquad [::breqo::model::ratios $figures]
}

# ------------------------------------------------------------------------------
# OTA gain over the swing
# ------------------------------------------------------------------------------

set path [folder gain]
compose benches/model/gain.sp [file join $path run.sp]
::breqo::spice::run $path run.sp
set sweep [::breqo::spice::readdata [file join $path gain.txt]]
set gains {}
foreach {output input} [dict get $sweep values] {
    lappend gains [::breqo::model::gain_fit $output $input]
}

# ------------------------------------------------------------------------------
# Settling error in each biquad
# ------------------------------------------------------------------------------

set path [folder settle]
compose benches/model/settle.sp [file join $path run.sp]
set settled [::breqo::spice::run $path run.sp]
set errors {}
foreach {node} {o1 w1 o2 w2} {
    set points [lmap when {start end held} {dict get $settled ${node}_$when}]
    lappend errors [::breqo::model::settle_error {*}$points]
}

# ------------------------------------------------------------------------------
# Transistor ring-down
# ------------------------------------------------------------------------------

set path [folder ringdown]
compose benches/ringdown.sp [file join $path run.sp]
::breqo::spice::run $path run.sp
set env(SIGNOFF_DIR) $path
set post [exec tclsh [file join $root benches post ringdown.tcl]]
set env(SIGNOFF_DIR) $work
set transistor [dict create]
foreach line [split $post \n] {
    if {[regexp {^(\w+)\s*=\s*(\S+)$} $line -> name value]} {
        dict set transistor $name $value
    }
}
foreach name {f0_b1_khz f0_b2_khz} {
    if {![dict exists $transistor $name] || ![string is double -strict [dict get $transistor $name]]} {
        puts stderr "model: the transistor ring-down gave no $name"
        exit 1
    }
}

# ------------------------------------------------------------------------------
# Model ring-down in Icarus
# ------------------------------------------------------------------------------

set path [folder model]
set parameters [dict create]
foreach biquad {1 2} {
    set caps [dict get $ratios $biquad]
    lassign [lrange $gains [expr {2*$biquad - 2}] [expr {2*$biquad - 1}]] first second
    set values [list \
        CAP_A [dict get $caps cap_a] CAP_B [dict get $caps cap_b] CAP_C [dict get $caps cap_c] \
        CAP_D [dict get $caps cap_d] CAP_E [dict get $caps cap_e] CAP_G [dict get $caps cap_g] \
        SUM1 [dict get $caps sum1] HOLD1 [dict get $caps hold1] \
        SUM2 [dict get $caps sum2] HOLD2 [dict get $caps hold2] \
        GAIN1 [dict get $first gain] CUBIC1 [dict get $first cubic] \
        SETTLE1 [lindex $errors [expr {2*$biquad - 2}]] \
        GAIN2 [dict get $second gain] CUBIC2 [dict get $second cubic] \
        SETTLE2 [lindex $errors [expr {2*$biquad - 1}]]]
    foreach {name value} $values {
        dict set parameters B${biquad}_$name [format %.10g $value]
    }
}
set overrides {}
set listing {}
dict for {name value} $parameters {
    lappend overrides -Pringdown_tb.$name=$value
    append listing [format "%-12s %s\n" $name $value]
}
write_file [file join $path parameters.txt] $listing

set binary [file join $path ringdown.vvp]
exec iverilog -g2012 -grelative-include -o $binary {*}$overrides \
    [file join $root model ringdown_tb.sv] [file join $root model biquad_model.sv]
set record [file join $path ringdown.txt]
exec vvp -n $binary +out=$record
set rows [split [string trim [read_file $record]] \n]
if {[llength $rows] != 27} {
    puts stderr "model: the model ring-down wrote [llength $rows] samples, not 27"
    exit 1
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

set differences {}
foreach biquad {1 2} {
    set samples [lmap row [lrange $rows 15 26] {lindex $row $biquad}]
    set fit [::breqo::fit::ringdown $samples $::breqo::target::fs]
    set model_khz [expr {[dict get $fit f0]/1e3}]
    set transistor_khz [dict get $transistor f0_b${biquad}_khz]
    set difference [expr {100.0*($model_khz - $transistor_khz)/$transistor_khz}]
    lappend differences $difference
    set caps [dict get $ratios $biquad]
    puts [format "model_f0_b%d_khz = %.5f" $biquad $model_khz]
    puts [format "model_q_b%d = %.5f" $biquad [dict get $fit q]]
    puts [format "transistor_f0_b%d_khz = %.5f" $biquad $transistor_khz]
    puts [format "transistor_q_b%d = %.5f" $biquad [dict get $transistor q_b$biquad]]
    puts [format "f0_diff_b%d_pct = %.5f" $biquad $difference]
    foreach key {cap_a cap_b cap_c cap_d cap_e cap_g sum1 hold1 sum2 hold2} {
        puts [format "b%d_%s_ff = %.4f" $biquad $key [dict get $caps $key]]
    }
    foreach ota {1 2} {
        set gain [lindex $gains [expr {2*$biquad + $ota - 3}]]
        puts [format "b%d_gain%d_db = %.3f" $biquad $ota [expr {20.0*log10([dict get $gain gain])}]]
        puts [format "b%d_cubic%d = %.5f" $biquad $ota [dict get $gain cubic]]
        puts [format "b%d_settle%d = %.3e" $biquad $ota [lindex $errors [expr {2*$biquad + $ota - 3}]]]
    }
}
puts [format "f0_diff_pct = %.5f" [::breqo::model::worst_difference $differences]]

#!/usr/bin/env tclsh
# ==============================================================================
# correct.tcl  --  simulation-in-the-loop capacitor correction
# ==============================================================================

# Usage, from the project root:
#   tclsh scripts/correct.tcl search b1|b2   search A, C and D of one biquad
#   tclsh scripts/correct.tcl gain           set both input capacitors, write design/caps.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require breqo
source [file join $root design targets.tcl]
source [file join $root scripts caps_array.tcl]

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

set pdk        [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set models     [file join $pdk ihp-sg13g2 libs.tech ngspice]
set period     $::breqo::target::period
set offset     $::breqo::target::sample_offset
set fs         $::breqo::target::fs

set tones      {375e3 390e3 400e3 425e3}
set reference  2
set tolerance  0.05
set amplitude  0.020
set first      12
set count      48
set stop       10u
set ringstop   16.6667u
set maxeval    200
set reltol     1e-3
set seed       {b1 11 b2 23}

set biquad     {b1 biquad1 b2 biquad2}
set bias       {b1 {VBP1 VBPC1 VBNC1 VBN1 VBP2 VBPC2 VBNC2 VBN2}
                b2 {VBP3 VBPC3 VBNC3 VBN3 VBP4 VBPC4 VBNC4 VBN4}}
set load       {b1 {XLD OUTP OUTN P1D P1DB P2D P2DB VCMI VDD VSS stageload}
                b2 {XLD OUTP OUTN P1D P1DB P2D P2DB VMID VDD VSS adcload}}

# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

proc header {} {
    global models
    set lines {}
    foreach {file section} {
        cornerMOSlv.lib mos_tt  cornerMOShv.lib mos_tt  cornerRES.lib res_typ
        cornerCAP.lib cap_typ   cornerHBT.lib hbt_typ   cornerDIO.lib dio_tt
    } {
        lappend lines ".lib [file join $models models $file] $section"
    }
    lappend lines ".temp 27" ".param vdd=1.2"
    return [join $lines \n]
}

proc spiceinit {folder} {
    global models
    set out [open [file join $folder .spiceinit] w]
    puts $out "set num_threads=1"
    puts $out "set ng_nomodcheck"
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        puts $out "osdi [file join $models osdi $model.osdi]"
    }
    close $out
}

proc cells {} {
    global root
    set lines {}
    foreach cell {ota bias tgate} {
        lappend lines ".include [file join $root build netlists $cell.spice]"
    }
    return [join $lines \n]
}

# deck folder name caps source: write one transient of biquad name
proc deck {folder name caps source frequency} {
    global root biquad bias load amplitude stop ringstop reltol
    set length [expr {$source eq "pulse" ? $ringstop : $stop}]
    file mkdir $folder
    spiceinit $folder
    write_array [file join $folder caps.spice] caps_$name $caps

    set template [read [set in [open [file join $root benches correct_tone.sp]]]]
    close $in
    set text [string map [list \
        @HEADER@ [header] @CELLS@ [cells] @ROOT@ $root \
        @BIQUAD@ [dict get $biquad $name] @CAPS@ [file join $folder caps.spice] \
        @AMP@ $amplitude @FREQ@ $frequency @STOP@ $length @RELTOL@ $reltol \
        @BIAS@ [dict get $bias $name] @LOAD@ [dict get $load $name]] $template]
    if {$source eq "pulse"} {
        # ring-down: a 7-period pulse in place of the tone, free decay from period 13
        set text [string map [list \
            "sin(0.6 {amp/2} {fin})"  "pulse(0.6 {0.6+amp/2} {4*period+60n} 1n 1n {7*period} 1)" \
            "sin(0.6 {-amp/2} {fin})" "pulse(0.6 {0.6-amp/2} {4*period+60n} 1n 1n {7*period} 1)"] $text]
    }
    set out [open [file join $folder deck.sp] w]
    puts -nonewline $out $text
    close $out
    return [list $folder deck.sp]
}

# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

# magnitudes name caps folder: |Vout/Vin| at every tone, one transient each
proc magnitudes {name caps folder} {
    global tones first count period offset fs amplitude
    set jobs {}
    foreach f $tones {
        lappend jobs [deck [file join $folder tone_[expr {round($f/1e3)}]k] $name $caps tone $f]
    }
    ::breqo::spice::runmany $jobs -parallel [llength $jobs]

    set guess [::breqo::fit::biquad_poles [::breqo::target::exact_caps] $fs]
    set result {}
    foreach f $tones job $jobs {
        set data [::breqo::spice::readdata [file join [lindex $job 0] tone.txt]]
        set samples [::breqo::spice::sample $data [expr {$first*$period + $offset}] $period $count 0]
        set fit [::breqo::fit::sine $samples $fs [list $f] \
            -poles [list [list [dict get $guess r] [dict get $guess theta]]] -fitpoles 1]
        lappend result [expr {[lindex [dict get $fit amplitude] 0]/$amplitude}]
    }
    return $result
}

# ringdown name caps folder: f0 and Q of biquad name from one free decay
proc ringdown {name caps folder} {
    global period offset fs
    set job [deck $folder $name $caps pulse 0]
    ::breqo::spice::run {*}$job
    set data [::breqo::spice::readdata [file join $folder tone.txt]]
    set samples [::breqo::spice::sample $data [expr {13*$period + $offset}] $period 87 0]
    return [::breqo::fit::ringdown $samples $fs]
}

# ------------------------------------------------------------------------------
# Search of one biquad
# ------------------------------------------------------------------------------

proc objective {name point} {
    global firstcut tones reference tolerance work logfile evaluation earlier
    lassign $point a c d
    incr evaluation

    # a point already simulated by an interrupted run of the same search
    if {[dict exists $earlier $point]} {
        lassign [dict get $earlier $point] value text
        puts $logfile "$text  (earlier run)"
        flush $logfile
        return $value
    }

    set caps [dict merge $firstcut [dict create A $a C $c D $d]]
    set folder [file join $work point_${a}_${c}_${d}]

    set measured [magnitudes $name $caps $folder]
    set ideal [lmap f $tones {::breqo::target::section_ideal $f}]
    set bounds [::breqo::objective::bounds $ideal $tolerance $reference \
                    [lindex $measured $reference]]
    set value [::breqo::objective::violation $measured \
                   [dict get $bounds lower] [dict get $bounds upper]]

    set db [lmap m $measured {format %.4f [expr {20.0*log10($m)}]}]
    puts $logfile [format "%3d  A %3d  C %3d  D %3d  objective %.6f  dB %s  wall %d s" \
        $evaluation $a $c $d $value $db [expr {[clock seconds] - $::started}]]
    flush $logfile
    return $value
}

# earlier_points file: objective values of a search log, by grid point
proc earlier_points {file} {
    set points [dict create]
    if {![file exists $file]} {
        return $points
    }
    set in [open $file]
    foreach line [split [read $in] \n] {
        if {[regexp {^\s*\d+\s+A\s+(\d+)\s+C\s+(\d+)\s+D\s+(\d+)\s+objective\s+(\S+)} \
                 $line -> a c d value]} {
            dict set points [list $a $c $d] [list $value [string trimright $line]]
        }
    }
    close $in
    return $points
}

proc search {name} {
    global root firstcut work logfile evaluation maxeval seed started tones reference earlier
    set firstcut [dict get [read_counts [file join $root design firstcut.tcl]] $name]
    set work [file join $root build correct $name]
    set records [file join $root runs correct $name]
    file mkdir $work $records

    # An interrupted search is resumed from its log: the same seed replays the
    # same points, and those already simulated are read back, not run again.
    set earlier [earlier_points [file join $records search.log]]
    set logfile [open [file join $records search.log] w]
    set evaluation 0
    set before 0
    dict for {point entry} $earlier {
        if {[regexp {wall (\d+) s} [lindex $entry 1] -> seconds] && $seconds > $before} {
            set before $seconds
        }
    }
    set started [expr {[clock seconds] - $before}]

    set start [lmap key {A C D} {dict get $firstcut $key}]
    set lower [lmap x $start {expr {ceil(0.85*$x)}}]
    set upper [lmap x $start {expr {floor(1.15*$x)}}]
    puts $logfile "# $name: search of A C D from $start within $lower .. $upper, tones $tones"
    flush $logfile

    set evaluator [::breqo::search::new [list objective $name] \
        -lower $lower -upper $upper -integer 1 -maxeval $maxeval]
    set outcome [::breqo::de::minimize $evaluator $start -seed [dict get $seed $name]]
    if {[dict get $outcome value] > 0 && ![::breqo::search::spent $evaluator]} {
        set outcome [::breqo::simplex::refine $evaluator [dict get $outcome point]]
    }
    set point [dict get $outcome point]
    set value [dict get $outcome value]
    set spent [::breqo::search::get $evaluator used]

    # chosen point: gain at 400 kHz, and f0 and Q from a ring-down
    lassign $point a c d
    set caps [dict merge $firstcut [dict create A $a C $c D $d]]
    set measured [magnitudes $name $caps [file join $work chosen]]
    set gain [expr {20.0*log10([lindex $measured $reference])}]
    set poles [ringdown $name $caps [file join $work chosen_ringdown]]
    set wall [expr {[clock seconds] - $started}]

    puts $logfile [format "# chosen A %d C %d D %d  objective %.6f  evaluations %d  stop %s" \
        $a $c $d $value $spent [dict get $outcome stop]]
    puts $logfile [format "# f0 %.4f kHz  Q %.4f  gain %.4f dB (input capacitor %d)  wall %d s" \
        [expr {[dict get $poles f0]/1e3}] [dict get $poles q] $gain [dict get $firstcut G] $wall]
    close $logfile

    set out [open [file join $records result.tcl] w]
    puts $out [list set result(caps) $caps]
    puts $out [list set result(gain_db) $gain]
    puts $out [list set result(f0) [dict get $poles f0]]
    puts $out [list set result(q) [dict get $poles q]]
    puts $out [list set result(objective) $value]
    puts $out [list set result(evaluations) $spent]
    puts $out [list set result(wall_s) $wall]
    close $out
}

# ------------------------------------------------------------------------------
# Input capacitors from the measured gain
# ------------------------------------------------------------------------------

proc gain400 {name caps folder} {
    global reference tones
    set saved $tones
    set tones [list [lindex $tones $reference]]
    set magnitude [lindex [magnitudes $name $caps $folder] 0]
    set tones $saved
    return [expr {20.0*log10($magnitude)}]
}

proc gain {} {
    global root
    set records [file join $root runs correct]
    foreach name {b1 b2} {
        unset -nocomplain result
        source [file join $records $name result.tcl]
        set caps($name) $result(caps)
        set measured($name) $result(gain_db)
    }
    set log [open [file join $records gain.log] w]

    # biquad 1 to its own 10 dB, confirmed by one transient
    set g1 [dict get $caps(b1) G]
    set g1 [expr {round($g1*pow(10.0, (10.0 - $measured(b1))/20.0))}]
    dict set caps(b1) G $g1
    set final(b1) [gain400 b1 $caps(b1) [file join $root build correct gain b1]]
    puts $log [format "b1: input capacitor %d, gain %.4f dB (search %.4f dB)" $g1 $final(b1) $measured(b1)]

    # biquad 2 against biquad 1's confirmed gain, so one rounding reaches the total
    set g2 [dict get $caps(b2) G]
    set g2 [expr {round($g2*pow(10.0, (20.0 - $final(b1) - $measured(b2))/20.0))}]
    dict set caps(b2) G $g2
    set final(b2) [gain400 b2 $caps(b2) [file join $root build correct gain b2]]
    puts $log [format "b2: input capacitor %d, gain %.4f dB (search %.4f dB)" $g2 $final(b2) $measured(b2)]
    puts $log [format "cascade: %.4f dB" [expr {$final(b1) + $final(b2)}]]
    close $log

    write_counts [file join $root design caps.tcl] \
        "Generated by scripts/correct.tcl (search at the typical corner, runs/correct)." \
        [dict create b1 $caps(b1) b2 $caps(b2)]
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

# probe name A C D: magnitudes at one point, for a look outside the search
proc probe {name a c d} {
    global root tones
    set firstcut [dict get [read_counts [file join $root design firstcut.tcl]] $name]
    set caps [dict merge $firstcut [dict create A $a C $c D $d]]
    set started [clock milliseconds]
    set measured [magnitudes $name $caps [file join $root build correct probe_${name}_${a}_${c}_${d}]]
    foreach f $tones m $measured {
        puts [format "%6.1f kHz  %8.4f dB" [expr {$f/1e3}] [expr {20.0*log10($m)}]]
    }
    puts [format "wall %.1f s" [expr {([clock milliseconds] - $started)/1000.0}]]
}

switch -- [lindex $argv 0] {
    search  { search [lindex $argv 1] }
    probe   { probe {*}[lrange $argv 1 end] }
    gain    { gain }
    default { puts stderr "usage: correct.tcl search b1|b2 | gain"; exit 2 }
}

#!/usr/bin/env tclsh
# ==============================================================================
# crossings.tcl  --  block benches at the corner crossings
# ==============================================================================

# Usage, from the project root: tclsh scripts/crossings.tcl ?NAME ...?
# A NAME is a bench or a crossing and narrows the runs to those named. With no
# bench named every bench runs, and with no crossing named the four crossings
# below run. The table in runs/crossings/summary.txt is rewritten from every
# run folder under build/crossings.

set root   [file dirname [file dirname [file normalize [info script]]]]
set pdk    [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set models [file join $pdk ihp-sg13g2 libs.tech ngspice]
set build  [file join $root build crossings]
set limit  1800
set jobs   2

# ------------------------------------------------------------------------------
# Corners and crossings
# ------------------------------------------------------------------------------

# The HBT and diode corners follow the MOS corner. No cell holds either
# device, so they change nothing.
set corners {
    slow_cold        {mos ss res wcs cap wcs hbt wcs dio ss temp -40 vdd 1.14}
    fast_hot_low     {mos ff res bcs cap bcs hbt bcs dio ff temp 85  vdd 1.14}
    fast_mos_slow_rc {mos ff res wcs cap wcs hbt bcs dio ff temp 85  vdd 1.26}
    slow_mos_fast_rc {mos ss res bcs cap bcs hbt wcs dio ss temp -40 vdd 1.14}
    tt               {mos tt res typ cap typ hbt typ dio tt temp 27  vdd 1.2}
    fast_hot         {mos ff res bcs cap bcs hbt bcs dio ff temp 85  vdd 1.26}
}
set default_corners {slow_cold fast_hot_low fast_mos_slow_rc slow_mos_fast_rc}

# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

# A bench run by a sign-off configuration takes that configuration's [spice]
# options, as signoff would add them.
set benches {
    ota_range {
        deck    benches/block/ota_range.sp
        figures {gain_mid_db gain_lo_db gain_hi_db outcm_v vcmo_v vcmi_v ota_ua}
    }
    loop {
        deck    benches/loop.sp
        config  signoff/ota.toml
        figures {pm_deg cm_pm_deg}
    }
    ota_ref {
        deck    benches/block/ota_ref.sp
        figures {vcmo_v vcmi_v bias_all_ua vcmo_corner_khz}
    }
    ota_startup {
        deck    benches/block/ota_startup.sp
        figures {outcm_err_mv_20us vcmo_err_mv_20us outcm_working_mv_from_vdd_half
                 vcmo_working_mv_from_vdd_half outcm_err_mv_reset_end}
    }
    clkgen {
        deck    benches/block/clkgen.sp
        figures {clkgen_gap_12_ns clkgen_gap_21_ns clkgen_lag_1_ns clkgen_lag_2_ns
                 clkgen_skew_max_ps clkgen_edge_max_ns clkgen_idd_avg_ua
                 p2d_fall_after_clk_ns p1_rise_after_clk_ns}
    }
    tgate_ron {
        deck    benches/block/tgate_ron.sp
        figures {ron_signal_max_kohm ron_signal_mid_kohm ron_ota_max_kohm}
    }
    ringdown_b1 {
        deck    benches/ringdown_b1.sp
        config  signoff/biquad1.toml
        post    {benches/post/ringdown.tcl 1}
        figures {f0_b1_khz q_b1 spread_b1}
    }
    ringdown_b1_extracted {
        deck      benches/ringdown_b1.sp
        extracted build/extracted/biquad1.spice
        config    signoff/biquad1.toml
        post      {benches/post/ringdown.tcl 1}
        figures   {f0_b1_khz q_b1 spread_b1}
    }
    ringdown_b2 {
        deck    benches/block/ringdown_b2.sp
        config  signoff/biquad1.toml
        post    {benches/post/ringdown.tcl 2}
        figures {f0_b2_khz q_b2 spread_b2}
    }
}

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc spice_options {config} {
    global root
    if {![regexp -line {^\s*options\s*=\s*"([^"]*)"} [slurp [file join $root $config]] -> options]} {
        error "no \[spice\] options in $config"
    }
    return $options
}

proc commit {} {
    global root
    return [exec git -C $root describe --always --dirty --abbrev=12]
}

# ------------------------------------------------------------------------------
# Run folder: .spiceinit, header and deck
# ------------------------------------------------------------------------------

proc prepare {bench corner} {
    global root models build benches corners

    set spec   [dict get $benches $bench]
    set c      [dict get $corners $corner]
    set folder [file join $build ${bench}_$corner]
    file delete -force $folder
    file mkdir $folder

    set init "set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        append init "osdi [file join $models osdi $model.osdi]\n"
    }
    spit [file join $folder .spiceinit] $init

    set lines [split [slurp [file join $root [dict get $spec deck]]] \n]
    set header [list [lindex $lines 0]]
    lappend header [format "* %s: %s MOS, %s V, %s C, res %s, cap %s, hbt %s" $corner \
        [dict get $c mos] [dict get $c vdd] [dict get $c temp] \
        [dict get $c res] [dict get $c cap] [dict get $c hbt]]
    foreach {file section} [list \
            cornerMOSlv.lib mos_[dict get $c mos] cornerMOShv.lib mos_[dict get $c mos] \
            cornerRES.lib   res_[dict get $c res] cornerCAP.lib   cap_[dict get $c cap] \
            cornerHBT.lib   hbt_[dict get $c hbt] cornerDIO.lib   dio_[dict get $c dio]] {
        lappend header ".lib [file join $models models $file] $section"
    }
    set options "seed=1"
    if {[dict exists $spec config]} {
        append options " " [spice_options [dict get $spec config]]
    }
    lappend header ".option $options"
    lappend header ".temp [dict get $c temp]" ".param vdd=[dict get $c vdd]"
    foreach netlist [lsort [glob -nocomplain [file join $root build netlists *.spice] \
            [file join $root build spice *.spice]]] {
        lappend header ".include $netlist"
    }

    # The extracted biquad 1 is flat, so its inner nets are named with
    # underscores where the schematic has levels.
    set extracted {}
    if {[dict exists $spec extracted]} {
        set extracted [file join $root [dict get $spec extracted]]
        if {![file exists $extracted]} {
            error "no extracted netlist $extracted (make crossings builds it)"
        }
        lappend header ".include $extracted"
    }

    # Project includes are relative to the root, which is not the run folder.
    set body {}
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\.include\s+(\S+)$} $line -> path] && [file pathtype $path] eq "relative"} {
            if {$extracted ne {} && [file tail $path] eq "biquad1.spice"} {
                continue
            }
            set line ".include [file join $root $path]"
        }
        if {$extracted ne {}} {
            regsub -all -nocase {\.(XCORE)\.(XOTA[0-9])\.(CMFB)} $line {.\1_\2_\3} line
        }
        lappend body $line
    }
    spit [file join $folder deck.sp] [join [concat $header $body] \n]\n
    return $folder
}

# ------------------------------------------------------------------------------
# Runs, at most $jobs at once
# ------------------------------------------------------------------------------

proc start {bench corner} {
    global running limit
    set folder [prepare $bench $corner]
    set command "cd '$folder' && timeout $limit ngspice -b deck.sp > run.log 2>&1; echo \$?"
    set channel [open |[list sh -c $command] r]
    dict set running $channel [list $bench $corner $folder [clock seconds] [commit]]
    fileevent $channel readable [list finish $channel]
    puts "crossings: $bench at $corner started in $folder"
}

proc finish {channel} {
    global running queue root benches done
    lassign [dict get $running $channel] bench corner folder started commit
    set status [string trim [read $channel]]
    close $channel
    dict unset running $channel
    set seconds [expr {[clock seconds] - $started}]

    set post {}
    set spec [dict get $benches $bench]
    if {[dict exists $spec post] && $status eq "0"} {
        set ::env(SIGNOFF_DIR) $folder
        set post [concat tclsh [dict get $spec post]]
        set failed [catch {exec {*}$post > [file join $folder post.log] 2>@1} message]
        if {$failed} {
            set status "post $message"
        }
    }
    spit [file join $folder record.txt] [join [list \
        "bench    [dict get $spec deck]" \
        "corner   $corner" \
        "commit   $commit" \
        "command  ngspice -b deck.sp[expr {$post eq {} ? {} : "; $post"}]" \
        "exit     $status" \
        "seconds  $seconds"] \n]\n
    puts "crossings: $bench at $corner ended (exit $status, $seconds s)"

    if {[llength $queue]} {
        start {*}[lindex $queue 0]
        set queue [lrange $queue 1 end]
    } elseif {![dict size $running]} {
        set done 1
    }
}

# ------------------------------------------------------------------------------
# Figures of one run folder
# ------------------------------------------------------------------------------

# Returns a dict of the figures a run printed, and "status" with the first
# reason that voids the run (empty when none).
proc figures {folder} {
    set found {}
    set status {}
    set record [file join $folder record.txt]
    if {![file exists $record]} {
        return [dict create status "no record, run did not end"]
    }
    regexp -line {^exit\s+(.*)$} [slurp $record] -> exit
    if {$exit eq "124"} {
        set status "time-out"
    } elseif {$exit ne "0"} {
        set status "exit $exit"
    }
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?|-?nan|-?inf}
    foreach log {run.log post.log} {
        set path [file join $folder $log]
        if {![file exists $path]} continue
        foreach line [split [slurp $path] \n] {
            if {[regexp -nocase {timestep too small|simulation\(s\) aborted|^\s*error} $line]} {
                if {$status eq {}} {
                    set status [string trim $line]
                }
            } elseif {[regexp -nocase "^\\s*(\[a-z_\]\[a-z0-9_\]*)\\s*=\\s*($number)" $line -> name value]} {
                dict set found [string tolower $name] $value
            }
        }
    }
    return [dict set found status $status]
}

# The clock edge at two periods, measured at its middle, is where the
# clkgen bench starts its measures.
proc derive {bench values} {
    if {$bench ne "clkgen"} {
        return $values
    }
    set edge [expr {2*166.667e-9 + 0.5e-9}]
    foreach {name source} {p2d_fall_after_clk_ns t_p2d_fall p1_rise_after_clk_ns t_p1_rise} {
        if {[dict exists $values $source] && [string is double -strict [dict get $values $source]]} {
            dict set values $name [format %.3f [expr {([dict get $values $source] - $edge)/1e-9}]]
        }
    }
    return $values
}

# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

proc summary {} {
    global root build benches corners default_corners

    set columns {}
    foreach corner [dict keys $corners] {
        if {$corner in $default_corners || [llength [glob -nocomplain -directory $build *_$corner]]} {
            lappend columns $corner
        }
    }

    set rule [string repeat = 78]
    set text "$rule\nsummary.txt  --  block benches at the corner crossings\n$rule\n\n"
    append text "Written by scripts/crossings.tcl (make crossings) from the run folders in\n"
    append text "build/crossings/<bench>_<corner>. Every deck runs the schematic netlists of\n"
    append text "build/netlists and build/spice, except ringdown_b1_extracted, which runs\n"
    append text "biquad 1 as extracted from its layout (build/extracted/biquad1.spice). A run\n"
    append text "that ended with an error or no figure is listed under its bench, and its\n"
    append text "figures read as missing.\n\n"

    append text [format "%-18s %s\n" corner "MOS   VDD (V)  T (C)  R    C"]
    foreach corner $columns {
        set c [dict get $corners $corner]
        append text [format "%-18s %-5s %-8s %-6s %-4s %s\n" $corner [dict get $c mos] \
            [dict get $c vdd] [dict get $c temp] [dict get $c res] [dict get $c cap]]
    }

    foreach bench [dict keys $benches] {
        set spec [dict get $benches $bench]
        append text "\n[string repeat - 78]\n$bench ([dict get $spec deck])\n[string repeat - 78]\n"
        set header [format "%-32s" figure]
        foreach corner $columns {
            append header [format " %-17s" $corner]
        }
        append text [string trimright $header] \n

        set results {}
        set runs {}
        foreach corner $columns {
            set folder [file join $build ${bench}_$corner]
            if {![file isdirectory $folder]} {
                dict set results $corner {}
                continue
            }
            set values [derive $bench [figures $folder]]
            dict set results $corner $values
            set commit -
            set seconds -
            if {[file exists [file join $folder record.txt]]} {
                set record [slurp [file join $folder record.txt]]
                regexp -line {^commit\s+(\S+)} $record -> commit
                regexp -line {^seconds\s+(\S+)} $record -> seconds
            }
            set status [dict get $values status]
            lappend runs [format "%-18s %-20s %-8s %s" $corner $commit $seconds \
                [expr {$status eq {} ? "ok" : $status}]]
        }

        foreach name [dict get $spec figures] {
            set row [format "%-32s" $name]
            foreach corner $columns {
                set values [dict get $results $corner]
                if {[dict exists $values $name] && [dict get $values status] eq {}} {
                    set value [dict get $values $name]
                    if {[string is double -strict $value] && ![string match -nocase *n* $value]} {
                        set value [format %.6g $value]
                    }
                } elseif {[dict size $values]} {
                    set value missing
                } else {
                    set value "not run"
                }
                append row [format " %-17s" $value]
            }
            append text [string trimright $row] \n
        }
        append text "\n[format "%-18s %-20s %-8s %s" run commit seconds status]\n"
        foreach run $runs {
            append text "$run\n"
        }
    }
    file mkdir [file join $root runs crossings]
    spit [file join $root runs crossings summary.txt] $text
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

set chosen_benches {}
set chosen_corners {}
foreach name $argv {
    if {[dict exists $benches $name]} {
        lappend chosen_benches $name
    } elseif {[dict exists $corners $name]} {
        lappend chosen_corners $name
    } elseif {$name ne "-summary"} {
        puts stderr "crossings: '$name' is neither a bench nor a corner"
        exit 2
    }
}
if {![llength $chosen_benches]} {
    set chosen_benches [dict keys $benches]
}
if {![llength $chosen_corners]} {
    set chosen_corners $default_corners
}

# -summary rewrites the table from the run folders and runs nothing.
set queue {}
if {"-summary" ni $argv} {
    foreach bench $chosen_benches {
        foreach corner $chosen_corners {
            lappend queue [list $bench $corner]
        }
    }
}

set running {}
set done [expr {![llength $queue]}]
file mkdir $build
while {[llength $queue] && [dict size $running] < $jobs} {
    start {*}[lindex $queue 0]
    set queue [lrange $queue 1 end]
}
if {!$done} {
    vwait done
}

summary
puts "crossings: runs/crossings/summary.txt"

# A run that voided or lost a figure fails the command.
set failed 0
foreach bench $chosen_benches {
    foreach corner $chosen_corners {
        set folder [file join $build ${bench}_$corner]
        if {![file isdirectory $folder]} continue
        set values [figures $folder]
        if {[dict get $values status] ne {}} {
            set failed 1
            continue
        }
        foreach name [dict get [dict get $benches $bench] figures] {
            if {![dict exists [derive $bench $values] $name]} {
                set failed 1
            }
        }
    }
}
exit $failed

# ==============================================================================
# flow.tcl  --  seq through the stock flow, slack and violations
# ==============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]

proc give_up {message} {
    puts stderr "flow: $message"
    exit 1
}

# figure text pattern: the last value that pattern captures in text, or give up
proc figure {text pattern what} {
    set values [regexp -all -inline -line -- $pattern $text]
    if {[llength $values] == 0} {
        give_up "no $what"
    }
    set value [lindex $values end]
    if {![string is double -strict $value]} {
        give_up "$what is not a number: $value"
    }
    return $value
}

proc slurp {file} {
    if {![file exists $file]} {
        give_up "missing $file"
    }
    set stream [open $file]
    set text [read $stream]
    close $stream
    return $text
}

if {![info exists ::env(SIGNOFF_DIR)]} {
    give_up "SIGNOFF_DIR is not set"
}
set work    [file join $::env(SIGNOFF_DIR) orfs]
set results [file join $work results ihp-sg13g2 seq base]
set logs    [file join $work logs ihp-sg13g2 seq base]
set reports [file join $work reports ihp-sg13g2 seq base]

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

if {[catch {exec tclsh [file join $root flow run.tcl] $work >& $::env(SIGNOFF_DIR)/run.log}]} {
    give_up "the flow stopped, see $::env(SIGNOFF_DIR)/run.log"
}
foreach file {6_final.odb 6_final.spef} {
    if {![file exists [file join $results $file]]} {
        give_up "the flow left no $file"
    }
}

# ------------------------------------------------------------------------------
# Slack, each corner's Liberty alone
# ------------------------------------------------------------------------------

set corners [slurp [file join $work corners.txt]]
set ::env(FLOW_RESULTS) $results
set ::env(FLOW_SDC)     [file join $root flow seq.sdc]
foreach corner {slow fast} {
    set key [string toupper $corner]_LIB_FILES
    if {![regexp -line "^$key: (.+)\$" $corners -> libraries] || [llength $libraries] != 1} {
        give_up "no single $corner Liberty file in corners.txt"
    }
    set ::env(FLOW_LIBERTY) [lindex $libraries 0]
    set log [file join $::env(SIGNOFF_DIR) sta_$corner.log]
    if {[catch {exec openroad -no_init -threads 1 -exit [file join $root flow sta.tcl] >& $log}]} {
        give_up "timing at the $corner corner stopped, see $log"
    }
    set text  [slurp $log]
    set setup [figure $text {^setup_ns = (\S+)$} "$corner setup slack"]
    set hold  [figure $text {^hold_ns = (\S+)$} "$corner hold slack"]
    set slack($corner) [expr {min($setup, $hold)}]
}

# ------------------------------------------------------------------------------
# Violations
# ------------------------------------------------------------------------------

slurp [file join $reports 5_route_drc.rpt]
set drc [figure [slurp [file join $logs 5_2_route.log]] \
    {\[INFO DRT-0199\]\s+Number of violations = (\S+)\.$} "routing DRC count"]

set log [file join $::env(SIGNOFF_DIR) routed.log]
if {[catch {exec openroad -no_init -threads 1 -exit [file join $root flow routed.tcl] >& $log}]} {
    give_up "the check of the routed nets stopped, see $log"
}
set text     [slurp $log]
set antenna  [figure $text {^antenna_nets = (\S+)$} "antenna count"]
set unrouted [figure $text {^unrouted_nets = (\S+)$} "unrouted count"]
set routed   [figure $text {^routed_nets = (\S+)$} "routed count"]
if {$routed == 0} {
    give_up "no routed net found"
}

puts [format "slack_slow_ns = %.3f" $slack(slow)]
puts [format "slack_fast_ns = %.3f" $slack(fast)]
puts "routing_drc = $drc"
puts "antenna_nets = $antenna"
puts "unrouted_nets = $unrouted"
puts "violations = [expr {$drc + $antenna + $unrouted}]"

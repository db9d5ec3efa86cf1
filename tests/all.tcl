#!/usr/bin/env tclsh
# ==============================================================================
# all.tcl  --  runs every breqo library test
# ==============================================================================

set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
lappend auto_path [file join $root tcl]
package require breqo

namespace eval ::harness {
    variable passed 0
    variable failed 0
    variable missed 0
    variable unlisted 0
    variable misses [dict create]
    variable scratch
}

# ------------------------------------------------------------------------------
# Known misses
# ------------------------------------------------------------------------------

set missFile [file join $tests misses.txt]
if {[file exists $missFile]} {
    set channel [open $missFile r]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        regexp {^(\S+)\s*(.*)$} $line -> name reason
        dict set ::harness::misses $name $reason
    }
    close $channel
}

set ::harness::scratch [file join $root build tests]
file delete -force $::harness::scratch
file mkdir $::harness::scratch

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

# case name body: run one test case
proc case {name body} {
    set status [catch {apply [list {} $body ::]} message]
    if {$status == 1} {
        ::harness::Record $name 0 $message
    } else {
        ::harness::Record $name 1 {}
    }
}

# Record name good message: count and print one outcome
proc ::harness::Record {name good message} {
    variable passed
    variable failed
    variable missed
    variable unlisted
    variable misses
    set listed [dict exists $misses $name]
    if {$good} {
        incr passed
        if {$listed} {
            puts "ok    $name (listed as a miss, now passes)"
        } else {
            puts "ok    $name"
        }
        return
    }
    incr failed
    set message [string map {\n " | "} $message]
    if {$listed} {
        incr missed
        puts "miss  $name: $message (known: [dict get $misses $name])"
    } else {
        incr unlisted
        puts "FAIL  $name: $message"
    }
}

# check condition message: fail unless the expression holds in the caller
proc check {condition message} {
    if {![uplevel 1 [list expr $condition]]} {
        error "check failed: $message"
    }
}

# near actual expected tolerance what: absolute closeness
proc near {actual expected tolerance what} {
    if {![string is double -strict $actual] || abs($actual - $expected) > $tolerance} {
        error "$what is $actual, expected $expected within $tolerance"
    }
}

# within actual expected relative what: relative closeness
proc within {actual expected relative what} {
    if {![string is double -strict $actual] || abs($actual - $expected) > $relative * abs($expected)} {
        error "$what is $actual, expected $expected within [expr {$relative * 100.0}] %"
    }
}

# fails script pattern: the script must raise an error matching the glob pattern
proc fails {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        error "no error from: [string trim $script]"
    }
    if {![string match -nocase $pattern $message]} {
        error "error '$message' does not match '$pattern'"
    }
    return $message
}

# case_file name: path of a stored test input
proc case_file {name} {
    file join $::tests cases $name
}

# scratch name: a fresh folder for one case
proc scratch {name} {
    set folder [file join $::harness::scratch $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

foreach file [lsort [glob -directory $tests *.test]] {
    puts "# [file tail $file]"
    source $file
}

if {$::harness::missed > 0} {
    puts "$::harness::missed of the failures are listed in misses.txt"
}
puts "$::harness::passed passed, $::harness::failed failed"
exit [expr {$::harness::unlisted > 0 ? 1 : 0}]

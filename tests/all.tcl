#!/usr/bin/env tclsh
# ==============================================================================
# all.tcl  --  runs every breqo test file through tcltest
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]

# ------------------------------------------------------------------------------
# Known misses
# ------------------------------------------------------------------------------

set misses [dict create]
set missFile [file join $tests misses.txt]
if {[file exists $missFile]} {
    set channel [open $missFile r]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        regexp {^(\S+)\s*(.*)$} $line -> name reason
        dict set misses $name $reason
    }
    close $channel
}

# ------------------------------------------------------------------------------
# Output copied to stdout and kept for the summary
# ------------------------------------------------------------------------------

namespace eval ::tee {
    variable text ""

    proc initialize {channel mode} {
        return {initialize finalize watch write}
    }

    proc finalize {channel} {}

    proc watch {channel events} {}

    proc write {channel data} {
        variable text
        set chunk [encoding convertfrom utf-8 $data]
        append text $chunk
        puts -nonewline stdout $chunk
        flush stdout
        return [string length $data]
    }

    namespace export *
    namespace ensemble create
}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

set scratchRoot [file join $root build tests]
file delete -force $scratchRoot
file mkdir $scratchRoot

configure -testdir $tests -tmpdir [file join $scratchRoot tcltest] -verbose {body error} {*}$argv

# Passed names are needed to report a listed miss that now passes.
configure -verbose [lsort -unique [concat [configure -verbose] pass]]

# outputChannel opens any name other than stdout or stderr as a file, so
# the tee channel is set through tcltest's own variable.
set output [chan create write ::tee]
chan configure $output -encoding utf-8 -buffering none
set ::tcltest::outputChannel $output
runAllTests
set ::tcltest::outputChannel stdout
close $output

# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

set passedNames {}
set failedNames {}
set fileErrors 0
set total ""
foreach line [split $::tee::text \n] {
    if {[regexp {^\+\+\+\+ (\S+) PASSED} $line -> name]} {
        lappend passedNames $name
    } elseif {[regexp {^==== (\S+) FAILED$} $line -> name]} {
        lappend failedNames $name
    } elseif {[string match "Test file error:*" $line]} {
        incr fileErrors
    } else {
        regexp {^all\.tcl:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+\d+\s+Failed\s+(\d+)} $line \
            -> total counted(passed) counted(failed)
    }
}

set passed [llength $passedNames]
set failed [llength $failedNames]
set problems {}
if {$total eq ""} {
    lappend problems "tcltest printed no total"
} elseif {$passed != $counted(passed) || $failed != $counted(failed)} {
    # A file that never reaches cleanupTests prints no count of its own.
    lappend problems "the file counts give $counted(passed) passed and $counted(failed) failed\
        (a test file without cleanupTests?)"
}
if {$fileErrors > 0} {
    lappend problems "test files exiting with errors: $fileErrors"
}
if {$passed + $failed == 0} {
    lappend problems "no test ran"
}

puts ""
set unlisted 0
set known 0
foreach name $failedNames {
    if {[dict exists $misses $name]} {
        incr known
        puts "known miss: $name ([dict get $misses $name])"
    } else {
        incr unlisted
    }
}
foreach name $passedNames {
    if {[dict exists $misses $name]} {
        puts "listed in misses.txt, now passes: $name"
    }
}
if {$known > 0} {
    puts "$known of the failures are listed in misses.txt"
}
foreach problem $problems {
    puts "error: $problem"
}
puts "$passed passed, $failed failed"
exit [expr {$unlisted > 0 || [llength $problems] > 0 ? 1 : 0}]

# ==============================================================================
# support.tcl  --  shared procs of the breqo tests
# ==============================================================================

set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
lappend auto_path [file join $root tcl]
package require breqo

set scratchRoot [file join $root build tests]
file mkdir $scratchRoot

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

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

# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

# case_file name: path of a stored test input
proc case_file {name} {
    file join $::tests cases $name
}

# scratch name: a fresh folder for one test
proc scratch {name} {
    set folder [file join $::scratchRoot $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# read_lines file: the lines of a text file
proc read_lines {file} {
    set channel [open $file r]
    set lines [split [read $channel] \n]
    close $channel
    return $lines
}

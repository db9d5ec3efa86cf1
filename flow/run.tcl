#!/usr/bin/env tclsh
# ==============================================================================
# run.tcl  --  seq through the stock OpenROAD flow
# ==============================================================================

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh flow/run.tcl WORK_FOLDER"
    exit 2
}
set root [file normalize [file join [file dirname [info script]] ..]]
set work [file normalize [lindex $argv 0]]
file mkdir $work

# A calling make's job server is kept away from the flow, which runs its own two threads.
foreach name {MAKEFLAGS MFLAGS MAKELEVEL} {
    unset -nocomplain ::env($name)
}

# Every result, log and report goes under the work folder, never into the flow's own tree.
set make [list make -C $::env(FLOW_HOME) \
    DESIGN_CONFIG=$root/flow/config.mk \
    BREQO_ROOT=$root \
    WORK_HOME=$work \
    NUM_CORES=2]

if {[catch {exec {*}$make finish >& $work/flow.log}]} {
    puts stderr "flow failed, see $work/flow.log"
    exit 1
}

# corner libraries, for timing each corner alone
if {[catch {exec {*}$make -s print-SLOW_LIB_FILES print-FAST_LIB_FILES > $work/corners.txt}]} {
    puts stderr "flow gave no corner libraries"
    exit 1
}

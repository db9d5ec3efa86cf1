# ==============================================================================
# breqo.tcl  --  capacitor correction and measurement library
# ==============================================================================

package require Tcl 8.6

namespace eval ::breqo {
    variable home [file dirname [file normalize [info script]]]
}

foreach topic {random linear spice fit objective search de simplex coupling merge model} {
    source [file join $::breqo::home $topic.tcl]
}
unset topic

package provide breqo 0.1

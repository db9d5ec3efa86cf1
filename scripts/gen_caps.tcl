#!/usr/bin/env tclsh
# ==============================================================================
# gen_caps.tcl  --  types out the unit-capacitor arrays of both biquads
# ==============================================================================

# Usage: tclsh scripts/gen_caps.tcl design/caps.tcl build/spice

source [file join [file dirname [info script]] caps_array.tcl]

lassign $argv counts outdir
dict for {name caps} [read_counts $counts] {
    write_array [file join $outdir caps_$name.spice] caps_$name $caps
}

#!/usr/bin/env tclsh
# ==============================================================================
# block.tcl  --  runs one block bench at one corner
# ==============================================================================

# Usage, from the project root: tclsh scripts/block.tcl benches/block/ota_dc.sp tt
# The deck is run in build/block/NAME_CORNER/ with the corner's models, every
# leaf-cell netlist and $ROOT set to the project root.

set root [file dirname [file dirname [file normalize [info script]]]]
lassign $argv deck corner
set pdk    [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set models [file join $pdk ihp-sg13g2 libs.tech ngspice]

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

set corners {
    tt        {mos tt res typ cap typ hbt typ dio tt temp 27  vdd 1.2}
    slow_cold {mos ss res wcs cap wcs hbt wcs dio ss temp -40 vdd 1.14}
    fast_hot  {mos ff res bcs cap bcs hbt bcs dio ff temp 85  vdd 1.26}
}
if {![dict exists $corners $corner]} {
    puts stderr "block: unknown corner '$corner' (tt, slow_cold, fast_hot)"
    exit 2
}
set c [dict get $corners $corner]

# ------------------------------------------------------------------------------
# Run folder and deck
# ------------------------------------------------------------------------------

set folder [file join $root build block [file rootname [file tail $deck]]_$corner]
file mkdir $folder
set out [open [file join $folder .spiceinit] w]
puts $out "set num_threads=1\nset ng_nomodcheck\nset norefvalue"
foreach model {psp103 psp103_nqs r3_cmc mosvar} {
    puts $out "osdi [file join $models osdi $model.osdi]"
}
close $out

set in [open $deck]
set lines [split [read $in] \n]
close $in

set header [list [lindex $lines 0]]
foreach {file section} [list cornerMOSlv.lib mos_[dict get $c mos] cornerMOShv.lib mos_[dict get $c mos] \
        cornerRES.lib res_[dict get $c res] cornerCAP.lib cap_[dict get $c cap] \
        cornerHBT.lib hbt_[dict get $c hbt] cornerDIO.lib dio_[dict get $c dio]] {
    lappend header ".lib [file join $models models $file] $section"
}
lappend header ".temp [dict get $c temp]" ".param vdd=[dict get $c vdd]"
foreach netlist [lsort [glob -nocomplain [file join $root build netlists *.spice] [file join $root build spice *.spice]]] {
    lappend header ".include $netlist"
}

# Project files included through $ROOT are copied in with $ROOT filled in.
# Compiled logic models are linked into the folder, because ngspice lowercases
# the path that d_cosim is given.
foreach model [glob -nocomplain [file join $root build rtl *.vvp]] {
    file delete [file join $folder [file tail $model]]
    file link -symbolic [file join $folder [file tail $model]] $model
}
set body {}
foreach line [lrange $lines 1 end] {
    if {[regexp {^\.include\s+\$ROOT/(\S+)} $line -> relative]} {
        set in [open [file join $root $relative]]
        set text [string map [list {$ROOT/build/rtl/} {} {$ROOT} $root] [read $in]]
        close $in
        set copy [file join $folder [file tail $relative]]
        set out [open $copy w]
        puts -nonewline $out $text
        close $out
        set line ".include [file tail $relative]"
    }
    lappend body $line
}

set out [open [file join $folder deck.sp] w]
puts $out [string map [list {$ROOT} $root] [join [concat $header $body] \n]]
close $out

set status [catch {exec sh -c "cd '$folder' && ngspice -b deck.sp > run.log 2>&1"} message]
puts "block: [file join $folder run.log] (exit [expr {$status ? "non-zero" : 0}])"
exit $status

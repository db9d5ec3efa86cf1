#!/usr/bin/env tclsh
# ==============================================================================
# schematic_png.tcl  --  picture of a drawn xschem cell
# ==============================================================================

# Usage, from the project root: tclsh scripts/schematic_png.tcl cells/ota.sch doc/schematic_ota.png
# xschem exports SVG without an X server, and ImageMagick rasterises it.
# ImageMagick's own SVG reader gives up on a few hundred elements ("vector
# graphics nested too deeply"), so the body is rendered in slices of 80
# elements onto one canvas.

lassign $argv schematic png
set root [file dirname [file dirname [file normalize [info script]]]]
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set rcfile [file join $pdk ihp-sg13g2 libs.tech xschem xschemrc]
set scale 4
set slice 80

foreach tool {xschem convert} {
    if {[auto_execok $tool] eq ""} {
        puts stderr "schematic_png: $tool is not on PATH"
        exit 1
    }
}

set folder [file join $root build png [file rootname [file tail $schematic]]]
file delete -force $folder
file mkdir $folder
set svg [file join $folder sheet.svg]

# ------------------------------------------------------------------------------
# SVG from xschem
# ------------------------------------------------------------------------------

exec xschem --rcfile $rcfile -q -x \
    --tcl "set dark_colorscheme 0; append XSCHEM_LIBRARY_PATH :[file join $root cells]" \
    --command "xschem zoom_full; xschem print svg $svg" \
    [file normalize $schematic] >& [file join $folder xschem.log]
if {![file exists $svg]} {
    puts stderr "schematic_png: xschem wrote no SVG for $schematic"
    exit 1
}

set channel [open $svg r]
set lines [split [read $channel] \n]
close $channel

set start [lsearch -glob $lines {<rect*}]
if {$start < 0 || ![regexp {width="(\d+)" height="(\d+)"} [lindex $lines 0] -> width height]} {
    puts stderr "schematic_png: no canvas in $svg"
    exit 1
}
set head [lrange $lines 0 $start-1]
set body [lsearch -all -inline -not -regexp [lrange $lines $start+1 end] {^\s*$|^</svg>}]

# wider canvas and strokes that stay visible after the scaling
set canvas "width=\"[expr {$width * $scale}]\" height=\"[expr {$height * $scale}]\" viewBox=\"0 0 $width $height\""
lset head 0 [regsub {width="\d+" height="\d+"} [lindex $head 0] $canvas]
set head [lmap line $head {regsub {stroke-width: [0-9.]+;} $line "stroke-width: 0.8;"}]

# ------------------------------------------------------------------------------
# Slices onto one canvas
# ------------------------------------------------------------------------------

set layers {}
for {set first 0} {$first < [llength $body]} {incr first $slice} {
    set part [file join $folder part$first]
    set channel [open $part.svg w]
    puts $channel [join [concat $head [lrange $body $first [expr {$first + $slice - 1}]] [list </svg>]] \n]
    close $channel
    exec convert -background none $part.svg $part.png 2>@1
    lappend layers $part.png -composite
}

file mkdir [file dirname $png]
exec convert -size [expr {$width * $scale}]x[expr {$height * $scale}] xc:white {*}$layers \
    -trim +repage -bordercolor white -border 20 -resize 3600x1200> -depth 8 -colors 16 $png
puts "schematic_png: $png"

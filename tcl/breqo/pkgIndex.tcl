# ==============================================================================
# pkgIndex.tcl  --  package index for breqo
# ==============================================================================

package ifneeded breqo 0.1 [list source [file join $dir breqo.tcl]]

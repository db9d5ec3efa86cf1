# ==============================================================================
# scipy.test  --  differential evolution against scipy
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] support.tcl]

test de_matches_scipy {differential evolution against scipy} -body {
    set script [file join $::tests scipy_de.py]
    if {[catch {exec python3 $script 2>@1} output]} {
        error "scipy_de.py failed:\n$output"
    }
    check {[string match "*0 runs missed the known minimum*" $output]} "unexpected output:\n$output"
} -result {}

cleanupTests

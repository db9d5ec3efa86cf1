# ==============================================================================
# scipy.test  --  differential evolution against scipy
# ==============================================================================

case de_matches_scipy {
    set script [file join $::tests scipy_de.py]
    if {[catch {exec python3 $script 2>@1} output]} {
        error "scipy_de.py failed:\n$output"
    }
    check {[string match "*0 runs missed the known minimum*" $output]} "unexpected output:\n$output"
}

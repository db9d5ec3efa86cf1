# ==============================================================================
# random.tcl  --  seeded SplitMix64 generator
# ==============================================================================

# SplitMix64 is used instead of rand() so that a seed gives the same stream on
# every machine and in every interpreter, whatever else calls rand().

namespace eval ::breqo::random {
    variable state
    variable count 0
    variable mask  0xFFFFFFFFFFFFFFFF
}

# new seed: create a generator and return its handle
proc ::breqo::random::new {seed} {
    variable state
    variable count
    variable mask
    if {![string is entier -strict $seed]} {
        error "random seed '$seed' is not an integer"
    }
    set handle rng[incr count]
    set state($handle) [expr {$seed & $mask}]
    return $handle
}

# next handle: next raw 64-bit output
proc ::breqo::random::next {handle} {
    variable state
    variable mask
    set z [expr {($state($handle) + 0x9E3779B97F4A7C15) & $mask}]
    set state($handle) $z
    set z [expr {(($z ^ ($z >> 30)) * 0xBF58476D1CE4E5B9) & $mask}]
    set z [expr {(($z ^ ($z >> 27)) * 0x94D049BB133111EB) & $mask}]
    return [expr {$z ^ ($z >> 31)}]
}

# uniform handle ?low high?: uniform double in [low, high)
proc ::breqo::random::uniform {handle {low 0.0} {high 1.0}} {
    set unit [expr {([next $handle] >> 11) * 1.1102230246251565e-16}]
    return [expr {$low + ($high - $low) * $unit}]
}

# integer handle count: uniform integer in 0 .. count-1
proc ::breqo::random::integer {handle count} {
    return [expr {int([uniform $handle] * $count)}]
}

# normal handle: standard normal draw (Box-Muller)
proc ::breqo::random::normal {handle} {
    set u [expr {1.0 - [uniform $handle]}]
    set v [uniform $handle]
    return [expr {sqrt(-2.0 * log($u)) * cos(6.283185307179586 * $v)}]
}

# free handle: forget a generator
proc ::breqo::random::free {handle} {
    variable state
    unset -nocomplain state($handle)
}

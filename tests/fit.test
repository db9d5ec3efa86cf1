# ==============================================================================
# fit.test  --  tone, pole and ring-down fits on known signals
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] support.tcl]

set pi 3.141592653589793
set fs 6e6

# Pole pair of one biquad at 400 kHz and Q 6.436, mapped by s = fs ln z
set w0 [expr {2.0 * $pi * 400e3 / $fs}]
set poleR [expr {exp(-$w0 / (2.0 * 6.436))}]
set poleTheta [expr {$w0 * sqrt(1.0 - 1.0 / (4.0 * 6.436 * 6.436))}]

# tone count amplitude phase ?offset?: samples of a cosine at 400 kHz
proc tone {count amplitude phase {offset 0.0}} {
    set w [expr {2.0 * $::pi * 400e3 / $::fs}]
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        lappend samples [expr {$offset + $amplitude * cos($w * $n + $phase)}]
    }
    return $samples
}

# ------------------------------------------------------------------------------
# Tones
# ------------------------------------------------------------------------------

test fit_tone_amplitude_phase {amplitude, phase and offset of one tone} -body {
    set fit [::breqo::fit::sine [tone 240 0.3 0.7 0.05] $::fs {400e3}]
    near [lindex [dict get $fit amplitude] 0] 0.3 1e-9 "amplitude"
    near [lindex [dict get $fit phase] 0] 0.7 1e-9 "phase"
    near [dict get $fit offset] 0.05 1e-9 "offset"
} -result {}

test fit_tone_sine_not_cosine {phase of a sine} -body {
    set fit [::breqo::fit::sine [tone 240 0.3 [expr {-$::pi / 2.0}]] $::fs {400e3}]
    near [lindex [dict get $fit phase] 0] [expr {-$::pi / 2.0}] 1e-9 "phase of a sine"
} -result {}

test fit_two_tones {two tones fitted together} -body {
    set w1 [expr {2.0 * $::pi * 375e3 / $::fs}]
    set w2 [expr {2.0 * $::pi * 425e3 / $::fs}]
    set samples {}
    for {set n 0} {$n < 240} {incr n} {
        lappend samples [expr {0.2 * cos($w1 * $n - 1.2) + 0.05 * cos($w2 * $n + 2.5)}]
    }
    set fit [::breqo::fit::sine $samples $::fs {375e3 425e3}]
    near [lindex [dict get $fit amplitude] 0] 0.2 1e-9 "375 kHz amplitude"
    near [lindex [dict get $fit amplitude] 1] 0.05 1e-9 "425 kHz amplitude"
    near [lindex [dict get $fit phase] 0] -1.2 1e-9 "375 kHz phase"
    near [lindex [dict get $fit phase] 1] 2.5 1e-9 "425 kHz phase"
} -result {}

test fit_tone_sampled_at_adc_instant {tone sampled from a wrdata record at the ADC instant} -body {
    set folder [scratch sampled]
    set file [file join $folder tone.data]
    set period [expr {1.0 / $::fs}]
    set channel [open $file w]
    for {set k 0} {$k <= 30000} {incr k} {
        set t [expr {$k * 2e-9}]
        set v [expr {0.6 + 0.3 * cos(2.0 * $::pi * 400e3 * $t + 0.7)}]
        puts $channel [format "%.15e %.15e %.15e %.15e" $t $v $t [expr {1.2 - $v}]]
    }
    ::close $channel

    # ADC instant at the end of the output phase, 160 ns into each period
    set t0 [expr {10 * $period + 160e-9}]
    set data [::breqo::spice::readdata $file]
    set samples [::breqo::spice::sample $data $t0 $period 240]
    set fit [::breqo::fit::sine $samples $::fs {400e3}]
    set expected [expr {atan2(sin(0.7 + 2.0 * $::pi * 400e3 * $t0), cos(0.7 + 2.0 * $::pi * 400e3 * $t0))}]
    near [lindex [dict get $fit amplitude] 0] 0.3 1e-4 "sampled amplitude"
    near [lindex [dict get $fit phase] 0] $expected 1e-4 "sampled phase"
    near [dict get $fit offset] 0.6 1e-5 "sampled offset"

    set other [::breqo::spice::sample $data $t0 $period 240 1]
    set fit [::breqo::fit::sine $other $::fs {400e3}]
    near [lindex [dict get $fit phase] 0] [expr {$expected > 0 ? $expected - $::pi : $expected + $::pi}] 1e-4 "inverted phase"
} -result {}

# ------------------------------------------------------------------------------
# Tones under the filter's own transient
# ------------------------------------------------------------------------------

test fit_tone_under_pole_pair {tone under the decay of one pole pair} -body {
    set samples [tone 120 0.3 0.7 0.02]
    set n -1
    set samples [lmap y $samples {
        incr n
        expr {$y + pow($::poleR, $n) * (0.4 * cos($::poleTheta * $n) - 0.25 * sin($::poleTheta * $n))}
    }]
    set guess [list [list [expr {$::poleR * 0.99}] [expr {$::poleTheta * 1.03}]]]
    set fit [::breqo::fit::sine $samples $::fs {400e3} -poles $guess -fitpoles 1]
    near [lindex [dict get $fit amplitude] 0] 0.3 1e-8 "amplitude under the transient"
    near [lindex [dict get $fit phase] 0] 0.7 1e-8 "phase under the transient"
    lassign [lindex [dict get $fit poles] 0] r theta
    near $r $::poleR 1e-8 "pole radius"
    near $theta $::poleTheta 1e-8 "pole angle"

    # the same record without the pole term is visibly wrong
    set plain [::breqo::fit::sine $samples $::fs {400e3}]
    check {abs([lindex [dict get $plain amplitude] 0] - 0.3) > 1e-3} "a tone-only fit should miss the transient"
} -result {}

test fit_tone_under_repeated_pole_pair {tone under the decay of a repeated pole pair} -body {
    set samples [tone 120 0.3 0.7]
    set n -1
    set samples [lmap y $samples {
        incr n
        set envelope [expr {pow($::poleR, $n)}]
        expr {$y + $envelope * (0.3 * cos($::poleTheta * $n) + 0.1 * sin($::poleTheta * $n))
              + $n * $envelope * (0.02 * cos($::poleTheta * $n) - 0.015 * sin($::poleTheta * $n))}
    }]
    set guess [list [list [expr {$::poleR * 1.01}] [expr {$::poleTheta * 0.97}]]]
    set fit [::breqo::fit::sine $samples $::fs {400e3} -poles $guess -fitpoles 2]
    near [lindex [dict get $fit amplitude] 0] 0.3 1e-8 "amplitude under the repeated pair"
    near [lindex [dict get $fit phase] 0] 0.7 1e-8 "phase under the repeated pair"

    # a single pair cannot absorb the n r^n term
    set single [::breqo::fit::sine $samples $::fs {400e3} -poles $guess -fitpoles 1]
    check {[dict get $single residual] > 100 * [dict get $fit residual]} "a single pair should leave a residual"
} -result {}

test fit_fixed_poles {tone with the pole pair held fixed} -body {
    set samples [tone 120 0.3 0.7]
    set n -1
    set samples [lmap y $samples {
        incr n
        expr {$y + pow($::poleR, $n) * 0.4 * cos($::poleTheta * $n)}
    }]
    set fit [::breqo::fit::sine $samples $::fs {400e3} -poles [list [list $::poleR $::poleTheta]] -fitpoles 0]
    near [lindex [dict get $fit amplitude] 0] 0.3 1e-9 "amplitude with fixed poles"
} -result {}

# ------------------------------------------------------------------------------
# Floor
# ------------------------------------------------------------------------------

test fit_floor_known_residual {residual and floor of a noisy record} -body {
    set random [::breqo::random::new 7]
    set count 600
    set sigma 1e-3
    set w1 [expr {2.0 * $::pi * 400e3 / $::fs}]
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        lappend samples [expr {2e-3 * cos($w1 * $n + 0.3) + $sigma * [::breqo::random::normal $random]}]
    }
    ::breqo::random::free $random

    set fit [::breqo::fit::sine $samples $::fs {400e3 1e6}]
    set floor [expr {3.0 * $sigma * sqrt(2.0 / $count)}]
    within [dict get $fit residual] $sigma 0.1 "residual rms"
    within [dict get $fit floor] $floor 0.1 "floor"
    near [lindex [dict get $fit amplitude] 0] 2e-3 [dict get $fit floor] "small tone"
    check {[lindex [dict get $fit amplitude] 1] < [dict get $fit floor]} "an absent tone must lie below the floor"
} -result {}

# ------------------------------------------------------------------------------
# Ring-down
# ------------------------------------------------------------------------------

test fit_ringdown_f0_q {f0 and Q of a clean decay} -body {
    set samples {}
    for {set n 0} {$n < 150} {incr n} {
        lappend samples [expr {0.6 + 0.2 * pow($::poleR, $n) * cos($::poleTheta * $n + 0.3)}]
    }
    set fit [::breqo::fit::ringdown $samples $::fs]
    within [dict get $fit f0] 400e3 1e-4 "f0"
    within [dict get $fit q] 6.436 1e-4 "Q"
    near [dict get $fit offset] 0.6 1e-9 "offset"
} -result {}

test fit_ringdown_with_noise {f0 and Q of a decay with noise} -body {
    set random [::breqo::random::new 11]
    set samples {}
    for {set n 0} {$n < 150} {incr n} {
        lappend samples [expr {0.6 + 0.2 * pow($::poleR, $n) * cos($::poleTheta * $n + 0.3)
                               + 1e-6 * [::breqo::random::normal $random]}]
    }
    ::breqo::random::free $random
    set fit [::breqo::fit::ringdown $samples $::fs]
    within [dict get $fit f0] 400e3 1e-4 "f0 with noise"
    within [dict get $fit q] 6.436 1e-4 "Q with noise"
} -result {}

test fit_ringdown_other_pole {f0 and Q away from the start guess} -body {
    # 5 % high and Q 4, so a fit that returns its start guess is caught
    set w [expr {2.0 * $::pi * 420e3 / $::fs}]
    set r [expr {exp(-$w / 8.0)}]
    set theta [expr {$w * sqrt(1.0 - 1.0 / 64.0)}]
    set samples {}
    for {set n 0} {$n < 150} {incr n} {
        lappend samples [expr {-0.1 * pow($r, $n) * sin($theta * $n)}]
    }
    set fit [::breqo::fit::ringdown $samples $::fs]
    within [dict get $fit f0] 420e3 1e-4 "f0"
    within [dict get $fit q] 4.0 1e-4 "Q"
} -result {}

test fit_ringdown_growing {negative Q of a growing pair} -body {
    # an unstable pair at 400 kHz growing by 3 % a period, Q near -8
    set w [expr {2.0 * $::pi * 400e3 / $::fs}]
    set r 1.03
    set theta [expr {sqrt($w * $w - log($r) * log($r))}]
    set samples {}
    for {set n 0} {$n < 24} {incr n} {
        lappend samples [expr {0.6 + 0.01 * pow($r, $n) * cos($theta * $n + 0.3)}]
    }
    set fit [::breqo::fit::ringdown $samples $::fs]
    within [dict get $fit f0] 400e3 1e-6 "f0 of a growing pair"
    within [dict get $fit q] [expr {-$w / (2.0 * log($r))}] 1e-6 "negative Q"
    check {[dict get $fit q] < 0.0} "a growing pair has a negative Q"
} -result {}

# decay count extra: the 400 kHz pair plus a real mode (r = 0.9) of extra times its amplitude
proc decay {count extra} {
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        lappend samples [expr {0.6 + 0.2 * pow($::poleR, $n) * cos($::poleTheta * $n + 0.3)
                               + $extra * 0.2 * pow(0.9, $n)}]
    }
    return $samples
}

test fit_ringdown_second_mode {a second mode in the decay is refused} -body {
    # Left unguarded, a 60 % real mode moves f0 2.5 % up and Q 14 % down.
    fails {::breqo::fit::ringdown [decay 121 0.6] $::fs} "*not one damped pair*"
    fails {::breqo::fit::ringdown [decay 31 0.6] $::fs} "*not one damped pair*"
    fails {::breqo::fit::ringdown [decay 31 0.02] $::fs} "*not one damped pair*"
} -match glob -result "*not one damped pair*"

test fit_ringdown_bench_record {decay as long as the bench record} -body {
    # the ring-down bench's 24 samples of free decay
    set fit [::breqo::fit::ringdown [decay 24 0.0] $::fs]
    within [dict get $fit f0] 400e3 1e-6 "f0"
    within [dict get $fit q] 6.436 1e-6 "Q"
    if {[dict get $fit spread] > 1e-9} {
        error "spread [dict get $fit spread] of a clean record"
    }
} -result {}

# ------------------------------------------------------------------------------
# Ideal biquad and magnitudes
# ------------------------------------------------------------------------------

test fit_biquad_mag_known_value {section magnitude at known points} -body {
    # At fs/4, H = (j - 1) / (-j), so |H| = sqrt(2)
    set caps {A 1 B 1 C 1 D 1 E 0 G 1}
    near [::breqo::fit::biquad_mag $caps 1.5e6 $::fs] [expr {sqrt(2.0)}] 1e-12 "|H| at fs/4"
    set caps {A 1 B 1 C 1 D 1 E 0 G 3}
    near [::breqo::fit::biquad_mag $caps 1.5e6 $::fs] [expr {3.0 * sqrt(2.0)}] 1e-12 "|H| with G 3"
    near [::breqo::fit::biquad_mag $caps 0.0 $::fs] 0.0 1e-12 "|H| at DC"
} -result {}

test fit_biquad_poles_design {pole frequency and Q of capacitor ratios} -body {
    set D 128.0
    set E [expr {$D * (1.0 - $::poleR * $::poleR)}]
    set product [expr {$D * $D * (2.0 - 2.0 * $::poleR * cos($::poleTheta)) - $E * $D}]
    set A [expr {sqrt($product)}]
    set caps [list A $A B $D C $A D $D E $E G 25]
    set poles [::breqo::fit::biquad_poles $caps $::fs]
    within [dict get $poles f0] 400e3 1e-9 "design f0"
    within [dict get $poles q] 6.436 1e-9 "design Q"

    # whole unit counts must not fall into integer division
    set poles [::breqo::fit::biquad_poles {A 52 B 128 C 52 D 128 E 8 G 25} $::fs]
    within [dict get $poles q] 6.436 0.05 "Q of a whole-unit design"
} -result {}

test fit_magdb {magnitude in decibels} -body {
    near [::breqo::fit::magdb 10.0] 20.0 1e-12 "magdb 10"
    near [::breqo::fit::magdb [expr {sqrt(10.0)}]] 10.0 1e-12 "magdb sqrt 10"
    fails {::breqo::fit::magdb 0} "*not a positive number*"
    fails {::breqo::fit::magdb abc} "*not a positive number*"
} -match glob -result "*not a positive number*"

test fit_bad_inputs {fits refuse bad inputs} -body {
    fails {::breqo::fit::sine {0.1 0.2 oops 0.3 0.4 0.5 0.6 0.7} $::fs {400e3}} "*not a number*"
    fails {::breqo::fit::sine {0.1 0.2 0.3} $::fs {400e3}} "*cannot fit*"
    fails {::breqo::fit::sine [tone 60 0.1 0] $::fs {400e3} -fitpoles 1} "*start guess*"
    fails {::breqo::fit::sine [tone 60 0.1 0] $::fs {400e3 400e3}} "*linearly dependent*"
    fails {::breqo::fit::ringdown [lrepeat 50 0.6] $::fs} "*oscillation*"
    fails {::breqo::fit::biquad_mag {A 1 B 1 C 1 D 1} 1e5 $::fs} "*capacitor E is missing*"
} -match glob -result "*capacitor E is missing*"

cleanupTests

# ==============================================================================
# fit.tcl  --  tone, pole and ring-down fits on sampled output
# ==============================================================================

namespace eval ::breqo::fit {
    variable pi 3.141592653589793
}

# ------------------------------------------------------------------------------
# Tone fit with decaying pole terms
# ------------------------------------------------------------------------------

# sine samples fs freqs ?-poles {{r theta} ..}? ?-fitpoles 0|1|2?: tones, offset, poles, residual, floor
proc ::breqo::fit::sine {samples fs freqs args} {
    variable pi
    set options [dict create -poles {} -fitpoles 0]
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            error "fit sine: unknown option $key"
        }
        dict set options $key $value
    }
    set poles [dict get $options -poles]
    set mode [dict get $options -fitpoles]
    if {$mode ni {0 1 2}} {
        error "fit sine: -fitpoles must be 0, 1 or 2, not '$mode'"
    }
    if {$mode > 0 && [llength $poles] == 0} {
        error "fit sine: -fitpoles $mode needs a start guess in -poles"
    }
    foreach pole $poles {
        lassign $pole r theta
        if {[llength $pole] != 2 || ![string is double -strict $r] || ![string is double -strict $theta] || $r <= 0} {
            error "fit sine: pole '$pole' is not {r theta} with r > 0"
        }
    }
    foreach value $samples {
        if {![string is double -strict $value]} {
            error "fit sine: sample '$value' is not a number"
        }
    }

    # fixed columns
    set count [llength $samples]
    set fixed [list [lrepeat $count 1.0]]
    foreach f $freqs {
        set w [expr {2.0 * $pi * $f / $fs}]
        set n -1
        lappend fixed [lmap y $samples {expr {cos($w * [incr n])}}]
        set n -1
        lappend fixed [lmap y $samples {expr {sin($w * [incr n])}}]
    }
    set multiplicity [expr {$mode == 2 ? 2 : 1}]
    set linear [expr {[llength $fixed] + 2 * $multiplicity * [llength $poles]}]
    set free [expr {$mode > 0 ? 2 * [llength $poles] : 0}]
    if {$count <= $linear + $free} {
        error "fit sine: $count samples cannot fit [expr {$linear + $free}] unknowns"
    }

    # pole search
    set parameters {}
    foreach pole $poles {
        lassign $pole r theta
        lappend parameters [expr {log($r)}] $theta
    }
    if {$mode > 0} {
        lassign [::breqo::linear::qr $fixed] basis
        set rest [::breqo::linear::project $basis $samples]
        set parameters [Levenberg $parameters $basis $rest $count $multiplicity]
    }

    # final linear solve
    set columns [concat $fixed [PoleColumns $parameters $count $multiplicity]]
    lassign [::breqo::linear::lsq $columns $samples] coefficients residual
    set sse [::breqo::linear::dot $residual $residual]
    set sigma [expr {sqrt($sse / ($count - $linear - $free))}]

    set amplitude {}
    set phase {}
    set index 1
    foreach f $freqs {
        set a [lindex $coefficients $index]
        set b [lindex $coefficients [expr {$index + 1}]]
        lappend amplitude [expr {hypot($a, $b)}]
        lappend phase [expr {atan2(-$b, $a)}]
        incr index 2
    }
    set fitted {}
    foreach {logr theta} $parameters {
        lappend fitted [list [expr {exp($logr)}] $theta]
    }

    # The floor is three standard deviations of one tone's amplitude for a
    # white residual: each quadrature part has sigma*sqrt(2/N).
    return [dict create \
        amplitude $amplitude \
        phase     $phase \
        offset    [lindex $coefficients 0] \
        poles     $fitted \
        terms     [lrange $coefficients [llength $fixed] end] \
        residual  $sigma \
        floor     [expr {3.0 * $sigma * sqrt(2.0 / $count)}] \
        count     $count]
}

# PoleColumns parameters count multiplicity: r^n cos, r^n sin (and n r^n ..) columns
proc ::breqo::fit::PoleColumns {parameters count multiplicity} {
    set columns {}
    foreach {logr theta} $parameters {
        set cosine {}
        set sine {}
        for {set n 0} {$n < $count} {incr n} {
            set envelope [expr {exp($logr * $n)}]
            lappend cosine [expr {$envelope * cos($theta * $n)}]
            lappend sine [expr {$envelope * sin($theta * $n)}]
        }
        lappend columns $cosine $sine
        if {$multiplicity == 2} {
            set n -1
            lappend columns [lmap value $cosine {expr {[incr n] * $value}}]
            set n -1
            lappend columns [lmap value $sine {expr {[incr n] * $value}}]
        }
    }
    return $columns
}

# Residual parameters basis rest count multiplicity: residual after fixed and pole columns
proc ::breqo::fit::Residual {parameters basis rest count multiplicity} {
    set columns [lmap column [PoleColumns $parameters $count $multiplicity] {
        ::breqo::linear::project $basis $column
    }]
    if {[catch {::breqo::linear::lsq $columns $rest} result]} {
        return $rest
    }
    return [lindex $result 1]
}

# Levenberg parameters basis rest count multiplicity: variable-projection search of {ln r, theta} pairs
proc ::breqo::fit::Levenberg {parameters basis rest count multiplicity} {
    set size [llength $parameters]
    set residual [Residual $parameters $basis $rest $count $multiplicity]
    set sse [::breqo::linear::dot $residual $residual]
    set damping {}

    for {set iteration 0} {$iteration < 200 && $sse > 0.0} {incr iteration} {
        set jacobian {}
        for {set i 0} {$i < $size} {incr i} {
            set value [lindex $parameters $i]
            set step [expr {1e-6 * max(abs($value), 1e-3)}]
            set up $parameters
            lset up $i [expr {$value + $step}]
            set down $parameters
            lset down $i [expr {$value - $step}]
            set plus [Residual $up $basis $rest $count $multiplicity]
            set minus [Residual $down $basis $rest $count $multiplicity]
            lappend jacobian [lmap a $plus b $minus {expr {($a - $b) / (2.0 * $step)}}]
        }

        set normal {}
        set gradient {}
        for {set i 0} {$i < $size} {incr i} {
            set row {}
            for {set k 0} {$k < $size} {incr k} {
                lappend row [::breqo::linear::dot [lindex $jacobian $i] [lindex $jacobian $k]]
            }
            lappend normal $row
            lappend gradient [expr {-[::breqo::linear::dot [lindex $jacobian $i] $residual]}]
        }
        if {$damping eq ""} {
            set largest 0.0
            for {set i 0} {$i < $size} {incr i} {
                set largest [expr {max($largest, [lindex $normal $i $i])}]
            }
            if {$largest == 0.0} {
                break
            }
            set damping [expr {1e-3}]
        }

        set improved 0
        while {$damping < 1e12} {
            set system $normal
            for {set i 0} {$i < $size} {incr i} {
                set diagonal [lindex $normal $i $i]
                lset system $i $i [expr {$diagonal * (1.0 + $damping) + 1e-30}]
            }
            if {[catch {::breqo::linear::solve $system $gradient} delta]} {
                set damping [expr {$damping * 10.0}]
                continue
            }
            set trial [lmap p $parameters d $delta {expr {$p + $d}}]
            set trialResidual [Residual $trial $basis $rest $count $multiplicity]
            set trialSse [::breqo::linear::dot $trialResidual $trialResidual]
            if {$trialSse < $sse} {
                set improved 1
                break
            }
            set damping [expr {$damping * 10.0}]
        }
        if {!$improved} {
            break
        }

        set small 1
        foreach p $parameters d $delta {
            if {abs($d) > 1e-12 * max(abs($p), 1e-3)} {
                set small 0
            }
        }
        set change [expr {($sse - $trialSse) / $sse}]
        set parameters $trial
        set residual $trialResidual
        set sse $trialSse
        set damping [expr {max($damping / 10.0, 1e-9)}]
        if {$small || $change < 1e-14} {
            break
        }
    }
    return $parameters
}

# ------------------------------------------------------------------------------
# Ring-down fit
# ------------------------------------------------------------------------------

# ringdown samples fs ?limit?: fit c + r^n (p cos theta n + q sin theta n), returns
# r theta f0 q amplitude offset residual spread
proc ::breqo::fit::ringdown {samples fs {limit 2e-3}} {
    variable pi
    set count [llength $samples]
    if {$count < 12} {
        error "fit ringdown: $count samples are too few"
    }
    foreach value $samples {
        if {![string is double -strict $value]} {
            error "fit ringdown: sample '$value' is not a number"
        }
    }

    # Linear prediction on first differences removes the offset, and the
    # recurrence d[n+2] = a1 d[n+1] + a2 d[n] gives the pole pair.
    set difference {}
    foreach a [lrange $samples 0 end-1] b [lrange $samples 1 end] {
        lappend difference [expr {$b - $a}]
    }
    set target [lrange $difference 2 end]
    set columns [list [lrange $difference 1 end-1] [lrange $difference 0 end-2]]
    if {[catch {::breqo::linear::lsq $columns $target} result]} {
        error "fit ringdown: the record holds no oscillation ($result)"
    }
    lassign [lindex $result 0] a1 a2
    if {$a2 >= 0.0} {
        error "fit ringdown: no decaying pole pair found (a2 = $a2)"
    }
    set r [expr {sqrt(-$a2)}]
    set ratio [expr {$a1 / (2.0 * $r)}]
    if {abs($ratio) >= 1.0} {
        error "fit ringdown: the poles are real, not an oscillation"
    }
    set theta [expr {acos($ratio)}]

    set fit [sine $samples $fs {} -poles [list [list $r $theta]] -fitpoles 1]
    lassign [lindex [dict get $fit poles] 0] r theta
    # A growing oscillation is an unstable pair, so its Q comes out negative
    # and a Q row fails with a value.
    set logr [expr {log($r)}]
    if {$logr == 0.0} {
        error "fit ringdown: the oscillation neither decays nor grows"
    }
    set radius [expr {sqrt($logr * $logr + $theta * $theta)}]
    lassign [dict get $fit terms] p q
    set amplitude [expr {hypot($p, $q)}]

    # A second decaying mode (a slow common-mode or reference recovery leaking
    # into the difference) biases f0 and Q with no other sign, so the residual
    # relative to the amplitude must stay below the limit.
    set spread [expr {[dict get $fit residual] / $amplitude}]
    if {$spread > $limit} {
        error [format "fit ringdown: residual %.2e of the amplitude is above %.2e,\
            so the record is not one damped pair plus an offset" $spread $limit]
    }
    return [dict create \
        r         $r \
        theta     $theta \
        f0        [expr {$fs * $radius / (2.0 * $pi)}] \
        q         [expr {$radius / (-2.0 * $logr)}] \
        amplitude $amplitude \
        offset    [dict get $fit offset] \
        residual  [dict get $fit residual] \
        spread    $spread]
}

# ------------------------------------------------------------------------------
# Magnitudes and the ideal biquad
# ------------------------------------------------------------------------------

# magdb magnitude: 20 log10 of a linear magnitude
proc ::breqo::fit::magdb {magnitude} {
    if {![string is double -strict $magnitude] || $magnitude <= 0.0} {
        error "magdb: magnitude '$magnitude' is not a positive number"
    }
    return [expr {20.0 * log10($magnitude)}]
}

# CheckCaps caps: return A B C D E G from a capacitor dict
proc ::breqo::fit::CheckCaps {caps} {
    set values {}
    foreach name {A B C D E G} {
        if {![dict exists $caps $name]} {
            error "biquad: capacitor $name is missing from '$caps'"
        }
        set value [dict get $caps $name]
        if {![string is double -strict $value]} {
            error "biquad: capacitor $name is '$value', not a number"
        }
        lappend values [expr {double($value)}]
    }
    return $values
}

# biquad_mag caps f fs: |H| of the E-type biquad at f, caps a dict of A B C D E G
proc ::breqo::fit::biquad_mag {caps f fs} {
    variable pi
    lassign [CheckCaps $caps] A B C D E G
    set w [expr {2.0 * $pi * $f / $fs}]
    set zr [expr {cos($w)}]
    set zi [expr {sin($w)}]

    # H(z) = G B (z - 1) / (D B z^2 + (A C + E B - 2 D B) z + (D B - E B))
    set nr [expr {$G * $B * ($zr - 1.0)}]
    set ni [expr {$G * $B * $zi}]
    set middle [expr {$A * $C + $E * $B - 2.0 * $D * $B}]
    set last [expr {$D * $B - $E * $B}]
    set dr [expr {$D * $B * cos(2.0 * $w) + $middle * $zr + $last}]
    set di [expr {$D * $B * sin(2.0 * $w) + $middle * $zi}]
    return [expr {hypot($nr, $ni) / hypot($dr, $di)}]
}

# biquad_poles caps fs: pole r, theta, f0 and q of the ideal biquad
proc ::breqo::fit::biquad_poles {caps fs} {
    variable pi
    lassign [CheckCaps $caps] A B C D E G
    set sum [expr {-($A * $C + $E * $B - 2.0 * $D * $B) / ($D * $B)}]
    set product [expr {($D * $B - $E * $B) / ($D * $B)}]
    if {$product <= 0.0 || $sum * $sum >= 4.0 * $product} {
        error "biquad: capacitors '$caps' give no complex pole pair"
    }
    set r [expr {sqrt($product)}]
    set theta [expr {acos($sum / (2.0 * $r))}]
    set logr [expr {log($r)}]
    set radius [expr {sqrt($logr * $logr + $theta * $theta)}]
    return [dict create r $r theta $theta \
        f0 [expr {$fs * $radius / (2.0 * $pi)}] \
        q  [expr {$logr < 0.0 ? $radius / (-2.0 * $logr) : Inf}]]
}

# ==============================================================================
# targets.tcl  --  design targets and the ideal filter response
# ==============================================================================

namespace eval ::breqo::target {
    variable fs      6.0e6
    variable period  [expr {1.0/6.0e6}]
    variable f0      400.0e3
    variable q       6.436
    variable gain_db 20.0

    # ADC instant of period k: where the ADC phase starts to fall, 60 ns after
    # the bench clock starts to fall at 10 ns + T/2 + k T
    variable sample_offset [expr {10.0e-9 + $period/2 + 60.0e-9}]
}

# Normalised capacitor ratios of an exact E-type section with the target pole
# (D = B = C = 1, so only A, E and G carry the design).
proc ::breqo::target::exact_caps {} {
    variable fs; variable f0; variable q
    set w0t   [expr {2.0*acos(-1.0)*$f0/$fs}]
    set lnr   [expr {-$w0t/(2.0*$q)}]
    set theta [expr {sqrt($w0t*$w0t - $lnr*$lnr)}]
    set r     [expr {exp($lnr)}]
    set e     [expr {1.0 - $r*$r}]
    set a     [expr {2.0 - 2.0*$r*cos($theta) - $e}]
    return [dict create A $a B 1.0 C 1.0 D 1.0 E $e G 1.0]
}

# Section magnitude |G B (z-1) / (D B z^2 + (A C + E B - 2 D B) z + D B - E B)|
proc ::breqo::target::section_mag {caps f} {
    variable fs
    dict with caps {}
    set w   [expr {2.0*acos(-1.0)*$f/$fs}]
    set b1  [expr {$A*$C + $E*$B - 2.0*$D*$B}]
    set b0  [expr {$D*$B - $E*$B}]
    set nre [expr {$G*$B*(cos($w) - 1.0)}]
    set nim [expr {$G*$B*sin($w)}]
    set dre [expr {$D*$B*cos(2.0*$w) + $b1*cos($w) + $b0}]
    set dim [expr {$D*$B*sin(2.0*$w) + $b1*sin($w)}]
    return [expr {hypot($nre, $nim)/hypot($dre, $dim)}]
}

# Ideal magnitude of one section, 10 dB at f0
proc ::breqo::target::section_ideal {f} {
    variable f0; variable gain_db
    set caps [exact_caps]
    set scale [expr {pow(10.0, $gain_db/40.0)/[section_mag $caps $f0]}]
    return [expr {$scale*[section_mag $caps $f]}]
}

# Ideal magnitude of the cascade, 20 dB at f0
proc ::breqo::target::filter_ideal {f} {
    return [expr {[section_ideal $f]**2}]
}

# ==============================================================================
# records.tcl  --  measurements of the long model records
# ==============================================================================

package require math::fourier

namespace eval ::breqo::records {
    # Parameter groups of the error budget, each added to the ones before it
    variable groups {
        capacitances {CAP_A CAP_B CAP_C CAP_D CAP_E CAP_G SUM1 HOLD1 SUM2 HOLD2}
        ota          {GAIN1 CUBIC1 GAIN2 CUBIC2}
        settling     {SETTLE1 SETTLE2}
    }
}

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

# model_parameters file module: dict of name -> default of a module's real parameters
proc ::breqo::records::model_parameters {file module} {
    set channel [open $file r]
    set text [read $channel]
    close $channel
    if {![regexp "module\\s+$module\\M(\[^;\]*)" $text -> block]} {
        error "no parameter list of module $module in $file"
    }
    # a parameter list may come from an included file beside the module
    foreach {-> name} [regexp -all -inline {`include\s+"([^"]+)"} $block] {
        set channel [open [file join [file dirname $file] $name] r]
        append block [read $channel]
        close $channel
    }
    set result [dict create]
    foreach {-> name value} [regexp -all -inline {parameter\s+real\s+(\w+)\s*=\s*([-+0-9.eE]+)} $block] {
        dict set result $name $value
    }
    if {[dict size $result] == 0} {
        error "module $module in $file has no real parameters"
    }
    return $result
}

# read_parameters file names: dict of NAME -> value, every one of names exactly once
proc ::breqo::records::read_parameters {file names} {
    if {![file readable $file]} {
        error "parameter file $file cannot be read"
    }
    set channel [open $file r]
    set lines [split [read $channel] \n]
    close $channel

    set result [dict create]
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} size] || $size != 2 || ![string is double -strict [lindex $line 1]]} {
            error "line $number of $file is not NAME VALUE: '$line'"
        }
        lassign $line name value
        if {$name ni $names} {
            error "line $number of $file names no model parameter: '$name'"
        }
        if {[dict exists $result $name]} {
            error "$file gives $name twice"
        }
        dict set result $name [expr {double($value)}]
    }
    set missing [lmap name $names {expr {[dict exists $result $name] ? [continue] : $name}}]
    if {[llength $missing]} {
        error "$file lacks [join $missing {, }]"
    }
    return $result
}

# corner_of file: the corner in a parameter file name (parameters_CORNER.txt)
proc ::breqo::records::corner_of {file} {
    if {![regexp {^parameters_(\w+)\.txt$} [file tail $file] -> corner]} {
        error "parameter file name [file tail $file] is not parameters_CORNER.txt"
    }
    return $corner
}

# read_samples file first count: values of a "k value" record, k = first to first + count - 1
proc ::breqo::records::read_samples {file first count} {
    return [concat {*}[read_rows $file $first $count 1]]
}

# read_rows file first count width: rows of width values after a count k from first
proc ::breqo::records::read_rows {file first count width} {
    if {![file readable $file]} {
        error "sample record $file cannot be read"
    }
    set channel [open $file r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] != $count} {
        error "$file holds [llength $lines] samples, not $count"
    }
    set result {}
    set expected $first
    foreach line $lines {
        if {[catch {llength $line} size] || $size != $width + 1 || [lindex $line 0] ne $expected} {
            error "sample $expected of $file is garbled: '$line'"
        }
        set values [lrange $line 1 end]
        foreach value $values {
            if {![string is double -strict $value]} {
                error "sample $expected of $file is garbled: '$line'"
            }
        }
        lappend result $values
        incr expected
    }
    return $result
}

# budget_stages parameters: labels and override dicts, each group added to the last
proc ::breqo::records::budget_stages {parameters} {
    variable groups
    set stages [list ideal [dict create]]
    set overrides [dict create]
    foreach {group names} $groups {
        foreach name [dict keys $parameters] {
            if {[regexp {^B[12]_(\w+)$} $name -> base] && $base in $names} {
                dict set overrides $name [dict get $parameters $name]
            }
        }
        lappend stages $group $overrides
    }
    set left [lmap name [dict keys $parameters] {expr {[dict exists $overrides $name] ? [continue] : $name}}]
    if {[llength $left]} {
        error "budget: no group holds [join $left {, }]"
    }
    return $stages
}

# shares before after: changes of f0 and Q in percent and of the gain in dB
proc ::breqo::records::shares {before after} {
    set result {}
    foreach name {f0_b1 q_b1 f0_b2 q_b2 gain} {
        foreach figures [list $before $after] {
            if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]} {
                error "shares: $name is missing or not a number in '$figures'"
            }
        }
    }
    foreach name {f0_b1 q_b1 f0_b2 q_b2} {
        lappend result [expr {100.0 * ([dict get $after $name] - [dict get $before $name]) / [dict get $before $name]}]
    }
    lappend result [expr {[dict get $after gain] - [dict get $before gain]}]
    return $result
}

# ------------------------------------------------------------------------------
# Two tones
# ------------------------------------------------------------------------------

# two_tone samples fs tones products: im3_dbc and level_vpp of the weaker tone
proc ::breqo::records::two_tone {samples fs tones products} {
    if {[llength $tones] != 2 || [llength $products] != 2} {
        error "two_tone: two tones and two products are needed"
    }
    set fit [::breqo::fit::sine $samples $fs [concat $tones $products]]
    lassign [dict get $fit amplitude] first second low high
    set weaker [expr {min($first, $second)}]
    if {$weaker <= 0.0} {
        error "two_tone: a tone has no amplitude"
    }
    set floor [dict get $fit floor]
    set product [expr {max($low, $high, $floor)}]
    return [dict create \
        im3_dbc   [expr {20.0 * log10($product / $weaker)}] \
        level_vpp [expr {2.0 * $weaker}] \
        tones     [list $first $second] \
        products  [list $low $high] \
        floor     $floor]
}

# at levels values level: value at level, linear in the decibels of the level
proc ::breqo::records::at {levels values level} {
    if {[llength $levels] != [llength $values] || [llength $levels] < 2} {
        error "at: levels and values must be two or more pairs"
    }
    set x [expr {log10($level)}]
    foreach low [lrange $levels 0 end-1] high [lrange $levels 1 end] \
            below [lrange $values 0 end-1] above [lrange $values 1 end] {
        if {$high <= $low} {
            error "at: levels must rise ($low then $high)"
        }
        if {$level >= $low && $level <= $high} {
            set share [expr {($x - log10($low)) / (log10($high) - log10($low))}]
            return [expr {$below + $share * ($above - $below)}]
        }
    }
    error "at: level $level lies outside [lindex $levels 0] to [lindex $levels end]"
}

# crossing levels values limit: first level where values rise through limit, or ""
proc ::breqo::records::crossing {levels values limit} {
    if {[llength $levels] != [llength $values] || [llength $levels] < 2} {
        error "crossing: levels and values must be two or more pairs"
    }
    if {[lindex $values 0] > $limit} {
        return [lindex $levels 0]
    }
    foreach low [lrange $levels 0 end-1] high [lrange $levels 1 end] \
            below [lrange $values 0 end-1] above [lrange $values 1 end] {
        if {$below <= $limit && $above > $limit} {
            set share [expr {($limit - $below) / ($above - $below)}]
            return [expr {10.0 ** (log10($low) + $share * (log10($high) - log10($low)))}]
        }
    }
    return ""
}

# ------------------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------------------

# coherent_cycles fs f count: odd number of cycles in count samples nearest to f
proc ::breqo::records::coherent_cycles {fs f count} {
    if {$count < 8 || ($count & ($count - 1)) != 0} {
        error "coherent_cycles: the record length $count is not a power of two"
    }
    set cycles [expr {int(round($f * $count / $fs))}]
    if {$cycles % 2 == 0} {
        set up [expr {$cycles + 1}]
        set down [expr {$cycles - 1}]
        set cycles [expr {abs($up * $fs / $count - $f) < abs($down * $fs / $count - $f) ? $up : $down}]
    }
    if {$cycles < 1 || 2 * $cycles >= $count} {
        error "coherent_cycles: $f Hz does not fit below half of $fs Hz"
    }
    return $cycles
}

# amplitudes samples: peak amplitude of each bin from DC to half the sample rate
proc ::breqo::records::amplitudes {samples} {
    set count [llength $samples]
    if {$count < 8 || ($count & ($count - 1)) != 0} {
        error "amplitudes: the record length $count is not a power of two"
    }
    foreach value $samples {
        if {![string is double -strict $value]} {
            error "amplitudes: sample '$value' is not a number"
        }
    }
    set result {}
    set bin 0
    foreach pair [lrange [::math::fourier::dft $samples] 0 [expr {$count / 2}]] {
        lassign $pair re im
        set scale [expr {($bin == 0 || $bin == $count / 2) ? 1.0 : 2.0}]
        lappend result [expr {$scale * hypot($re, $im) / $count}]
        incr bin
    }
    return $result
}

# fold bin count: the bin that bin lands in after sampling
proc ::breqo::records::fold {bin count} {
    set bin [expr {$bin % $count}]
    return [expr {$bin > $count / 2 ? $count - $bin : $bin}]
}

# tone_figures amplitudes fs cycles band harmonics: carrier, harmonics, spur and floor
proc ::breqo::records::tone_figures {amplitudes fs cycles band {harmonics 9}} {
    set count [expr {2 * ([llength $amplitudes] - 1)}]
    set carrier [lindex $amplitudes $cycles]
    if {$carrier eq "" || ![string is double -strict $carrier] || $carrier <= 0.0} {
        error "tone_figures: bin $cycles holds no tone"
    }
    set step [expr {double($fs) / $count}]

    # harmonics 2 and up at their folded bins
    set orders {}
    for {set order 2} {$order <= $harmonics} {incr order} {
        set bin [fold [expr {$order * $cycles}] $count]
        lappend orders [list $order [expr {$bin * $step}] [Dbc [lindex $amplitudes $bin] $carrier]]
    }

    # largest bin other than DC and the carrier
    set spur 0
    set bin 0
    foreach value $amplitudes {
        if {$bin != 0 && $bin != $cycles && ($spur == 0 || $value > [lindex $amplitudes $spur])} {
            set spur $bin
        }
        incr bin
    }

    # in-band bins other than the carrier
    lassign $band low high
    set power 0.0
    set bins 0
    for {set bin [expr {int(ceil($low / $step))}]} {$bin * $step <= $high} {incr bin} {
        if {$bin != $cycles} {
            set power [expr {$power + [lindex $amplitudes $bin] ** 2}]
            incr bins
        }
    }
    if {$bins == 0} {
        error "tone_figures: the band $low to $high Hz holds no bin besides the tone"
    }
    return [dict create \
        carrier      $carrier \
        frequency    [expr {$cycles * $step}] \
        harmonics    $orders \
        spur         [list [expr {$spur * $step}] [Dbc [lindex $amplitudes $spur] $carrier]] \
        floor_dbc    [Dbc [expr {sqrt($power / $bins)}] $carrier] \
        inband_dbc   [Dbc [expr {sqrt($power)}] $carrier] \
        inband_bins  $bins]
}

# thin amplitudes fs carrier points: {frequency dBc} of the largest bin in each of points groups
proc ::breqo::records::thin {amplitudes fs carrier points} {
    set bins [llength $amplitudes]
    set step [expr {double($fs) / (2 * ($bins - 1))}]
    set size [expr {max(1, int(ceil(double($bins) / $points)))}]
    set result {}
    for {set start 0} {$start < $bins} {incr start $size} {
        set best $start
        for {set bin $start} {$bin < min($start + $size, $bins)} {incr bin} {
            if {[lindex $amplitudes $bin] > [lindex $amplitudes $best]} {
                set best $bin
            }
        }
        lappend result [list [expr {$best * $step}] [Dbc [lindex $amplitudes $best] $carrier]]
    }
    return $result
}

# Dbc amplitude carrier: decibels below the carrier, floored at -400 for an empty bin
proc ::breqo::records::Dbc {amplitude carrier} {
    if {$amplitude <= 0.0} {
        return -400.0
    }
    return [expr {max(-400.0, 20.0 * log10($amplitude / $carrier))}]
}

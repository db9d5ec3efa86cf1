# ==============================================================================
# spice.tcl  --  ngspice batch runs, logs and wrdata records
# ==============================================================================

namespace eval ::breqo::spice {
    variable marker "breqo_done = 1"

    # A log line that matches any of these fails the run. ngspice exits with
    # status 0 after most of them, so the log is the only witness.
    variable error_patterns {
        {\m(Error|ERROR)\M}
        {(?i)doanalyses}
        {(?i)timestep too small}
        {(?i)simulation interrupted}
        {(?i)simulation\(s\) aborted}
        {(?i)\mfatal\M}
        {(?i)no such command}
        {(?i)not available or has zero length}
        {(?i)\mfailed!}
        {(?i)no simulations run}
        {(?i)could not find}
    }

    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable scale {a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
}

# ------------------------------------------------------------------------------
# Numbers
# ------------------------------------------------------------------------------

# number text: a SPICE number, scale suffix included
proc ::breqo::spice::number {text} {
    variable scale
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)$} $text -> value suffix]} {
        error "'$text' is not a number"
    }
    set suffix [string tolower $suffix]
    if {$suffix eq ""} {
        return [expr {double($value)}]
    }
    if {[string range $suffix 0 2] eq "meg"} {
        return [expr {double($value) * 1e6}]
    }
    set unit [string index $suffix 0]
    if {![dict exists $scale $unit]} {
        error "'$text' has an unknown unit"
    }
    return [expr {double($value) * [dict get $scale $unit]}]
}

# statements text where: SPICE lines with continuations joined, comments and
# blank lines dropped
proc ::breqo::spice::statements {text where} {
    set result {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $result]} {
                error "continuation with nothing before it in $where"
            }
            lset result end "[lindex $result end] [string range $line 1 end]"
            continue
        }
        lappend result $line
    }
    return $result
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# run folder deck ?options?: run ngspice -b on deck in folder and return its figures
proc ::breqo::spice::run {folder deck args} {
    set job [start $folder $deck {*}$args]
    return [finish $job]
}

# start folder deck ?-require names? ?-timeout_points N? ?-ngspice command?: launch a run, return a job
proc ::breqo::spice::start {folder deck args} {
    set options [dict create -require {} -timeout_points {} -ngspice ngspice]
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            error "spice run in $folder: unknown option $key"
        }
        dict set options $key $value
    }
    if {![file isdirectory $folder]} {
        error "spice run in $folder: folder does not exist"
    }
    if {![file exists [file join $folder $deck]]} {
        error "spice run in $folder: deck $deck does not exist"
    }
    if {![file exists [file join $folder .spiceinit]]} {
        error "spice run in $folder: no .spiceinit in the folder"
    }

    set log [file join $folder run.log]
    file delete -force $log
    set script {cd "$1" && shift && exec "$@" >run.log 2>&1}
    set command [list sh -c $script sh $folder {*}[dict get $options -ngspice] -b $deck]
    set channel [open |$command r]
    fconfigure $channel -blocking 0

    return [dict create folder $folder deck $deck log $log channel $channel \
                options $options]
}

# finish job: wait for a started run and return its figures
proc ::breqo::spice::finish {job} {
    set folder  [dict get $job folder]
    set channel [dict get $job channel]
    fconfigure $channel -blocking 1
    read $channel

    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        } else {
            error "spice run in $folder: ngspice did not run ($message)"
        }
    }
    if {$status != 0} {
        error "spice run in $folder: ngspice exited with status $status (see [dict get $job log])"
    }

    return [check_log [dict get $job log] {*}[dict get $job options] -folder $folder]
}

# runmany jobs ?-parallel N?: run {folder deck ?options?} jobs, N at a time, return figure dicts in order
proc ::breqo::spice::runmany {jobs args} {
    set parallel [expr {[dict exists $args -parallel] ? [dict get $args -parallel] : 2}]
    set results [lrepeat [llength $jobs] {}]
    set running {}
    set next 0
    set failure {}

    while {$next < [llength $jobs] || [llength $running] > 0} {
        while {$failure eq "" && $next < [llength $jobs] && [llength $running] < $parallel} {
            set spec [lindex $jobs $next]
            if {[catch {start {*}$spec} job]} {
                set failure $job
                break
            }
            lappend running [list $next $job]
            incr next
        }
        if {[llength $running] == 0} {
            break
        }

        # Jobs are collected in start order. A later job that ends first just
        # waits in its pipe, so no run is lost.
        lassign [lindex $running 0] index job
        set running [lrange $running 1 end]
        if {[catch {finish $job} figures]} {
            if {$failure eq ""} {
                set failure $figures
            }
            continue
        }
        lset results $index $figures
    }

    if {$failure ne ""} {
        error $failure
    }
    return $results
}

# ------------------------------------------------------------------------------
# Logs
# ------------------------------------------------------------------------------

# check_log file ?-require names? ?-timeout_points N? ?-folder name?: figures of a finished log
proc ::breqo::spice::check_log {file args} {
    variable marker
    variable error_patterns
    variable number_pattern

    set options [dict merge {-require {} -timeout_points {} -ngspice {} -folder {}} $args]
    set where [dict get $options -folder]
    if {$where eq ""} {
        set where [file dirname $file]
    }
    set prefix "spice run in $where"

    if {![file exists $file]} {
        error "$prefix: no log $file"
    }
    set channel [open $file r]
    set lines [split [read $channel] \n]
    close $channel

    set figures [dict create]
    set done 0
    set rows {}
    set number 0
    foreach line $lines {
        incr number
        set text [string trim $line]
        if {$text eq $marker} {
            set done 1
            continue
        }
        if {[regexp {^([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S*)$} $text -> name value]} {
            if {![regexp $number_pattern $value]} {
                if {$value eq "" || [regexp -nocase {^[-+]?(nan|inf)} $value]} {
                    error "$prefix: figure $name is '$value', not a number (line $number of $file)"
                }
                continue
            }
            # A .meas prints its result and an echo of it may follow, so a
            # repeat is accepted when it agrees to the six digits of echo.
            set value [expr {double($value)}]
            if {[dict exists $figures $name]} {
                set earlier [dict get $figures $name]
                if {abs($value - $earlier) > 1e-5 * max(abs($value), abs($earlier))} {
                    error "$prefix: figure $name is printed twice with different values, $earlier and $value (line $number of $file)"
                }
                continue
            }
            dict set figures $name $value
            continue
        }
        foreach pattern $error_patterns {
            if {[regexp $pattern $text]} {
                error "$prefix: ngspice reported an error (line $number of $file): $text"
            }
        }
        if {[regexp {^No\. of Data Rows\s*:\s*([0-9]+)} $text -> count]} {
            lappend rows $count
        }
    }

    if {!$done} {
        error "$prefix: log $file lacks the end line '$marker', so the deck did not finish"
    }
    foreach name [dict get $options -require] {
        if {![dict exists $figures $name]} {
            error "$prefix: figure $name is missing from $file"
        }
    }

    set limit [dict get $options -timeout_points]
    if {$limit ne ""} {
        if {[llength $rows] == 0} {
            error "$prefix: no time-point count in $file, so the point limit cannot be checked"
        }
        foreach count $rows {
            if {$count > $limit} {
                error "$prefix: the run took $count time points, over the limit of $limit"
            }
        }
    }
    return $figures
}

# ------------------------------------------------------------------------------
# wrdata records
# ------------------------------------------------------------------------------

# readdata file: read a wrdata file, returns dict time {..} values {{..} ..} names {..}
proc ::breqo::spice::readdata {file} {
    variable number_pattern

    if {![file exists $file]} {
        error "wrdata file $file does not exist"
    }
    set channel [open $file r]
    set lines [split [read $channel] \n]
    close $channel

    set names {}
    set rows {}
    set width 0
    set number 0
    foreach line $lines {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {$number == 1 && [string equal -nocase [lindex $fields 0] time]} {
            set names $fields
            continue
        }
        foreach field $fields {
            if {![regexp $number_pattern $field]} {
                error "wrdata file $file: line $number is not numeric: [string range $line 0 79]"
            }
        }
        if {$width == 0} {
            set width [llength $fields]
            if {$width < 2} {
                error "wrdata file $file: line $number has fewer than two columns"
            }
        } elseif {[llength $fields] != $width} {
            error "wrdata file $file: line $number has [llength $fields] columns, not $width (truncated?)"
        }
        lappend rows $fields
    }
    if {[llength $rows] < 2} {
        error "wrdata file $file holds [llength $rows] data lines, too few to use"
    }

    # wrdata repeats the time column before every vector unless
    # wr_singlescale is set. Repeats are recognised by being equal to column 0.
    set keep [list 0]
    set paired [expr {$width % 2 == 0}]
    if {$paired} {
        foreach row $rows {
            for {set c 2} {$c < $width} {incr c 2} {
                if {[lindex $row $c] != [lindex $row 0]} {
                    set paired 0
                    break
                }
            }
            if {!$paired} break
        }
    }
    for {set c 1} {$c < $width} {incr c} {
        if {!$paired || $c % 2 == 1} {
            lappend keep $c
        }
    }

    # Two time points closer than the printed digits come out equal; the
    # later one is kept. Time running backwards is an error.
    set time {}
    set kept {}
    set previous {}
    set number 0
    foreach row $rows {
        incr number
        set t [expr {double([lindex $row 0])}]
        if {$previous ne "" && $t < $previous} {
            error "wrdata file $file: time does not increase at data line $number ($t after $previous)"
        }
        if {$previous ne "" && $t == $previous} {
            set kept [lreplace $kept end end $row]
            continue
        }
        set previous $t
        lappend time $t
        lappend kept $row
    }
    set values {}
    foreach c [lrange $keep 1 end] {
        lappend values [lmap row $kept {expr {double([lindex $row $c])}}]
    }
    return [dict create file $file time $time values $values names $names]
}

# sample data t0 period count ?column?: values at t0 + k*period by linear interpolation
proc ::breqo::spice::sample {data t0 period count {column 0}} {
    set times {}
    for {set k 0} {$k < $count} {incr k} {
        lappend times [expr {$t0 + $k * $period}]
    }
    return [values_at $data $times $column]
}

# values_at data times ?column?: values at the given instants, in rising order,
# by linear interpolation
proc ::breqo::spice::values_at {data times {column 0}} {
    set time [dict get $data time]
    set values [dict get $data values]
    if {$column < 0 || $column >= [llength $values]} {
        error "sample: column $column does not exist in [dict get $data file]"
    }
    set values [lindex $values $column]
    if {![llength $times]} {
        return {}
    }
    set first [lindex $time 0]
    set last [lindex $time end]
    if {[lindex $times 0] < $first} {
        error "sample: first instant [lindex $times 0] lies before the record starts at $first ([dict get $data file])"
    }
    if {[lindex $times end] > $last * (1.0 + 1e-12)} {
        error "sample: record [dict get $data file] ends at $last, before the last instant [lindex $times end] (truncated output?)"
    }

    set result {}
    set index 0
    set size [llength $time]
    set previous -Inf
    foreach t $times {
        if {$t < $previous} {
            error "sample: instant $t comes before $previous"
        }
        set previous $t
        while {$index < $size - 2 && [lindex $time [expr {$index + 1}]] < $t} {
            incr index
        }
        set ta [lindex $time $index]
        set tb [lindex $time [expr {$index + 1}]]
        set va [lindex $values $index]
        set vb [lindex $values [expr {$index + 1}]]
        set weight [expr {($t - $ta) / ($tb - $ta)}]
        if {$weight > 1.0} {
            set weight 1.0
        }
        lappend result [expr {$va + $weight * ($vb - $va)}]
    }
    return $result
}

# falls data column ?fraction?: instants at which a column falls through the
# given fraction of its swing, by default the middle
proc ::breqo::spice::falls {data column {fraction 0.5}} {
    set time [dict get $data time]
    set values [dict get $data values]
    if {$column < 0 || $column >= [llength $values]} {
        error "falls: column $column does not exist in [dict get $data file]"
    }
    if {![string is double -strict $fraction] || $fraction <= 0.0 || $fraction >= 1.0} {
        error "falls: fraction $fraction lies outside 0 to 1"
    }
    set values [lindex $values $column]
    set low [tcl::mathfunc::min {*}$values]
    set level [expr {$low + $fraction * ([tcl::mathfunc::max {*}$values] - $low)}]

    set result {}
    for {set k 1} {$k < [llength $time]} {incr k} {
        set va [lindex $values [expr {$k - 1}]]
        set vb [lindex $values $k]
        if {$va >= $level && $vb < $level} {
            set ta [lindex $time [expr {$k - 1}]]
            set tb [lindex $time $k]
            lappend result [expr {$ta + ($va - $level) / ($va - $vb) * ($tb - $ta)}]
        }
    }
    return $result
}

# ==============================================================================
# spice.test  --  ngspice logs, runs and wrdata records
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] support.tcl]

# ------------------------------------------------------------------------------
# Logs
# ------------------------------------------------------------------------------

test spice_log_figures {figures of a good log} -body {
    set figures [::breqo::spice::check_log [case_file good.log] -require {f0 q}]
    near [dict get $figures f0] 4.0012e5 1e-6 "f0"
    near [dict get $figures q] 6.4211 1e-12 "q"
    near [dict get $figures gain_error] -1.5e-3 1e-15 "gain_error"
    check {![dict exists $figures breqo_done]} "the end line is not a figure"
} -result {}

test spice_log_without_end_line {a log without the end line is refused} -body {
    ::breqo::spice::check_log [case_file no_marker.log]
} -returnCodes error -match glob -result "*lacks the end line*did not finish*"

test spice_log_timestep_too_small {a log with timestep too small is refused} -body {
    ::breqo::spice::check_log [case_file timestep.log]
} -returnCodes error -match glob -result "*reported an error*Timestep too small*"

test spice_log_failed_measure {a log with a failed measure is refused} -body {
    ::breqo::spice::check_log [case_file meas_failed.log]
} -returnCodes error -match glob -result "*reported an error*measure*"

test spice_log_blank_figure {a blank figure is refused} -body {
    ::breqo::spice::check_log [case_file blank_figure.log]
} -returnCodes error -match glob -result "*figure q is ''*not a number*"

test spice_log_nan_figure {a nan figure is refused} -body {
    ::breqo::spice::check_log [case_file nan_figure.log]
} -returnCodes error -match glob -result "*figure q is 'nan'*"

test spice_log_figure_twice {a figure printed twice is refused} -body {
    ::breqo::spice::check_log [case_file twice.log]
} -returnCodes error -match glob -result "*f0 is printed twice with different values*"

test spice_log_missing_figure {a missing required figure is refused} -body {
    ::breqo::spice::check_log [case_file good.log] -require {f0 gain}
} -returnCodes error -match glob -result "*figure gain is missing*"

test spice_log_missing_file {a missing log is refused} -body {
    ::breqo::spice::check_log [case_file none.log]
} -returnCodes error -match glob -result "*no log*"

test spice_log_point_limit {time point limit of a log} -body {
    ::breqo::spice::check_log [case_file good.log] -timeout_points 10000
    fails {::breqo::spice::check_log [case_file good.log] -timeout_points 9000} "*9604 time points*limit of 9000*"
    fails {::breqo::spice::check_log [case_file twice.log] -timeout_points 10} "*printed twice with different values*"
} -match glob -result "*printed twice with different values*"

# ------------------------------------------------------------------------------
# wrdata records
# ------------------------------------------------------------------------------

test spice_readdata_pairs {wrdata pairs and interpolated samples} -body {
    set data [::breqo::spice::readdata [case_file good.data]]
    check {[llength [dict get $data values]] == 2} "two vectors expected"
    check {[llength [dict get $data time]] == 5} "five rows expected"
    set samples [::breqo::spice::sample $data 5e-9 10e-9 4]
    foreach value $samples expected {0.605 0.615 0.625 0.635} {
        near $value $expected 1e-12 "interpolated sample"
    }
    set samples [::breqo::spice::sample $data 0 20e-9 3 1]
    foreach value $samples expected {0.6 0.58 0.56} {
        near $value $expected 1e-12 "second vector"
    }
} -result {}

test spice_readdata_truncated {a truncated record is refused} -body {
    ::breqo::spice::readdata [case_file truncated.data]
} -returnCodes error -match glob -result "*line 4 has 3 columns, not 4*"

test spice_readdata_garbled {a garbled record is refused} -body {
    ::breqo::spice::readdata [case_file garbled.data]
} -returnCodes error -match glob -result "*line 3 is not numeric*"

test spice_readdata_time_backwards {time running backwards is refused} -body {
    ::breqo::spice::readdata [case_file backwards.data]
} -returnCodes error -match glob -result "*time does not increase*"

test spice_readdata_repeated_time {a repeated time point is kept once} -body {
    set data [::breqo::spice::readdata [case_file repeated.data]]
    check {[llength [dict get $data time]] == 3} "a repeated time point is kept once"
    set samples [::breqo::spice::sample $data 1e-8 1e-8 2]
    near [lindex $samples 0] 0.62 1e-12 "the later value of a repeated time"
    near [lindex $samples 1] 0.63 1e-12 "interpolated after the repeat"
} -result {}

test spice_readdata_empty {an empty record is refused} -body {
    ::breqo::spice::readdata [case_file empty.data]
} -returnCodes error -match glob -result "*0 data lines*"

test spice_readdata_missing {a missing record is refused} -body {
    ::breqo::spice::readdata [case_file absent.data]
} -returnCodes error -match glob -result "*does not exist*"

test spice_sample_past_the_end {samples outside the record are refused} -body {
    set data [::breqo::spice::readdata [case_file good.data]]
    ::breqo::spice::sample $data 0 10e-9 5
    fails {::breqo::spice::sample $data 0 10e-9 6} "*good.data ends at*before the last instant*truncated*"
    fails {::breqo::spice::sample $data -1e-9 10e-9 2} "*before the record starts*"
    fails {::breqo::spice::sample $data 0 10e-9 2 2} "*column 2 does not exist*"
} -match glob -result "*column 2 does not exist*"

test spice_values_at_instants {values at irregular instants} -body {
    set data [::breqo::spice::readdata [case_file good.data]]
    set values [::breqo::spice::values_at $data {2.5e-9 17.5e-9 40e-9} 1]
    foreach value $values expected {0.5975 0.5825 0.56} {
        near $value $expected 1e-12 "value at an instant"
    }
    fails {::breqo::spice::values_at $data {20e-9 10e-9}} "*instant 10e-9 comes before 20e-9*"
    fails {::breqo::spice::values_at $data {10e-9 41e-9}} "*ends at*before the last instant*"
} -match glob -result "*before the last instant*"

# phase record: a 1.2 V phase with 1 ns edges, rising at 10 and 70 ns and
# falling at 40 and 100 ns
proc phase_record {} {
    set time   {0 10e-9 11e-9 40e-9 41e-9 70e-9 71e-9 100e-9 101e-9 120e-9}
    set values {0 0     1.2   1.2   0     0     1.2   1.2    0      0}
    return [dict create file phase time $time values [list $values]]
}

test spice_falls_known_instants {falling crossings of a phase} -body {
    set falls [::breqo::spice::falls [phase_record] 0]
    check {[llength $falls] == 2} "two falling edges, the rising ones left out"
    near [lindex $falls 0] 40.5e-9 1e-15 "first fall at mid-swing"
    near [lindex $falls 1] 100.5e-9 1e-15 "second fall at mid-swing"
    set early [::breqo::spice::falls [phase_record] 0 0.9]
    near [lindex $early 0] 40.1e-9 1e-15 "first fall through 90%"
    set late [::breqo::spice::falls [phase_record] 0 0.1]
    near [lindex $late 1] 100.9e-9 1e-15 "second fall through 10%"
} -result {}

test spice_falls_bad_input {a missing column, a bad fraction or a flat column gives no fall} -body {
    fails {::breqo::spice::falls [phase_record] 1} "*column 1 does not exist*"
    fails {::breqo::spice::falls [phase_record] 0 1.0} "*fraction 1.0 lies outside 0 to 1*"
    fails {::breqo::spice::falls [phase_record] 0 x} "*fraction x lies outside*"
    set flat [dict create file flat time {0 1e-9 2e-9} values {{0.6 0.6 0.6}}]
    check {[llength [::breqo::spice::falls $flat 0]] == 0} "a flat column has no fall"
} -result {}

# ------------------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------------------

# rc_folder name control: a run folder holding a small RC deck
proc rc_folder {name control} {
    set folder [scratch $name]
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    ::close $channel
    set channel [open [file join $folder rc.cir] w]
    puts $channel "* rc step for the run tests"
    puts $channel "v1 a 0 pulse(0 1 0 1n 1n 80n 166.67n)"
    puts $channel "r1 a b 1k"
    puts $channel "c1 b 0 10p"
    puts $channel ".control"
    puts $channel "tran 1n 1u"
    puts $channel $control
    puts $channel ".endc"
    puts $channel ".end"
    ::close $channel
    return $folder
}

test spice_run_ngspice {one ngspice run and its figure} -body {
    set folder [rc_folder run_good {
meas tran vend find v(b) at=1u
echo "vend = $&vend"
echo "breqo_done = 1"}]
    set figures [::breqo::spice::run $folder rc.cir -require vend]
    check {[dict get $figures vend] > 0.0 && [dict get $figures vend] < 1.0} "vend between the rails"
    check {[file exists [file join $folder run.log]]} "run.log written"
} -result {}

test spice_run_many {three ngspice runs two at a time} -body {
    set jobs {}
    foreach name {many_a many_b many_c} {
        set folder [rc_folder $name {
meas tran vmax max v(b)
echo "vmax = $&vmax"
echo "breqo_done = 1"}]
        lappend jobs [list $folder rc.cir -require vmax]
    }
    set results [::breqo::spice::runmany $jobs -parallel 2]
    check {[llength $results] == 3} "three results"
    foreach figures $results {
        check {[dict get $figures vmax] > 0.5} "each run has its figure"
    }
} -result {}

test spice_run_error_names_folder {a failed run names its folder} -body {
    set folder [rc_folder run_bad {
let q = v(nonexistent)
echo "q = $&q"
echo "breqo_done = 1"}]
    fails {::breqo::spice::run $folder rc.cir} "*run_bad*reported an error*"
} -match glob -result "*run_bad*reported an error*"

test spice_run_exit_status {a non-zero exit status is refused} -body {
    set folder [rc_folder run_status {echo "breqo_done = 1"}]
    fails {::breqo::spice::run $folder rc.cir -ngspice false} "*run_status*exited with status 1*"
} -match glob -result "*run_status*exited with status 1*"

test spice_run_missing_spiceinit {a run folder without .spiceinit is refused} -body {
    set folder [scratch run_bare]
    set channel [open [file join $folder rc.cir] w]
    puts $channel "* empty"
    ::close $channel
    fails {::breqo::spice::run $folder rc.cir} "*run_bare*no .spiceinit*"
} -match glob -result "*run_bare*no .spiceinit*"

cleanupTests

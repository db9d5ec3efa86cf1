# ==============================================================================
# spice.test  --  ngspice logs, runs and wrdata records
# ==============================================================================

# ------------------------------------------------------------------------------
# Logs
# ------------------------------------------------------------------------------

case spice_log_figures {
    set figures [::breqo::spice::check_log [case_file good.log] -require {f0 q}]
    near [dict get $figures f0] 4.0012e5 1e-6 "f0"
    near [dict get $figures q] 6.4211 1e-12 "q"
    near [dict get $figures gain_error] -1.5e-3 1e-15 "gain_error"
    check {![dict exists $figures breqo_done]} "the end line is not a figure"
}

case spice_log_without_end_line {
    fails {::breqo::spice::check_log [case_file no_marker.log]} "*lacks the end line*did not finish*"
}

case spice_log_timestep_too_small {
    fails {::breqo::spice::check_log [case_file timestep.log]} "*reported an error*Timestep too small*"
}

case spice_log_failed_measure {
    fails {::breqo::spice::check_log [case_file meas_failed.log]} "*reported an error*measure*"
}

case spice_log_blank_figure {
    fails {::breqo::spice::check_log [case_file blank_figure.log]} "*figure q is ''*not a number*"
}

case spice_log_nan_figure {
    fails {::breqo::spice::check_log [case_file nan_figure.log]} "*figure q is 'nan'*"
}

case spice_log_figure_twice {
    fails {::breqo::spice::check_log [case_file twice.log]} "*f0 is printed twice with different values*"
}

case spice_log_missing_figure {
    fails {::breqo::spice::check_log [case_file good.log] -require {f0 gain}} "*figure gain is missing*"
}

case spice_log_missing_file {
    fails {::breqo::spice::check_log [case_file none.log]} "*no log*"
}

case spice_log_point_limit {
    ::breqo::spice::check_log [case_file good.log] -timeout_points 10000
    fails {::breqo::spice::check_log [case_file good.log] -timeout_points 9000} "*9604 time points*limit of 9000*"
    fails {::breqo::spice::check_log [case_file twice.log] -timeout_points 10} "*printed twice with different values*"
}

# ------------------------------------------------------------------------------
# wrdata records
# ------------------------------------------------------------------------------

case spice_readdata_pairs {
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
}

case spice_readdata_truncated {
    fails {::breqo::spice::readdata [case_file truncated.data]} "*line 4 has 3 columns, not 4*"
}

case spice_readdata_garbled {
    fails {::breqo::spice::readdata [case_file garbled.data]} "*line 3 is not numeric*"
}

case spice_readdata_time_backwards {
    fails {::breqo::spice::readdata [case_file backwards.data]} "*time does not increase*"
}

case spice_readdata_repeated_time {
    set data [::breqo::spice::readdata [case_file repeated.data]]
    check {[llength [dict get $data time]] == 3} "a repeated time point is kept once"
    set samples [::breqo::spice::sample $data 1e-8 1e-8 2]
    near [lindex $samples 0] 0.62 1e-12 "the later value of a repeated time"
    near [lindex $samples 1] 0.63 1e-12 "interpolated after the repeat"
}

case spice_readdata_empty {
    fails {::breqo::spice::readdata [case_file empty.data]} "*0 data lines*"
}

case spice_readdata_missing {
    fails {::breqo::spice::readdata [case_file absent.data]} "*does not exist*"
}

case spice_sample_past_the_end {
    set data [::breqo::spice::readdata [case_file good.data]]
    ::breqo::spice::sample $data 0 10e-9 5
    fails {::breqo::spice::sample $data 0 10e-9 6} "*good.data ends at*before the last instant*truncated*"
    fails {::breqo::spice::sample $data -1e-9 10e-9 2} "*before the record starts*"
    fails {::breqo::spice::sample $data 0 10e-9 2 2} "*column 2 does not exist*"
}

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

case spice_run_ngspice {
    set folder [rc_folder run_good {
meas tran vend find v(b) at=1u
echo "vend = $&vend"
echo "breqo_done = 1"}]
    set figures [::breqo::spice::run $folder rc.cir -require vend]
    check {[dict get $figures vend] > 0.0 && [dict get $figures vend] < 1.0} "vend between the rails"
    check {[file exists [file join $folder run.log]]} "run.log written"
}

case spice_run_many {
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
}

case spice_run_error_names_folder {
    set folder [rc_folder run_bad {
let q = v(nonexistent)
echo "q = $&q"
echo "breqo_done = 1"}]
    fails {::breqo::spice::run $folder rc.cir} "*run_bad*reported an error*"
}

case spice_run_exit_status {
    set folder [rc_folder run_status {echo "breqo_done = 1"}]
    fails {::breqo::spice::run $folder rc.cir -ngspice false} "*run_status*exited with status 1*"
}

case spice_run_missing_spiceinit {
    set folder [scratch run_bare]
    set channel [open [file join $folder rc.cir] w]
    puts $channel "* empty"
    ::close $channel
    fails {::breqo::spice::run $folder rc.cir} "*run_bare*no .spiceinit*"
}

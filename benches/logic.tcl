# ==============================================================================
# logic.tcl  --  sequencer benches in Icarus, failures summed
# ==============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]

proc give_up {message} {
    puts stderr "logic: $message"
    exit 1
}

if {![info exists ::env(SIGNOFF_DIR)]} {
    give_up "SIGNOFF_DIR is not set"
}
set dir $::env(SIGNOFF_DIR)
file mkdir $dir

# ------------------------------------------------------------------------------
# Sources
# ------------------------------------------------------------------------------

set seq   [file join $root rtl seq.sv]
set model [lsort [glob -nocomplain -directory [file join $root model] *.sv]]
foreach file [list $seq [file join $root model breqo_model.sv]] {
    if {![file exists $file]} {
        give_up "missing source $file"
    }
}

set benches [dict create \
    tb_seq       [list $seq {*}$model [file join $root rtl tb tb_seq.sv]] \
    tb_seq_reset [list $seq [file join $root rtl tb tb_seq_reset.sv]]]

# Every line a bench prints must be one of these, so that nothing goes unread.
set known {
    {^FAIL( at [0-9.]+ ns)?: }
    {^failures = [0-9]+$}
    {^gain at 400 kHz = -?[0-9.]+ dB$}
    {^note: outputs already known before reset$}
    {^\S+:[0-9]+: \$finish called at [0-9]+ \([0-9]+[munpf]?s\)$}
}

# ------------------------------------------------------------------------------
# Build, run and read each bench
# ------------------------------------------------------------------------------

set total 0
dict for {top sources} $benches {
    set image [file join $dir $top.vvp]
    set log   [file join $dir $top.log]
    if {[catch {exec iverilog -g2012 -grelative-include -s $top -o $image {*}$sources >& $dir/$top.build.log}]} {
        give_up "$top does not build, see $dir/$top.build.log"
    }
    if {[catch {exec vvp -n $image >& $log}]} {
        give_up "$top stopped, see $log"
    }

    set stream [open $log]
    set lines [split [string trimright [read $stream] \n] \n]
    close $stream

    set count  {}
    set failed 0
    foreach line $lines {
        set matched 0
        foreach pattern $known {
            if {[regexp -- $pattern $line]} {
                set matched 1
                break
            }
        }
        if {!$matched} {
            give_up "$top printed a line that is not understood: $line"
        }
        if {[regexp {^FAIL} $line]} {
            incr failed
            if {$failed <= 20} {
                puts "$top: $line"
            }
        }
        if {[regexp {^failures = ([0-9]+)$} $line -> value]} {
            if {$count ne ""} {
                give_up "$top printed its failures twice"
            }
            set count $value
        }
    }
    if {$failed > 20} {
        puts "$top: [expr {$failed - 20}] more failures in $log"
    }
    if {$count eq ""} {
        give_up "$top printed no failure count"
    }
    if {$count != $failed} {
        give_up "$top counted $count failures but printed $failed"
    }
    puts "${top}_failures = $count"
    incr total $count
}

puts "failures = $total"

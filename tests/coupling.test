# ==============================================================================
# coupling.test  --  net-pair coupling of an extracted biquad
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] support.tcl]

proc coupling_row {rows a b} {
    foreach row $rows {
        if {[lsort [lrange $row 0 1]] eq [lsort [list $a $b]]} {
            return $row
        }
    }
    error "no row for $a $b"
}

proc coupling_case {name text} {
    set file [file join [scratch $name] netlist.spice]
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
    return $file
}

# ------------------------------------------------------------------------------
# Known couplings
# ------------------------------------------------------------------------------

test coupling_sums_and_classes {pair sums and classes of a known netlist} -body {
    set rows [::breqo::coupling::table [::breqo::coupling::read [case_file coupling_good.spice] biquad1]]
    check {[llength $rows] == 276} "24 nets give 276 pairs, not [llength $rows]"

    lassign [coupling_row $rows APT CPB] - - class femto limit verdict
    check {$class eq "e_like"} "APT-CPB is E-like, not $class"
    near $femto 0.06 1e-9 "APT-CPB, both lines summed"
    check {$verdict eq "met"} "APT-CPB 0.06 fF meets 0.1 fF"

    lassign [coupling_row $rows EPT GNB] - - class femto - verdict
    near $femto 0.08 1e-9 "EPT-GNB written with an f suffix"

    lassign [coupling_row $rows X1N GPB] - - class femto - verdict
    check {$class eq "e_like" && $verdict eq "unmet"} "X1N-GPB 0.12 fF is an unmet E-like coupling"

    lassign [coupling_row $rows X1P OUTP] - - class femto limit verdict
    check {$class eq "output_summing" && $limit == 1.0 && $verdict eq "met"} "X1P-OUTP is output to summing node, met"
    near $femto 0.9 1e-9 "X1P-OUTP"

    lassign [coupling_row $rows X2N V2P] - - class femto limit verdict
    check {$class eq "own" && $verdict eq "-"} "X2N-V2P is the integrating capacitor B, not bounded"
    lassign [coupling_row $rows OUTP OUTN] - - class
    check {$class eq "other"} "OUTP-OUTN has no bound"
    lassign [coupling_row $rows APB CPT] - - class femto
    check {$class eq "e_like" && $femto == 0.0} "APB-CPT is E-like and absent, so zero"
} -result {}

test coupling_worst_either_order {worst E-like pair in either order} -body {
    set low  [list A B e_like 0.05 0.1 met]
    set high [list C D e_like 0.07 0.1 met]
    check {[lindex [::breqo::coupling::worst [list $low $high] e_like] 0] eq "C"} "worst of low, high"
    check {[lindex [::breqo::coupling::worst [list $high $low] e_like] 0] eq "C"} "worst of high, low"
    set rows [::breqo::coupling::table [::breqo::coupling::read [case_file coupling_good.spice] biquad1]]
    lassign [::breqo::coupling::worst $rows e_like] a b - femto
    check {[lsort [list $a $b]] eq {GPB X1N}} "worst E-like pair is X1N-GPB, not $a-$b"
} -result {}

test coupling_bound_is_strict {bounds of an E-like and an output pair} -body {
    lassign [::breqo::coupling::classify EPB X1P] class limit
    check {$class eq "e_like" && $limit == 0.1} "EPB-X1P is E-like at 0.1 fF"
    lassign [::breqo::coupling::classify V2N X1P] class limit
    check {$class eq "output_summing" && $limit == 1.0} "V2N-X1P is output to summing node at 1 fF"
} -result {}

# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

test coupling_missing_file {a missing netlist is refused} -body {
    ::breqo::coupling::read [case_file none.spice] biquad1
} -returnCodes error -match glob -result "*no extracted netlist*"

test coupling_missing_cell {a missing subcircuit is refused} -body {
    ::breqo::coupling::read [case_file coupling_good.spice] biquad2
} -returnCodes error -match glob -result "*no subcircuit biquad2*"

test coupling_missing_net {a missing listed net is refused} -body {
    set text [string map {"X11 gnt gnb" "X11 gnt vss" "Cw2 ept gnb 0.08f" ""} [read [open [case_file coupling_good.spice]]]]
    fails {::breqo::coupling::read [coupling_case missing_net $text] biquad1} "*net GNB is not in*"
} -match glob -result "*net GNB is not in*"

test coupling_garbled_line {a garbled capacitor line is refused} -body {
    set text [string map {"Cw2 ept gnb 0.08f" "Cw2 ept gnb"} [read [open [case_file coupling_good.spice]]]]
    fails {::breqo::coupling::read [coupling_case garbled $text] biquad1} "*not 'name net net value'*"
} -match glob -result "*not 'name net net value'*"

test coupling_unknown_unit {an unknown unit is refused} -body {
    set text [string map {"Cw2 ept gnb 0.08f" "Cw2 ept gnb 0.08meg"} [read [open [case_file coupling_good.spice]]]]
    fails {::breqo::coupling::read [coupling_case unit $text] biquad1} "*unknown unit*"
} -match glob -result "*unknown unit*"

test coupling_truncated {a netlist without .ends is refused} -body {
    set text [string map {".ends" ""} [read [open [case_file coupling_good.spice]]]]
    fails {::breqo::coupling::read [coupling_case truncated $text] biquad1} "*has no .ends*"
} -match glob -result "*has no .ends*"

# ------------------------------------------------------------------------------
# Biquad 2 loads
# ------------------------------------------------------------------------------

proc load_of {rows a b} {
    foreach row $rows {
        if {[lsort [lrange $row 0 1]] eq [lsort [list $a $b]]} {
            return [expr {[lindex $row 2] * 1e15}]
        }
    }
    return ""
}

test coupling_loads_kept_and_grounded {loads kept between nets or put to ground} -body {
    set channel [open [case_file coupling_good.spice] r]
    set text [read $channel]
    close $channel
    set text [string map [list ".ends" "Cw8 xcore_inner x1p 2e-15\nCw9 VDD apt 3e-16\n.ends"] $text]
    set file [coupling_case loads $text]
    set ports {INP INN OUTP OUTN VDD VSS}
    set rows [::breqo::coupling::loads [::breqo::coupling::read $file biquad1] $ports]

    near [load_of $rows X1P VSS] 12.0 1e-9 "X1P to VSS takes its own 10 fF and the inner 2 fF"
    near [load_of $rows X1P OUTP] 0.9 1e-9 "X1P-OUTP kept"
    near [load_of $rows X2N V2P] 50.0 1e-9 "X2N-V2P kept"
    near [load_of $rows APT VDD] 0.3 1e-9 "APT to the VDD port kept"
    near [load_of $rows APT VSS] 0.06 1e-9 "APT-CPB below 0.1 fF goes to VSS at APT"
    near [load_of $rows CPB VSS] 0.06 1e-9 "and at CPB"
    check {[load_of $rows APT CPB] eq ""} "APT-CPB is not kept"
    check {[load_of $rows X1P XCORE_INNER] eq ""} "an inner net is never named"
    check {[llength [lsearch -all -index 1 $rows VSS]] == 24} "one ground load a listed net"
} -result {}

test coupling_loads_missing_netlist {loads of a missing netlist are refused} -body {
    ::breqo::coupling::read [file join [scratch loads_missing] none.spice] biquad1
} -returnCodes error -match glob -result "*no extracted netlist*"

cleanupTests

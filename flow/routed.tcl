# ==============================================================================
# routed.tcl  --  antenna and unrouted nets of the routed seq
# ==============================================================================

# Reads FLOW_RESULTS (the flow's result folder).
read_db $::env(FLOW_RESULTS)/6_final.odb

# ------------------------------------------------------------------------------
# Antenna rule
# ------------------------------------------------------------------------------

set antenna_nets [check_antennas]

# ------------------------------------------------------------------------------
# Unrouted nets
# ------------------------------------------------------------------------------

# A signal net with two or more pins must carry a routed wire.
set unrouted 0
set routed   0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND}} continue
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
    if {[$net getWire] eq "NULL"} {
        incr unrouted
        puts "unrouted net [$net getName]"
    } else {
        incr routed
    }
}

puts "antenna_nets = $antenna_nets"
puts "unrouted_nets = $unrouted"
puts "routed_nets = $routed"

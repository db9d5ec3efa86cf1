# ==============================================================================
# sta.tcl  --  routed seq timed at one corner alone
# ==============================================================================

# Reads FLOW_RESULTS (the flow's result folder), FLOW_LIBERTY and FLOW_SDC.
read_liberty $::env(FLOW_LIBERTY)
read_db      $::env(FLOW_RESULTS)/6_final.odb
read_sdc     $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef    $::env(FLOW_RESULTS)/6_final.spef

# ------------------------------------------------------------------------------
# Worst of setup and hold
# ------------------------------------------------------------------------------

set setup [sta::worst_slack_cmd max]
set hold  [sta::worst_slack_cmd min]
report_checks -path_delay min_max -format full_clock_expanded -digits 3
puts [format "setup_ns = %.4f" [sta::time_sta_ui $setup]]
puts [format "hold_ns = %.4f" [sta::time_sta_ui $hold]]

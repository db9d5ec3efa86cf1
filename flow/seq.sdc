# ==============================================================================
# seq.sdc  --  timing constraints of the start-up sequencer
# ==============================================================================

set clk_period 166.667
set io_share   0.2

create_clock -name CLK -period $clk_period [get_ports clk]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

# rst_n clears the registers at once but is timed as a clocked input, so that
# the recovery and removal checks of its release are bounded.
set_input_delay  [expr {$clk_period * $io_share}] -clock CLK [get_ports rst_n]
set_output_delay [expr {$clk_period * $io_share}] -clock CLK [get_ports {rst_int ready}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports rst_n]
set_load 0.02 [all_outputs]

# ------------------------------------------------------------------------------
# On-chip variation
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

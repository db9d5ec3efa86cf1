# ==============================================================================
# config.mk  --  stock OpenROAD flow settings for seq
# ==============================================================================

export DESIGN_NAME        = seq
export DESIGN_NICKNAME    = seq
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(BREQO_ROOT)/rtl/seq.sv
export SDC_FILE           = $(BREQO_ROOT)/flow/seq.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

# SLOW_LIB_FILES and FAST_LIB_FILES are the platform's own.
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.1

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

# The stock power grid does not fit the 53 um core that a utilization of 20%
# gives, so the core is set to 100 um.
export DIE_AREA           = 0 0 140 140
export CORE_AREA          = 20 20 120 120
export PLACE_DENSITY      = 0.6

# ------------------------------------------------------------------------------
# Clock tree and routing
# ------------------------------------------------------------------------------

# Liberty's fanout limit of 8 binds the clock tree as well.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# The platform's tracks miss the cell grid, so Metal1 to Metal5 get pitches that fit it.
export MAKE_TRACKS        = $(BREQO_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL      = $(BREQO_ROOT)/flow/fastroute.tcl

# fill without the platform's decap cells
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2

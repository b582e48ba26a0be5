# ----------------------------------------------------------------------------
# config.mk    Stock ORFS settings for lulvox_seq on ihp-sg13g2
# ----------------------------------------------------------------------------

# FLOW_DIR is set by scripts/flow.sh to the run copy under build/flow

# ---------------------------------------------------------------- design
export DESIGN_NAME          = lulvox_seq
export DESIGN_NICKNAME      = lulvox_seq
export PLATFORM             = ihp-sg13g2
export VERILOG_FILES        = $(FLOW_DIR)/lulvox_seq.sv
export SDC_FILE             = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND   = slang

# ---------------------------------------------------------------- corners
export CORNERS              = slow fast
export SLOW_LIB_FILES       = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES       = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ---------------------------------------------------------------- floorplan
export CORE_UTILIZATION     = 35
export PLACE_DENSITY        = 0.60

# ---------------------------------------------------------------- clock tree and repair
# Liberty limits a pin to a fanout of 8, the clock tree's leaves too
export CTS_CLUSTER_SIZE     = 8
export CTS_BUF_DISTANCE     = 100
export HOLD_SLACK_MARGIN    = 0.1
export SETUP_SLACK_MARGIN   = 0.1

# ---------------------------------------------------------------- routing
# Tracks on the cells' own grid, 0.48 um in x and 0.42 um in y
export MAKE_TRACKS          = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL        = $(FLOW_DIR)/fastroute.tcl

# The kit's decap cells break M1.b, plain fill is clean
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES           ?= 2

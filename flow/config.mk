#--------------------------------------------------------------------------------------------------
# config.mk: ORFS design configuration of the decoder
#--------------------------------------------------------------------------------------------------
# make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<project>/flow/config.mk, from the run folder

PROJECT := $(abspath $(dir $(DESIGN_CONFIG))..)

export DESIGN_NAME              = rot_decoder
export DESIGN_NICKNAME          = rot_decoder
export PLATFORM                 = ihp-sg13g2

# ---- sources ----
export SYNTH_HDL_FRONTEND       = slang
export VERILOG_FILES            = $(PROJECT)/rtl/rot_decoder.sv
export VERILOG_INCLUDE_DIRS     = $(PROJECT)/rtl
export SDC_FILE                 = $(PROJECT)/flow/constraint.sdc

# ---- corners ----
# Timing repair at both library corners; the platform names SLOW_LIB_FILES and FAST_LIB_FILES.
export CORNERS                  = slow fast
export SETUP_SLACK_MARGIN       = 0.05
export HOLD_SLACK_MARGIN        = 0.05

# ---- floorplan and placement ----
export CORE_UTILIZATION         = 40
# the outputs on the top edge in the order of the macro's bottom pins, the inputs on the bottom edge
export IO_CONSTRAINTS           = $(PROJECT)/flow/io.tcl
export PLACE_DENSITY            = 0.60

# ---- clock tree ----
# Liberty's fanout limit of 8 binds the tree's leaves too.
export CTS_CLUSTER_SIZE         = 8
export CTS_BUF_DISTANCE         = 100

# ---- routing ----
export MAKE_TRACKS              = $(PROJECT)/flow/tracks.tcl
# a layer adjustment of 0.3 in place of the platform's FASTROUTE_TCL (0.05)
export FASTROUTE_TCL            =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# ---- fill ----
# fillers only, without the platform's decap cells
export FILL_CELLS               = sg13g2_fill_1 sg13g2_fill_2

# ---- machine ----
# Four threads: the flow starts after the last static run has started, when cores come free, and it
# is the sign-off's last run to end; placement and routing come out the same with one thread or four
# (slack, cell count, area and DRC compared).
export NUM_CORES                = 4

# ==============================================================================
# config.mk     OpenROAD flow settings of the sequencer
# ==============================================================================

export DESIGN_NAME     = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM        = sky130hd

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)

export VERILOG_FILES      = $(ROOT_DIR)/rtl/sequencer.sv
export SDC_FILE           = $(FLOW_DIR)sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

# Synthesis maps to the typical view of the platform. Placement, the tree and
# every repair run on the slow and fast views together.
SC_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(SC_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES  = $(SC_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export CORE_UTILIZATION  = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 4
export PLACE_DENSITY     = 0.60

# ------------------------------------------------------------------------------
# Timing repair
# ------------------------------------------------------------------------------

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.2
export TNS_END_PERCENT    = 100

# The SDC takes the built tree's latencies once clock_tree_built is set, so
# the stock repair after the tree is skipped and the hook sources the SDC
# again before it repairs. The flow clears SDC_FILE before that stage, so the
# hook reads the path under its own name.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)post_cts.tcl
export SEQUENCER_SDC          = $(SDC_FILE)

# conb_1 beside some cells breaks npc.2, so it gets a site of padding on each
# side before every legalisation.
export PRE_DETAIL_PLACE_TCL             = $(FLOW_DIR)pad_tie.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DIR)pad_tie.tcl
export PRE_CTS_TCL                      = $(FLOW_DIR)pad_tie.tcl
export PRE_GLOBAL_ROUTE_TCL             = $(FLOW_DIR)pad_tie.tcl

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

export NUM_CORES = 2
export OR_SEED   = 7

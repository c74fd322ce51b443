# ==============================================================================
# config.mk   ORFS configuration of the lane logic on ihp-sg13g2
# ==============================================================================

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)

export DESIGN_NAME        = trio_logic
export DESIGN_NICKNAME    = trio_logic
export PLATFORM           = ihp-sg13g2

# ------------------------------------------------------------------------------
# Synthesis
# ------------------------------------------------------------------------------

export VERILOG_FILES      = $(sort $(wildcard $(RTL_DIR)/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/trio_logic.sdc

# ABC maps against the slow library, where the receive paths are tightest, and
# the shortest receive cycle less its uncertainty (2.99 - 0.21 ns).
export LIB_FILES              = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export ABC_CLOCK_PERIOD_IN_PS = 2780

# Yosys reads the word mapper's and demapper's tables as ROMs, the largest
# 512 x 17 bits, which the flow would refuse above its default 4,096 bits.
# They are mapped to gates like any other logic.
export SYNTH_MEMORY_MAX_BITS  = 8704

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# The flow repairs the platform's slow (1.08 V, 125 C) and fast (1.32 V,
# -40 C) corners together. The 5 % derate is set in the SDC.

export CORNERS            = slow fast
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN  = 0.05
export TNS_END_PERCENT    = 100

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export CORE_UTILIZATION   = 45
export PLACE_DENSITY      = 0.60
export MAKE_TRACKS        = $(FLOW_DIR)/make_tracks.tcl

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------
# The Liberty fanout limit of 8 holds on clock nets too, for the leaves and
# for the root buffers.

export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# ------------------------------------------------------------------------------
# Routing and finishing
# ------------------------------------------------------------------------------

export FASTROUTE_TCL      = $(FLOW_DIR)/fastroute.tcl
export OR_SEED            = 7

# Fillers only, no decap cells
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# ==============================================================================
# config.mk    OpenROAD flow configuration of the loop logic
# ==============================================================================
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)
KIT_LIB  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME     = satloop_logic
export DESIGN_NICKNAME = satloop_logic
export PLATFORM        = ihp-sg13g2

# ------------------------------------------------------------------------------
# Sources and synthesis
# ------------------------------------------------------------------------------
# The benches' own file set. slang elaborates from the top, so the d_cosim
# wrapper is read but not built.
export VERILOG_FILES         = $(sort $(wildcard $(RTL_DIR)/*.sv))
export SDC_FILE              = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND    = slang
export SYNTH_ARGS            = -noabc
export ABC_CLOCK_PERIOD_IN_PS = 40000

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES     = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------
# A sparse core routes in two thirds of the time of one at 45 %
export CORE_UTILIZATION  = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 20
export PLACE_DENSITY     = 0.45

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------
# The cells' fanout limit of 8 holds on the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ------------------------------------------------------------------------------
# Routing and fill
# ------------------------------------------------------------------------------
# Tracks on the cells' own grid, 0.48 um across and 0.42 um up
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Decap cells break rule M1.b beside the fill, so fill cells alone
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

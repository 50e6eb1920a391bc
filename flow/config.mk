# ----------------------------------------------------------------------
# config.mk    stock OpenROAD flow settings for the encoder
# ----------------------------------------------------------------------

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)

# ---------------------------------------------------------------- design

export DESIGN_NAME        = encoder
export DESIGN_NICKNAME    = hubcat_encoder
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(ROOT_DIR)/rtl/encoder.sv
export SDC_FILE           = $(FLOW_DIR)/encoder.sdc
export SYNTH_HDL_FRONTEND = slang

# ABC's area script maps the majority and Gray logic onto two-input NAND
# and NOR gates, which close the raw-to-Gray path at the slow corner where
# the speed script's OR3 ending misses it by about 20 ps.
export ABC_AREA           = 1

# ---------------------------------------------------------------- corners
# The flow repairs every listed corner, not the typical view alone.

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# ---------------------------------------------------------------- floorplan and placement

export CORE_UTILIZATION   = 30
export PLACE_DENSITY      = 0.60

# ---------------------------------------------------------------- clock tree
# The Liberty fanout limit of 8 holds on clock nets too.

export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# ---------------------------------------------------------------- routing
# The platform's tracks miss the cells' grid, so tracks on the cell pitch
# (0.48 um in x, 0.42 um in y) replace them.

export MAKE_TRACKS        = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL      = $(FLOW_DIR)/fastroute.tcl

# Decap cells are left out of the fill.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2

export DESIGN_NAME     = mpd_trim_sar
export DESIGN_NICKNAME = mpd_trim_sar
export PLATFORM        = ihp-sg13g2

export FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/mpd_trim_sar.sv
export SDC_FILE      = $(FLOW_DIR)/mpd_trim_sar.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN
# The ring (4.5 um offset, two 5 um bands, 2 um apart) needs the 17.5 um margin,
# and the core must be wide enough for a TopMetal strap pair beside it.
export DIE_AREA  = 0 0 120 120
export CORE_AREA = 20 20 100 100
export PLACE_DENSITY = 0.55
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# CLOCK TREE
# Liberty allows a fanout of 8, which binds the tree's leaves as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Decap cells placed before detailed routing leave violations, so only plain fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_report.tcl

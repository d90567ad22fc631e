export DESIGN_NAME = elerin_selftest
export DESIGN_NICKNAME = elerin_selftest
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(ELERIN_ROOT)/rtl/elerin_selftest.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(ELERIN_ROOT)/flow/constraint.sdc

# SDC_FILE is unset by the time POST_CTS_TCL runs
export ELERIN_SDC = $(SDC_FILE)

# slow and fast corners, each repaired
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# floorplan
export DIE_AREA = 0 0 150 150
export CORE_AREA = 27.5 27.5 122.5 122.5
export PLACE_DENSITY = 0.5
export MAKE_TRACKS = $(ELERIN_ROOT)/flow/make_tracks.tcl

# clock tree: Liberty's fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(ELERIN_ROOT)/flow/post_cts.tcl

# routing
export FASTROUTE_TCL = $(ELERIN_ROOT)/flow/fastroute.tcl

# fillers go in before detailed routing, where they route clean, and decaps are left out
export FILL_CELLS =
export ELERIN_FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(ELERIN_ROOT)/flow/fill.tcl

# worst slack of each corner, for the bench
export POST_FINAL_REPORT_TCL = $(ELERIN_ROOT)/flow/corner_slack.tcl

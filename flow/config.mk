# tusmix_cal on the stock ORFS flow, with TUSMIX_ROOT and WORK_HOME from flow/run.sh
export DESIGN_NAME = tusmix_cal
export DESIGN_NICKNAME = tusmix_cal
export PLATFORM = ihp-sg13g2

export TUSMIX_ROOT ?= $(abspath $(dir $(DESIGN_CONFIG))/..)
export VERILOG_FILES = $(TUSMIX_ROOT)/rtl/tusmix_cal.sv
export SDC_FILE = $(TUSMIX_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# repair at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2

# floorplan
export CORE_UTILIZATION = 50
export PLACE_DENSITY = 0.65
export CORE_MARGIN = 2.0
export PDN_TCL = $(TUSMIX_ROOT)/flow/pdn.tcl
export MAKE_TRACKS = $(TUSMIX_ROOT)/flow/make_tracks.tcl

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
export FASTROUTE_TCL = $(TUSMIX_ROOT)/flow/fastroute.tcl

# Decap cells are left out, and the fill goes in ahead of detailed routing,
# because fill placed after it is not checked by the router.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(TUSMIX_ROOT)/flow/fill.tcl

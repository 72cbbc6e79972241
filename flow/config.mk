# Codmon controller: ORFS design configuration
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = codmon_ctrl
export DESIGN_NICKNAME = codmon_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/codmon_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/codmon_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners repaired and reported in one session
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05

# Floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# Clock tree: the Liberty fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing tracks on the cells' grid, lighter layer adjustment
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fillers without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Hooks
export PRE_CTS_TCL = $(FLOW_DIR)/pre_cts.tcl
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_report.tcl

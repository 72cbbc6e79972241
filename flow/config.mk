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

# Clock tree: the Liberty fanout limit of 8 binds the tree too. The smallest buffer, no
# latency balancing and no dummy loads, because every clock buffer toggles at 50 MHz. The
# timer's clock gate drives its six flops itself.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers 100 \
  -sink_clustering_size 8 -buf_list sg13g2_buf_1 -root_buf sg13g2_buf_1 -no_insertion_delay \
  -dont_use_dummy_load -clk_nets {clk_ref seq_clk capture_clk}

# Output ports only take buffers: an input buffer on the counter's bits would toggle at the
# ring's rate
export BUFFER_PORTS_ARGS = -outputs

# Routing tracks on the cells' grid, lighter layer adjustment
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fillers without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Hooks
export PRE_CTS_TCL = $(FLOW_DIR)/pre_cts.tcl
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_report.tcl

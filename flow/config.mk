FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
RTL_DIR := $(abspath $(FLOW_DIR)/../rtl)

export DESIGN_NAME = isavex_logic
export DESIGN_NICKNAME = isavex_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(RTL_DIR)/isavex_logic.sv $(RTL_DIR)/isavex_sequencer.sv $(RTL_DIR)/isavex_backend.sv
export SDC_FILE = $(FLOW_DIR)/isavex_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# timing and repair at both ends of the platform's libraries
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.6

# the liberty fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' own grid, which the platform's tracks miss
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# plain fill without the decap cells, placed ahead of the detailed route
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill.tcl

# one thread, like every bench of the sign-off (the same routed figures as on two threads)
export NUM_CORES = 1

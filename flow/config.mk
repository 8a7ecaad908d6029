# ctrl through the stock OpenROAD flow
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
RTL_DIR ?= $(abspath $(FLOW_DIR)/../rtl)

export DESIGN_NAME = ctrl
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(sort $(wildcard $(RTL_DIR)/*.sv))
export SDC_FILE = $(FLOW_DIR)/ctrl.sdc

# The SDC is read again after the clock tree, when SDC_FILE is no longer set.
export CTRL_SDC = $(FLOW_DIR)/ctrl.sdc

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.45
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export PDN_TCL = $(FLOW_DIR)/pdn.tcl
export CORE_MARGIN = 8

# clock tree
# Liberty's fanout limit of 8 holds on the clock nets too, so leaves are clustered by 8 at most.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1

# routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Decap cells are left out of the fill, because placed before detailed routing they break it.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

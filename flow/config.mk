here := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = pheldo_ctrl
export DESIGN_NICKNAME = pheldo_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(here)../rtl/pheldo_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(here)pheldo_ctrl.sdc

# the SDC again after the tree, for budgets against its mean arrival; the flow unsets SDC_FILE by then
export PHELDO_SDC = $(here)pheldo_ctrl.sdc

# repair against both corners at once
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# the Liberty fanout limit of 8 holds for the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(here)post_cts.tcl

# the platform's own tracks miss the cells' grid
export MAKE_TRACKS = $(here)tracks.tcl
export FASTROUTE_TCL = $(here)fastroute.tcl

# fillers without decaps, placed ahead of detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export PRE_DETAIL_ROUTE_TCL = $(here)fill.tcl

# sar_ctrl through the stock flow on ihp-sg13g2

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = sar_ctrl
export DESIGN_NICKNAME = sar_ctrl
export PLATFORM = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(FLOW_DIR)/../rtl/sar_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# repair at both library corners, not only the typical one
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 55
export CORE_ASPECT_RATIO = 1

# The stock 17.5 um margin leaves the core ring's via stacks 1 um from the
# pins, where the router never cleared one spacing error.
export CORE_MARGIN = 22
export PLACE_DENSITY = 0.65

# The platform's tracks miss the cell grid, and the stock layer adjustment
# leaves the router slow, so both are replaced.
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Liberty's fanout limit of 8 holds on the clock too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# no decaps among the fillers
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 1

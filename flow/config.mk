# ORFS design configuration of puf_ctrl on ihp-sg13g2

FLOW_CONFIG_DIR := $(dir $(abspath $(DESIGN_CONFIG)))

export DESIGN_NAME = puf_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(FLOW_CONFIG_DIR)/../rtl/puf_ctrl.sv)
export SDC_FILE = $(FLOW_CONFIG_DIR)puf_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# Floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# Repair at both Liberty corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# Clock tree
# Liberty allows a fanout of 8 on clock nets too, so the leaf clusters stay at 8
# and the root gets buffers every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
# The platform's tracks miss the cell grid, so Metal1 to Metal5 get pitches of
# 0.48 um across and 0.42 um up, with a layer adjustment of 0.3.
export MAKE_TRACKS = $(FLOW_CONFIG_DIR)tracks.tcl
export FASTROUTE_TCL = $(FLOW_CONFIG_DIR)fastroute.tcl

# Fillers without the decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

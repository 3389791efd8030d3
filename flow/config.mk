# DESIGN
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export DESIGN_NAME = nowtap_ctrl
export DESIGN_NICKNAME = nowtap_ctrl
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/nowtap_ctrl.sv)
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# Timing is repaired at both kit corners, not at the typical one alone.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# 20 um around the core holds the power ring.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl

# CLOCK TREE
# The kit's fanout limit of 8 holds on the clock too. With 100 um between buffers the root drove all 16 leaf
# buffers, and 50 um puts a level of buffers between them.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# ROUTING
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill.tcl

export NUM_CORES = 2

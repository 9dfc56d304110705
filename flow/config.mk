# NEWTAP tap logic on the stock ORFS flow, platform ihp-sg13g2.
# Paths count from this file, so the flow can run from any folder.
NEWTAP_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
NEWTAP_ROOT := $(abspath $(NEWTAP_FLOW)/..)

export DESIGN_NAME     = newtap_logic
export DESIGN_NICKNAME = newtap_logic
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(NEWTAP_ROOT)/rtl/newtap_sync.sv \
                       $(NEWTAP_ROOT)/rtl/newtap_reset_sync.sv \
                       $(NEWTAP_ROOT)/rtl/newtap_counter.sv \
                       $(NEWTAP_ROOT)/rtl/newtap_thermometer.sv \
                       $(NEWTAP_ROOT)/rtl/newtap_logic.sv
export SDC_FILE      = $(NEWTAP_FLOW)/constraint.sdc

# repair at both Liberty corners, not only the typical one
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# hold fixed 50 ps past zero
export HOLD_SLACK_MARGIN = 0.05

# Liberty's fanout of 8 binds the tree: leaves of 8 sinks, root buffered every 100 um
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid, and a layer adjustment of 0.3
export MAKE_TRACKS   = $(NEWTAP_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(NEWTAP_FLOW)/fastroute.tcl

# no decap cells in the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# 15,600 um2 of cells from synthesis, 55% of them flip-flops, and 279 pins on
# the edge. 60% leaves room for the tree, the port and hold buffers (72% at the
# end) and routes clean in one pass: a 196 um die. 50% gave 212 um, and 70%
# (184 um, 84% at the end) routed clean too but took half as long again.
export CORE_UTILIZATION = 60
export PLACE_DENSITY    = 0.72

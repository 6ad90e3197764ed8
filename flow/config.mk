export DESIGN_NAME     = hemcyc_ctrl
export DESIGN_NICKNAME = hemcyc_ctrl
export PLATFORM        = ihp-sg13g2

HEMCYC_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
HEMCYC_ROOT := $(abspath $(HEMCYC_FLOW)/..)

# sources
export VERILOG_FILES        = $(HEMCYC_ROOT)/rtl/hemcyc_ctrl.sv
export VERILOG_INCLUDE_DIRS = $(HEMCYC_ROOT)/rtl
export SYNTH_HDL_FRONTEND   = slang
export SDC_FILE             = $(HEMCYC_FLOW)/hemcyc_ctrl.sdc

# the platform takes the period from the SDC's first -period, which there is a variable
export ABC_CLOCK_PERIOD_IN_PS = 50000

# corners
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# IHP's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid, a lighter layer adjustment and fill ahead of detailed routing, each
# written into the run folder by the flow script
export MAKE_TRACKS          = $(WORK_HOME)/make_tracks.tcl
export FASTROUTE_TCL        = $(WORK_HOME)/fastroute.tcl
export PRE_DETAIL_ROUTE_TCL = $(WORK_HOME)/pre_detail_route.tcl

# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Umbrack controller, OpenROAD flow

UMBRACK_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
UMBRACK_ROOT := $(abspath $(UMBRACK_FLOW)/..)

export DESIGN_NAME = umbrack_ctrl
export DESIGN_NICKNAME = umbrack_ctrl
export PLATFORM = sky130hd

# Sources, through the stock read_verilog -sv front end
export VERILOG_FILES = $(sort $(wildcard $(UMBRACK_ROOT)/rtl/*.sv))
export SDC_FILE = $(UMBRACK_FLOW)/constraint.sdc

# The flow unsets SDC_FILE before the post-tree hook, which reads it under this name
export UMBRACK_SDC = $(SDC_FILE)

# Timing corners
# The kit has no view at 1.71 or 1.89 V, so the nearest views outside the supply range are used.
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Synthesis
# The flow reads the first -period of the SDC as picoseconds, so give the fb period here.
export ABC_CLOCK_PERIOD_IN_PS = 5000
export ABC_AREA = 1

# Floorplan and placement
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.45

# A free site beside every cell nearly halves the router's pin access and its clean-up.
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Timing repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Port budgets count from the built tree, so repair after the SDC is read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(UMBRACK_FLOW)/post_cts.tcl

# Routing
# The detailed router finds its own pin access, because an antenna diode that it inserts
# after the first route has none in the global router's, and the second route then stops
# with DRT-0218.
export DETAILED_ROUTE_ARGS = -verbose 1

# msc_logic on ASAP7 through the stock ORFS flow (make -C $FLOW_HOME DESIGN_CONFIG=<this file>)

export PLATFORM = asap7
export DESIGN_NAME = msc_logic
export DESIGN_NICKNAME = msc_logic

MSC_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

# the RTL and the project's own constraints, read in place
export VERILOG_FILES = $(sort $(wildcard $(MSC_ROOT)/rtl/msc_*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(MSC_ROOT)/rtl/msc_logic.sdc

# synthesis at the slow library, repair at both ends
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# in ps, as the SDC
export HOLD_SLACK_MARGIN = 20
export SETUP_SLACK_MARGIN = 0

# floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
# The padding below takes the cells to 55% of the core, the least density global placement accepts.
# Spreading them evenly this way shortens the detailed router's first two passes.
export PLACE_DENSITY = 0.55

# routing layers
# The block needs nothing above M5 (the I/O pins and the top clock layer are on M4 and M5), and without
# M6 and M7 every detailed routing pass searches a smaller grid.
export MAX_ROUTING_LAYER = M5

# One free site beside every cell lets the router work out pin access per cell rather than per row of
# abutting cells, which saves about 50 CPU s in each of global and detailed routing.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

export NUM_CORES = 2

# Controller on IHP SG13G2

# Find the project from this file
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME = controller
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/controller.sv
export SDC_FILE = $(FLOW_DIR)/controller.sdc

# Analyse and repair at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Fix the die and core
# The power ring needs a core of at least 100 um, 20 um inside the die, after the core is
# snapped to the rows and sites.
export DIE_AREA = 0 0 145 145
export CORE_AREA = 20 20 125 125

# Put the routing tracks on the cell grid
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Build the clock tree within the fanout limit
# The Liberty limit of 8 binds the tree too, so every leaf cluster takes at most 8 sinks and
# the root gets buffers along the way.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill with filler cells only, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# Fix the router seed
export OR_SEED = 1

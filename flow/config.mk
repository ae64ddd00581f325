export DESIGN_NAME = stage_code
export DESIGN_NICKNAME = stage_code
export PLATFORM = ihp-sg13g2

FLOW_CONFIG_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES = $(abspath $(FLOW_CONFIG_DIR)/../rtl/stage_code.sv)
export SDC_FILE = $(FLOW_CONFIG_DIR)/constraint.sdc

# CORNERS
# The stock flow repairs one corner unless both views are loaded.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# The platform's power ring needs 17.5 um around the core.
export DIE_AREA = 0 0 95 95
export CORE_AREA = 17.5 17.5 77.5 77.5
export PLACE_DENSITY = 0.5
export MAKE_TRACKS = $(FLOW_CONFIG_DIR)/tracks.tcl

# CLOCK TREE
# Liberty limits every net to a fanout of 8, the clock too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
export FASTROUTE_TCL = $(FLOW_CONFIG_DIR)/fastroute.tcl
export DETAILED_ROUTE_END_ITERATION = 8

# FILL
# Fillers without decap cells, as advised for this kit in signoff's closing notes.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 1

# RUN TIME
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 0
export NUM_CORES = 2

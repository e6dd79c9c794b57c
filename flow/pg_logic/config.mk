# PaceGuard logic on the stock flow

export PG_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export PG_ROOT := $(abspath $(PG_FLOW_DIR)/../..)

export DESIGN_NAME = pg_logic
export DESIGN_NICKNAME = pg_logic
export PLATFORM = ihp-sg13g2

# Sources
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PG_ROOT)/rtl/pg_logic.sv
export SDC_FILE = $(PG_FLOW_DIR)/constraint.sdc

# Repair at both of the kit's corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# Clock tree
# Liberty allows a fanout of 8, clock nets included, so the leaf clusters stay at 8 sinks.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
# The platform's tracks miss the cells' grid of 0.48 by 0.42 um, so Metal1 to Metal5 get tracks on that grid.
export MAKE_TRACKS = $(PG_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(PG_FLOW_DIR)/fastroute.tcl

# Fillers only, because decap cells placed after routing can break spacing to the wires
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Final timing at each corner, for the flow script
export POST_FINAL_REPORT_TCL = $(PG_FLOW_DIR)/corner_slack.tcl

# idac8_logic flow configuration

IDAC8_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
IDAC8_ROOT := $(abspath $(IDAC8_FLOW)/../..)

# Design and sources
export DESIGN_NAME = idac8_logic
export DESIGN_NICKNAME = idac8_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(IDAC8_ROOT)/rtl/idac8_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(IDAC8_FLOW)/constraint.sdc

# Time both Liberty corners
# Repair and the final report see the slow and the fast library together.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# Clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_CLUSTER_DIAMETER = 50
export CTS_BUF_DISTANCE = 100

# Routing grid and congestion
export MAKE_TRACKS = $(IDAC8_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(IDAC8_FLOW)/fastroute.tcl

# Fill without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Report each corner's slack after the final timing
export POST_FINAL_REPORT_TCL = $(IDAC8_FLOW)/corner_slack.tcl

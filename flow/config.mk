FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

# DESIGN
export PLATFORM = ihp-sg13g2
export DESIGN_NAME = crest_cal
export DESIGN_NICKNAME = crest_cal
export VERILOG_FILES = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# SYNTHESIS
# Yosys's generic ABC pass stalls in &fraig on the engine's multipliers, so it
# is left out and the mapping pass optimises alone. At 40 MHz the area script
# is enough, and its buffers are dropped at the floorplan.
export SYNTH_ARGS = -noabc
# Radix-4 Booth multipliers and Yosys's own carry-lookahead adders in place of
# the platform's Kogge-Stone ones. At 40 MHz the period allows it, and the
# engine shrinks from about 33,000 to 21,000 cells.
export SYNTH_OPERATIONS_ARGS = -booth
export ABC_AREA = 1
export REMOVE_ABC_BUFFERS = 1

# CORNERS
# Timing is repaired at both extremes, so the hold fixes made for the fast
# corner are seen by the slow one and the reverse.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 55
export PLACE_DENSITY = 0.62
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# CLOCK TREE
# The library's fanout limit of 8 holds on the clock nets as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# Trim search logic flow settings

TRIM_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME     = efpa_trim_sar
export DESIGN_NICKNAME = efpa_trim_sar
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(abspath $(TRIM_FLOW_DIR)/../rtl/efpa_trim_sar.sv)
export SDC_FILE           = $(TRIM_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Time both corners in every repair step
export CORNERS = slow fast

# Floorplan
# The platform's power ring needs a core of 100 um or more, with 20 um left
# for it inside the die, so the block is far larger than its cells.
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.60

# Routing tracks on the cells' own grid
export MAKE_TRACKS   = $(TRIM_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(TRIM_FLOW_DIR)/fastroute.tcl

# Clock tree
# Liberty's fanout limit of 8 binds the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.3

# Filler
# Decap cells break rule M1.b in the kit's DRC, so only fill cells are placed.
export USE_FILL   = 1
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

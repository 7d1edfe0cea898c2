# sp4t_sequencer on the stock OpenROAD flow (ihp-sg13g2)

export DESIGN_NAME = sp4t_sequencer
export PLATFORM = ihp-sg13g2

SEQUENCER_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(SEQUENCER_FLOW_DIR)/..)

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_DIR)/rtl/sp4t_sequencer.sv
export SDC_FILE = $(SEQUENCER_FLOW_DIR)/sp4t_sequencer.sdc
export ABC_CLOCK_PERIOD_IN_PS = 4000

# Corners
# The flow repairs timing at every corner listed here. The hold margin keeps the repaired paths a
# little clear of zero after routing.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# Floorplan
# The platform's power grid puts TopMetal1 straps 75.6 um apart from 13.6 um in, and needs a core
# about 54 um wide for them. At 40% the core came to 51 um and pdngen stopped (PDN-0185), so we
# take 30%, which gives a 58 um core in a 94 um die.
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.60

# The platform's tracks miss the cells' pin grid, so ours run at the site width (0.48 um) across
# and a ninth of the row (0.42 um) up on Metal1 to Metal5.
export MAKE_TRACKS = $(SEQUENCER_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(SEQUENCER_FLOW_DIR)/fastroute.tcl

# Clock tree
# The Liberty's fanout limit of 8 applies to the clock too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair after the tree runs from our own hook, once the SDC is read again with propagated
# clocks. SDC_FILE is no longer set at that stage, so the hook gets the path under its own name.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQUENCER_FLOW_DIR)/post_cts.tcl
export SEQUENCER_SDC = $(SDC_FILE)

# Fill without the platform's decap cells, as the sign-off tool's notes on closing advise for this
# kit (ihp-sg13g2 part).
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# ORFS design configuration of the ADC sequencer on IHP SG13G2

FLOW_DESIGN_DIR := $(realpath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT := $(realpath $(FLOW_DESIGN_DIR)/..)

export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DESIGN_DIR)/sequencer.sdc

# Timing at both Liberty corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# Tracks on the cells' grid
# make_tracks adds to a layer's grid instead of replacing it, so our tracks
# come in through MAKE_TRACKS. The platform's FASTROUTE_TCL would set its own
# adjustment, so it is cleared and the flow applies ROUTING_LAYER_ADJUSTMENT.
export MAKE_TRACKS = $(FLOW_DESIGN_DIR)/tracks.tcl
export FASTROUTE_TCL =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# Clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair once the tree is built, against propagated clocks
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DESIGN_DIR)/post_cts.tcl
export SEQUENCER_SDC = $(FLOW_DESIGN_DIR)/sequencer.sdc

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

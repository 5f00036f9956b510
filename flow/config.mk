FLOW_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = gleq_pd_pair
export PLATFORM = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_DIR)/rtl/gleq_pd_pair.sv $(PROJECT_DIR)/rtl/gleq_pd.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# timing at both library corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# the power ring needs a core of 100 um or more, 20 um inside the die
export DIE_AREA = 0 0 160 160
export CORE_AREA = 20 20 140 140

# spread out, so that the detailed router starts with fewer violations
export PLACE_DENSITY = 0.4

# clock tree: the fanout limit of 8 binds its leaves too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# routing tracks on the cells' grid, with a layer adjustment of 0.3
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# decap cells break M1.b in the kit's deck
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

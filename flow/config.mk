# Stock flow settings for cal_sar

export DESIGN_NAME = cal_sar
export DESIGN_NICKNAME = cal_sar
export PLATFORM = ihp-sg13g2

FLOW_FILES := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
PROJECT := $(patsubst %/,%,$(dir $(FLOW_FILES)))

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT)/rtl/cal_sar.sv
export SDC_FILE = $(FLOW_FILES)/cal_sar.sdc

# Time and repair both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Make the core 100 um or more on a side, which the kit's power grid needs, with its ring outside
export DIE_AREA = 0 0 141.12 143.64
export CORE_AREA = 20.16 18.9 120.96 124.74
export PLACE_DENSITY = 0.4

# Keep the clock tree within the kit's fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Put the tracks on the cells' grid and ease global routing
export MAKE_TRACKS = $(FLOW_FILES)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_FILES)/fastroute.tcl

# Fill the rows without decap cells, and fill the metal to density
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 1

# Write each corner's worst setup and hold slack after the final report
export POST_FINAL_REPORT_TCL = $(FLOW_FILES)/corner_slack.tcl

export DESIGN_NAME = ennaf_cal
export PLATFORM = ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/ennaf_cal.sv)
export SDC_FILE = $(FLOW_DIR)/ennaf_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# timed and repaired at both extremes, not at typical alone
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# the Liberty fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' own grid
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# decap cells draw Metal1 inside the row, and the fill goes in after routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corners.tcl

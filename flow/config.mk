# ORFS configuration of the decoder on ihp-sg13g2

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME     = soaquad_decoder
export DESIGN_NICKNAME = soaquad_decoder
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/soaquad_decoder.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/soaquad_decoder.sdc

# slow and fast corners, both repaired
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.6

# The platform's tracks are off the cell grid, so we lay our own and lower the
# global router's layer adjustment to match.
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Liberty's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# decap cells left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

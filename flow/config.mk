export DESIGN_NAME = band_select
export PLATFORM    = ihp-sg13g2

export FLOW_DIR     := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
export PROJECT_ROOT := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/band_select.sv
export SDC_FILE       = $(FLOW_DIR)/band_select.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
export CORNERS = slow fast

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# tracks on the cell grid, and routing layer adjustment
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Clock tree within the fanout limit of 8. With 58 sinks on clk the H-tree splits into 16 leaves,
# so buffers every 36 um keep the root from driving all of them.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 36

# timing repair
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

# fill without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

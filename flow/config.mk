# ORFS design configuration for sar_cal on ihp-sg13g2; SAR_ROOT is set by sar_flow.sh
export DESIGN_NAME = sar_cal
export DESIGN_NICKNAME = sar_cal
export PLATFORM = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(SAR_ROOT)/rtl/sar_cal.sv
export SDC_FILE = $(SAR_ROOT)/flow/sar_cal.sdc

# floorplan
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.60

# repair at both corners, with some hold margin
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Liberty allows a fanout of 8, and that binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The platform's tracks miss the cell grid, so we lay our own and relax the layer adjustment.
export MAKE_TRACKS = $(SAR_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(SAR_ROOT)/flow/fastroute.tcl

# no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

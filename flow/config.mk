# umbic_ctrl on sg13g2_stdcell through the stock ORFS flow

export DESIGN_NAME = umbic_ctrl
export DESIGN_NICKNAME = umbic_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(UMBIC_ROOT)/rtl/umbic_ctrl.sv
export SDC_FILE = $(UMBIC_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# floorplan
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.6

# The flow repairs one corner unless it is given both.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# The Liberty fanout limit of 8 binds the clock tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' own grid, which routes in a third of the time of the platform's.
export MAKE_TRACKS = $(UMBIC_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(UMBIC_ROOT)/flow/fastroute.tcl

# Decap cells are left out of the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 1

# OpenROAD flow for the calibration logic on ihp-sg13g2

export PROJECT_ROOT := $(realpath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME = cal_sar
export DESIGN_NICKNAME = cal_sar
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/cal_sar.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# The stock flow repairs one corner unless both are named.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Liberty limits fanout to 8, and that binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# decap cells left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Tracks on the cells' grid and a lighter global-routing adjustment cut routing time.
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

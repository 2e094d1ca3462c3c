# tune_ctrl in the kit's stock OpenROAD flow
export DESIGN_NAME = tune_ctrl
export PLATFORM = ihp-sg13g2

TUNE_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(TUNE_FLOW)/../rtl/tune_ctrl.sv
export SDC_FILE = $(TUNE_FLOW)/tune_ctrl.sdc
# Read again after the clock tree, because the SDC that each stage writes drops the derate
export TUNE_SDC = $(SDC_FILE)

# Timed at the slow and fast Liberty corners together
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.65

export HOLD_SLACK_MARGIN = 0.05
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# Timing repair runs after the clock tree in post_cts.tcl, with the project's SDC
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(TUNE_FLOW)/post_cts.tcl

export MAKE_TRACKS = $(TUNE_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(TUNE_FLOW)/fastroute.tcl

# No decap cells, so the fill is the plain fillers
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export PLATFORM = ihp-sg13g2
export DESIGN_NAME = tune_ctrl

TUNE_CTRL_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

export VERILOG_FILES = $(TUNE_CTRL_DIR)/../rtl/tune_ctrl.sv
export SDC_FILE = $(TUNE_CTRL_DIR)/tune_ctrl.sdc
# the flow unsets SDC_FILE before the tree is built, so post_cts.tcl finds the constraints under this name
export TUNE_CTRL_SDC = $(SDC_FILE)

# slow and fast corners, both repaired
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# The platform's power grid needs a core about 55 um wide for its TopMetal1 straps, far more than the
# cells fill.
export CORE_UTILIZATION = 15
export PLACE_DENSITY = 0.6

# Liberty's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(TUNE_CTRL_DIR)/post_cts.tcl

# The platform's tracks are off the cells' grid, which slows the router.
export MAKE_TRACKS = $(TUNE_CTRL_DIR)/tracks.tcl
export FASTROUTE_TCL = $(TUNE_CTRL_DIR)/fastroute.tcl

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Conversion control through the stock ORFS flow on ihp-sg13g2

export DESIGN_NAME = weydet_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/weydet_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DESIGN_DIR)/weydet_ctrl.sdc

# SDC_FILE is gone by the time the tree is built, so the hook reads this one
export WEYDET_SDC = $(SDC_FILE)

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# Clock tree
# The Liberty fanout limit of 8 holds on the clock nets too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing is repaired after the tree, with port budgets read again on the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl

# Routing
export MAKE_TRACKS = $(DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# Fill without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

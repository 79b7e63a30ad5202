# KAHTI logic on ihp-sg13g2

export DESIGN_NAME = kahti_logic
export DESIGN_NICKNAME = kahti_logic
export PLATFORM = ihp-sg13g2

# read the RTL and constraints
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(KAHTI_RTL)
export SDC_FILE = $(KAHTI_FLOW)/constraint.sdc
export KAHTI_SDC = $(KAHTI_FLOW)/constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 10000

# time both corners
export CORNERS = slow fast
export NUM_CORES = 2
export OR_SEED = 1

# size the floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(KAHTI_FLOW)/tracks.tcl

# build the clock tree
# Liberty's fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# repair timing once the tree is built
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(KAHTI_FLOW)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# route
export FASTROUTE_TCL = $(KAHTI_FLOW)/fastroute.tcl

# fill
# Fill after routing takes no decap cells, which are clean only when placed before
# detailed routing.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# report slack at each corner and unrouted nets
export POST_FINAL_REPORT_TCL = $(KAHTI_FLOW)/final_figures.tcl

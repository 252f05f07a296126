# Stock ORFS configuration of the trim search on ihp-sg13g2 (flow/trim_search.sh runs it)
TRIM_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
TRIM_ROOT := $(patsubst %/,%,$(dir $(TRIM_FLOW)))

export DESIGN_NAME = trim_search
export PLATFORM = ihp-sg13g2

# SystemVerilog through Yosys's built-in slang front end; SETTLE_CYCLES keeps its default
export VERILOG_FILES = $(TRIM_ROOT)/rtl/trim_search.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(TRIM_FLOW)/trim_search.sdc

# Slow and fast corners, with the platform's SLOW_LIB_FILES and FAST_LIB_FILES
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# The power ring needs a core of 100 um or more, 20 um inside the die
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid and a lighter global-route layer adjustment
export MAKE_TRACKS = $(TRIM_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(TRIM_FLOW)/fastroute.tcl

# Decap cells break rule M1.b, so fill with fill cells alone
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Port delays follow the built tree. SDC_FILE is unset by the time the CTS step
# runs, so the post-CTS script finds the SDC under its own name.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(TRIM_FLOW)/post_cts.tcl
export TRIM_SDC = $(TRIM_FLOW)/trim_search.sdc

# Worst slack at each corner, written beside the finish report
export POST_FINAL_REPORT_TCL = $(TRIM_FLOW)/corner_slack.tcl

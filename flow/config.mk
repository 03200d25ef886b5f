# novrlm logic on asap7

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
RTL_DIR := $(abspath $(FLOW_DIR)/../rtl)

export PLATFORM = asap7
export DESIGN_NAME = novrlm_logic
export DESIGN_NICKNAME = novrlm

# Sources
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(RTL_DIR)/*.sv))
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export NOVRLM_SDC = $(FLOW_DIR)/constraint.sdc

# Corners
# Synthesis maps on the slow corner, and every repair step sees both.
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# Floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
# The low placement density leaves room between cells. It cut the violations after the first
# pass of detailed routing from 723 to 644, and the passes after the second from about 3.5
# to 1.3 CPU minutes.
export PLACE_DENSITY = 0.40
export IO_CONSTRAINTS = $(FLOW_DIR)/pins.tcl

# Pin access
# One free site on each side of every cell keeps neighbours from abutting. The router
# checks the access points of every pair of abutting cells against each other, which
# took about 100 of the 126 CPU seconds of pin access in global routing.
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Detailed routing
# The router reuses the access points that global routing stored in the database
# instead of computing them a second time. The other arguments are the stock ones.
export DETAILED_ROUTE_ARGS = -no_pin_access -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5

# Ports
# Port buffers stay out. One on clk_word hides the word clock from the tree builder, and
# one on each symbol output costs 20 ps of the 131 ps window.
export DONT_BUFFER_PORTS = 1

# Timing repair
export HOLD_SLACK_MARGIN = 10
export SETUP_SLACK_MARGIN = 5
export TNS_END_PERCENT = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# Cells
# Super-low-threshold cells keep clock insertion, clock-to-output and the pin wire of the
# symbol flops inside the 131 ps window at the slow corner.
export ASAP7_USE_VT = SLVT

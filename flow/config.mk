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

# Routing layers
# Signals route on M2 to M5. Global routing used at most 27% of M2 and 5% of M4 and put
# nothing on M6 or M7, and with two fewer layers the detailed router's grid is smaller:
# its first pass on the same placement took 332 CPU s instead of 429 s.
export MAX_ROUTING_LAYER = M5

# Detailed routing
# The router reuses the access points that global routing stored in the database
# instead of computing them a second time, and stops before its first pass, so that
# route_passes.tcl can run the passes (see there).
export DETAILED_ROUTE_ARGS = -no_pin_access -single_step_dr -verbose 1
export POST_DETAIL_ROUTE_TCL = $(FLOW_DIR)/route_passes.tcl

# Ports
# Port buffers stay out. One on clk_word hides the word clock from the tree builder, and
# one on each symbol output costs 20 ps of the symbol window.
export DONT_BUFFER_PORTS = 1

# Reports
# The stock metrics reports of each stage are left out: the script times the routed
# layout itself at both corners, and nothing reads those reports.
export SKIP_REPORT_METRICS = 1

# Timing repair
export HOLD_SLACK_MARGIN = 10
export SETUP_SLACK_MARGIN = 5
export TNS_END_PERCENT = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# Cells
# Super-low-threshold cells keep clock insertion, clock-to-output and the pin wire of the
# symbol flops inside the symbol window at the slow corner.
export ASAP7_USE_VT = SLVT

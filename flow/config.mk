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
export PLACE_DENSITY = 0.50
export IO_CONSTRAINTS = $(FLOW_DIR)/pins.tcl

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

# pll_ctrl through the stock OpenROAD flow on asap7

FLOW_DIR     := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_ROOT := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export PLATFORM    = asap7
export DESIGN_NAME = pll_ctrl
export DESIGN_NICKNAME = pll_ctrl

export VERILOG_FILES = $(addprefix $(PROJECT_ROOT)/,$(shell cat $(PROJECT_ROOT)/rtl/sources.f))
export SDC_FILE      = $(FLOW_DIR)/pll_ctrl.sdc

# Yosys's own reader refuses an import in a module header
export SYNTH_HDL_FRONTEND = slang

# The half adder HAxp5 has an arc from an output, which crashes hold repair after the tree
# (ODB-1200), so adders are left to the gates.
export ADDER_MAP_FILE =

# synthesis at the slow corner, timing at both
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# repair a little past zero, since the repair and the final extraction differ
export HOLD_SLACK_MARGIN  = 15
export SETUP_SLACK_MARGIN = 15

export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/report.tcl

export PLATFORM    = asap7
export DESIGN_NAME = rx_logic
export DESIGN_NICKNAME = rx_logic

export FLOW_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export PROJECT_ROOT := $(abspath $(FLOW_ROOT)/..)

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SDC_FILE      = $(FLOW_ROOT)/rx_logic.sdc
export RX_LOGIC_SDC  = $(SDC_FILE)

# synthesis on the slow library; timing repaired and reported at both corners
export CORNER  = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55

export HOLD_SLACK_MARGIN  = 5
export SETUP_SLACK_MARGIN = 5

# the clock tree changes the port budgets: timing is repaired after the SDC is read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_ROOT)/rx_logic.tcl
export POST_FINAL_REPORT_TCL = $(FLOW_ROOT)/rx_logic.tcl

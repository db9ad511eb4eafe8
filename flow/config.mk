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

# detailed routing reuses the pin access that global routing computed and stored in the database
# instead of computing it again (about 250 CPU-s; in a trial the routed design came out the same
# to the byte); the other arguments are those the stock flow gives this design (its default of
# 64 iterations, verbose 1, a DRC report every 5 iterations)
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access

# the stock flow's metric reports after each step (timing paths, clock skew, design rules and
# power at both corners) are read by nothing here: skipped at every step. In a trial they cost
# about 220 CPU-s, 97 of them after the clock tree, and the routed design came out the same to
# the byte without them. rx_logic.tcl makes what the bench reads of the final one: the power at
# each corner and the cells' count and area
export SKIP_REPORT_METRICS = 1

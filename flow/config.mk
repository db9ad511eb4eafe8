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

# 40 % and 0.55 kept. Trials of the flow bench for its CPU, run alone on two threads of this
# project's 8-core host, where these settings took 959 CPU-s (the two-core clean-clone run of
# 900dc74 spent 1686 on the same work, every flow figure the same), detailed routing 653 of them:
# - 50 % and 0.65 (core 1392 against 1736 um2): 1333 CPU-s; detailed routing's two full passes
#   cost the same (273 and 304 CPU-s) on the smaller core, then 17 violations took a stubborn-tiles
#   pass of 198 CPU-s (1002 in all). All flow rows met.
# - a site of cell padding in detailed placement (CELL_PAD_IN_SITES_DETAIL_PLACEMENT 1): pin
#   access in global routing 96 to 13 CPU-s, but 108 violations after routing's second pass against
#   59 (M1 spacing 40 against 8) and a stubborn-tiles pass of 183 CPU-s for the last 2: 1052 CPU-s
#   in all. All flow rows met, hold at the fast library 0.0048 ns.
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
# Routing stays on the kit's M2 to M7 (M6 and M7 carry no wire). In a trial, M2 to M5
# (MAX_ROUTING_LAYER M5) took 982 CPU-s against 959: routing's first pass 292 to 257 CPU-s, its
# second 282 to 287, its third 51 to 115. This OpenROAD refuses -top_routing_layer here (DRT-0510:
# the layers come from set_routing_layers, which the floorplan step gives). Routing's second pass
# costs about as much as its first (282 against 292 CPU-s): the first leaves 1166 violations spread
# over the block, about 440 of them rechecks on tile edges, and the second reroutes every tile that
# holds one

# the stock flow's metric reports after each step (timing paths, clock skew, design rules and
# power at both corners) are read by nothing here: skipped at every step. In a trial they cost
# about 220 CPU-s, 97 of them after the clock tree, and the routed design came out the same to
# the byte without them. rx_logic.tcl makes what the bench reads of the final one: the power at
# each corner and the cells' count and area
export SKIP_REPORT_METRICS = 1

# rolux_cal: ORFS design configuration (sky130hd)
# Run through benches/logic_flow.py, which calls the stock Makefile with DESIGN_CONFIG set to this file.
ROLUX_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROLUX_ROOT := $(abspath $(ROLUX_FLOW)/..)

export DESIGN_NAME = rolux_cal
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(ROLUX_ROOT)/rtl/rolux_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(ROLUX_FLOW)/rolux_cal.sdc

# both library corners in every timing repair (names as signoff's sky130hd corners)
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# port budgets count from the tree's mean arrival: the SDC is read again once the tree is built
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(ROLUX_FLOW)/post_cts.tcl
export ROLUX_SDC    = $(SDC_FILE)

# a fixed die, about 42 % filled by the logic and its port buffers. At 30 % (a 138 um die) a met4
# stripe's via stack lay beside the met3 pins of the right edge, and the router did not converge.
export DIE_AREA      = 0 0 120 120
export CORE_AREA     = 1.38 2.72 118.68 116.96
export PLACE_DENSITY = 0.60
export NUM_CORES     = 2
# a block this small routes clean in a few iterations; a stubborn one then ends with its count
export DETAILED_ROUTE_END_ITERATION = 20

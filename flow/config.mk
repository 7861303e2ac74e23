# rolux_logic: ORFS design configuration (sky130hd)
# Run through benches/logic_flow.py, which calls the stock Makefile with DESIGN_CONFIG set to this file.
ROLUX_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROLUX_ROOT := $(abspath $(ROLUX_FLOW)/..)

export DESIGN_NAME = rolux_logic
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(ROLUX_ROOT)/rtl/rolux_logic.sv $(ROLUX_ROOT)/rtl/rolux_cal.sv \
                            $(ROLUX_ROOT)/rtl/rolux_sinc3.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(ROLUX_FLOW)/rolux_logic.sdc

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

# a square core sized for 42 % of it filled by the synthesized cells, before port buffers and repair
export CORE_UTILIZATION  = 42
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60
export NUM_CORES         = 2
# a block this small routes clean in a few iterations; a stubborn one then ends with its count
export DETAILED_ROUTE_END_ITERATION = 20

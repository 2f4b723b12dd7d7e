# Calibration logic on sky130hd

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
RTL_DIR := $(abspath $(FLOW_DIR)/../rtl)
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = stage_logic
export PLATFORM = sky130hd

# Read the synthesisable sources only, never the simulation wrapper
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(RTL_DIR)/stage_logic.sv $(RTL_DIR)/cal_sequencer.sv \
    $(RTL_DIR)/cal_engine.sv $(RTL_DIR)/corrector.sv
export SDC_FILE = $(FLOW_DIR)/stage_logic.sdc
export LOGIC_SDC = $(FLOW_DIR)/stage_logic.sdc
export IO_CONSTRAINTS = $(FLOW_DIR)/pins.tcl

# Repair setup and hold at both corners, not only the typical one
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Give the falling-edge registers a short clock of their own, then repair
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export POST_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/post_grt.tcl

# Let the control registers drive their ports without a buffer
export BUFFER_PORTS_ARGS = -inputs

# Spread the cells, which cut the router's first-pass violations by a fifth
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.45

# Route on the access points that global routing found
# The stock detailed route finds them again, several CPU minutes each time.
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access

# Leave a site between cells, which halves the router's pin access time
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Keep nor2b_1 out of the netlist
# The router reached the li1 output pin of one nor2b_1 with a via that
# passed its own checks, but check_drc on the routed layout flagged it as an
# li1 overlap too narrow (NS Metal), in the same place with and without
# padding, and again after the net was routed afresh.
export DONT_USE_CELLS += sky130_fd_sc_hd__nor2b_1

CAL_FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
CAL_LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = fesk_cal
export PLATFORM = sky130hd
export VERILOG_FILES = $(abspath $(CAL_FLOW_DIR)/../rtl/fesk_cal.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(CAL_FLOW_DIR)fesk_cal.sdc

# The platform's adder map builds code_a + result + 1 as a ripple of full-adder cells, 0.75 ns
# each at the slow corner, on the path from cmp to trim. ABC's own adder is faster.
export ADDER_MAP_FILE :=

# Cells with four PMOS in series are slow at the slow corner (an or4b_4 took 1.02 ns on the same
# path), and ABC picks cells by the typical Liberty. The platform adds its own list to this one.
export DONT_USE_CELLS = sky130_fd_sc_hd__or4_* sky130_fd_sc_hd__or4b_* sky130_fd_sc_hd__or4bb_* \
    sky130_fd_sc_hd__nor4_* sky130_fd_sc_hd__nor4b_* sky130_fd_sc_hd__nor4bb_*

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CAL_LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CAL_LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export CORE_UTILIZATION = 40
export CORE_MARGIN = 2

# REPAIR
# The flow times both corners in one session, and the bench times each corner alone after the
# final extraction, so both repairs aim 100 ps past zero.
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# The port delays count from the clock tree's mean arrival, which exists only once the tree
# is built. Repair after CTS therefore runs in our own hook, after the SDC is read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CAL_FLOW_DIR)post_cts.tcl
export FESK_CAL_SDC = $(SDC_FILE)

# RUN
export OR_SEED = 7
export NUM_CORES = 1

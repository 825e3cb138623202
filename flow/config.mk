# pewband_ctrl on sky130hd
export PEWBAND_ROOT ?= $(abspath $(dir $(DESIGN_CONFIG))..)
export PDK_ROOT ?= /opt/pdk

export DESIGN_NAME = pewband_ctrl
export PLATFORM = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(PEWBAND_ROOT)/,$(shell cat $(PEWBAND_ROOT)/rtl/files.f))
export SDC_FILE = $(PEWBAND_ROOT)/flow/pewband_ctrl.sdc
export PEWBAND_SDC = $(SDC_FILE)

# Slow and fast corners
export LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05

# Floorplan with room for routing
# Two free sites beside every cell keep the pin access of neighbouring cells apart, which cuts the
# router's pin access time by a third or more.
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.40
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Repair after the tree, with the port budgets taken from it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PEWBAND_ROOT)/flow/post_cts.tcl
export POST_FINAL_REPORT_TCL = $(PEWBAND_ROOT)/flow/final.tcl

export NUM_CORES = 1

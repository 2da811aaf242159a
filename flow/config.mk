# boaflash_logic through the stock OpenROAD flow on sky130hd (flow/run.py)
FLOW_DIR    := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME     = boaflash_logic
export DESIGN_NICKNAME = boaflash_logic
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(PROJECT_DIR)/rtl/boaflash_logic.sv \
                            $(PROJECT_DIR)/rtl/boaflash_ctrl.sv \
                            $(PROJECT_DIR)/rtl/boaflash_enc.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
# Yosys's own reader: read_slang takes no flop with both an asynchronous set and clear, which
# the sleep synchroniser is

# Comparator count, 15 or 31 (flow/run.py --comparators)
COMPARATORS ?= 15
export VERILOG_TOP_PARAMS = COMPARATORS $(COMPARATORS)

# Synthesis
#
# ORFS reads the period from the SDC as picoseconds, but sky130hd's Liberty counts in
# nanoseconds, so the 1 us period is given to ABC here.
export ABC_CLOCK_PERIOD_IN_PS = 1000000
export ABC_AREA               = 1

# Corners that the flow repairs
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan and placement
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60

# Timing repair
export HOLD_SLACK_MARGIN  = 0.2
export SETUP_SLACK_MARGIN = 0
export TNS_END_PERCENT    = 100

# One thread, so that a run repeats
export NUM_CORES = 1

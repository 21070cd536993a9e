# dco_logic on sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
CELL_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = dco_logic
export DESIGN_NICKNAME = dco_logic
export PLATFORM = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_DIR)/rtl/mask_gen.sv $(PROJECT_DIR)/rtl/counter.sv \
                       $(PROJECT_DIR)/rtl/estimator.sv $(PROJECT_DIR)/rtl/deviation.sv \
                       $(PROJECT_DIR)/rtl/modulation.sv $(PROJECT_DIR)/rtl/dither.sv \
                       $(PROJECT_DIR)/rtl/fraction_crossing.sv $(PROJECT_DIR)/rtl/dco_logic.sv
export SDC_FILE = $(FLOW_DIR)/dco_logic.sdc

# Leave adders to abc, because the ripple-carry map misses the DIV16 period at slow
export ADDER_MAP_FILE :=

# The SDC's first clock is REF, so give abc the DIV16 period
export ABC_CLOCK_PERIOD_IN_PS = 5333

# Timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Reported beside them, since the slow cells are slower cold than hot at 1.60 V
export COLD_LIB_FILES = $(CELL_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib

# Floorplan
# Spread the cells, because the divider's wide adders packed at a density of 0.6
# left thousands of metal1 shorts for the detailed router.
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.45

# Write each corner's worst slack after the final report
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl

export DESIGN_NAME = lsar_ctrl
export DESIGN_NICKNAME = lsar_ctrl
export PLATFORM = sky130hd

PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
CELL_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# SOURCES
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/lsar_ctrl.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc

# CORNERS
# Nearest views to slow_cold (ss, -40 C, 1.62 V) and fast_hot (ff, 105 C, 1.98 V)
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export DIE_AREA = 0 0 80 80
export CORE_AREA = 5 5 75 75
export PLACE_DENSITY = 0.5

export NUM_CORES = 2

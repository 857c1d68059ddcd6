# Trim register on sky130hd

export DESIGN_NAME = trim_reg
export DESIGN_NICKNAME = trim_reg
export PLATFORM = sky130hd

export VERILOG_FILES = $(TRIM_REG_ROOT)/rtl/trim_reg.sv
export SDC_FILE = $(TRIM_REG_ROOT)/flow/trim_reg.sdc
export SYNTH_HDL_FRONTEND = slang

# repair both library corners
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# keep the floorplan small
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.5

export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.2

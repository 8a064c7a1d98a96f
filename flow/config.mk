# sicring_ctrl on sky130hd
export DESIGN_NAME = sicring_ctrl
export DESIGN_NICKNAME = sicring_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export VERILOG_INCLUDE_DIRS = $(PROJECT_ROOT)/rtl
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_ROOT)/flow/sicring_ctrl.sdc

# Floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55

# Slow and fast corners for repair and timing
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Magic's full DRC finds licon.8a inside these kit cells, so the flow never places them
export DONT_USE_CELLS += sky130_fd_sc_hd__a2111oi_0 sky130_fd_sc_hd__buf_16 \
    sky130_fd_sc_hd__clkdlybuf4s15_1 sky130_fd_sc_hd__clkdlybuf4s18_1

# Repair margins
export HOLD_SLACK_MARGIN = 0.15
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

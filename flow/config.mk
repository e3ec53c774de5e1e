export DESIGN_NAME = kautrim_ctrl
export DESIGN_NICKNAME = kautrim_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(KAUTRIM_ROOT)/rtl/kautrim_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(KAUTRIM_ROOT)/flow/kautrim_ctrl.sdc

# the macro's range is 1.7 to 1.95 V and -40 to 125 C: the slowest library at or below 1.7 V
# (cold, where these cells are slower at 1.6 V) and the fastest at 1.95 V (hot)
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# 220 pins set the die, not the cells
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# cal_sar through the stock flow on sky130hd
# AGRIM_ROOT is the project's root; flow/cal_sar.tcl sets it and runs the flow in a work folder.

export DESIGN_NAME     = cal_sar
export DESIGN_NICKNAME = cal_sar
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(AGRIM_ROOT)/rtl/cal_sar.sv
export SDC_FILE           = $(AGRIM_ROOT)/flow/cal_sar.sdc
export SYNTH_HDL_FRONTEND = slang

# floorplan: 49 cells after synthesis, so a fixed small core
export DIE_AREA     = 0 0 60 60
export CORE_AREA    = 5 5 55 55
export PLACE_DENSITY = 0.45

# repair at both timing corners
SC_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(SC_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(SC_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.2

# fixed seeds, two threads
export NUM_CORES = 2
export OR_SEED   = 1

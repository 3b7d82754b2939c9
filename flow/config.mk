export DESIGN_NAME = bluvane_cal
export DESIGN_NICKNAME = bluvane_cal
export PLATFORM = sky130hd

export VERILOG_FILES = $(BLUVANE_ROOT)/rtl/bluvane_trim_pkg.sv $(BLUVANE_ROOT)/rtl/bluvane_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(BLUVANE_ROOT)/flow/bluvane_cal.sdc

# SDC_FILE is gone from the environment when POST_CTS_TCL runs, so the path goes under a name of our own.
export BLUVANE_SDC = $(SDC_FILE)

# CORNERS
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export DIE_AREA = 0 0 100 100
export CORE_AREA = 10 10 90 90
export PLACE_DENSITY = 0.50

# TIMING REPAIR
# Port budgets count from the built tree, so repair after CTS runs in POST_CTS_TCL once the SDC is read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(BLUVANE_ROOT)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2

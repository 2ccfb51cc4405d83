FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# DESIGN
export DESIGN_NAME = hv_seq
export DESIGN_NICKNAME = hv_seq
export PLATFORM = sky130hd
export VERILOG_FILES = $(FLOW_DIR)/../rtl/hv_seq.sv
export SDC_FILE = $(FLOW_DIR)/hv_seq.sdc

# The flow would take ABC's period from the SDC's text, where it is a
# variable in ns.
export ABC_CLOCK_PERIOD_IN_PS = 250000

# CORNERS
# Repair at both libraries that the timing step judges, not at typical only.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN
# A few dozen cells. The core is large enough for two met5 straps of the
# platform's grid and for the nine pins along its edges.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.5

# CLOCK TREE AND REPAIR
# Repair after the tree runs in the post-CTS script, on the SDC read again
# with propagated clocks. The flow unsets SDC_FILE by then.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export HV_SEQ_SDC = $(FLOW_DIR)/hv_seq.sdc

# RUN
export NUM_CORES = 2

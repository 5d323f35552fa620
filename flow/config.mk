export DESIGN_NAME = fbctl
export PLATFORM    = sky130hd

# DESIGN SOURCES
export VERILOG_FILES = $(DESIGN_DIR)/../rtl/fbctl.sv
export SDC_FILE      = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The flow repairs one corner unless it is given both. Slow lies beyond 1.62 V and 70 C. The
# kit's fastest library, at 1.95 V and -40 C, stands in for 1.98 V.
SKY130HD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.60

# TIMING REPAIR
# The margin covers the 5% early derate that the final timing applies and the flow does not.
export HOLD_SLACK_MARGIN = 0.2
export TNS_END_PERCENT = 100

export NUM_CORES = 2

# begzone controller, ORFS design configuration

export DESIGN_NAME = begzone_ctrl
export PLATFORM = sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
SKY130HD_LIB := $(or $(PDK_ROOT),/opt/pdk)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Sources
export VERILOG_FILES = $(PROJECT_DIR)/rtl/begzone_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/begzone_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair at both corners
# The platform reads only the typical Liberty, so the flow would repair a corner
# that the timing bench does not judge. The ss library at -40 C is slower than
# the one at 100 C at 1.60 V (temperature inversion), so it is the slow corner.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 1

# Floorplan
export CORE_UTILIZATION = 30
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
STD_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = dem_encoder
export DESIGN_NICKNAME = dem_encoder
export PLATFORM = sky130hd

export VERILOG_FILES = $(addprefix $(PROJECT_DIR)/rtl/,dem_lfsr.sv dem_rotator.sv dem_subarray_select.sv dem_delay_equalizer.sv dem_encoder.sv)
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# ORFS drops SDC_FILE before CTS, so post_cts.tcl reads the constraints under this name
export ENCODER_SDC = $(FLOW_DIR)/constraint.sdc

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STD_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(STD_LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# SYNTHESIS
# The rotation's multiply by 7 missed the slow corner when its adders were mapped
# to the kit's full-adder cells, so ABC builds them from gates.
export ADDER_MAP_FILE :=

# FLOORPLAN AND PLACEMENT
# With the default 1 um margin the last met4 strap's via stack on the right edge
# came too close to the met3 pins, and detailed routing kept 24 spacing errors.
export CORE_UTILIZATION = 40
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.60

# TIMING REPAIR
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

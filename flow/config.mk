export DESIGN_NAME = lock_det
export DESIGN_NICKNAME = lock_det
export PLATFORM = sky130hd

ESTAL_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
export VERILOG_FILES = $(ESTAL_ROOT)/rtl/lock_det.sv
export SDC_FILE = $(ESTAL_ROOT)/flow/lock_det.sdc

# CORNERS
# The flow repairs and reports at the kit's slowest and fastest libraries. The typical library
# stays for synthesis and placement.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.65

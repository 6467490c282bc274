FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

# DESIGN
export DESIGN_NAME     = donq_ctrl
export DESIGN_NICKNAME = donq_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(sort $(wildcard $(FLOW_DIR)/../rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# CORNERS
# The installed Liberty has no 125 C view, so slow is timed with ss at 100 C and 1.60 V, below the 1.71 V
# of the specification's slow corner. Fast is ff at -40 C and 1.95 V.
SC_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN AND REPAIR
export CORE_UTILIZATION  = 40
export PLACE_DENSITY     = 0.60
export TNS_END_PERCENT   = 100
export HOLD_SLACK_MARGIN = 0.05

# Keep the pins 5 um clear of the core. At the default 1 um the grid's last met4 stripe met the
# met3 pins on the right edge, and detailed routing could not clear the spacing violations.
export CORE_MARGIN = 5

export DESIGN_NAME = taper_slope_ctrl
export DESIGN_NICKNAME = taper_slope
export PLATFORM = sky130hd

export PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/taper_slope_ctrl.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc

# corners
export CELL_LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA = 0 0 225 225
export CORE_AREA = 5.52 5.44 219.42 220.32
export PLACE_DENSITY = 0.60

# clock tree
# The stock H-tree left its root driving 16 level buffers, over the SDC's fanout limit of 10, so a buffer
# is placed at every branch point. 100 um between buffers is longer than the tree's longest segment
# (about 55 um), so no buffer is added along a segment.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers 100 -branching_point_buffers_distance 10

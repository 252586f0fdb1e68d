# rx_lane hardened once as a block and placed eight times by the top (flow/config.mk).
export DESIGN_NAME = rx_lane
# The top's Makefile looks for a block's results under <top>_<block>.
export DESIGN_NICKNAME = autswing_top_rx_lane
export PLATFORM = sky130hd

BLOCK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
FLOW_DIR := $(abspath $(BLOCK_DIR)/..)
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

# SOURCES
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_DIR)/rtl/autswing_pkg.sv \
  $(filter-out $(PROJECT_DIR)/rtl/autswing_pkg.sv,$(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SDC_FILE = $(BLOCK_DIR)/constraint.sdc

# ABC maps with the typical Liberty to half the core period, as the top does.
export ABC_CLOCK_PERIOD_IN_PS = 4000
export ADDER_MAP_FILE :=

# CORNERS
# The block is repaired at the slow and fast corners, as the top is. The typical corner is
# there for the typical timing model that the top's synthesis reads.
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast typ
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export TYP_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__tt_025C_1v80.lib
export HOLD_SLACK_MARGIN = 0.05

# TIMING REPAIR AFTER THE TREE
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(BLOCK_DIR)/post_cts.tcl
export AUTSWING_SDC = $(SDC_FILE)

# FLOORPLAN AND PLACEMENT
# A fixed outline, so that the top can place eight of them. The lane maps to about 3,800
# cells and 44,500 um2, about 41% of the core.
export DIE_AREA = 0 0 340 340
export CORE_AREA = 5.52 5.44 334.88 334.56
export PLACE_DENSITY = 0.55
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 1

# The ports' own buffers: left to itself the flow takes the smallest cell that buffers,
# clkdlybuf4s15_1, a delay cell of about 0.8 ns at ss_100C_1v60 on every port.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_4

# Every pin on the south edge: the top turns each lane's pin edge towards its own logic.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:* -exclude top:*

# POWER AND ROUTING
# met5 is left to the top, whose stripes cross the block's met4 stripes, the block's power pins.
export PDN_TCL = $(BLOCK_DIR)/pdn.tcl
export MAX_ROUTING_LAYER = met4

include $(FLOW_DIR)/common.mk

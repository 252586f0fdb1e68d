export DESIGN_NAME = autswing_top
# The Makefile names each block's folders after this, before it sets its own default.
export DESIGN_NICKNAME = autswing_top
export PLATFORM = sky130hd

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

# SOURCES
export SYNTH_HDL_FRONTEND = slang
# rx_lane's source is left out: its timing model stands for it, and the frontend would give the
# black box the lane's local parameters, which the model lacks.
export VERILOG_FILES = $(PROJECT_DIR)/rtl/autswing_pkg.sv \
  $(filter-out $(PROJECT_DIR)/rtl/autswing_pkg.sv $(PROJECT_DIR)/rtl/rx_lane.sv,$(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# BLOCKS
# rx_lane is most of the logic and is the same in every lane, so it is hardened once
# (flow/rx_lane/config.mk) and placed eight times; the top's synthesis keeps it as a black box
# and every step reads its abstract and its timing models.
export BLOCKS = rx_lane

# ABC maps with the typical Liberty, about half as slow as the slow corner, so its delay
# target is half the core period. Adders are left to ABC too: the kit's full adder cells
# take about 1 ns each at the slow corner, and the counts of the training logic chain them.
export ABC_CLOCK_PERIOD_IN_PS = 4000
export ADDER_MAP_FILE :=

# CORNERS
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib $(ADDITIONAL_SLOW_LIBS)
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib $(ADDITIONAL_FAST_LIBS)
export HOLD_SLACK_MARGIN = 0.05

# CLOCK TREE
# The tree of clk is not stretched to the insertion delay of the lanes' own trees, which their
# timing models carry: the lanes' ports are budgeted against the edge at their clk pin, and the
# top's registers, tx_gearbox's among them, stay early enough for the serialiser's window.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay

# TIMING REPAIR AFTER THE TREE
# The flow's own repair after the tree keeps the constraints read before it, so the hook
# reads them again once the tree is built; SDC_FILE is no longer set at that stage.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export AUTSWING_SDC = $(SDC_FILE)

# FLOORPLAN AND PLACEMENT
# Eight 340 um lanes in two rows of four, 40 um apart, with their pin edges facing a 400 um
# channel for the rest of the logic (about 5,800 cells and 57,000 um2 after synthesis). Some
# 700 nets run from the lanes along the channel to phy_regs, and as many from the ports, so
# the channel is sized for its horizontal tracks rather than for its cells. A block's abstract
# leaves only met5 over it, so the ports sit on the left and right edges, and 100 um strips
# beside the rows carry their wires to the channel.
export DIE_AREA = 0 0 1680 1164
export CORE_AREA = 10.12 10.88 1669.76 1153.28
# Four tracks between ports spread them along both edges: packed at the channel's height,
# their wires met in a knot that routability-driven placement could not undo (GPL-0305).
export PLACE_PINS_ARGS = -exclude top:* -exclude bottom:* -min_distance 4 -min_distance_in_tracks
export MACRO_PLACEMENT_TCL = $(FLOW_DIR)/macro_place.tcl
export MACRO_PLACE_HALO = 10 10
# The channel holds about a fifth of its area in cells; the global router, not the placer's
# estimate, answers for its wires.
export PLACE_DENSITY = 0.45
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 0

# The ports' own buffers: left to itself the flow takes the smallest cell that buffers,
# clkdlybuf4s15_1, a delay cell of about 0.8 ns at ss_100C_1v60 on every port.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_4

include $(FLOW_DIR)/common.mk

# Settings shared by the top and the rx_lane block, included by both configs after FLOW_DIR is set.

# TIMING REPAIR
# Sizing the mapped netlist before placement costs many minutes and little slack, so ABC's
# buffers are removed and the placed netlist is repaired instead.
export REMOVE_ABC_BUFFERS = 1
export SKIP_LAST_GASP = 1

# Every failing endpoint is repaired, not only the worst tenth, since the routed database is
# judged at zero slack on every path.
export TNS_END_PERCENT = 100

# Repair after global routing is left out: on this design it costs as much as the repair
# after the tree.
export SKIP_INCREMENTAL_REPAIR = 1

# conb_1 beside some cells breaks npc.2, so it is padded before every legalisation.
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/padding.tcl

# FINAL REPORT
# No supply drop analysis: the grid is the platform's own and no figure reads it.
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =

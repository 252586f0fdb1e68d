# rx_lane as a block: the core clock and its own lane clock, as flow/constraint.sdc sets them
# for each lane at the top.
set core_period 8.0
set word_period 4.0

# CLOCKS
create_clock -name clk -period $core_period [get_ports clk]
create_clock -name rx_clk -period $word_period [get_ports rx_clk]

set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# LANE FIFO CROSSING
# The lane clock is mesochronous with clk at an unknown phase; lane_fifo passes only Gray
# pointers, two-flop synchronisers and held words between them, so each direction gets a
# data-path bound of one period of its capturing clock and no hold check.
set_max_delay $word_period -ignore_clock_latency -from [get_clocks clk] -to [get_clocks rx_clk]
set_max_delay $core_period -ignore_clock_latency -from [get_clocks rx_clk] -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk] -to [get_clocks rx_clk]
set_false_path -hold -from [get_clocks rx_clk] -to [get_clocks clk]

# PORTS
# The core-side inputs come from registers of the top (phy_regs, bringup) across its channel,
# about a quarter of the core period after the edge; the outputs meet the top's registers with
# 40% of the period left for the channel. data_pop is the one input formed from the lanes
# themselves: bringup ANDs every lane's head_valid and active and sends the result back to
# each lane's FIFO in the same cycle, so that loop is shared out: head_valid and active leave
# within 30% of the period, align_fail, a register of bringup that active follows, arrives
# within 15%, and data_pop arrives at 60%. The top's timing with this block's timing model
# judges every whole path.
set words [get_ports {rx_word[*]}]
set loop_in [get_ports data_pop]
set early_in [get_ports align_fail]
set loop_out [get_ports {head_valid active}]
set core_inputs {}
foreach port [all_inputs -no_clocks] {
  if {![string match {rx_word*} [get_property $port name]] &&
      [lsearch -exact {data_pop align_fail} [get_property $port name]] < 0} {
    lappend core_inputs $port
  }
}
set core_outputs {}
foreach port [all_outputs] {
  if {[lsearch -exact {head_valid active} [get_property $port name]] < 0} {
    lappend core_outputs $port
  }
}

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat [all_inputs -no_clocks]]
set_load 0.01 [all_outputs]

set_input_delay -max [expr {0.25 * $core_period}] -clock clk $core_inputs
set_input_delay -max [expr {0.15 * $core_period}] -clock clk $early_in
set_input_delay -max [expr {0.6 * $core_period}] -clock clk $loop_in
set_input_delay -min [expr {0.05 * $core_period}] -clock clk [concat $core_inputs $early_in $loop_in]
set_output_delay -max [expr {0.4 * $core_period}] -clock clk $core_outputs
set_output_delay -max [expr {0.7 * $core_period}] -clock clk $loop_out
set_output_delay -min 0.0 -clock clk [concat $core_outputs $loop_out]

# rx_word changes within 0.5 ns of the rising edge of rx_clk and is taken on the falling edge.
set_input_delay -max 0.5 -clock rx_clk $words
set_input_delay -min -0.5 -clock rx_clk $words

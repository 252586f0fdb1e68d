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
# The core-side ports meet registers and short logic of the top (phy_regs, bringup) across
# the top's channel, so each side of the boundary takes 40% of the core period; the top's
# timing with this block's timing model judges the whole path.
set words [get_ports {rx_word[*]}]
set core_inputs {}
foreach port [all_inputs -no_clocks] {
  if {![string match {rx_word*} [get_property $port name]]} {
    lappend core_inputs $port
  }
}
set core_outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat $core_inputs $words]
set_load 0.01 [all_outputs]

set_input_delay -max [expr {0.4 * $core_period}] -clock clk $core_inputs
set_input_delay -min [expr {0.05 * $core_period}] -clock clk $core_inputs
set_output_delay -max [expr {0.4 * $core_period}] -clock clk $core_outputs
set_output_delay -min 0.0 -clock clk $core_outputs

# rx_word changes within 0.5 ns of the rising edge of rx_clk and is taken on the falling edge.
set_input_delay -max 0.5 -clock rx_clk $words
set_input_delay -min -0.5 -clock rx_clk $words

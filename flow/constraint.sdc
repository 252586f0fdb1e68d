set core_period 8.0
set word_period 4.0
set lanes 8

# CLOCKS
create_clock -name clk -period $core_period [get_ports clk]

# tx_clk comes from the same source as clk and rises half its own period (2 ns) after
# each core clock edge, the phase at which tx_gearbox reads the core side directly. The
# layout brings the registers of tx_clk to the latency of the core registers they read.
create_clock -name tx_clk -period $word_period -waveform [list [expr {$word_period / 2}] $word_period] \
  [get_ports tx_clk]

for {set lane 0} {$lane < $lanes} {incr lane} {
  create_clock -name rx_clk$lane -period $word_period [get_ports "rx_clk\[$lane\]"]
}

set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# LANE FIFO CROSSINGS
# Each lane clock is mesochronous with clk at an unknown phase. Only Gray pointers, two-flop
# synchronisers and words that lane_fifo holds until their pointer has crossed go between
# them, so every crossing gets a data-path bound of one period of its capturing clock instead
# of clock groups, which would leave the pointers' skew unbounded, and no hold check.
for {set lane 0} {$lane < $lanes} {incr lane} {
  set_max_delay $word_period -ignore_clock_latency -from [get_clocks clk] -to [get_clocks rx_clk$lane]
  set_max_delay $core_period -ignore_clock_latency -from [get_clocks rx_clk$lane] -to [get_clocks clk]
  set_false_path -hold -from [get_clocks clk] -to [get_clocks rx_clk$lane]
  set_false_path -hold -from [get_clocks rx_clk$lane] -to [get_clocks clk]
}

# TX RESET SYNCHRONISERS
# Each TX side's reset synchroniser takes the core side's reset on its asynchronous set, so
# that input gets the bound of a crossing and no removal check.
set tx_reset_pins [get_pins {tx_lanes*.gearbox.tx_reset_sync.*/SET_B}]
set_max_delay $word_period -ignore_clock_latency -from [get_clocks clk] -to $tx_reset_pins
set_false_path -hold -from [get_clocks clk] -to $tx_reset_pins

# PORTS
set core_inputs [get_ports {reset tx_reset rx_reset tx_data[*] reg_address[*] reg_write reg_write_data[*]}]
set core_outputs [get_ports {tx_data_ready swing_code[*] term_code[*] deser_reset[*] trim_even[*] trim_odd[*]
  delay_code[*] rx_data[*] rx_valid lane_ready[*] lane_flag[*] lane_trained[*] reg_read_data[*]}]
set word_outputs [get_ports {tx_word[*] tx_idle[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat $core_inputs [get_ports {rx_word[*]}]]
set_load 0.01 [all_outputs]

set_input_delay -max [expr {0.3 * $core_period}] -clock clk $core_inputs
set_input_delay -min [expr {0.05 * $core_period}] -clock clk $core_inputs
set_output_delay -max [expr {0.3 * $core_period}] -clock clk $core_outputs
set_output_delay -min 0.0 -clock clk $core_outputs

# tx_serializer takes each word that changes 0.2 to 2.5 ns after a falling edge of its ck250,
# the rising edge of tx_clk, and holds it until the next. tx_gearbox's output registers sit at
# the latency of the core registers that they read, so the window is counted from the ideal
# tx_clk edge, the serialiser's own clock edge.
set tx_change_early 0.2
set tx_change_late 2.5
set_output_delay -max [expr {$word_period - $tx_change_late}] -clock tx_clk $word_outputs
set_output_delay -min [expr {-$tx_change_early}] -clock tx_clk $word_outputs

# rx_word changes within 0.5 ns of the rising edge of its lane's rx_clk and is taken on the
# falling edge.
for {set lane 0} {$lane < $lanes} {incr lane} {
  set words {}
  for {set bit [expr {8 * $lane}]} {$bit < 8 * $lane + 8} {incr bit} {
    lappend words [get_ports "rx_word\[$bit\]"]
  }
  set_input_delay -max 0.5 -clock rx_clk$lane $words
  set_input_delay -min -0.5 -clock rx_clk$lane $words
}

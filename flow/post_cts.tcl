set ::clock_tree_built 1
source $::env(AUTSWING_SDC)

# TX CLOCK BALANCE
# tx_clk reaches about a hundred registers and clk about eight thousand, so the tree of tx_clk
# is far shorter; tx_gearbox reads the core side half a tx_clk period after each core clock
# edge, so delay cells at the root of tx_clk bring its registers to the latency of the core
# registers that they read.
proc mean_clock_arrival {patterns edge} {
  set pins [get_pins $patterns]
  set total 0.0
  foreach pin $pins {
    set total [expr {$total + [get_property $pin arrival_max_rise]}]
  }
  return [expr {$total / [llength $pins] - $edge}]
}

set core_side {tx_lanes*.gearbox.low_byte*/CLK tx_lanes*.gearbox.high_byte*/CLK tx_lanes*.gearbox.toggle$*/CLK}
set tx_side {tx_lanes*.gearbox.tx_word*/CLK tx_lanes*.gearbox.tx_idle*/CLK tx_lanes*.gearbox.toggle_seen*/CLK}
set tx_edge [sta::time_sta_ui [[sta::find_clock tx_clk] time rise]]

set tx_root [get_pins -of_objects [get_nets tx_clk] -filter "direction == input"]
set short [expr {[mean_clock_arrival $core_side 0.0] - [mean_clock_arrival $tx_side $tx_edge]}]
set step 0.0
for {set cells 0} {$cells < 12 && $short > $step / 2} {incr cells} {
  insert_buffer -load_pins $tx_root -buffer_cell sky130_fd_sc_hd__clkdlybuf4s50_1 \
    -buffer_name tx_clk_delay$cells -net_name tx_clk_delayed$cells
  estimate_parasitics -placement
  set left [expr {[mean_clock_arrival $core_side 0.0] - [mean_clock_arrival $tx_side $tx_edge]}]
  set step [expr {$short - $left}]
  set short $left
}
puts "tx_clk balance: $cells delay cells, tx_clk registers [format %.3f [expr {-$short}]] ns later than the core registers"

# REPAIR
repair_timing_helper

source [file join [file dirname [info script]] padding.tcl]
detailed_placement
check_placement -verbose

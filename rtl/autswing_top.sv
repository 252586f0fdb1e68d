// Eight-lane link logic: transmit timeline and gearboxes, receive training and alignment, registers.
module autswing_top
  import autswing_pkg::*;
(
  input  logic                   clk,             // core 125 MHz
  input  logic                   reset,           // registers
  input  logic                   tx_reset,
  input  logic                   rx_reset,

  // transmit
  input  logic                   tx_clk,          // TX 250 MHz word clock
  input  logic [LANES-1:0][15:0] tx_data,
  output logic                   tx_data_ready,
  output logic [LANES-1:0][7:0]  tx_word,
  output logic [LANES-1:0]       tx_idle,
  output logic [4:0]             swing_code,
  output logic [2:0]             term_code,

  // receive
  input  logic [LANES-1:0]       rx_clk,          // rx_deser ck250 of each lane
  input  logic [LANES-1:0][7:0]  rx_word,
  output logic [LANES-1:0]       deser_reset,
  output logic [LANES-1:0][5:0]  trim_even,
  output logic [LANES-1:0][5:0]  trim_odd,
  output logic [LANES-1:0][5:0]  delay_code,
  output logic [LANES-1:0][15:0] rx_data,
  output logic                   rx_valid,
  output logic [LANES-1:0]       lane_ready,
  output logic [LANES-1:0]       lane_flag,
  output logic [LANES-1:0]       lane_trained,

  // registers
  input  logic [7:0]             reg_address,
  input  logic                   reg_write,
  input  logic [15:0]            reg_write_data,
  output logic [15:0]            reg_read_data
);

  logic tx_side_reset, rx_side_reset;
  logic [5:0] ui_codes;
  logic [1:0] tx_pattern, check_pattern;

  // RESETS
  // The chip reset holds both sides; each side is also released on its own.
  always_ff @(posedge clk) begin
    tx_side_reset <= reset || tx_reset;
    rx_side_reset <= reset || rx_reset;
  end

  // TRANSMIT
  logic [LANES-1:0][15:0] tx_words;
  logic tx_word_idle;
  logic [15:0] tx_cycle;
  logic [LANES-1:0][5:0] tx_delay_bits;

  tx_timeline timeline (
    .clk(clk), .reset(tx_side_reset), .pattern(tx_pattern), .tx_data(tx_data),
    .data_ready(tx_data_ready), .words(tx_words), .idle(tx_word_idle), .tx_cycle(tx_cycle)
  );

  for (genvar lane = 0; lane < LANES; lane++) begin : tx_lanes
    tx_gearbox gearbox (
      .clk(clk), .reset(tx_side_reset), .word(tx_words[lane]), .idle(tx_word_idle),
      .delay_bits(tx_delay_bits[lane]), .tx_clk(tx_clk),
      .tx_word(tx_word[lane]), .tx_idle(tx_idle[lane])
    );
  end

  // RECEIVE
  logic cal_start, cal_deadline, scan_start, scan_deadline, framing_start;
  logic marker_open, marker_deadline, released, data_pop;
  logic [15:0] rx_cycle;
  logic [LANES-1:0] align_fail, head_valid, marker_good, marker_seen, active;
  logic [LANES-1:0] trim_write, delay_write;
  logic [LANES-1:0][5:0] trim_even_found, trim_odd_found, delay_code_found;
  logic [LANES-1:0][15:0] lane_status, error_count;
  logic [LANES-1:0][3:0] slip, hold_cycles;
  logic [LANES-1:0][7:0] centre2_even, centre2_odd;

  bringup sequencer (
    .clk(clk), .reset(rx_side_reset), .active(active), .marker_good(marker_good),
    .marker_seen(marker_seen), .head_valid(head_valid),
    .cal_start(cal_start), .cal_deadline(cal_deadline), .scan_start(scan_start),
    .scan_deadline(scan_deadline), .framing_start(framing_start), .marker_open(marker_open),
    .marker_deadline(marker_deadline), .released(released), .data_pop(data_pop),
    .rx_valid(rx_valid), .align_fail(align_fail), .rx_cycle(rx_cycle)
  );

  for (genvar lane = 0; lane < LANES; lane++) begin : rx_lanes
    rx_lane receiver (
      .clk(clk), .reset(rx_side_reset), .rx_clk(rx_clk[lane]), .rx_word(rx_word[lane]),
      .deser_reset(deser_reset[lane]),
      .ui_codes(ui_codes), .check_pattern(check_pattern),
      .cal_start(cal_start), .cal_deadline(cal_deadline), .scan_start(scan_start),
      .scan_deadline(scan_deadline), .framing_start(framing_start), .marker_open(marker_open),
      .marker_deadline(marker_deadline), .released(released), .data_pop(data_pop),
      .align_fail(align_fail[lane]),
      .trim_even(trim_even_found[lane]), .trim_odd(trim_odd_found[lane]), .trim_write(trim_write[lane]),
      .delay_code(delay_code_found[lane]), .delay_write(delay_write[lane]),
      .head_valid(head_valid[lane]), .marker_good(marker_good[lane]), .marker_seen(marker_seen[lane]),
      .active(active[lane]), .trained(lane_trained[lane]), .ready(lane_ready[lane]),
      .rx_data(rx_data[lane]), .status(lane_status[lane]), .slip(slip[lane]),
      .hold_cycles(hold_cycles[lane]), .error_count(error_count[lane]),
      .centre2_even(centre2_even[lane]), .centre2_odd(centre2_odd[lane])
    );
  end

  assign lane_flag = ~active;

  // REGISTERS
  phy_regs registers (
    .clk(clk), .reset(reset), .address(reg_address), .write(reg_write), .write_data(reg_write_data),
    .read_data(reg_read_data), .swing_code(swing_code), .term_code(term_code), .ui_codes(ui_codes),
    .tx_pattern(tx_pattern), .check_pattern(check_pattern),
    .trim_write(trim_write), .trim_even_in(trim_even_found), .trim_odd_in(trim_odd_found),
    .delay_write(delay_write), .delay_code_in(delay_code_found),
    .trim_even(trim_even), .trim_odd(trim_odd), .delay_code(delay_code), .tx_delay_bits(tx_delay_bits),
    .rx_valid(rx_valid), .tx_data_ready(tx_data_ready), .rx_cycle(rx_cycle), .tx_cycle(tx_cycle), .lane_flag(lane_flag),
    .lane_ready(lane_ready), .lane_trained(lane_trained), .lane_status(lane_status), .slip(slip),
    .hold_cycles(hold_cycles), .error_count(error_count), .centre2_even(centre2_even),
    .centre2_odd(centre2_odd)
  );

endmodule

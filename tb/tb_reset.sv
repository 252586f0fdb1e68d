`timescale 1ps/1ps

// Every output of the top must be known from reset on, with one lane given no lane clock.
module tb_reset;
  import autswing_pkg::*;

  localparam int RESET_CYCLES = 24;
  localparam int CHECKED_FROM = 4;           // the resets are registered twice on the way in
  localparam int CYCLES_AFTER = 400;

  logic clk = 1'b0, tx_clk = 1'b0;
  logic reset = 1'b1, tx_reset = 1'b1, rx_reset = 1'b1;
  logic [LANES-1:0] rx_clk = '0;
  logic [LANES-1:0][7:0] rx_word;
  logic [LANES-1:0][15:0] tx_data = '0;

  logic tx_data_ready, rx_valid;
  logic [LANES-1:0][7:0] tx_word;
  logic [LANES-1:0] tx_idle, deser_reset, lane_ready, lane_flag, lane_trained;
  logic [4:0] swing_code;
  logic [2:0] term_code;
  logic [LANES-1:0][5:0] trim_even, trim_odd, delay_code;
  logic [LANES-1:0][15:0] rx_data;
  logic [15:0] reg_read_data;

  always #4000 clk = ~clk;

  initial begin
    #2000;
    forever #2000 tx_clk = ~tx_clk;
  end

  // Lanes 0 to 6 get a 250 MHz lane clock at staggered phases; lane 7 gets none.
  for (genvar lane = 0; lane < LANES - 1; lane++) begin : lane_clocks
    initial begin
      #(1000 + 313 * lane);
      forever #2000 rx_clk[lane] = ~rx_clk[lane];
    end
  end

  always @(posedge rx_clk[0]) for (int lane = 0; lane < LANES; lane++) rx_word[lane] <= $urandom;

  initial for (int lane = 0; lane < LANES; lane++) rx_word[lane] = 8'h5A;

  autswing_top dut (
    .clk(clk), .reset(reset), .tx_reset(tx_reset), .rx_reset(rx_reset),
    .tx_clk(tx_clk), .tx_data(tx_data), .tx_data_ready(tx_data_ready), .tx_word(tx_word),
    .tx_idle(tx_idle), .swing_code(swing_code), .term_code(term_code),
    .rx_clk(rx_clk), .rx_word(rx_word), .deser_reset(deser_reset),
    .trim_even(trim_even), .trim_odd(trim_odd), .delay_code(delay_code),
    .rx_data(rx_data), .rx_valid(rx_valid), .lane_ready(lane_ready), .lane_flag(lane_flag),
    .lane_trained(lane_trained),
    .reg_address(8'h00), .reg_write(1'b0), .reg_write_data(16'h0000), .reg_read_data(reg_read_data)
  );

  // OUTPUTS
  localparam int OUTPUT_BITS = 1 + 64 + 8 + 5 + 3 + 8 + 3 * 48 + 128 + 1 + 3 * 8 + 16;

  logic [OUTPUT_BITS-1:0] outputs, unknown;

  assign outputs = {tx_data_ready, tx_word, tx_idle, swing_code, term_code, deser_reset, trim_even,
                    trim_odd, delay_code, rx_data, rx_valid, lane_ready, lane_flag, lane_trained,
                    reg_read_data};

  int unknown_count;

  initial begin
    unknown = '0;
    for (int cycle = 0; cycle < RESET_CYCLES + CYCLES_AFTER; cycle++) begin
      @(negedge clk);
      if (cycle == RESET_CYCLES) begin
        reset = 1'b0;
        tx_reset = 1'b0;
        rx_reset = 1'b0;
      end
      if (cycle >= CHECKED_FROM)
        for (int i = 0; i < OUTPUT_BITS; i++)
          if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown[i] = 1'b1;
    end
    unknown_count = 0;
    for (int i = 0; i < OUTPUT_BITS; i++) if (unknown[i]) unknown_count++;
    $display("reset_unknown_outputs = %0d", unknown_count);
    $finish;
  end

endmodule

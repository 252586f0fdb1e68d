// 16:8 from the core clock to the TX word clock, with a test delay of whole bits.
module tx_gearbox (
  input  logic        clk,
  input  logic        reset,
  input  logic [15:0] word,                // [0] first on the line
  input  logic        idle,
  input  logic [5:0]  delay_bits,          // static while the TX runs
  input  logic        tx_clk,
  output logic [7:0]  tx_word,
  output logic        tx_idle
);

  // CORE SIDE
  logic [15:0] word_q;
  logic idle_q, toggle;

  always_ff @(posedge clk) begin
    if (reset) begin
      word_q <= '0;
      idle_q <= 1'b1;
      toggle <= 1'b0;
    end else begin
      word_q <= word;
      idle_q <= idle;
      toggle <= ~toggle;
    end
  end

  // TX CLOCK SIDE
  // The core clock is mesochronous with tx_clk at a fixed phase, its edge half a tx_clk period
  // ahead, so word_q and toggle are read directly. A changed toggle marks the first byte.
  logic tx_reset, toggle_seen;
  logic [7:0] high_byte, byte_now;
  logic high_idle, idle_now;
  logic [63:0] history;
  logic [7:0] idle_history;
  logic [71:0] stream;
  logic [8:0] idle_stream;
  logic [6:0] first_bit;

  reset_sync tx_reset_sync (.clk(tx_clk), .reset_in(reset), .reset_out(tx_reset));

  always_comb begin
    if (toggle != toggle_seen) begin
      byte_now = word_q[7:0];
      idle_now = idle_q;
    end else begin
      byte_now = high_byte;
      idle_now = high_idle;
    end
  end

  assign stream = {byte_now, history};
  assign idle_stream = {idle_now, idle_history};
  assign first_bit = 7'd64 - 7'(delay_bits);

  always_ff @(posedge tx_clk or posedge tx_reset) begin
    if (tx_reset) begin
      toggle_seen <= 1'b0;
      high_byte <= '0;
      high_idle <= 1'b1;
      history <= '0;
      idle_history <= '1;
      tx_word <= '0;
      tx_idle <= 1'b1;
    end else begin
      toggle_seen <= toggle;
      if (toggle != toggle_seen) begin
        high_byte <= word_q[15:8];
        high_idle <= idle_q;
      end
      history <= stream[71:8];
      idle_history <= idle_stream[8:1];
      tx_word <= stream[first_bit +: 8];
      tx_idle <= idle_stream[first_bit[6:3]];
    end
  end

endmodule

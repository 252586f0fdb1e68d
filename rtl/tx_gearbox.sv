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
  // Both bytes of a word leave the delay shifter on the core clock, because the TX clock
  // side has only half its period after each core clock edge; toggle marks each new word.
  logic [63:0] history;                    // the last eight bytes, [0] oldest
  logic [7:0] idle_history;
  logic [79:0] stream;
  logic [9:0] idle_stream;
  logic [6:0] first_bit;
  logic [7:0] low_byte, high_byte;
  logic low_idle, high_idle, toggle;

  assign stream = {word, history};
  assign idle_stream = {idle, idle, idle_history};
  assign first_bit = 7'd64 - 7'(delay_bits);

  always_ff @(posedge clk) begin
    if (reset) begin
      history <= '0;
      idle_history <= '1;
      low_byte <= '0;
      high_byte <= '0;
      low_idle <= 1'b1;
      high_idle <= 1'b1;
      toggle <= 1'b0;
    end else begin
      history <= stream[79:16];
      idle_history <= idle_stream[9:2];
      low_byte <= stream[first_bit +: 8];
      high_byte <= stream[7'd8 + first_bit +: 8];
      low_idle <= idle_stream[first_bit[6:3]];
      high_idle <= idle_stream[4'd1 + 4'(first_bit[6:3])];
      toggle <= ~toggle;
    end
  end

  // TX CLOCK SIDE
  // The core clock is mesochronous with tx_clk at a fixed phase, its edge half a tx_clk period
  // ahead, so the two bytes are read directly. A changed toggle marks the first byte.
  logic tx_reset, toggle_seen;

  reset_sync tx_reset_sync (.clk(tx_clk), .reset_in(reset), .reset_out(tx_reset));

  always_ff @(posedge tx_clk or posedge tx_reset) begin
    if (tx_reset) begin
      toggle_seen <= 1'b0;
      tx_word <= '0;
      tx_idle <= 1'b1;
    end else begin
      toggle_seen <= toggle;
      if (toggle != toggle_seen) begin
        tx_word <= low_byte;
        tx_idle <= low_idle;
      end else begin
        tx_word <= high_byte;
        tx_idle <= high_idle;
      end
    end
  end

endmodule

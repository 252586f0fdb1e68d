// Fixed transmit timeline from the TX reset: idle, PRBS7, framing, marker, then data.
module tx_timeline
  import autswing_pkg::*;
(
  input  logic                   clk,
  input  logic                   reset,
  input  logic [1:0]             pattern,      // data words: 0 tx_data, 1 PRBS7, 2 PRBS15
  input  logic [LANES-1:0][15:0] tx_data,
  output logic                   data_ready,   // tx_data is taken at this edge
  output logic [LANES-1:0][15:0] words,
  output logic                   idle,
  output logic [15:0]            tx_cycle
);

  logic [15:0] prbs7_bits, prbs15_bits;

  prbs_gen #(.WIDTH(16)) prbs7 (
    .clk(clk), .reset(reset), .enable(1'b1), .order15(1'b0), .bits(prbs7_bits)
  );

  prbs_gen #(.WIDTH(16)) prbs15 (
    .clk(clk), .reset(reset), .enable(1'b1), .order15(1'b1), .bits(prbs15_bits)
  );

  assign data_ready = tx_cycle >= 16'(TX_DATA_START);

  always_ff @(posedge clk) begin
    if (reset) begin
      tx_cycle <= '0;
      words <= '0;
      idle <= 1'b1;
    end else begin
      if (!data_ready) tx_cycle <= tx_cycle + 16'd1;
      idle <= tx_cycle < 16'(TX_PRBS_START);
      for (int lane = 0; lane < LANES; lane++) begin
        if (tx_cycle < 16'(TX_PRBS_START)) words[lane] <= '0;
        else if (tx_cycle < 16'(TX_FRAMING_START)) words[lane] <= prbs7_bits;
        else if (tx_cycle < 16'(TX_MARKER_CYCLE)) words[lane] <= FRAMING_WORD;
        else if (tx_cycle == 16'(TX_MARKER_CYCLE)) words[lane] <= MARKER_WORD;
        else if (pattern == 2'd1) words[lane] <= prbs7_bits;
        else if (pattern == 2'd2) words[lane] <= prbs15_bits;
        else words[lane] <= tx_data[lane];
      end
    end
  end

endmodule

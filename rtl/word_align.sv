// Bit slip onto the framing word, then the marker that ends training on one lane.
module word_align
  import autswing_pkg::*;
(
  input  logic        clk,
  input  logic        reset,
  input  logic        start,
  input  logic        word_valid,
  input  logic [15:0] word,
  output logic [3:0]  slip_gray,
  output logic [3:0]  slip,
  output logic        framed,
  output logic        marker,             // the head word is the marker, taken this cycle
  output logic        marker_seen
);

  localparam int FRAMING_MATCHES = 8;
  // Words still on their way with the old slip: two lane-clock synchroniser edges, the
  // gearbox and up to five entries of lane_fifo.
  localparam int SLIP_SETTLE_WORDS = 8;

  logic searching;
  logic [3:0] match_count;
  logic [3:0] settle;

  assign marker = searching && framed && word_valid && word == MARKER_WORD;
  assign slip_gray = slip ^ (slip >> 1);

  always_ff @(posedge clk) begin
    if (reset) begin
      searching <= 1'b0;
      match_count <= '0;
      settle <= '0;
      slip <= '0;
      framed <= 1'b0;
      marker_seen <= 1'b0;
    end else if (!searching) begin
      if (start && !marker_seen) searching <= 1'b1;
    end else if (word_valid) begin
      if (settle != '0) begin
        settle <= settle - 4'd1;
      end else if (word == FRAMING_WORD) begin
        if (match_count == 4'(FRAMING_MATCHES - 1)) framed <= 1'b1;
        else match_count <= match_count + 4'd1;
      end else if (marker) begin
        marker_seen <= 1'b1;
        searching <= 1'b0;
      end else if (framed) begin
        // A framing word lost after lock: count again at the same slip.
        framed <= 1'b0;
        match_count <= '0;
      end else begin
        match_count <= '0;
        slip <= slip + 4'd1;
        settle <= 4'(SLIP_SETTLE_WORDS);
      end
    end
  end

endmodule

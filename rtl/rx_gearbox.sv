// 8:16 word assembly on the lane clock, with a bit slip over 16 positions.
module rx_gearbox (
  input  logic        lane_clk,              // rx_deser ck250, inverted
  input  logic        lane_reset,
  input  logic [7:0]  rx_word,               // [0] earliest decision
  input  logic [3:0]  slip_gray,             // core clock, one bit changes at a time
  output logic [15:0] word,                  // [0] earliest bit
  output logic        word_strobe
);

  logic [7:0] rx_word_q;
  logic [3:0] slip_meta, slip_sync;
  logic [15:0] slip_select;                  // one-hot slip, so each word bit is one AND-OR
  logic [23:0] history;
  logic [31:0] history_next;
  logic [15:0] shifted;
  logic phase, primed;

  function automatic logic [3:0] from_gray(input logic [3:0] value);
    logic [3:0] result;
    result[3] = value[3];
    for (int b = 2; b >= 0; b--) result[b] = result[b + 1] ^ value[b];
    return result;
  endfunction

  assign history_next = {rx_word_q, history};

  // The slip shifter has one lane clock period; two 4:1 multiplexers in a row take all of it
  // at ss_100C_1v60, an AND-OR of one-hot selects about half.
  always_comb begin
    shifted = '0;
    for (int s = 0; s < 16; s++) begin
      if (slip_select[s]) shifted = shifted | history_next[s +: 16];
    end
  end

  // rx_word is taken on the falling edge of rx_clk, half a period after it changes, so it is
  // registered before the slip shifter. phase starts high, and the first edge after reset
  // strobes nothing, so that each word comes one lane clock period later than it would
  // without that register, at the same slip.
  always_ff @(posedge lane_clk or posedge lane_reset) begin
    if (lane_reset) begin
      rx_word_q <= '0;
      slip_meta <= '0;
      slip_sync <= '0;
      slip_select <= 16'd1;
      history <= '0;
      phase <= 1'b1;
      primed <= 1'b0;
      word <= '0;
      word_strobe <= 1'b0;
    end else begin
      rx_word_q <= rx_word;
      slip_meta <= slip_gray;
      slip_sync <= slip_meta;
      slip_select <= 16'd1 << from_gray(slip_sync);
      history <= history_next[31:8];
      phase <= ~phase;
      primed <= 1'b1;
      word_strobe <= phase && primed;
      if (phase) word <= shifted;
    end
  end

endmodule

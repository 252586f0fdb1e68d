// PRBS7 (x^7+x^6+1) and PRBS15 (x^15+x^14+1) source, bit 0 first on the line.
module prbs_gen #(
  parameter int WIDTH = 16
) (
  input  logic             clk,
  input  logic             reset,
  input  logic             enable,
  input  logic             order15,
  output logic [WIDTH-1:0] bits
);

  logic [14:0] state;
  logic [14:0] state_next;
  logic [WIDTH-1:0] bits_next;

  always_comb begin
    state_next = state;
    for (int i = 0; i < WIDTH; i++) begin
      bits_next[i] = order15 ? state_next[14] ^ state_next[13] : state_next[6] ^ state_next[5];
      state_next = {state_next[13:0], bits_next[i]};
    end
  end

  always_ff @(posedge clk) begin
    if (reset) begin
      state <= '1;
      bits <= '0;
    end else if (enable) begin
      state <= state_next;
      bits <= bits_next;
    end
  end

endmodule

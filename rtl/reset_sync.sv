// Reset asserted at once and released two clock edges later.
module reset_sync (
  input  logic clk,
  input  logic reset_in,
  output logic reset_out
);

  logic stage;

  always_ff @(posedge clk or posedge reset_in) begin
    if (reset_in) begin
      stage <= 1'b1;
      reset_out <= 1'b1;
    end else begin
      stage <= 1'b0;
      reset_out <= stage;
    end
  end

endmodule

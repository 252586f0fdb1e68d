// Receive timeline from the RX reset, and the release of all lanes together after their markers.
module bringup
  import autswing_pkg::*;
(
  input  logic             clk,
  input  logic             reset,
  input  logic [LANES-1:0] active,
  input  logic [LANES-1:0] marker_good,
  input  logic [LANES-1:0] marker_seen,
  input  logic [LANES-1:0] head_valid,
  output logic             cal_start,
  output logic             cal_deadline,
  output logic             scan_start,
  output logic             scan_deadline,
  output logic             framing_start,
  output logic             marker_open,
  output logic             marker_deadline,
  output logic             released,
  output logic             data_pop,
  output logic             rx_valid,
  output logic [LANES-1:0] align_fail,
  output logic [15:0]      rx_cycle
);

  logic [LANES-1:0] present, due;
  logic [1:0] hold_count;

  // TIMELINE
  always_ff @(posedge clk) begin
    if (reset) rx_cycle <= '0;
    else if (rx_cycle != 16'hFFFF) rx_cycle <= rx_cycle + 16'd1;
  end

  assign cal_start = rx_cycle == 16'd1;
  assign cal_deadline = rx_cycle == 16'(CAL_DEADLINE);
  assign scan_start = rx_cycle == 16'(SCAN_START);
  assign scan_deadline = rx_cycle == 16'(SCAN_DEADLINE);
  assign framing_start = rx_cycle == 16'(FRAMING_START);
  assign marker_open = rx_cycle >= 16'(MARKER_EARLIEST) && rx_cycle <= 16'(MARKER_LATEST);
  assign marker_deadline = rx_cycle == 16'(MARKER_LATEST + 1);

  // ALIGNMENT
  // Lanes that show their marker stop reading lane_fifo. When every active lane has shown it
  // the link is released, and a lane still missing once the first has waited HOLD_LIMIT cycles
  // is flagged instead, so no lane_fifo is held past what it can store.
  assign present = active & (marker_seen | marker_good);
  assign due = active & ~(marker_seen | marker_good);
  assign data_pop = released && (active != '0) && ((head_valid & active) == active);

  always_ff @(posedge clk) begin
    if (reset) begin
      released <= 1'b0;
      hold_count <= '0;
      align_fail <= '0;
      rx_valid <= 1'b0;
    end else begin
      rx_valid <= data_pop;
      if (!released && present != '0) begin
        if (due == '0) begin
          released <= 1'b1;
        end else if (hold_count == 2'(HOLD_LIMIT)) begin
          align_fail <= due;
          released <= 1'b1;
        end else begin
          hold_count <= hold_count + 2'd1;
        end
      end
    end
  end

endmodule

// Register block: per-part codes, per-lane codes, status and error counts.
module phy_regs
  import autswing_pkg::*;
(
  input  logic                   clk,
  input  logic                   reset,

  // bus
  input  logic [7:0]             address,
  input  logic                   write,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [15:0]            write_data,  // no register is wider than 6 bits
  /* verilator lint_on UNUSEDSIGNAL */
  output logic [15:0]            read_data,   // for the address of the previous cycle

  // per part
  output logic [4:0]             swing_code,
  output logic [2:0]             term_code,
  output logic [5:0]             ui_codes,
  output logic [1:0]             tx_pattern,
  output logic [1:0]             check_pattern,

  // per lane, written by training
  input  logic [LANES-1:0]       trim_write,
  input  logic [LANES-1:0][5:0]  trim_even_in,
  input  logic [LANES-1:0][5:0]  trim_odd_in,
  input  logic [LANES-1:0]       delay_write,
  input  logic [LANES-1:0][5:0]  delay_code_in,
  output logic [LANES-1:0][5:0]  trim_even,
  output logic [LANES-1:0][5:0]  trim_odd,
  output logic [LANES-1:0][5:0]  delay_code,
  output logic [LANES-1:0][5:0]  tx_delay_bits,

  // status
  input  logic                   rx_valid,
  input  logic                   tx_data_ready,
  input  logic [15:0]            rx_cycle,
  input  logic [15:0]            tx_cycle,
  input  logic [LANES-1:0]       lane_flag,
  input  logic [LANES-1:0]       lane_ready,
  input  logic [LANES-1:0]       lane_trained,
  input  logic [LANES-1:0][15:0] lane_status,
  input  logic [LANES-1:0][3:0]  slip,
  input  logic [LANES-1:0][3:0]  hold_cycles,
  input  logic [LANES-1:0][15:0] error_count,
  input  logic [LANES-1:0][7:0]  centre2_even,
  input  logic [LANES-1:0][7:0]  centre2_odd
);

  localparam logic [5:0] NOMINAL_UI_CODES = 6'd37;

  logic lane_access;
  logic [2:0] lane;
  logic [3:0] field;

  assign lane_access = address >= LANE_BASE && address < LANE_BASE + 8'(16 * LANES);
  assign lane = 3'((address - LANE_BASE) >> 4);
  assign field = address[3:0];

  // WRITES
  always_ff @(posedge clk) begin
    if (reset) begin
      swing_code <= 5'd16;
      term_code <= 3'd4;
      ui_codes <= NOMINAL_UI_CODES;
      tx_pattern <= '0;
      check_pattern <= '0;
      trim_even <= {LANES{6'd32}};
      trim_odd <= {LANES{6'd32}};
      delay_code <= '0;
      tx_delay_bits <= '0;
    end else begin
      if (write && address == SWING) swing_code <= write_data[4:0];
      if (write && address == TERM) term_code <= write_data[2:0];
      if (write && address == UI_CODES) ui_codes <= write_data[5:0];
      if (write && address == PATTERN) begin
        tx_pattern <= write_data[1:0];
        check_pattern <= write_data[3:2];
      end
      for (int i = 0; i < LANES; i++) begin
        if (trim_write[i]) begin
          trim_even[i] <= trim_even_in[i];
          trim_odd[i] <= trim_odd_in[i];
        end else if (write && lane_access && lane == 3'(i)) begin
          if (field == TRIM_EVEN) trim_even[i] <= write_data[5:0];
          if (field == TRIM_ODD) trim_odd[i] <= write_data[5:0];
        end
        if (delay_write[i]) delay_code[i] <= delay_code_in[i];
        else if (write && lane_access && lane == 3'(i) && field == DELAY) delay_code[i] <= write_data[5:0];
        if (write && lane_access && lane == 3'(i) && field == TX_DELAY) tx_delay_bits[i] <= write_data[5:0];
      end
    end
  end

  // READS
  always_ff @(posedge clk) begin
    if (reset) begin
      read_data <= '0;
    end else if (lane_access) begin
      case (field)
        TRIM_EVEN: read_data <= 16'(trim_even[lane]);
        TRIM_ODD: read_data <= 16'(trim_odd[lane]);
        DELAY: read_data <= 16'(delay_code[lane]);
        STATUS: read_data <= lane_status[lane];
        ALIGNMENT: read_data <= {8'd0, hold_cycles[lane], slip[lane]};
        ERRORS: read_data <= error_count[lane];
        TX_DELAY: read_data <= 16'(tx_delay_bits[lane]);
        CENTRE_EVEN: read_data <= 16'(centre2_even[lane]);
        CENTRE_ODD: read_data <= 16'(centre2_odd[lane]);
        default: read_data <= '0;
      endcase
    end else begin
      case (address)
        SWING: read_data <= 16'(swing_code);
        TERM: read_data <= 16'(term_code);
        UI_CODES: read_data <= 16'(ui_codes);
        PATTERN: read_data <= {12'd0, check_pattern, tx_pattern};
        LINK_STATUS: read_data <= {14'd0, tx_data_ready, rx_valid};
        FLAGS: read_data <= 16'(lane_flag);
        READY: read_data <= 16'(lane_ready);
        TRAINED: read_data <= 16'(lane_trained);
        RX_CYCLE: read_data <= rx_cycle;
        TX_CYCLE: read_data <= tx_cycle;
        default: read_data <= '0;
      endcase
    end
  end

endmodule

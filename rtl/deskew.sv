// Delay-code scan of one lane, even and odd slicers apart, centred modulo one UI.
module deskew
  import autswing_pkg::*;
(
  input  logic              clk,
  input  logic              reset,
  input  logic              start,
  input  logic              word_valid,
  input  logic [15:0]       word,            // slip 0, even decisions in the even bits
  input  logic [5:0]        ui_codes,
  output logic [5:0]        delay_code,
  output logic              code_write,      // also restarts lane_fifo
  output logic              busy,
  output logic              done,
  output logic              fail,
  output logic [7:0]        centre2_even,
  output logic [7:0]        centre2_odd
);

  typedef enum logic [3:0] {
    IDLE, CODE, MEASURE, FIND, UNWRAP, MIDPOINT, REDUCE_MID, PICK, APPLY, FINISHED
  } state_t;

  state_t state;
  logic [5:0] code;
  logic [6:0] window;
  logic [8:0] checked_even, checked_odd;
  logic error_even, error_odd;
  logic checker_reset;
  logic [7:0] even_bits, odd_bits;
  logic checked_now_even, checked_now_odd;
  logic [7:0] errors_even, errors_odd;
  logic [63:0] pass_even, pass_odd;
  logic decided_even, decided_odd;
  logic find_start, find_done_even, find_done_odd, found_even, found_odd;
  logic signed [9:0] even_mod, odd_mod, middle;
  logic signed [9:0] period2, period;
  logic signed [9:0] candidate;
  logic [5:0] best_code;
  logic [6:0] distance, margin, margin_next, best_margin;
  logic [1:0] candidate_index;

  // EVEN AND ODD CHECKERS
  // Each slicer's decisions form their own PRBS7, since every second bit of an m-sequence is the
  // same sequence; so one slicer failing at a code never hides the other's pass.
  always_comb begin
    for (int i = 0; i < 8; i++) begin
      even_bits[i] = word[2 * i];
      odd_bits[i] = word[2 * i + 1];
    end
  end

  // Lock is not looked at: a code counts only the bits that a locked checker compared.
  /* verilator lint_off UNUSEDSIGNAL */
  logic locked_even, locked_odd;
  /* verilator lint_on UNUSEDSIGNAL */

  prbs_check #(.WIDTH(8)) even_check (
    .clk(clk), .reset(checker_reset), .valid(word_valid), .order15(1'b0), .data(even_bits),
    .locked(locked_even), .checked(checked_now_even), .errors(errors_even)
  );

  prbs_check #(.WIDTH(8)) odd_check (
    .clk(clk), .reset(checker_reset), .valid(word_valid), .order15(1'b0), .data(odd_bits),
    .locked(locked_odd), .checked(checked_now_odd), .errors(errors_odd)
  );

  assign checker_reset = reset || state != MEASURE;
  assign decided_even = error_even || checked_even >= 9'(SCAN_BITS);
  assign decided_odd = error_odd || checked_odd >= 9'(SCAN_BITS);

  // CENTRES
  centre_finder even_centre (
    .clk(clk), .reset(reset), .start(find_start), .pass(pass_even), .ui_codes(ui_codes),
    .done(find_done_even), .found(found_even), .centre2(centre2_even)
  );

  centre_finder odd_centre (
    .clk(clk), .reset(reset), .start(find_start), .pass(pass_odd), .ui_codes(ui_codes),
    .done(find_done_odd), .found(found_odd), .centre2(centre2_odd)
  );

  assign period = 10'(ui_codes);
  assign period2 = 10'(ui_codes) <<< 1;
  assign busy = state != IDLE && state != FINISHED;

  assign candidate = middle + period * 10'(candidate_index);
  assign distance = 7'((10'(code) > candidate) ? 10'(code) - candidate : candidate - 10'(code));
  assign margin_next = (!(pass_even[code] && pass_odd[code]) && distance < margin) ? distance : margin;

  always_ff @(posedge clk) begin
    if (reset) begin
      state <= IDLE;
      code <= '0;
      window <= '0;
      checked_even <= '0;
      checked_odd <= '0;
      error_even <= 1'b0;
      error_odd <= 1'b0;
      pass_even <= '0;
      pass_odd <= '0;
      delay_code <= '0;
      code_write <= 1'b0;
      done <= 1'b0;
      fail <= 1'b0;
      find_start <= 1'b0;
      even_mod <= '0;
      odd_mod <= '0;
      middle <= '0;
      best_code <= '0;
      margin <= '1;
      best_margin <= '0;
      candidate_index <= '0;
    end else begin
      code_write <= 1'b0;
      find_start <= 1'b0;
      case (state)
        IDLE: begin
          if (start) begin
            if (ui_codes < 6'(MIN_UI_CODES)) begin
              fail <= 1'b1;
              done <= 1'b1;
              state <= FINISHED;
            end else begin
              code <= '0;
              state <= CODE;
            end
          end
        end

        // SCAN
        CODE: begin
          delay_code <= code;
          code_write <= 1'b1;
          window <= '0;
          checked_even <= '0;
          checked_odd <= '0;
          error_even <= 1'b0;
          error_odd <= 1'b0;
          state <= MEASURE;
        end

        MEASURE: begin
          window <= window + 7'd1;
          if (checked_now_even) begin
            checked_even <= checked_even + 9'd8;
            if (errors_even != '0) error_even <= 1'b1;
          end
          if (checked_now_odd) begin
            checked_odd <= checked_odd + 9'd8;
            if (errors_odd != '0) error_odd <= 1'b1;
          end
          if ((decided_even && decided_odd) || window == 7'(SCAN_WINDOW - 1)) begin
            pass_even[code] <= !error_even && checked_even >= 9'(SCAN_BITS);
            pass_odd[code] <= !error_odd && checked_odd >= 9'(SCAN_BITS);
            if (code == 6'd63) begin
              find_start <= 1'b1;
              state <= FIND;
            end else begin
              code <= code + 6'd1;
              state <= CODE;
            end
          end
        end

        // An eye wider than the scan's resolution can leave one slicer with no failing code; both
        // slicers share the lane clock, so that slicer takes the other's centre.
        FIND: begin
          if (find_done_even && find_done_odd && !find_start) begin
            if (found_even && found_odd) begin
              even_mod <= 10'(centre2_even);
              odd_mod <= 10'(centre2_odd);
              state <= UNWRAP;
            end else if (found_even && &pass_odd) begin
              even_mod <= 10'(centre2_even);
              odd_mod <= 10'(centre2_even);
              state <= UNWRAP;
            end else if (found_odd && &pass_even) begin
              even_mod <= 10'(centre2_odd);
              odd_mod <= 10'(centre2_odd);
              state <= UNWRAP;
            end else begin
              fail <= 1'b1;
              done <= 1'b1;
              state <= FINISHED;
            end
          end
        end

        // Centres more than half a UI apart lie either side of the wrap: the smaller is one UI on.
        UNWRAP: begin
          if (even_mod - odd_mod > period) odd_mod <= odd_mod + period2;
          else if (odd_mod - even_mod > period) even_mod <= even_mod + period2;
          state <= MIDPOINT;
        end

        MIDPOINT: begin
          middle <= (even_mod + odd_mod + 10'sd2) >>> 2;
          state <= REDUCE_MID;
        end

        REDUCE_MID: begin
          if (middle >= period) begin
            middle <= middle - period;
          end else begin
            candidate_index <= '0;
            code <= '0;
            margin <= '1;
            best_margin <= '0;
            best_code <= 6'(middle);
            state <= PICK;
          end
        end

        // INTO RANGE
        // Of the codes one UI apart, keep the one farthest from any failing code of the scan,
        // since the delay line's steps are not equal and one UI is not exactly ui_codes codes.
        PICK: begin
          if (candidate > 10'sd63) begin
            code <= '0;
            margin <= '1;
            if (candidate_index == 2'd2) state <= APPLY;
            else candidate_index <= candidate_index + 2'd1;
          end else begin
            margin <= margin_next;
            if (code == 6'd63) begin
              if (margin_next > best_margin) begin
                best_margin <= margin_next;
                best_code <= 6'(candidate);
              end
              code <= '0;
              margin <= '1;
              if (candidate_index == 2'd2) state <= APPLY;
              else candidate_index <= candidate_index + 2'd1;
            end else begin
              code <= code + 6'd1;
            end
          end
        end

        APPLY: begin
          delay_code <= best_code;
          code_write <= 1'b1;
          done <= 1'b1;
          state <= FINISHED;
        end

        default: ;
      endcase
    end
  end

endmodule

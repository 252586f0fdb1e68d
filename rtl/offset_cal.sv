// Offset trim search of both slicers of a lane on the count of ones with the TX idle.
module offset_cal (
  input  logic        clk,
  input  logic        reset,
  input  logic        start,
  input  logic        word_valid,
  input  logic [15:0] word,                 // even decisions in the even bits
  output logic [5:0]  trim_even,
  output logic [5:0]  trim_odd,
  output logic        trim_write,
  output logic        busy,
  output logic        done,
  output logic        fail_even,
  output logic        fail_odd
);

  localparam int SETTLE_WORDS = 8;          // decisions still in flight after a trim change
  localparam int COUNT_WORDS = 32;          // 256 decisions on each slicer
  localparam int HALF = COUNT_WORDS * 8 / 2;
  localparam int NEAR = HALF / 4;

  typedef enum logic [2:0] {IDLE, APPLY, SETTLE, COUNT, FINISHED} state_t;

  state_t state;
  logic [3:0] step;                          // 0 to 5 search bits, 6 final code, 7 a neighbour
  logic [5:0] word_count;
  logic [5:0] code_even, code_odd;
  logic [8:0] ones_even, ones_odd;
  logic [8:0] final_ones_even, final_ones_odd;
  logic [3:0] word_ones_even, word_ones_odd;
  logic [5:0] trial_even, trial_odd;
  logic [5:0] bit_mask;
  logic [8:0] total_even, total_odd;
  logic up_even, up_odd, cross_even, cross_odd, keep_final_even, keep_final_odd;
  logic neighbour_even, neighbour_odd;

  always_comb begin
    word_ones_even = '0;
    word_ones_odd = '0;
    for (int i = 0; i < 8; i++) begin
      word_ones_even = word_ones_even + 4'(word[2 * i]);
      word_ones_odd = word_ones_odd + 4'(word[2 * i + 1]);
    end
  end

  assign bit_mask = 6'd32 >> step[2:0];
  assign total_even = ones_even + 9'(word_ones_even);
  assign total_odd = ones_odd + 9'(word_ones_odd);

  // Trial codes of the next step: a search bit set, the final code, then the neighbour on the
  // side where the count should cross one half. The final code's own count can land either
  // side of one half when the offset sits within the noise of a code, so the neighbour is
  // chosen from it.
  always_comb begin
    up_even = final_ones_even <= 9'(HALF);
    up_odd = final_ones_odd <= 9'(HALF);
    if (step < 4'd6) begin
      trial_even = code_even | bit_mask;
      trial_odd = code_odd | bit_mask;
    end else if (step == 4'd6) begin
      trial_even = code_even;
      trial_odd = code_odd;
    end else begin
      trial_even = up_even ? (code_even == 6'd63 ? code_even : code_even + 6'd1)
                           : (code_even == 6'd0 ? code_even : code_even - 6'd1);
      trial_odd = up_odd ? (code_odd == 6'd63 ? code_odd : code_odd + 6'd1)
                         : (code_odd == 6'd0 ? code_odd : code_odd - 6'd1);
    end
  end

  // The count must cross one half between the final code and the neighbour, or lie near one
  // half at either, which puts the trip point within the noise of that code. A stuck slicer
  // or an offset beyond the trim gives counts of 0 or 256 at the end of the range. Of the two
  // codes the one whose count is nearer one half is kept.
  function automatic logic [8:0] from_half(input logic [8:0] count);
    return count > 9'(HALF) ? count - 9'(HALF) : 9'(HALF) - count;
  endfunction

  always_comb begin
    neighbour_even = up_even ? code_even != 6'd63 : code_even != 6'd0;
    neighbour_odd = up_odd ? code_odd != 6'd63 : code_odd != 6'd0;
    cross_even = from_half(final_ones_even) <= 9'(NEAR)
                 || (neighbour_even && ((total_even > 9'(HALF)) == up_even || from_half(total_even) <= 9'(NEAR)));
    cross_odd = from_half(final_ones_odd) <= 9'(NEAR)
                || (neighbour_odd && ((total_odd > 9'(HALF)) == up_odd || from_half(total_odd) <= 9'(NEAR)));
    keep_final_even = !neighbour_even || from_half(final_ones_even) <= from_half(total_even);
    keep_final_odd = !neighbour_odd || from_half(final_ones_odd) <= from_half(total_odd);
  end

  assign busy = state != IDLE && state != FINISHED;

  always_ff @(posedge clk) begin
    if (reset) begin
      state <= IDLE;
      step <= '0;
      word_count <= '0;
      code_even <= '0;
      code_odd <= '0;
      ones_even <= '0;
      ones_odd <= '0;
      final_ones_even <= '0;
      final_ones_odd <= '0;
      trim_even <= 6'd32;
      trim_odd <= 6'd32;
      trim_write <= 1'b0;
      done <= 1'b0;
      fail_even <= 1'b0;
      fail_odd <= 1'b0;
    end else begin
      trim_write <= 1'b0;
      case (state)
        IDLE: begin
          if (start) begin
            step <= '0;
            code_even <= '0;
            code_odd <= '0;
            state <= APPLY;
          end
        end

        APPLY: begin
          trim_even <= trial_even;
          trim_odd <= trial_odd;
          trim_write <= 1'b1;
          word_count <= '0;
          state <= SETTLE;
        end

        SETTLE: begin
          if (word_valid) begin
            if (word_count == 6'(SETTLE_WORDS - 1)) begin
              word_count <= '0;
              ones_even <= '0;
              ones_odd <= '0;
              state <= COUNT;
            end else begin
              word_count <= word_count + 6'd1;
            end
          end
        end

        COUNT: begin
          if (word_valid) begin
            ones_even <= total_even;
            ones_odd <= total_odd;
            if (word_count == 6'(COUNT_WORDS - 1)) begin
              step <= step + 4'd1;
              state <= APPLY;
              if (step < 4'd6) begin
                // SEARCH STEP: keep the bit unless it gives more ones than zeros
                if (total_even <= 9'(HALF)) code_even <= trial_even;
                if (total_odd <= 9'(HALF)) code_odd <= trial_odd;
              end else if (step == 4'd6) begin
                final_ones_even <= total_even;
                final_ones_odd <= total_odd;
              end else begin
                // CROSSING CHECK
                fail_even <= !cross_even;
                fail_odd <= !cross_odd;
                trim_even <= keep_final_even ? code_even : trial_even;
                trim_odd <= keep_final_odd ? code_odd : trial_odd;
                trim_write <= 1'b1;
                state <= FINISHED;
                done <= 1'b1;
              end
            end else begin
              word_count <= word_count + 6'd1;
            end
          end
        end

        default: ;
      endcase
    end
  end

endmodule

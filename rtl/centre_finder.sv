// Centre of a slicer's passing codes, folded modulo one UI of delay codes.
module centre_finder (
  input  logic        clk,
  input  logic        reset,
  input  logic        start,
  input  logic [63:0] pass,
  input  logic [5:0]  ui_codes,
  output logic        done,
  output logic        found,
  output logic [7:0]  centre2            // twice the centre, 0 to twice ui_codes
);

  // Codes one UI apart see the same point of the eye, so a failure at either marks that point.
  // Folding joins a run clipped at one end with its copy one UI away, and a failing gap that
  // falls between two codes in one copy is still seen if the other copy catches it.

  typedef enum logic [1:0] {IDLE, FOLD, RUNS, FINISHED} state_t;

  state_t state;
  logic [6:0] index;
  logic [5:0] residue;
  logic [63:0] folded_fail;
  logic [6:0] run_start, run_length;
  logic [6:0] best_start, best_length;
  logic [7:0] centre_sum;
  logic here;

  assign here = !folded_fail[residue];
  assign centre_sum = 8'(best_start) + 8'(best_start) + 8'(best_length) - 8'd1;

  always_ff @(posedge clk) begin
    if (reset) begin
      state <= IDLE;
      index <= '0;
      residue <= '0;
      folded_fail <= '0;
      run_start <= '0;
      run_length <= '0;
      best_start <= '0;
      best_length <= '0;
      done <= 1'b0;
      found <= 1'b0;
      centre2 <= '0;
    end else begin
      case (state)
        FOLD: begin
          if (!pass[index[5:0]]) folded_fail[residue] <= 1'b1;
          residue <= (residue == ui_codes - 6'd1) ? 6'd0 : residue + 6'd1;
          index <= index + 7'd1;
          if (index == 7'd63) begin
            index <= '0;
            residue <= '0;
            run_length <= '0;
            best_length <= '0;
            state <= RUNS;
          end
        end

        // LONGEST CIRCULAR RUN, TWO LAPS
        RUNS: begin
          if (here) begin
            if (run_length == '0) run_start <= index;
            if (run_length != 7'(ui_codes)) run_length <= run_length + 7'd1;
            if (run_length + 7'd1 > best_length && run_length != 7'(ui_codes)) begin
              best_length <= run_length + 7'd1;
              best_start <= (run_length == '0) ? index : run_start;
            end
          end else begin
            run_length <= '0;
          end
          residue <= (residue == ui_codes - 6'd1) ? 6'd0 : residue + 6'd1;
          index <= index + 7'd1;
          if (index == 7'(ui_codes) + 7'(ui_codes) - 7'd1) begin
            found <= folded_fail[63:0] != '0 && best_length != '0;
            state <= FINISHED;
          end
        end

        FINISHED: begin
          if (!done) begin
            centre2 <= centre_sum >= 8'(ui_codes) * 8'd4 ? centre_sum - 8'(ui_codes) * 8'd4
                     : centre_sum >= 8'(ui_codes) * 8'd2 ? centre_sum - 8'(ui_codes) * 8'd2 : centre_sum;
            done <= 1'b1;
          end
          if (start) begin
            index <= '0;
            residue <= '0;
            folded_fail <= '0;
            done <= 1'b0;
            state <= FOLD;
          end
        end

        default: begin
          if (start) begin
            index <= '0;
            residue <= '0;
            folded_fail <= '0;
            done <= 1'b0;
            state <= FOLD;
          end
        end
      endcase
    end
  end

endmodule

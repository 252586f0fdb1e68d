// Self-synchronising PRBS7 and PRBS15 checker that also fails a run of more than 15 equal bits.
module prbs_check #(
  parameter int WIDTH = 16
) (
  input  logic             clk,
  input  logic             reset,
  input  logic             valid,
  input  logic             order15,
  input  logic [WIDTH-1:0] data,
  output logic             locked,
  output logic             checked,        // WIDTH bits compared in the last valid word
  output logic [WIDTH-1:0] errors
);

  localparam int LOCK_WORDS = (32 + WIDTH - 1) / WIDTH;
  localparam int RUN_LIMIT = 15;
  localparam int COUNT_BITS = $clog2(WIDTH + 1);

  logic [14:0] received;                   // [0] newest
  logic [14:0] reference;
  logic [4:0] run_length;
  logic last_bit;
  logic [3:0] clean_words;

  logic [14:0] data_state, reference_state;
  logic [WIDTH-1:0] predict_error, compare_error, run_error, same;
  logic [4:0] run_next;
  logic predicted, expected;
  logic [5:0] run;
  logic [COUNT_BITS-1:0] error_count;
  logic [COUNT_BITS-1:0] partial [WIDTH];

  // PREDICTIONS
  always_comb begin
    data_state = received;
    reference_state = reference;
    for (int i = 0; i < WIDTH; i++) begin
      predicted = order15 ? data_state[14] ^ data_state[13] : data_state[6] ^ data_state[5];
      expected = order15 ? reference_state[14] ^ reference_state[13] : reference_state[6] ^ reference_state[5];
      predict_error[i] = data[i] ^ predicted;
      compare_error[i] = data[i] ^ expected;
      data_state = {data_state[13:0], data[i]};
      reference_state = {reference_state[13:0], expected};
    end
  end

  // RUNS
  // Each bit's run is found from the equal neighbours before it, not counted bit by bit, so
  // that the check fits in one core clock period. run_length saturates at 31.
  always_comb begin
    for (int i = 0; i < WIDTH; i++) same[i] = data[i] == (i == 0 ? last_bit : data[i - 1]);
    for (int i = 0; i < WIDTH; i++) begin
      run = 6'(run_length) + 6'(i + 1);
      for (int start = 0; start < WIDTH; start++) if (start <= i && !same[start]) run = 6'(i - start + 1);
      run_error[i] = run > 6'(RUN_LIMIT);
    end
    run_next = run > 6'd31 ? 5'd31 : 5'(run);
  end

  // ERROR COUNT
  always_comb begin
    for (int i = 0; i < WIDTH; i++) partial[i] = COUNT_BITS'(compare_error[i] | run_error[i]);
    for (int level = 0; level < COUNT_BITS; level++) begin
      for (int i = 0; i < WIDTH; i++) begin
        if (i % (2 << level) == 0 && i + (1 << level) < WIDTH) partial[i] = partial[i] + partial[i + (1 << level)];
      end
    end
    error_count = partial[0];
  end

  // LOCK AND COMPARE
  always_ff @(posedge clk) begin
    if (reset) begin
      received <= '0;
      reference <= '0;
      run_length <= '0;
      last_bit <= 1'b0;
      clean_words <= '0;
      locked <= 1'b0;
      checked <= 1'b0;
      errors <= '0;
    end else begin
      checked <= 1'b0;
      errors <= '0;
      if (valid) begin
        received <= data_state;
        run_length <= run_next;
        last_bit <= data[WIDTH-1];
        if (!locked) begin
          if (predict_error == '0 && run_error == '0) begin
            if (clean_words == 4'(LOCK_WORDS - 1)) begin
              locked <= 1'b1;
              reference <= data_state;
            end
            clean_words <= clean_words + 4'd1;
          end else begin
            clean_words <= '0;
          end
        end else begin
          checked <= 1'b1;
          errors <= compare_error | run_error;
          reference <= reference_state;
          // A word with a quarter of its bits wrong means the stream is lost, not noisy.
          if (error_count > COUNT_BITS'(WIDTH / 4)) begin
            locked <= 1'b0;
            clean_words <= '0;
          end
        end
      end
    end
  end

endmodule

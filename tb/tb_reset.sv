`timescale 1ps/1ps

// Every output of the top must be known from reset on, through training and the release to data.
module tb_reset;
  import autswing_pkg::*;

  localparam int RESET_CYCLES = 300;
  localparam int CHECKED_FROM = 4;            // the resets are registered twice on the way in
  localparam int LATE_CLOCK_CYCLES = 2000;    // past the calibration deadline
  localparam int DATA_WORDS = 256;
  localparam int RUN_CYCLES = MARKER_LATEST + 1024;
  localparam int LAG_BITS = 40;

  // CLOCKS
  // tx_clk rises half its period from each core clock edge, as tx_gearbox expects. Lanes 0 to 6
  // get their 250 MHz lane clocks at staggered phases from the start; lane 7 gets its clock only
  // after the calibration deadline, so it is flagged and runs on unclocked through reset.
  logic clk = 1'b0, tx_clk = 1'b0;
  logic [LANES-1:0] rx_clk = '0;
  logic late_clock = 1'b0;

  always #4000 clk = ~clk;

  initial begin
    #2000;
    forever begin
      tx_clk = ~tx_clk;
      #2000;
    end
  end

  for (genvar lane = 0; lane < LANES - 1; lane++) begin : lane_clocks
    initial begin
      #(1000 + 313 * lane);
      forever begin
        rx_clk[lane] = ~rx_clk[lane];
        #2000;
      end
    end
  end

  initial begin
    wait (late_clock);
    #1700;
    forever begin
      rx_clk[LANES-1] = ~rx_clk[LANES-1];
      #2000;
    end
  end

  // DEVICE
  logic reset = 1'b1, tx_reset = 1'b1, rx_reset = 1'b1;
  logic [7:0] reg_address = '0;
  logic [LANES-1:0][7:0] rx_word = '0;
  logic [LANES-1:0][15:0] tx_data;

  logic tx_data_ready, rx_valid;
  logic [LANES-1:0][7:0] tx_word;
  logic [LANES-1:0] tx_idle, deser_reset, lane_ready, lane_flag, lane_trained;
  logic [4:0] swing_code;
  logic [2:0] term_code;
  logic [LANES-1:0][5:0] trim_even, trim_odd, delay_code;
  logic [LANES-1:0][15:0] rx_data;
  logic [15:0] reg_read_data;

  autswing_top dut (
    .clk(clk), .reset(reset), .tx_reset(tx_reset), .rx_reset(rx_reset),
    .tx_clk(tx_clk), .tx_data(tx_data), .tx_data_ready(tx_data_ready), .tx_word(tx_word),
    .tx_idle(tx_idle), .swing_code(swing_code), .term_code(term_code),
    .rx_clk(rx_clk), .rx_word(rx_word), .deser_reset(deser_reset),
    .trim_even(trim_even), .trim_odd(trim_odd), .delay_code(delay_code),
    .rx_data(rx_data), .rx_valid(rx_valid), .lane_ready(lane_ready), .lane_flag(lane_flag),
    .lane_trained(lane_trained),
    .reg_address(reg_address), .reg_write(1'b0), .reg_write_data(16'h0000), .reg_read_data(reg_read_data)
  );

  initial for (int lane = 0; lane < LANES; lane++) tx_data[lane] = 16'(lane * 16'h1111);

  always @(posedge clk)
    if (tx_data_ready === 1'b1) for (int lane = 0; lane < LANES; lane++) tx_data[lane] <= tx_data[lane] + 16'(2 * lane + 1);

  // LOOPBACK LANES
  // Each lane returns the TX bits LAG_BITS + lane bits later on its own clock. With the TX idle
  // a slicer decides 1 when its trim is at least the lane's crossing code, and an eight-code
  // band of delay codes in every UI flips every fourth bit, so that calibration and the scan
  // find codes and the lane trains. An unknown TX bit is returned as 0.
  for (genvar lane = 0; lane < LANES; lane++) begin : lanes
    localparam int CROSSING = 26 + 2 * lane;
    logic [1:0] line [256];                   // 0, 1, or 2 for an idle bit
    int sent_bits = 0;

    initial for (int i = 0; i < 256; i++) line[i] = 2'd0;

    always @(posedge tx_clk) begin
      #1;
      for (int i = 0; i < 8; i++)
        line[(sent_bits + i) % 256] = (tx_idle[lane] !== 1'b0) ? 2'd2 : {1'b0, tx_word[lane][i] === 1'b1};
      sent_bits = sent_bits + 8;
    end

    always @(posedge rx_clk[lane]) begin
      int index;
      logic [1:0] sent;
      logic [5:0] trim;
      for (int i = 0; i < 8; i++) begin
        index = sent_bits - LAG_BITS - lane + i;
        sent = (index < 0) ? 2'd0 : line[index % 256];
        trim = i[0] ? trim_odd[lane] : trim_even[lane];
        if (sent == 2'd2) rx_word[lane][i] <= trim >= 6'(CROSSING);
        else if ((int'(delay_code[lane]) + 5 * lane) % 37 < 8 && index % 4 == 0) rx_word[lane][i] <= !sent[0];
        else rx_word[lane][i] <= sent[0];
      end
    end
  end

  // OUTPUTS ON EVERY EDGE OF EVERY CLOCK
  localparam int OUTPUT_BITS = 1 + 64 + 8 + 5 + 3 + 8 + 3 * 48 + 128 + 1 + 3 * 8 + 16;

  localparam int SCANNED_SAMPLES = 1000;

  logic [OUTPUT_BITS-1:0] outputs, unknown = '0;
  bit checking = 0;
  int samples = 0;
  int unknown_samples = 0;

  assign outputs = {tx_data_ready, tx_word, tx_idle, swing_code, term_code, deser_reset, trim_even,
                    trim_odd, delay_code, rx_data, rx_valid, lane_ready, lane_flag, lane_trained,
                    reg_read_data};

  // The bits of the first SCANNED_SAMPLES unknown samples are named; the rest are counted.
  always @(clk or tx_clk or rx_clk) begin
    if (checking) begin
      samples++;
      if ($isunknown(outputs)) begin
        unknown_samples++;
        if (unknown_samples <= SCANNED_SAMPLES)
          for (int i = 0; i < OUTPUT_BITS; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown[i] = 1'b1;
      end
    end
  end

  // DATA
  int cycle = 0;
  int data_words = 0;

  always @(posedge clk) begin
    cycle <= cycle + 1;
    if (rx_valid === 1'b1) data_words <= data_words + 1;
  end

  task automatic read_every_register();
    for (int address = 0; address < 256; address++) begin
      @(negedge clk);
      reg_address = 8'(address);
    end
    @(negedge clk);
  endtask

  // SEQUENCE
  initial begin
    int released_at, unknown_count;
    repeat (CHECKED_FROM) @(negedge clk);
    checking = 1;
    read_every_register();
    while (cycle < RESET_CYCLES) @(negedge clk);
    reset = 1'b0;
    tx_reset = 1'b0;
    rx_reset = 1'b0;
    released_at = cycle;

    while (cycle - released_at < LATE_CLOCK_CYCLES) @(negedge clk);
    late_clock = 1'b1;
    while (data_words < DATA_WORDS && cycle - released_at < RUN_CYCLES) @(negedge clk);
    read_every_register();

    unknown_count = 0;
    for (int i = 0; i < OUTPUT_BITS; i++) if (unknown[i]) unknown_count++;
    $display("reset lanes ready %b, flagged %b, %0d output samples, %0d with an unknown bit", lane_ready, lane_flag,
             samples, unknown_samples);
    $display("reset_data_words = %0d", data_words);
    $display("reset_unknown_outputs = %0d", unknown_count);
    $finish;
  end

endmodule

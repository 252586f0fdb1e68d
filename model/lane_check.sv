`timescale 1ps/1ps

// Self-checking bench of one lane_model on the nominal parameters.
module lane_check;

  localparam int CENTRE_CODE = 39;   // nominal eye centre: 920 + 40 + 39 x 13.6 ps = 990 ps modulo a UI

  logic tx_clk;
  logic [7:0] tx_word;
  logic tx_idle;
  logic [5:0] trim_even, trim_odd, delay_code;
  logic rx_reset;
  real offset_even_mv, offset_odd_mv, skew_ps, delay_step_ps;
  logic [1:0] stuck;
  logic clock_enable;
  logic [7:0] rx_word;
  logic rx_clk;

  lane_model #(.LANE(0)) u_lane (
    .tx_clk, .tx_word, .tx_idle, .trim_even, .trim_odd, .delay_code, .rx_reset,
    .offset_even_mv, .offset_odd_mv, .skew_ps, .delay_step_ps, .stuck, .clock_enable,
    .rx_word, .rx_clk
  );

  int failures;
  int checks;

  // TX CLOCK AND PRBS7 WORDS
  initial begin
    tx_clk = 0;
    forever #2000 tx_clk = ~tx_clk;
  end

  bit [6:0] lfsr;
  bit sent [$];
  initial forever begin
    logic [7:0] word;
    @(posedge tx_clk);
    for (int i = 0; i < 8; i++) begin
      word[i] = lfsr[6] ^ lfsr[5];
      lfsr = {lfsr[5:0], word[i]};
      if (!tx_idle) sent.push_back(word[i]);
    end
    tx_word = word;
  end

  // RECEIVED WORDS
  bit received [$];
  int ones [2];
  int rx_clk_edges;
  int word_timing_misses;
  longint last_rise;
  longint last_fall;
  longint last_change;
  int period_misses;

  initial forever begin
    @(posedge rx_clk);
    if (last_rise != 0 && $time - last_rise != 4000) period_misses++;
    last_rise = $time;
    rx_clk_edges++;
  end

  // rx_gearbox reads rx_word on the falling edge: the word must be settled 1.5 ns either side
  initial forever begin
    @(negedge rx_clk);
    rx_clk_edges++;
    last_fall = $time;
    if ($time - last_change < 1500) word_timing_misses++;
    for (int i = 0; i < 8; i++) begin
      received.push_back(rx_word[i]);
      ones[i % 2] += int'(rx_word[i]);
    end
  end

  initial forever begin
    @(rx_word);
    last_change = $time;
    if (last_fall != 0 && $time - last_fall < 1500) word_timing_misses++;
  end

  task automatic verdict(string name, bit good, string detail);
    checks++;
    if (good) $display("check %s pass", name);
    else begin
      failures++;
      $display("check %s FAIL: %s", name, detail);
    end
  endtask

  task automatic settle_and_clear(int words);
    repeat (words) @(posedge tx_clk);
    received.delete();
    sent.delete();
    ones = '{0, 0};
  endtask

  // errors of the received stream against the sent one at the best latency
  function automatic int prbs_errors();
    int best, errors;
    best = 1 << 30;
    for (int shift = 0; shift < 64; shift++) begin
      errors = 0;
      for (int k = 0; k < received.size() - 8; k++)
        if (k + shift < sent.size() && received[k + shift] != sent[k]) errors++;
      if (errors < best) best = errors;
    end
    return best;
  endfunction

  initial begin
    int errors, edges_before;
    failures = 0;
    checks = 0;
    lfsr = 7'h7F;
    rx_clk_edges = 0;
    word_timing_misses = 0;
    last_rise = 0;
    last_fall = 0;
    last_change = 0;
    period_misses = 0;
    tx_idle = 1;
    trim_even = 32;
    trim_odd = 32;
    delay_code = 6'(CENTRE_CODE);
    rx_reset = 1;
    offset_even_mv = 0.0;
    offset_odd_mv = 0.0;
    skew_ps = 0.0;
    delay_step_ps = 0.0;
    stuck = 0;
    clock_enable = 1;

    // RESET
    repeat (8) @(posedge tx_clk);
    verdict("reset_holds_rx_clk", rx_clk_edges == 0 && rx_clk == 0, $sformatf("%0d rx_clk edges in reset", rx_clk_edges));
    rx_reset = 0;
    repeat (3) @(posedge tx_clk);
    verdict("rx_clk_after_reset", rx_clk_edges >= 2, $sformatf("%0d rx_clk edges in 12 ns after reset", rx_clk_edges));

    // IDLE: the ones count crosses one half between trims 31 and 32 (idle residual 1 mV, step 4.3 mV)
    trim_even = 31;
    trim_odd = 31;
    settle_and_clear(4);
    repeat (64) @(posedge tx_clk);
    verdict("idle_trim_31", ones[0] < 64 && ones[1] < 64, $sformatf("ones even %0d odd %0d of 256", ones[0], ones[1]));
    trim_even = 32;
    trim_odd = 32;
    settle_and_clear(4);
    repeat (64) @(posedge tx_clk);
    verdict("idle_trim_32", ones[0] > 192 && ones[1] > 192, $sformatf("ones even %0d odd %0d of 256", ones[0], ones[1]));

    // OFFSET KNOB: +20 mV on the even slicer moves its crossing to trims 36 and 37
    offset_even_mv = 20.0;
    trim_even = 36;
    settle_and_clear(4);
    repeat (64) @(posedge tx_clk);
    verdict("offset_knob_trim_36", ones[0] < 64, $sformatf("ones even %0d of 256", ones[0]));
    trim_even = 37;
    settle_and_clear(4);
    repeat (64) @(posedge tx_clk);
    verdict("offset_knob_trim_37", ones[0] > 192, $sformatf("ones even %0d of 256", ones[0]));
    offset_even_mv = 0.0;
    trim_even = 32;

    // PRBS7 AT THE EYE CENTRE
    tx_idle = 0;
    settle_and_clear(8);
    repeat (500) @(posedge tx_clk);
    errors = prbs_errors();
    verdict("prbs7_centre", errors == 0 && received.size() > 3900,
            $sformatf("%0d errors in %0d bits", errors, received.size()));
    verdict("rx_clk_period", period_misses == 0, $sformatf("%0d rx_clk periods not 4 ns", period_misses));
    verdict("word_settled_at_fall", word_timing_misses == 0,
            $sformatf("%0d rx_word changes within 1.5 ns of an rx_clk falling edge", word_timing_misses));

    // PRBS7 HALF A UI AWAY: the decisions sit on the data crossing
    delay_code = 6'(CENTRE_CODE - 18);
    settle_and_clear(8);
    repeat (250) @(posedge tx_clk);
    errors = prbs_errors();
    verdict("prbs7_crossing", errors > 100, $sformatf("%0d errors in %0d bits", errors, received.size()));
    delay_code = 6'(CENTRE_CODE);

    // STUCK SLICERS
    stuck = 2;
    settle_and_clear(4);
    repeat (32) @(posedge tx_clk);
    verdict("stuck_at_0", ones[0] == 0 && ones[1] == 0, $sformatf("ones even %0d odd %0d", ones[0], ones[1]));
    stuck = 3;
    settle_and_clear(4);
    repeat (32) @(posedge tx_clk);
    verdict("stuck_at_1", ones[0] == 128 && ones[1] == 128, $sformatf("ones even %0d odd %0d of 128", ones[0], ones[1]));
    stuck = 0;

    // STOPPED LANE CLOCK
    clock_enable = 0;
    repeat (4) @(posedge tx_clk);
    edges_before = rx_clk_edges;
    repeat (16) @(posedge tx_clk);
    verdict("clock_stopped", rx_clk_edges == edges_before, $sformatf("%0d rx_clk edges", rx_clk_edges - edges_before));
    clock_enable = 1;

    $display("failures = %0d", failures);
    $display("cases = %0d", checks);
    $finish;
  end

endmodule

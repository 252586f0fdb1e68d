`timescale 1ps/1ps

// Real-number model of one data lane, from the serializer's word to the deserialiser's word.
module lane_model
  import lane_pkg::*;
#(
  parameter int LANE = 0,
  parameter int SEED = 1
) (
  input  logic       tx_clk,
  input  logic [7:0] tx_word,
  input  logic       tx_idle,
  input  logic [5:0] trim_even,
  input  logic [5:0] trim_odd,
  input  logic [5:0] delay_code,
  input  logic       rx_reset,
  input  real        offset_even_mv,
  input  real        offset_odd_mv,
  input  real        skew_ps,
  input  real        delay_step_ps,
  input  logic [1:0] stuck,
  input  logic       clock_enable,
  output logic [7:0] rx_word,
  output logic       rx_clk
);

  localparam int EDGES = 64;
  localparam real SHORTEST_PULSE_PS = 150.0;

  localparam real SKEW_RANGE_PS = 150.0;   // seeded skew of lanes 1 to 7, either way

  lane_wave wave;
  random_source noise_source;
  random_source jitter_source;
  real seeded_offset_mv [2];
  real seeded_skew_ps;
  bit [14:0] aggressor_lfsr;
  bit ready;

  // sampling clock edges waiting to fire, in time order
  real edge_ps [EDGES];
  bit edge_odd [EDGES];
  int unsigned edges_pushed;
  int unsigned edges_done;
  real last_edge_ps;
  event edges_added;

  bit previous [2];
  bit running;
  int slot;
  logic [7:0] word;

  // SEEDED LANE
  initial begin
    random_source lane_source;
    load_parameters();
    wave = new();
    noise_source = new(SEED, LANE, 1);
    jitter_source = new(SEED, LANE, 2);
    lane_source = new(SEED, LANE, 0);
    seeded_offset_mv[0] = OFFSET_SIGMA_PADS_MV * preamp_gain * lane_source.normal();
    seeded_offset_mv[1] = OFFSET_SIGMA_PADS_MV * preamp_gain * lane_source.normal();
    seeded_skew_ps = SKEW_RANGE_PS * (2.0 * lane_source.uniform() - 1.0);
    if (LANE == 0) begin
      seeded_offset_mv = '{0.0, 0.0};
      seeded_skew_ps = 0.0;
    end
    aggressor_lfsr = 15'h2A5F ^ 15'(LANE * 613);
    if (aggressor_lfsr == 0) aggressor_lfsr = 15'h7FFF;
    if ($test$plusargs("model_verbose"))
      $display("lane_model %0d: offset even %0.2f mV, odd %0.2f mV, skew %0.1f ps; %s parameters, preamp gain %0.2f, pole %0.2f GHz, %0.1f codes a UI",
               LANE, seeded_offset_mv[0], seeded_offset_mv[1], seeded_skew_ps, source, preamp_gain, preamp_pole_ghz, delay_codes_per_ui);
    edges_pushed = 0;
    edges_done = 0;
    last_edge_ps = -1.0e9;
    previous = '{0, 0};
    running = 0;
    slot = 0;
    word = '0;
    rx_word = '0;
    rx_clk = 0;
    ready = 1;
  end

  function automatic real aggressor_bit();
    bit next;
    next = aggressor_lfsr[14] ^ aggressor_lfsr[13];
    aggressor_lfsr = {aggressor_lfsr[13:0], next};
    return next ? 1.0 : -1.0;
  endfunction

  // TX BITS AND CLOCK EDGES
  // The word is read just after the tx_clk edge that changes it. Bit i leaves on the ck1g
  // edge 7 + i UI after that tx_clk edge; the ck1g rising edges are 1 + 2n UI after it, so the
  // odd bits leave on falling edges.
  // The aggressor idles with the victim, since every lane of the chip follows one TX timeline.
  initial forever begin
    real start, even_ps, odd_ps, lane_delay;
    @(posedge tx_clk);
    #1;
    if (ready) begin
      start = real'($time - 1);
      for (int i = 0; i < 8; i++)
        if (tx_idle) wave.add_bit(start + real'(7 + i) * ui_ps, idle_weight, 0.0, i[0]);
        else wave.add_bit(start + real'(7 + i) * ui_ps, tx_word[i] ? 1.0 : -1.0, aggressor_bit(), i[0]);

      // A code change that would bring an edge before the last one swallows that clock period.
      lane_delay = delay_of(int'(delay_code), delay_step_ps) + seeded_skew_ps + skew_ps;
      for (int n = 0; n < 4; n++) begin
        even_ps = start + real'(1 + 2 * n) * ui_ps + clock_even_ps + lane_delay;
        odd_ps = start + real'(2 + 2 * n) * ui_ps + clock_odd_ps + lane_delay;
        if (even_ps >= last_edge_ps + SHORTEST_PULSE_PS && even_ps > real'($time)) begin
          edge_ps[edges_pushed % EDGES] = even_ps;
          edge_odd[edges_pushed % EDGES] = 0;
          edge_ps[(edges_pushed + 1) % EDGES] = odd_ps;
          edge_odd[(edges_pushed + 1) % EDGES] = 1;
          edges_pushed = edges_pushed + 2;
          last_edge_ps = odd_ps;
        end
      end
      -> edges_added;
    end
  end

  // SLICERS
  // t_s = t_clock + d(code) + a + j,  v_os = v_os0 - s (trim - 32)
  function automatic bit decide(real clock_ps, bit odd);
    real sample_ps, v, v_os, threshold;
    int trim;
    bit decision;
    sample_ps = clock_ps + aperture_ps + jitter_ps * jitter_source.normal();
    v = saturate(wave.value(sample_ps) + noise_mv * noise_source.normal());
    trim = odd ? int'(trim_odd) : int'(trim_even);
    v_os = seeded_offset_mv[odd] + (odd ? offset_odd_mv : offset_even_mv) - trim_step_mv * real'(trim - 32);
    threshold = previous[odd] ? v_os - hysteresis_mv / 2.0 : v_os + hysteresis_mv / 2.0;
    decision = v > threshold;
    if (stuck == 2'd2) decision = 0;
    if (stuck == 2'd3) decision = 1;
    previous[odd] = decision;
    return decision;
  endfunction

  // DESERIALISER
  // rx_clk rises with the new word on the even edge that starts the next word and falls two
  // clock periods later, so rx_gearbox reads a settled word on the falling edge. Both change
  // in one process and at least 2 ns before the logic reads them, so no nonblocking update.
  task automatic take_edge(real clock_ps, bit odd);
    bit decision;
    decision = decide(clock_ps, odd);
    if (!odd) begin
      if (rx_reset) begin
        running = 0;
        slot = 0;
        rx_clk = 0;
      end else if (!running) begin
        running = 1;
        slot = 0;
      end else begin
        slot = (slot + 1) % 4;
        if (slot == 0) begin
          rx_word = word;
          rx_clk = 1;
        end
        if (slot == 2) rx_clk = 0;
      end
    end
    if (running) word[2 * slot + int'(odd)] = decision;
  endtask

  // SAMPLING CLOCK
  initial begin
    logic [5:0] index;
    wait (ready);
    forever begin
      if (edges_done == edges_pushed) @(edges_added);
      else begin
        index = 6'(edges_done % EDGES);
        /* verilator lint_off ZERODLY */
        if (edge_ps[index] > real'($time)) #(longint'($ceil(edge_ps[index])) - $time);
        /* verilator lint_on ZERODLY */
        if (clock_enable) take_edge(edge_ps[index], edge_odd[index]);
        edges_done = edges_done + 1;
      end
    end
  end

endmodule

`timescale 1ps/1ps

// One lane's slicer-input waveform and statistical eye, from the model's equations alone.
module lane_eye;
  import lane_pkg::*;

  localparam real TARGET_BER = 1.0e-12;
  localparam real WAVE_STEP_PS = 5.0;
  localparam int MAX_BITS = 1 << 20;
  localparam int MAX_CURSORS = 2 * MAX_POINTS;
  localparam int MAX_BINS = 16001;
  localparam real FINEST_BIN_MV = 0.02;
  localparam real JITTER_SPAN = 8.0;     // jitter averaged over +-8 sigma
  localparam real JITTER_STEP_PS = 0.25;

  bit sent [];
  bit aggressor_bits [];
  real cursor_mv [MAX_CURSORS];
  real density [MAX_BINS];
  real spread [MAX_BINS];
  real bathtub_raw [];
  real bathtub [];

  // INPUT BITS
  function automatic int read_bits(string path, ref bit bits []);
    int fd, count, line_number;
    string line;
    string words [4];
    bit buffer [$];
    fd = open_file(path);
    line_number = 0;
    while ($fgets(line, fd) > 0) begin
      line_number++;
      case (split(line, 1, words))
        0: continue;
        1: if (words[0] != "0" && words[0] != "1") $fatal(1, "lane_eye: %s line %0d is not a 0 or a 1: %s", path, line_number, line);
        default: $fatal(1, "lane_eye: %s line %0d is not a 0 or a 1: %s", path, line_number, line);
      endcase
      if (buffer.size() >= MAX_BITS) $fatal(1, "lane_eye: %s holds more than %0d bits", path, MAX_BITS);
      buffer.push_back(words[0] == "1");
    end
    $fclose(fd);
    count = buffer.size();
    if (count == 0) $fatal(1, "lane_eye: %s holds no bits", path);
    bits = new[count];
    foreach (buffer[k]) bits[k] = buffer[k];
    return count;
  endfunction

  // SLICER-INPUT WAVEFORM
  // t = 0 at the first bit's launching edge, a ck1g rising edge, the aggressor's bit k leaving
  // aggressor_phase_ps after the victim's; no noise, saturation applied.
  task automatic write_wave(string path);
    lane_wave wave;
    int fd, next_bit, steps;
    real t_ps, stop_ps;
    wave = new();
    fd = $fopen(path, "w");
    if (fd == 0) $fatal(1, "lane_eye: cannot write %s", path);
    stop_ps = real'(sent.size()) * ui_ps + window_ps;
    steps = int'($floor(stop_ps / WAVE_STEP_PS));
    next_bit = 0;
    for (int step = 0; step <= steps; step++) begin
      t_ps = real'(step) * WAVE_STEP_PS;
      while (next_bit < sent.size() && real'(next_bit) * ui_ps <= t_ps + 8.0 * ui_ps) begin
        wave.add_bit(real'(next_bit) * ui_ps, sent[next_bit] ? 1.0 : -1.0, aggressor_bits[next_bit] ? 1.0 : -1.0,
                     next_bit[0]);
        next_bit++;
      end
      $fdisplay(fd, "%.9e %.6e", t_ps * 1.0e-12, saturate(wave.value(t_ps)) * 1.0e-3);
    end
    $fclose(fd);
  endtask

  // STATISTICAL EYE
  // At sampling phase phi after bit 0's launching edge, bits -3 to 1 are taken pattern by
  // pattern on both launch parities, since their edges move with the pattern: their sum, with
  // the previous decision of the same slicer (bit -2) moving the threshold by half the
  // hysteresis towards it, is the pattern's level. The other bits and the aggressor are
  // independent equiprobable cursors, p(phi + j UI) and x(phi - phase + j UI), whose sum has a
  // density on a voltage grid.
  localparam int FIRST_PATTERN_BIT = -3;
  localparam int PATTERN_BITS = 5;
  localparam real TAIL_SIGMAS = 12.0;   // Q beyond 12 sigma is below 2e-33

  real cumulative [MAX_BINS + 1];

  function automatic bit in_pattern(int j);
    return -j >= FIRST_PATTERN_BIT && -j < FIRST_PATTERN_BIT + PATTERN_BITS;
  endfunction

  function automatic int cursors_at(real phase_ps);
    int count, first, last;
    real value;
    count = 0;
    first = -int'($ceil(window_ps / ui_ps)) - 1;
    last = int'($ceil(window_ps / ui_ps)) + 1;
    for (int j = first; j <= last; j++) begin
      value = (phase_ps + real'(j) * ui_ps >= 0.0) ? pulse_at(phase_ps + real'(j) * ui_ps) : 0.0;
      if (!in_pattern(j) && value != 0.0) begin
        cursor_mv[count] = (value < 0.0) ? -value : value;
        count++;
      end
      value = xtalk_at(phase_ps - aggressor_phase_ps + real'(j) * ui_ps);
      if (value != 0.0) begin
        cursor_mv[count] = (value < 0.0) ? -value : value;
        count++;
      end
    end
    return count;
  endfunction

  // Level of one pattern of bits -3 to 1 at the phase, signed so that a positive level is a
  // right decision of bit 0; odd: bit 0 leaves on a ck1g falling edge
  function automatic real pattern_margin(real phase_ps, int pattern, bit odd);
    real b [PATTERN_BITS];
    real lead [PATTERN_BITS + 1];
    real sum;
    int n;
    for (int i = 0; i < PATTERN_BITS; i++) b[i] = pattern[i] ? 1.0 : -1.0;
    // edges of bits -3 and -2 and after bit 1 lie outside the pattern and keep their place
    for (int i = 0; i <= PATTERN_BITS; i++) lead[i] = 0.0;
    for (int i = 2; i < PATTERN_BITS; i++) begin
      n = FIRST_PATTERN_BIT + i;
      lead[i] = edge_shift(b[i - 2], b[i - 1], b[i], odd ^ n[0]);
    end
    sum = 0.0;
    for (int i = 0; i < PATTERN_BITS; i++) begin
      n = FIRST_PATTERN_BIT + i;
      sum = sum + b[i] * bit_response(phase_ps - real'(n) * ui_ps, lead[i], lead[i + 1]);
    end
    sum = sum + b[-2 - FIRST_PATTERN_BIT] * hysteresis_mv / 2.0;
    return b[-FIRST_PATTERN_BIT] * sum;
  endfunction

  // Worst-case inner opening of the mean pulse at one phase, to find the eye before the exact sums
  function automatic real worst_opening(real phase_ps);
    real main_mv, sum, value;
    int first, last;
    main_mv = pulse_at(phase_ps);
    sum = 0.0;
    first = -int'($ceil(window_ps / ui_ps)) - 1;
    last = int'($ceil(window_ps / ui_ps)) + 1;
    for (int j = first; j <= last; j++) begin
      value = (phase_ps + real'(j) * ui_ps >= 0.0) ? pulse_at(phase_ps + real'(j) * ui_ps) : 0.0;
      if (j == 2) value = value + hysteresis_mv / 2.0;
      if (j != 0) sum = sum + ((value < 0.0) ? -value : value);
      value = xtalk_at(phase_ps - aggressor_phase_ps + real'(j) * ui_ps);
      sum = sum + ((value < 0.0) ? -value : value);
    end
    return main_mv - sum;
  endfunction

  // Error rate at one phase without jitter, the mean over the patterns and both launch parities.
  // The cursors are convolved one by one; each pattern then adds the Gaussian noise to its level.
  // Saturation is odd and monotonic and the trimmed threshold is zero, so it changes no decision.
  function automatic real error_rate(real phase_ps);
    real range_mv, bin_mv, shift, fraction, rate, total, margin, level;
    int count, bin_count, centre, whole, lowest, highest;
    count = cursors_at(phase_ps);
    range_mv = 0.0;
    for (int i = 0; i < count; i++) range_mv = range_mv + cursor_mv[i];
    // each cursor may round up by one bin, so the grid keeps one spare bin a cursor each side
    bin_mv = 2.0 * range_mv / real'(MAX_BINS - 2 * count - 5);
    if (bin_mv < FINEST_BIN_MV) bin_mv = FINEST_BIN_MV;
    centre = int'($ceil(range_mv / bin_mv)) + count + 1;
    bin_count = 2 * centre + 1;
    if (bin_count > MAX_BINS) $fatal(1, "lane_eye: %0d cursors need more than %0d bins", count, MAX_BINS);
    for (int i = 0; i < bin_count; i++) density[i] = 0.0;
    density[centre] = 1.0;
    for (int c = 0; c < count; c++) begin
      shift = cursor_mv[c] / bin_mv;
      whole = int'($floor(shift));
      fraction = shift - real'(whole);
      for (int i = 0; i < bin_count; i++) spread[i] = 0.0;
      for (int i = 0; i < bin_count; i++) begin
        if (density[i] == 0.0) continue;
        // half the weight up by the cursor, half down, each split between two bins
        if (i + whole + 1 < bin_count) begin
          spread[i + whole] += 0.5 * density[i] * (1.0 - fraction);
          spread[i + whole + 1] += 0.5 * density[i] * fraction;
        end
        if (i - whole - 1 >= 0) begin
          spread[i - whole] += 0.5 * density[i] * (1.0 - fraction);
          spread[i - whole - 1] += 0.5 * density[i] * fraction;
        end
      end
      for (int i = 0; i < bin_count; i++) density[i] = spread[i];
    end
    cumulative[0] = 0.0;
    for (int i = 0; i < bin_count; i++) cumulative[i + 1] = cumulative[i] + density[i];

    total = 0.0;
    for (int odd = 0; odd < 2; odd++)
      for (int pattern = 0; pattern < (1 << PATTERN_BITS); pattern++) begin
        margin = pattern_margin(phase_ps, pattern, odd[0]);
        rate = 0.0;
        if (noise_mv > 0.0) begin
          // below lowest the noise always errs, above highest never
          lowest = int'($ceil((-TAIL_SIGMAS * noise_mv - margin) / bin_mv)) + centre;
          highest = int'($floor((TAIL_SIGMAS * noise_mv - margin) / bin_mv)) + centre;
          if (lowest < 0) lowest = 0;
          if (highest > bin_count - 1) highest = bin_count - 1;
          if (lowest > bin_count) lowest = bin_count;
          rate = cumulative[lowest];
          for (int i = lowest; i <= highest; i++)
            if (density[i] >= 1.0e-300) rate = rate + density[i] * q_function((margin + real'(i - centre) * bin_mv) / noise_mv);
        end else begin
          for (int i = 0; i < bin_count; i++) begin
            level = margin + real'(i - centre) * bin_mv;
            if (level < 0.0) rate = rate + density[i];
            else if (level == 0.0) rate = rate + 0.5 * density[i];
          end
        end
        total = total + rate;
      end
    return total / real'(2 << PATTERN_BITS);
  endfunction

  function automatic real log_rate(real rate);
    return (rate < 1.0e-300) ? -300.0 : $log10(rate);
  endfunction

  // Phase where a straight line in log10(rate) between an open and a closed grid point crosses
  // the target. A zero rate has no tail to follow (no noise or jitter), so the edge is then
  // put at the open point.
  function automatic real crossing(real phase_a, real rate_a, real phase_b, real rate_b);
    real log_a, log_b, target;
    if (rate_a < 1.0e-300) return phase_a;
    log_a = log_rate(rate_a);
    log_b = log_rate(rate_b);
    target = $log10(TARGET_BER);
    if (log_b == log_a) return phase_a;
    return phase_a + (phase_b - phase_a) * (target - log_a) / (log_b - log_a);
  endfunction

  task automatic statistical_eye(string bathtub_path);
    real centre_ps, best, opening, start_ps, left_ps, right_ps, width_ui, eye_centre_ps;
    real weight, total, tau, position, fraction, rate;
    int points, half_span, lowest, left, right, plateau_first, plateau_last, taps, index, fd;

    // coarse search for the eye: middle of the run of phases with the best worst-case opening
    best = -1.0e30;
    plateau_first = 0;
    plateau_last = 0;
    for (int k = 0; k < int'(window_ps); k++) begin
      opening = worst_opening(real'(k));
      if (opening > best + 1.0e-9) begin
        best = opening;
        plateau_first = k;
        plateau_last = k;
      end else if (opening > best - 1.0e-9 && plateau_last == k - 1) plateau_last = k;
    end
    centre_ps = 0.5 * real'(plateau_first + plateau_last);

    // rates on a 1 ps grid over one UI each side of it, then averaged over the jitter
    half_span = int'($ceil(ui_ps));
    points = 2 * half_span + 1;
    start_ps = centre_ps - real'(half_span);
    bathtub_raw = new[points];
    bathtub = new[points];
    for (int k = 0; k < points; k++) bathtub_raw[k] = error_rate(start_ps + real'(k));

    if (jitter_ps > 0.0) begin
      taps = int'($ceil(JITTER_SPAN * jitter_ps / JITTER_STEP_PS));
      for (int k = 0; k < points; k++) begin
        total = 0.0;
        rate = 0.0;
        for (int m = -taps; m <= taps; m++) begin
          tau = real'(m) * JITTER_STEP_PS;
          weight = $exp(-0.5 * (tau / jitter_ps) * (tau / jitter_ps));
          position = real'(k) + tau;
          if (position < 0.0) position = 0.0;
          if (position > real'(points - 1)) position = real'(points - 1);
          index = int'($floor(position));
          if (index >= points - 1) index = points - 2;
          fraction = position - real'(index);
          rate = rate + weight * (bathtub_raw[index] * (1.0 - fraction) + bathtub_raw[index + 1] * fraction);
          total = total + weight;
        end
        bathtub[k] = rate / total;
      end
    end else begin
      for (int k = 0; k < points; k++) bathtub[k] = bathtub_raw[k];
    end

    // open region around the lowest rate nearest the centre
    lowest = half_span;
    for (int k = 0; k < points; k++) begin
      if (bathtub[k] < bathtub[lowest] ||
          (bathtub[k] == bathtub[lowest] && (k > half_span ? k - half_span : half_span - k) < (lowest > half_span ? lowest - half_span : half_span - lowest)))
        lowest = k;
    end
    if (bathtub[lowest] > TARGET_BER) begin
      width_ui = 0.0;
      eye_centre_ps = start_ps + real'(lowest);
    end else begin
      left = lowest;
      while (left > 0 && bathtub[left - 1] <= TARGET_BER) left--;
      right = lowest;
      while (right < points - 1 && bathtub[right + 1] <= TARGET_BER) right++;
      left_ps = (left > 0) ? crossing(start_ps + real'(left), bathtub[left], start_ps + real'(left - 1), bathtub[left - 1])
                           : start_ps;
      right_ps = (right < points - 1) ? crossing(start_ps + real'(right), bathtub[right], start_ps + real'(right + 1), bathtub[right + 1])
                                      : start_ps + real'(points - 1);
      width_ui = (right_ps - left_ps) / ui_ps;
      eye_centre_ps = 0.5 * (left_ps + right_ps);
    end

    if (bathtub_path != "") begin
      fd = $fopen(bathtub_path, "w");
      if (fd == 0) $fatal(1, "lane_eye: cannot write %s", bathtub_path);
      $fdisplay(fd, "# phase_ui ber");
      for (int k = 0; k < points; k++) begin
        position = start_ps + real'(k);
        if (position >= eye_centre_ps - ui_ps / 2.0 && position <= eye_centre_ps + ui_ps / 2.0)
          $fdisplay(fd, "%.6f %.6e", position / ui_ps, bathtub[k]);
      end
      $fclose(fd);
    end

    $display("eye_width_1e12_ui = %0.4f", width_ui);
    $display("eye_centre_ps = %0.1f", eye_centre_ps);
    $display("model_noise_mv = %0.4g", noise_mv);
    $display("model_jitter_ps = %0.4g", jitter_ps);
    $display("model_parameters: %s", source);
    $display("model_estimate: statistical eye of the pulse and crosstalk responses with independent equiprobable bits, Gaussian noise %0.4g mV rms at the slicer input and Gaussian jitter %0.4g ps rms; an estimate, not a simulated error count",
             noise_mv, jitter_ps);
  endtask

  initial begin
    string bits_path, aggressor_path, wave_path, bathtub_path;
    bit has_bits, has_aggressor, has_wave;
    load_parameters();
    has_bits = $value$plusargs("bits=%s", bits_path) != 0;
    has_aggressor = $value$plusargs("aggressor=%s", aggressor_path) != 0;
    has_wave = $value$plusargs("wave=%s", wave_path) != 0;
    if (has_bits || has_aggressor || has_wave) begin
      if (!(has_bits && has_aggressor && has_wave))
        $fatal(1, "lane_eye: the waveform needs +bits, +aggressor and +wave together");
      void'(read_bits(bits_path, sent));
      void'(read_bits(aggressor_path, aggressor_bits));
      if (aggressor_bits.size() < sent.size())
        $fatal(1, "lane_eye: %s holds fewer bits than %s", aggressor_path, bits_path);
      write_wave(wave_path);
    end
    if (!$value$plusargs("bathtub=%s", bathtub_path)) bathtub_path = "";
    statistical_eye(bathtub_path);
    $finish;
  end

endmodule

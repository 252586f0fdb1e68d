`timescale 1ps/1ps

// Parameters, tables and equations shared by lane_model and lane_eye.
package lane_pkg;

  localparam int MAX_POINTS = 8192;
  localparam int DELAY_CODES = 64;
  localparam int HISTORY = 128;
  localparam int PARAMETER_COUNT = 18;

  // Each top reads only some of the parameters.
  /* verilator lint_off UNUSEDSIGNAL */
  /* verilator lint_off UNUSEDPARAM */

  // NOMINAL PARAMETERS
  // Used when no +model_dir is given. They follow the schematic lane at tt: 80 mV far-end
  // swing, preamp gain 2.6 and a 410 mV slicer-input eye, 13.6 ps a delay code.
  real ui_ps = 500.0;
  real pulse_step_ps = 1.0;
  real v_idle_mv = 1.0;            // bridge residual in idle, at the slicer input
  real v_sat_mv = 600.0;
  real preamp_gain = 2.6;
  real preamp_pole_ghz = 2.2;
  real noise_mv = 1.0;             // rms at the slicer input
  real jitter_ps = 2.0;            // rms of the sampling instant
  real trim_step_mv = 4.3;         // 1.7 mV at the pads times the preamp gain
  real aperture_ps = 40.0;
  real hysteresis_mv = 0.5;
  real clock_even_ps = 920.0;
  real clock_odd_ps = 926.0;
  real aggressor_phase_ps = 0.0;
  real delay_codes_per_ui = 36.7;
  // Data edge shifts of the serializer, splitter and bridge (see edge_shift)
  real odd_launch_ps = -2.4;
  real rise_fall_ps = -26.9;
  real quick_edge_ps = -27.4;

  // Nominal pulse: a step of 218 mV settled level, half height 740 ps after the launching edge,
  // Gaussian edge of 100 ps (10 to 90%), and 15% of it arriving late with a 150 ps time
  // constant, which leaves about 3% of the cursor on the first post-cursor.
  localparam real NOMINAL_SETTLED_MV = 218.0;
  localparam real NOMINAL_DELAY_PS = 740.0;
  localparam real NOMINAL_EDGE_SIGMA_PS = 39.0;
  localparam real NOMINAL_TAIL = 0.15;
  localparam real NOMINAL_TAIL_PS = 150.0;
  localparam int NOMINAL_POINTS = 4096;

  // Nominal crosstalk: a 4 mV doublet at the aggressor's edges, as the reflected near-end
  // crosstalk arrives with the aggressor's own data.
  localparam real NOMINAL_XTALK_MV = 4.0;
  localparam real NOMINAL_XTALK_SIGMA_PS = 40.0;

  localparam real NOMINAL_DELAY_STEP_PS = 13.6;

  // Untrimmed slicer offset sigma at the pads of seeded lanes, referred to the slicer input by
  // preamp_gain. It is nominal because the model reads no other bench's results; the offset
  // bench holds the measured sigma to at most this value.
  localparam real OFFSET_SIGMA_PADS_MV = 10.0;

  // TABLES
  real pulse_mv [MAX_POINTS];
  real xtalk_mv [MAX_POINTS];
  real step_mv [2 * MAX_POINTS];
  int pulse_points;
  int step_points;
  real shift_span_ps;              // largest shift of a data edge either way
  int xtalk_points;
  real delay_ps [DELAY_CODES];
  real idle_weight;                // b(k) of an idle bit
  real window_ps;                  // age beyond which no bit contributes
  bit loaded;
  string source;

  /* verilator lint_on UNUSEDPARAM */
  /* verilator lint_on UNUSEDSIGNAL */

  // NUMBERS
  // Chebyshev fit with a relative error below 1.2e-7 everywhere, so it holds in the 1e-12 tail.
  function automatic real erfc(real x);
    real z, t, r;
    z = (x < 0.0) ? -x : x;
    t = 1.0 / (1.0 + 0.5 * z);
    r = t * $exp(-z * z - 1.26551223 + t * (1.00002368 + t * (0.37409196 + t * (0.09678418
        + t * (-0.18628806 + t * (0.27886807 + t * (-1.13520398 + t * (1.48851587
        + t * (-0.82215223 + t * 0.17087277)))))))));
    return (x >= 0.0) ? r : 2.0 - r;
  endfunction

  // Probability that a unit Gaussian exceeds x
  function automatic real q_function(real x);
    return 0.5 * erfc(x / 1.4142135623730951);
  endfunction

  function automatic bit [63:0] mix(bit [63:0] value);
    bit [63:0] z;
    z = value;
    z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
    z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
    return z ^ (z >> 31);
  endfunction

  /* verilator lint_off DECLFILENAME */

  // Seeded generator of the model's own (splitmix64), the same in every simulator
  class random_source;
    bit [63:0] state;
    bit has_spare;
    real spare;

    function new(int seed, int lane, int stream);
      state = mix((64'(seed) << 32) ^ (64'(lane) << 16) ^ 64'(stream) ^ 64'h5DEECE66D1CE4E5B);
      has_spare = 0;
      spare = 0.0;
    endfunction

    function bit [63:0] next();
      state = state + 64'h9E3779B97F4A7C15;
      return mix(state);
    endfunction

    // uniform in (0, 1)
    function real uniform();
      bit [63:0] bits;
      bits = next() >> 11;
      return (real'(bits) + 0.5) / 9007199254740992.0;
    endfunction

    function real normal();
      real radius, angle;
      if (has_spare) begin
        has_spare = 0;
        return spare;
      end
      radius = $sqrt(-2.0 * $ln(uniform()));
      angle = 6.283185307179586 * uniform();
      spare = radius * $sin(angle);
      has_spare = 1;
      return radius * $cos(angle);
    endfunction
  endclass

  // RESPONSES
  function automatic real table_at(bit crosstalk, real age_ps);
    real position, fraction, here, after;
    int index, points;
    points = crosstalk ? xtalk_points : pulse_points;
    if (age_ps < 0.0) return 0.0;
    position = age_ps / pulse_step_ps;
    index = int'($floor(position));
    if (index >= points) return 0.0;
    fraction = position - real'(index);
    here = crosstalk ? xtalk_mv[index] : pulse_mv[index];
    after = (index + 1 >= points) ? 0.0 : (crosstalk ? xtalk_mv[index + 1] : pulse_mv[index + 1]);
    return here + fraction * (after - here);
  endfunction

  function automatic real pulse_at(real age_ps);
    return table_at(0, age_ps);
  endfunction

  function automatic real xtalk_at(real age_ps);
    return table_at(1, age_ps);
  endfunction

  // Step from a long run of 0s to 1s, 2 (p(t) + p(t - UI) + ...), held at its last value
  function automatic real step_at(real age_ps);
    real position, fraction;
    int index;
    if (age_ps < 0.0) return 0.0;
    position = age_ps / pulse_step_ps;
    index = int'($floor(position));
    if (index >= step_points - 1) return step_mv[step_points - 1];
    fraction = position - real'(index);
    return step_mv[index] + fraction * (step_mv[index + 1] - step_mv[index]);
  endfunction

  // Delay of the data edge into a bit of weight b from bits of weights b1 (one back) and b2 (two
  // back), relative to the pulse's own (an edge launched on a ck1g rising edge, the mean of a
  // rising and a falling one). An edge launched on a falling edge of ck1g moves by odd_launch_ps,
  // a rising edge by rise_fall_ps / 2 and a falling one by -rise_fall_ps / 2, and an edge one UI
  // after the previous edge by quick_edge_ps.
  function automatic real edge_shift(real b2, real b1, real b, bit odd);
    real shift;
    if (b == b1) return 0.0;
    shift = odd ? odd_launch_ps : 0.0;
    shift = shift + ((b > b1) ? rise_fall_ps / 2.0 : -rise_fall_ps / 2.0);
    if (b2 != b1) shift = shift + quick_edge_ps;
    return shift;
  endfunction

  // Bit of weight b launched at t_k with its leading edge shifted by lead and its trailing edge
  // by trail: b [p(t - t_k - lead) + (s(t - t_k - UI - lead) - s(t - t_k - UI - trail)) / 2],
  // which is b p(t - t_k - lead) when both edges move alike.
  function automatic real bit_response(real age_ps, real lead_ps, real trail_ps);
    real value;
    value = pulse_at(age_ps - lead_ps);
    if (lead_ps != trail_ps)
      value = value + 0.5 * (step_at(age_ps - ui_ps - lead_ps) - step_at(age_ps - ui_ps - trail_ps));
    return value;
  endfunction

  function automatic real delay_of(int code, real step_ps);
    if (step_ps > 0.0) return step_ps * real'(code);
    return delay_ps[code];
  endfunction

  function automatic real saturate(real v_mv);
    return v_sat_mv * $tanh(v_mv / v_sat_mv);
  endfunction

  // Slicer input without noise: v(t) = sum b(k) p(t - t_k) + a(k) x(t - t_k - phase), each data
  // edge shifted as edge_shift gives
  class lane_wave;
    real launch_ps [HISTORY];
    real weight [HISTORY];
    real aggressor [HISTORY];
    real lead_ps [HISTORY];
    real trail_ps [HISTORY];
    int newest;
    int count;

    function new();
      newest = 0;
      count = 0;
    endfunction

    // odd: the bit leaves on a ck1g falling edge
    function void add_bit(real launch, real b, real a, bit odd);
      real one_back, two_back, shift;
      int previous;
      previous = newest;
      one_back = (count > 0) ? weight[previous] : b;
      two_back = (count > 1) ? weight[(previous == 0) ? HISTORY - 1 : previous - 1] : one_back;
      shift = edge_shift(two_back, one_back, b, odd);
      if (count > 0) trail_ps[previous] = shift;
      newest = (newest + 1) % HISTORY;
      launch_ps[newest] = launch;
      weight[newest] = b;
      aggressor[newest] = a;
      lead_ps[newest] = shift;
      trail_ps[newest] = 0.0;
      if (count < HISTORY) count = count + 1;
    endfunction

    function real value(real t_ps);
      real sum, age, earliest;
      int index;
      sum = 0.0;
      earliest = (aggressor_phase_ps < 0.0) ? aggressor_phase_ps : 0.0;
      earliest = earliest - shift_span_ps;
      index = newest;
      for (int k = 0; k < count; k++) begin
        age = t_ps - launch_ps[index];
        if (age >= window_ps) break;
        if (age >= earliest) begin
          if (weight[index] != 0.0) sum = sum + weight[index] * bit_response(age, lead_ps[index], trail_ps[index]);
          if (aggressor[index] != 0.0) sum = sum + aggressor[index] * xtalk_at(age - aggressor_phase_ps);
        end
        index = (index == 0) ? HISTORY - 1 : index - 1;
      end
      return sum;
    endfunction
  endclass

  /* verilator lint_on DECLFILENAME */

  // NOMINAL TABLES
  function automatic real gaussian_edge(real t_ps, real sigma_ps);
    return 1.0 - q_function(t_ps / sigma_ps);
  endfunction

  function automatic real nominal_step(real t_ps);
    real rising, late;
    rising = gaussian_edge(t_ps - NOMINAL_DELAY_PS, NOMINAL_EDGE_SIGMA_PS);
    late = (t_ps > NOMINAL_DELAY_PS) ? $exp(-(t_ps - NOMINAL_DELAY_PS) / NOMINAL_TAIL_PS) : 1.0;
    return NOMINAL_SETTLED_MV * rising * (1.0 - NOMINAL_TAIL * late);
  endfunction

  function automatic real nominal_bump(real t_ps);
    real x;
    x = (t_ps - NOMINAL_DELAY_PS) / NOMINAL_XTALK_SIGMA_PS;
    return $exp(-0.5 * x * x);
  endfunction

  function automatic void build_nominal();
    real t;
    pulse_step_ps = 1.0;
    pulse_points = NOMINAL_POINTS;
    xtalk_points = NOMINAL_POINTS;
    for (int k = 0; k < NOMINAL_POINTS; k++) begin
      t = real'(k) * pulse_step_ps;
      pulse_mv[k] = nominal_step(t) - nominal_step(t - ui_ps);
      xtalk_mv[k] = NOMINAL_XTALK_MV * (nominal_bump(t) - nominal_bump(t - ui_ps));
    end
    for (int code = 0; code < DELAY_CODES; code++) delay_ps[code] = NOMINAL_DELAY_STEP_PS * real'(code);
  endfunction

  function automatic void build_step();
    real t, sum;
    step_points = pulse_points + int'($ceil(ui_ps / pulse_step_ps)) + 1;
    check(step_points <= 2 * MAX_POINTS, "the pulse is too long for its step table");
    for (int k = 0; k < step_points; k++) begin
      t = real'(k) * pulse_step_ps;
      sum = 0.0;
      for (int m = 0; real'(m) * ui_ps <= t; m++) sum = sum + pulse_at(t - real'(m) * ui_ps);
      step_mv[k] = 2.0 * sum;
    end
  endfunction

  // PARAMETER FILES
  function automatic bit is_space(byte character);
    return character == " " || character == "\t" || character == "\n" || character == "\r";
  endfunction

  // Splits a line at white space into at most MOST words; returns the count, MOST + 1 if more
  function automatic int split(string line, int most, output string words [4]);
    int count, first;
    count = 0;
    first = -1;
    for (int i = 0; i <= line.len(); i++) begin
      if (i < line.len() && !is_space(line[i])) begin
        if (first < 0) first = i;
      end else if (first >= 0) begin
        if (count < most) words[count] = line.substr(first, i - 1);
        count++;
        first = -1;
      end
    end
    return (count > most) ? most + 1 : count;
  endfunction

  // $sscanf takes a number's head and leaves the rest, so the word is checked whole first.
  function automatic bit parse_number(string word, output real value);
    value = 0.0;
    for (int i = 0; i < word.len(); i++)
      if (!((word[i] >= "0" && word[i] <= "9") || word[i] == "." || word[i] == "-" || word[i] == "+"
            || word[i] == "e" || word[i] == "E")) return 0;
    return $sscanf(word, "%f", value) == 1 && value == value;
  endfunction

  function automatic int open_file(string path);
    int fd;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "lane model: cannot open %s", path);
    return fd;
  endfunction

  typedef enum int {PULSE_TABLE, XTALK_TABLE, DELAY_TABLE} table_name;

  // One number a line; returns the count of lines read
  function automatic int read_column(string path, table_name table_kind, int most);
    int fd, count, line_number;
    string line;
    string words [4];
    real value;
    fd = open_file(path);
    count = 0;
    line_number = 0;
    while ($fgets(line, fd) > 0) begin
      line_number++;
      case (split(line, 1, words))
        0: continue;
        1: if (!parse_number(words[0], value)) $fatal(1, "lane model: %s line %0d is not a number: %s", path, line_number, line);
        default: $fatal(1, "lane model: %s line %0d holds more than one number: %s", path, line_number, line);
      endcase
      if (count >= most) $fatal(1, "lane model: %s holds more than %0d lines", path, most);
      case (table_kind)
        PULSE_TABLE: pulse_mv[count] = value;
        XTALK_TABLE: xtalk_mv[count] = value;
        default: delay_ps[count] = value;
      endcase
      count++;
    end
    $fclose(fd);
    return count;
  endfunction

  function automatic void read_parameters(string path);
    string names [PARAMETER_COUNT];
    bit found [PARAMETER_COUNT];
    real values [PARAMETER_COUNT];
    int fd, line_number, index;
    string line;
    string words [4];
    real value;
    names[0] = "ui_ps";
    names[1] = "pulse_step_ps";
    names[2] = "v_idle_mv";
    names[3] = "v_sat_mv";
    names[4] = "preamp_gain";
    names[5] = "preamp_pole_ghz";
    names[6] = "noise_mv";
    names[7] = "jitter_ps";
    names[8] = "trim_step_mv";
    names[9] = "aperture_ps";
    names[10] = "hysteresis_mv";
    names[11] = "clock_even_ps";
    names[12] = "clock_odd_ps";
    names[13] = "aggressor_phase_ps";
    names[14] = "delay_codes_per_ui";
    names[15] = "odd_launch_ps";
    names[16] = "rise_fall_ps";
    names[17] = "quick_edge_ps";
    for (int i = 0; i < PARAMETER_COUNT; i++) found[i] = 0;
    fd = open_file(path);
    line_number = 0;
    while ($fgets(line, fd) > 0) begin
      line_number++;
      if (line[0] == "#") continue;
      case (split(line, 2, words))
        0: continue;
        2: if (!parse_number(words[1], value)) $fatal(1, "lane model: %s line %0d: %s is not a number", path, line_number, words[1]);
        default: $fatal(1, "lane model: %s line %0d is not a name and a number: %s", path, line_number, line);
      endcase
      index = -1;
      for (int i = 0; i < PARAMETER_COUNT; i++) if (names[i] == words[0]) index = i;
      if (index < 0) continue;
      if (found[index]) $fatal(1, "lane model: %s gives %s twice", path, words[0]);
      found[index] = 1;
      values[index] = value;
    end
    $fclose(fd);
    for (int i = 0; i < PARAMETER_COUNT; i++) if (!found[i]) $fatal(1, "lane model: %s has no %s", path, names[i]);
    ui_ps = values[0];
    pulse_step_ps = values[1];
    v_idle_mv = values[2];
    v_sat_mv = values[3];
    preamp_gain = values[4];
    preamp_pole_ghz = values[5];
    noise_mv = values[6];
    jitter_ps = values[7];
    trim_step_mv = values[8];
    aperture_ps = values[9];
    hysteresis_mv = values[10];
    clock_even_ps = values[11];
    clock_odd_ps = values[12];
    aggressor_phase_ps = values[13];
    delay_codes_per_ui = values[14];
    odd_launch_ps = values[15];
    rise_fall_ps = values[16];
    quick_edge_ps = values[17];
  endfunction

  function automatic void check(bit good, string what);
    if (!good) $fatal(1, "lane model: %s", what);
  endfunction

  // Reads +model_dir once, or builds the nominal tables
  function automatic void load_parameters();
    string folder;
    real area;
    if (loaded) return;
    if ($value$plusargs("model_dir=%s", folder)) begin
      read_parameters({folder, "/params.txt"});
      check(pulse_step_ps > 0.0, "pulse_step_ps must be positive");
      pulse_points = read_column({folder, "/pulse.txt"}, PULSE_TABLE, MAX_POINTS);
      xtalk_points = read_column({folder, "/xtalk.txt"}, XTALK_TABLE, MAX_POINTS);
      if (read_column({folder, "/delay.txt"}, DELAY_TABLE, DELAY_CODES) != DELAY_CODES)
        $fatal(1, "lane model: %s/delay.txt must hold %0d lines", folder, DELAY_CODES);
      source = folder;
    end else begin
      build_nominal();
      source = "nominal";
    end

    check(ui_ps > 0.0, "ui_ps must be positive");
    check(pulse_points >= 2 && xtalk_points >= 2, "pulse.txt and xtalk.txt need at least two lines");
    check(v_sat_mv > 0.0, "v_sat_mv must be positive");
    check(noise_mv >= 0.0 && jitter_ps >= 0.0 && hysteresis_mv >= 0.0, "noise, jitter and hysteresis must not be negative");
    // The step keeps the sign it was measured with: a trim wired backwards gives a negative
    // step, and the lane then fails calibration as the silicon would.
    check(trim_step_mv != 0.0, "trim_step_mv must not be zero");
    check(clock_odd_ps - clock_even_ps > -ui_ps / 2.0 && clock_odd_ps - clock_even_ps < ui_ps / 2.0,
          "clock_odd_ps must lie within half a UI of clock_even_ps");

    shift_span_ps = ((odd_launch_ps < 0.0) ? -odd_launch_ps : odd_launch_ps)
                    + ((rise_fall_ps < 0.0) ? -rise_fall_ps : rise_fall_ps) / 2.0
                    + ((quick_edge_ps < 0.0) ? -quick_edge_ps : quick_edge_ps);
    check(shift_span_ps < ui_ps / 2.0, "the data edge shifts must add up to less than half a UI");
    build_step();

    // A bit reaches past its pulse by one UI and its edge shifts, where its trailing edge moves.
    window_ps = real'(pulse_points) * pulse_step_ps + ui_ps + shift_span_ps;
    if (real'(xtalk_points) * pulse_step_ps + aggressor_phase_ps > window_ps)
      window_ps = real'(xtalk_points) * pulse_step_ps + aggressor_phase_ps;
    check(window_ps / ui_ps + 24.0 < real'(HISTORY), "pulse or crosstalk window longer than the bit history");

    // An idle bit carries the idle residual, scaled so that a long idle settles at v_idle_mv.
    area = 0.0;
    for (int k = 0; k < pulse_points; k++) area = area + pulse_mv[k];
    area = area * pulse_step_ps / ui_ps;
    check(area > 0.0, "the pulse must settle at a positive level");
    idle_weight = v_idle_mv / area;
    loaded = 1;
  endfunction

endpackage

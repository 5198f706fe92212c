// Real-number model of the receive lane, from far end to q_* and ck1g6. The sampler input is the
// sent sequence convolved with the characterised pulse response of the trace and boost in use,
// each of the four samplers compares it, shifted by the CTLE's offset and trim, with its trimmed
// threshold plus noise at the decision instant of its interpolator code, and the decisions are
// retimed and deserialised 1:4 as in the transistor lane. The far end may sweep its rate, so we
// integrate its bit times one bit at a time and find bits by their times. Parameters come from
// the characterisation file named by +params.
`timescale 1ps / 1fs
module rx_model
  import rx_model_pkg::*;
(
  input  logic [17:0] pi_d,
  input  logic [17:0] pi_e,
  input  logic [5:0]  trim_de,
  input  logic [5:0]  trim_do,
  input  logic [5:0]  trim_ee,
  input  logic [5:0]  trim_eo,
  input  logic [5:0]  trim_ctle,
  input  logic [2:0]  boost,
  input  logic        cal,
  input  logic        lane_running,
  output logic [3:0]  q_de,
  output logic [3:0]  q_do,
  output logic [3:0]  q_ee,
  output logic [3:0]  q_eo,
  output logic        ck1g6
);

  localparam real PI = 3.14159265358979;

  // sampler latch output after the decision instant, and q_* after ck1g6 falls
  localparam real LATCH_PS = 30.0;
  localparam real LAUNCH_PS = 40.0;

  // text and table limits
  localparam int MAX_WORDS = 8192;
  localparam int MAX_PULSE_POINTS = 65536;
  localparam int MAX_TRACES = 8;

  localparam int NOISE = 0;
  localparam int JITTER = 1;

  // bit searches, each with its own starting point
  localparam int PULSE_FIRST = 0;
  localparam int PULSE_LAST = 1;
  localparam int CAL_BIT = 2;

  // Phase margin search, half a UI each way in steps of at least 0.5 ps, then bisection. Beyond
  // half a UI the jitter that we assume (0.03 UI rms at most) adds nothing to an error rate.
  localparam real MARGIN_WINDOW_UI = 0.5;
  localparam real MARGIN_STEP_PS = 0.5;
  localparam int  MARGIN_BISECTIONS = 3;

  // characterisation
  string corner;
  real ui_ps, ck_period_ps, start_ps;
  real decision_ps [4][64];
  real offset_mv [4];
  real trim_step_mv [4];
  real ctle_trim_step_mv, ctle_offset_mv;
  real cal_residual_mvpp, cal_dc_mv;
  real noise_mv, jitter_ui;
  string trace_names [MAX_TRACES];
  int  trace_count;
  bit  have_pulse [MAX_TRACES][8];
  bit  have_dc [MAX_TRACES][8];
  bit  have_cursor [MAX_TRACES][8];
  real pulse_t0_ps [MAX_TRACES][8];
  real pulse_dt_ps [MAX_TRACES][8];
  int  pulse_first [MAX_TRACES][8];
  int  pulse_count [MAX_TRACES][8];
  real dc_mv [MAX_TRACES][8];
  real cursor_ps [MAX_TRACES][8];
  real trace_delay_ps [MAX_TRACES];
  real pulse_mv [MAX_PULSE_POINTS];
  int  pulse_points;

  // scenario
  int       trace;
  real      ppm, ui_far_ps, launch_ps;
  real      ssc_khz, ssc_ppm, ssc_start, far_phase_ui, first_bit_ps;
  int       max_step;
  pattern_t pattern;
  string    pattern_text;
  int       divider_phase;
  bit       ready = 1'b0;

  // sinusoidal jitter on every sampler, an offset of the data samplers' code, phase margins
  real sj_uipp, sj_mhz, sj_from_ps;
  int  code_offset_d;
  real code_offset_from_ps;
  int  margins_fd = 0;
  int  margins_count = 0;
  real margins_from_ps;
  bit  have_bound [MAX_TRACES][8];
  real slope_bound [MAX_TRACES][8];
  real jump_bound [MAX_TRACES][8];

  // far end, with the start of every bit sent and of the next one
  logic [31:0] pattern_state;
  bit          sent [];
  real         bit_time [];
  int          sent_count = 0;
  int          search_from [3] = '{-1, -1, -1};
  int          sent_fd = 0;
  logic [63:0] sent_line;

  // random sources, one state each
  longint unsigned random_state [2];

  // samplers, retiming and deserialiser
  logic       latch [4];
  logic       retimed [4];
  logic [3:0] shift [4];
  logic [3:0] launch_word [4];
  event       launch;
  int         data_even_events = 0;
  int         samples_fd = 0;

  // parameter file reading
  // Words are kept as positions in the line rather than as an array of strings, which not
  // every simulator stores.

  string line_text;
  int    word_begin [MAX_WORDS];
  int    word_end [MAX_WORDS];
  int    word_count;
  string parameter_path;
  int    line_number;

  typedef enum int {
    KEY_CORNER, KEY_UI, KEY_CK_PERIOD, KEY_START, KEY_PULSE, KEY_DC, KEY_DECISION, KEY_OFFSET,
    KEY_TRIM_STEP, KEY_CAL_RESIDUAL, KEY_CAL_DC, KEY_NOISE, KEY_JITTER, KEY_TRACE_DELAY, KEY_CURSOR,
    KEY_CTLE_TRIM_STEP, KEY_UNKNOWN
  } key_t;

  bit seen [KEY_UNKNOWN][8 * MAX_TRACES];

  function automatic void fail_line(string why);
    $fatal(1, "rx_model: %s line %0d: %s", parameter_path, line_number, why);
  endfunction

  function automatic void split(string line);
    int begin_at;
    line_text = line;
    word_count = 0;
    begin_at = -1;
    for (int i = 0; i <= line.len(); i++) begin
      if (i == line.len() || is_space(line[i])) begin
        if (begin_at >= 0) begin
          if (word_count == MAX_WORDS) fail_line($sformatf("more than %0d words on one line", MAX_WORDS));
          word_begin[word_count] = begin_at;
          word_end[word_count] = i - 1;
          word_count++;
        end
        begin_at = -1;
      end else if (begin_at < 0) begin
        begin_at = i;
      end
    end
  endfunction

  function automatic string word(int index);
    return line_text.substr(word_begin[index], word_end[index]);
  endfunction

  function automatic key_t key_of(string name);
    if (name == "corner") return KEY_CORNER;
    if (name == "ui_ps") return KEY_UI;
    if (name == "ck_period_ps") return KEY_CK_PERIOD;
    if (name == "start_ps") return KEY_START;
    if (name == "pulse") return KEY_PULSE;
    if (name == "dc") return KEY_DC;
    if (name == "decision") return KEY_DECISION;
    if (name == "offset") return KEY_OFFSET;
    if (name == "trim_step") return KEY_TRIM_STEP;
    if (name == "cal_residual_mvpp") return KEY_CAL_RESIDUAL;
    if (name == "cal_dc_mv") return KEY_CAL_DC;
    if (name == "noise_mv") return KEY_NOISE;
    if (name == "jitter_ui") return KEY_JITTER;
    if (name == "trace_delay_ps") return KEY_TRACE_DELAY;
    if (name == "cursor_ps") return KEY_CURSOR;
    if (name == "ctle_trim_step") return KEY_CTLE_TRIM_STEP;
    return KEY_UNKNOWN;
  endfunction

  function automatic void mark_seen(key_t key, int index, string label);
    if (seen[key][index]) fail_line($sformatf("'%s' given twice", label));
    seen[key][index] = 1;
  endfunction

  function automatic void expect_words(int count);
    if (word_count != count)
      fail_line($sformatf("'%s' takes %0d values, not %0d", word(0), count - 1, word_count - 1));
  endfunction

  function automatic real number(int index);
    string text;
    text = word(index);
    if (!is_number(text)) fail_line($sformatf("'%s' is not a number", text));
    return text.atoreal();
  endfunction

  function automatic int count(int index);
    string text;
    text = word(index);
    if (!is_count(text)) fail_line($sformatf("'%s' is not a count", text));
    return text.atoi();
  endfunction

  function automatic int stream_word(int index);
    int stream;
    stream = stream_index(word(index));
    if (stream < 0) fail_line($sformatf("unknown stream '%s'", word(index)));
    return stream;
  endfunction

  // traces

  function automatic int trace_index(string name);
    for (int i = 0; i < trace_count; i++)
      if (trace_names[i] == name) return i;
    return -1;
  endfunction

  function automatic string trace_name(int channel);
    return trace_names[channel];
  endfunction

  function automatic string trace_list();
    string text;
    if (trace_count == 0) return "none";
    text = trace_names[0];
    for (int i = 1; i < trace_count; i++) text = {text, ", ", trace_names[i]};
    return text;
  endfunction

  // A trace is known from the first line that names it.
  function automatic int channel_word(int index);
    int channel;
    channel = trace_index(word(index));
    if (channel >= 0) return channel;
    if (!is_name(word(index)))
      fail_line($sformatf("trace name '%s' must be a letter followed by letters, digits or _", word(index)));
    if (trace_count == MAX_TRACES) fail_line($sformatf("more than %0d traces", MAX_TRACES));
    trace_names[trace_count] = word(index);
    trace_count++;
    return trace_count - 1;
  endfunction

  function automatic int boost_word(int index);
    int code;
    code = count(index);
    if (code > 7) fail_line($sformatf("boost %0d out of 0..7", code));
    return code;
  endfunction

  task automatic read_parameters(string path);
    int fd, channel, code, stream, points;
    string line;
    key_t key;

    parameter_path = path;
    pulse_points = 0;
    for (int i = 0; i < KEY_UNKNOWN; i++)
      for (int j = 0; j < 8 * MAX_TRACES; j++) seen[i][j] = 0;
    trace_count = 0;
    for (int c = 0; c < MAX_TRACES; c++)
      for (int b = 0; b < 8; b++) begin
        have_pulse[c][b] = 0;
        have_dc[c][b] = 0;
        have_cursor[c][b] = 0;
      end
    noise_mv = 1.0;
    jitter_ui = 0.01;

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "rx_model: cannot open parameter file '%s'", path);
    line_number = 0;
    while ($fgets(line, fd) != 0) begin
      line_number++;
      split(line);
      if (line_number == 1 && (word_count == 0 || !is_comment(word(0))))
        fail_line("the first line must be a comment naming the generator");
      if (word_count == 0 || is_comment(word(0))) continue;
      key = key_of(word(0));
      if (key == KEY_UNKNOWN) fail_line($sformatf("unknown keyword '%s'", word(0)));
      if (word_count < 2) fail_line($sformatf("'%s' has no value", word(0)));

      case (key)
        KEY_PULSE: begin
          if (word_count < 6) fail_line("pulse needs CHANNEL BOOST T0_PS DT_PS N and N values");
          channel = channel_word(1);
          code = boost_word(2);
          mark_seen(key, 8 * channel + code, $sformatf("pulse %s %0d", word(1), code));
          points = count(5);
          expect_words(6 + points);
          if (points < 2) fail_line("a pulse response needs at least two points");
          pulse_t0_ps[channel][code] = number(3);
          pulse_dt_ps[channel][code] = number(4);
          if (pulse_dt_ps[channel][code] <= 0) fail_line("DT_PS must be positive");
          if (pulse_points + points > MAX_PULSE_POINTS)
            fail_line($sformatf("more than %0d pulse response points in all", MAX_PULSE_POINTS));
          pulse_first[channel][code] = pulse_points;
          pulse_count[channel][code] = points;
          for (int i = 0; i < points; i++) pulse_mv[pulse_points + i] = 1000.0 * number(6 + i);
          pulse_points += points;
          have_pulse[channel][code] = 1;
        end
        KEY_DC: begin
          expect_words(4);
          channel = channel_word(1);
          code = boost_word(2);
          mark_seen(key, 8 * channel + code, $sformatf("dc %s %0d", word(1), code));
          dc_mv[channel][code] = number(3);
          have_dc[channel][code] = 1;
        end
        KEY_CURSOR: begin
          expect_words(4);
          channel = channel_word(1);
          code = boost_word(2);
          mark_seen(key, 8 * channel + code, $sformatf("cursor_ps %s %0d", word(1), code));
          cursor_ps[channel][code] = number(3);
          if (cursor_ps[channel][code] <= 0) fail_line("a cursor delay must be positive");
          have_cursor[channel][code] = 1;
        end
        KEY_TRACE_DELAY: begin
          expect_words(3);
          channel = channel_word(1);
          mark_seen(key, channel, $sformatf("trace_delay_ps %s", word(1)));
          trace_delay_ps[channel] = number(2);
          if (trace_delay_ps[channel] <= 0) fail_line("a trace delay must be positive");
        end
        KEY_DECISION, KEY_OFFSET, KEY_TRIM_STEP: begin
          expect_words(key == KEY_DECISION ? 66 : 3);
          stream = stream_word(1);
          mark_seen(key, stream, {word(0), " ", word(1)});
          if (key == KEY_DECISION)
            for (int i = 0; i < 64; i++) decision_ps[stream][i] = number(2 + i);
          else if (key == KEY_OFFSET)
            offset_mv[stream] = number(2);
          else
            trim_step_mv[stream] = number(2);
        end
        KEY_CORNER: begin
          expect_words(2);
          mark_seen(key, 0, word(0));
          corner = word(1);
        end
        default: begin
          expect_words(2);
          mark_seen(key, 0, word(0));
          case (key)
            KEY_UI: ui_ps = number(1);
            KEY_CK_PERIOD: ck_period_ps = number(1);
            KEY_START: start_ps = number(1);
            KEY_CAL_RESIDUAL: cal_residual_mvpp = number(1);
            KEY_CAL_DC: cal_dc_mv = number(1);
            KEY_NOISE: noise_mv = number(1);
            KEY_CTLE_TRIM_STEP: ctle_trim_step_mv = number(1);
            default: jitter_ui = number(1);
          endcase
        end
      endcase
    end
    $fclose(fd);
    if (line_number == 0) $fatal(1, "rx_model: parameter file '%s' is empty", path);

    // completeness
    for (int i = 0; i < 4; i++) begin
      if (!seen[KEY_DECISION][i]) $fatal(1, "rx_model: %s has no decision line for %s", path, stream_name(i));
      if (!seen[KEY_OFFSET][i]) $fatal(1, "rx_model: %s has no offset line for %s", path, stream_name(i));
      if (!seen[KEY_TRIM_STEP][i]) $fatal(1, "rx_model: %s has no trim_step line for %s", path, stream_name(i));
    end
    if (!seen[KEY_CORNER][0]) $fatal(1, "rx_model: %s names no corner", path);
    if (!seen[KEY_UI][0] || !seen[KEY_CK_PERIOD][0] || !seen[KEY_START][0])
      $fatal(1, "rx_model: %s lacks ui_ps, ck_period_ps or start_ps", path);
    if (!seen[KEY_CAL_RESIDUAL][0] || !seen[KEY_CAL_DC][0])
      $fatal(1, "rx_model: %s lacks cal_residual_mvpp or cal_dc_mv", path);
    if (!seen[KEY_CTLE_TRIM_STEP][0]) $fatal(1, "rx_model: %s has no ctle_trim_step line", path);
    if (ctle_trim_step_mv <= 0)
      $fatal(1, "rx_model: %s: ctle_trim_step %g must be positive, a higher code raising the CTLE's output",
             path, ctle_trim_step_mv);
    if (ui_ps <= 0 || ck_period_ps - 2 * ui_ps > 1e-6 || 2 * ui_ps - ck_period_ps > 1e-6)
      $fatal(1, "rx_model: %s: ck_period_ps %g must be twice ui_ps %g", path, ck_period_ps, ui_ps);
    if (noise_mv < 0 || jitter_ui < 0) $fatal(1, "rx_model: %s: negative noise_mv or jitter_ui", path);

    // Each table must rise with code over less than one turn, or the turn count would not
    // describe the interpolator.
    for (int i = 0; i < 4; i++) begin
      for (int c = 1; c < 64; c++)
        if (decision_ps[i][c] <= decision_ps[i][c - 1])
          $fatal(1, "rx_model: %s: decision %s does not rise at code %0d", path, stream_name(i), c);
      if (decision_ps[i][63] - decision_ps[i][0] >= ck_period_ps)
        $fatal(1, "rx_model: %s: decision %s spans more than one turn", path, stream_name(i));
    end

    for (int c = 0; c < trace_count; c++)
      for (int b = 0; b < 8; b++) begin
        if (have_pulse[c][b] != have_dc[c][b])
          $fatal(1, "rx_model: %s: %s boost %0d has a pulse or a dc line but not both",
                 path, trace_name(c), b);
        if (have_cursor[c][b] && !have_pulse[c][b])
          $fatal(1, "rx_model: %s: %s boost %0d has a cursor_ps line but no pulse", path, trace_name(c), b);
      end
  endtask

  // random sources

  function automatic real uniform(int source);
    longint unsigned z;
    random_state[source] += 64'h9E37_79B9_7F4A_7C15;
    z = random_state[source];
    z = (z ^ (z >> 30)) * 64'hBF58_476D_1CE4_E5B9;
    z = (z ^ (z >> 27)) * 64'h94D0_49BB_1331_11EB;
    z = z ^ (z >> 31);
    return (real'(z >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian(int source);
    real radius, angle;
    radius = $sqrt(-2.0 * $ln(uniform(source)));
    angle = 2.0 * PI * uniform(source);
    return radius * $cos(angle);
  endfunction

  // far end

  // rate offset: static ppm plus a triangle from 0 down to ssc_ppm and back, at ssc_start of its
  // period at t = 0
  function automatic real rate_ppm(real t);
    real phase;
    if (ssc_khz == 0.0) return ppm;
    phase = t * ssc_khz * 1e-9 + ssc_start;
    phase -= $floor(phase);
    return ppm + ssc_ppm * ((phase < 0.5) ? 2.0 * phase : 2.0 * (1.0 - phase));
  endfunction

  // Sends the next bit and finds the start of the one after it, t[k+1] = t[k] + UI / (1 + ppm(t[k]) 1e-6).
  // At a fixed rate we keep the product first + k * UI instead, so that no rounding collects.
  function automatic void send_bit();
    logic value;
    value = pattern_bit(pattern, pattern_state);
    pattern_state = pattern_next(pattern, pattern_state);
    if (sent_count == sent.size()) begin
      sent = new[2 * sent.size() + 1024](sent);
      bit_time = new[sent.size() + 1](bit_time);
    end
    if (sent_fd != 0 && sent_count % 64 == 0)
      $fwrite(sent_fd, "time %0d %.6f\n", sent_count, bit_time[sent_count]);
    sent[sent_count] = value;
    if (ssc_khz == 0.0)
      bit_time[sent_count + 1] = first_bit_ps + (sent_count + 1) * ui_far_ps;
    else
      bit_time[sent_count + 1] = bit_time[sent_count] + ui_ps / (1.0 + rate_ppm(bit_time[sent_count]) * 1e-6);
    sent_count++;
    if (sent_fd != 0) begin
      sent_line[63 - (sent_count - 1) % 64] = value;
      if (sent_count % 64 == 0) $fwrite(sent_fd, "%b\n", sent_line);
    end
  endfunction

  function automatic logic sent_bit(int k);
    while (sent_count <= k) send_bit();
    return sent[k];
  endfunction

  // Last bit that starts before t (at or before, if inclusive), -1 if none. The far end runs on
  // until a bit starts after t. Each kind of search walks from its own last answer, because it
  // asks for nearly the same time again.
  function automatic int last_bit_before(real t, bit inclusive, int search);
    int k;
    while (bit_time[sent_count] <= t) send_bit();
    k = search_from[search];
    while (inclusive ? bit_time[k + 1] <= t : bit_time[k + 1] < t) k++;
    while (k >= 0 && (inclusive ? bit_time[k] > t : bit_time[k] >= t)) k--;
    search_from[search] = k;
    return k;
  endfunction

  function automatic real symbol(logic value);
    return value ? 1.0 : -1.0;
  endfunction

  // sampler input

  function automatic real pulse_response_mv(int channel, int code, real t);
    real x;
    int i, first;
    x = (t - pulse_t0_ps[channel][code]) / pulse_dt_ps[channel][code];
    if (x < 0 || x > pulse_count[channel][code] - 1) return 0.0;
    i = int'($floor(x));
    first = pulse_first[channel][code];
    if (i == pulse_count[channel][code] - 1) return pulse_mv[first + i];
    return pulse_mv[first + i] + (x - i) * (pulse_mv[first + i + 1] - pulse_mv[first + i]);
  endfunction

  function automatic void fatal_no_pulse(int code, real t);
    $fatal(1, "rx_model: no pulse response for the %s trace at boost %0d (t = %.1f ps)",
           trace_name(trace), code, t);
  endfunction

  // The logic selects its boost and steps its codes once its lane reset is released
  // (lane_running). Before that its configuration reset may set any code and the boost of either
  // trace, so a code may jump and a missing pulse response gives no signal.
  always @(boost or lane_running or ready)
    if (ready && lane_running && !$isunknown(boost) && !have_pulse[trace][boost])
      fatal_no_pulse(int'(boost), $realtime);

  function automatic real v_in_mv(real t, logic cal_high, int code);
    int k_first, k_last;
    real sum, span;

    if (cal_high) begin
      k_last = last_bit_before(t, 1'b1, CAL_BIT);
      if (k_last < 0) k_last = 0;
      return cal_dc_mv + cal_residual_mvpp / 2.0 * symbol(sent_bit(k_last));
    end

    if (!have_pulse[trace][code]) begin
      if (lane_running) fatal_no_pulse(code, t);
      return 0.0;
    end

    span = (pulse_count[trace][code] - 1) * pulse_dt_ps[trace][code];
    k_first = last_bit_before(t - pulse_t0_ps[trace][code] - span, 1'b0, PULSE_FIRST) + 1;
    k_last = last_bit_before(t - pulse_t0_ps[trace][code], 1'b1, PULSE_LAST);
    sum = dc_mv[trace][code];
    for (int k = k_first; k <= k_last; k++)
      sum += symbol(sent[k]) * pulse_response_mv(trace, code, t - bit_time[k]);
    return sum;
  endfunction

  // samplers

  function automatic logic [17:0] interpolator_lines(int stream);
    return (stream == DE || stream == DO) ? pi_d : pi_e;
  endfunction

  function automatic logic [5:0] trim(int stream);
    case (stream)
      DE: return trim_de;
      DO: return trim_do;
      EE: return trim_ee;
      default: return trim_eo;
    endcase
  endfunction

  function automatic void check_known(string name, logic [17:0] value, real t);
    assert (!$isunknown(value)) else $fatal(1, "rx_model: %s is unknown (%b) at %.1f ps", name, value, t);
  endfunction

  function automatic int code_of(int stream, real t);
    logic [17:0] lines;
    int code;
    lines = interpolator_lines(stream);
    check_known((stream == DE || stream == DO) ? "pi_d" : "pi_e", lines, t);
    code = pi_code(lines);
    if (code < 0)
      $fatal(1, "rx_model: %s = %b at %.1f ps is no interpolator word",
             (stream == DE || stream == DO) ? "pi_d" : "pi_e", lines, t);
    return code;
  endfunction

  // The CTLE's offset and its trim about code 32 move every sampler's input alike.
  function automatic real ctle_shift_mv();
    return ctle_offset_mv + (real'(trim_ctle) - 32.0) * ctle_trim_step_mv;
  endfunction

  // Decides 1 when v_in + CTLE shift > offset + (trim - 32) * trim_step + noise.
  real last_v_mv, last_threshold_mv, last_noise_mv;

  function automatic logic decide(int stream, real t);
    check_known({"trim_", stream_name(stream)}, 18'(trim(stream)), t);
    check_known("trim_ctle", 18'(trim_ctle), t);
    check_known("boost", 18'(boost), t);
    check_known("cal", 18'(cal), t);
    check_known("lane_running", 18'(lane_running), t);
    last_v_mv = v_in_mv(t, cal, int'(boost)) + ctle_shift_mv();
    last_threshold_mv = offset_mv[stream] + (real'(trim(stream)) - 32.0) * trim_step_mv[stream];
    last_noise_mv = noise_mv * gaussian(NOISE);
    return last_v_mv > last_threshold_mv + last_noise_mv;
  endfunction

  // sinusoidal jitter

  function automatic real sinusoidal_jitter_ps(real t);
    if (sj_uipp == 0.0 || t < sj_from_ps) return 0.0;
    return 0.5 * sj_uipp * ui_ps * $sin(2.0 * PI * sj_mhz * 1e-6 * (t - sj_from_ps));
  endfunction

  // phase margin of the noiseless input

  function automatic real level_mv(int stream, real t);
    return v_in_mv(t, 1'b0, int'(boost)) + ctle_shift_mv()
           - (offset_mv[stream] + (real'(trim(stream)) - 32.0) * trim_step_mv[stream]);
  endfunction

  // The bit that a sample at t reads is the one whose own pulse term is largest there.
  function automatic int cursor_bit(real t);
    int code, k_first, k_last, best;
    real span, size, largest;
    code = int'(boost);
    span = (pulse_count[trace][code] - 1) * pulse_dt_ps[trace][code];
    k_first = last_bit_before(t - pulse_t0_ps[trace][code] - span, 1'b0, PULSE_FIRST) + 1;
    k_last = last_bit_before(t - pulse_t0_ps[trace][code], 1'b1, PULSE_LAST);
    best = -1;
    largest = 0.0;
    for (int k = k_first; k <= k_last; k++) begin
      size = pulse_response_mv(trace, code, t - bit_time[k]);
      if (size < 0) size = -size;
      if (size > largest) begin
        largest = size;
        best = k;
      end
    end
    return best;
  endfunction

  function automatic real magnitude(real value);
    return (value < 0) ? -value : value;
  endfunction

  // Largest slope of the noiseless input over every bit pattern (mV/ps), and the largest step
  // that the ends of the pulse table can add. The sum of |h'| over the bits is constant between
  // the phases where some bit meets a table point, so it is read just after each of them. The
  // bits are taken ui_far_ps apart, so under a sweep the bound is only approximate.
  function automatic void find_bounds(int channel, int code);
    int first, points, index;
    real dt, phase, sum;

    first = pulse_first[channel][code];
    points = pulse_count[channel][code];
    dt = pulse_dt_ps[channel][code];
    slope_bound[channel][code] = 0.0;
    for (int i = 0; i < points; i++) begin
      phase = i * dt + 1e-6;
      phase -= ui_far_ps * $floor(phase / ui_far_ps);
      sum = 0.0;
      for (int m = 0; phase + m * ui_far_ps < (points - 1) * dt; m++) begin
        index = int'($floor((phase + m * ui_far_ps) / dt));
        if (index < points - 1) sum += magnitude(pulse_mv[first + index + 1] - pulse_mv[first + index]);
      end
      sum /= dt;
      if (sum > slope_bound[channel][code]) slope_bound[channel][code] = sum;
    end
    jump_bound[channel][code] = 2.0 * (magnitude(pulse_mv[first]) + magnitude(pulse_mv[first + points - 1]));
    have_bound[channel][code] = 1;
  endfunction

  // Distance from t0 to the first change of decision in the given direction (+1 later, -1
  // earlier), and the slope there in mV/ps, from the level at t0. Without a change inside the
  // window the distance is the window and the slope 0. Each step is as long as the slope bound
  // allows the level to reach the threshold, so no crossing is stepped over, and never shorter
  // than MARGIN_STEP_PS.
  task automatic crossing(int stream, real t0, real level, real direction, output real distance,
                          output real slope);
    real near, far, level_near, level_far, middle, level_middle, step, bound, jump, window;
    bit  above;
    int  code;

    code = int'(boost);
    if (!have_bound[trace][code]) find_bounds(trace, code);
    bound = slope_bound[trace][code];
    jump = jump_bound[trace][code];
    window = MARGIN_WINDOW_UI * ui_ps;
    distance = window;
    slope = 0.0;
    near = 0.0;
    level_near = level;
    above = level_near > 0;
    while (near < window) begin
      if (magnitude(level_near) <= jump) step = MARGIN_STEP_PS;
      else if (bound <= 0) step = window;
      else step = (magnitude(level_near) - jump) / bound;
      if (step < MARGIN_STEP_PS) step = MARGIN_STEP_PS;
      far = (near + step < window) ? near + step : window;
      level_far = level_mv(stream, t0 + direction * far);
      if ((level_far > 0) != above) begin
        for (int i = 0; i < MARGIN_BISECTIONS; i++) begin
          middle = (near + far) / 2.0;
          level_middle = level_mv(stream, t0 + direction * middle);
          if ((level_middle > 0) == above) begin
            near = middle;
            level_near = level_middle;
          end else begin
            far = middle;
            level_far = level_middle;
          end
        end
        distance = near + (far - near) * level_near / (level_near - level_far);
        slope = magnitude(level_far - level_near) / (far - near);
        return;
      end
      near = far;
      level_near = level_far;
    end
  endtask

  task automatic write_margin(int stream, int cycle, real nominal);
    real level, left, right, left_slope, right_slope;
    int  k;
    k = cursor_bit(nominal);
    if (k < 0) return;
    level = level_mv(stream, nominal);
    crossing(stream, nominal, level, -1.0, left, left_slope);
    crossing(stream, nominal, level, 1.0, right, right_slope);
    $fwrite(margins_fd, "%s %0d %.4f %0d %0d %0d %.4f %.4f %.6f %.6f\n", stream_name(stream), cycle, nominal, k,
            sent_bit(k), level > 0, left, right, left_slope, right_slope);
    margins_count++;
  endtask

  // clocks of the retiming, the deserialiser and ck1g6

  // ckd rising (data even). The shift registers move first, so the streams retimed on this
  // edge enter one cycle later, as in the transistor deserialiser.
  function automatic void ckd_rise();
    for (int i = 0; i < 4; i++) shift[i] = {retimed[i], shift[i][3:1]};
    retimed[EE] = latch[EE];
    retimed[DO] = latch[DO];

    data_even_events++;
    case ((data_even_events + divider_phase) % 4)
      0: ck1g6 = 1'b1;
      2: begin
        ck1g6 = 1'b0;
        for (int i = 0; i < 4; i++) launch_word[i] = shift[i];
        -> launch;
      end
      default: ;
    endcase
  endfunction

  function automatic void ckd_fall();
    retimed[DE] = latch[DE];
    retimed[EO] = latch[EO];
  endfunction

  // 1:4 words, launched after ck1g6 falls
  initial forever begin
    @(launch);
    #(launch_ps);
    q_de = launch_word[DE];
    q_do = launch_word[DO];
    q_ee = launch_word[EE];
    q_eo = launch_word[EO];
  end

  // One sampler: it fires at n * T_ck + decision[code] + turns * T_ck + jitter. The turn count
  // follows the code across the 63/0 wrap, so that a step of up to max_step codes moves the sample
  // by that many codes. A data sampler's code offset that passes the wrap adds its own turn, so
  // that the offset moves the sample by whole codes and never by a whole clock cycle.
  task automatic run_sampler(int stream);
    int cycle, turns, code, next_code, next_turns, offset, shifted, wraps;
    real nominal, instant, previous;
    logic value;

    // The first code is read half a cycle in, once the logic's reset has set the lines.
    wait (ready);
    #(ck_period_ps / 2.0 - $realtime);
    code = code_of(stream, $realtime);
    cycle = 1;
    turns = 0;
    previous = -1.0e30;
    forever begin
      offset = ((stream == DE || stream == DO) && $realtime >= code_offset_from_ps) ? code_offset_d : 0;
      shifted = code + offset;
      wraps = (shifted >= 0) ? shifted / 64 : -((63 - shifted) / 64);
      nominal = (cycle + turns + wraps) * ck_period_ps + decision_ps[stream][shifted - 64 * wraps];
      nominal += sinusoidal_jitter_ps(nominal);
      instant = nominal + jitter_ui * ui_ps * gaussian(JITTER);
      assert (instant > previous && instant >= $realtime)
        else $fatal(1, "rx_model: sampling instant of %s runs backwards: %.4f ps, now %.4f ps, previous %.4f ps",
                    stream_name(stream), instant, $realtime, previous);
      #(instant - $realtime);

      value = decide(stream, instant);
      if (margins_fd != 0 && (stream == DE || stream == DO) && nominal >= margins_from_ps && !cal && lane_running)
        write_margin(stream, cycle, nominal);
      if (samples_fd != 0)
        $fwrite(samples_fd, "%s %0d %.4f %.4f %0d %0d %.6f %.6f %.6f %0d\n", stream_name(stream), cycle,
                nominal, instant, code, turns, last_v_mv, last_threshold_mv, last_noise_mv, value);
      if (stream == DE) ckd_rise();
      if (stream == DO) ckd_fall();

      // the latch settles, then the interpolator rank takes the code of the next firing
      #(LATCH_PS);
      latch[stream] = value;
      next_code = code_of(stream, $realtime);
      next_turns = turns_after(code, next_code, turns, max_step);
      if (lane_running) begin
        assert (magnitude(code_step(code, next_code)) <= max_step)
          else $fatal(1, "rx_model: %s code stepped from %0d to %0d between two samples at %.1f ps (max_step %0d)",
                      (stream == DE || stream == DO) ? "pi_d" : "pi_e", code, next_code, $realtime, max_step);
        assert (magnitude(next_code + 64 * next_turns - code - 64 * turns) <= max_step)
          else $fatal(1, "rx_model: %s unwrapped code moved from %0d to %0d at %.1f ps (max_step %0d)",
                      stream_name(stream), code + 64 * turns, next_code + 64 * next_turns, $realtime, max_step);
      end
      code = next_code;
      turns = next_turns;
      previous = instant;
      cycle++;
    end
  endtask

  // eye dump: v_in without noise on a 1 ps grid

  task automatic dump_eye(string path, int code, real from_ps, real to_ps);
    int fd, points;
    if (!have_pulse[trace][code]) fatal_no_pulse(code, $realtime);
    fd = $fopen(path, "w");
    if (fd == 0) $fatal(1, "rx_model: cannot write eye file '%s'", path);
    points = int'($floor(to_ps - from_ps)) + 1;
    $fwrite(fd, "# rx_model eye dump, corner %s, parameters %s\n", corner, parameter_path);
    $fwrite(fd, "eye %s %0d %.6f 1 %0d %.9f %.6f %s %.6f\n", trace_name(trace), code,
            from_ps, points, ui_far_ps, start_ps, pattern_text, ppm);
    for (int i = 0; i < points; i++)
      $fwrite(fd, "%.6f\n", v_in_mv(from_ps + i, 1'b0, code) / 1000.0);
    $fclose(fd);
  endtask

  // set-up

  initial begin
    string path, text;
    int seed, code;
    real from_ns, to_ns;

    q_de = '0;
    q_do = '0;
    q_ee = '0;
    q_eo = '0;
    ck1g6 = 1'b0;
    for (int i = 0; i < 4; i++) begin
      latch[i] = 1'b0;
      retimed[i] = 1'b0;
      shift[i] = '0;
    end

    if (!$value$plusargs("params=%s", path)) $fatal(1, "rx_model: +params=FILE is required");
    read_parameters(path);

    text = "long";
    void'($value$plusargs("trace=%s", text));
    trace = trace_index(text);
    if (trace < 0) $fatal(1, "rx_model: +trace=%s is not a trace of %s, which carries %s", text, path, trace_list());
    pattern_text = "prbs7";
    void'($value$plusargs("pattern=%s", pattern_text));
    if (pattern_index(pattern_text) < 0) $fatal(1, "rx_model: unknown +pattern=%s", pattern_text);
    pattern = pattern_t'(pattern_index(pattern_text));
    ppm = 0.0;
    void'($value$plusargs("ppm=%f", ppm));
    ui_far_ps = ui_ps / (1.0 + ppm * 1e-6);
    ssc_khz = 0.0;
    void'($value$plusargs("ssc_khz=%f", ssc_khz));
    ssc_ppm = -5000.0;
    void'($value$plusargs("ssc_ppm=%f", ssc_ppm));
    ssc_start = 0.0;
    void'($value$plusargs("ssc_start=%f", ssc_start));
    if (ssc_khz < 0 || ssc_start < 0 || ssc_start >= 1)
      $fatal(1, "rx_model: +ssc_khz=%g must not be negative and +ssc_start=%g must lie in 0..1", ssc_khz, ssc_start);
    if (magnitude(ppm) + magnitude(ssc_ppm) >= 1e5)
      $fatal(1, "rx_model: +ppm=%g and +ssc_ppm=%g leave the far end more than 10 %% off its rate", ppm, ssc_ppm);
    far_phase_ui = 0.0;
    void'($value$plusargs("far_phase_ui=%f", far_phase_ui));
    first_bit_ps = start_ps + far_phase_ui * ui_ps;
    sent = new[0];
    bit_time = new[1];
    bit_time[0] = first_bit_ps;
    max_step = 1;
    void'($value$plusargs("max_step=%d", max_step));
    if (max_step < 1 || max_step > 16) $fatal(1, "rx_model: +max_step=%0d is not 1..16", max_step);
    void'($value$plusargs("noise_mv=%f", noise_mv));
    void'($value$plusargs("jitter_ui=%f", jitter_ui));
    ctle_offset_mv = 0.0;
    if ($value$plusargs("ctle_offset_mv=%s", text)) begin
      if (!is_number(text)) $fatal(1, "rx_model: +ctle_offset_mv=%s is not a number", text);
      ctle_offset_mv = text.atoreal();
    end
    launch_ps = LAUNCH_PS;
    void'($value$plusargs("launch_ps=%f", launch_ps));
    if (launch_ps <= 0 || launch_ps >= 2.0 * ck_period_ps)
      $fatal(1, "rx_model: +launch_ps=%g must lie within half a ck1g6 period", launch_ps);
    divider_phase = 0;
    void'($value$plusargs("divider_phase=%d", divider_phase));
    if (divider_phase < 0 || divider_phase > 3) $fatal(1, "rx_model: +divider_phase=%0d is not 0..3", divider_phase);
    seed = 1;
    void'($value$plusargs("seed=%d", seed));
    sj_uipp = 0.0;
    void'($value$plusargs("sj_uipp=%f", sj_uipp));
    sj_mhz = 0.0;
    void'($value$plusargs("sj_mhz=%f", sj_mhz));
    sj_from_ps = 0.0;
    if ($value$plusargs("sj_from_ns=%f", from_ns)) sj_from_ps = 1000.0 * from_ns;
    if (sj_uipp < 0 || (sj_uipp > 0 && sj_mhz <= 0))
      $fatal(1, "rx_model: +sj_uipp=%g needs a positive +sj_mhz and may not be negative", sj_uipp);
    code_offset_d = 0;
    void'($value$plusargs("code_offset_d=%d", code_offset_d));
    code_offset_from_ps = 0.0;
    if ($value$plusargs("code_offset_from_ns=%f", from_ns)) code_offset_from_ps = 1000.0 * from_ns;
    if (code_offset_d < -32 || code_offset_d > 32)
      $fatal(1, "rx_model: +code_offset_d=%0d is not -32..32", code_offset_d);
    random_state[NOISE] = 64'(seed) * 64'hD1B5_4A32_D192_ED03;
    random_state[JITTER] = 64'(seed) * 64'hD1B5_4A32_D192_ED03 + 64'h8CB9_2BA7_2F3D_8DD7;
    pattern_state = pattern_seed(pattern);

    sent_fd = 0;
    if ($value$plusargs("sent=%s", path)) begin
      sent_fd = $fopen(path, "w");
      if (sent_fd == 0) $fatal(1, "rx_model: cannot write '%s'", path);
      $fwrite(sent_fd, "# rx_model sent bits, corner %s, parameters %s\n", corner, parameter_path);
      $fwrite(sent_fd, "sent %s %.6f %.9f %.6f\n", pattern_text, first_bit_ps, ui_far_ps, ppm);
    end
    samples_fd = 0;
    if ($value$plusargs("samples=%s", path)) begin
      samples_fd = $fopen(path, "w");
      if (samples_fd == 0) $fatal(1, "rx_model: cannot write '%s'", path);
    end
    margins_fd = 0;
    margins_from_ps = 0.0;
    for (int c = 0; c < MAX_TRACES; c++)
      for (int b = 0; b < 8; b++) have_bound[c][b] = 0;
    if ($value$plusargs("margins=%s", path)) begin
      if ($value$plusargs("margins_from_ns=%f", from_ns)) margins_from_ps = 1000.0 * from_ns;
      margins_fd = $fopen(path, "w");
      if (margins_fd == 0) $fatal(1, "rx_model: cannot write '%s'", path);
      $fwrite(margins_fd, "# rx_model phase margins of the noiseless input, corner %s, parameters %s\n",
              corner, parameter_path);
      $fwrite(margins_fd, "margins %s %.6f %.6f %.6f %0d %.6f %.6f %.6f\n", trace_name(trace), ui_ps, ui_far_ps,
              MARGIN_WINDOW_UI * ui_ps, code_offset_d, sj_uipp, sj_mhz, sj_from_ps);
    end

    if ($value$plusargs("eye=%s", path)) begin
      if (!$value$plusargs("eye_boost=%d", code) || !$value$plusargs("eye_from_ns=%f", from_ns)
          || !$value$plusargs("eye_to_ns=%f", to_ns) || code < 0 || code > 7 || to_ns <= from_ns)
        $fatal(1, "rx_model: +eye needs +eye_boost=0..7, +eye_from_ns and a later +eye_to_ns");
      dump_eye(path, code, 1000.0 * from_ns, 1000.0 * to_ns);
      $finish;
    end else begin
      ready = 1;
    end
  end

  initial run_sampler(DE);
  initial run_sampler(DO);
  initial run_sampler(EE);
  initial run_sampler(EO);

  final begin
    if (sent_fd != 0) begin
      for (int i = 0; i < sent_count % 64; i++) $fwrite(sent_fd, "%0d", sent_line[63 - i]);
      if (sent_count % 64 != 0) $fwrite(sent_fd, "\n");
      $fwrite(sent_fd, "time %0d %.6f\n", sent_count, bit_time[sent_count]);
      $fwrite(sent_fd, "end %0d\n", sent_count);
      $fclose(sent_fd);
    end
    if (samples_fd != 0) $fclose(samples_fd);
    if (margins_fd != 0) begin
      $fwrite(margins_fd, "end %0d\n", margins_count);
      $fclose(margins_fd);
    end
  end

endmodule

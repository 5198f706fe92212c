// Loop filter gains, saturation, wrap, the code slew and its clamp, loads and presets
`timescale 1ps / 1fs
module tb_loop_filter;
  import cdr_pkg::*;

  logic                        clk = 1'b0;
  logic                        cfg_reset_n = 1'b0;
  logic                        rst_n = 1'b0;
  logic                        enable = 1'b0;
  logic signed [1:0]           error = 2'sd0;
  logic [2:0]                  phase_gain = 3'd6;
  logic [2:0]                  freq_gain = 3'd0;
  logic                        ssc = 1'b0;
  logic                        walk = 1'b0;
  logic                        load = 1'b0;
  logic [CODE_BITS-1:0]        load_phase = '0;
  logic signed [FREQ_BITS-1:0] load_freq = '0;
  logic                        preset = 1'b0;
  logic signed [FREQ_BITS-1:0] freq;
  logic [CODE_BITS-1:0]        code, code_next;
  logic                        arrived;

  int failures;
  int ok;

  loop_filter dut (.*);

  always #625 clk = ~clk;

  task automatic word(input logic signed [1:0] value);
    @(negedge clk);
    error = value;
    @(posedge clk);
    #1;
  endtask

  task automatic restart();
    @(negedge clk);
    enable = 1'b0;
    error = 2'sd0;
    ssc = 1'b0;
    walk = 1'b0;
    cfg_reset_n = 1'b0;
    rst_n = 1'b0;
    #10;
    cfg_reset_n = 1'b1;
    rst_n = 1'b1;
    enable = 1'b1;
    @(posedge clk);
    #1;
  endtask

  task automatic report(input string name, input bit passed, input string detail);
    if (passed) $display("pass %s", name);
    else $display("fail %s %s", name, detail);
  endtask

  // Signed distance of the accumulator from the code, in steps of 2^-12 codes, modulo a turn.
  function automatic int lead();
    return int'($signed(ACCUMULATOR_BITS'(dut.accumulator - {code, 12'd0})));
  endfunction

  // True when the code stayed, or moved by at most SLEW codes either way and passed no
  // quadrant boundary before the end of its step.
  function automatic bit legal_step(logic [5:0] from, logic [5:0] to, int slew);
    int moved, direction;
    moved = int'(6'(to - from));
    direction = 1;
    if (moved >= 32) begin
      moved = 64 - moved;
      direction = -1;
    end
    if (moved > slew) return 1'b0;
    for (int n = 1; n < moved; n++) begin
      if (6'(from + direction * n) % 16 == 0) return 1'b0;
    end
    return 1'b1;
  endfunction

  // Words of a warm walk from the code where it stands to TARGET, each step checked; -1 when
  // the code has not arrived within LIMIT words or a step was not legal.
  task automatic walk_to(input int target, input int limit, output int words);
    logic [CODE_BITS-1:0] previous;
    @(negedge clk);
    load = 1'b1;
    load_phase = CODE_BITS'(target);
    @(posedge clk);
    #1;
    @(negedge clk);
    load = 1'b0;
    walk = 1'b1;
    words = 0;
    while (code != CODE_BITS'(target) && words >= 0) begin
      previous = code;
      @(posedge clk);
      #1;
      words++;
      if (!legal_step(previous, code, SLEW_CODES_FAST) || words > limit) words = -1;
    end
    @(negedge clk);
    walk = 1'b0;
  endtask

  int expected;
  logic [CODE_BITS-1:0] last_code;
  int wrapped;
  int worst;
  int steps [$];
  string seen;
  int targets [5] = '{14, 18, 13, 2, 62};
  int walk_words, longest, longest_from, longest_to, failed_from, failed_to, from_2_to_33;

  initial begin
    #100;

    // phase gain k: one early word adds 2^k * 2^-6 codes, then the frequency register
    for (int k = 3; k <= 6; k++) begin
      restart();
      phase_gain = 3'(k);
      freq_gain = 3'd0;
      word(2'sd1);
      expected = (1 << (k + 6));
      ok = (dut.accumulator == expected) && (freq == 1);
      word(2'sd0);
      ok = ok && (dut.accumulator == expected + 1);
      word(-2'sd1);
      ok = ok && (dut.accumulator == 2) && (freq == 0);
      report($sformatf("phase_gain_%0d", k), ok,
             $sformatf("accumulator %0d freq %0d", dut.accumulator, freq));
    end

    // out-of-range phase gains are taken as the nearer end
    restart();
    phase_gain = 3'd7;
    word(2'sd1);
    ok = dut.accumulator == (1 << 12);
    restart();
    phase_gain = 3'd1;
    word(2'sd1);
    ok = ok && dut.accumulator == (1 << 9);
    report("phase_gain_clamped", ok, $sformatf("accumulator %0d", dut.accumulator));

    // frequency gain j: one word adds 2^j steps of 2^-12 codes, which the accumulator
    // then adds every word
    for (int j = 0; j <= 3; j++) begin
      restart();
      phase_gain = 3'd3;
      freq_gain = 3'(j);
      word(2'sd1);
      ok = (freq == (1 << j)) && (dut.accumulator == 512);
      word(2'sd0);
      word(2'sd0);
      ok = ok && (freq == (1 << j)) && (dut.accumulator == 512 + 2 * (1 << j));
      word(-2'sd1);
      ok = ok && (freq == 0);
      report($sformatf("freq_gain_%0d", j), ok,
             $sformatf("freq %0d accumulator %0d", freq, dut.accumulator));
    end

    // a late word from zero wraps the accumulator down and the code takes the short way
    restart();
    phase_gain = 3'd6;
    freq_gain = 3'd0;
    word(-2'sd1);
    report("late_wraps_down",
           dut.accumulator == (1 << 18) - (1 << 12) && freq == -1 && code == 6'd63,
           $sformatf("accumulator %0d freq %0d code %0d", dut.accumulator, freq, code));

    // saturation at +-1049 steps
    restart();
    phase_gain = 3'd3;
    freq_gain = 3'd3;
    repeat (200) word(2'sd1);
    ok = freq == FREQ_LIMIT;
    repeat (400) word(-2'sd1);
    report("freq_saturates", ok && freq == -FREQ_LIMIT, $sformatf("freq %0d", freq));

    // the accumulator wraps at 64 codes and the code follows 63 to 0 upwards
    restart();
    phase_gain = 3'd3;
    freq_gain = 3'd3;
    repeat (140) word(2'sd1);
    ok = freq == FREQ_LIMIT;
    wrapped = 0;
    last_code = code;
    for (int n = 0; n < 400; n++) begin
      word(2'sd0);
      if (code != last_code && code != last_code + 1'b1) ok = 0;
      last_code = code;
      if (n > 0 && dut.accumulator < 1049) wrapped = 1;
    end
    report("accumulator_wraps", ok && wrapped == 1,
           $sformatf("code stepped other than 0 or +1, or no wrap (wrapped %0d)", wrapped));

    // slew: the phase path alone asks for a code a word and the frequency register adds a
    // quarter, so the code moves one code every word and the clamp keeps the target with it
    restart();
    phase_gain = 3'd6;
    freq_gain = 3'd3;
    ok = 1;
    worst = 0;
    last_code = code;
    for (int n = 0; n < 300; n++) begin
      word(2'sd1);
      if (code != 6'(last_code + 1)) ok = 0;
      if (lead() > worst) worst = lead();
      if (lead() < 0) ok = 0;
      last_code = code;
    end
    ok = ok && freq == FREQ_LIMIT && worst == (1 << 12);
    for (int n = 0; n < 10; n++) begin
      word(2'sd0);
      if (code != last_code && code != 6'(last_code + 1)) ok = 0;
      last_code = code;
    end
    report("slew_one_code_a_word", ok && code == dut.accumulator[17:12],
           $sformatf("code %0d target %0d largest lead %0d", code, dut.accumulator[17:12], worst));

    // the short way round: a target 40 codes up is reached by 24 steps down
    restart();
    phase_gain = 3'd6;
    freq_gain = 3'd0;
    force dut.accumulator = 18'(40 << 12);
    word(2'sd0);
    ok = code == 6'd63;
    for (int n = 0; n < 23; n++) word(2'sd0);
    ok = ok && code == 6'd40;
    word(2'sd0);
    ok = ok && code == 6'd40;
    release dut.accumulator;
    report("short_way_round", ok, $sformatf("code %0d", code));

    // half a turn away steps down
    restart();
    force dut.accumulator = 18'(32 << 12);
    word(2'sd0);
    release dut.accumulator;
    report("half_turn_steps_down", code == 6'd63, $sformatf("code %0d", code));

    // one word from the error to the code
    restart();
    phase_gain = 3'd6;
    @(negedge clk);
    error = 2'sd1;
    @(posedge clk);
    #1;
    ok = code == 6'd1;
    @(negedge clk);
    error = 2'sd0;
    report("error_to_code_one_word", ok, $sformatf("code %0d", code));

    // nothing moves while the loop is disabled
    restart();
    phase_gain = 3'd6;
    freq_gain = 3'd3;
    repeat (5) word(2'sd1);
    expected = dut.accumulator;
    last_code = code;
    enable = 1'b0;
    repeat (5) word(2'sd1);
    ok = dut.accumulator == expected && code == last_code && freq == 8 * 5;
    enable = 1'b1;
    report("disabled_holds", ok, $sformatf("accumulator %0d code %0d", dut.accumulator, code));

    // lane reset clears only the frequency; the configuration reset clears the rest
    restart();
    phase_gain = 3'd6;
    freq_gain = 3'd3;
    repeat (32) word(2'sd1);
    last_code = code;
    expected = dut.accumulator;
    @(negedge clk);
    enable = 1'b0;
    rst_n = 1'b0;
    repeat (4) word(2'sd1);
    ok = code == last_code && dut.accumulator == expected && freq == 0 && code == 6'd32;
    rst_n = 1'b1;
    cfg_reset_n = 1'b0;
    #1;
    ok = ok && code == 6'd0 && dut.accumulator == 0;
    report("lane_reset_holds_code", ok, $sformatf("code %0d freq %0d", code, freq));

    // spread-spectrum gains j 4 and 5, and 6 or 7 taken as 5
    for (int j = 4; j <= 7; j++) begin
      restart();
      ssc = 1'b1;
      phase_gain = 3'd3;
      freq_gain = 3'(j);
      word(2'sd1);
      expected = (j > 5) ? 32 : (1 << j);
      report($sformatf("freq_gain_ssc_%0d", j), freq == expected, $sformatf("freq %0d", freq));
    end

    // with ssc clear a gain above 3 is taken as 3
    restart();
    freq_gain = 3'd5;
    word(2'sd1);
    report("freq_gain_clamped", freq == 8, $sformatf("freq %0d", freq));

    // saturation at +-12,288 steps with ssc set, then at +-1,049 once it is cleared
    restart();
    ssc = 1'b1;
    phase_gain = 3'd3;
    freq_gain = 3'd5;
    repeat (400) word(2'sd1);
    ok = freq == FREQ_LIMIT_SSC;
    repeat (800) word(-2'sd1);
    report("freq_saturates_ssc", ok && freq == -FREQ_LIMIT_SSC, $sformatf("freq %0d", freq));
    @(negedge clk);
    ssc = 1'b0;
    word(2'sd0);
    report("freq_limit_follows_mode", freq == -FREQ_LIMIT, $sformatf("freq %0d", freq));

    // Four codes a word with ssc set. The frequency register alone asks for three codes a word
    // and the quadrant stops hold the code below four, so the clamp must act.
    restart();
    ssc = 1'b1;
    phase_gain = 3'd6;
    freq_gain = 3'd5;
    ok = 1;
    worst = 0;
    last_code = code;
    for (int n = 0; n < 800; n++) begin
      word(2'sd1);
      if (!legal_step(last_code, code, 4) || 6'(code - last_code) >= 6'd32) ok = 0;
      if (lead() > worst) worst = lead();
      if (lead() < -(4 << 12)) ok = 0;
      last_code = code;
    end
    report("slew_four_codes_ssc", ok && freq == FREQ_LIMIT_SSC && worst <= (4 << 12),
           $sformatf("code %0d freq %0d largest lead %0d", code, freq, worst));
    ok = 1;
    for (int n = 0; n < 800; n++) begin
      word(-2'sd1);
      if (!legal_step(last_code, code, 4)) ok = 0;
      if (lead() > (4 << 12) || lead() < -(4 << 12)) ok = 0;
      last_code = code;
    end
    report("slew_four_codes_down_ssc", ok && freq == -FREQ_LIMIT_SSC,
           $sformatf("code %0d freq %0d", code, freq));

    // quadrant stops on the way up, down and through the wrap
    restart();
    ssc = 1'b1;
    enable = 1'b0;
    walk = 1'b1;
    steps.delete();
    foreach (targets[i]) begin
      force dut.accumulator = 18'(targets[i] << 12);
      for (int n = 0; n < 6; n++) begin
        word(2'sd0);
        if (steps.size() == 0 || steps[$] != code) steps.push_back(code);
      end
    end
    release dut.accumulator;
    seen = "";
    foreach (steps[i]) seen = {seen, $sformatf(" %0d", steps[i])};
    report("quadrant_stops", seen == " 4 8 12 14 16 18 16 13 9 5 2 0 62", seen);

    // Target 31.5 codes ahead: the code steps up the short way, and the clamp pulls the target
    // back to four codes ahead of the code sent.
    restart();
    ssc = 1'b1;
    phase_gain = 3'd6;
    freq_gain = 3'd0;
    word(2'sd0);
    dut.accumulator = 18'((63 << 11));
    steps.delete();
    for (int n = 0; n < 4; n++) begin
      word(2'sd0);
      if (n == 0) expected = lead();
      if (steps.size() == 0 || steps[$] != code) steps.push_back(code);
    end
    seen = "";
    foreach (steps[i]) seen = {seen, $sformatf(" %0d", steps[i])};
    report("clamp_half_turn_ahead", seen == " 4 8" && expected == (4 << 12) && lead() == 0,
           $sformatf("codes%s, lead after the first word %0d", seen, expected));

    // target 31.5 codes behind: the code steps down
    restart();
    ssc = 1'b1;
    phase_gain = 3'd6;
    freq_gain = 3'd0;
    word(2'sd0);
    dut.accumulator = 18'((65 << 11));
    steps.delete();
    for (int n = 0; n < 4; n++) begin
      word(2'sd0);
      if (n == 0) expected = lead();
      if (steps.size() == 0 || steps[$] != code) steps.push_back(code);
    end
    seen = "";
    foreach (steps[i]) seen = {seen, $sformatf(" %0d", steps[i])};
    report("clamp_half_turn_behind", seen == " 60 56" && expected == -(4 << 12) && lead() == 0,
           $sformatf("codes%s, lead after the first word %0d", seen, expected));

    // Slew of one code with the frequency register at its limit and a phase step of one code:
    // unclamped, the target would gain a quarter code a word and be half a turn ahead in 128.
    restart();
    phase_gain = 3'd6;
    freq_gain = 3'd3;
    repeat (140) word(2'sd1);
    ok = 1;
    last_code = code;
    for (int n = 0; n < 400; n++) begin
      word(2'sd1);
      if (code != 6'(last_code + 1)) ok = 0;
      if (lead() > (1 << 12) || lead() < 0) ok = 0;
      last_code = code;
    end
    report("clamp_fixed_mode", ok && freq == FREQ_LIMIT, $sformatf("code %0d lead %0d", code, lead()));

    // a load sets the accumulator to the middle of a code and the frequency register, and
    // leaves the code, which then walks there at four codes a word
    restart();
    enable = 1'b0;
    @(negedge clk);
    load = 1'b1;
    load_phase = 6'd30;
    load_freq = -16'sd700;
    @(posedge clk);
    #1;
    ok = dut.accumulator == {6'd30, 12'h800} && freq == -700 && code == 6'd0 && !arrived;
    @(negedge clk);
    load = 1'b0;
    walk = 1'b1;
    steps.delete();
    for (int n = 0; n < 10; n++) begin
      @(posedge clk);
      #1;
      if (steps.size() == 0 || steps[$] != code) steps.push_back(code);
    end
    seen = "";
    foreach (steps[i]) seen = {seen, $sformatf(" %0d", steps[i])};
    ok = ok && seen == " 4 8 12 16 20 24 28 30" && arrived && freq == -700
         && dut.accumulator == {6'd30, 12'h800};
    report("load_and_walk", ok, seen);

    // a load beyond the limit of the mode is saturated
    restart();
    enable = 1'b0;
    @(negedge clk);
    load = 1'b1;
    load_freq = 16'sd5000;
    @(posedge clk);
    #1;
    ok = freq == FREQ_LIMIT;
    @(negedge clk);
    ssc = 1'b1;
    load_freq = -16'sd13000;
    @(posedge clk);
    #1;
    @(negedge clk);
    load = 1'b0;
    report("load_saturates", ok && freq == -FREQ_LIMIT_SSC, $sformatf("freq %0d", freq));

    // the preset acts only with ssc set
    restart();
    enable = 1'b0;
    @(negedge clk);
    preset = 1'b1;
    @(posedge clk);
    #1;
    ok = freq == 0;
    @(negedge clk);
    ssc = 1'b1;
    @(posedge clk);
    #1;
    @(negedge clk);
    preset = 1'b0;
    report("preset_ssc", ok && freq == FREQ_PRESET_SSC, $sformatf("freq %0d", freq));

    // Every warm walk, from each code to each other one. A walk of up to 32 codes stops on
    // the two boundaries it may cross, so the longest walks take nine words (2 to 33: 6, 10, 14,
    // 16, 20, 24, 28, 32, 33).
    restart();
    enable = 1'b0;
    longest = 0;
    failed_from = -1;
    failed_to = -1;
    longest_from = -1;
    longest_to = -1;
    from_2_to_33 = -1;
    for (int from = 0; from < 64; from++) begin
      for (int to = 0; to < 64; to++) begin
        walk_to(from, 40, walk_words);
        if (walk_words >= 0) walk_to(to, 40, walk_words);
        if (walk_words < 0 && failed_from < 0) begin
          failed_from = from;
          failed_to = to;
        end
        if (walk_words > longest) begin
          longest = walk_words;
          longest_from = from;
          longest_to = to;
        end
        if (from == 2 && to == 33) from_2_to_33 = walk_words;
      end
    end
    report("walk_every_pair", failed_from < 0 && longest == 9 && from_2_to_33 == 9,
           $sformatf("longest %0d words (%0d to %0d), 2 to 33 in %0d, first failed walk %0d to %0d",
                     longest, longest_from, longest_to, from_2_to_33, failed_from, failed_to));
    $display("value walk_words_longest %0d", longest);

    $display("done");
    $finish(0);
  end

endmodule

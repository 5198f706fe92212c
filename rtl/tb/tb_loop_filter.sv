// Loop filter gains, saturation, wrap and the code slew
`timescale 1ps / 1fs
module tb_loop_filter;
  import cdr_pkg::*;

  logic                        clk = 1'b0;
  logic                        cfg_reset_n = 1'b0;
  logic                        rst_n = 1'b0;
  logic                        enable = 1'b0;
  logic signed [1:0]           error = 2'sd0;
  logic [2:0]                  phase_gain = 3'd6;
  logic [1:0]                  freq_gain = 2'd0;
  logic signed [FREQ_BITS-1:0] freq;
  logic [CODE_BITS-1:0]        code, code_next;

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

  int expected;
  logic [CODE_BITS-1:0] last_code;
  int wrapped;
  logic [CODE_BITS-1:0] target;

  initial begin
    #100;

    // phase gain k: one early word adds 2^k * 2^-6 codes, then the frequency register
    for (int k = 3; k <= 6; k++) begin
      restart();
      phase_gain = 3'(k);
      freq_gain = 2'd0;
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
      freq_gain = 2'(j);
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
    freq_gain = 2'd0;
    word(-2'sd1);
    report("late_wraps_down",
           dut.accumulator == (1 << 18) - (1 << 12) && freq == -1 && code == 6'd63,
           $sformatf("accumulator %0d freq %0d code %0d", dut.accumulator, freq, code));

    // saturation at +-1049 steps
    restart();
    phase_gain = 3'd3;
    freq_gain = 2'd3;
    repeat (200) word(2'sd1);
    ok = freq == FREQ_LIMIT;
    repeat (400) word(-2'sd1);
    report("freq_saturates", ok && freq == -FREQ_LIMIT, $sformatf("freq %0d", freq));

    // the accumulator wraps at 64 codes and the code follows 63 to 0 upwards
    restart();
    phase_gain = 3'd3;
    freq_gain = 2'd3;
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

    // slew: the target outruns the code, which moves one code a word and catches up later
    restart();
    phase_gain = 3'd6;
    freq_gain = 2'd3;
    ok = 1;
    last_code = code;
    for (int n = 0; n < 150; n++) begin
      word(2'sd1);
      if (code != last_code + 1'b1) ok = 0;
      last_code = code;
    end
    target = dut.accumulator[17:12];
    ok = ok && (6'(target - code) > 6'd10);
    for (int n = 0; n < 60; n++) begin
      word(2'sd0);
      if (code != last_code && code != last_code + 1'b1) ok = 0;
      last_code = code;
    end
    report("slew_one_code_a_word", ok && code == dut.accumulator[17:12],
           $sformatf("code %0d target %0d", code, dut.accumulator[17:12]));

    // the short way round: a target 40 codes up is reached by 24 steps down
    restart();
    phase_gain = 3'd6;
    freq_gain = 2'd0;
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
    freq_gain = 2'd3;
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
    freq_gain = 2'd3;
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

    $display("done");
    $finish(0);
  end

endmodule

// Warm starts through cdr_logic: the rendered code of pi_d on every edge of the walk
`timescale 1ps / 1fs
module tb_warm;
  import cdr_pkg::*;

  logic        ck1g6 = 1'b0;
  logic        cfg_rst_n;
  logic        rst_n;
  logic [3:0]  q_de, q_do, q_ee, q_eo;
  logic [3:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic        reg_write = 1'b0;

  logic        word_clk, cal, cal_flag, checker_lock;
  logic [15:0] reg_rdata, data, checker_errors, freq;
  logic [17:0] pi_d, pi_e;
  logic [5:0]  trim_de, trim_do, trim_ee, trim_eo, trim_ctle, code_d, code_e;
  logic [2:0]  boost, state;

  cdr_logic dut (.*);
  sampler_standin standin (.*);

  // A walk stops on each quadrant boundary that it crosses, so one of up to 32 codes takes at
  // most nine words (2 to 33: 6, 10, 14, 16, 20, 24, 28, 32, 33).
  localparam int WALK_WORDS = 9;

  always #312.5 ck1g6 = ~ck1g6;

  task automatic report(input string name, input bit passed, input string detail);
    if (passed) $display("pass %s", name);
    else $display("fail %s %s", name, detail);
  endtask

  task automatic write_register(input logic [3:0] address, input logic [15:0] value);
    @(negedge word_clk);
    reg_addr = address;
    reg_wdata = value;
    reg_write = 1'b1;
    @(negedge word_clk);
    reg_write = 1'b0;
    reg_addr = ADDR_STATUS;
  endtask

  // the decoding of rx_model_pkg::pi_code, -1 for a word that is no thermometer
  function automatic int pi_code(logic [17:0] lines);
    int steered;
    steered = 0;
    for (int i = 0; i < 16; i++) steered += lines[i];
    if (lines[15:0] != 16'((32'd1 << steered) - 1)) return -1;
    if (steered == 0) return lines[16] ? 32 : 0;
    if (steered == 16) return lines[17] ? 48 : 16;
    case (lines[17:16])
      2'b00: return steered;
      2'b01: return 32 - steered;
      2'b11: return 32 + steered;
      default: return 64 - steered;
    endcase
  endfunction

  function automatic bit between(int old, int new_code, int code);
    int span, offset;
    if (code < 0) return 1'b0;
    span = (new_code - old + 64) % 64;
    offset = (code - old + 64) % 64;
    if (span > 32) begin
      span = 64 - span;
      offset = (old - code + 64) % 64;
    end
    return offset <= span;
  endfunction

  // one warm start from wherever the code is, checked on both edges of every word
  int   rendered_outside, unrendered, warm_words, release_words, track_code, track_rendered;
  int   track_freq, walk_start;
  bit   cal_seen, other_state, walking;

  task automatic warm_start(input int target, input logic signed [15:0] warm_freq,
                            output bit passed, output string detail);
    int start;
    rst_n = 1'b0;
    repeat (4) @(negedge word_clk);
    write_register(ADDR_CONTROL, 16'((target << CONTROL_WARM_PHASE_POS) | 2));
    write_register(ADDR_WARM_FREQ, warm_freq);
    write_register(ADDR_WARM_TRIM_DATA, 16'h1C24);
    write_register(ADDR_WARM_TRIM_EDGE, 16'h2A17);
    start = code_d;
    walk_start = start;
    rendered_outside = 0;
    unrendered = 0;
    walking = 1'b1;
    warm_words = 0;
    release_words = -1;
    cal_seen = 1'b0;
    other_state = 1'b0;
    @(negedge word_clk);
    rst_n = 1'b1;
    // the loop moves the code once tracking starts, so only the walk is held to the range
    for (int n = 0; n < 30; n++) begin
      @(posedge word_clk);
      #1;
      if (state == STATE_TRACK && release_words < 0) begin
        release_words = n + 1;
        track_code = code_d;
        track_freq = $signed(freq);
      end
      walking = release_words < 0;
      if (walking && !between(start, target, pi_code(pi_d))) rendered_outside++;
      if (pi_code(pi_d) < 0) unrendered++;
      if (cal) cal_seen = 1'b1;
      if (state == STATE_WARM) warm_words++;
      if (state != STATE_WARM && state != STATE_RESET && state != STATE_TRACK) other_state = 1'b1;
      @(negedge word_clk);
      #1;
      if (walking && !between(start, target, pi_code(pi_d))) rendered_outside++;
      if (pi_code(pi_d) < 0) unrendered++;
      if (release_words == n + 1) track_rendered = pi_code(pi_d);
    end
    passed = rendered_outside == 0 && unrendered == 0 && warm_words > 0 && warm_words <= WALK_WORDS
             && release_words > 0 && track_code == target && track_rendered == target
             && !cal_seen && !other_state && trim_de == 6'h24 && trim_do == 6'h1C
             && trim_ee == 6'h17 && trim_eo == 6'h2A && track_freq == warm_freq;
    detail = $sformatf({"from %0d: %0d edges outside, %0d unrendered, %0d words walking, ",
                        "tracking %0d words after release at code %0d rendered %0d, cal %b, ",
                        "freq %0d"}, start, rendered_outside, unrendered, warm_words,
                       release_words, track_code, track_rendered, cal_seen, track_freq);
  endtask

  int targets [10] = '{8, 30, 40, 56, 30, 56, 8, 40, 2, 33};
  bit passed;
  string detail;

  initial begin
    cfg_rst_n = 1'b1;
    rst_n = 1'b1;
    #1;
    cfg_rst_n = 1'b0;
    rst_n = 1'b0;
    #5000;
    standin.pattern = standin.QUIET;

    // The first four start from the configuration reset, at code 0, and the others from where
    // the last one left the code, a few codes past its target because the loaded frequency moves
    // the code while tracking. The start at 2 tracks at zero frequency, so the walk to 33 after
    // it starts from a held code of 2, one of the longest walks.
    foreach (targets[i]) begin
      if (i < 4) begin
        cfg_rst_n = 1'b0;
        #5000;
        cfg_rst_n = 1'b1;
        repeat (4) @(posedge word_clk);
      end
      warm_start(targets[i], (targets[i] == 2) ? 16'sd0 : -16'sd629 + 16'(i), passed, detail);
      if (i > 0 && targets[i - 1] == 2 && walk_start != 2) begin
        passed = 1'b0;
        detail = $sformatf("from %0d instead of the held code 2", walk_start);
      end
      report($sformatf("warm_%0s%0d", i < 4 ? "" : "again_", targets[i]), passed, detail);
      $display("value warm_words_%0s%0d %0d", i < 4 ? "" : "again_", targets[i], warm_words);
    end

    $display("done");
    $finish(0);
  end

endmodule

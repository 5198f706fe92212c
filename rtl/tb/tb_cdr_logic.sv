// cdr_logic against the sampler stand-in: short-trace wake from register writes, calibration,
// loop latency, a lane reset while tracking, a mode write while tracking and PRBS7 data
`timescale 1ps / 1fs
module tb_cdr_logic;
  import cdr_pkg::*;

  logic        ck1g6 = 1'b0;
  logic        cfg_rst_n;
  logic        rst_n;
  logic [3:0]  q_de, q_do, q_ee, q_eo;
  logic [3:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic        reg_write = 1'b0;

  logic        word_clk, cal, cal_flag, checker_lock;
  logic [15:0] reg_rdata, data, checker_errors;
  logic [17:0] pi_d, pi_e, table_d, table_e;
  logic [5:0]  trim_de, trim_do, trim_ee, trim_eo, trim_ctle, code_d, code_e;
  logic [2:0]  boost, state;
  logic [15:0] freq;

  cdr_logic dut (.*);
  sampler_standin standin (.*);
  pi_decoder reference_d (.code(code_d), .ctl(table_d));
  pi_decoder reference_e (.code(code_e), .ctl(table_e));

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
  endtask

  task automatic read_register(input logic [3:0] address, output logic [15:0] value);
    @(negedge word_clk);
    reg_addr = address;
    @(negedge word_clk);
    value = reg_rdata;
  endtask

  // Words until the condition holds, at most LIMIT; -1 when it never did.
  task automatic wait_state(input logic [2:0] wanted, input int limit, output int count);
    count = -1;
    for (int n = 0; n < limit; n++) begin
      @(posedge word_clk);
      #1;
      if (state == wanted) begin
        count = n + 1;
        break;
      end
    end
  endtask

  // monitors
  bit   boost_wrong, pi_wrong, watch_boost;
  int   stable_words;
  logic [5:0] last_code;

  always @(posedge word_clk) begin
    #2;
    if (watch_boost && boost !== 3'd2) boost_wrong = 1'b1;
    if (code_d === last_code) stable_words++;
    else stable_words = 0;
    last_code = code_d;
    if (stable_words >= 2 && (pi_d !== table_d || pi_e !== table_e)) pi_wrong = 1'b1;
  end

  logic [15:0] value;
  int   count;
  bit   ok;
  real  capture_time, code_time, first_pi_time, release_time;
  logic [5:0] held_code, target_code;
  logic [17:0] held_pi;
  logic [31:0] stream;
  int   order_errors, lock_words;

  initial begin
    boost_wrong = 1'b0;
    pi_wrong = 1'b0;
    watch_boost = 1'b0;
    stable_words = 0;

    // Both resets fall after time 0, so that Verilator, whose variables start at 0, sees the
    // edge that the asynchronous resets wait for.
    cfg_rst_n = 1'b1;
    rst_n = 1'b1;
    #1;
    cfg_rst_n = 1'b0;
    rst_n = 1'b0;
    #5000;
    cfg_rst_n = 1'b1;
    repeat (4) @(posedge word_clk);

    // short trace set up by register writes while the lane is held in reset
    write_register(ADDR_MODE, 16'h0000);
    write_register(ADDR_BOOST, 16'h0052);
    write_register(ADDR_ACQ_TIME, 16'd64);
    @(posedge word_clk);
    #1;
    read_register(ADDR_MODE, value);
    ok = value == 16'h0000;
    read_register(ADDR_BOOST, value);
    report("registers_written_in_reset", ok && value == 16'h2052 && state == STATE_RESET,
           $sformatf("boost field %h state %0d", value, state));
    report("short_boost_in_reset", boost == 3'd2, $sformatf("boost %0d", boost));

    // wake: calibration with one sampler beyond the trim range
    standin.offset_mv[SAMPLER_DE] = 1.5 * (32 - 20) - 0.4;
    standin.offset_mv[SAMPLER_DO] = 1.5 * (32 - 40) - 0.4;
    standin.offset_mv[SAMPLER_EE] = 1.5 * (32 - 33) - 0.4;
    standin.offset_mv[SAMPLER_EO] = -70.0;
    standin.pattern = standin.QUIET;
    @(negedge word_clk);
    rst_n = 1'b1;
    release_time = $realtime;
    watch_boost = 1'b1;
    wait_state(STATE_CALIBRATE, 8, count);
    report("calibration_starts", count > 0 && cal, $sformatf("state %0d", state));
    wait_state(STATE_ACQUIRE, 2000, count);
    $display("value calibration_ns %0.3f", ($realtime - release_time) / 1000.0);
    report("calibration_under_2us", count > 0 && $realtime - release_time < 2.0e6 && !cal,
           $sformatf("%0d words", count));
    // Two samplers decide 1 at zero input, so the majority flips where ee starts to, and the
    // CTLE ends on the code below (30, 6 mV down, four sampler codes).
    report("trims", trim_ctle == 30 && trim_de == 16 && trim_do == 36 && trim_ee == 29
           && trim_eo == 63, $sformatf("%0d, %0d %0d %0d %0d", trim_ctle, trim_de, trim_do, trim_ee,
                                       trim_eo));
    report("cal_flag_beyond_range", cal_flag === 1'b1, "no flag");

    // latency: early votes from the older capture of one word on
    repeat (8) @(posedge word_clk);
    held_code = code_d;
    @(posedge word_clk);
    #1;
    standin.pattern = standin.EARLY;
    capture_time = $realtime - 1.0 + 312.5;
    @(code_d);
    code_time = $realtime;
    @(pi_d);
    first_pi_time = $realtime;
    $display("value latency_ps %0.1f", code_time - capture_time);
    $display("value latency_pi_ps %0.1f", first_pi_time - capture_time);
    report("latency", code_d == held_code + 1'b1 && code_time - capture_time <= 5000.0,
           $sformatf("code %0d after %0.1f ps", code_d, code_time - capture_time));

    // early votes move the code up one a word
    ok = 1'b1;
    repeat (10) begin
      held_code = code_d;
      @(posedge word_clk);
      #1;
      if (code_d != held_code + 1'b1) ok = 1'b0;
    end
    report("early_raises_code", ok, $sformatf("code %0d", code_d));

    standin.pattern = standin.LATE;
    repeat (4) @(posedge word_clk);
    #1;
    ok = 1'b1;
    repeat (6) begin
      held_code = code_d;
      @(posedge word_clk);
      #1;
      if (code_d != held_code - 1'b1) ok = 1'b0;
    end
    report("late_lowers_code", ok, $sformatf("code %0d", code_d));

    // Lane reset while tracking at code 32: nothing moves until acquisition, and then the code
    // only finishes its slew to the held accumulator.
    standin.pattern = standin.EARLY;
    while (code_d != 6'd24) @(posedge word_clk);
    standin.pattern = standin.QUIET;
    count = 0;
    while (!(state == STATE_TRACK && code_d == 6'd32) && count < 4000) begin
      @(posedge word_clk);
      #1;
      count++;
    end
    held_code = code_d;
    rst_n = 1'b0;
    ok = state == STATE_TRACK && code_d == 6'd32;
    target_code = dut.filter.accumulator[17:12];
    ok = ok && (target_code == held_code || target_code == held_code + 1'b1);

    // the lines finish the step onto code 32 within a word, then hold with the code
    repeat (2) @(posedge word_clk);
    ok = ok && pi_d == table_d && pi_e == table_e;
    held_pi = pi_d;
    repeat (20) begin
      @(posedge word_clk);
      #3;
      if (code_d != held_code || pi_d != held_pi) ok = 1'b0;
    end
    ok = ok && freq == 16'd0 && state == STATE_RESET;
    rst_n = 1'b1;
    while (state != STATE_ACQUIRE) begin
      @(posedge word_clk);
      #3;
      if (code_d != held_code || pi_d != held_pi) ok = 1'b0;
    end
    repeat (100) @(posedge word_clk);
    report("lane_reset_keeps_code", ok && code_d == target_code
           && dut.filter.accumulator[17:12] == target_code,
           $sformatf("code %0d held %0d target %0d", code_d, held_code, target_code));

    // a mode write while tracking returns to acquisition at the long trace's boost
    wait_state(STATE_TRACK, 200, count);
    watch_boost = 1'b0;
    standin.pattern = standin.PRBS7;
    write_register(ADDR_MODE, 16'h0001);
    ok = state == STATE_ACQUIRE;
    @(posedge word_clk);
    #1;
    report("mode_write_while_tracking", ok && boost == 3'd5, $sformatf("state %0d boost %0d",
           state, boost));
    wait_state(STATE_TRACK, 200, count);
    // the write landed two words before the count started
    report("tracking_again", count == LOOP_HOLD_WORDS + 64 - 1,
           $sformatf("%0d words", count));

    // PRBS7 data come out in order and the checker locks
    order_errors = 0;
    stream = '0;
    lock_words = -1;
    for (int n = 0; n < 200; n++) begin
      @(posedge word_clk);
      #3;
      for (int i = 0; i < 16; i++) begin
        stream = {stream[30:0], data[i]};
        if (n > 4 && stream[0] != (stream[6] ^ stream[7])) order_errors++;
      end
      if (checker_lock && lock_words < 0) lock_words = n;
    end
    $display("value prbs7_lock_words %0d", lock_words);
    report("data_order", order_errors == 0, $sformatf("%0d bits off the recurrence",
           order_errors));
    report("checker_locks", checker_lock && checker_errors == 16'd0 && lock_words > 0,
           $sformatf("lock %0b errors %0d", checker_lock, checker_errors));

    read_register(ADDR_STATUS, value);
    report("status_tracking_locked", value[2:0] == STATE_TRACK && value[STATUS_LOCK_POS]
           && value[STATUS_CAL_FLAG_POS + SAMPLER_EO] && value[7:4] == 4'b1000,
           $sformatf("status %h", value));

    standin.pattern = standin.INVERTED_PRBS7;
    repeat (300) @(posedge word_clk);
    report("inverted_no_lock", !checker_lock && checker_errors > 0,
           $sformatf("lock %0b", checker_lock));

    report("short_boost_from_first_word", !boost_wrong, "boost left 2 before the mode write");
    report("pi_follows_code", !pi_wrong, "interpolator lines differ from the decoder");
    $display("done");
    $finish(0);
  end

endmodule

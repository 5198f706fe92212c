// Wake-up sequence against the sampler stand-in: calibration, acquisition, tracking, time-outs
`timescale 1ps / 1fs
module tb_sequencer;
  import cdr_pkg::*;

  logic        ck1g6 = 1'b0;
  logic        cfg_rst_n = 1'b0;
  logic        rst_n = 1'b0;
  logic        word_clk, ck_reset_n, cfg_reset_n, lane_reset_n;
  logic [3:0]  q_de, q_do, q_ee, q_eo;
  logic [7:0]  data_even, data_odd, edge_even, edge_odd;

  logic        mode_write = 1'b0;
  logic [15:0] acq_time = 16'd100;
  logic signed [FREQ_BITS-1:0] freq = '0;
  logic        checker_lock = 1'b0;

  state_t      state;
  logic        cal, loop_enable, checker_enable, load, preset, walk;
  logic [2:0]  phase_gain, freq_gain;
  logic [5:0]  trim_de, trim_do, trim_ee, trim_eo;
  logic [3:0]  cal_flags;
  logic [2:0]  timeouts, relocks;

  word_clock divider (.ck1g6, .cfg_rst_n, .word_clk, .word_clk_port(), .ck_reset_n);
  reset_sync config_reset (.clk(word_clk), .async_rst_n(ck_reset_n), .sync_rst_n(cfg_reset_n));
  reset_sync lane_reset (.clk(word_clk), .async_rst_n(rst_n && cfg_reset_n),
                         .sync_rst_n(lane_reset_n));
  word_assembly words (.*);
  sampler_standin standin (.*);
  sequencer dut (
    .clk(word_clk), .rst_n(lane_reset_n), .data_even, .data_odd, .edge_even, .edge_odd,
    .mode_write, .ssc_change(1'b0), .ssc(1'b0), .warm(1'b0), .relock(1'b0), .acq_time,
    .phase_gain_acq(3'd6), .phase_gain_trk(3'd3), .freq_gain_acq(2'd3), .freq_gain_trk(2'd1),
    .ssc_phase_gain_acq(3'd6), .ssc_phase_gain_trk(3'd3), .ssc_freq_gain_acq(3'd5),
    .ssc_freq_gain_trk(3'd2), .warm_trim_de(6'd32), .warm_trim_do(6'd32), .warm_trim_ee(6'd32),
    .warm_trim_eo(6'd32), .freq, .arrived(1'b0), .checker_lock, .state, .cal, .loop_enable,
    .checker_enable, .load, .preset, .walk, .phase_gain, .freq_gain, .trim_de, .trim_do,
    .trim_ee, .trim_eo, .cal_flags, .timeouts, .relocks
  );

  always #312.5 ck1g6 = ~ck1g6;

  task automatic report(input string name, input bit passed, input string detail);
    if (passed) $display("pass %s", name);
    else $display("fail %s %s", name, detail);
  endtask

  // Words until STATE, at most LIMIT; -1 when it never came.
  task automatic words_until(input state_t wanted, input int limit, output int count);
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

  // Offset that puts the threshold 0.4 mV below zero at code c, so c is the nearest code and
  // the flip lies between c and c+1.
  function automatic real offset_for(int c);
    return 1.5 * (32 - c) - 0.4;
  endfunction

  // Offset that puts the threshold 0.4 mV above zero at code c, so c is the nearest code and
  // the flip lies between c-1 and c.
  function automatic real offset_above(int c);
    return 1.5 * (32 - c) + 0.4;
  endfunction

  task automatic wake(input real de, input real do_, input real ee, input real eo);
    standin.offset_mv[SAMPLER_DE] = de;
    standin.offset_mv[SAMPLER_DO] = do_;
    standin.offset_mv[SAMPLER_EE] = ee;
    standin.offset_mv[SAMPLER_EO] = eo;
    rst_n = 1'b0;
    repeat (4) @(posedge word_clk);
    #100;
    rst_n = 1'b1;
  endtask

  int count, acquire_words, track_words;
  bit ok;
  bit cal_outside;

  // cal must be high exactly while calibrating
  always @(posedge word_clk) begin
    #2;
    if (lane_reset_n && cal !== (state == STATE_CALIBRATE)) cal_outside = 1'b1;
  end

  initial begin
    cal_outside = 1'b0;
    #1000;
    cfg_rst_n = 1'b1;
    repeat (8) @(posedge ck1g6);

    // offsets inside the trim range, one sampler deciding 1 at zero input
    wake(offset_for(25), offset_for(45), offset_for(32), offset_for(3));
    words_until(STATE_CALIBRATE, 8, count);
    report("calibrate_after_release", count > 0 && cal, $sformatf("state %0d", state));
    words_until(STATE_ACQUIRE, 4000, count);
    $display("value calibration_words %0d", count);
    report("calibration_under_2us", count > 0 && count < 1600, $sformatf("%0d words", count));
    report("trims_inside", trim_de == 25 && trim_do == 45 && trim_ee == 32 && trim_eo == 3,
           $sformatf("%0d %0d %0d %0d", trim_de, trim_do, trim_ee, trim_eo));
    report("no_flag_inside", cal_flags == 4'b0000 && timeouts == 3'b000,
           $sformatf("flags %b timeouts %b", cal_flags, timeouts));
    ok = !loop_enable;
    repeat (LOOP_HOLD_WORDS) @(posedge word_clk);
    #1;
    report("acquisition_gains", ok && phase_gain == 3'd6 && freq_gain == 2'd3 && loop_enable
           && !checker_enable && !cal, $sformatf("%0d %0d", phase_gain, freq_gain));

    // acquisition lasts acq_time words, then tracking at its own gains
    words_until(STATE_TRACK, 1000, acquire_words);
    acquire_words += LOOP_HOLD_WORDS;
    $display("value acquisition_words %0d", acquire_words);
    report("acquisition_time", acquire_words == LOOP_HOLD_WORDS + 100,
           $sformatf("%0d words", acquire_words));
    report("tracking_gains", phase_gain == 3'd3 && freq_gain == 2'd1 && loop_enable
           && checker_enable, $sformatf("%0d %0d", phase_gain, freq_gain));

    // a locked checker raises no tracking time-out
    checker_lock = 1'b1;
    repeat (TRACK_TIMEOUT_WORDS + 100) @(posedge word_clk);
    report("no_track_timeout_locked", timeouts == 3'b000 && state == STATE_TRACK,
           $sformatf("timeouts %b", timeouts));

    // a mode write while tracking returns to acquisition for acq_time
    @(negedge word_clk);
    mode_write = 1'b1;
    @(negedge word_clk);
    mode_write = 1'b0;
    report("mode_write_acquires", state == STATE_ACQUIRE, $sformatf("state %0d", state));
    words_until(STATE_TRACK, 1000, count);
    report("mode_write_reacquire_time", count == LOOP_HOLD_WORDS + 100,
           $sformatf("%0d words", count));

    // no new calibration on the way
    report("trims_kept", trim_de == 25 && trim_do == 45 && trim_ee == 32 && trim_eo == 3,
           $sformatf("%0d %0d %0d %0d", trim_de, trim_do, trim_ee, trim_eo));

    // offsets beyond the range on two samplers, the search near the ends on the others
    checker_lock = 1'b0;
    wake(60.0, -70.0, offset_for(10), offset_for(62));
    words_until(STATE_ACQUIRE, 4000, count);
    report("trims_beyond", trim_de == 0 && trim_do == 63 && trim_ee == 10 && trim_eo == 62,
           $sformatf("%0d %0d %0d %0d", trim_de, trim_do, trim_ee, trim_eo));
    report("flags_beyond", cal_flags == 4'b0011, $sformatf("flags %b", cal_flags));

    // acquisition ending with the frequency register at its limit
    freq = FREQ_BITS'(FREQ_LIMIT);
    words_until(STATE_TRACK, 1000, count);
    report("acquire_timeout_flag", timeouts == 3'b010, $sformatf("timeouts %b", timeouts));
    freq = '0;

    // tracking without lock for 16 us
    words_until(STATE_RESET, TRACK_TIMEOUT_WORDS - 10, count);
    ok = timeouts[TIMEOUT_TRK] == 1'b0;
    repeat (20) @(posedge word_clk);
    report("track_timeout_flag", ok && timeouts == 3'b110, $sformatf("timeouts %b", timeouts));

    // a mode write during acquisition starts its time again
    wake(offset_for(0), offset_for(20), offset_for(40), offset_for(60));
    words_until(STATE_ACQUIRE, 4000, count);
    report("end_code_inside_no_flag", trim_de == 0 && cal_flags == 4'b0000
           && trim_do == 20 && trim_ee == 40 && trim_eo == 60,
           $sformatf("trim %0d flags %b", trim_de, cal_flags));
    repeat (50) @(posedge word_clk);
    @(negedge word_clk);
    mode_write = 1'b1;
    @(negedge word_clk);
    mode_write = 1'b0;
    words_until(STATE_TRACK, 1000, count);
    report("mode_write_restarts_acquisition", count == LOOP_HOLD_WORDS + 100,
           $sformatf("%0d words", count));

    // the nearest code above the flip is kept, not the code below it
    wake(offset_above(20), offset_above(41), offset_above(26), offset_above(51));
    words_until(STATE_ACQUIRE, 4000, count);
    report("nearest_above_flip", trim_de == 20 && trim_do == 41 && trim_ee == 26 && trim_eo == 51
           && cal_flags == 4'b0000, $sformatf("%0d %0d %0d %0d", trim_de, trim_do, trim_ee, trim_eo));

    // a calibration that never finishes is cut off by its time-out
    wake(0.0, 0.0, 0.0, 0.0);
    force dut.cal_done = 4'b0111;
    words_until(STATE_ACQUIRE, 2000, count);
    release dut.cal_done;
    report("calibration_timeout", count >= CAL_TIMEOUT_WORDS && count <= CAL_TIMEOUT_WORDS + 4
           && timeouts == 3'b001 && !cal, $sformatf("%0d words timeouts %b", count, timeouts));

    report("cal_only_while_calibrating", !cal_outside, "cal differed from the state");
    $display("done");
    $finish(0);
  end

endmodule

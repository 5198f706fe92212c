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
  logic [5:0]  trim_de, trim_do, trim_ee, trim_eo, trim_ctle;
  logic [3:0]  cal_flags;
  logic        ctle_flag;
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
    .warm_trim_eo(6'd32), .warm_trim_ctle(6'd32), .freq, .arrived(1'b0), .checker_lock, .state,
    .cal, .loop_enable,
    .checker_enable, .load, .preset, .walk, .phase_gain, .freq_gain, .trim_de, .trim_do,
    .trim_ee, .trim_eo, .trim_ctle, .cal_flags, .ctle_flag, .timeouts, .relocks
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

  // Sampler code nearest the CTLE's output, from the stand-in's offsets and the CTLE code found,
  // and whether the output lies beyond the sampler's trim range
  function automatic real exact_trim(int sampler);
    real ctle_output;
    ctle_output = standin.ctle_offset_mv + 3.0 * (real'(trim_ctle) - 32.0);
    return 32.0 + (ctle_output - standin.offset_mv[sampler]) / 1.5;
  endfunction

  function automatic int expected_trim(int sampler);
    real exact;
    exact = exact_trim(sampler);
    if (exact < 0.0) return 0;
    if (exact > 63.0) return 63;
    return int'($floor(exact + 0.5));
  endfunction

  function automatic bit beyond(int sampler);
    return exact_trim(sampler) < 0.0 || exact_trim(sampler) > 63.0;
  endfunction

  function automatic bit samplers_match();
    logic [5:0] trims [4];
    trims = '{trim_de, trim_do, trim_ee, trim_eo};
    for (int s = 0; s < 4; s++)
      if (trims[s] != 6'(expected_trim(s)) || cal_flags[s] != beyond(s)) return 1'b0;
    return 1'b1;
  endfunction

  function automatic string trims_text();
    return $sformatf("ctle %0d flag %b, trims %0d %0d %0d %0d flags %b, expected %0d %0d %0d %0d",
                     trim_ctle, ctle_flag, trim_de, trim_do, trim_ee, trim_eo, cal_flags,
                     expected_trim(0), expected_trim(1), expected_trim(2), expected_trim(3));
  endfunction

  real ctle_offset = 0.0;

  task automatic wake(input real de, input real do_, input real ee, input real eo);
    standin.ctle_offset_mv = ctle_offset;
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
  bit cal_outside, samplers_moved;
  logic [5:0] trims_before;

  // cal must be high exactly while calibrating, and the sampler trims hold the middle code
  // while the CTLE is searched
  always @(posedge word_clk) begin
    #2;
    if (lane_reset_n && cal !== (state == STATE_CALIBRATE)) cal_outside = 1'b1;
    if (state == STATE_CALIBRATE && !dut.samplers_started
        && {trim_de, trim_do, trim_ee, trim_eo} != {4{6'd32}})
      samplers_moved = 1'b1;
  end

  initial begin
    cal_outside = 1'b0;
    samplers_moved = 1'b0;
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
    report("trims_inside", samplers_match() && !ctle_flag, trims_text());
    report("no_flag_inside", cal_flags == 4'b0000 && !ctle_flag && timeouts == 3'b000,
           $sformatf("flags %b timeouts %b", cal_flags, timeouts));
    trims_before = trim_ctle;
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
    report("trims_kept", samplers_match() && trim_ctle == trims_before, trims_text());

    // Offsets beyond the range on two samplers. The CTLE settles between the other two, which
    // lie a code apart, so that it cannot bring either of the first two within range.
    checker_lock = 1'b0;
    wake(100.0, -100.0, offset_for(31), offset_for(33));
    words_until(STATE_ACQUIRE, 4000, count);
    report("trims_beyond", samplers_match() && trim_de == 0 && trim_do == 63, trims_text());
    report("flags_beyond", cal_flags == 4'b0011 && !ctle_flag, $sformatf("flags %b", cal_flags));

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

    // A mode write during acquisition starts its time again. Two samplers decide 1 at zero
    // input and the third flips 3.5 mV up, so the majority keeps the CTLE at code 32.
    wake(offset_for(0), offset_for(44), 3.5, offset_for(60));
    words_until(STATE_ACQUIRE, 4000, count);
    report("end_code_inside_no_flag", samplers_match() && trim_de == 0 && cal_flags == 4'b0000,
           trims_text());
    repeat (50) @(posedge word_clk);
    @(negedge word_clk);
    mode_write = 1'b1;
    @(negedge word_clk);
    mode_write = 1'b0;
    words_until(STATE_TRACK, 1000, count);
    report("mode_write_restarts_acquisition", count == LOOP_HOLD_WORDS + 100,
           $sformatf("%0d words", count));

    // the nearest code above the flip is kept, not the code below it
    ctle_offset = 0.0;
    wake(offset_above(20), offset_above(41), offset_above(26), offset_above(51));
    words_until(STATE_ACQUIRE, 4000, count);
    report("nearest_above_flip", samplers_match() && cal_flags == 4'b0000, trims_text());

    // CTLE searches with the samplers alike: the output crosses zero 0.3 code below code 19
    // and, from -50.6 mV, 0.13 code below code 49
    ctle_offset = 39.9;
    wake(0.0, 0.0, 0.0, 0.0);
    words_until(STATE_ACQUIRE, 4000, count);
    report("ctle_search", trim_ctle == 6'd19 && !ctle_flag && samplers_match()
           && cal_flags == 4'b0000, trims_text());
    ctle_offset = -50.6;
    wake(0.0, 0.0, 0.0, 0.0);
    words_until(STATE_ACQUIRE, 4000, count);
    report("ctle_search_negative", trim_ctle == 6'd49 && !ctle_flag && samplers_match(),
           trims_text());

    // A CTLE offset beyond its own range raises its flag and keeps the nearer end code. The
    // samplers then take what is left (+23.6 mV at code 0).
    ctle_offset = 119.6;
    wake(0.0, 0.0, 0.0, 0.0);
    words_until(STATE_ACQUIRE, 4000, count);
    report("ctle_beyond", trim_ctle == 6'd0 && ctle_flag && samplers_match() && trim_de == 6'd48
           && cal_flags == 4'b0000, trims_text());
    ctle_offset = -119.6;
    wake(0.0, 0.0, 0.0, 0.0);
    words_until(STATE_ACQUIRE, 4000, count);
    report("ctle_beyond_negative", trim_ctle == 6'd63 && ctle_flag && samplers_match(),
           trims_text());

    // Beyond the samplers' +-48 mV alone, 60 mV common to all four is taken out by the CTLE.
    ctle_offset = 0.0;
    wake(60.0 - 0.4, 60.0 + 0.2, 60.0 - 1.1, 60.0 + 0.5);
    words_until(STATE_ACQUIRE, 4000, count);
    report("common_offset_beyond_samplers", trim_ctle == 6'd52 && !ctle_flag && samplers_match()
           && cal_flags == 4'b0000, trims_text());

    // A CTLE search that never finishes is cut off by the time-out, and the samplers never
    // start, so their trims stay at the middle code.
    wake(0.0, 0.0, 0.0, 0.0);
    force dut.ctle_done = 1'b0;
    words_until(STATE_ACQUIRE, 2000, count);
    release dut.ctle_done;
    report("ctle_timeout", count >= CAL_TIMEOUT_WORDS && count <= CAL_TIMEOUT_WORDS + 4
           && timeouts == 3'b001 && !cal && {trim_de, trim_do, trim_ee, trim_eo} == {4{6'd32}}
           && dut.calibrate_ctle.phase == 0 && dut.calibrate_de.phase == 0,
           $sformatf("%0d words timeouts %b", count, timeouts));

    // a sampler calibration that never finishes is cut off by its time-out
    wake(0.0, 0.0, 0.0, 0.0);
    force dut.cal_done = 4'b0111;
    words_until(STATE_ACQUIRE, 2000, count);
    release dut.cal_done;
    report("calibration_timeout", count >= CAL_TIMEOUT_WORDS && count <= CAL_TIMEOUT_WORDS + 4
           && timeouts == 3'b001 && !cal, $sformatf("%0d words timeouts %b", count, timeouts));

    report("cal_only_while_calibrating", !cal_outside, "cal differed from the state");
    report("samplers_held_during_ctle_search", !samplers_moved, "a sampler trim left code 32");
    $display("done");
    $finish(0);
  end

endmodule

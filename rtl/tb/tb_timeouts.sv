// Sequencer with its time-outs forced short: what each state does next, relock, the
// spread-spectrum gains and preset, and the warm start's order of states
`timescale 1ps / 1fs
module tb_timeouts;
  import cdr_pkg::*;

  localparam int CAL_WORDS = 100;
  localparam int TRACK_WORDS = 300;

  logic        ck1g6 = 1'b0;
  logic        cfg_rst_n = 1'b0;
  logic        rst_n = 1'b0;
  logic        word_clk, ck_reset_n, cfg_reset_n, lane_reset_n;
  logic [3:0]  q_de, q_do, q_ee, q_eo;
  logic [7:0]  data_even, data_odd, edge_even, edge_odd;

  logic        mode_write = 1'b0;
  logic        ssc_change = 1'b0;
  logic        ssc = 1'b0;
  logic        warm = 1'b0;
  logic        relock = 1'b0;
  logic        arrived = 1'b0;
  logic [15:0] acq_time = 16'd50;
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
  sequencer #(.CAL_TIMEOUT(CAL_WORDS), .TRACK_TIMEOUT(TRACK_WORDS)) dut (
    .clk(word_clk), .rst_n(lane_reset_n), .data_even, .data_odd, .edge_even, .edge_odd,
    .mode_write, .ssc_change, .ssc, .warm, .relock, .acq_time, .phase_gain_acq(3'd5),
    .phase_gain_trk(3'd4), .freq_gain_acq(2'd3), .freq_gain_trk(2'd1),
    .ssc_phase_gain_acq(3'd6), .ssc_phase_gain_trk(3'd3), .ssc_freq_gain_acq(3'd5),
    .ssc_freq_gain_trk(3'd2), .warm_trim_de(6'd11), .warm_trim_do(6'd22), .warm_trim_ee(6'd33),
    .warm_trim_eo(6'd44), .warm_trim_ctle(6'd55), .freq, .arrived, .checker_lock, .state, .cal,
    .loop_enable,
    .checker_enable, .load, .preset, .walk, .phase_gain, .freq_gain, .trim_de, .trim_do,
    .trim_ee, .trim_eo, .trim_ctle, .cal_flags, .ctle_flag, .timeouts, .relocks
  );

  always #312.5 ck1g6 = ~ck1g6;

  task automatic report(input string name, input bit passed, input string detail);
    if (passed) $display("pass %s", name);
    else $display("fail %s %s", name, detail);
  endtask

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

  task automatic wake();
    rst_n = 1'b0;
    repeat (4) @(posedge word_clk);
    #100;
    rst_n = 1'b1;
  endtask

  task automatic ssc_write();
    @(negedge word_clk);
    ssc_change = 1'b1;
    @(negedge word_clk);
    ssc_change = 1'b0;
  endtask

  task automatic lock_then_lose(input int locked_words);
    @(negedge word_clk);
    checker_lock = 1'b1;
    repeat (locked_words) @(negedge word_clk);
    checker_lock = 1'b0;
    @(posedge word_clk);
    #1;
  endtask

  // preset pulses and load pulses, counted over a window
  int presets, loads, cal_words;
  always @(posedge word_clk) begin
    if (preset) presets++;
    if (load) loads++;
    if (cal) cal_words++;
  end

  int count;
  bit ok;
  logic [23:0] held;
  logic [5:0]  held_ctle;

  initial begin
    #1000;
    cfg_rst_n = 1'b1;
    repeat (8) @(posedge ck1g6);

    // Calibration cut off at the third trial bit of the CTLE search: the search stops there,
    // and the samplers never start.
    for (int s = 0; s < 4; s++) standin.offset_mv[s] = 1.5 * (32 - 10 * (s + 1)) - 0.4;
    wake();
    words_until(STATE_ACQUIRE, 4 * CAL_WORDS, count);
    held = {trim_de, trim_do, trim_ee, trim_eo};
    held_ctle = trim_ctle;
    ok = count >= CAL_WORDS && count <= CAL_WORDS + 4 && timeouts == 3'b001 && !cal
         && cal_flags == 4'b0000;
    repeat (400) @(posedge word_clk);
    #1;
    report("cal_timeout_acquires", ok,
           $sformatf("%0d words, timeouts %b cal %b", count, timeouts, cal));
    report("cal_timeout_keeps_codes", held == {trim_de, trim_do, trim_ee, trim_eo}
           && held == {4{6'd32}} && held_ctle == trim_ctle && dut.calibrate_ctle.phase == 0
           && dut.calibrate_ctle.step == 4'd4 && !ctle_flag && dut.calibrate_de.phase == 0
           && dut.calibrate_eo.phase == 0,
           $sformatf("held %h ctle %0d, now %0d %0d %0d %0d ctle %0d, ctle step %0d", held,
                     held_ctle, trim_de, trim_do, trim_ee, trim_eo, trim_ctle,
                     dut.calibrate_ctle.step));

    // Every later wake is cut off in calibration too, so only the other flags are compared.
    // Acquisition ending one step inside the limit (-1047 at j = 3) raises the flag, and the
    // state goes on to tracking. Nine steps inside does not.
    freq = -16'sd1047;
    wake();
    words_until(STATE_TRACK, 1000, count);
    report("acq_timeout_near_limit", count > 0 && timeouts[2:1] == 2'b01,
           $sformatf("timeouts %b state %0d", timeouts, state));
    freq = -16'sd1040;
    wake();
    words_until(STATE_TRACK, 1000, count);
    report("acq_inside_no_flag", count > 0 && timeouts[2:1] == 2'b00,
           $sformatf("timeouts %b state %0d", timeouts, state));

    // the spread-spectrum limit, with its own acquisition step of 32
    ssc = 1'b1;
    freq = 16'sd12260;
    wake();
    words_until(STATE_TRACK, 1000, count);
    ok = count > 0 && timeouts[2:1] == 2'b01;
    freq = 16'sd12250;
    wake();
    words_until(STATE_TRACK, 1000, count);
    report("acq_timeout_ssc", ok && count > 0 && timeouts[2:1] == 2'b00,
           $sformatf("timeouts %b", timeouts));
    ssc = 1'b0;
    freq = '0;

    // the tracking time-out raises its flag and nothing else
    wake();
    words_until(STATE_TRACK, 1000, count);
    repeat (TRACK_WORDS - 2) @(posedge word_clk);
    #1;
    ok = timeouts[2:1] == 2'b00;
    repeat (200) @(posedge word_clk);
    #1;
    report("track_timeout_flag_only", ok && timeouts[2:1] == 2'b10 && state == STATE_TRACK
           && loop_enable && checker_enable, $sformatf("timeouts %b state %0d", timeouts, state));

    // relock off: a lost lock changes nothing
    lock_then_lose(20);
    repeat (20) @(posedge word_clk);
    #1;
    report("relock_off", state == STATE_TRACK && relocks == 3'd0,
           $sformatf("state %0d relocks %0d", state, relocks));

    // relock on: a lost lock returns to acquisition, presets, and counts
    relock = 1'b1;
    presets = 0;
    lock_then_lose(20);
    ok = state == STATE_ACQUIRE && relocks == 3'd1;
    words_until(STATE_TRACK, 1000, count);
    report("relock_on", ok && presets == 1 && count == LOOP_HOLD_WORDS + 50,
           $sformatf("state %0d relocks %0d presets %0d, %0d words", state, relocks, presets, count));

    // a checker that never locks never counts, however long
    repeat (3 * TRACK_WORDS) @(posedge word_clk);
    #1;
    report("relock_needs_lock", state == STATE_TRACK && relocks == 3'd1,
           $sformatf("state %0d relocks %0d", state, relocks));

    // the count saturates at 7
    for (int n = 0; n < 8; n++) begin
      lock_then_lose(20);
      words_until(STATE_TRACK, 1000, count);
    end
    report("relock_count_saturates", relocks == 3'd7, $sformatf("relocks %0d", relocks));
    relock = 1'b0;

    // ssc set: its own gains, a preset on entering acquisition, and a change of ssc while
    // tracking or acquiring restarts acquisition
    ssc = 1'b1;
    presets = 0;
    wake();
    words_until(STATE_ACQUIRE, 1000, count);
    repeat (2) @(posedge word_clk);
    #1;
    ok = presets == 1 && phase_gain == 3'd6 && freq_gain == 3'd5;
    words_until(STATE_TRACK, 1000, count);
    report("ssc_gains", ok && phase_gain == 3'd3 && freq_gain == 3'd2,
           $sformatf("presets %0d gains %0d %0d", presets, phase_gain, freq_gain));
    ssc_write();
    ok = state == STATE_ACQUIRE;
    repeat (20) @(posedge word_clk);
    ssc_write();
    words_until(STATE_TRACK, 1000, count);
    report("ssc_change_acquires", ok && presets == 3 && count == LOOP_HOLD_WORDS + 50,
           $sformatf("presets %0d, %0d words", presets, count));
    ssc = 1'b0;

    // with ssc clear the gains are the fixed set's
    wake();
    words_until(STATE_ACQUIRE, 1000, count);
    repeat (2) @(posedge word_clk);
    #1;
    ok = phase_gain == 3'd5 && freq_gain == 3'd3;
    words_until(STATE_TRACK, 1000, count);
    report("fixed_gains", ok && phase_gain == 3'd4 && freq_gain == 3'd1,
           $sformatf("gains %0d %0d", phase_gain, freq_gain));

    // warm start: one load, no calibration, the walk held until the code arrives, then track
    warm = 1'b1;
    arrived = 1'b0;
    loads = 0;
    cal_words = 0;
    wake();
    words_until(STATE_WARM, 10, count);
    ok = count > 0 && count <= 4 && walk && !loop_enable && !checker_enable && loads == 1
         && trim_de == 6'd11 && trim_do == 6'd22 && trim_ee == 6'd33 && trim_eo == 6'd44
         && trim_ctle == 6'd55;
    repeat (5) @(posedge word_clk);
    #1;
    ok = ok && state == STATE_WARM;
    @(negedge word_clk);
    arrived = 1'b1;
    @(posedge word_clk);
    #1;
    report("warm_order", ok && state == STATE_TRACK && loop_enable && checker_enable && !walk
           && loads == 1 && cal_words == 0 && phase_gain == 3'd4 && freq_gain == 3'd1,
           $sformatf("ok %b state %0d loads %0d cal words %0d", ok, state, loads, cal_words));
    warm = 1'b0;
    arrived = 1'b0;

    $display("done");
    $finish(0);
  end

endmodule

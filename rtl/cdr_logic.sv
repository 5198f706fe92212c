// Clock-recovery logic of the receiver lane
`timescale 1ps / 1fs
module cdr_logic
  import cdr_pkg::*;
(
  input  logic        ck1g6,
  input  logic        cfg_rst_n,
  input  logic        rst_n,
  input  logic [3:0]  q_de,
  input  logic [3:0]  q_do,
  input  logic [3:0]  q_ee,
  input  logic [3:0]  q_eo,
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_write,
  output logic        word_clk,
  output logic [15:0] reg_rdata,
  output logic [17:0] pi_d,
  output logic [17:0] pi_e,
  output logic [5:0]  trim_de,
  output logic [5:0]  trim_do,
  output logic [5:0]  trim_ee,
  output logic [5:0]  trim_eo,
  output logic [5:0]  trim_ctle,
  output logic [2:0]  boost,
  output logic        cal,
  output logic [15:0] data,
  output logic [5:0]  code_d,
  output logic [5:0]  code_e,
  output logic [15:0] freq,
  output logic [2:0]  state,
  output logic        cal_flag,
  output logic        checker_lock,
  output logic [15:0] checker_errors
);

  logic                        word_clock, ck_reset_n, cfg_reset_n, lane_reset_n;
  logic [7:0]                  data_even, data_odd, edge_even, edge_odd;
  logic signed [1:0]           error;
  logic [5:0]                  code_d_next, code_e_next;
  logic signed [FREQ_BITS-1:0] freq_register;
  state_t                      lane_state;
  logic                        loop_enable, checker_enable;
  logic [2:0]                  phase_gain, freq_gain;
  logic [3:0]                  cal_flags;
  logic                        ctle_flag;
  logic [2:0]                  timeouts, relocks;
  logic                        mode_write, prbs_sel;
  logic [2:0]                  phase_gain_acq, phase_gain_trk;
  logic [1:0]                  freq_gain_acq, freq_gain_trk;
  logic [15:0]                 acq_time;
  logic                        ssc_change, ssc, warm, relock;
  logic [5:0]                  warm_phase;
  logic [2:0]                  ssc_phase_gain_acq, ssc_phase_gain_trk;
  logic [2:0]                  ssc_freq_gain_acq, ssc_freq_gain_trk;
  logic signed [FREQ_BITS-1:0] warm_freq;
  logic [5:0]                  warm_trim_de, warm_trim_do, warm_trim_ee, warm_trim_eo;
  logic [5:0]                  warm_trim_ctle;
  logic                        load, preset, walk, arrived;

  // Clocks and resets. The word clock starts when the configuration reset is released, and the
  // word-clock logic leaves reset two words later, so every flop there sees a clock edge while
  // its reset is still asserted.
  word_clock divider (.ck1g6, .cfg_rst_n, .word_clk(word_clock), .word_clk_port(word_clk), .ck_reset_n);

  reset_sync config_reset (.clk(word_clock), .async_rst_n(ck_reset_n), .sync_rst_n(cfg_reset_n));

  reset_sync lane_reset (
    .clk(word_clock), .async_rst_n(rst_n && cfg_reset_n), .sync_rst_n(lane_reset_n)
  );

  // recovered words and phase error
  word_assembly words (
    .ck1g6, .word_clk(word_clock), .ck_reset_n, .cfg_reset_n, .q_de, .q_do, .q_ee, .q_eo,
    .data_even, .data_odd, .edge_even, .edge_odd
  );

  phase_detector detector (
    .clk(word_clock), .rst_n(lane_reset_n), .data_even, .data_odd, .edge_even, .edge_odd,
    .data, .error
  );

  // Loop latency. The word register loads half a ck1g6 period after the capture of the word's
  // newer half, code_d and the signs change at the next word edge, and the steering lines
  // half a word later. That is 2.19 ns from the newer capture and 2.81 ns (2.25 words) from the
  // older one. The detector after d[15] votes a word later.
  loop_filter filter (
    .clk(word_clock), .cfg_reset_n, .rst_n(lane_reset_n), .enable(loop_enable), .ssc, .walk,
    .load, .load_phase(warm_phase), .load_freq(warm_freq), .preset, .error, .phase_gain,
    .freq_gain, .freq(freq_register), .code(code_d), .code_next(code_d_next), .arrived
  );

  assign code_e = code_d + 6'd16;
  assign code_e_next = code_d_next + 6'd16;
  assign freq = freq_register;

  pi_control interpolators (
    .clk(word_clock), .cfg_reset_n, .code_d, .code_d_next, .code_e, .code_e_next, .pi_d, .pi_e
  );

  // wake-up
  sequencer wake (
    .clk(word_clock), .rst_n(lane_reset_n), .data_even, .data_odd, .edge_even, .edge_odd,
    .mode_write, .ssc_change, .ssc, .warm, .relock, .acq_time, .phase_gain_acq,
    .phase_gain_trk, .freq_gain_acq, .freq_gain_trk, .ssc_phase_gain_acq, .ssc_phase_gain_trk,
    .ssc_freq_gain_acq, .ssc_freq_gain_trk, .warm_trim_de, .warm_trim_do, .warm_trim_ee,
    .warm_trim_eo, .warm_trim_ctle, .freq(freq_register), .arrived, .checker_lock,
    .state(lane_state), .cal, .loop_enable, .checker_enable, .load, .preset, .walk, .phase_gain,
    .freq_gain, .trim_de, .trim_do, .trim_ee, .trim_eo, .trim_ctle, .cal_flags, .ctle_flag,
    .timeouts, .relocks
  );

  assign state = lane_state;
  assign cal_flag = |cal_flags || ctle_flag;

  prbs_checker pattern_checker (
    .clk(word_clock), .rst_n(lane_reset_n), .enable(checker_enable), .prbs_sel, .data,
    .lock(checker_lock), .errors(checker_errors)
  );

  // registers
  registers control (
    .clk(word_clock), .cfg_reset_n, .addr(reg_addr), .wdata(reg_wdata), .write(reg_write),
    .state(lane_state), .cal_flags, .ctle_flag, .timeouts, .relocks, .checker_lock,
    .checker_errors, .trim_de, .trim_do, .trim_ee, .trim_eo, .trim_ctle, .freq(freq_register),
    .code_d, .code_e,
    .rdata(reg_rdata), .mode_write, .boost, .phase_gain_acq, .phase_gain_trk,
    .freq_gain_acq, .freq_gain_trk, .acq_time, .prbs_sel, .ssc_change, .ssc, .warm, .relock,
    .warm_phase, .ssc_phase_gain_acq, .ssc_phase_gain_trk, .ssc_freq_gain_acq,
    .ssc_freq_gain_trk, .warm_freq, .warm_trim_de, .warm_trim_do, .warm_trim_ee, .warm_trim_eo,
    .warm_trim_ctle
  );

endmodule

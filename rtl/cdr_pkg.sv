// Register map, field positions and constants of the clock-recovery logic
`timescale 1ps / 1fs
package cdr_pkg;

  // loop arithmetic
  localparam int CODE_BITS = 6;
  localparam int FRACTION_BITS = 12;
  localparam int ACCUMULATOR_BITS = CODE_BITS + FRACTION_BITS;
  localparam int FREQ_BITS = 16;

  // 500 ppm at 12.8 GBd and 32 codes a UI is 0.256 codes a word
  localparam int FREQ_LIMIT = 1049;

  // spread-spectrum mode: 3 codes a word, and -2,500 ppm at the far end as the preset
  localparam int FREQ_LIMIT_SSC = 12288;
  localparam int FREQ_PRESET_SSC = 5243;
  localparam int FREQ_GAIN_MAX_SSC = 5;

  // code slew, in codes a word
  localparam int SLEW_CODES = 1;
  localparam int SLEW_CODES_FAST = 4;

  localparam int PHASE_GAIN_MIN = 3;
  localparam int PHASE_GAIN_MAX = 6;

  // sequencer states
  typedef enum logic [2:0] {
    STATE_RESET     = 3'd0,
    STATE_CALIBRATE = 3'd1,
    STATE_ACQUIRE   = 3'd2,
    STATE_TRACK     = 3'd3,
    STATE_WARM      = 3'd4
  } state_t;

  // calibration timing, in words
  localparam int CAL_SETTLE_WORDS = 64;
  localparam int TRIM_SETTLE_WORDS = 8;
  localparam int VOTE_WORDS = 8;
  localparam int VOTE_MAJORITY = 32;
  localparam int TRIM_MID = 32;
  localparam int COMPARE_WORDS = 128;

  // words at the start of acquisition before the loop runs
  localparam int LOOP_HOLD_WORDS = 8;

  // time-outs, in words of 1.25 ns
  localparam int CAL_TIMEOUT_WORDS = 1600;
  localparam int TRACK_TIMEOUT_WORDS = 12800;

  // sampler order in trim and flag vectors
  localparam int SAMPLER_DE = 0;
  localparam int SAMPLER_DO = 1;
  localparam int SAMPLER_EE = 2;
  localparam int SAMPLER_EO = 3;

  // PRBS checker
  localparam int LOCK_WORDS = 16;
  localparam int UNLOCK_WORDS = 4;
  localparam int PRBS7_ZERO_RUN = 6;
  localparam int PRBS7_ONE_RUN = 7;
  localparam int PRBS31_ZERO_RUN = 30;
  localparam int PRBS31_ONE_RUN = 31;

  // register addresses
  localparam logic [3:0] ADDR_MODE = 4'h0;
  localparam logic [3:0] ADDR_BOOST = 4'h1;
  localparam logic [3:0] ADDR_GAIN = 4'h2;
  localparam logic [3:0] ADDR_ACQ_TIME = 4'h3;
  localparam logic [3:0] ADDR_PRBS = 4'h4;
  localparam logic [3:0] ADDR_CONTROL = 4'h5;
  localparam logic [3:0] ADDR_SSC_GAIN = 4'h6;
  localparam logic [3:0] ADDR_WARM_FREQ = 4'h7;
  localparam logic [3:0] ADDR_STATUS = 4'h8;
  localparam logic [3:0] ADDR_TRIM_DATA = 4'h9;
  localparam logic [3:0] ADDR_TRIM_EDGE = 4'hA;
  localparam logic [3:0] ADDR_ERRORS = 4'hB;
  localparam logic [3:0] ADDR_FREQ = 4'hC;
  localparam logic [3:0] ADDR_CODE = 4'hD;
  localparam logic [3:0] ADDR_WARM_TRIM_DATA = 4'hE;
  localparam logic [3:0] ADDR_WARM_TRIM_EDGE = 4'hF;

  // field positions (lowest bit)
  localparam int BOOST_SHORT_POS = 0;
  localparam int BOOST_LONG_POS = 4;
  localparam int PHASE_GAIN_ACQ_POS = 0;
  localparam int PHASE_GAIN_TRK_POS = 4;
  localparam int FREQ_GAIN_ACQ_POS = 8;
  localparam int FREQ_GAIN_TRK_POS = 12;
  localparam int CONTROL_SSC_POS = 0;
  localparam int CONTROL_WARM_POS = 1;
  localparam int CONTROL_RELOCK_POS = 2;
  localparam int CONTROL_WARM_PHASE_POS = 8;
  localparam int SSC_PHASE_GAIN_ACQ_POS = 0;
  localparam int SSC_PHASE_GAIN_TRK_POS = 4;
  localparam int SSC_FREQ_GAIN_ACQ_POS = 8;
  localparam int SSC_FREQ_GAIN_TRK_POS = 12;
  localparam int STATUS_STATE_POS = 0;
  localparam int STATUS_CTLE_FLAG_POS = 3;
  localparam int STATUS_CAL_FLAG_POS = 4;
  localparam int STATUS_TIMEOUT_POS = 8;
  localparam int STATUS_LOCK_POS = 12;
  localparam int STATUS_RELOCK_POS = 13;
  localparam int HIGH_HALF_POS = 8;

  // time-out flag order
  localparam int TIMEOUT_CAL = 0;
  localparam int TIMEOUT_ACQ = 1;
  localparam int TIMEOUT_TRK = 2;

  // reset values
  localparam logic MODE_RESET = 1'b1;
  localparam logic [2:0] BOOST_SHORT_RESET = 3'd0;
  localparam logic [2:0] BOOST_LONG_RESET = 3'd6;
  localparam logic [2:0] PHASE_GAIN_ACQ_RESET = 3'd6;
  localparam logic [2:0] PHASE_GAIN_TRK_RESET = 3'd3;
  localparam logic [1:0] FREQ_GAIN_ACQ_RESET = 2'd3;
  localparam logic [1:0] FREQ_GAIN_TRK_RESET = 2'd1;
  localparam logic [15:0] ACQ_TIME_RESET = 16'd3200;
  localparam logic PRBS_SEL_RESET = 1'b0;
  localparam logic [2:0] SSC_PHASE_GAIN_ACQ_RESET = 3'd6;
  localparam logic [2:0] SSC_PHASE_GAIN_TRK_RESET = 3'd3;
  localparam logic [2:0] SSC_FREQ_GAIN_ACQ_RESET = 3'd5;
  localparam logic [2:0] SSC_FREQ_GAIN_TRK_RESET = 3'd2;
  localparam logic [5:0] WARM_TRIM_RESET = 6'd32;

endpackage

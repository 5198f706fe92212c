// Register block on the configuration reset, so that it can be written while the lane is
// held in reset. Read data follow the address one word later. Every address is taken, so the
// CTLE trim in use reads back in the high half of boost (read only there), and the code that a
// warm start loads into it sits in the high half of prbs.
`timescale 1ps / 1fs
module registers
  import cdr_pkg::*;
(
  input  logic                        clk,
  input  logic                        cfg_reset_n,
  input  logic [3:0]                  addr,
  input  logic [15:0]                 wdata,
  input  logic                        write,
  input  state_t                      state,
  input  logic [3:0]                  cal_flags,
  input  logic                        ctle_flag,
  input  logic [2:0]                  timeouts,
  input  logic [2:0]                  relocks,
  input  logic                        checker_lock,
  input  logic [15:0]                 checker_errors,
  input  logic [5:0]                  trim_de,
  input  logic [5:0]                  trim_do,
  input  logic [5:0]                  trim_ee,
  input  logic [5:0]                  trim_eo,
  input  logic [5:0]                  trim_ctle,
  input  logic signed [FREQ_BITS-1:0] freq,
  input  logic [5:0]                  code_d,
  input  logic [5:0]                  code_e,
  output logic [15:0]                 rdata,
  output logic                        mode_write,
  output logic [2:0]                  boost,
  output logic [2:0]                  phase_gain_acq,
  output logic [2:0]                  phase_gain_trk,
  output logic [1:0]                  freq_gain_acq,
  output logic [1:0]                  freq_gain_trk,
  output logic [15:0]                 acq_time,
  output logic                        prbs_sel,
  output logic                        ssc_change,
  output logic                        ssc,
  output logic                        warm,
  output logic                        relock,
  output logic [5:0]                  warm_phase,
  output logic [2:0]                  ssc_phase_gain_acq,
  output logic [2:0]                  ssc_phase_gain_trk,
  output logic [2:0]                  ssc_freq_gain_acq,
  output logic [2:0]                  ssc_freq_gain_trk,
  output logic signed [FREQ_BITS-1:0] warm_freq,
  output logic [5:0]                  warm_trim_de,
  output logic [5:0]                  warm_trim_do,
  output logic [5:0]                  warm_trim_ee,
  output logic [5:0]                  warm_trim_eo,
  output logic [5:0]                  warm_trim_ctle
);

  logic        mode;
  logic [2:0]  boost_short, boost_long;
  logic [15:0] read_word;

  assign mode_write = write && (addr == ADDR_MODE);
  assign ssc_change = write && (addr == ADDR_CONTROL) && (wdata[CONTROL_SSC_POS] != ssc);

  // writable fields
  always_ff @(posedge clk or negedge cfg_reset_n) begin
    if (!cfg_reset_n) begin
      mode <= MODE_RESET;
      boost_short <= BOOST_SHORT_RESET;
      boost_long <= BOOST_LONG_RESET;
      phase_gain_acq <= PHASE_GAIN_ACQ_RESET;
      phase_gain_trk <= PHASE_GAIN_TRK_RESET;
      freq_gain_acq <= FREQ_GAIN_ACQ_RESET;
      freq_gain_trk <= FREQ_GAIN_TRK_RESET;
      acq_time <= ACQ_TIME_RESET;
      prbs_sel <= PRBS_SEL_RESET;
      warm_trim_ctle <= WARM_TRIM_RESET;
      ssc <= 1'b0;
      warm <= 1'b0;
      relock <= 1'b0;
      warm_phase <= '0;
      ssc_phase_gain_acq <= SSC_PHASE_GAIN_ACQ_RESET;
      ssc_phase_gain_trk <= SSC_PHASE_GAIN_TRK_RESET;
      ssc_freq_gain_acq <= SSC_FREQ_GAIN_ACQ_RESET;
      ssc_freq_gain_trk <= SSC_FREQ_GAIN_TRK_RESET;
      warm_freq <= '0;
      warm_trim_de <= WARM_TRIM_RESET;
      warm_trim_do <= WARM_TRIM_RESET;
      warm_trim_ee <= WARM_TRIM_RESET;
      warm_trim_eo <= WARM_TRIM_RESET;
    end else if (write) begin
      case (addr)
        ADDR_MODE: mode <= wdata[0];
        ADDR_BOOST: begin
          boost_short <= wdata[BOOST_SHORT_POS +: 3];
          boost_long <= wdata[BOOST_LONG_POS +: 3];
        end
        ADDR_GAIN: begin
          phase_gain_acq <= wdata[PHASE_GAIN_ACQ_POS +: 3];
          phase_gain_trk <= wdata[PHASE_GAIN_TRK_POS +: 3];
          freq_gain_acq <= wdata[FREQ_GAIN_ACQ_POS +: 2];
          freq_gain_trk <= wdata[FREQ_GAIN_TRK_POS +: 2];
        end
        ADDR_ACQ_TIME: acq_time <= wdata;
        ADDR_PRBS: begin
          prbs_sel <= wdata[0];
          warm_trim_ctle <= wdata[HIGH_HALF_POS +: 6];
        end
        ADDR_CONTROL: begin
          ssc <= wdata[CONTROL_SSC_POS];
          warm <= wdata[CONTROL_WARM_POS];
          relock <= wdata[CONTROL_RELOCK_POS];
          warm_phase <= wdata[CONTROL_WARM_PHASE_POS +: 6];
        end
        ADDR_SSC_GAIN: begin
          ssc_phase_gain_acq <= wdata[SSC_PHASE_GAIN_ACQ_POS +: 3];
          ssc_phase_gain_trk <= wdata[SSC_PHASE_GAIN_TRK_POS +: 3];
          ssc_freq_gain_acq <= wdata[SSC_FREQ_GAIN_ACQ_POS +: 3];
          ssc_freq_gain_trk <= wdata[SSC_FREQ_GAIN_TRK_POS +: 3];
        end
        ADDR_WARM_FREQ: warm_freq <= wdata;
        ADDR_WARM_TRIM_DATA: begin
          warm_trim_de <= wdata[0 +: 6];
          warm_trim_do <= wdata[HIGH_HALF_POS +: 6];
        end
        ADDR_WARM_TRIM_EDGE: begin
          warm_trim_ee <= wdata[0 +: 6];
          warm_trim_eo <= wdata[HIGH_HALF_POS +: 6];
        end
        default: ;
      endcase
    end
  end

  // boost of the selected trace, every word
  always_ff @(posedge clk or negedge cfg_reset_n) begin
    if (!cfg_reset_n) boost <= MODE_RESET ? BOOST_LONG_RESET : BOOST_SHORT_RESET;
    else boost <= mode ? boost_long : boost_short;
  end

  // read-back
  always_comb begin
    read_word = '0;
    case (addr)
      ADDR_MODE: read_word[0] = mode;
      ADDR_BOOST: begin
        read_word[BOOST_SHORT_POS +: 3] = boost_short;
        read_word[BOOST_LONG_POS +: 3] = boost_long;
        read_word[HIGH_HALF_POS +: 6] = trim_ctle;
      end
      ADDR_GAIN: begin
        read_word[PHASE_GAIN_ACQ_POS +: 3] = phase_gain_acq;
        read_word[PHASE_GAIN_TRK_POS +: 3] = phase_gain_trk;
        read_word[FREQ_GAIN_ACQ_POS +: 2] = freq_gain_acq;
        read_word[FREQ_GAIN_TRK_POS +: 2] = freq_gain_trk;
      end
      ADDR_ACQ_TIME: read_word = acq_time;
      ADDR_PRBS: begin
        read_word[0] = prbs_sel;
        read_word[HIGH_HALF_POS +: 6] = warm_trim_ctle;
      end
      ADDR_CONTROL: begin
        read_word[CONTROL_SSC_POS] = ssc;
        read_word[CONTROL_WARM_POS] = warm;
        read_word[CONTROL_RELOCK_POS] = relock;
        read_word[CONTROL_WARM_PHASE_POS +: 6] = warm_phase;
      end
      ADDR_SSC_GAIN: begin
        read_word[SSC_PHASE_GAIN_ACQ_POS +: 3] = ssc_phase_gain_acq;
        read_word[SSC_PHASE_GAIN_TRK_POS +: 3] = ssc_phase_gain_trk;
        read_word[SSC_FREQ_GAIN_ACQ_POS +: 3] = ssc_freq_gain_acq;
        read_word[SSC_FREQ_GAIN_TRK_POS +: 3] = ssc_freq_gain_trk;
      end
      ADDR_WARM_FREQ: read_word = warm_freq;
      ADDR_STATUS: begin
        read_word[STATUS_STATE_POS +: 3] = state;
        read_word[STATUS_CTLE_FLAG_POS] = ctle_flag;
        read_word[STATUS_CAL_FLAG_POS +: 4] = cal_flags;
        read_word[STATUS_TIMEOUT_POS +: 3] = timeouts;
        read_word[STATUS_LOCK_POS] = checker_lock;
        read_word[STATUS_RELOCK_POS +: 3] = relocks;
      end
      ADDR_TRIM_DATA: begin
        read_word[0 +: 6] = trim_de;
        read_word[HIGH_HALF_POS +: 6] = trim_do;
      end
      ADDR_TRIM_EDGE: begin
        read_word[0 +: 6] = trim_ee;
        read_word[HIGH_HALF_POS +: 6] = trim_eo;
      end
      ADDR_ERRORS: read_word = checker_errors;
      ADDR_FREQ: read_word = 16'(freq);
      ADDR_CODE: begin
        read_word[0 +: 6] = code_d;
        read_word[HIGH_HALF_POS +: 6] = code_e;
      end
      ADDR_WARM_TRIM_DATA: begin
        read_word[0 +: 6] = warm_trim_de;
        read_word[HIGH_HALF_POS +: 6] = warm_trim_do;
      end
      ADDR_WARM_TRIM_EDGE: begin
        read_word[0 +: 6] = warm_trim_ee;
        read_word[HIGH_HALF_POS +: 6] = warm_trim_eo;
      end
      default: ;
    endcase
  end

  always_ff @(posedge clk or negedge cfg_reset_n) begin
    if (!cfg_reset_n) rdata <= '0;
    else rdata <= read_word;
  end

endmodule

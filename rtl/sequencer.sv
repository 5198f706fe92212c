// Wake-up sequencer: calibrate, acquire, then track.
// After the lane reset is released it raises cal and calibrates the four samplers together,
// drops cal, runs the loop at the acquisition gains for acq_time, and then tracks at the
// tracking gains. Every state has a time-out with its own flag. A write to mode during
// acquisition or tracking restarts acquisition, and the boost follows mode in the registers.
// The loop starts a few words into acquisition, once the decisions taken with cal high or
// at the old boost have left the pipeline.
`timescale 1ps / 1fs
module sequencer
  import cdr_pkg::*;
(
  input  logic                        clk,
  input  logic                        rst_n,
  input  logic [7:0]                  data_even,
  input  logic [7:0]                  data_odd,
  input  logic [7:0]                  edge_even,
  input  logic [7:0]                  edge_odd,
  input  logic                        mode_write,
  input  logic [15:0]                 acq_time,
  input  logic [2:0]                  phase_gain_acq,
  input  logic [2:0]                  phase_gain_trk,
  input  logic [1:0]                  freq_gain_acq,
  input  logic [1:0]                  freq_gain_trk,
  input  logic signed [FREQ_BITS-1:0] freq,
  input  logic                        checker_lock,
  output state_t                      state,
  output logic                        cal,
  output logic                        loop_enable,
  output logic                        checker_enable,
  output logic [2:0]                  phase_gain,
  output logic [1:0]                  freq_gain,
  output logic [5:0]                  trim_de,
  output logic [5:0]                  trim_do,
  output logic [5:0]                  trim_ee,
  output logic [5:0]                  trim_eo,
  output logic [3:0]                  cal_flags,
  output logic [2:0]                  timeouts
);

  logic        cal_start;
  logic [3:0]  cal_done;
  logic [16:0] words;
  logic        freq_at_limit;
  logic        loop_started;

  // four samplers calibrated together
  sampler_calibration calibrate_de (
    .clk, .rst_n, .start(cal_start), .decisions(data_even),
    .trim(trim_de), .flag(cal_flags[SAMPLER_DE]), .done(cal_done[SAMPLER_DE])
  );
  sampler_calibration calibrate_do (
    .clk, .rst_n, .start(cal_start), .decisions(data_odd),
    .trim(trim_do), .flag(cal_flags[SAMPLER_DO]), .done(cal_done[SAMPLER_DO])
  );
  sampler_calibration calibrate_ee (
    .clk, .rst_n, .start(cal_start), .decisions(edge_even),
    .trim(trim_ee), .flag(cal_flags[SAMPLER_EE]), .done(cal_done[SAMPLER_EE])
  );
  sampler_calibration calibrate_eo (
    .clk, .rst_n, .start(cal_start), .decisions(edge_odd),
    .trim(trim_eo), .flag(cal_flags[SAMPLER_EO]), .done(cal_done[SAMPLER_EO])
  );

  assign freq_at_limit = (freq == FREQ_BITS'(FREQ_LIMIT)) || (freq == -FREQ_BITS'(FREQ_LIMIT));

  // state and time in state
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= STATE_RESET;
      cal <= 1'b0;
      cal_start <= 1'b0;
      words <= '0;
      timeouts <= '0;
    end else begin
      cal_start <= 1'b0;
      words <= (words == '1) ? words : words + 1'b1;

      case (state)
        STATE_RESET: begin
          state <= STATE_CALIBRATE;
          cal <= 1'b1;
          cal_start <= 1'b1;
          words <= '0;
        end

        // The watchdog keeps a stuck search from holding the lane with cal high.
        STATE_CALIBRATE: begin
          if (&cal_done || words >= 17'(CAL_TIMEOUT_WORDS - 1)) begin
            if (!(&cal_done)) timeouts[TIMEOUT_CAL] <= 1'b1;
            state <= STATE_ACQUIRE;
            cal <= 1'b0;
            words <= '0;
          end
        end

        // A frequency register still at its limit means the loop has not pulled in.
        STATE_ACQUIRE: begin
          if (mode_write) begin
            words <= '0;
          end else if (words >= 17'(LOOP_HOLD_WORDS) + 17'(acq_time) - 1'b1) begin
            if (freq_at_limit) timeouts[TIMEOUT_ACQ] <= 1'b1;
            state <= STATE_TRACK;
            words <= '0;
          end
        end

        STATE_TRACK: begin
          if (mode_write) begin
            state <= STATE_ACQUIRE;
            words <= '0;
          end else if (words == 17'(TRACK_TIMEOUT_WORDS - 1) && !checker_lock) begin
            timeouts[TIMEOUT_TRK] <= 1'b1;
          end
        end

        default: begin
          state <= STATE_RESET;
          cal <= 1'b0;
        end
      endcase
    end
  end

  // loop and checker controls
  assign loop_started = words >= 17'(LOOP_HOLD_WORDS);
  assign loop_enable = (state == STATE_ACQUIRE && loop_started) || (state == STATE_TRACK);
  assign checker_enable = (state == STATE_TRACK);
  assign phase_gain = (state == STATE_TRACK) ? phase_gain_trk : phase_gain_acq;
  assign freq_gain = (state == STATE_TRACK) ? freq_gain_trk : freq_gain_acq;

endmodule

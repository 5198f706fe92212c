// Wake-up sequencer: calibrate, acquire, then track, or walk to a loaded state and track.
// After the lane reset is released it raises cal, searches the CTLE's offset trim on the
// majority of all four samplers' decisions with their own trims at the middle code, then
// calibrates the four samplers together, drops cal, runs the loop at the acquisition gains for
// acq_time, and then tracks at the tracking gains. With warm set it instead loads the trims, the
// accumulator and the frequency register, holds the loop while the code walks to the
// accumulator, and tracks. The loop starts a few words into acquisition, once the decisions
// taken with cal high or at the old boost have left the pipeline.
`timescale 1ps / 1fs
module sequencer
  import cdr_pkg::*;
#(
  parameter int CAL_TIMEOUT = CAL_TIMEOUT_WORDS,
  parameter int TRACK_TIMEOUT = TRACK_TIMEOUT_WORDS
) (
  input  logic                        clk,
  input  logic                        rst_n,
  input  logic [7:0]                  data_even,
  input  logic [7:0]                  data_odd,
  input  logic [7:0]                  edge_even,
  input  logic [7:0]                  edge_odd,
  input  logic                        mode_write,
  input  logic                        ssc_change,
  input  logic                        ssc,
  input  logic                        warm,
  input  logic                        relock,
  input  logic [15:0]                 acq_time,
  input  logic [2:0]                  phase_gain_acq,
  input  logic [2:0]                  phase_gain_trk,
  input  logic [1:0]                  freq_gain_acq,
  input  logic [1:0]                  freq_gain_trk,
  input  logic [2:0]                  ssc_phase_gain_acq,
  input  logic [2:0]                  ssc_phase_gain_trk,
  input  logic [2:0]                  ssc_freq_gain_acq,
  input  logic [2:0]                  ssc_freq_gain_trk,
  input  logic [5:0]                  warm_trim_de,
  input  logic [5:0]                  warm_trim_do,
  input  logic [5:0]                  warm_trim_ee,
  input  logic [5:0]                  warm_trim_eo,
  input  logic [5:0]                  warm_trim_ctle,
  input  logic signed [FREQ_BITS-1:0] freq,
  input  logic                        arrived,
  input  logic                        checker_lock,
  output state_t                      state,
  output logic                        cal,
  output logic                        loop_enable,
  output logic                        checker_enable,
  output logic                        load,
  output logic                        preset,
  output logic                        walk,
  output logic [2:0]                  phase_gain,
  output logic [2:0]                  freq_gain,
  output logic [5:0]                  trim_de,
  output logic [5:0]                  trim_do,
  output logic [5:0]                  trim_ee,
  output logic [5:0]                  trim_eo,
  output logic [5:0]                  trim_ctle,
  output logic [3:0]                  cal_flags,
  output logic                        ctle_flag,
  output logic [2:0]                  timeouts,
  output logic [2:0]                  relocks
);

  logic        cal_start, cal_stop, cal_expired;
  logic        samplers_start, samplers_started;
  logic [3:0]  cal_done;
  logic        ctle_done;
  logic [16:0] words;
  logic [2:0]  acq_freq_gain;
  logic signed [FREQ_BITS+1:0] near_limit;
  logic        freq_at_limit;
  logic        loop_started;
  logic        restart;
  logic        was_locked, lock_lost;

  // The CTLE's offset reaches all four samplers, so its trim is searched first, on the majority
  // of their decisions. A trim nulled on one sampler would hand that sampler's own offset to the
  // other three.
  sampler_calibration #(.LINES(32), .RAISES_OUTPUT(1'b1)) calibrate_ctle (
    .clk, .rst_n, .start(cal_start), .stop(cal_stop), .load, .load_trim(warm_trim_ctle),
    .decisions({edge_odd, edge_even, data_odd, data_even}), .trim(trim_ctle), .flag(ctle_flag),
    .done(ctle_done)
  );

  // then the four samplers together
  sampler_calibration calibrate_de (
    .clk, .rst_n, .start(samplers_start), .stop(cal_stop), .load, .load_trim(warm_trim_de),
    .decisions(data_even), .trim(trim_de), .flag(cal_flags[SAMPLER_DE]),
    .done(cal_done[SAMPLER_DE])
  );
  sampler_calibration calibrate_do (
    .clk, .rst_n, .start(samplers_start), .stop(cal_stop), .load, .load_trim(warm_trim_do),
    .decisions(data_odd), .trim(trim_do), .flag(cal_flags[SAMPLER_DO]),
    .done(cal_done[SAMPLER_DO])
  );
  sampler_calibration calibrate_ee (
    .clk, .rst_n, .start(samplers_start), .stop(cal_stop), .load, .load_trim(warm_trim_ee),
    .decisions(edge_even), .trim(trim_ee), .flag(cal_flags[SAMPLER_EE]),
    .done(cal_done[SAMPLER_EE])
  );
  sampler_calibration calibrate_eo (
    .clk, .rst_n, .start(samplers_start), .stop(cal_stop), .load, .load_trim(warm_trim_eo),
    .decisions(edge_odd), .trim(trim_eo), .flag(cal_flags[SAMPLER_EO]),
    .done(cal_done[SAMPLER_EO])
  );

  // A register within one acquisition step of its limit means the loop has not pulled in.
  // Exact equality would miss a register that the last votes moved off the limit.
  assign acq_freq_gain = !ssc ? 3'(freq_gain_acq)
                         : (ssc_freq_gain_acq > 3'(FREQ_GAIN_MAX_SSC)) ? 3'(FREQ_GAIN_MAX_SSC)
                         : ssc_freq_gain_acq;
  assign near_limit = (ssc ? (FREQ_BITS + 2)'(FREQ_LIMIT_SSC) : (FREQ_BITS + 2)'(FREQ_LIMIT))
                      - ((FREQ_BITS + 2)'(1) << acq_freq_gain);
  assign freq_at_limit = ((FREQ_BITS + 2)'(freq) >= near_limit)
                         || ((FREQ_BITS + 2)'(freq) <= -near_limit);

  assign restart = mode_write || ssc_change;
  assign cal_expired = words >= 17'(CAL_TIMEOUT - 1);
  assign cal_stop = (state == STATE_CALIBRATE) && cal_expired && !(ctle_done && &cal_done);
  assign load = (state == STATE_RESET) && warm && rst_n;
  assign lock_lost = was_locked && !checker_lock;

  // state and time in state
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= STATE_RESET;
      cal <= 1'b0;
      cal_start <= 1'b0;
      samplers_start <= 1'b0;
      samplers_started <= 1'b0;
      preset <= 1'b0;
      words <= '0;
      timeouts <= '0;
      relocks <= '0;
      was_locked <= 1'b0;
    end else begin
      cal_start <= 1'b0;
      samplers_start <= 1'b0;
      preset <= 1'b0;
      words <= (words == '1) ? words : words + 1'b1;
      was_locked <= (state == STATE_TRACK) && checker_lock;

      case (state)
        STATE_RESET: begin
          words <= '0;
          if (warm) begin
            state <= STATE_WARM;
          end else begin
            state <= STATE_CALIBRATE;
            cal <= 1'b1;
            cal_start <= 1'b1;
          end
        end

        // The time-out stops every search at once, so no trim moves after cal drops.
        STATE_CALIBRATE: begin
          if (ctle_done && !samplers_started && !cal_expired) begin
            samplers_start <= 1'b1;
            samplers_started <= 1'b1;
          end
          if ((samplers_started && &cal_done) || cal_expired) begin
            if (!(samplers_started && &cal_done)) timeouts[TIMEOUT_CAL] <= 1'b1;
            state <= STATE_ACQUIRE;
            cal <= 1'b0;
            preset <= 1'b1;
            words <= '0;
          end
        end

        STATE_ACQUIRE: begin
          if (restart) begin
            preset <= 1'b1;
            words <= '0;
          end else if (words >= 17'(LOOP_HOLD_WORDS) + 17'(acq_time) - 1'b1) begin
            if (freq_at_limit) timeouts[TIMEOUT_ACQ] <= 1'b1;
            state <= STATE_TRACK;
            words <= '0;
          end
        end

        // The tracking time-out only raises its flag, because data that is not the selected
        // pattern never locks the checker and must not restart the loop.
        STATE_TRACK: begin
          if (restart || (relock && lock_lost)) begin
            if (!restart && relocks != '1) relocks <= relocks + 1'b1;
            state <= STATE_ACQUIRE;
            preset <= 1'b1;
            words <= '0;
          end else if (words == 17'(TRACK_TIMEOUT - 1) && !checker_lock) begin
            timeouts[TIMEOUT_TRK] <= 1'b1;
          end
        end

        STATE_WARM: begin
          if (restart) begin
            state <= STATE_ACQUIRE;
            preset <= 1'b1;
            words <= '0;
          end else if (arrived) begin
            state <= STATE_TRACK;
            words <= '0;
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
  assign walk = (state == STATE_WARM);

  always_comb begin
    if (ssc) begin
      phase_gain = (state == STATE_TRACK) ? ssc_phase_gain_trk : ssc_phase_gain_acq;
      freq_gain = (state == STATE_TRACK) ? ssc_freq_gain_trk : ssc_freq_gain_acq;
    end else begin
      phase_gain = (state == STATE_TRACK) ? phase_gain_trk : phase_gain_acq;
      freq_gain = (state == STATE_TRACK) ? 3'(freq_gain_trk) : 3'(freq_gain_acq);
    end
  end

endmodule

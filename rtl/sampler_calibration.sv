// Offset calibration of one sampler while its input is tied to vcm.
// The decisions at trim codes 0 and 63 come first. If they agree, the offset lies beyond the
// trim range, so the nearer end code is kept and the flag is raised. Otherwise a successive
// approximation over six bits keeps each trial bit whose decisions are mostly ones, because a
// higher code raises the threshold. Each read waits for the trim to settle and then takes the
// majority of 64 decisions (eight words of eight).
`timescale 1ps / 1fs
module sampler_calibration
  import cdr_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic [7:0] decisions,
  output logic [5:0] trim,
  output logic       flag,
  output logic       done
);

  typedef enum logic [1:0] {IDLE, SETTLE, COUNT} phase_t;

  phase_t     phase;
  logic [6:0] words;
  logic [6:0] ones;
  logic [3:0] word_ones;
  logic [6:0] total;
  logic [2:0] step;
  logic       low_decision;
  logic       decision;

  // ones in this word
  always_comb begin
    word_ones = '0;
    for (int i = 0; i < 8; i++) word_ones += 4'(decisions[i]);
  end

  // the last word of a read is counted as it arrives
  assign total = ones + 7'(word_ones);
  assign decision = total > 7'(VOTE_MAJORITY);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= IDLE;
      words <= '0;
      ones <= '0;
      step <= '0;
      low_decision <= 1'b0;
      trim <= 6'(TRIM_MID);
      flag <= 1'b0;
      done <= 1'b0;
    end else begin
      case (phase)
        IDLE: begin
          if (start) begin
            phase <= SETTLE;
            words <= 7'(CAL_SETTLE_WORDS - 1);
            step <= '0;
            trim <= '0;
            flag <= 1'b0;
            done <= 1'b0;
          end
        end

        SETTLE: begin
          if (words == '0) begin
            phase <= COUNT;
            words <= 7'(VOTE_WORDS - 1);
            ones <= '0;
          end else begin
            words <= words - 1'b1;
          end
        end

        COUNT: begin
          if (words != '0) begin
            words <= words - 1'b1;
            ones <= total;
          end else begin
            phase <= SETTLE;
            words <= 7'(TRIM_SETTLE_WORDS - 1);
            step <= step + 1'b1;

            // step 0 reads code 0, step 1 code 63, steps 2 to 7 try bits 5 to 0
            if (step == 3'd0) begin
              low_decision <= decision;
              trim <= 6'd63;
            end else if (step == 3'd1) begin
              if (decision == low_decision) begin
                trim <= low_decision ? 6'd63 : 6'd0;
                flag <= 1'b1;
                done <= 1'b1;
                phase <= IDLE;
              end else begin
                trim <= 6'b100000;
              end
            end else begin
              trim <= next_trial(trim, step, decision);
              if (step == 3'd7) begin
                done <= 1'b1;
                phase <= IDLE;
              end
            end
          end
        end

        default: phase <= IDLE;
      endcase
    end
  end

  // Keeps or clears the bit under trial and sets the next one.
  function automatic logic [5:0] next_trial(logic [5:0] trial, logic [2:0] trial_step, logic high);
    logic [5:0] bit_under_trial;
    logic [5:0] kept;
    bit_under_trial = 6'b100000 >> (trial_step - 3'd2);
    kept = high ? trial : trial & ~bit_under_trial;
    return kept | (bit_under_trial >> 1);
  endfunction

endmodule

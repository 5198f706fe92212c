// Offset search of one trim while the inputs are tied to vcm, on LINES decisions a word.
// The decisions at trim codes 0 and 63 come first. If they agree, the offset lies beyond the
// trim range, so the nearer end code is kept and the flag is raised. Otherwise a successive
// approximation over six bits keeps each trial bit whose decisions say the code is still low,
// and ends on the code below the flip. That code and the one above are then read at length, and
// we keep the one whose count of ones lies nearer half. A sampler's code raises its threshold,
// so mostly ones means low. The CTLE's code raises its output (RAISES_OUTPUT), so there mostly
// zeros means low. Every read counts the same number of decisions whatever LINES is.
`timescale 1ps / 1fs
module sampler_calibration
  import cdr_pkg::*;
#(
  parameter int LINES = 8,
  parameter bit RAISES_OUTPUT = 1'b0
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             start,
  input  logic             stop,
  input  logic             load,
  input  logic [5:0]       load_trim,
  input  logic [LINES-1:0] decisions,
  output logic [5:0]       trim,
  output logic             flag,
  output logic             done
);

  typedef enum logic [1:0] {IDLE, SETTLE, COUNT} phase_t;

  localparam int VOTE_READ_WORDS = VOTE_WORDS * 8 / LINES;
  localparam int COMPARE_READ_WORDS = COMPARE_WORDS * 8 / LINES;
  localparam int COUNT_BITS = $clog2(COMPARE_WORDS * 8) + 1;
  localparam int COMPARE_HALF = COMPARE_WORDS * 4;
  localparam int LINE_BITS = $clog2(LINES + 1);
  localparam logic [3:0] FIRST_COMPARE = 4'd8;

  phase_t                phase;
  logic [6:0]            words;
  logic [COUNT_BITS-1:0] ones, total, low_ones;
  logic [LINE_BITS-1:0]  word_ones;
  logic [3:0]            step;
  logic                  low_decision;
  logic                  mostly_ones, decision;
  logic                  keep_low;

  // ones in this word
  always_comb begin
    word_ones = '0;
    for (int i = 0; i < LINES; i++) word_ones += LINE_BITS'(decisions[i]);
  end

  // the last word of a read is counted as it arrives
  assign total = ones + COUNT_BITS'(word_ones);
  assign mostly_ones = total > COUNT_BITS'(VOTE_MAJORITY);
  assign decision = mostly_ones ^ RAISES_OUTPUT;
  assign keep_low = distance_from_half(low_ones) <= distance_from_half(total);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= IDLE;
      words <= '0;
      ones <= '0;
      low_ones <= '0;
      step <= '0;
      low_decision <= 1'b0;
      trim <= 6'(TRIM_MID);
      flag <= 1'b0;
      done <= 1'b0;
    end else if (stop) begin
      phase <= IDLE;
    end else if (load) begin
      phase <= IDLE;
      trim <= load_trim;
      flag <= 1'b0;
      done <= 1'b1;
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
            words <= (step >= FIRST_COMPARE) ? 7'(COMPARE_READ_WORDS - 1) : 7'(VOTE_READ_WORDS - 1);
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

            // step 0 reads code 0, step 1 code 63, steps 2 to 7 try bits 5 to 0, and steps 8
            // and 9 read the codes either side of the flip
            if (step == 4'd0) begin
              low_decision <= decision;
              trim <= 6'd63;
            end else if (step == 4'd1) begin
              if (decision == low_decision) begin
                trim <= low_decision ? 6'd63 : 6'd0;
                flag <= 1'b1;
                done <= 1'b1;
                phase <= IDLE;
              end else begin
                trim <= 6'b100000;
              end
            end else if (step < FIRST_COMPARE) begin
              trim <= next_trial(trim, step, decision);
              if (step == 4'd7 && next_trial(trim, step, decision) == 6'd63) begin
                done <= 1'b1;
                phase <= IDLE;
              end
            end else if (step == FIRST_COMPARE) begin
              low_ones <= total;
              trim <= trim + 1'b1;
            end else begin
              if (keep_low) trim <= trim - 1'b1;
              done <= 1'b1;
              phase <= IDLE;
            end
          end
        end

        default: phase <= IDLE;
      endcase
    end
  end

  // Keeps or clears the bit under trial and sets the next one.
  function automatic logic [5:0] next_trial(logic [5:0] trial, logic [3:0] trial_step, logic high);
    logic [5:0] bit_under_trial;
    logic [5:0] kept;
    bit_under_trial = 6'b100000 >> (trial_step - 4'd2);
    kept = high ? trial : trial & ~bit_under_trial;
    return kept | (bit_under_trial >> 1);
  endfunction

  function automatic logic [COUNT_BITS-1:0] distance_from_half(logic [COUNT_BITS-1:0] count);
    return (count > COUNT_BITS'(COMPARE_HALF)) ? count - COUNT_BITS'(COMPARE_HALF)
                                                 : COUNT_BITS'(COMPARE_HALF) - count;
  endfunction

endmodule

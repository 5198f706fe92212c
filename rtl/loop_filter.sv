// Second-order loop filter and the code slew limit.
// The frequency register integrates the error at 2^j steps of 2^-12 codes and saturates at
// 500 ppm. The phase accumulator (6 integer and 12 fraction bits) adds the phase path
// (2^k steps of 2^-6 codes) and the frequency register every word and wraps. The code follows
// the accumulator's integer part by at most one code a word, the short way round.
`timescale 1ps / 1fs
module loop_filter
  import cdr_pkg::*;
(
  input  logic                        clk,
  input  logic                        cfg_reset_n,
  input  logic                        rst_n,
  input  logic                        enable,
  input  logic signed [1:0]           error,
  input  logic [2:0]                  phase_gain,
  input  logic [1:0]                  freq_gain,
  output logic signed [FREQ_BITS-1:0] freq,
  output logic [CODE_BITS-1:0]        code,
  output logic [CODE_BITS-1:0]        code_next
);

  localparam int LATE = 0;
  localparam int NONE = 1;
  localparam int EARLY = 2;

  logic [2:0]                        phase_shift;
  logic signed [ACCUMULATOR_BITS-1:0] phase_step;
  logic signed [FREQ_BITS+1:0]       freq_step;
  logic [ACCUMULATOR_BITS-1:0]       accumulator, accumulator_hold;
  logic signed [FREQ_BITS-1:0]       freq_outcome [3];
  logic [ACCUMULATOR_BITS-1:0]       accumulator_outcome [3];
  logic [CODE_BITS-1:0]              code_outcome [3];
  logic [1:0]                        outcome;

  // gain k outside 3..6 is taken as the nearer end
  always_comb begin
    if (phase_gain < 3'(PHASE_GAIN_MIN)) phase_shift = 3'(PHASE_GAIN_MIN);
    else if (phase_gain > 3'(PHASE_GAIN_MAX)) phase_shift = 3'(PHASE_GAIN_MAX);
    else phase_shift = phase_gain;
  end

  assign phase_step = ACCUMULATOR_BITS'(1) << (4'(phase_shift) + 4'(CODE_BITS));
  assign freq_step = (FREQ_BITS + 2)'(1) << freq_gain;
  assign accumulator_hold = accumulator + ACCUMULATOR_BITS'(freq);

  // The three outcomes of the vote are worked out in parallel and the vote picks one, so that
  // the vote and the adders share the word.
  always_comb begin
    freq_outcome[LATE] = saturate((FREQ_BITS + 2)'(freq) - freq_step);
    freq_outcome[NONE] = freq;
    freq_outcome[EARLY] = saturate((FREQ_BITS + 2)'(freq) + freq_step);
    accumulator_outcome[LATE] = accumulator_hold - phase_step;
    accumulator_outcome[NONE] = accumulator_hold;
    accumulator_outcome[EARLY] = accumulator_hold + phase_step;
  end

  for (genvar v = 0; v < 3; v++) begin : outcomes
    assign code_outcome[v] = step_towards(code,
                                          accumulator_outcome[v][ACCUMULATOR_BITS-1 -: CODE_BITS]);
  end

  always_comb begin
    case (error)
      2'sd1: outcome = 2'(EARLY);
      -2'sd1: outcome = 2'(LATE);
      default: outcome = 2'(NONE);
    endcase
  end

  assign code_next = enable ? code_outcome[outcome] : code;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) freq <= '0;
    else if (enable) freq <= freq_outcome[outcome];
  end

  // Only the configuration reset clears the accumulator and the code, so that a lane reset
  // while tracking leaves the interpolators where they are.
  always_ff @(posedge clk or negedge cfg_reset_n) begin
    if (!cfg_reset_n) begin
      accumulator <= '0;
      code <= '0;
    end else begin
      if (enable) accumulator <= accumulator_outcome[outcome];
      code <= code_next;
    end
  end

  function automatic logic signed [FREQ_BITS-1:0] saturate(logic signed [FREQ_BITS+1:0] sum);
    if (sum > (FREQ_BITS + 2)'(FREQ_LIMIT)) return FREQ_BITS'(FREQ_LIMIT);
    if (sum < -(FREQ_BITS + 2)'(FREQ_LIMIT)) return -FREQ_BITS'(FREQ_LIMIT);
    return FREQ_BITS'(sum);
  endfunction

  // One code towards the target, the short way round; half a turn away steps down.
  function automatic logic [CODE_BITS-1:0] step_towards(logic [CODE_BITS-1:0] from,
                                                        logic [CODE_BITS-1:0] target);
    logic [CODE_BITS-1:0] distance;
    distance = target - from;
    if (distance == '0) return from;
    if (distance >= CODE_BITS'(1 << (CODE_BITS - 1))) return from - 1'b1;
    return from + 1'b1;
  endfunction

endmodule

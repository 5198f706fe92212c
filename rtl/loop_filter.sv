// Second-order loop filter and the code slew limit.
// The frequency register integrates the error at 2^j steps of 2^-12 codes and saturates at the
// limit of the mode. The phase accumulator (6 integer and 12 fraction bits) adds the phase path
// (2^k steps of 2^-6 codes) and the frequency register every word and wraps. The code follows
// its integer part the short way round by up to the slew, one code a word or four with ssc set
// or during a warm walk, and a step stops at each quadrant boundary. The accumulator is then
// held within the slew of the code.
`timescale 1ps / 1fs
module loop_filter
  import cdr_pkg::*;
(
  input  logic                        clk,
  input  logic                        cfg_reset_n,
  input  logic                        rst_n,
  input  logic                        enable,
  input  logic                        ssc,
  input  logic                        walk,
  input  logic                        load,
  input  logic [CODE_BITS-1:0]        load_phase,
  input  logic signed [FREQ_BITS-1:0] load_freq,
  input  logic                        preset,
  input  logic signed [1:0]           error,
  input  logic [2:0]                  phase_gain,
  input  logic [2:0]                  freq_gain,
  output logic signed [FREQ_BITS-1:0] freq,
  output logic [CODE_BITS-1:0]        code,
  output logic [CODE_BITS-1:0]        code_next,
  output logic                        arrived
);

  localparam int LATE = 0;
  localparam int NONE = 1;
  localparam int EARLY = 2;
  localparam logic [FRACTION_BITS-1:0] HALF_CODE = FRACTION_BITS'(1 << (FRACTION_BITS - 1));

  logic [2:0]                        phase_shift, freq_shift;
  logic                              fast;
  logic signed [FREQ_BITS+1:0]       limit;
  logic signed [ACCUMULATOR_BITS-1:0] phase_step;
  logic signed [FREQ_BITS+1:0]       freq_step;
  logic [ACCUMULATOR_BITS-1:0]       accumulator, accumulator_hold, offset_hold;
  logic signed [FREQ_BITS-1:0]       freq_outcome [3];
  logic [ACCUMULATOR_BITS-1:0]       accumulator_outcome [3], offset_outcome [3];
  logic [ACCUMULATOR_BITS-1:0]       accumulator_kept [3];
  logic [CODE_BITS-1:0]              code_outcome [3];
  logic [CODE_BITS-1:0]              slew, room_up, room_down, code_up, code_down;
  logic [CODE_BITS:0]                least_down, clamp_above, clamp_below;
  logic [ACCUMULATOR_BITS-1:0]       clamped_up, clamped_down;
  logic [CODE_BITS-1:0]              walk_distance, walk_code;
  logic [1:0]                        outcome;

  // gain k outside 3..6 is taken as the nearer end, j above the mode's range as its top
  always_comb begin
    if (phase_gain < 3'(PHASE_GAIN_MIN)) phase_shift = 3'(PHASE_GAIN_MIN);
    else if (phase_gain > 3'(PHASE_GAIN_MAX)) phase_shift = 3'(PHASE_GAIN_MAX);
    else phase_shift = phase_gain;
    if (ssc && freq_gain > 3'(FREQ_GAIN_MAX_SSC)) freq_shift = 3'(FREQ_GAIN_MAX_SSC);
    else if (!ssc && freq_gain > 3'd3) freq_shift = 3'd3;
    else freq_shift = freq_gain;
  end

  assign fast = ssc || walk;
  assign limit = ssc ? (FREQ_BITS + 2)'(FREQ_LIMIT_SSC) : (FREQ_BITS + 2)'(FREQ_LIMIT);
  assign phase_step = ACCUMULATOR_BITS'(1) << (4'(phase_shift) + 4'(CODE_BITS));
  assign freq_step = (FREQ_BITS + 2)'(1) << freq_shift;
  assign accumulator_hold = accumulator + ACCUMULATOR_BITS'(freq);
  assign offset_hold = accumulator - {code, FRACTION_BITS'(0)} + ACCUMULATOR_BITS'(freq);

  // Steps the code can take this word and the clamped accumulators that go with them, all from
  // registers, so that only a short compare of the offset follows the adders. A step stops at
  // the next quadrant boundary (0, 16, 32, 48).
  always_comb begin
    slew = fast ? CODE_BITS'(SLEW_CODES_FAST) : CODE_BITS'(SLEW_CODES);
    room_up = CODE_BITS'(16) - CODE_BITS'(code[3:0]);
    room_down = (code[3:0] == 4'd0) ? CODE_BITS'(16) : CODE_BITS'(code[3:0]);
    if (room_up > slew) room_up = slew;
    if (room_down > slew) room_down = slew;
    code_up = code + room_up;
    code_down = code - room_down;
    least_down = (CODE_BITS + 1)'(64) - (CODE_BITS + 1)'(room_down);
    clamp_above = (CODE_BITS + 1)'(room_up) + (CODE_BITS + 1)'(slew);
    clamp_below = least_down - (CODE_BITS + 1)'(slew);
    clamped_up = {code_up + slew, FRACTION_BITS'(0)};
    clamped_down = {code_down - slew, FRACTION_BITS'(0)};
  end

  // The three outcomes of the vote, each with its code step and clamp, are worked out in
  // parallel and the vote picks one, so that the vote and the adders share the word.
  always_comb begin
    freq_outcome[LATE] = saturate((FREQ_BITS + 2)'(freq) - freq_step, limit);
    freq_outcome[NONE] = saturate((FREQ_BITS + 2)'(freq), limit);
    freq_outcome[EARLY] = saturate((FREQ_BITS + 2)'(freq) + freq_step, limit);
    accumulator_outcome[LATE] = accumulator_hold - phase_step;
    accumulator_outcome[NONE] = accumulator_hold;
    accumulator_outcome[EARLY] = accumulator_hold + phase_step;
    offset_outcome[LATE] = offset_hold - phase_step;
    offset_outcome[NONE] = offset_hold;
    offset_outcome[EARLY] = offset_hold + phase_step;
  end

  // The offset's integer part is the distance from the code to the target, the short way round
  // (32 and above lie below). A step that reaches the target leaves the accumulator within a code
  // of it. A step cut short by the slew or a boundary clamps the accumulator to exactly the slew
  // beyond the new code when it lies further than that.
  for (genvar v = 0; v < 3; v++) begin : outcomes
    logic [CODE_BITS-1:0] distance;
    logic                 fraction;

    assign distance = offset_outcome[v][ACCUMULATOR_BITS-1 -: CODE_BITS];
    assign fraction = |offset_outcome[v][FRACTION_BITS-1:0];

    always_comb begin
      code_outcome[v] = accumulator_outcome[v][ACCUMULATOR_BITS-1 -: CODE_BITS];
      accumulator_kept[v] = accumulator_outcome[v];
      if (distance == '0) begin
        code_outcome[v] = code;
      end else if (!distance[CODE_BITS-1]) begin
        if (distance > room_up) begin
          code_outcome[v] = code_up;
          if ((CODE_BITS + 1)'(distance) > clamp_above
              || ((CODE_BITS + 1)'(distance) == clamp_above && fraction))
            accumulator_kept[v] = clamped_up;
        end
      end else begin
        if ((CODE_BITS + 1)'(distance) < least_down) begin
          code_outcome[v] = code_down;
          if ((CODE_BITS + 1)'(distance) < clamp_below) accumulator_kept[v] = clamped_down;
        end
      end
    end
  end

  always_comb begin
    case (error)
      2'sd1: outcome = 2'(EARLY);
      -2'sd1: outcome = 2'(LATE);
      default: outcome = 2'(NONE);
    endcase
  end

  // while the loop is held, a warm walk still moves the code to the accumulator
  assign walk_distance = accumulator[ACCUMULATOR_BITS-1 -: CODE_BITS] - code;

  always_comb begin
    walk_code = accumulator[ACCUMULATOR_BITS-1 -: CODE_BITS];
    if (!walk_distance[CODE_BITS-1] && walk_distance > room_up) walk_code = code_up;
    if (walk_distance[CODE_BITS-1] && (CODE_BITS + 1)'(walk_distance) < least_down)
      walk_code = code_down;
  end

  assign code_next = enable ? code_outcome[outcome] : (walk ? walk_code : code);
  assign arrived = walk_code == accumulator[ACCUMULATOR_BITS-1 -: CODE_BITS];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) freq <= '0;
    else if (load) freq <= saturate((FREQ_BITS + 2)'(load_freq), limit);
    else if (preset && ssc) freq <= FREQ_BITS'(FREQ_PRESET_SSC);
    else if (enable) freq <= freq_outcome[outcome];
  end

  // Only the configuration reset clears the accumulator and the code, so that a lane reset
  // while tracking leaves the interpolators where they are. A load sets the accumulator to
  // the middle of the code and never the code itself.
  always_ff @(posedge clk or negedge cfg_reset_n) begin
    if (!cfg_reset_n) begin
      accumulator <= '0;
      code <= '0;
    end else begin
      if (load) accumulator <= {load_phase, HALF_CODE};
      else if (enable) accumulator <= accumulator_kept[outcome];
      code <= code_next;
    end
  end

  function automatic logic signed [FREQ_BITS-1:0] saturate(logic signed [FREQ_BITS+1:0] sum,
                                                           logic signed [FREQ_BITS+1:0] bound);
    if (sum > bound) return FREQ_BITS'(bound);
    if (sum < -bound) return FREQ_BITS'(-bound);
    return FREQ_BITS'(sum);
  endfunction

endmodule

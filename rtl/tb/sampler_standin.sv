// Behavioural stand-in for the four samplers and their deserialisers.
// While cal is high every sampler decides on the CTLE's output (its offset plus 3 mV a code of
// its trim about code 32) against its own offset, its trim (code 32 is zero, 1.5 mV a code) and
// 1 mV rms of noise. Both trims reach the samplers a few ck1g6 periods late.
// Otherwise the streams carry a data pattern whose edge samples fall early, late or balanced.
// Outputs change 40 ps after the falling edge of ck1g6, as the deserialisers launch them.
`timescale 1ps / 1fs
module sampler_standin (
  input  logic       ck1g6,
  input  logic       cal,
  input  logic [5:0] trim_de,
  input  logic [5:0] trim_do,
  input  logic [5:0] trim_ee,
  input  logic [5:0] trim_eo,
  input  logic [5:0] trim_ctle,
  output logic [3:0] q_de,
  output logic [3:0] q_do,
  output logic [3:0] q_ee,
  output logic [3:0] q_eo
);

  localparam int TRIM_DELAY = 6;
  localparam real TRIM_STEP_MV = 1.5;
  localparam real CTLE_STEP_MV = 3.0;
  localparam real NOISE_MV = 1.0;

  // patterns
  localparam int QUIET = 0;
  localparam int EARLY = 1;
  localparam int LATE = 2;
  localparam int PRBS7 = 3;
  localparam int PRBS31 = 4;
  localparam int INVERTED_PRBS7 = 5;

  real offset_mv [4];
  real ctle_offset_mv = 0.0;
  int  pattern = QUIET;

  logic [5:0]  trim_history [4][TRIM_DELAY];
  logic [5:0]  ctle_history [TRIM_DELAY];
  logic [31:0] noise_state = 32'h1234_5678;
  logic [30:0] prbs = 31'h7FFF_FFFF;
  logic        next_bit = 1'b0;
  logic        last_edge = 1'b0;
  int          edge_turn = 0;
  logic [7:0]  data_bits, edge_bits;

  initial begin
    for (int s = 0; s < 4; s++) begin
      offset_mv[s] = 0.0;
      for (int k = 0; k < TRIM_DELAY; k++) trim_history[s][k] = 6'd32;
    end
    for (int k = 0; k < TRIM_DELAY; k++) ctle_history[k] = 6'd32;
    q_de = '0;
    q_do = '0;
    q_ee = '0;
    q_eo = '0;
  end

  // Approximately normal, from twelve uniform numbers.
  function automatic real gaussian();
    real sum;
    sum = 0.0;
    for (int i = 0; i < 12; i++) begin
      noise_state ^= noise_state << 13;
      noise_state ^= noise_state >> 17;
      noise_state ^= noise_state << 5;
      sum += real'(noise_state) / 4294967296.0;
    end
    return sum - 6.0;
  endfunction

  function automatic logic decide(int sampler);
    real threshold, ctle_output;
    threshold = offset_mv[sampler]
                + (real'(trim_history[sampler][TRIM_DELAY - 1]) - 32.0) * TRIM_STEP_MV;
    ctle_output = ctle_offset_mv + (real'(ctle_history[TRIM_DELAY - 1]) - 32.0) * CTLE_STEP_MV;
    return ctle_output + NOISE_MV * gaussian() > threshold;
  endfunction

  function automatic logic pattern_bit();
    logic bit_out;
    case (pattern)
      EARLY, LATE: bit_out = ~next_bit;
      PRBS7, INVERTED_PRBS7: begin
        bit_out = prbs[6] ^ prbs[5];
        prbs = {prbs[29:0], bit_out};
        if (pattern == INVERTED_PRBS7) bit_out = ~bit_out;
      end
      PRBS31: begin
        bit_out = prbs[30] ^ prbs[27];
        prbs = {prbs[29:0], bit_out};
      end
      default: bit_out = 1'b0;
    endcase
    return bit_out;
  endfunction

  // edge sample between bit and following: early takes the first, late the second
  function automatic logic edge_sample(logic first, logic second);
    if (first == second || pattern == EARLY) return first;
    if (pattern == LATE) return second;
    edge_turn++;
    return edge_turn[0] ? first : second;
  endfunction

  always @(negedge ck1g6) begin
    for (int s = 0; s < 4; s++) begin
      for (int k = TRIM_DELAY - 1; k > 0; k--) trim_history[s][k] = trim_history[s][k - 1];
    end
    for (int k = TRIM_DELAY - 1; k > 0; k--) ctle_history[k] = ctle_history[k - 1];
    ctle_history[0] = trim_ctle;
    trim_history[0][0] = trim_de;
    trim_history[1][0] = trim_do;
    trim_history[2][0] = trim_ee;
    trim_history[3][0] = trim_eo;

    #40;
    if (cal) begin
      for (int j = 0; j < 4; j++) begin
        q_de[j] <= decide(0);
        q_do[j] <= decide(1);
        q_ee[j] <= decide(2);
        q_eo[j] <= decide(3);
      end
    end else begin
      // eight data bits in time order, each followed by its edge sample
      for (int k = 0; k < 8; k++) begin
        data_bits[k] = next_bit;
        next_bit = pattern_bit();
        edge_bits[k] = edge_sample(data_bits[k], next_bit);
      end
      for (int j = 0; j < 4; j++) begin
        q_do[j] <= data_bits[2 * j];
        q_de[j] <= data_bits[2 * j + 1];
        q_eo[j] <= edge_bits[2 * j];
        q_ee[j] <= (j == 0) ? last_edge : edge_bits[2 * j - 1];
      end
      last_edge = edge_bits[7];
    end
  end

endmodule

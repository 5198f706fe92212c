// PRBS7 (x^7 + x^6 + 1) and PRBS31 (x^31 + x^28 + 1) checker on the recovered words.
// It seeds its own generator from received bits only when they are not all zero and already
// obey the recurrence, then predicts every later bit and compares, so it never follows the
// data. Sixteen clean words in a row set the lock, four errored words in a row drop it.
// A run of equal bits longer than the pattern allows counts as an error, locked or not.
`timescale 1ps / 1fs
module prbs_checker
  import cdr_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        prbs_sel,
  input  logic [15:0] data,
  output logic        lock,
  output logic [15:0] errors
);

  // Bits in order of arrival, index 0 the oldest. The 48 before this word are kept, each
  // marked valid once it has arrived since the checker started.
  logic [63:0] recent, recent_valid;
  logic [47:0] history, history_valid;

  logic        seeded;
  logic [30:0] generator;
  logic [30:0] generator_next;
  logic [15:0] mismatch;
  logic [15:0] all_zero, all_one, long_run;
  logic        consistent;
  logic        seed_nonzero;
  logic        can_seed;
  logic [4:0]  clean_words;
  logic [2:0]  bad_words;
  logic [5:0]  word_errors;
  logic        word_clean;
  logic [6:0]  low_sum;
  logic [9:0]  high_next;
  logic        errors_full;

  assign recent = {data, history};
  assign recent_valid = {16'hFFFF, history_valid};

  // seeding only from bits that already follow the pattern and are not all zero
  always_comb begin
    consistent = 1'b1;
    for (int n = 47; n < 64; n++) begin
      if (prbs_sel ? recent[n] != (recent[n - 28] ^ recent[n - 31])
                   : recent[n] != (recent[n - 6] ^ recent[n - 7])) consistent = 1'b0;
    end
  end

  assign seed_nonzero = prbs_sel ? |recent[63:33] : |recent[63:57];
  assign can_seed = consistent && seed_nonzero
                    && (prbs_sel ? history_valid[16] : history_valid[40]);

  // prediction of this word from the generator, which holds the last 31 expected bits
  assign generator_next = advance(generator, prbs_sel);
  assign mismatch = seeded ? generator_next[30:15] ^ data : '0;

  // runs longer than the pattern allows, ending at each bit of this word
  always_comb begin
    for (int n = 48; n < 64; n++) begin
      all_zero[n - 48] = 1'b1;
      all_one[n - 48] = 1'b1;
      for (int k = 0; k <= PRBS31_ONE_RUN; k++) begin
        if (k <= (prbs_sel ? PRBS31_ZERO_RUN : PRBS7_ZERO_RUN)) begin
          all_zero[n - 48] &= recent_valid[n - k] && !recent[n - k];
        end
        if (k <= (prbs_sel ? PRBS31_ONE_RUN : PRBS7_ONE_RUN)) begin
          all_one[n - 48] &= recent_valid[n - k] && recent[n - k];
        end
      end
    end
    long_run = all_zero | all_one;
  end

  // Errors of this word. The count is a balanced tree, and the sum adds it to the low six bits
  // only and then selects the upper ten bits, stepped or not, because a word adds at most 32
  // and a plain 16-bit sum did not fit a word at the slow corner.
  assign word_errors = ones({long_run, mismatch & {16{lock}}});
  assign word_clean = (mismatch == '0) && (long_run == '0);
  assign low_sum = 7'(errors[5:0]) + 7'(word_errors);
  assign high_next = errors[15:6] + 1'b1;
  assign errors_full = &errors[15:6];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history <= '0;
      history_valid <= '0;
      seeded <= 1'b0;
      generator <= '0;
      lock <= 1'b0;
      clean_words <= '0;
      bad_words <= '0;
      errors <= '0;
    end else if (!enable) begin
      history <= '0;
      history_valid <= '0;
      seeded <= 1'b0;
      generator <= '0;
      lock <= 1'b0;
      clean_words <= '0;
      bad_words <= '0;
      errors <= '0;
    end else begin
      history <= recent[63:16];
      history_valid <= recent_valid[63:16];
      if (low_sum[6] && errors_full) errors <= '1;
      else errors <= {low_sum[6] ? high_next : errors[15:6], low_sum[5:0]};

      if (!seeded || (!lock && !word_clean)) begin
        // (re)seed from this word when it can, otherwise wait
        seeded <= can_seed;
        generator <= recent[63:33];
        clean_words <= '0;
        bad_words <= '0;
      end else begin
        generator <= generator_next;
        if (word_clean) begin
          bad_words <= '0;
          if (clean_words == 5'(LOCK_WORDS - 1)) lock <= 1'b1;
          else clean_words <= clean_words + 1'b1;
        end else begin
          clean_words <= '0;
          if (bad_words == 3'(UNLOCK_WORDS - 1)) begin
            lock <= 1'b0;
            seeded <= 1'b0;
            bad_words <= '0;
          end else begin
            bad_words <= bad_words + 1'b1;
          end
        end
      end
    end
  end

  function automatic logic [5:0] ones(logic [31:0] bits);
    logic [7:0][2:0] quads;
    logic [3:0][3:0] octets;
    logic [1:0][4:0] halves;
    for (int q = 0; q < 8; q++) begin
      quads[q] = 3'(bits[4*q]) + 3'(bits[4*q+1]) + 3'(bits[4*q+2]) + 3'(bits[4*q+3]);
    end
    for (int o = 0; o < 4; o++) octets[o] = 4'(quads[2*o]) + 4'(quads[2*o+1]);
    for (int h = 0; h < 2; h++) halves[h] = 5'(octets[2*h]) + 5'(octets[2*h+1]);
    return 6'(halves[0]) + 6'(halves[1]);
  endfunction

  // The last 31 bits of the pattern after 16 more bits, the newest at the top.
  function automatic logic [30:0] advance(logic [30:0] last_bits, logic long_pattern);
    logic [46:0] bits;
    bits = {16'b0, last_bits};
    for (int n = 31; n < 47; n++) begin
      bits[n] = long_pattern ? bits[n - 28] ^ bits[n - 31] : bits[n - 6] ^ bits[n - 7];
    end
    return bits[46:16];
  endfunction

endmodule

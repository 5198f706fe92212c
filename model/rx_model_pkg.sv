// Names and pure functions shared by the lane model and its testbenches
`timescale 1ps / 1fs
package rx_model_pkg;

  // sampler order, as in cdr_pkg
  localparam int DE = 0;
  localparam int DO = 1;
  localparam int EE = 2;
  localparam int EO = 3;

  typedef enum int {PRBS7, PRBS31, ZEROS, ONES, PRBS7_INVERTED} pattern_t;

  function automatic string stream_name(int stream);
    case (stream)
      DE: return "de";
      DO: return "do";
      EE: return "ee";
      default: return "eo";
    endcase
  endfunction

  function automatic int stream_index(string name);
    for (int stream = 0; stream < 4; stream++)
      if (name == stream_name(stream)) return stream;
    return -1;
  endfunction

  // Interpolator code of an 18-bit control word, or -1 when the word is no decoder output.
  // The phase is set by the current on each pair and its sign, so the sign of a pair that
  // carries no current (I at 16 steered cells, Q at none) does not matter. That is what lets the
  // logic move a sign half a word before or after the steering line of its step.
  function automatic int pi_code(logic [17:0] lines);
    int steered;
    logic i_sign, q_sign;

    steered = 0;
    for (int i = 0; i < 16; i++) steered += lines[i];
    if (lines[15:0] != 16'((32'd1 << steered) - 1)) return -1;
    i_sign = lines[16];
    q_sign = lines[17];

    if (steered == 0) return i_sign ? 32 : 0;
    if (steered == 16) return q_sign ? 48 : 16;
    case ({i_sign, q_sign})
      2'b00: return steered;
      2'b10: return 32 - steered;
      2'b11: return 32 + steered;
      default: return 64 - steered;
    endcase
  endfunction

  // Code step the short way round (-32..31)
  function automatic int code_step(int code, int next_code);
    return (next_code - code + 96) % 64 - 32;
  endfunction

  // Turn count after the code moves from code to next_code. A step of at most max_step codes that
  // passes 63/0 adds or removes a turn. A larger jump keeps the count, because only the logic's
  // configuration reset makes one, and then the sample may move anywhere.
  function automatic int turns_after(int code, int next_code, int turns, int max_step);
    int step;
    step = code_step(code, next_code);
    if (step > max_step || step < -max_step) return turns;
    if (code + step > 63) return turns + 1;
    if (code + step < 0) return turns - 1;
    return turns;
  endfunction

  // Far-end sequences. The state holds the last bits sent, bit 0 the most recent.
  function automatic logic [31:0] pattern_seed(pattern_t pattern);
    return (pattern == PRBS31) ? 32'h7FFF_FFFF : 32'h7F;
  endfunction

  function automatic logic pattern_bit(pattern_t pattern, logic [31:0] state);
    case (pattern)
      PRBS7: return state[6] ^ state[5];
      PRBS7_INVERTED: return !(state[6] ^ state[5]);
      PRBS31: return state[30] ^ state[27];
      ZEROS: return 1'b0;
      default: return 1'b1;
    endcase
  endfunction

  // The register never holds the inverted bit, so inverted PRBS7 is PRBS7 read through an inverter.
  function automatic logic [31:0] pattern_next(pattern_t pattern, logic [31:0] state);
    logic fresh;
    fresh = state[6] ^ state[5];
    case (pattern)
      PRBS7, PRBS7_INVERTED: return {25'd0, state[5:0], fresh};
      PRBS31: return {1'b0, state[29:0], state[30] ^ state[27]};
      default: return state;
    endcase
  endfunction

  function automatic int pattern_index(string name);
    if (name == "prbs7") return PRBS7;
    if (name == "prbs31") return PRBS31;
    if (name == "zeros") return ZEROS;
    if (name == "ones") return ONES;
    if (name == "prbs7_inverted") return PRBS7_INVERTED;
    return -1;
  endfunction

  // text checks for the parameter file
  function automatic bit is_digit(byte character);
    return character >= "0" && character <= "9";
  endfunction

  function automatic bit is_number(string text);
    int i, digits, exponent_digits;
    i = 0;
    digits = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
    while (i < text.len() && is_digit(text[i])) begin
      i++;
      digits++;
    end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && is_digit(text[i])) begin
        i++;
        digits++;
      end
    end
    if (digits == 0) return 0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      exponent_digits = 0;
      while (i < text.len() && is_digit(text[i])) begin
        i++;
        exponent_digits++;
      end
      if (exponent_digits == 0) return 0;
    end
    return i == text.len();
  endfunction

  // blank, tab, line feed, carriage return (by code, because not every simulator reads "\r")
  function automatic bit is_space(byte character);
    return character == 8'd32 || character == 8'd9 || character == 8'd10 || character == 8'd13;
  endfunction

  function automatic bit is_comment(string word);
    return word.len() > 0 && word[0] == "#";
  endfunction

  // a trace name as channels/generate.py takes it: a letter, then letters, digits or _
  function automatic bit is_name(string text);
    byte character;
    if (text.len() == 0) return 0;
    for (int i = 0; i < text.len(); i++) begin
      character = text[i];
      if (!((character >= "a" && character <= "z") || (character >= "A" && character <= "Z")
            || (i > 0 && (is_digit(character) || character == "_"))))
        return 0;
    end
    return 1;
  endfunction

  function automatic bit is_count(string text);
    if (text.len() == 0) return 0;
    for (int i = 0; i < text.len(); i++)
      if (!is_digit(text[i])) return 0;
    return 1;
  endfunction

endpackage

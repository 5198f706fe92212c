// Interpolator control lines, each straight from its own flop.
// Steering lines take the decoder word of the new code at the falling edge of the word clock,
// half a word after the code changes, so every step moves the phase at the same point of the
// word. A sign changes only at a word edge, and only while its pair carries no current under
// the lines as they stand: I when all 16 cells are steered to Q, Q when none are. After a step
// onto an idle code the sign therefore follows one word later, and no word on the lines ever
// decodes to a code other than the old or the new one (finding L-3).
`timescale 1ps / 1fs
module pi_control (
  input  logic        clk,
  input  logic        cfg_reset_n,
  input  logic [5:0]  code_d,
  input  logic [5:0]  code_d_next,
  input  logic [5:0]  code_e,
  input  logic [5:0]  code_e_next,
  output logic [17:0] pi_d,
  output logic [17:0] pi_e
);

  localparam int I_SIGN = 0;
  localparam int Q_SIGN = 1;

  logic [15:0] lines_d, lines_e, steering_d, steering_e;
  logic [1:0]  signs_d, signs_e, next_signs_d, next_signs_e;
  logic [1:0]  unused_signs_d, unused_signs_e;
  logic [15:0] unused_lines_d, unused_lines_e;

  pi_decoder decode_d (.code(code_d), .ctl({unused_signs_d, lines_d}));
  pi_decoder decode_e (.code(code_e), .ctl({unused_signs_e, lines_e}));
  pi_decoder decode_next_d (.code(code_d_next), .ctl({next_signs_d, unused_lines_d}));
  pi_decoder decode_next_e (.code(code_e_next), .ctl({next_signs_e, unused_lines_e}));

  // steering lines, half a word after the code
  always_ff @(negedge clk or negedge cfg_reset_n) begin
    if (!cfg_reset_n) begin
      steering_d <= 16'h0000;
      steering_e <= 16'hFFFF;
    end else begin
      steering_d <= lines_d;
      steering_e <= lines_e;
    end
  end

  // signs, at the word edge and only over an idle pair
  always_ff @(posedge clk or negedge cfg_reset_n) begin
    if (!cfg_reset_n) begin
      signs_d <= 2'b00;
      signs_e <= 2'b01;
    end else begin
      if (steering_d[15]) signs_d[I_SIGN] <= next_signs_d[I_SIGN];
      if (!steering_d[0]) signs_d[Q_SIGN] <= next_signs_d[Q_SIGN];
      if (steering_e[15]) signs_e[I_SIGN] <= next_signs_e[I_SIGN];
      if (!steering_e[0]) signs_e[Q_SIGN] <= next_signs_e[Q_SIGN];
    end
  end

  assign pi_d = {signs_d, steering_d};
  assign pi_e = {signs_e, steering_e};

endmodule

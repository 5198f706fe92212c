// Word clock divider and the configuration reset synchronised to ck1g6
`timescale 1ps / 1fs
module word_clock (
  input  logic ck1g6,
  input  logic cfg_rst_n,
  output logic word_clk,
  output logic word_clk_port,
  output logic ck_reset_n
);

  logic release_meta, word_clk_q;

  // Both run on the falling edge of ck1g6, so the word clock rises half a ck1g6 period after
  // each capture and the capture registers never race it.
  always_ff @(negedge ck1g6 or negedge cfg_rst_n) begin
    if (!cfg_rst_n) begin
      release_meta <= 1'b0;
      ck_reset_n <= 1'b0;
    end else begin
      release_meta <= 1'b1;
      ck_reset_n <= release_meta;
    end
  end

  always_ff @(negedge ck1g6 or negedge ck_reset_n) begin
    if (!ck_reset_n) word_clk_q <= 1'b0;
    else word_clk_q <= ~word_clk_q;
  end

  // The layout's generated clock sits on this buffer, which the flow names, and not on the
  // register, because the clock tree builder stops on a generated clock at a divider's output.
  // The port has a buffer of its own, so that no port buffer hangs on the clock net, where the
  // tree builder would take it for a tree already built and skip the net.
`ifdef WORD_CLOCK_BUFFER
  `WORD_CLOCK_BUFFER word_clock_buffer (.A(word_clk_q), .Y(word_clk));
  `WORD_CLOCK_BUFFER port_buffer (.A(word_clk_q), .Y(word_clk_port));
`else
  assign word_clk = word_clk_q;
  assign word_clk_port = word_clk_q;
`endif

endmodule

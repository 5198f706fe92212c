// Word clock divider and the configuration reset synchronised to ck1g6
`timescale 1ps / 1fs
module word_clock (
  input  logic ck1g6,
  input  logic cfg_rst_n,
  output logic word_clk,
  output logic ck_reset_n
);

  logic release_meta;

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
    if (!ck_reset_n) word_clk <= 1'b0;
    else word_clk <= ~word_clk;
  end

endmodule

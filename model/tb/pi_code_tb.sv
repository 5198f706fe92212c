// Prints the model's reading of interpolator words: every decoder word, the same word with the
// idle pair's sign flipped, the half-step words of every step, and words that no code gives
`timescale 1ps / 1fs
module pi_code_tb;
  import rx_model_pkg::*;

  logic [5:0]  code;
  logic [17:0] word, next_word;

  pi_decoder decoder (.code(code), .ctl(word));

  initial begin
    for (int k = 0; k < 64; k++) begin
      code = 6'(k + 1);
      #1;
      next_word = word;
      code = 6'(k);
      #1;
      $display("word %0d %0d", k, pi_code(word));
      if (word[15:0] == 16'h0000) $display("idle %0d %0d", k, pi_code(word ^ 18'h20000));
      if (word[15:0] == 16'hFFFF) $display("idle %0d %0d", k, pi_code(word ^ 18'h10000));
      $display("steering_first %0d %0d", k, pi_code({word[17:16], next_word[15:0]}));
      $display("sign_first %0d %0d", k, pi_code({next_word[17:16], word[15:0]}));
    end
    $display("bad 0 %0d", pi_code(18'h00002));
    $display("bad 1 %0d", pi_code(18'h0FFF7));
    $display("bad 2 %0d", pi_code(18'h10005));
    $finish;
  end

endmodule

// Drives the code through every step and reversal and prints every change of the lines.
// Lines: "code TIME CODE_D" after each code change and "pi d|e TIME WORD" after each change
// of pi_d or pi_e, times in ps. The analysis is done by the test that runs this bench.
`timescale 1ps / 1fs
module tb_pi_control;

  logic        clk = 1'b0;
  logic        cfg_reset_n;
  logic [5:0]  code_d = '0, code_d_next = '0;
  logic [5:0]  code_e, code_e_next;
  logic [17:0] pi_d, pi_e;
  logic [5:0]  codes [$];

  pi_control dut (.*);

  assign code_e = code_d + 6'd16;
  assign code_e_next = code_d_next + 6'd16;

  always #625 clk = ~clk;

  always @(posedge clk) code_d <= code_d_next;

  always @(code_d) if (cfg_reset_n) $display("code %0d %0d", $time, code_d);
  always @(pi_d) if (cfg_reset_n) $display("pi d %0d %05h", $time, pi_d);
  always @(pi_e) if (cfg_reset_n) $display("pi e %0d %05h", $time, pi_e);

  task automatic hold(input int words);
    repeat (words) codes.push_back(codes[$]);
  endtask

  task automatic go(input int code);
    codes.push_back(6'(code));
  endtask

  initial begin
    // sweeps up and down through the wrap
    go(0);
    hold(3);
    for (int c = 1; c <= 64; c++) go(c);
    hold(2);
    for (int c = 63; c >= 0; c--) go(c);
    hold(2);

    // every reversal, at once and after a word at the new code
    for (int c = 0; c < 64; c++) begin
      go(c);
      hold(2);
      go(c + 1);
      go(c);
      hold(2);
      go(c - 1);
      go(c);
      hold(2);
      go(c + 1);
      hold(1);
      go(c);
      hold(2);
      go(c - 1);
      hold(1);
      go(c);
      hold(2);
    end

    #1;
    cfg_reset_n = 1'b0;
    #3000;
    cfg_reset_n = 1'b1;
    $display("pi d %0d %05h", $time, pi_d);
    $display("pi e %0d %05h", $time, pi_e);
    $display("code %0d %0d", $time, code_d);
    foreach (codes[n]) begin
      @(negedge clk);
      code_d_next = codes[n];
    end
    repeat (3) @(negedge clk);
    $display("done");
    $finish(0);
  end

endmodule

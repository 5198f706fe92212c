// Prints the decoder word of every code, one line each.
`timescale 1ns / 1ps
module pi_decoder_dump;

  logic [5:0]  code;
  logic [17:0] ctl;

  pi_decoder dut (.code(code), .ctl(ctl));

  initial begin
    for (int k = 0; k < 64; k++) begin
      code = k[5:0];
      #1;
      $display("%0d %05h", k, ctl);
    end
    $finish(0);
  end

endmodule

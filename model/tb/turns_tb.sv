// Prints the sampler's turn count after every move of the code, for the step limits in use
`timescale 1ps / 1fs
module turns_tb;
  import rx_model_pkg::*;

  int limits [3] = '{1, 4, 16};

  initial begin
    foreach (limits[i])
      for (int code = 0; code < 64; code++)
        for (int next_code = 0; next_code < 64; next_code++)
          $display("turns %0d %0d %0d %0d %0d", limits[i], code, next_code, code_step(code, next_code),
                   turns_after(code, next_code, 0, limits[i]));
    $finish;
  end

endmodule

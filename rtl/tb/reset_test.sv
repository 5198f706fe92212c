// Counts the cdr_logic output bits that are x or z at any ck1g6 edge after both resets.
`timescale 1ps / 1fs
module reset_test;

  localparam int OUTPUT_BITS = 1 + 16 + 18 + 18 + 5 * 6 + 3 + 1 + 16 + 6 + 6 + 16 + 3 + 1 + 1 + 16;

  logic        ck1g6 = 1'b0;
  logic        cfg_rst_n;
  logic        rst_n;
  logic [3:0]  q_de = '0, q_do = '0, q_ee = '0, q_eo = '0;
  logic [3:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic        reg_write = 1'b0;

  logic        word_clk, cal, cal_flag, checker_lock;
  logic [15:0] reg_rdata, data, checker_errors;
  logic [17:0] pi_d, pi_e;
  logic [5:0]  trim_de, trim_do, trim_ee, trim_eo, trim_ctle, code_d, code_e;
  logic [2:0]  boost, state;
  logic [15:0] freq;

  logic [OUTPUT_BITS-1:0] outputs, unknown;
  logic [30:0] pattern = 31'h1;
  int count;

  cdr_logic dut (.*);

  always #312.5 ck1g6 = ~ck1g6;

  // PRBS31 on every stream, launched after the falling edge
  always @(negedge ck1g6) begin
    for (int i = 0; i < 16; i++) pattern = {pattern[29:0], pattern[30] ^ pattern[27]};
    #40;
    {q_de, q_do, q_ee, q_eo} <= pattern[15:0];
  end

  assign outputs = {word_clk, reg_rdata, pi_d, pi_e, trim_de, trim_do, trim_ee, trim_eo, trim_ctle,
                    boost, cal, data, code_d, code_e, freq, state, cal_flag, checker_lock,
                    checker_errors};

  initial begin
    // resets asserted from unknown, and held for a few ck1g6 cycles before the count starts
    unknown = '0;
    #1;
    cfg_rst_n = 1'b0;
    rst_n = 1'b0;
    repeat (4) @(posedge ck1g6);
    repeat (8) begin
      @(posedge ck1g6);
      unknown |= mark_unknown(outputs);
    end
    cfg_rst_n = 1'b1;
    repeat (40) begin
      @(posedge ck1g6);
      unknown |= mark_unknown(outputs);
    end
    rst_n = 1'b1;
    repeat (1200) begin
      @(posedge ck1g6);
      unknown |= mark_unknown(outputs);
      @(negedge ck1g6);
      unknown |= mark_unknown(outputs);
    end

    count = 0;
    for (int i = 0; i < OUTPUT_BITS; i++) count += int'(unknown[i]);
    $display("x_outputs = %0d", count);
    $finish(0);
  end

  function automatic logic [OUTPUT_BITS-1:0] mark_unknown(logic [OUTPUT_BITS-1:0] bits);
    logic [OUTPUT_BITS-1:0] marks;
    for (int i = 0; i < OUTPUT_BITS; i++) marks[i] = (bits[i] !== 1'b0) && (bits[i] !== 1'b1);
    return marks;
  endfunction

endmodule

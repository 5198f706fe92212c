// cdr_logic for ngspice's d_cosim, every port at most 32 bits wide
`timescale 1ps / 1fs
module cdr_cosim (
  input  logic        ck1g6,
  input  logic        cfg_rst_n,
  input  logic        rst_n,
  input  logic [3:0]  q_de,
  input  logic [3:0]  q_do,
  input  logic [3:0]  q_ee,
  input  logic [3:0]  q_eo,
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_write,
  output logic [17:0] pi_d,
  output logic [17:0] pi_e,
  output logic [5:0]  trim_de,
  output logic [5:0]  trim_do,
  output logic [5:0]  trim_ee,
  output logic [5:0]  trim_eo,
  output logic [5:0]  trim_ctle,
  output logic [2:0]  boost,
  output logic        cal,
  output logic        word_clk,
  output logic [5:0]  code_d,
  output logic [2:0]  state,
  output logic        checker_lock
);

  // read back, data and status stay inside
  logic [15:0] reg_rdata, data, freq, checker_errors;
  logic [5:0]  code_e;
  logic        cal_flag;

  cdr_logic logic_core (
    .ck1g6, .cfg_rst_n, .rst_n, .q_de, .q_do, .q_ee, .q_eo, .reg_addr, .reg_wdata, .reg_write,
    .word_clk, .reg_rdata, .pi_d, .pi_e, .trim_de, .trim_do, .trim_ee, .trim_eo, .trim_ctle, .boost, .cal,
    .data, .code_d, .code_e, .freq, .state, .cal_flag, .checker_lock, .checker_errors
  );

endmodule

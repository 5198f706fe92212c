// Register block: reset values, writes, read-back and the boost of the selected trace
`timescale 1ps / 1fs
module tb_registers;
  import cdr_pkg::*;

  logic        clk = 1'b0;
  logic        cfg_reset_n = 1'b0;
  logic [3:0]  addr = '0;
  logic [15:0] wdata = '0;
  logic        write = 1'b0;
  logic [15:0] rdata;
  logic        mode_write;
  logic [2:0]  boost, phase_gain_acq, phase_gain_trk;
  logic [1:0]  freq_gain_acq, freq_gain_trk;
  logic [15:0] acq_time;
  logic        prbs_sel;
  logic        ssc_change, ssc, warm, relock;
  logic [5:0]  warm_phase;
  logic [2:0]  ssc_phase_gain_acq, ssc_phase_gain_trk, ssc_freq_gain_acq, ssc_freq_gain_trk;
  logic signed [FREQ_BITS-1:0] warm_freq;
  logic [5:0]  warm_trim_de, warm_trim_do, warm_trim_ee, warm_trim_eo, warm_trim_ctle;
  state_t      state = STATE_TRACK;

  registers dut (
    .clk, .cfg_reset_n, .addr, .wdata, .write, .state, .cal_flags(4'b1010), .ctle_flag(1'b1),
    .timeouts(3'b101), .relocks(3'd5), .checker_lock(1'b1), .checker_errors(16'hBEEF),
    .trim_de(6'd1), .trim_do(6'd2), .trim_ee(6'd3), .trim_eo(6'd63), .trim_ctle(6'd45),
    .freq(-16'sd12288),
    .code_d(6'd50), .code_e(6'd2), .rdata, .mode_write, .boost, .phase_gain_acq,
    .phase_gain_trk, .freq_gain_acq, .freq_gain_trk, .acq_time, .prbs_sel, .ssc_change, .ssc,
    .warm, .relock, .warm_phase, .ssc_phase_gain_acq, .ssc_phase_gain_trk, .ssc_freq_gain_acq,
    .ssc_freq_gain_trk, .warm_freq, .warm_trim_de, .warm_trim_do, .warm_trim_ee, .warm_trim_eo,
    .warm_trim_ctle
  );

  always #625 clk = ~clk;

  task automatic report(input string name, input bit passed, input string detail);
    if (passed) $display("pass %s", name);
    else $display("fail %s %s", name, detail);
  endtask

  task automatic read(input logic [3:0] address, output logic [15:0] value);
    @(negedge clk);
    addr = address;
    @(negedge clk);
    value = rdata;
  endtask

  task automatic write_word(input logic [3:0] address, input logic [15:0] value);
    @(negedge clk);
    addr = address;
    wdata = value;
    write = 1'b1;
    @(negedge clk);
    write = 1'b0;
  endtask

  logic [15:0] value;
  bit ok;
  int pulses;

  int ssc_pulses;
  always @(posedge clk) if (mode_write) pulses++;
  always @(posedge clk) if (ssc_change) ssc_pulses++;

  initial begin
    pulses = 0;
    ssc_pulses = 0;
    #2000;
    cfg_reset_n = 1'b1;

    // reset values
    read(ADDR_MODE, value);
    ok = value == 16'h0001;
    read(ADDR_BOOST, value);
    ok = ok && value == 16'h2D60;
    read(ADDR_GAIN, value);
    ok = ok && value == 16'h1336;
    read(ADDR_ACQ_TIME, value);
    ok = ok && value == 16'd3200;
    read(ADDR_PRBS, value);
    ok = ok && value == 16'h2000 && warm_trim_ctle == 6'd32;
    read(ADDR_CONTROL, value);
    ok = ok && value == 16'h0000;
    read(ADDR_SSC_GAIN, value);
    ok = ok && value == 16'h2536;
    read(ADDR_WARM_FREQ, value);
    ok = ok && value == 16'h0000;
    read(ADDR_WARM_TRIM_DATA, value);
    ok = ok && value == 16'h2020;
    read(ADDR_WARM_TRIM_EDGE, value);
    ok = ok && value == 16'h2020 && !ssc && !warm && !relock && warm_phase == 6'd0;
    report("reset_values", ok && boost == 3'd6 && phase_gain_acq == 3'd6
           && phase_gain_trk == 3'd3 && freq_gain_acq == 2'd3 && freq_gain_trk == 2'd1
           && acq_time == 16'd3200 && !prbs_sel, $sformatf("last read %h", value));

    // writes and read-back, unused bits read zero
    write_word(ADDR_BOOST, 16'hFF25);
    write_word(ADDR_GAIN, 16'hFFFF);
    write_word(ADDR_ACQ_TIME, 16'd64);
    write_word(ADDR_PRBS, 16'hFFFF);
    read(ADDR_BOOST, value);
    ok = value == 16'h2D25;
    read(ADDR_GAIN, value);
    ok = ok && value == 16'h3377;
    read(ADDR_ACQ_TIME, value);
    ok = ok && value == 16'd64;
    read(ADDR_PRBS, value);
    report("write_read_back", ok && value == 16'h3F01 && prbs_sel && acq_time == 16'd64
           && warm_trim_ctle == 6'd63,
           $sformatf("last read %h", value));

    // boost follows the selected trace from the next word
    ok = boost == 3'd2;
    write_word(ADDR_MODE, 16'h0000);
    @(negedge clk);
    ok = ok && boost == 3'd5 && pulses == 1;
    write_word(ADDR_MODE, 16'h0001);
    @(negedge clk);
    report("boost_follows_mode", ok && boost == 3'd2 && pulses == 2,
           $sformatf("boost %0d pulses %0d", boost, pulses));
    write_word(ADDR_BOOST, 16'h0070);
    @(negedge clk);
    report("boost_follows_field", boost == 3'd7, $sformatf("boost %0d", boost));

    // status read-back
    read(ADDR_STATUS, value);
    ok = value == 16'hB5AB;
    read(ADDR_TRIM_DATA, value);
    ok = ok && value == 16'h0201;
    read(ADDR_TRIM_EDGE, value);
    ok = ok && value == 16'h3F03;
    read(ADDR_ERRORS, value);
    ok = ok && value == 16'hBEEF;
    read(ADDR_FREQ, value);
    ok = ok && value == 16'hD000;
    read(ADDR_CODE, value);
    report("status_read_back", ok && value == 16'h0232, $sformatf("last read %h", value));

    // control, spread-spectrum gains and the warm state, unused bits read zero
    write_word(ADDR_CONTROL, 16'hFFFF);
    ok = ssc && warm && relock && warm_phase == 6'd63 && ssc_pulses == 1;
    write_word(ADDR_CONTROL, 16'h2A07);
    ok = ok && ssc_pulses == 1 && warm_phase == 6'd42;
    write_word(ADDR_SSC_GAIN, 16'hFFFF);
    write_word(ADDR_WARM_FREQ, 16'hEB7C);
    write_word(ADDR_WARM_TRIM_DATA, 16'hFF15);
    write_word(ADDR_WARM_TRIM_EDGE, 16'h2A3F);
    read(ADDR_CONTROL, value);
    ok = ok && value == 16'h2A07;
    read(ADDR_SSC_GAIN, value);
    ok = ok && value == 16'h7777;
    read(ADDR_WARM_FREQ, value);
    ok = ok && value == 16'hEB7C && warm_freq == -16'sd5252;
    read(ADDR_WARM_TRIM_DATA, value);
    ok = ok && value == 16'h3F15;
    read(ADDR_WARM_TRIM_EDGE, value);
    report("control_read_back", ok && value == 16'h2A3F && warm_trim_de == 6'd21
           && warm_trim_do == 6'd63 && warm_trim_ee == 6'd63 && warm_trim_eo == 6'd42
           && ssc_freq_gain_acq == 3'd7, $sformatf("last read %h", value));

    // a control write strobes ssc_change only when it changes ssc
    write_word(ADDR_CONTROL, 16'h0006);
    ok = ssc_pulses == 2 && !ssc;
    write_word(ADDR_CONTROL, 16'h0002);
    report("ssc_change_strobe", ok && ssc_pulses == 2 && pulses == 2,
           $sformatf("ssc pulses %0d mode pulses %0d", ssc_pulses, pulses));

    // status registers ignore writes
    write_word(ADDR_ERRORS, 16'h1234);
    read(ADDR_ERRORS, value);
    report("status_read_only", value == 16'hBEEF && pulses == 2, $sformatf("%h", value));

    // the configuration reset restores every field
    cfg_reset_n = 1'b0;
    #10;
    cfg_reset_n = 1'b1;
    read(ADDR_GAIN, value);
    read(ADDR_CONTROL, value);
    ok = value == 16'h0000;
    read(ADDR_WARM_TRIM_EDGE, value);
    ok = ok && value == 16'h2020;
    read(ADDR_PRBS, value);
    ok = ok && value == 16'h2000;
    read(ADDR_GAIN, value);
    report("reset_restores", ok && value == 16'h1336 && boost == 3'd6 && acq_time == 16'd3200,
           $sformatf("gain %h boost %0d", value, boost));

    $display("done");
    $finish(0);
  end

endmodule

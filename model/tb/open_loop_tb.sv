// Open-loop testbench of the lane model: interpolator codes, trims, boost and cal from plusargs
`timescale 1ps / 1fs
module open_loop_tb;

  logic [5:0]  code_d, code_e;
  logic [17:0] pi_d, pi_e, decoded_d, decoded_e;
  logic [5:0]  trim, trim_ctle;
  logic [2:0]  boost;
  logic        cal;
  logic [3:0]  q_de, q_do, q_ee, q_eo;
  logic        ck1g6;
  logic        running;
  logic        unknown_d, unknown_e;

  int  words_fd, code, step, steps, trim_code, ctle_code, boost_code;
  real run_ns, step_from_ns, step_every_ns, cal_until_ns, unknown_at_ns, boost_at_ns;
  int  boost_later;
  string path;

  pi_decoder decoder_d (.code(code_d), .ctl(decoded_d));
  pi_decoder decoder_e (.code(code_e), .ctl(decoded_e));

  assign pi_d = unknown_d ? 18'bx : decoded_d;
  assign pi_e = unknown_e ? 18'bx : decoded_e;

  rx_model model (
    .pi_d(pi_d), .pi_e(pi_e),
    .trim_de(trim), .trim_do(trim), .trim_ee(trim), .trim_eo(trim), .trim_ctle(trim_ctle),
    .boost(boost), .cal(cal), .lane_running(running),
    .q_de(q_de), .q_do(q_do), .q_ee(q_ee), .q_eo(q_eo),
    .ck1g6(ck1g6)
  );

  // settings
  initial begin
    code = 16;
    void'($value$plusargs("code_d=%d", code));
    code_d = code[5:0];
    code_e = 6'(code + 16);
    trim_code = 32;
    void'($value$plusargs("trim=%d", trim_code));
    trim = trim_code[5:0];
    ctle_code = 32;
    void'($value$plusargs("trim_ctle=%d", ctle_code));
    trim_ctle = ctle_code[5:0];
    boost_code = 6;
    void'($value$plusargs("boost=%d", boost_code));
    boost = boost_code[2:0];
    cal_until_ns = 0;
    void'($value$plusargs("cal_until_ns=%f", cal_until_ns));
    cal = cal_until_ns > 0;
    running = 1'b1;
    unknown_d = 1'b0;
    unknown_e = 1'b0;
    run_ns = 100;
    void'($value$plusargs("run_ns=%f", run_ns));

    words_fd = 0;
    if ($value$plusargs("words=%s", path)) begin
      words_fd = $fopen(path, "w");
      if (words_fd == 0) $fatal(1, "open_loop_tb: cannot write '%s'", path);
    end
  end

  // cal release
  initial begin
    #1;
    if (cal_until_ns > 0) begin
      #(1000.0 * cal_until_ns - $realtime);
      cal = 1'b0;
    end
  end

  // Code steps: both interpolators move together, so that the edge code stays 16 above the data code.
  initial begin
    #1;
    step = 0;
    void'($value$plusargs("step=%d", step));
    steps = 0;
    void'($value$plusargs("steps=%d", steps));
    step_from_ns = 20;
    void'($value$plusargs("step_from_ns=%f", step_from_ns));
    step_every_ns = 1.25;
    void'($value$plusargs("step_every_ns=%f", step_every_ns));
    if (step != 0 && steps > 0) begin
      #(1000.0 * step_from_ns - $realtime);
      repeat (steps) begin
        code_d = 6'(code_d + step);
        code_e = 6'(code_e + step);
        #(1000.0 * step_every_ns);
      end
    end
  end

  // faults: +unknown_at_ns turns one input unknown, pi_d unless +unknown=NAME names another
  initial begin
    string name;
    #1;
    if ($value$plusargs("unknown_at_ns=%f", unknown_at_ns)) begin
      name = "pi_d";
      void'($value$plusargs("unknown=%s", name));
      #(1000.0 * unknown_at_ns - $realtime);
      if (name == "pi_d") unknown_d = 1'b1;
      else if (name == "pi_e") unknown_e = 1'b1;
      else if (name == "trim") trim = 6'bx;
      else if (name == "trim_ctle") trim_ctle = 6'bx;
      else if (name == "boost") boost = 3'bx;
      else if (name == "cal") cal = 1'bx;
      else if (name == "running") running = 1'bx;
      else $fatal(1, "open_loop_tb: +unknown=%s names no input", name);
    end
  end

  initial begin
    #1;
    if ($value$plusargs("boost_at_ns=%f", boost_at_ns) && $value$plusargs("boost_later=%d", boost_later)) begin
      #(1000.0 * boost_at_ns - $realtime);
      boost = boost_later[2:0];
    end
  end

  // capture as the logic does, on the rising edge of ck1g6
  always @(posedge ck1g6)
    if (words_fd != 0) $fwrite(words_fd, "%.3f %h\n", $realtime, {q_eo, q_ee, q_do, q_de});

  initial begin
    #1;
    #(1000.0 * run_ns - $realtime);
    if (words_fd != 0) $fclose(words_fd);
    $finish;
  end

endmodule

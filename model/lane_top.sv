// Closed-loop bench of the lane model and the clock-recovery logic, with its scenario from plusargs
`timescale 1ps / 1fs
module lane_top
  import cdr_pkg::ADDR_STATUS;
();

  localparam int MAX_EVENTS = 16;

  logic        cfg_rst_n, rst_n;
  logic [3:0]  reg_addr;
  logic [15:0] reg_wdata, reg_rdata;
  logic        reg_write;

  logic [17:0] pi_d, pi_e;
  logic [5:0]  trim_de, trim_do, trim_ee, trim_eo, trim_ctle;
  logic [2:0]  boost;
  logic        cal, ck1g6, word_clk;
  logic [3:0]  q_de, q_do, q_ee, q_eo;

  logic [15:0] data;
  logic [5:0]  code_d, code_e;
  logic [15:0] freq;
  logic [2:0]  state;
  logic        cal_flag, checker_lock;
  logic [15:0] checker_errors;

  int    record_fd = 0;
  real   run_ns, cfg_release_ns, rst_release_ns;
  string record_path;
  string scenario_keys [18] = '{"params", "trace", "ppm", "pattern", "seed", "noise_mv", "jitter_ui", "sj_uipp",
                                "sj_mhz", "sj_from_ns", "code_offset_d", "code_offset_from_ns", "ssc_khz", "ssc_ppm",
                                "ssc_start", "far_phase_ui", "max_step", "ctle_offset_mv"};

  rx_model model (
    .pi_d(pi_d), .pi_e(pi_e),
    .trim_de(trim_de), .trim_do(trim_do), .trim_ee(trim_ee), .trim_eo(trim_eo), .trim_ctle(trim_ctle),
    .boost(boost), .cal(cal), .lane_running(rst_n && cfg_rst_n),
    .q_de(q_de), .q_do(q_do), .q_ee(q_ee), .q_eo(q_eo),
    .ck1g6(ck1g6)
  );

  cdr_logic lane_logic (
    .ck1g6(ck1g6), .cfg_rst_n(cfg_rst_n), .rst_n(rst_n),
    .q_de(q_de), .q_do(q_do), .q_ee(q_ee), .q_eo(q_eo),
    .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_write(reg_write),
    .word_clk(word_clk), .reg_rdata(reg_rdata),
    .pi_d(pi_d), .pi_e(pi_e),
    .trim_de(trim_de), .trim_do(trim_do), .trim_ee(trim_ee), .trim_eo(trim_eo), .trim_ctle(trim_ctle),
    .boost(boost), .cal(cal),
    .data(data), .code_d(code_d), .code_e(code_e), .freq(freq), .state(state),
    .cal_flag(cal_flag), .checker_lock(checker_lock), .checker_errors(checker_errors)
  );

  function automatic void note(string what);
    $fwrite(record_fd, "event %.3f %s\n", $realtime, what);
  endfunction

  function automatic void wait_check(real at_ns, string what);
    if (1000.0 * at_ns < $realtime)
      $fatal(1, "lane_top: %s at %.3f ns lies in the past (now %.3f ns)", what, at_ns, $realtime / 1000.0);
  endfunction

  // A two-state simulation has no unknown power-up state. The bench runs with every variable
  // starting at 1 (+verilator+rand+reset+1) and drops cfg_rst_n at 1 ps, so that every
  // asynchronous reset in the logic sees its falling edge.
  initial begin
    string text;
    cfg_rst_n = 1'b1;
    rst_n = 1'b0;
    reg_addr = ADDR_STATUS;
    reg_wdata = '0;
    reg_write = 1'b0;

    if (!$value$plusargs("record=%s", record_path)) $fatal(1, "lane_top: +record=FILE is required");
    record_fd = $fopen(record_path, "w");
    if (record_fd == 0) $fatal(1, "lane_top: cannot write '%s'", record_path);
    run_ns = 28000;
    void'($value$plusargs("run_ns=%f", run_ns));
    cfg_release_ns = 10;
    void'($value$plusargs("cfg_release_ns=%f", cfg_release_ns));
    rst_release_ns = 100;
    void'($value$plusargs("rst_release_ns=%f", rst_release_ns));
    if (cfg_release_ns <= 0 || rst_release_ns < cfg_release_ns || run_ns <= rst_release_ns)
      $fatal(1, "lane_top: needs 0 < cfg_release_ns <= rst_release_ns < run_ns");

    $fwrite(record_fd, "# lane_top record of the lane model closed around cdr_logic\n");
    $fwrite(record_fd, "run run_ns %.3f\n", run_ns);
    foreach (scenario_keys[i]) begin
      if ($value$plusargs({scenario_keys[i], "=%s"}, text))
        $fwrite(record_fd, "run %s %s\n", scenario_keys[i], text);
    end
    $fwrite(record_fd, "columns time_ps data code_d code_e freq state cal cal_flag trim_de trim_do trim_ee trim_eo trim_ctle boost checker_lock checker_errors status pi_d_code\n");
    #1;
    cfg_rst_n = 1'b0;
    note("cfg_rst_n 0");
    note("rst_n 0");

    #(1000.0 * cfg_release_ns - $realtime);
    cfg_rst_n = 1'b1;
    note("cfg_rst_n 1");
  end

  // rst_n: released once, then pulsed low as +rst_pulseN=AT_NS,WIDTH_NS asks
  initial begin
    real at_ns, width_ns;
    string text;
    #1;
    #(1000.0 * rst_release_ns - $realtime);
    rst_n = 1'b1;
    note("rst_n 1");
    for (int i = 0; i < MAX_EVENTS; i++) begin
      if (!$value$plusargs($sformatf("rst_pulse%0d=%%s", i), text)) continue;
      if ($sscanf(text, "%f,%f", at_ns, width_ns) != 2 || width_ns <= 0)
        $fatal(1, "lane_top: +rst_pulse%0d=%s is not AT_NS,WIDTH_NS", i, text);
      wait_check(at_ns, $sformatf("rst_pulse%0d", i));
      #(1000.0 * at_ns - $realtime);
      rst_n = 1'b0;
      note("rst_n 0");
      #(1000.0 * width_ns);
      rst_n = 1'b1;
      note("rst_n 1");
    end
  end

  // register writes, +writeN=ADDR,DATA,AT_NS in the order of N, each one word long
  initial begin
    int addr, value;
    real at_ns;
    string text;
    #2;
    wait (cfg_rst_n);
    for (int i = 0; i < MAX_EVENTS; i++) begin
      if (!$value$plusargs($sformatf("write%0d=%%s", i), text)) continue;
      if ($sscanf(text, "%d,%d,%f", addr, value, at_ns) != 3 || addr < 0 || addr > 15 || value < 0 || value > 65535)
        $fatal(1, "lane_top: +write%0d=%s is not ADDR,DATA,AT_NS", i, text);
      wait_check(at_ns, $sformatf("write%0d", i));
      #(1000.0 * at_ns - $realtime);
      @(negedge word_clk);
      reg_addr = addr[3:0];
      reg_wdata = value[15:0];
      reg_write = 1'b1;
      note($sformatf("write %0d %0d", addr, value));
      @(negedge word_clk);
      reg_write = 1'b0;
      reg_addr = ADDR_STATUS;
    end
  end

  // One record a word. Between writes the register port reads the status register, which
  // comes back a word late.
  always @(posedge word_clk)
    if (record_fd != 0)
      $fwrite(record_fd, "word %.3f %h %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %h %0d\n", $realtime,
              data, code_d, code_e, $signed(freq), state, cal, cal_flag, trim_de, trim_do, trim_ee, trim_eo, trim_ctle,
              boost, checker_lock, checker_errors, reg_rdata, rx_model_pkg::pi_code(pi_d));

  initial begin
    #1;
    #(1000.0 * run_ns - $realtime);
    $fwrite(record_fd, "end %.3f\n", $realtime);
    $fclose(record_fd);
    record_fd = 0;
    $finish;
  end

endmodule

// PRBS checker: lock on both patterns, exact error counts, and no lock on dead or inverted data
`timescale 1ps / 1fs
module tb_prbs_checker;
  import cdr_pkg::*;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        enable = 1'b0;
  logic        prbs_sel = 1'b0;
  logic [15:0] data = '0;
  logic        lock;
  logic [15:0] errors;

  logic [30:0] pattern_state;
  bit          ever_locked;

  prbs_checker dut (.*);

  always #625 clk = ~clk;

  always @(posedge clk) begin
    #1;
    if (lock) ever_locked = 1'b1;
  end

  // data[0] is the oldest bit
  function automatic logic [15:0] pattern_word(logic long_pattern);
    logic [15:0] word;
    for (int i = 0; i < 16; i++) begin
      word[i] = long_pattern ? pattern_state[30] ^ pattern_state[27]
                             : pattern_state[6] ^ pattern_state[5];
      pattern_state = {pattern_state[29:0], word[i]};
    end
    return word;
  endfunction

  task automatic restart(input logic long_pattern);
    @(negedge clk);
    enable = 1'b0;
    prbs_sel = long_pattern;
    @(negedge clk);
    enable = 1'b1;
    ever_locked = 1'b0;
  endtask

  task automatic send(input logic [15:0] word);
    data = word;
    @(negedge clk);
  endtask

  task automatic report(input string name, input bit passed, input string detail);
    if (passed) $display("pass %s", name);
    else $display("fail %s %s", name, detail);
  endtask

  int words_to_lock;
  bit ok;

  initial begin
    pattern_state = 31'h7FFF_FFFF;
    #100;
    rst_n = 1'b1;

    // held off while disabled
    repeat (40) send(pattern_word(1'b0));
    report("held_off", !lock && errors == 0 && !ever_locked, $sformatf("errors %0d", errors));

    // PRBS7 locks within a few words and stays clean
    restart(1'b0);
    words_to_lock = 0;
    while (!lock && words_to_lock < 100) begin
      send(pattern_word(1'b0));
      words_to_lock++;
    end
    $display("value prbs7_lock_words %0d", words_to_lock);
    repeat (200) send(pattern_word(1'b0));
    report("prbs7_lock", lock && errors == 0 && words_to_lock <= 20,
           $sformatf("lock %0b errors %0d after %0d words", lock, errors, words_to_lock));

    // one flipped bit is one error
    send(pattern_word(1'b0) ^ 16'h0100);
    repeat (20) send(pattern_word(1'b0));
    report("single_error", lock && errors == 1, $sformatf("lock %0b errors %0d", lock, errors));

    // three errored words keep the lock, the fourth drops it
    repeat (3) send(pattern_word(1'b0) ^ 16'h0001);
    ok = lock;
    send(pattern_word(1'b0) ^ 16'h0001);
    #1300;
    report("unlock_after_four", ok && !lock && errors == 5, $sformatf("errors %0d", errors));

    // a slipped bit loses lock, then the checker seeds again and locks
    repeat (40) send(pattern_word(1'b0));
    ok = lock;
    pattern_state = {pattern_state[29:0], pattern_state[6] ^ pattern_state[5]};
    repeat (8) send(pattern_word(1'b0));
    ok = ok && !lock;
    repeat (40) send(pattern_word(1'b0));
    report("slip_relock", ok && lock, $sformatf("lock %0b", lock));

    // PRBS31 locks
    restart(1'b1);
    words_to_lock = 0;
    while (!lock && words_to_lock < 100) begin
      send(pattern_word(1'b1));
      words_to_lock++;
    end
    $display("value prbs31_lock_words %0d", words_to_lock);
    repeat (200) send(pattern_word(1'b1));
    report("prbs31_lock", lock && errors == 0 && words_to_lock <= 20,
           $sformatf("lock %0b errors %0d", lock, errors));

    // each checker refuses the other pattern
    restart(1'b1);
    repeat (300) send(pattern_word(1'b0));
    report("prbs7_on_prbs31_no_lock", !ever_locked, "locked");
    restart(1'b0);
    repeat (300) send(pattern_word(1'b1));
    report("prbs31_on_prbs7_no_lock", !ever_locked, "locked");

    // dead lanes: every bit beyond the longest run counts
    restart(1'b0);
    repeat (50) send(16'h0000);
    report("prbs7_all_zero", !ever_locked && errors == 16 * 50 - 6,
           $sformatf("errors %0d", errors));
    restart(1'b0);
    repeat (50) send(16'hFFFF);
    report("prbs7_all_one", !ever_locked && errors == 16 * 50 - 7,
           $sformatf("errors %0d", errors));
    restart(1'b1);
    repeat (50) send(16'h0000);
    report("prbs31_all_zero", !ever_locked && errors == 16 * 50 - 30,
           $sformatf("errors %0d", errors));
    restart(1'b1);
    repeat (50) send(16'hFFFF);
    report("prbs31_all_one", !ever_locked && errors == 16 * 50 - 31,
           $sformatf("errors %0d", errors));

    // inverted data never lock
    restart(1'b0);
    repeat (300) send(~pattern_word(1'b0));
    report("prbs7_inverted", !ever_locked, "locked");
    restart(1'b1);
    repeat (300) send(~pattern_word(1'b1));
    report("prbs31_inverted", !ever_locked, "locked");

    // runs one bit longer than PRBS7 allows count once a word, the longest allowed never
    restart(1'b0);
    repeat (2) send(16'b0101_0000_0001_0101);
    report("prbs7_zero_run_of_seven", errors == 2, $sformatf("errors %0d", errors));
    restart(1'b0);
    repeat (2) send(16'b0001_1111_1110_0001);
    report("prbs7_one_run_of_eight", errors == 2, $sformatf("errors %0d", errors));
    restart(1'b0);
    repeat (2) send(16'b0110_0000_0111_1111);
    report("prbs7_longest_runs_clean", errors == 0, $sformatf("errors %0d", errors));

    $display("done");
    $finish(0);
  end

endmodule

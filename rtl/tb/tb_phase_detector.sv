// Phase detector votes on words with known data and edge samples
`timescale 1ps / 1fs
module tb_phase_detector;

  logic              clk = 1'b0;
  logic              rst_n = 1'b0;
  logic [7:0]        data_even, data_odd, edge_even, edge_odd;
  logic [15:0]       data;
  logic signed [1:0] error;
  logic              previous_last_edge;
  int                failures = 0;

  phase_detector dut (.*);

  always #625 clk = ~clk;

  // Loads a word of data bits d and their edge samples e. Bit e[15] goes out with the next word.
  task automatic load(input logic [15:0] d, input logic [15:0] e);
    for (int m = 0; m < 8; m++) begin
      data_odd[m] = d[2 * m];
      data_even[m] = d[2 * m + 1];
      edge_odd[m] = e[2 * m];
      if (m < 7) edge_even[m + 1] = e[2 * m + 1];
    end
    edge_even[0] = previous_last_edge;
    previous_last_edge = e[15];
  endtask

  // Returns the error voted on a word, then clocks the word in.
  task automatic vote(input logic [15:0] d, input logic [15:0] e, output logic signed [1:0] result);
    @(negedge clk);
    load(d, e);
    #1;
    if (data !== d) begin
      if (failures == 0) $display("fail data_order %h against %h", data, d);
      failures++;
    end
    result = error;
    @(posedge clk);
    #1;
  endtask

  task automatic expect_error(input string name, input logic signed [1:0] got,
                              input logic signed [1:0] want);
    if (got === want) begin
      $display("pass %s", name);
    end else begin
      $display("fail %s error %0d, expected %0d", name, got, want);
    end
  endtask

  logic signed [1:0] result, wrap_first, wrap_second;
  logic [15:0] d;

  initial begin
    data_even = '0;
    data_odd = '0;
    edge_even = '0;
    edge_odd = '0;
    previous_last_edge = 1'b0;
    #100;
    rst_n = 1'b1;

    // quiet words
    vote(16'h0000, 16'h0000, result);
    vote(16'h0000, 16'h0000, result);
    expect_error("quiet", result, 2'sd0);

    // no transition, so edges alone never vote
    vote(16'h0000, 16'hA5C3, result);
    vote(16'h0000, 16'h0000, result);
    expect_error("no_transition", result, 2'sd0);

    // every edge taken before its transition: early, the code must rise
    d = 16'h5555;
    vote(d, d, result);
    expect_error("all_early", result, 2'sd1);

    // every edge taken after its transition: late
    vote(d, {1'b1, d[15:1]}, result);
    expect_error("all_late", result, -2'sd1);

    // five early against three late, and the reverse, and four against four
    vote(16'h0000, 16'h0000, result);
    d = 16'b0101_0101_0000_0000;
    vote(d, mixed_edges(d, 5, 3), result);
    expect_error("five_early_three_late", result, 2'sd1);
    vote(d, mixed_edges(d, 3, 5), result);
    expect_error("three_early_five_late", result, -2'sd1);
    vote(d, mixed_edges(d, 4, 4), result);
    expect_error("four_each", result, 2'sd0);

    // The detector after d[15] votes with the next word: d[15] = 1, next d[0] = 0, and the
    // edge between them arrives as the next word's first edge sample.
    vote(16'hFFFF, 16'hFFFF, result);
    vote(16'hFFFF, 16'h7FFF, wrap_first);
    vote(16'h0000, 16'h0000, wrap_second);
    expect_error("wrap_not_in_own_word", wrap_first, 2'sd0);
    expect_error("wrap_late_next_word", wrap_second, -2'sd1);

    vote(16'hFFFF, 16'hFFFF, result);
    vote(16'hFFFF, 16'hFFFF, wrap_first);
    vote(16'h0000, 16'h0000, wrap_second);
    expect_error("wrap_early_next_word", wrap_second, 2'sd1);

    // lane reset clears the held d[15], so no wrap vote follows it
    vote(16'hFFFF, 16'hFFFF, result);
    rst_n = 1'b0;
    #10;
    rst_n = 1'b1;
    vote(16'h0000, 16'h0000, result);
    expect_error("reset_clears_held_bit", result, 2'sd0);

    if (failures == 0) $display("pass data_order");
    $display("done");
    $finish(0);
  end

  // Edges for the transitions of d, the first EARLY of them early and the next LATE late.
  function automatic logic [15:0] mixed_edges(logic [15:0] d, int early, int late);
    logic [15:0] e;
    int seen;
    e = d;
    seen = 0;
    for (int i = 0; i < 15; i++) begin
      if (d[i] != d[i + 1]) begin
        if (seen >= early && seen < early + late) e[i] = d[i + 1];
        seen++;
      end
    end
    e[15] = d[15];
    return e;
  endfunction

endmodule

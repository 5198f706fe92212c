// Loads of one to four codes from every code, through the loop filter's walk and pi_control
`timescale 1ps / 1fs
module tb_pi_steps;
  import cdr_pkg::*;

  logic                        clk = 1'b0;
  logic                        cfg_reset_n = 1'b0;
  logic                        load = 1'b0;
  logic [CODE_BITS-1:0]        load_phase = '0;
  logic signed [FREQ_BITS-1:0] freq;
  logic [CODE_BITS-1:0]        code_d, code_d_next, code_e, code_e_next;
  logic                        arrived;
  logic [17:0]                 pi_d, pi_e;

  // the walk is the same multi-code step that the spread-spectrum loop takes
  loop_filter filter (
    .clk, .cfg_reset_n, .rst_n(cfg_reset_n), .enable(1'b0), .ssc(1'b1), .walk(1'b1), .load,
    .load_phase, .load_freq(16'sd0), .preset(1'b0), .error(2'sd0), .phase_gain(3'd6),
    .freq_gain(3'd0), .freq, .code(code_d), .code_next(code_d_next), .arrived
  );

  assign code_e = code_d + 6'd16;
  assign code_e_next = code_d_next + 6'd16;

  pi_control dut (.clk, .cfg_reset_n, .code_d, .code_d_next, .code_e, .code_e_next, .pi_d, .pi_e);

  always #625 clk = ~clk;

  task automatic report(input string name, input bit passed, input string detail);
    if (passed) $display("pass %s", name);
    else $display("fail %s %s", name, detail);
  endtask

  // Phase of a control word. The cells are equal, so a partial word that a rank catches is
  // read by its count of steered cells; STRICT also asks for a thermometer, as the model does.
  function automatic int render(logic [17:0] lines, bit strict);
    int steered;
    steered = 0;
    for (int i = 0; i < 16; i++) steered += lines[i];
    if (strict && lines[15:0] != 16'((32'd1 << steered) - 1)) return -1;
    if (steered == 0) return lines[16] ? 32 : 0;
    if (steered == 16) return lines[17] ? 48 : 16;
    case (lines[17:16])
      2'b00: return steered;
      2'b01: return 32 - steered;
      2'b11: return 32 + steered;
      default: return 64 - steered;
    endcase
  endfunction

  // CODE lies on the short way from OLD to NEW, ends included
  function automatic bit between(int old, int new_code, int code);
    int span, offset;
    span = (new_code - old + 64) % 64;
    offset = (code - old + 64) % 64;
    if (span > 32) begin
      span = 64 - span;
      offset = (old - code + 64) % 64;
    end
    return offset <= span;
  endfunction

  // A step moves at most four codes and passes no quadrant boundary before its end.
  function automatic bit legal(int old, int new_code);
    int span, direction;
    span = (new_code - old + 64) % 64;
    direction = 1;
    if (span > 32) begin
      span = 64 - span;
      direction = -1;
    end
    if (span > SLEW_CODES_FAST) return 1'b0;
    for (int n = 1; n < span; n++) if ((old + direction * n + 64) % 16 == 0) return 1'b0;
    return 1'b1;
  endfunction

  // fault kinds, each counted for d and e
  localparam int THERMOMETER = 0;
  localparam int EDGES = 1;
  localparam int SIGNS = 2;
  localparam int STEP = 3;
  localparam int BETWEEN = 4;
  localparam int SETTLED = 5;
  localparam int KINDS = 6;

  string kind_names [KINDS] = '{"thermometer", "edges", "signs", "step", "between", "settled"};
  int    faults [KINDS][2];
  string first_fault [KINDS][2];
  bit    seen_step [64][9];
  int    subsets_checked;

  // 1 to 4 for steps up, 5 to 8 for steps down, 0 for a longer one
  function automatic int step_index(int old, int new_code);
    int span;
    span = (new_code - old + 64) % 64;
    if (span >= 1 && span <= 4) return span;
    if (span >= 60) return 4 + 64 - span;
    return 0;
  endfunction

  task automatic fault(input int kind, input int side, input string detail);
    if (faults[kind][side] == 0) first_fault[kind][side] = detail;
    faults[kind][side]++;
  endtask

  // Every word that a rank could catch between PREVIOUS and PRESENT: all subsets of up to eight
  // changing lines, otherwise each prefix, suffix and single line in line order.
  task automatic check_change(input int side, input logic [17:0] previous, input logic [17:0] present);
    logic [17:0] changed, caught;
    int lines [16];
    int old, new_code, count;
    old = render(previous, 1'b1);
    new_code = render(present, 1'b1);
    changed = previous ^ present;
    count = 0;
    for (int i = 0; i < 16; i++) begin
      if (changed[i]) begin
        lines[count] = i;
        count++;
      end
    end

    if (old < 0 || new_code < 0) begin
      fault(THERMOMETER, side, $sformatf("%0.1f ps: %05h to %05h", $realtime, previous, present));
      return;
    end

    // steering on the falling edge, signs on the rising edge over an idle pair
    if (changed[15:0] != '0 && (clk !== 1'b0 || changed[17:16] != '0))
      fault(EDGES, side, $sformatf("%0.1f ps: steering moved with clk %b", $realtime, clk));
    if (changed[16] && !(clk === 1'b1 && previous[15:0] == 16'hFFFF && present[15:0] == 16'hFFFF))
      fault(SIGNS, side, $sformatf("%0.1f ps: I sign moved over %04h", $realtime, previous[15:0]));
    if (changed[17] && !(clk === 1'b1 && previous[15:0] == 16'h0000 && present[15:0] == 16'h0000))
      fault(SIGNS, side, $sformatf("%0.1f ps: Q sign moved over %04h", $realtime, previous[15:0]));

    if (!legal(old, new_code))
      fault(STEP, side, $sformatf("%0.1f ps: step %0d to %0d", $realtime, old, new_code));
    if (side == 0 && old != new_code) seen_step[old][step_index(old, new_code)] = 1'b1;

    if (count <= 8) begin
      for (int subset = 1; subset < (1 << count) - 1; subset++) begin
        caught = previous;
        for (int k = 0; k < count; k++) if (subset[k]) caught[lines[k]] = present[lines[k]];
        subsets_checked++;
        if (!between(old, new_code, render(caught, 1'b0)))
          fault(BETWEEN, side, $sformatf("%0.1f ps: %05h caught between %0d and %0d reads %0d",
                                              $realtime, caught, old, new_code, render(caught, 1'b0)));
      end
    end else begin
      for (int k = 1; k < count; k++) begin
        caught = previous;
        for (int m = 0; m < k; m++) caught[lines[m]] = present[lines[m]];
        if (!between(old, new_code, render(caught, 1'b0)))
          fault(BETWEEN, side, $sformatf("%0.1f ps: prefix %05h reads %0d", $realtime, caught,
                                              render(caught, 1'b0)));
        caught = previous;
        for (int m = k; m < count; m++) caught[lines[m]] = present[lines[m]];
        if (!between(old, new_code, render(caught, 1'b0)))
          fault(BETWEEN, side, $sformatf("%0.1f ps: suffix %05h reads %0d", $realtime, caught,
                                              render(caught, 1'b0)));
        caught = previous;
        caught[lines[k]] = present[lines[k]];
        if (!between(old, new_code, render(caught, 1'b0)))
          fault(BETWEEN, side, $sformatf("%0.1f ps: line %0d alone reads %0d", $realtime,
                                              lines[k], render(caught, 1'b0)));
      end
    end
  endtask

  logic [17:0] last_d, last_e;
  bit watching = 1'b0;

  always @(pi_d) begin
    if (watching) check_change(0, last_d, pi_d);
    last_d = pi_d;
  end

  always @(pi_e) begin
    if (watching) check_change(1, last_e, pi_e);
    last_e = pi_e;
  end

  // half a word present each code change the lines render the code sent
  always @(negedge clk) begin
    #1;
    if (watching && render(pi_d, 1'b1) != int'(code_d))
      fault(SETTLED, 0, $sformatf("%0.1f ps: lines render %0d for code %0d", $realtime,
                                    render(pi_d, 1'b1), code_d));
    if (watching && render(pi_e, 1'b1) != int'(code_e))
      fault(SETTLED, 1, $sformatf("%0.1f ps: lines render %0d for code %0d", $realtime,
                                    render(pi_e, 1'b1), code_e));
  end

  task automatic go(input int target);
    @(negedge clk);
    load = 1'b1;
    load_phase = 6'(target);
    @(negedge clk);
    load = 1'b0;
    for (int n = 0; n < 20 && !arrived; n++) @(negedge clk);
    repeat (2) @(negedge clk);
  endtask

  int missing;

  initial begin
    subsets_checked = 0;
    #3000;
    cfg_reset_n = 1'b1;
    repeat (3) @(negedge clk);
    watching = 1'b1;

    for (int start = 0; start < 64; start++) begin
      for (int size = 1; size <= SLEW_CODES_FAST; size++) begin
        go(start);
        go((start + size) % 64);
        go(start);
        go((start - size + 64) % 64);
      end
    end

    // every legal step of one to four codes, up and down from every code, was taken
    missing = 0;
    for (int start = 0; start < 64; start++) begin
      for (int size = 1; size <= SLEW_CODES_FAST; size++) begin
        if (legal(start, (start + size) % 64) && !seen_step[start][size]) missing++;
        if (legal(start, (start - size + 64) % 64) && !seen_step[start][4 + size]) missing++;
      end
    end
    report("every_step_taken", missing == 0, $sformatf("%0d steps never taken", missing));
    $display("value subsets_checked %0d", subsets_checked);

    for (int kind = 0; kind < KINDS; kind++) begin
      for (int side = 0; side < 2; side++) begin
        report({kind_names[kind], side ? "_e" : "_d"}, faults[kind][side] == 0,
               $sformatf("%0d faults, first %s", faults[kind][side], first_fault[kind][side]));
      end
    end
    $display("done");
    $finish(0);
  end

endmodule

// Bang-bang phase detector array and majority vote, once a word.
// Data bit d[i] is followed half a UI later by edge sample e[i]. A transition between d[i]
// and d[i+1] votes late when e[i] differs from d[i] and early when it differs from d[i+1].
// The detector after d[15] needs the next word's e[15] and d[0], so it votes one word later
// from the held d[15]. The error, the sign of early minus late, is left unregistered because
// the loop filter takes it in the same word; early moves the code up.
`timescale 1ps / 1fs
module phase_detector (
  input  logic              clk,
  input  logic              rst_n,
  input  logic [7:0]        data_even,
  input  logic [7:0]        data_odd,
  input  logic [7:0]        edge_even,
  input  logic [7:0]        edge_odd,
  output logic [15:0]       data,
  output logic signed [1:0] error
);

  logic [14:0] edges;
  logic        held_data;
  logic [15:0] transition, early, late;
  logic [4:0]  early_count, late_count;

  // sample order within a word
  always_comb begin
    for (int m = 0; m < 8; m++) begin
      data[2 * m] = data_odd[m];
      data[2 * m + 1] = data_even[m];
      edges[2 * m] = edge_odd[m];
    end
    for (int m = 0; m < 7; m++) begin
      edges[2 * m + 1] = edge_even[m + 1];
    end
  end

  // unit detectors, the last one for the previous word's d[15]
  assign transition = {held_data ^ data[0], data[14:0] ^ data[15:1]};
  assign late = transition & {held_data ^ edge_even[0], data[14:0] ^ edges[14:0]};
  assign early = transition & {edge_even[0] ^ data[0], edges[14:0] ^ data[15:1]};

  // vote
  always_comb begin
    early_count = '0;
    late_count = '0;
    for (int i = 0; i < 16; i++) begin
      early_count += 5'(early[i]);
      late_count += 5'(late[i]);
    end
  end

  always_comb begin
    if (early_count > late_count) error = 2'sd1;
    else if (late_count > early_count) error = -2'sd1;
    else error = 2'sd0;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) held_data <= 1'b0;
    else held_data <= data[15];
  end

endmodule

// Captures the four deserialised streams on ck1g6 and assembles them into words.
// Each stream is taken 1:2: the last two captures form one word on every rising edge of
// the word clock, which comes half a ck1g6 period after a capture. Bit m of a stream word
// is q[m] of the older capture for m < 4 and q[m-4] of the newer one otherwise.
`timescale 1ps / 1fs
module word_assembly (
  input  logic       ck1g6,
  input  logic       word_clk,
  input  logic       ck_reset_n,
  input  logic       cfg_reset_n,
  input  logic [3:0] q_de,
  input  logic [3:0] q_do,
  input  logic [3:0] q_ee,
  input  logic [3:0] q_eo,
  output logic [7:0] data_even,
  output logic [7:0] data_odd,
  output logic [7:0] edge_even,
  output logic [7:0] edge_odd
);

  logic [15:0] newer, older;

  // 1:2 on ck1g6
  always_ff @(posedge ck1g6 or negedge ck_reset_n) begin
    if (!ck_reset_n) begin
      newer <= '0;
      older <= '0;
    end else begin
      newer <= {q_eo, q_ee, q_do, q_de};
      older <= newer;
    end
  end

  // word register
  always_ff @(posedge word_clk or negedge cfg_reset_n) begin
    if (!cfg_reset_n) begin
      data_even <= '0;
      data_odd <= '0;
      edge_even <= '0;
      edge_odd <= '0;
    end else begin
      data_even <= {newer[3:0], older[3:0]};
      data_odd <= {newer[7:4], older[7:4]};
      edge_even <= {newer[11:8], older[11:8]};
      edge_odd <= {newer[15:12], older[15:12]};
    end
  end

endmodule

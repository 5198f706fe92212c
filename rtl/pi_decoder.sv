// Phase interpolator control decoder.
// Each 6-bit code maps to a thermometer count of unit cells steered to the Q pair
// and to the signs of the I and Q pairs. The count rises through even quadrants and
// falls through odd ones, so every code step moves exactly one cell, and a sign flips
// only at codes 0, 16, 32 and 48, where its own pair carries no current.
module pi_decoder (
  input  logic [5:0]  code,
  output logic [17:0] ctl
);

  logic [1:0] quadrant;
  logic [3:0] position;
  logic [4:0] steered;
  logic [15:0] lines;

  assign quadrant = code[5:4];
  assign position = code[3:0];

  // odd quadrants count down from 16
  assign steered = quadrant[0] ? 5'd16 - {1'b0, position} : {1'b0, position};

  always_comb begin
    for (int i = 0; i < 16; i++) begin
      lines[i] = (i < steered);
    end
  end

  // I sign for codes 16 to 47, Q sign for 32 to 63
  assign ctl = {quadrant[1], ^quadrant, lines};

endmodule

// Reset with asynchronous assertion and synchronous release
`timescale 1ps / 1fs
module reset_sync (
  input  logic clk,
  input  logic async_rst_n,
  output logic sync_rst_n
);

  logic release_meta;

  always_ff @(posedge clk or negedge async_rst_n) begin
    if (!async_rst_n) begin
      release_meta <= 1'b0;
      sync_rst_n <= 1'b0;
    end else begin
      release_meta <= 1'b1;
      sync_rst_n <= release_meta;
    end
  end

endmodule

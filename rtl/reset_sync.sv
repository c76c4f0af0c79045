`timescale 1ns/1fs

module reset_sync (
  input  logic clk,
  input  logic arst_n,
  output logic rst_n
);

  logic meta;

  // asserted at once, released on the second clock edge
  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n) {rst_n, meta} <= 2'b00;
    else         {rst_n, meta} <= {meta, 1'b1};

endmodule

`timescale 1ns/1fs

module fb_sampler (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [14:0] gray,
  output logic [14:0] count
);

  logic [14:0] meta, sampled;

  // each bit is synchronised alone: gray code moves one bit a step, so a sample is the old or the new count
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {sampled, meta} <= '0;
    else        {sampled, meta} <= {meta, gray};

  always_comb
    for (int i = 14; i >= 0; i--)
      count[i] = (i == 14) ? sampled[14] : (count[i + 1] ^ sampled[i]);

endmodule

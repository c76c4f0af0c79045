`timescale 1ns/1fs

module fb_counter (
  input  logic        fb,
  input  logic        rst_n,
  output logic [14:0] gray
);

  logic [14:0] count;

  always_ff @(posedge fb or negedge rst_n)
    if (!rst_n) begin
      count <= '0;
      gray  <= '0;
    end else begin
      count <= count + 15'd1;
      gray  <= (count + 15'd1) ^ ((count + 15'd1) >> 1);
    end

endmodule

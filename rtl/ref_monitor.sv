`timescale 1ns/1fs

module ref_monitor #(
  parameter int TIMEOUT_CYCLES = 100,
  parameter int RETURN_EDGES   = 4
) (
  input  logic pclk,
  input  logic rst_n,
  input  logic ref_div16,
  output logic ref_ok
);

  logic       ref_sync, ref_last;
  logic [7:0] idle;
  logic [2:0] edges;

  sync_bit u_sync (.clk(pclk), .rst_n, .d(ref_div16), .q(ref_sync));

  always_ff @(posedge pclk or negedge rst_n)
    if (!rst_n) begin
      ref_last <= 1'b0;
      idle     <= '0;
      edges    <= '0;
      ref_ok   <= 1'b0;
    end else begin
      ref_last <= ref_sync;
      if (ref_sync != ref_last) begin
        idle <= '0;
        if (edges != RETURN_EDGES[2:0]) edges <= edges + 3'd1;
        else                            ref_ok <= 1'b1;
      end else if (idle == TIMEOUT_CYCLES[7:0]) begin
        edges  <= '0;
        ref_ok <= 1'b0;
      end else begin
        idle <= idle + 8'd1;
      end
    end

endmodule

`timescale 1ns/1fs

module ref_port
  import pll_ctrl_pkg::*; (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        request,
  input  logic        request_write,
  input  logic [7:0]  request_addr,
  input  logic [31:0] read_value,
  input  logic        st_start_flag,
  output logic        acknowledge,
  output logic [31:0] rdata,
  output logic        load,
  output logic        st_start,
  output logic        trim_load
);

  logic request_sync, fresh;

  sync_bit u_request (.clk, .rst_n, .d(request), .q(request_sync));

  // address, write flag and the pclk configuration are held until the acknowledge returns, so they
  // are read here without synchronisers; the whole configuration is also taken once after reset
  assign load = fresh || (request_sync != acknowledge && request_write);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      acknowledge <= 1'b0;
      rdata       <= '0;
      st_start    <= 1'b0;
      trim_load   <= 1'b0;
      fresh       <= 1'b1;
    end else begin
      fresh     <= 1'b0;
      st_start  <= 1'b0;
      trim_load <= 1'b0;
      if (request_sync != acknowledge) begin
        acknowledge <= request_sync;
        if (request_write) begin
          st_start  <= (request_addr == CMD) && st_start_flag;
          trim_load <= (request_addr == TRIM);
        end else begin
          rdata <= read_value;
        end
      end
    end

endmodule

`timescale 1ns/1fs

module phase_window #(
  parameter real WINDOW_NS = 0.05
) (
  input  logic ref_clk,
  input  logic fb,
  input  logic rst_n,
  output logic late_ok,
  output logic early
);

  logic ref_late, fb_late;

  // the window is two inverters of delay on each side: kept cells, placed beside the sampling flops
`ifdef SYNTHESIS
  (* keep *) logic ref_inv, fb_inv;
  assign ref_inv  = ~ref_clk;
  assign ref_late = ~ref_inv;
  assign fb_inv   = ~fb;
  assign fb_late  = ~fb_inv;
`else
  assign #(WINDOW_NS) ref_late = ref_clk;
  assign #(WINDOW_NS) fb_late  = fb;
`endif

  // fb already high a window after ref: not late
  always_ff @(posedge ref_late or negedge rst_n)
    if (!rst_n) late_ok <= 1'b0;
    else        late_ok <= fb;

  // fb high at ref even when delayed by the window: early
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) early <= 1'b0;
    else        early <= fb_late;

endmodule

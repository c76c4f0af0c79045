`timescale 1ns/1fs

package pll_ctrl_pkg;

  // configuration reset values, shared by the pclk registers and their ref-domain copy
  localparam logic [1:0]  NSEL_RESET         = 2'd3;
  localparam logic        TRIM_APPLY_RESET   = 1'b1;
  localparam logic [11:0] PRESET_WAIT_RESET  = 12'd64;
  localparam logic [3:0]  SEARCH_LOG2_RESET  = 4'd8;
  localparam logic [3:0]  KVCO_LOG2_RESET    = 4'd10;
  localparam logic [7:0]  STEP_MV_RESET      = 8'd50;
  localparam logic [15:0] TRIM_STEP_FS_RESET = 16'd5350;
  localparam logic [15:0] ST_LENGTH_RESET    = 16'd16384;
  localparam logic [9:0]  ST_READINGS_RESET  = 10'd512;
  localparam logic [9:0]  ST_SEED_RESET      = 10'h2A5;
  localparam logic [4:0]  TRIM_VALUE_RESET   = 5'd16;
  localparam logic [2:0]  IST_START_RESET    = 3'd3;

endpackage

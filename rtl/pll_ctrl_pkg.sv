`timescale 1ns/1fs

package pll_ctrl_pkg;

  // register offsets, pclk side
  localparam logic [7:0] CTRL        = 8'h00;
  localparam logic [7:0] CMD         = 8'h04;
  localparam logic [7:0] STATUS      = 8'h08;
  localparam logic [7:0] TIMING      = 8'h0C;
  localparam logic [7:0] STEP        = 8'h10;
  localparam logic [7:0] ST_LENGTH   = 8'h14;
  localparam logic [7:0] ST_READINGS = 8'h18;
  localparam logic [7:0] ST_SEED     = 8'h1C;
  localparam logic [7:0] TRIM        = 8'h20;
  localparam logic [7:0] POWER       = 8'h24;

  // register offsets, ref side
  localparam logic [7:0] CODES       = 8'h40;
  localparam logic [7:0] ERRORS      = 8'h44;
  localparam logic [7:0] KVCO        = 8'h48;
  localparam logic [7:0] ST_RESULT   = 8'h4C;
  localparam logic [7:0] SUM_Z       = 8'h50;
  localparam logic [7:0] SUM_1       = 8'h54;
  localparam logic [7:0] SUM_2       = 8'h58;
  localparam logic [7:0] SUM_N       = 8'h5C;
  localparam logic [7:0] SQUARES_Z   = 8'h60;
  localparam logic [7:0] SQUARES_1   = 8'h68;
  localparam logic [7:0] SQUARES_2   = 8'h70;
  localparam logic [7:0] SQUARES_N   = 8'h78;

  // each sum of squares is two words, the high one 4 bytes above the low one
  localparam logic [7:0] HIGH_WORD   = 8'h04;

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

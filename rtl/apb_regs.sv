`timescale 1ns/1fs

module apb_regs
  import pll_ctrl_pkg::*; #(
  parameter int HANDSHAKE_TIMEOUT = 64
) (
  input  logic        pclk,
  input  logic        rst_n,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,

  input  logic        ref_ok,
  input  logic        lock_ref,
  input  logic        ready_ref,
  input  logic        busy_ref,
  input  logic        done_ref,
  input  logic        error_ref,
  input  logic        lol_toggle_ref,
  input  logic        slip_early_ref,
  input  logic        slip_late_ref,
  output logic        lock,
  output logic        lol,
  output logic        ready,

  output logic        request,
  output logic        request_write,
  output logic [7:0]  request_addr,
  input  logic        acknowledge,
  input  logic [31:0] ref_rdata,

  output logic        enable,
  output logic [1:0]  nsel,
  output logic        trim_apply,
  output logic [11:0] preset_wait,
  output logic [3:0]  search_log2,
  output logic [3:0]  kvco_log2,
  output logic [7:0]  step_mv,
  output logic [15:0] trim_step_fs,
  output logic [15:0] st_length,
  output logic [9:0]  st_readings,
  output logic [9:0]  st_seed,
  output logic [4:0]  trim_value,
  output logic [2:0]  ist_start,
  output logic        st_start_flag,
  output logic [15:0] bias_wait,
  output logic [15:0] regulator_wait
);

  logic        access, ref_side, local_map;
  logic        started, finished, failed;
  logic [6:0]  timer;
  logic [31:0] held_rdata;
  logic [31:0] local_rdata;
  logic        ack_sync;
  logic        lock_sync, ready_sync, busy_sync, done_sync, error_sync, lol_sync, lol_last;
  logic        slip_early_sync, slip_late_sync;
  logic        ref_ok_last;

  sync_bit u_ack        (.clk(pclk), .rst_n, .d(acknowledge),    .q(ack_sync));
  sync_bit u_lock       (.clk(pclk), .rst_n, .d(lock_ref),       .q(lock_sync));
  sync_bit u_ready      (.clk(pclk), .rst_n, .d(ready_ref),      .q(ready_sync));
  sync_bit u_busy       (.clk(pclk), .rst_n, .d(busy_ref),       .q(busy_sync));
  sync_bit u_done       (.clk(pclk), .rst_n, .d(done_ref),       .q(done_sync));
  sync_bit u_error      (.clk(pclk), .rst_n, .d(error_ref),      .q(error_sync));
  sync_bit u_lol        (.clk(pclk), .rst_n, .d(lol_toggle_ref), .q(lol_sync));
  sync_bit u_slip_early (.clk(pclk), .rst_n, .d(slip_early_ref), .q(slip_early_sync));
  sync_bit u_slip_late  (.clk(pclk), .rst_n, .d(slip_late_ref),  .q(slip_late_sync));

  assign access   = psel && penable;
  assign local_map = (paddr <= POWER) && (paddr[1:0] == 2'b00);
  assign ref_side  = pwrite ? (local_map && paddr != STATUS && paddr != POWER)
                            : (paddr >= CODES && paddr <= SQUARES_N + HIGH_WORD && paddr[1:0] == 2'b00);

  // status seen in pclk: lock and ready drop with ref_ok, whatever the frozen ref domain holds
  assign lock  = lock_sync && ref_ok;
  assign ready = ready_sync && ref_ok;

  always_comb begin
    local_rdata = '0;
    case (paddr)
      CTRL:        local_rdata = {28'd0, trim_apply, nsel, enable};
      STATUS:      local_rdata = {23'd0, slip_late_sync, slip_early_sync, error_sync, done_sync, busy_sync,
                                  ref_ok, ready, lol, lock};
      TIMING:      local_rdata = {12'd0, kvco_log2, search_log2, preset_wait};
      STEP:        local_rdata = {8'd0, trim_step_fs, step_mv};
      ST_LENGTH:   local_rdata = {16'd0, st_length};
      ST_READINGS: local_rdata = {22'd0, st_readings};
      ST_SEED:     local_rdata = {22'd0, st_seed};
      TRIM:        local_rdata = {21'd0, ist_start, 3'd0, trim_value};
      POWER:       local_rdata = {regulator_wait, bias_wait};
      default:     local_rdata = '0;
    endcase
  end

  always_comb begin
    if (access && ref_side) begin
      pready  = finished;
      pslverr = finished && failed;
      prdata  = held_rdata;
    end else begin
      pready  = 1'b1;
      pslverr = access && !local_map;
      prdata  = local_map ? local_rdata : '0;
    end
  end

  // every ref-domain transfer is a toggle handshake ended by the acknowledge or by the time-out
  always_ff @(posedge pclk or negedge rst_n)
    if (!rst_n) begin
      started       <= 1'b0;
      finished      <= 1'b0;
      failed        <= 1'b0;
      timer         <= '0;
      held_rdata    <= '0;
      request       <= 1'b0;
      request_write <= 1'b0;
      request_addr  <= '0;
    end else begin
      if (!ref_ok) request <= 1'b0;
      if (access && ref_side) begin
        if (finished) begin
          started  <= 1'b0;
          finished <= 1'b0;
          failed   <= 1'b0;
          timer    <= '0;
        end else if (!ref_ok) begin
          finished   <= 1'b1;
          failed     <= 1'b1;
          held_rdata <= '0;
        end else if (timer == 7'(HANDSHAKE_TIMEOUT)) begin
          finished   <= 1'b1;
          failed     <= 1'b1;
          held_rdata <= '0;
        end else begin
          timer <= timer + 7'd1;
          if (!started && request == ack_sync) begin
            started       <= 1'b1;
            request       <= !request;
            request_write <= pwrite;
            request_addr  <= paddr;
          end else if (started && request == ack_sync) begin
            finished   <= 1'b1;
            held_rdata <= ref_rdata;
          end
        end
      end
    end

  // configuration, held in pclk; written at the start of the transfer, before the request toggles
  always_ff @(posedge pclk or negedge rst_n)
    if (!rst_n) begin
      enable         <= 1'b1;
      nsel           <= NSEL_RESET;
      trim_apply     <= TRIM_APPLY_RESET;
      preset_wait    <= PRESET_WAIT_RESET;
      search_log2    <= SEARCH_LOG2_RESET;
      kvco_log2      <= KVCO_LOG2_RESET;
      step_mv        <= STEP_MV_RESET;
      trim_step_fs   <= TRIM_STEP_FS_RESET;
      st_length      <= ST_LENGTH_RESET;
      st_readings    <= ST_READINGS_RESET;
      st_seed        <= ST_SEED_RESET;
      trim_value     <= TRIM_VALUE_RESET;
      ist_start      <= IST_START_RESET;
      st_start_flag  <= 1'b0;
      bias_wait      <= 16'd500;
      regulator_wait <= 16'd500;
    end else if (psel && !penable && pwrite) begin
      case (paddr)
        CTRL:        {trim_apply, nsel, enable} <= pwdata[3:0];
        CMD:         st_start_flag <= pwdata[0];
        TIMING:      {kvco_log2, search_log2, preset_wait} <= pwdata[19:0];
        STEP:        {trim_step_fs, step_mv} <= pwdata[23:0];
        ST_LENGTH:   st_length <= pwdata[15:0];
        ST_READINGS: st_readings <= pwdata[9:0];
        ST_SEED:     st_seed <= pwdata[9:0];
        TRIM:        {ist_start, trim_value} <= {pwdata[10:8], pwdata[4:0]};
        POWER:       {regulator_wait, bias_wait} <= pwdata;
        default: ;
      endcase
    end

  // loss of lock is sticky until written with one; a lost reference sets it too
  always_ff @(posedge pclk or negedge rst_n)
    if (!rst_n) begin
      lol         <= 1'b0;
      lol_last    <= 1'b0;
      ref_ok_last <= 1'b0;
    end else begin
      lol_last    <= lol_sync;
      ref_ok_last <= ref_ok;
      if ((lol_sync != lol_last) || (ref_ok_last && !ref_ok))
        lol <= 1'b1;
      else if (psel && penable && pwrite && paddr == STATUS && pwdata[1])
        lol <= 1'b0;
    end

endmodule

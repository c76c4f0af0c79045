`timescale 1ns/1fs

module pll_ctrl
  import pll_ctrl_pkg::*; #(
  parameter int PCLK_MHZ = 100
) (
  input  logic        pclk,
  input  logic        presetn,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,

  input  logic        ref_clk,
  input  logic        fb_out,
  input  logic        ph_early,
  input  logic        ph_late,
  input  logic        slip_early,
  input  logic        slip_late,

  output logic        bias_en,
  output logic        reg_en,
  output logic        preset,
  output logic        preset_hi,
  output logic        pfd_en,
  output logic        st_arm,
  output logic        st_cal,
  output logic        st_zero,
  output logic        cal2,
  output logic        div_rst,
  output logic        obuf_en,
  output logic [3:0]  band,
  output logic [1:0]  n,
  output logic [4:0]  trim,
  output logic [2:0]  icp,
  output logic [2:0]  ist,

  output logic        lock,
  output logic        lol,
  output logic        ready,
  output logic        ref_ok
);

  logic        ref_n;
  logic        pclk_rst_n, codes_rst_n, port_rst_n, run_rst_n, fb_rst_n;
  logic        power_ok, run_ok;
  logic [3:0]  ref_divider;

  logic        enable, trim_apply_p, st_start_flag;
  logic [1:0]  nsel_p;
  logic [11:0] preset_wait_p;
  logic [3:0]  search_log2_p, kvco_log2_p;
  logic [7:0]  step_mv_p;
  logic [15:0] trim_step_fs_p, st_length_p, bias_wait, regulator_wait;
  logic [9:0]  st_readings_p, st_seed_p;
  logic [4:0]  trim_value_p;
  logic [2:0]  ist_start_p;

  logic        trim_apply;
  logic [1:0]  nsel;
  logic [11:0] preset_wait;
  logic [3:0]  search_log2, kvco_log2;
  logic [7:0]  step_mv;
  logic [15:0] trim_step_fs, st_length;
  logic [9:0]  st_readings, st_seed;
  logic [4:0]  trim_value;
  logic [2:0]  ist_start;

  logic        request, request_write, acknowledge, load, st_start, trim_load;
  logic [7:0]  request_addr;
  logic [31:0] ref_rdata, read_value;

  logic [14:0] fb_gray, fb_count;
  logic        early_ref, late_ref, slip_early_ref, slip_late_ref, qualified, lost;
  logic        lock_ref, ready_ref, lol_toggle;
  logic [3:0]  state_code;
  logic [2:0]  sequencer_errors;
  logic [15:0] count_mid, count_step;
  logic        test_go, test_abort, test_busy, test_open, test_mask, test_failed, test_done;
  logic [1:0]  test_errors;
  logic [7:0]  trim_delta;
  logic [15:0] accepted;
  logic [24:0] sum [4];
  logic [39:0] square_sum [4];

  assign ref_n = ~ref_clk;

  // resets: pclk; ref codes (power-on only); ref port (reference present); ref run (also powered)
  reset_sync u_pclk_rst  (.clk(pclk),   .arst_n(presetn),           .rst_n(pclk_rst_n));
  reset_sync u_codes_rst (.clk(ref_n),  .arst_n(presetn),           .rst_n(codes_rst_n));
  reset_sync u_port_rst  (.clk(ref_n),  .arst_n(presetn && ref_ok), .rst_n(port_rst_n));
  reset_sync u_run_rst   (.clk(ref_n),  .arst_n(presetn && run_ok), .rst_n(run_rst_n));
  reset_sync u_fb_rst    (.clk(fb_out), .arst_n(presetn),           .rst_n(fb_rst_n));

  always_ff @(posedge pclk or negedge pclk_rst_n)
    if (!pclk_rst_n) run_ok <= 1'b0;
    else             run_ok <= ref_ok && power_ok;

  // reference monitor: ref/16 into pclk, 1 us without an edge drops ref_ok
  always_ff @(posedge ref_clk or negedge codes_rst_n)
    if (!codes_rst_n) ref_divider <= '0;
    else              ref_divider <= ref_divider + 4'd1;

  ref_monitor #(.TIMEOUT_CYCLES(PCLK_MHZ)) u_monitor (
    .pclk, .rst_n(pclk_rst_n), .ref_div16(ref_divider[3]), .ref_ok
  );

  power_sequencer u_power (
    .pclk, .rst_n(pclk_rst_n), .enable, .bias_wait, .regulator_wait,
    .bias_en, .reg_en, .div_rst, .power_ok
  );

  apb_regs u_regs (
    .pclk, .rst_n(pclk_rst_n), .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
    .ref_ok, .lock_ref, .ready_ref, .busy_ref(test_busy), .done_ref(test_done),
    .error_ref(|{sequencer_errors, test_errors}), .lol_toggle_ref(lol_toggle),
    .slip_early_ref, .slip_late_ref,
    .lock, .lol, .ready,
    .request, .request_write, .request_addr, .acknowledge, .ref_rdata,
    .enable, .nsel(nsel_p), .trim_apply(trim_apply_p), .preset_wait(preset_wait_p),
    .search_log2(search_log2_p), .kvco_log2(kvco_log2_p), .step_mv(step_mv_p),
    .trim_step_fs(trim_step_fs_p), .st_length(st_length_p), .st_readings(st_readings_p),
    .st_seed(st_seed_p), .trim_value(trim_value_p), .ist_start(ist_start_p), .st_start_flag,
    .bias_wait, .regulator_wait
  );

  ref_port u_port (
    .clk(ref_n), .rst_n(port_rst_n), .request, .request_write, .request_addr, .read_value,
    .st_start_flag, .acknowledge, .rdata(ref_rdata), .load, .st_start, .trim_load
  );

  // ref-domain copy of the configuration, taken inside the handshake
  always_ff @(posedge ref_n or negedge codes_rst_n)
    if (!codes_rst_n) begin
      nsel         <= NSEL_RESET;
      trim_apply   <= TRIM_APPLY_RESET;
      preset_wait  <= PRESET_WAIT_RESET;
      search_log2  <= SEARCH_LOG2_RESET;
      kvco_log2    <= KVCO_LOG2_RESET;
      step_mv      <= STEP_MV_RESET;
      trim_step_fs <= TRIM_STEP_FS_RESET;
      st_length    <= ST_LENGTH_RESET;
      st_readings  <= ST_READINGS_RESET;
      st_seed      <= ST_SEED_RESET;
      trim_value   <= TRIM_VALUE_RESET;
      ist_start    <= IST_START_RESET;
    end else if (load) begin
      nsel         <= nsel_p;
      trim_apply   <= trim_apply_p;
      preset_wait  <= preset_wait_p;
      search_log2  <= search_log2_p;
      kvco_log2    <= kvco_log2_p;
      step_mv      <= step_mv_p;
      trim_step_fs <= trim_step_fs_p;
      st_length    <= st_length_p;
      st_readings  <= st_readings_p;
      st_seed      <= st_seed_p;
      trim_value   <= trim_value_p;
      ist_start    <= ist_start_p;
    end

  always_comb begin
    case (request_addr)
      CODES:                  read_value = {4'd0, state_code, 3'd0, trim, 5'd0, ist, 1'b0, icp, band};
      ERRORS:                 read_value = {27'd0, test_errors[1], test_errors[0], sequencer_errors};
      KVCO:                   read_value = {count_step, count_mid};
      ST_RESULT:              read_value = {accepted, 8'd0, trim_delta};
      SUM_Z:                  read_value = {7'd0, sum[0]};
      SUM_1:                  read_value = {7'd0, sum[1]};
      SUM_2:                  read_value = {7'd0, sum[2]};
      SUM_N:                  read_value = {7'd0, sum[3]};
      SQUARES_Z:              read_value = square_sum[0][31:0];
      SQUARES_Z + HIGH_WORD:  read_value = {24'd0, square_sum[0][39:32]};
      SQUARES_1:              read_value = square_sum[1][31:0];
      SQUARES_1 + HIGH_WORD:  read_value = {24'd0, square_sum[1][39:32]};
      SQUARES_2:              read_value = square_sum[2][31:0];
      SQUARES_2 + HIGH_WORD:  read_value = {24'd0, square_sum[2][39:32]};
      SQUARES_N:              read_value = square_sum[3][31:0];
      SQUARES_N + HIGH_WORD:  read_value = {24'd0, square_sum[3][39:32]};
      default:                read_value = '0;
    endcase
  end

  fb_counter u_fb_counter (.fb(fb_out), .rst_n(fb_rst_n), .gray(fb_gray));
  fb_sampler u_fb_sampler (.clk(ref_n), .rst_n(codes_rst_n), .gray(fb_gray), .count(fb_count));

  // window flags, set by pfdcp just after ref rises and held for the cycle, read as fb late in reset
  always_ff @(posedge ref_n or negedge run_rst_n)
    if (!run_rst_n) begin
      early_ref      <= 1'b0;
      late_ref       <= 1'b1;
      slip_early_ref <= 1'b0;
      slip_late_ref  <= 1'b1;
    end else begin
      early_ref      <= ph_early;
      late_ref       <= ph_late;
      slip_early_ref <= slip_early;
      slip_late_ref  <= slip_late;
    end

  lock_detector u_lock (
    .clk(ref_n), .rst_n(run_rst_n), .early(early_ref), .late(late_ref), .fb_count, .qualified, .lost
  );

  sequencer u_sequencer (
    .clk(ref_n), .rst_n(run_rst_n), .codes_rst_n, .nsel, .preset_wait, .search_log2, .kvco_log2,
    .step_mv, .test_start(st_start), .fb_count, .qualified, .lost, .test_busy, .test_open,
    .test_mask, .test_failed, .test_go, .test_abort, .preset, .preset_hi, .pfd_en, .band, .icp,
    .lock(lock_ref), .ready(ready_ref), .lol_toggle, .state_code, .errors(sequencer_errors),
    .count_mid, .count_step
  );

  self_test u_self_test (
    .clk(ref_n), .rst_n(run_rst_n), .codes_rst_n, .go(test_go), .abort(test_abort), .qualified,
    .fb_count, .nsel, .length(st_length), .readings(st_readings), .seed(st_seed), .ist_start,
    .trim_step_fs, .trim_apply, .trim_load, .trim_value, .busy(test_busy), .open(test_open),
    .mask(test_mask), .failed(test_failed), .done(test_done), .st_arm, .st_cal, .st_zero, .cal2,
    .ist, .trim, .errors(test_errors), .trim_delta, .accepted, .sum, .square_sum
  );

  assign n       = nsel;
  assign obuf_en = lock_ref;

endmodule

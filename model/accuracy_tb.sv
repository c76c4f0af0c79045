`timescale 1ns/1fs

module accuracy_tb;

  import pll_ctrl_pkg::*;

  // pclk at 10 MHz: the APB side only carries the run's set-up and results, and a slow pclk halves the
  // simulation's events
  localparam int PCLK_MHZ = 10;

  logic        pclk = 1'b0, presetn = 1'b0, psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0]  paddr = '0;
  logic [31:0] pwdata = '0, prdata;
  logic        pready, pslverr;
  logic        ref_clk = 1'b0;
  logic        fb_out, ph_early, ph_late, slip_early, slip_late;
  logic        bias_en, reg_en, preset, preset_hi, pfd_en, st_arm, st_cal, st_zero, cal2, div_rst, obuf_en;
  logic [3:0]  band;
  logic [1:0]  n;
  logic [4:0]  trim;
  logic [2:0]  icp, ist;
  logic        lock, lol, ready, ref_ok;

  pll_ctrl #(.PCLK_MHZ(PCLK_MHZ)) dut (
    .pclk, .presetn, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
    .ref_clk, .fb_out, .ph_early, .ph_late, .slip_early, .slip_late, .bias_en, .reg_en, .preset, .preset_hi,
    .pfd_en, .st_arm, .st_cal, .st_zero, .cal2, .div_rst, .obuf_en, .band, .n, .trim, .icp, .ist, .lock, .lol,
    .ready, .ref_ok
  );

  macro macro (
    .ref_clk, .bias_en, .reg_en, .preset, .preset_hi, .pfd_en, .st_arm, .st_cal, .st_zero, .cal2,
    .div_rst, .band, .n, .trim, .icp, .ist, .fb_out, .ph_early, .ph_late, .slip_early, .slip_late
  );

  always #(500.0 / PCLK_MHZ) pclk = !pclk;

  initial forever #8 ref_clk = !ref_clk;

  task automatic apb(input logic write, input logic [7:0] address, input logic [31:0] data,
                     output logic [31:0] read_data);
    @(posedge pclk);
    #1;
    psel    = 1'b1;
    penable = 1'b0;
    pwrite  = write;
    paddr   = address;
    pwdata  = data;
    @(posedge pclk);
    #1;
    penable = 1'b1;
    do @(posedge pclk); while (pready !== 1'b1);
    read_data = prdata;
    if (pslverr) $display("accuracy: PSLVERR at %h", address);
    #1;
    psel    = 1'b0;
    penable = 1'b0;
  endtask

  task automatic write_register(input logic [7:0] address, input logic [31:0] data);
    logic [31:0] unused;
    apb(1'b1, address, data, unused);
  endtask

  task automatic read_register(input logic [7:0] address, output logic [31:0] data);
    apb(1'b0, address, 32'd0, data);
  endtask

  task automatic wait_until(input real time_us, input logic on_ready, output logic reached);
    reached = 1'b0;
    while ($realtime < time_us * 1.0e3) begin
      @(posedge pclk);
      if (on_ready && ready) begin
        reached = 1'b1;
        break;
      end
    end
  endtask

  initial begin
    integer nsel, length, readings, truth_cycles, settle_cycles, count_before, st_seed;
    real sum_before, square_before, truth_mean, truth_sigma, limit_us;
    logic reached, finished;
    logic [31:0] status, codes, errors, result, sum_1, sum_2, sum_n, squares_lo, squares_hi;

    if (!$value$plusargs("ratio=%d", nsel)) nsel = 16;
    if (!$value$plusargs("length=%d", length)) length = 2048;
    if (!$value$plusargs("readings=%d", readings)) readings = 32;
    if (!$value$plusargs("truth_cycles=%d", truth_cycles)) truth_cycles = 8192;
    if (!$value$plusargs("settle_cycles=%d", settle_cycles)) settle_cycles = 1024;
    nsel = nsel - 13;

    // power-up and lock with no disturbance
    #100 presetn = 1'b1;
    write_register(POWER, {16'd10, 16'd10});
    while (!ref_ok) @(posedge pclk);
    write_register(TIMING, {4'd10, 4'd8, 12'd64});
    write_register(CTRL, {28'd0, 1'b1, 2'(nsel), 1'b1});
    wait_until(macro.disturbance_from_us, 1'b1, reached);
    $display("ready_us = %0.3f", reached ? $realtime * 1.0e-3 : -1.0);
    if (!reached) begin
      $display("accuracy: not ready before the disturbance starts at %0.1f us", macro.disturbance_from_us);
      $finish;
    end
    read_register(CODES, codes);
    $display("band = %0d", codes[3:0]);
    $display("icp = %0d", codes[6:4]);

    // the disturbance settles, then the true jitter at the PFD inputs over a closed-loop stretch
    wait_until(macro.disturbance_from_us, 1'b0, reached);
    repeat (settle_cycles) @(posedge ref_clk);
    write_register(STATUS, 32'h2);
    count_before  = macro.error_count;
    sum_before    = macro.error_sum_ps;
    square_before = macro.error_square_sum_ps;
    repeat (truth_cycles) @(posedge ref_clk);
    truth_mean  = (macro.error_sum_ps - sum_before) / (macro.error_count - count_before);
    truth_sigma = (macro.error_square_sum_ps - square_before) / (macro.error_count - count_before)
                - truth_mean * truth_mean;
    $display("truth_edges = %0d", macro.error_count - count_before);
    $display("truth_mean_ps = %0.4f", truth_mean);
    $display("truth_sigma_ps = %0.4f", truth_sigma > 0.0 ? $sqrt(truth_sigma) : 0.0);
    read_register(STATUS, status);
    $display("locked_through_truth = %0d", status[0] && !status[1]);
    if (!status[0] || status[1]) begin
      $display("accuracy: lock lost under the disturbance, no self-test run");
      $display("model_violations = %0d", macro.violations);
      $finish;
    end

    // the self-test run, as software starts it
    write_register(ST_LENGTH, length);
    write_register(ST_READINGS, readings);
    if ($value$plusargs("st_seed=%d", st_seed)) write_register(ST_SEED, st_seed);
    write_register(CMD, 32'd1);
    limit_us = 6.0 * readings * (length + 1250 + 1023 + 64) * 0.016 + 100.0;
    finished = 1'b0;
    while ($realtime < (macro.disturbance_from_us + limit_us) * 1.0e3 + truth_cycles * 16.0) begin
      repeat (200) @(posedge pclk);
      read_register(STATUS, status);
      if (!status[4]) begin
        finished = status[5];
        break;
      end
    end
    read_register(ERRORS, errors);
    read_register(ST_RESULT, result);
    $display("run_done = %0d", finished);
    $display("run_errors = %0d", errors[4:0]);
    $display("lol = %0d", status[1]);
    $display("readings_taken = %0d", result[31:16]);
    $display("ist = %0d", ist);
    read_register(SUM_1, sum_1);
    read_register(SUM_2, sum_2);
    read_register(SUM_N, sum_n);
    read_register(SQUARES_N, squares_lo);
    read_register(SQUARES_N + HIGH_WORD, squares_hi);
    $display("sum_1 = %0d", sum_1);
    $display("sum_2 = %0d", sum_2);
    $display("sum_n = %0d", sum_n);
    $display("squares_n = %0d", {squares_hi[7:0], squares_lo});
    $display("model_violations = %0d", macro.violations);
    $display("end_us = %0.3f", $realtime * 1.0e-3);
    $finish;
  end

endmodule

`timescale 1ns/1fs

module pll_ctrl_tb;

  import pll_ctrl_pkg::*;

  localparam int TRANSFER_LIMIT = 80;

  logic        pclk = 1'b0, presetn = 1'b1, psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0]  paddr = '0;
  logic [31:0] pwdata = '0, prdata;
  logic        pready, pslverr;
  logic        ref_clk = 1'b0, ref_running = 1'b1;
  logic        fb_out, ph_early, ph_late, slip_early, slip_late;
  logic        bias_en, reg_en, preset, preset_hi, pfd_en, st_arm, st_cal, st_zero, cal2, div_rst, obuf_en;
  logic [3:0]  band;
  logic [1:0]  n;
  logic [4:0]  trim;
  logic [2:0]  icp, ist;
  logic        lock, lol, ready, ref_ok;

  integer failures = 0;
  string  case_name;
  logic   unknown_seen = 1'b0;
  logic   requalified = 1'b0;
  integer arms = 0;

  pll_ctrl dut (
    .pclk, .presetn, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
    .ref_clk, .fb_out, .ph_early, .ph_late, .slip_early, .slip_late, .bias_en, .reg_en, .preset, .preset_hi,
    .pfd_en, .st_arm, .st_cal, .st_zero, .cal2, .div_rst, .obuf_en, .band, .n, .trim, .icp, .ist, .lock, .lol,
    .ready, .ref_ok
  );

  macro macro (
    .ref_clk, .bias_en, .reg_en, .preset, .preset_hi, .pfd_en, .st_arm, .st_cal, .st_zero, .cal2,
    .div_rst, .band, .n, .trim, .icp, .ist, .fb_out, .ph_early, .ph_late, .slip_early, .slip_late
  );

  always #5 pclk = !pclk;

  initial #1 presetn = 1'b0;

  // reference: 62.5 MHz, held low while stopped
  initial forever begin
    #8 ref_clk = ref_running ? !ref_clk : 1'b0;
  end

  task automatic fail(input string message);
    failures = failures + 1;
    $display("FAIL %s at %0.3f us: %s", case_name, $realtime * 1.0e-3, message);
  endtask

  // any unknown output after the reset has been applied; the reduction is used because this
  // simulator's $isunknown misreads concatenations wider than 32 bits
  always @(negedge pclk)
    if ($realtime > 50.0 && !unknown_seen
        && (^{prdata, pready, pslverr, bias_en, reg_en, preset, preset_hi, pfd_en, st_arm, st_cal, st_zero,
               cal2, div_rst, obuf_en, band, n, trim, icp, ist, lock, lol, ready, ref_ok}) === 1'bx) begin
      unknown_seen = 1'b1;
      fail($sformatf("an output is X or Z: %b %b %b %b %b %b %b %b", prdata, pready, pslverr,
                     {bias_en, reg_en, preset, preset_hi, pfd_en, st_arm, st_cal, st_zero, cal2, div_rst, obuf_en},
                     band, n, {trim, icp, ist}, {lock, lol, ready, ref_ok}));
    end

  // st_arm only after lock has been qualified again with the loop closed (DR17)
  always @(negedge ref_clk)
    if (dut.qualified && pfd_en && !st_arm) requalified = 1'b1;

  always @(posedge st_arm) begin
    arms = arms + 1;
    if (!requalified) fail("st_arm rose before lock was qualified again");
    requalified = 1'b0;
  end

  // APB3 master; every transfer must end within TRANSFER_LIMIT pclk cycles
  task automatic apb(input logic write, input logic [7:0] address, input logic [31:0] data,
                     output logic [31:0] read_data, output logic error, output integer cycles);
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
    cycles  = 0;
    forever begin
      @(posedge pclk);
      cycles = cycles + 1;
      if (pready === 1'b1) break;
      if (cycles == TRANSFER_LIMIT) begin
        fail($sformatf("transfer to %h not ended in %0d pclk cycles", address, TRANSFER_LIMIT));
        break;
      end
    end
    read_data = prdata;
    error     = pslverr;
    #1;
    psel    = 1'b0;
    penable = 1'b0;
  endtask

  task automatic write_register(input logic [7:0] address, input logic [31:0] data);
    logic [31:0] unused;
    logic error;
    integer cycles;
    apb(1'b1, address, data, unused, error, cycles);
    if (error) fail($sformatf("write to %h ended in PSLVERR", address));
  endtask

  task automatic read_register(input logic [7:0] address, output logic [31:0] data);
    logic error;
    integer cycles;
    apb(1'b0, address, 32'd0, data, error, cycles);
    if (error) fail($sformatf("read of %h ended in PSLVERR", address));
  endtask

  task automatic wait_until_ready(input real limit_us, output logic reached);
    real start;
    start   = $realtime;
    reached = 1'b0;
    while ($realtime - start < limit_us * 1.0e3) begin
      @(posedge pclk);
      if (ready) begin
        reached = 1'b1;
        break;
      end
    end
  endtask

  // expected search result from the model's own figures: the slowest band at or above the target,
  // or the next faster one where the slowest is within one count of a 128-cycle window
  function automatic logic band_allowed(input integer ratio, input integer chosen);
    real target;
    target = ratio * 62.5;
    for (int b = 15; b >= 0; b--)
      if (macro.band0_mhz / ((1.0 + macro.band_step_pct / 100.0) ** b) >= target)
        return chosen == b
            || (chosen == b - 1 && macro.band0_mhz / ((1.0 + macro.band_step_pct / 100.0) ** b)
                                   < target * (1.0 + 1.0 / 128.0));
    return 1'b0;
  endfunction

  function automatic integer expected_band(input integer ratio);
    for (int b = 15; b >= 0; b--)
      if (macro.band0_mhz / ((1.0 + macro.band_step_pct / 100.0) ** b) >= ratio * 62.5) return b;
    return 0;
  endfunction

  // the code, and bit 3 set where the Kvco lies within 2 % of an edge
  function automatic logic [3:0] expected_icp(input integer ratio);
    real kvco;
    integer passed;
    logic near_edge;
    kvco      = macro.kvco_per_v * ratio * 62.5;
    passed    = 0;
    near_edge = 1'b0;
    for (int j = 0; j < 9; j++) begin
      real edge_mhz;
      edge_mhz = dut.u_sequencer.KVCO_EDGES_MHZ[j * 13 +: 13];
      if (kvco >= edge_mhz) passed = passed + 1;
      if (kvco > edge_mhz * 0.98 && kvco < edge_mhz * 1.02) near_edge = 1'b1;
    end
    return {near_edge, 3'((passed >= 8) ? 0 : 7 - ((passed == 0) ? 0 : passed - 1))};
  endfunction

  // shorter count windows than the reset values unless reset_timing is set
  task automatic power_on(input integer nsel, input logic reset_timing = 1'b0);
    logic [31:0] status;
    presetn = 1'b0;
    repeat (10) @(posedge pclk);
    presetn = 1'b1;
    write_register(POWER, {16'd100, 16'd100});
    repeat (200) begin
      @(posedge pclk);
      if (ref_ok) break;
    end
    if (!ref_ok) fail("ref_ok not set within 2 us of reset");
    if (!reset_timing) write_register(TIMING, {4'd9, 4'd7, 12'd64});
    write_register(CTRL, {28'd0, 1'b1, 2'(nsel), 1'b1});
  endtask

  task automatic check_locked(input integer ratio, input string label);
    logic [31:0] codes, errors, status;
    logic near_edge;
    integer want;
    logic [3:0] expected;
    read_register(STATUS, status);
    read_register(CODES, codes);
    read_register(ERRORS, errors);
    if (!status[0] || !status[2]) fail($sformatf("%s: lock %b ready %b", label, status[0], status[2]));
    if (status[6] || errors[4:0] != 0) fail($sformatf("%s: error flags %b", label, errors[4:0]));
    if (status[8:7] != 2'b00) fail($sformatf("%s: slip flags %b in lock", label, status[8:7]));
    if (!band_allowed(ratio, codes[3:0]))
      fail($sformatf("%s: band %0d, the model's is %0d", label, codes[3:0], expected_band(ratio)));
    expected  = expected_icp(ratio);
    want      = expected[2:0];
    near_edge = expected[3];
    if (codes[6:4] != want && !(near_edge && (codes[6:4] == want + 1 || codes[6:4] + 1 == want)))
      fail($sformatf("%s: icp %0d, expected %0d", label, codes[6:4], want));
    if (macro.lock_us < 0.0 || macro.lock_us > 20.0)
      fail($sformatf("%s: model lock %0.2f us after the release", label, macro.lock_us));
    $display("%s: N = %0d band %0d icp %0d, model lock %0.2f us after the release", label, ratio, codes[3:0],
             codes[6:4], macro.lock_us);
  endtask

  // normal start-up at one ratio, then a ratio write that searches again
  task automatic case_start(input integer nsel);
    logic reached;
    power_on(nsel);
    wait_until_ready(150.0, reached);
    if (!reached) fail($sformatf("not ready within 150 us at N = %0d", 13 + nsel));
    check_locked(13 + nsel, "start-up");
    if (lol) fail("lol set during a normal start-up");
    write_register(CTRL, {28'd0, 1'b1, 2'(3 - nsel), 1'b1});
    repeat (20) @(posedge pclk);
    if (ready) fail("ready still set after a ratio write");
    wait_until_ready(150.0, reached);
    if (!reached) fail("not ready again after a ratio write");
    check_locked(16 - nsel, "ratio write");
    if (lol) fail("lol set by a ratio write");
  endtask

  // reset: outputs known while held and after release; a second reset while locked
  task automatic case_reset();
    logic reached;
    repeat (20) @(posedge pclk);
    if (bias_en || reg_en || pfd_en || st_arm || lock || ready || !div_rst || !preset)
      fail("reset values wrong while presetn is low");
    power_on(3);
    wait_until_ready(150.0, reached);
    if (!reached) fail("not ready after reset");
    presetn = 1'b0;
    #1;
    if (bias_en || pfd_en || lock || ready || st_arm) fail("outputs not reset at once by presetn");
    repeat (10) @(posedge pclk);
    presetn = 1'b1;
    repeat (100) @(posedge pclk);
  endtask

  // a Kvco outside every icp code: flagged, ready never set, no hang
  task automatic case_kvco_out();
    logic reached;
    logic [31:0] errors, status;
    power_on(3);
    wait_until_ready(150.0, reached);
    if (reached) fail("ready set with a Kvco outside every icp code");
    read_register(ERRORS, errors);
    read_register(STATUS, status);
    if (!errors[1] || !status[6]) fail($sformatf("Kvco error not flagged (errors %b)", errors[4:0]));
    if (icp != 3'd7) fail($sformatf("icp %0d, not the end code 7", icp));
  endtask

  // band 0 short of N x fref at vmid but not at vmid_hi: the loop locks on band 0 between the two and
  // ready rises with no error
  task automatic case_band_above_vmid();
    logic reached;
    logic [31:0] codes, errors;
    power_on(3);
    wait_until_ready(150.0, reached);
    if (!reached) fail("not ready with band 0 short at vmid only");
    read_register(CODES, codes);
    read_register(ERRORS, errors);
    if (codes[3:0] != 4'd0) fail($sformatf("band %0d, not band 0", codes[3:0]));
    if (errors[4:0] != 0) fail($sformatf("error flags %b", errors[4:0]));
    if (macro.lock_us < 0.0 || macro.lock_us > 20.0)
      fail($sformatf("model lock %0.2f us after the release", macro.lock_us));
    if (macro.vctrl <= macro.vmid || macro.vctrl >= macro.vmid + macro.preset_step_mv * 1.0e-3)
      fail($sformatf("vctrl %0.4f V in lock, not between vmid and vmid_hi", macro.vctrl));
    $display("band above vmid: band %0d icp %0d, vctrl %0.4f V, model lock %0.2f us after the release",
             codes[3:0], codes[6:4], macro.vctrl, macro.lock_us);
  endtask

  // band 0 short of N x fref at vmid_hi too: the band error, the loop closed on band 0, ready never set
  task automatic case_band_out();
    logic reached;
    logic [31:0] codes, errors, status;
    power_on(3);
    wait_until_ready(150.0, reached);
    if (reached) fail("ready set with band 0 short at vmid_hi");
    read_register(CODES, codes);
    read_register(ERRORS, errors);
    read_register(STATUS, status);
    if (!errors[0] || !status[6]) fail($sformatf("band error not flagged (errors %b)", errors[4:0]));
    if (codes[3:0] != 4'd0) fail($sformatf("band %0d, not band 0", codes[3:0]));
    if (!pfd_en) fail("loop not closed on band 0");
  endtask

  task automatic wait_test_done(input real limit_us, output logic finished);
    logic [31:0] status;
    real start;
    start    = $realtime;
    finished = 1'b0;
    while ($realtime - start < limit_us * 1.0e3) begin
      repeat (500) @(posedge pclk);
      read_register(STATUS, status);
      if (status[5] && !status[4]) begin
        finished = 1'b1;
        break;
      end
    end
  endtask

  task automatic start_test(input integer length, input integer readings);
    write_register(ST_LENGTH, length);
    write_register(ST_READINGS, readings);
    write_register(CMD, 32'd1);
  endtask

  // self-test with no injected jitter: kRES in range, readings near zero, trim brings the error in
  task automatic case_self_test();
    localparam int LENGTH = 2048, READINGS = 3;
    logic reached, finished;
    logic [31:0] sum_z, sum_1, sum_2, sum_n, squares_lo, squares_hi, result, errors;
    real error_before, error_after, kres_ps, kres_full_ps, mean_ps, sigma_n, sigma_z;
    integer trim_before;
    power_on(3);
    wait_until_ready(150.0, reached);
    if (!reached) fail("not ready before the self-test");
    #5000;
    error_before = macro.error_mean_ps;
    trim_before  = trim;
    start_test(LENGTH, READINGS);
    wait_test_done(6000.0, finished);
    if (!finished) fail("self-test run not finished");
    read_register(ERRORS, errors);
    if (errors[4:0] != 0) fail($sformatf("self-test error flags %b", errors[4:0]));
    read_register(SUM_Z, sum_z);
    read_register(SUM_1, sum_1);
    read_register(SUM_2, sum_2);
    read_register(SUM_N, sum_n);
    read_register(ST_RESULT, result);
    if (result[31:16] != 6 * READINGS) fail($sformatf("%0d readings in the sums", result[31:16]));
    kres_ps      = 16000.0 / 16.0 * READINGS / (real'(sum_2) - real'(sum_1));
    kres_full_ps = kres_ps * LENGTH / 16384.0;
    mean_ps      = kres_ps * (real'(sum_n) - real'(sum_z)) / READINGS;
    read_register(SQUARES_N, squares_lo);
    read_register(SQUARES_N + HIGH_WORD, squares_hi);
    sigma_n = ({squares_hi[7:0], squares_lo} * 1.0 / READINGS) - (real'(sum_n) / READINGS) ** 2;
    sigma_n = (sigma_n > 0.0) ? $sqrt(sigma_n) : 0.0;
    read_register(SQUARES_Z, squares_lo);
    read_register(SQUARES_Z + HIGH_WORD, squares_hi);
    sigma_z = ({squares_hi[7:0], squares_lo} * 1.0 / READINGS) - (real'(sum_z) / READINGS) ** 2;
    sigma_z = (sigma_z > 0.0) ? $sqrt(sigma_z) : 0.0;
    if (kres_full_ps < 1.3 || kres_full_ps > 1.8)
      fail($sformatf("kRES %0.2f ps at the full length, outside 1.3-1.8", kres_full_ps));
    if (sigma_n > 1.0 || sigma_z > 1.0)
      fail($sformatf("readings spread %0.2f / %0.2f counts with no jitter", sigma_n, sigma_z));
    if (mean_ps - error_before > kres_ps + 3.0 || error_before - mean_ps > kres_ps + 3.0)
      fail($sformatf("mean error read %0.1f ps, the model's %0.1f ps", mean_ps, error_before));
    #10000;
    error_after = macro.error_mean_ps;
    if (error_after > 20.0 || error_after < -20.0)
      fail($sformatf("phase error %0.1f ps after the trim", error_after));
    if (!ready) fail("not ready after the self-test run");
    $display("self-test: ist %0d kRES %0.2f ps (full length %0.3f), sigma N %0.2f N_Z %0.2f counts, mean %0.1f ps, model %0.1f ps",
             ist, kres_ps, kres_full_ps, sigma_n, sigma_z, mean_ps, error_before);
    $display("self-test: trim %0d -> %0d, phase error %0.1f -> %0.1f ps, %0d readings armed",
             trim_before, trim, error_before, error_after, arms);
  endtask

  // kRES outside every ist code: the run ends flagged, the loop stays locked
  task automatic case_kres_out();
    logic reached, finished;
    logic [31:0] errors;
    power_on(3);
    wait_until_ready(150.0, reached);
    if (!reached) fail("not ready before the self-test");
    start_test(2048, 4);
    wait_test_done(3000.0, finished);
    if (!finished) fail("self-test run with no ist code did not end");
    read_register(ERRORS, errors);
    if (!errors[3]) fail($sformatf("kRES error not flagged (errors %b)", errors[4:0]));
    repeat (100) @(posedge pclk);
    if (!ready) fail("not ready after the failed calibration");
  endtask

  // reference stopped for 10 us; transfers during the stop; relock on return
  task automatic stop_reference(input string where, input logic with_transfers, input logic relock,
                                output logic ok);
    logic [31:0] data;
    logic error;
    integer cycles;
    real stopped, lol_at;
    logic reached;
    logic [15:0] accepted_before;
    integer failures_before;
    failures_before = failures;
    write_register(STATUS, 32'h2);
    if (lol) fail($sformatf("%s: lol still set after it was cleared", where));
    accepted_before = dut.u_self_test.accepted;
    stopped = $realtime;
    ref_running = 1'b0;
    lol_at = -1.0;
    while ($realtime - stopped < 2000.0) begin
      @(posedge pclk);
      if (lol && !lock && !ready && !pfd_en && lol_at < 0.0) lol_at = $realtime - stopped;
    end
    if (lol_at < 0.0) fail($sformatf("%s: lol, lock, ready, pfd_en not right within 2 us of the stop", where));
    if (with_transfers) begin
      apb(1'b0, CODES, 32'd0, data, error, cycles);
      if (!error) fail($sformatf("%s: read with the reference stopped ended without PSLVERR", where));
      apb(1'b1, TIMING, {4'd9, 4'd7, 12'd64}, data, error, cycles);
      if (!error) fail($sformatf("%s: write with the reference stopped ended without PSLVERR", where));
    end
    while ($realtime - stopped < 10000.0) @(posedge pclk);
    if (dut.u_self_test.accepted != accepted_before && dut.u_self_test.accepted != 0)
      fail($sformatf("%s: a reading entered the sums while the reference was stopped", where));
    ref_running = 1'b1;
    if (relock) begin
      write_register(STATUS, 32'h2);
      wait_until_ready(200.0, reached);
      if (!reached) fail($sformatf("%s: not ready again after the reference returned", where));
      if (dut.u_self_test.accepted != accepted_before)
        fail($sformatf("%s: readings in the sums changed from %0d to %0d", where, accepted_before,
                       dut.u_self_test.accepted));
    end
    $display("ref stop in %s: lol after %0.2f us", where, lol_at * 1.0e-3);
    ok = (failures == failures_before);
  endtask

  // a transfer in flight when the reference stops
  task automatic stop_during_transfer(input logic write);
    logic [31:0] data;
    logic error;
    integer cycles;
    logic reached;
    fork
      apb(write, write ? TIMING : CODES, {4'd9, 4'd7, 12'd64}, data, error, cycles);
      begin
        @(posedge pclk);
        @(posedge pclk);
        ref_running = 1'b0;
      end
    join
    $display("transfer %s in flight at the stop: %0d pclk cycles, PSLVERR %b", write ? "write" : "read",
             cycles, error);
    #10000;
    ref_running = 1'b1;
    write_register(STATUS, 32'h2);
    wait_until_ready(200.0, reached);
    if (!reached) fail("not ready again after a stop during a transfer");
  endtask

  task automatic wait_state(input integer state, input real limit_us, output logic reached);
    real start;
    start   = $realtime;
    reached = 1'b0;
    while ($realtime - start < limit_us * 1.0e3) begin
      @(negedge ref_clk);
      if (dut.u_sequencer.state == state && dut.run_rst_n) begin
        reached = 1'b1;
        break;
      end
    end
  endtask

  // a stop in each sequencer state in turn: each return starts again from the preset
  task automatic case_reference_stop();
    logic reached, ok;
    string names [9] = '{"preset", "search", "kvco at vmid", "kvco at vmid_hi", "", "closing", "locked",
                         "", ""};
    presetn = 1'b0;
    repeat (10) @(posedge pclk);
    presetn = 1'b1;
    write_register(POWER, {16'd100, 16'd100});
    repeat (200) begin
      @(posedge pclk);
      if (ref_ok) break;
    end
    write_register(TIMING, {4'd9, 4'd7, 12'd64});
    ref_running = 1'b0;
    #10000;
    ref_running = 1'b1;
    foreach (names[s]) begin
      if (names[s] == "") continue;
      wait_state(s, 150.0, reached);
      if (!reached) begin
        fail($sformatf("state %s not reached", names[s]));
        return;
      end
      repeat (5) @(negedge ref_clk);
      stop_reference(names[s], s == 1 || s == 6, s == 6, ok);
      if (!ok) return;
    end
    stop_during_transfer(1'b0);
    stop_during_transfer(1'b1);

    // during a self-test run: in the random wait, armed, and counting
    for (int step = 0; step < 3; step++) begin
      start_test(2048, 4);
      reached = 1'b0;
      repeat (200000) begin
        @(negedge ref_clk);
        if (step == 0 ? dut.u_self_test.state == 2 : step == 1 ? st_arm : dut.u_self_test.state == 5) begin
          reached = 1'b1;
          break;
        end
      end
      if (!reached) begin
        fail("self-test run did not reach the state of the stop");
        return;
      end
      repeat (step == 2 ? 300 : 1) @(negedge ref_clk);
      stop_reference(step == 0 ? "self-test wait" : step == 1 ? "self-test armed" : "self-test count", 1'b0,
                     1'b1, ok);
      if (dut.u_self_test.errors[1] != 1'b1) fail("interrupted self-test run not flagged aborted");
      if (!ok) return;
    end
  endtask

  // a fast ring whose band 15 sits just above 1 GHz, and a divider good to 1.2 times that: the
  // search's first trial (band 8) gives no fb edge and must read as too fast (design review DR5)
  task automatic case_divider_limit();
    logic reached;
    power_on(3);
    wait_until_ready(150.0, reached);
    if (!reached) fail("not ready with the search's first trial beyond the divider");
    else check_locked(16, "divider limit");
  endtask

  // bands that the search tried and the Kvco reading counted with vctrl at vmid, and that the reading
  // counted at vmid_hi
  logic [15:0] tried_mid = '0, tried_hi = '0;
  always @(posedge ref_clk) begin
    if (dut.u_sequencer.state == 4'd1) tried_mid[dut.u_sequencer.trial] <= 1'b1;
    if (dut.u_sequencer.state == 4'd2) tried_mid[band] <= 1'b1;
    if (dut.u_sequencer.state == 4'd3) tried_hi[band] <= 1'b1;
  end

  function automatic string band_list(input logic [15:0] set);
    string text;
    text = "";
    for (int b = 0; b < 16; b++) if (set[b]) text = {text, $sformatf(" %0d", b)};
    return text;
  endfunction

  // start-up at +nsel= with the registers' reset values, on the ring that the model is given (the search
  // bench's measured bands): what the search and the Kvco reading chose, and ready
  task automatic case_search();
    logic reached;
    logic [31:0] codes, errors, counts;
    integer nsel;
    if (!$value$plusargs("nsel=%d", nsel)) $fatal(1, "case search needs +nsel=");
    power_on(nsel, 1'b1);
    wait_until_ready(300.0, reached);
    read_register(CODES, codes);
    read_register(ERRORS, errors);
    read_register(KVCO, counts);
    $display("search: N = %0d band %0d icp %0d count_mid %0d count_step %0d errors %b lock %b ready %b",
             13 + nsel, codes[3:0], codes[6:4], counts[15:0], counts[31:16], errors[2:0], lock, reached);
    $display("search: tried at vmid%s", band_list(tried_mid));
    $display("search: tried at vmid_hi%s", band_list(tried_hi));
    if (!reached) fail($sformatf("not ready within 300 us at N = %0d", 13 + nsel));
  endtask

  initial begin
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "no +case=");
    if      (case_name == "start_n13")      case_start(0);
    else if (case_name == "start_n14")      case_start(1);
    else if (case_name == "start_n15")      case_start(2);
    else if (case_name == "start_n16")      case_start(3);
    else if (case_name == "reset")          case_reset();
    else if (case_name == "kvco_out")       case_kvco_out();
    else if (case_name == "band_above_vmid") case_band_above_vmid();
    else if (case_name == "band_out")       case_band_out();
    else if (case_name == "kres_out")       case_kres_out();
    else if (case_name == "reference_stop") case_reference_stop();
    else if (case_name == "self_test")      case_self_test();
    else if (case_name == "divider_limit")  case_divider_limit();
    else if (case_name == "search")         case_search();
    else $fatal(1, "unknown case %s", case_name);
    if (macro.violations != 0)
      fail($sformatf("%0d model assertions", macro.violations));
    $display("case %s failures = %0d", case_name, failures);
    $finish;
  end

endmodule

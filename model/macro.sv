`timescale 1ns/1fs

module macro (
  input  logic       ref_clk,
  input  logic       bias_en,
  input  logic       reg_en,
  input  logic       preset,
  input  logic       preset_hi,
  input  logic       pfd_en,
  input  logic       st_arm,
  input  logic       st_cal,
  input  logic       st_zero,
  input  logic       cal2,
  input  logic       div_rst,
  input  logic [3:0] band,
  input  logic [1:0] n,
  input  logic [4:0] trim,
  input  logic [2:0] icp,
  input  logic [2:0] ist,
  output logic       fb
);

  // parameters, typical values; a file named by +macro_params= and then +KEY=VALUE plusargs override them
  real r_kohm            = 4.7;
  real c1_pf             = 80.0;
  real c2_pf             = 2.0;
  real icp_mid_ua        = 11.0;
  real icp_code_ratio    = 1.104;
  real pump_mismatch_pct = 0.0;
  real reset_ps          = 495.0;
  real leak_na           = 0.0;
  real band0_mhz         = 1309.0;
  real band_step_pct     = 4.5;
  real kvco_per_v        = 3.7;
  real vmid              = 0.82;
  real preset_step_mv    = 50.0;
  real vclamp            = 0.94;
  real vfloor            = 0.60;
  real window_low        = 0.70;
  real preset_tau_ns     = 100.0;
  real div_fmax_mhz      = 2400.0;
  real dl1_ps            = 400.0;
  real zero_offset_ps    = 0.0;
  real ip2_base_ma       = 0.5;
  real ip2_step_ma       = 0.142857;
  real ip2_scale         = 1.0;
  real lock_limit_us     = 20.0;

  // measured currents by code, used in place of the laws above where given (below zero: not given)
  real icp_code_ua [8]   = '{-1.0, -1.0, -1.0, -1.0, -1.0, -1.0, -1.0, -1.0};
  real ip2_code_ma [8]   = '{-1.0, -1.0, -1.0, -1.0, -1.0, -1.0, -1.0, -1.0};

  // state: filter nodes in volts, VCO phase in cycles since the last fb edge
  real vctrl, vc1, phase, t_last;
  real i_vctrl, i_vc1;
  logic up, down, pfd2_a, pfd2_b, pfd2_e, pfd2_f, fd, calp, cp2_on;
  real fb_due, reset_due;

  // figures for the testbench
  real    error_ps, error_mean_ps, lock_us, t_ref, ref_period, t_release, t_fb;
  integer violations, cp2_pulses, locked_cycles;
  logic   release_armed, truth_lock, armed_ref_edge, beyond_divider;

  function automatic real seconds();
    return $realtime * 1.0e-9;
  endfunction

  function automatic real ratio();
    return 13.0 + n;
  endfunction

  real band_now, icp_dn_now, icp_up_now, ip2_now;

  task automatic cache_figures();
    band_now   = band0_mhz * 1.0e6 / ((1.0 + band_step_pct / 100.0) ** band);
    icp_dn_now = ((icp_code_ua[icp] >= 0.0) ? icp_code_ua[icp] : icp_mid_ua * (icp_code_ratio ** (icp - 3.5)))
               * 1.0e-6 * ((13.0 + n) / 16.0);
    icp_up_now = icp_dn_now * (1.0 + pump_mismatch_pct / 100.0) * (144.0 + trim) / 160.0;
    ip2_now    = ((ip2_code_ma[ist] >= 0.0) ? ip2_code_ma[ist] : ip2_base_ma + ip2_step_ma * ist)
               * ip2_scale * 1.0e-3;
  endtask

  function automatic real band_hz();
    return band_now;
  endfunction

  function automatic real vco_hz(input real v);
    real clipped;
    clipped = (v > vclamp) ? vclamp : ((v < vfloor) ? vfloor : v);
    if (!(bias_en && reg_en)) return 0.0;
    return band_hz() * (1.0 + kvco_per_v * (clipped - vmid));
  endfunction


  function automatic real preset_target();
    return preset_hi ? vmid + preset_step_mv * 1.0e-3 : vmid;
  endfunction

  // vctrl a time s after the last update, with the present currents held
  function automatic real vctrl_at(input real s);
    real c, tau, average, difference, settled;
    if (preset) return preset_target() + (vctrl - preset_target()) * $exp(-s / (preset_tau_ns * 1.0e-9));
    c          = (c1_pf + c2_pf) * 1.0e-12;
    tau        = r_kohm * 1.0e3 * c1_pf * c2_pf * 1.0e-24 / c;
    average    = (c1_pf * vc1 + c2_pf * vctrl) * 1.0e-12 / c + (i_vctrl + i_vc1) * s / c;
    settled    = tau * (i_vctrl / (c2_pf * 1.0e-12) - i_vc1 / (c1_pf * 1.0e-12));
    difference = settled + (vctrl - vc1 - settled) * $exp(-s / tau);
    return average + difference * c1_pf / (c1_pf + c2_pf);
  endfunction

  function automatic real vc1_at(input real s);
    real c, tau, average, difference, settled;
    if (preset) return preset_target() + (vc1 - preset_target()) * $exp(-s / (preset_tau_ns * 1.0e-9));
    c          = (c1_pf + c2_pf) * 1.0e-12;
    tau        = r_kohm * 1.0e3 * c1_pf * c2_pf * 1.0e-24 / c;
    average    = (c1_pf * vc1 + c2_pf * vctrl) * 1.0e-12 / c + (i_vctrl + i_vc1) * s / c;
    settled    = tau * (i_vctrl / (c2_pf * 1.0e-12) - i_vc1 / (c1_pf * 1.0e-12));
    difference = settled + (vctrl - vc1 - settled) * $exp(-s / tau);
    return average - difference * c2_pf / (c1_pf + c2_pf);
  endfunction

  // integral of vctrl over a time h from the last update, currents held
  function automatic real vctrl_integral(input real h);
    real c, tau, average, difference, settled;
    if (preset)
      return preset_target() * h
           + (vctrl - preset_target()) * preset_tau_ns * 1.0e-9 * (1.0 - $exp(-h / (preset_tau_ns * 1.0e-9)));
    c          = (c1_pf + c2_pf) * 1.0e-12;
    tau        = r_kohm * 1.0e3 * c1_pf * c2_pf * 1.0e-24 / c;
    average    = (c1_pf * vc1 + c2_pf * vctrl) * 1.0e-12 / c * h + (i_vctrl + i_vc1) * h * h / (2.0 * c);
    settled    = tau * (i_vctrl / (c2_pf * 1.0e-12) - i_vc1 / (c1_pf * 1.0e-12));
    difference = settled * h + (vctrl - vc1 - settled) * tau * (1.0 - $exp(-h / tau));
    return average + difference * c1_pf / (c1_pf + c2_pf);
  endfunction

  // VCO cycles gained over a time h from the last update: exact inside the tuning range, Simpson's
  // rule on the exact vctrl where the clamp or the floor may cut in
  function automatic real cycles_in(input real h);
    real total, v_end;
    if (!(bias_en && reg_en)) return 0.0;
    v_end = vctrl_at(h);
    if (vctrl > vfloor && vctrl < vclamp && v_end > vfloor && v_end < vclamp)
      return band_hz() * (h + kvco_per_v * (vctrl_integral(h) - vmid * h));
    total = vco_hz(vctrl) + vco_hz(v_end);
    for (int k = 1; k < 8; k++)
      total = total + ((k % 2) ? 4.0 : 2.0) * vco_hz(vctrl_at(h * k / 8.0));
    return total * h / 24.0;
  endfunction

  task automatic advance();
    real h, gained, v_new, c1_new;
    h = seconds() - t_last;
    if (h <= 0.0) return;
    gained = cycles_in(h);
    v_new  = vctrl_at(h);
    c1_new = vc1_at(h);
    vctrl  = v_new;
    vc1    = c1_new;
    t_last = seconds();
    if (div_rst || vco_hz(vctrl) > div_fmax_mhz * 1.0e6) phase = 0.0;
    else                                                 phase = phase + gained;
  endtask

  // currents from the pump states; the next fb edge is predicted again only when they change, since
  // the trajectory between updates is exact
  task automatic update(input logic force_prediction = 1'b0);
    real i_vctrl_new, i_vc1_new;
    i_vctrl_new = (up ? icp_up_now : 0.0) - (down ? icp_dn_now : 0.0) + leak_na * 1.0e-9;
    cp2_on      = st_arm && !pfd2_f && (st_cal ? calp : (pfd2_a && !pfd2_b));
    i_vc1_new   = cp2_on ? ip2_now : 0.0;
    if (force_prediction || i_vctrl_new != i_vctrl || i_vc1_new != i_vc1 || fb_due < 0.0) begin
      i_vctrl = i_vctrl_new;
      i_vc1   = i_vc1_new;
      predict_fb();
    end
  endtask

  // one pending fb edge: a waiting thread fires only if its time is still the predicted one
  task automatic predict_fb();
    real remaining, h, f;
    integer k_skip;
    fb_due = -1.0;
    f = vco_hz(vctrl);
    if (div_rst || f <= 0.0 || f > div_fmax_mhz * 1.0e6) return;
    remaining = ratio() - phase;
    if (remaining < 0.0) remaining = 0.0;
    h = remaining / f;
    if (!preset && i_vctrl == 0.0 && i_vc1 == 0.0 && vctrl - vc1 < 1.0e-7 && vc1 - vctrl < 1.0e-7) k_skip = 1;
    else k_skip = 0;
    for (int k = 0; k < 2 * (1 - k_skip); k++) begin
      f = vco_hz(vctrl_at(h));
      if (f > 0.0) h = h - (cycles_in(h) - remaining) / f;
    end
    if (h < 0.0) h = 0.0;
    fb_due = $realtime + h * 1.0e9;
    fork
      begin
        #(h * 1.0e9);
        if (fb_due >= 0.0 && $realtime - fb_due < 1.0e-5 && fb_due - $realtime < 1.0e-5) fb_edge();
      end
    join_none
  endtask

  task automatic fb_edge();
    real period;
    advance();
    phase  = phase - ratio();
    period = 1.0 / vco_hz(vctrl);
    fb     = 1'b1;
    if (pfd_en) down = 1'b1;

    // truth: phase error at the PFD inputs, fb late positive
    error_ps = (seconds() - t_ref) * 1.0e12;
    if (error_ps > ref_period * 0.5e12) error_ps = error_ps - ref_period * 1.0e12;
    error_mean_ps = error_mean_ps + (error_ps - error_mean_ps) / 64.0;
    locked_cycles = (error_ps < 50.0 && error_ps > -50.0) ? locked_cycles + 1 : 0;
    if (release_armed && locked_cycles == 32) begin
      truth_lock    = 1'b1;
      release_armed = 1'b0;
      lock_us       = (seconds() - t_release) * 1.0e6;
    end

    calp  = 1'b1;
    t_fb  = seconds();
    update(1'b1);
    check_reset();
    fork
      begin
        #(3.0 * period * 1.0e9) fb = 1'b0;
      end
      begin
        #((cal2 ? 2.0 : 1.0) * period * 1.0e9);
        if (st_arm && st_cal) advance();
        calp = 1'b0;
        if (st_arm && st_cal) update();
      end
      begin
        if (!st_zero && st_arm) begin
          #(dl1_ps * 1.0e-3) fd_edge(1'b1);
          #(3.0 * period * 1.0e9) fd_edge(1'b0);
        end
      end
    join_none
  endtask

  // PFD1: both pumps on resets the pair after the reset delay
  task automatic check_reset();
    if (up && down && reset_due < 0.0) begin
      reset_due = $realtime + reset_ps * 1.0e-3;
      fork
        begin
          #(reset_ps * 1.0e-3);
          if (reset_due >= 0.0 && $realtime - reset_due < 1.0e-5 && reset_due - $realtime < 1.0e-5) begin
            reset_due = -1.0;
            advance();
            up   = 1'b0;
            down = 1'b0;
            update();
          end
        end
      join_none
    end
  endtask

  // PFD2 and the arm gate: A at ref rising, E with fd low, B at fd rising after E (or at once in
  // calibration), F at the falling ref edge after A; CP2 is open from A to B through the gate
  task automatic fd_edge(input logic level);
    advance();
    fd = level;
    if (st_arm && !level) pfd2_e = 1'b1;
    if (st_arm && level && pfd2_e) pfd2_b = 1'b1;
    update();
  endtask

  always @(posedge ref_clk) begin
    advance();
    if (t_ref > 0.0) ref_period = seconds() - t_ref;
    t_ref = seconds();
    if (pfd_en) up = 1'b1;
    if (st_arm) begin
      pfd2_a         = 1'b1;
      armed_ref_edge = 1'b1;
    end
    update();
    check_reset();
    if (st_zero && st_arm) fork
      begin
        #((dl1_ps + zero_offset_ps) * 1.0e-3) fd_edge(1'b1);
        #(3.0) fd_edge(1'b0);
      end
    join_none
    check_window();
  end

  always @(negedge ref_clk)
    if (st_arm && pfd2_a) begin
      advance();
      pfd2_f = 1'b1;
      update();
    end

  always @(posedge st_arm) begin
    advance();
    {pfd2_a, pfd2_b, pfd2_f} = 3'b000;
    fd             = !st_zero && seconds() > t_fb + dl1_ps * 1.0e-12
                                && seconds() < t_fb + dl1_ps * 1.0e-12 + 3.0 / band_hz();
    pfd2_e         = !fd;
    cp2_pulses     = 0;
    armed_ref_edge = 1'b0;
    if (st_cal) pfd2_b = 1'b1;
    update();
  end

  always @(negedge st_arm) begin
    advance();
    if (cp2_pulses > 1 || (cp2_pulses == 0 && armed_ref_edge && pfd2_f))
      violation($sformatf("%0d CP2 pulses in one reading", cp2_pulses));
    {pfd2_a, pfd2_b, pfd2_e, pfd2_f} = 4'b0000;
    update();
  end

  always @(posedge cp2_on) cp2_pulses = cp2_pulses + 1;

  always @(negedge pfd_en) begin
    advance();
    up        = 1'b0;
    down      = 1'b0;
    reset_due = -1.0;
    update();
  end

  always @(preset or preset_hi or band or n or icp or trim or ist or st_cal or cal2 or div_rst
           or bias_en or reg_en) begin
    advance();
    cache_figures();
    update(1'b1);
  end

  // release and lock truth for the assertions
  always @(negedge preset) begin
    t_release     = seconds();
    release_armed = 1'b1;
    truth_lock    = 1'b0;
    locked_cycles = 0;
  end

  always @(posedge preset) begin
    release_armed = 1'b0;
    truth_lock    = 1'b0;
  end

  task automatic check_window();
    if (release_armed && seconds() - t_release > lock_limit_us * 1.0e-6) begin
      violation($sformatf("no lock %0.1f us after the preset release", lock_limit_us));
      release_armed = 1'b0;
    end
    if (truth_lock && !preset && (vctrl < window_low || vctrl > vclamp))
      violation($sformatf("vctrl %0.4f V outside %0.3f-%0.3f V", vctrl, window_low, vclamp));
    if (pfd_en && vco_hz(vctrl) > div_fmax_mhz * 1.0e6) begin
      if (!beyond_divider) violation($sformatf("closed loop at %0.1f MHz, beyond the divider",
                                               vco_hz(vctrl) * 1.0e-6));
      beyond_divider = 1'b1;
    end else begin
      beyond_divider = 1'b0;
    end
  endtask

  task automatic violation(input string message);
    violations = violations + 1;
    $display("macro: assertion at %0.3f us: %s", $realtime * 1.0e-3, message);
  endtask

  // parameter file and overrides; string case items are avoided, as this simulator misreads them
  task automatic set_parameter(input string key, input real value, output logic known);
    known = 1'b1;
    if (key == "r_kohm")                     r_kohm = value;
    else if (key == "c1_pf")                 c1_pf = value;
    else if (key == "c2_pf")                 c2_pf = value;
    else if (key == "icp_mid_ua")            icp_mid_ua = value;
    else if (key == "icp_code_ratio")        icp_code_ratio = value;
    else if (key == "pump_mismatch_pct")     pump_mismatch_pct = value;
    else if (key == "reset_ps")              reset_ps = value;
    else if (key == "leak_na")               leak_na = value;
    else if (key == "band0_mhz")             band0_mhz = value;
    else if (key == "band_step_pct")         band_step_pct = value;
    else if (key == "kvco_per_v")            kvco_per_v = value;
    else if (key == "vmid")                  vmid = value;
    else if (key == "preset_step_mv")        preset_step_mv = value;
    else if (key == "vclamp")                vclamp = value;
    else if (key == "vfloor")                vfloor = value;
    else if (key == "window_low")            window_low = value;
    else if (key == "preset_tau_ns")         preset_tau_ns = value;
    else if (key == "div_fmax_mhz")          div_fmax_mhz = value;
    else if (key == "dl1_ps")                dl1_ps = value;
    else if (key == "zero_offset_ps")        zero_offset_ps = value;
    else if (key == "ip2_base_ma")           ip2_base_ma = value;
    else if (key == "ip2_step_ma")           ip2_step_ma = value;
    else if (key == "ip2_scale")             ip2_scale = value;
    else if (key == "lock_limit_us")         lock_limit_us = value;
    else begin
      known = 1'b0;
      for (int k = 0; k < 8; k++) begin
        if (key == $sformatf("icp_code%0d_ua", k)) begin
          icp_code_ua[k] = value;
          known = 1'b1;
        end
        if (key == $sformatf("ip2_code%0d_ma", k)) begin
          ip2_code_ma[k] = value;
          known = 1'b1;
        end
      end
    end
    cache_figures();
  endtask

  string keys [$] = '{"r_kohm", "c1_pf", "c2_pf", "icp_mid_ua", "icp_code_ratio", "pump_mismatch_pct",
                      "reset_ps", "leak_na", "band0_mhz", "band_step_pct", "kvco_per_v", "vmid",
                      "preset_step_mv", "vclamp", "vfloor", "window_low", "preset_tau_ns", "div_fmax_mhz",
                      "dl1_ps", "zero_offset_ps", "ip2_base_ma", "ip2_step_ma", "ip2_scale",
                      "lock_limit_us", "icp_code0_ua", "icp_code1_ua", "icp_code2_ua", "icp_code3_ua",
                      "icp_code4_ua", "icp_code5_ua", "icp_code6_ua", "icp_code7_ua", "ip2_code0_ma",
                      "ip2_code1_ma", "ip2_code2_ma", "ip2_code3_ma", "ip2_code4_ma", "ip2_code5_ma",
                      "ip2_code6_ma", "ip2_code7_ma"};

  initial begin
    string path, line, key, text;
    real value;
    integer file, fields;
    logic known;

    if ($value$plusargs("macro_params=%s", path)) begin
      file = $fopen(path, "r");
      if (file == 0) $fatal(1, "macro: cannot open %s", path);
      while (!$feof(file)) begin
        line = "";
        void'($fgets(line, file));
        fields = $sscanf(line, "%s = %f", key, value);
        if (fields == 2 && key.substr(0, 0) != "#") begin
          set_parameter(key, value, known);
          if (!known) $fatal(1, "macro: unknown key %s in %s", key, path);
        end else if (fields == 1 && key.substr(0, 0) != "#") begin
          $fatal(1, "macro: unread line in %s: %s", path, line);
        end
      end
      $fclose(file);
    end
    foreach (keys[k])
      if ($value$plusargs({keys[k], "=%s"}, text)) begin
        if ($sscanf(text, "%f", value) != 1) $fatal(1, "macro: %s=%s is not a number", keys[k], text);
        set_parameter(keys[k], value, known);
      end

    vctrl = vmid;
    vc1 = vmid;
    phase = 0.0;
    t_last = 0.0;
    {up, down, pfd2_a, pfd2_b, pfd2_e, pfd2_f, fd, calp, cp2_on, fb} = '0;
    i_vctrl = 0.0;
    i_vc1 = 0.0;
    fb_due = -1.0;
    reset_due = -1.0;
    error_ps = 0.0;
    error_mean_ps = 0.0;
    lock_us = -1.0;
    t_ref = 0.0;
    t_fb = 0.0;
    ref_period = 16.0e-9;
    t_release = 0.0;
    violations = 0;
    cp2_pulses = 0;
    locked_cycles = 0;
    {release_armed, truth_lock, armed_ref_edge, beyond_divider} = '0;
    cache_figures();
  end

endmodule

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
  output logic       fb_out,
  output logic       ph_early,
  output logic       ph_late,
  output logic       slip_early,
  output logic       slip_late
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
  real lock_window_ps    = 50.0;
  real slip_window_ps    = 1000.0;
  real flag_delay_ps     = 1200.0;

  // supply and reference disturbances, off by default
  real ck_path_ps_per_mv   = 0.0;
  real st_path_ps_per_mv   = 0.0;
  real disturbance_from_us = 0.0;
  real noise_tones         = 64.0;
  real seed                = 1.0;

  // measured currents by code, used in place of the laws above where given (below zero: not given)
  real icp_code_ua [8]   = '{-1.0, -1.0, -1.0, -1.0, -1.0, -1.0, -1.0, -1.0};
  real ip2_code_ma [8]   = '{-1.0, -1.0, -1.0, -1.0, -1.0, -1.0, -1.0, -1.0};

  // measured ck by band with vctrl held at vmid, in MHz, used in place of band0_mhz and band_step_pct where
  // given; with vctrl at vmid + preset_step_mv too, each band a line through the two, in place of kvco_per_v
  real band_mid_mhz [16] = '{-1.0, -1.0, -1.0, -1.0, -1.0, -1.0, -1.0, -1.0,
                             -1.0, -1.0, -1.0, -1.0, -1.0, -1.0, -1.0, -1.0};
  real band_hi_mhz [16]  = '{-1.0, -1.0, -1.0, -1.0, -1.0, -1.0, -1.0, -1.0,
                             -1.0, -1.0, -1.0, -1.0, -1.0, -1.0, -1.0, -1.0};

  // (df/f)/dV of regulator and ring with vctrl held, by ratio: points in Hz, taken log-log between them
  integer sens_ratio [$];
  real    sens_hz [$];
  real    sens_per_v [$];

  // supply tones (V p-p, Hz, rad), random noise among them as tones; reference modulation (s peak, Hz)
  real tone_pp [$];
  real tone_hz [$];
  real tone_phase [$];
  real tone_sens [$];
  real refmod_pk [$];
  real refmod_hz [$];
  real noise_rms, noise_hz;

  // the supply's offset at the last update is kept, as every prediction from it starts there
  real offset_time = -1.0;
  real offset_then, fraction_at;
  real latest_time = -1.0;
  real latest_offset;
  real tone_w [$];
  real tone_swing [$];

  // state: filter nodes in volts, VCO phase in cycles since the last fb edge
  real vctrl, vc1, phase, t_last;
  real i_vctrl, i_vc1;
  logic fb, up, down, pfd2_a, pfd2_b, pfd2_e, pfd2_f, fd, calp, cp2_on;
  real fb_due, reset_due;

  // figures for the testbench
  real    error_ps, error_mean_ps, lock_us, t_ref, ref_period, t_release, t_fb;
  real    error_sum_ps, error_square_sum_ps;
  integer violations, cp2_pulses, locked_cycles, error_count;
  logic   release_armed, truth_lock, armed_ref_edge, beyond_divider;

  assign fb_out = fb;

  function automatic real seconds();
    return $realtime * 1.0e-9;
  endfunction

  function automatic real ratio();
    return 13.0 + n;
  endfunction

  real band_now, kvco_now, icp_dn_now, icp_up_now, ip2_now;

  task automatic cache_figures();
    band_now = (band_mid_mhz[band] > 0.0) ? band_mid_mhz[band] * 1.0e6
                                           : band0_mhz * 1.0e6 / ((1.0 + band_step_pct / 100.0) ** band);
    kvco_now = (band_mid_mhz[band] > 0.0 && band_hi_mhz[band] > 0.0)
             ? (band_hi_mhz[band] / band_mid_mhz[band] - 1.0) / (preset_step_mv * 1.0e-3) : kvco_per_v;
    icp_dn_now = ((icp_code_ua[icp] >= 0.0) ? icp_code_ua[icp] : icp_mid_ua * (icp_code_ratio ** (icp - 3.5)))
               * 1.0e-6 * ((13.0 + n) / 16.0);
    icp_up_now = icp_dn_now * (1.0 + pump_mismatch_pct / 100.0) * (144.0 + trim) / 160.0;
    ip2_now    = ((ip2_code_ma[ist] >= 0.0) ? ip2_code_ma[ist] : ip2_base_ma + ip2_step_ma * ist)
               * ip2_scale * 1.0e-3;
    tone_sens.delete();
    tone_w.delete();
    tone_swing.delete();
    foreach (tone_hz[k]) begin
      tone_sens.push_back(sensitivity(n, tone_hz[k]));
      tone_w.push_back(2.0 * 3.141592653589793 * tone_hz[k]);
      tone_swing.push_back(tone_sens[k] * tone_pp[k] / 2.0 / tone_w[k]);
    end
    offset_time = -1.0;
    latest_time = -1.0;
  endtask

  // held flat beyond the first and last points
  function automatic real sensitivity(input integer code, input real hz);
    integer below, above;
    real x;
    below = -1;
    above = -1;
    foreach (sens_hz[k])
      if (sens_ratio[k] == 13 + code) begin
        if (sens_hz[k] <= hz && (below < 0 || sens_hz[k] > sens_hz[below])) below = k;
        if (sens_hz[k] >= hz && (above < 0 || sens_hz[k] < sens_hz[above])) above = k;
      end
    if (below < 0 && above < 0) return 0.0;
    if (below < 0) return sens_per_v[above];
    if (above < 0 || above == below) return sens_per_v[below];
    x = $ln(hz / sens_hz[below]) / $ln(sens_hz[above] / sens_hz[below]);
    return $exp($ln(sens_per_v[below]) + x * $ln(sens_per_v[above] / sens_per_v[below]));
  endfunction

  function automatic integer sens_points(input integer ratio);
    integer count;
    count = 0;
    foreach (sens_ratio[k]) if (sens_ratio[k] == ratio) count = count + 1;
    return count;
  endfunction

  // supply and reference disturbances from disturbance_from_us on; before it the time is held at the start
  function automatic real since_start(input real s);
    return (s > disturbance_from_us * 1.0e-6) ? s - disturbance_from_us * 1.0e-6 : 0.0;
  endfunction

  function automatic real supply_v(input real s);
    real v;
    v = 0.0;
    if (s < disturbance_from_us * 1.0e-6) return 0.0;
    foreach (tone_hz[k]) v = v + tone_pp[k] / 2.0 * $sin(tone_w[k] * since_start(s) + tone_phase[k]);
    return v;
  endfunction

  // the supply's offset to the count at s, in cycles: the tones' df/f integrated, as the antiderivative of
  // sin(w t + phase) is -cos(w t + phase) / w, less the ck path's delay ck_path x v taken as a phase of the
  // oscillator against the divider (the count reaches N that much later); df/f at s is left in fraction_at
  function automatic real supply_offset(input real s);
    real x, v, t, arg;
    logic on;
    x = 0.0;
    v = 0.0;
    fraction_at = 0.0;
    t  = since_start(s);
    on = s >= disturbance_from_us * 1.0e-6;
    foreach (tone_hz[k]) begin
      arg = tone_w[k] * t + tone_phase[k];
      x   = x - tone_swing[k] * $cos(arg);
      if (on) begin
        v           = v + tone_pp[k] / 2.0 * $sin(arg);
        fraction_at = fraction_at + tone_sens[k] * tone_pp[k] / 2.0 * $sin(arg);
      end
    end
    return band_now * (x - ck_path_ps_per_mv * 1.0e-9 * v);
  endfunction

  // the offsets at the last update and at the last time asked for are kept, as the next update and
  // every prediction start from one of them
  function automatic real supply_cycles(input real s0, input real h);
    real offset;
    if (tone_hz.size() == 0) return 0.0;
    if (offset_time != s0) begin
      offset_then = (latest_time == s0) ? latest_offset : supply_offset(s0);
      offset_time = s0;
    end
    offset        = supply_offset(s0 + h);
    latest_time   = s0 + h;
    latest_offset = offset;
    return offset - offset_then;
  endfunction

  // the reference reaches the PFDs late by sum pk (1 + sin), never early
  function automatic real ref_delay_ns();
    real d, t;
    d = 0.0;
    t = seconds();
    if (t < disturbance_from_us * 1.0e-6) return 0.0;
    foreach (refmod_hz[k])
      d = d + refmod_pk[k] * (1.0 + $sin(2.0 * 3.141592653589793 * refmod_hz[k] * since_start(t)));
    return d * 1.0e9;
  endfunction

  function automatic real dl1_ns();
    return (dl1_ps + st_path_ps_per_mv * 1.0e3 * supply_v(seconds())) * 1.0e-3;
  endfunction

  function automatic real band_hz();
    return band_now;
  endfunction

  function automatic real vco_hz(input real v);
    real clipped;
    clipped = (v > vclamp) ? vclamp : ((v < vfloor) ? vfloor : v);
    if (!(bias_en && reg_en)) return 0.0;
    return band_hz() * (1.0 + kvco_now * (clipped - vmid));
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
      return band_hz() * (h + kvco_now * (vctrl_integral(h) - vmid * h)) + supply_cycles(t_last, h);
    total = vco_hz(vctrl) + vco_hz(v_end);
    for (int k = 1; k < 8; k++)
      total = total + ((k % 2) ? 4.0 : 2.0) * vco_hz(vctrl_at(h * k / 8.0));
    return total * h / 24.0 + supply_cycles(t_last, h);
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
    real remaining, h, f, step, gained;
    integer k_skip;
    fb_due = -1.0;
    f = vco_hz(vctrl);
    if (div_rst || f <= 0.0 || f > div_fmax_mhz * 1.0e6) return;
    remaining = ratio() - phase;
    if (remaining < 0.0) remaining = 0.0;
    h = remaining / f;
    if (!preset && i_vctrl == 0.0 && i_vc1 == 0.0 && vctrl - vc1 < 1.0e-7 && vc1 - vctrl < 1.0e-7) k_skip = 1;
    else k_skip = 0;
    if (tone_hz.size() == 0) begin
      for (int k = 0; k < 2 * (1 - k_skip); k++) begin
        f = vco_hz(vctrl_at(h));
        if (f > 0.0) h = h - (cycles_in(h) - remaining) / f;
      end
    end else begin
      // Newton on the count with the supply's rate; the ck path's term, left out of the rate, slows it to
      // a linear rate below 2e-3 a step, so a step under 0.1 ps leaves less than 0.2 fs
      for (int k = 0; k < 12; k++) begin
        gained = cycles_in(h);
        f = vco_hz(vctrl_at(h)) + band_now * fraction_at;
        if (f <= 0.0) break;
        step = (gained - remaining) / f;
        h = h - step;
        if (step < 1.0e-13 && step > -1.0e-13) break;
      end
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
    error_sum_ps        = error_sum_ps + error_ps;
    error_square_sum_ps = error_square_sum_ps + error_ps * error_ps;
    error_count         = error_count + 1;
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
          #(dl1_ns()) fd_edge(1'b1);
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

  always @(posedge ref_clk)
    if (refmod_hz.size() == 0) ref_rise();
    else fork
      begin
        #(ref_delay_ns()) ref_rise();
      end
    join_none

  always @(negedge ref_clk)
    if (refmod_hz.size() == 0) ref_fall();
    else fork
      begin
        #(ref_delay_ns()) ref_fall();
      end
    join_none

  task automatic ref_rise();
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
        #(dl1_ns() + zero_offset_ps * 1.0e-3) fd_edge(1'b1);
        #(3.0) fd_edge(1'b0);
      end
    join_none
    check_window();
    fork
      begin
        #(flag_delay_ps * 1.0e-3) window_flags();
      end
    join_none
  endtask

  // pfdcp's lock windows on this cycle's phase error, fb late positive, where an fb edge still to come
  // lies beyond both because the flags are set once the coarse window has closed
  task automatic window_flags();
    logic arrived;
    arrived    = t_fb > t_ref - ref_period / 2.0;
    ph_early   = arrived && error_ps < -lock_window_ps;
    ph_late    = !arrived || error_ps > lock_window_ps;
    slip_early = arrived && error_ps < -slip_window_ps;
    slip_late  = !arrived || error_ps > slip_window_ps;
  endtask

  task automatic ref_fall();
    if (st_arm && pfd2_a) begin
      advance();
      pfd2_f = 1'b1;
      update();
    end
  endtask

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
    else if (key == "lock_window_ps")        lock_window_ps = value;
    else if (key == "slip_window_ps")        slip_window_ps = value;
    else if (key == "flag_delay_ps")         flag_delay_ps = value;
    else if (key == "ck_path_ps_per_mv")     ck_path_ps_per_mv = value;
    else if (key == "st_path_ps_per_mv")     st_path_ps_per_mv = value;
    else if (key == "disturbance_from_us")   disturbance_from_us = value;
    else if (key == "noise_tones")           noise_tones = value;
    else if (key == "seed")                  seed = value;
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
      for (int k = 0; k < 16; k++) begin
        if (key == $sformatf("band%0d_mid_mhz", k)) begin
          band_mid_mhz[k] = value;
          known = 1'b1;
        end
        if (key == $sformatf("band%0d_hi_mhz", k)) begin
          band_hi_mhz[k] = value;
          known = 1'b1;
        end
      end
    end
    cache_figures();
  endtask

  string pairs [$] = '{"ripple", "refmod", "supply_noise"};

  string keys [$] = '{"r_kohm", "c1_pf", "c2_pf", "icp_mid_ua", "icp_code_ratio", "pump_mismatch_pct",
                      "reset_ps", "leak_na", "band0_mhz", "band_step_pct", "kvco_per_v", "vmid",
                      "preset_step_mv", "vclamp", "vfloor", "window_low", "preset_tau_ns", "div_fmax_mhz",
                      "dl1_ps", "zero_offset_ps", "ip2_base_ma", "ip2_step_ma", "ip2_scale", "lock_limit_us",
                      "lock_window_ps", "slip_window_ps", "flag_delay_ps", "icp_code0_ua", "icp_code1_ua",
                      "icp_code2_ua", "icp_code3_ua", "icp_code4_ua", "icp_code5_ua", "icp_code6_ua",
                      "icp_code7_ua", "ip2_code0_ma", "ip2_code1_ma", "ip2_code2_ma", "ip2_code3_ma",
                      "ip2_code4_ma", "ip2_code5_ma", "ip2_code6_ma", "ip2_code7_ma", "ck_path_ps_per_mv",
                      "st_path_ps_per_mv", "disturbance_from_us", "noise_tones", "seed"};

  // keys of two numbers, a line each in the file: supply tone (V p-p, Hz), reference modulation (s peak,
  // Hz), random supply noise (V rms, Hz) and a sensitivity point of a ratio (per V, Hz)
  task automatic set_pair(input string key, input real value, input real hz, output logic known);
    known = 1'b1;
    if (!(hz > 0.0)) $fatal(1, "macro: %s needs a frequency above zero", key);
    if (key == "ripple") begin
      tone_pp.push_back(value);
      tone_hz.push_back(hz);
      tone_phase.push_back(0.0);
    end else if (key == "refmod") begin
      refmod_pk.push_back(value);
      refmod_hz.push_back(hz);
    end else if (key == "supply_noise") begin
      noise_rms = value;
      noise_hz  = hz;
    end else begin
      known = 1'b0;
      for (int k = 13; k <= 16; k++)
        if (key == $sformatf("supply_sens_n%0d", k)) begin
          if (!(value > 0.0)) $fatal(1, "macro: %s needs a sensitivity above zero", key);
          foreach (sens_hz[j])
            if (sens_ratio[j] == k && sens_hz[j] == hz) $fatal(1, "macro: %s given twice at %g Hz", key, hz);
          sens_ratio.push_back(k);
          sens_hz.push_back(hz);
          sens_per_v.push_back(value);
          known = 1'b1;
        end
    end
  endtask

  // a plusarg list VALUE@HZ,VALUE@HZ,...
  task automatic set_pairs(input string key, input string text);
    string item;
    real value, hz;
    logic known;
    integer start;
    start = 0;
    for (int k = 0; k <= text.len(); k++)
      if (k == text.len() || text[k] == ",") begin
        item = text.substr(start, k - 1);
        if ($sscanf(item, "%f@%f", value, hz) != 2) $fatal(1, "macro: +%s=%s is not VALUE@HZ", key, text);
        set_pair(key, value, hz, known);
        start = k + 1;
      end
  endtask

  // random supply noise as tones of random phase, one in each equal slice of the band, of equal power
  task automatic add_noise();
    integer state, count;
    real u, v;
    state = $rtoi(seed);
    count = $rtoi(noise_tones);
    for (int k = 0; k < count; k++) begin
      u = real'($random(state) & 32'h7fffffff) / 2147483648.0;
      v = real'($random(state) & 32'h7fffffff) / 2147483648.0;
      tone_pp.push_back(2.0 * noise_rms * $sqrt(2.0 / count));
      tone_hz.push_back(noise_hz * (k + u) / count);
      tone_phase.push_back(2.0 * 3.141592653589793 * v);
    end
  endtask

  initial begin
    string path, line, key, text;
    real value, hz;
    integer file, fields;
    logic known;

    noise_rms = 0.0;
    noise_hz  = 0.0;

    if ($value$plusargs("macro_params=%s", path)) begin
      file = $fopen(path, "r");
      if (file == 0) $fatal(1, "macro: cannot open %s", path);
      while (!$feof(file)) begin
        line = "";
        void'($fgets(line, file));
        fields = $sscanf(line, "%s = %f %f", key, value, hz);
        if (fields == 3 && key.substr(0, 0) != "#") begin
          set_pair(key, value, hz, known);
          if (!known) $fatal(1, "macro: unknown key %s in %s", key, path);
        end else if (fields == 2 && key.substr(0, 0) != "#") begin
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
    foreach (pairs[k])
      if ($value$plusargs({pairs[k], "=%s"}, text)) set_pairs(pairs[k], text);
    foreach (tone_hz[k]) $display("disturbance: supply tone %g V p-p at %g Hz", tone_pp[k], tone_hz[k]);
    foreach (refmod_hz[k]) $display("disturbance: reference modulation %g s peak at %g Hz", refmod_pk[k], refmod_hz[k]);
    if (noise_rms > 0.0) begin
      $display("disturbance: supply noise %g V rms to %g Hz, %0d tones, seed %0d", noise_rms, noise_hz,
               $rtoi(noise_tones), $rtoi(seed));
      add_noise();
    end
    if (!(flag_delay_ps > slip_window_ps))
      $fatal(1, "macro: flag_delay_ps must exceed slip_window_ps, as the flags are set once the windows close");
    if (tone_hz.size() != 0)
      for (int k = 13; k <= 16; k++)
        if (sens_points(k) == 0) $fatal(1, "macro: supply disturbance with no supply_sens_n%0d points", k);

    vctrl = vmid;
    vc1 = vmid;
    phase = 0.0;
    t_last = 0.0;
    {up, down, pfd2_a, pfd2_b, pfd2_e, pfd2_f, fd, calp, cp2_on, fb} = '0;
    {ph_early, ph_late, slip_early, slip_late} = 4'b0101;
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
    error_sum_ps = 0.0;
    error_square_sum_ps = 0.0;
    error_count = 0;
    {release_armed, truth_lock, armed_ref_edge, beyond_divider} = '0;
    cache_figures();
  end

endmodule

# Loop and noise budget

model/budget.py computes the loop's stability and bandwidth, its random and supply jitter, and the
self-test's resolution, held-supply error and accuracy at one corner. It reads one parameter file of block
figures and prints `name = value` lines. The bench model (benches/model.py) measures the blocks at the
corner, writes the file into its own run folder as params.json and runs budget.py on it, so the budget
always uses that run's figures. model/params_typical.json is an example and tests/cases/ holds two kept
cases.

    python3 model/budget.py PARAMS.json
    python3 model/budget.py PARAMS.json --ripple 0.04@10e6 --ripple 0.02@1e6 --refmod 20e-12@10e6
    python3 model/budget.py PARAMS.json --supply-noise 0.01@20e6 --seed 3

Without a disturbance argument the specification's cases are run (see Supply jitter and Self-test
accuracy). With one or more, that disturbance replaces all of them.

| Argument | Unit | Meaning |
|---|---|---|
| --ripple PP@HZ | V p-p, Hz | a sinusoidal tone on vdd; may be repeated |
| --refmod PK@HZ | s peak, Hz | sinusoidal phase modulation of the reference; may be repeated |
| --supply-noise RMS@HZ | V rms, Hz | random noise on vdd, flat from 0 to the given bandwidth |
| --seed N | | seed of the random noise, the self-test's waits and its counter phase (default 1) |

The exit status is 0 when the figures were computed, whatever their values, because the sign-off run
judges them against the specification's limits. It is 2 when an argument cannot be read, or when the
file cannot be read, is not JSON, lacks a key, holds an unknown key or a value of the wrong kind, or gives
a loop whose gain does not cross unity (or whose closed loop has no -3 dB point) between 1 kHz and
10 GHz. The message on stderr names the file and the key.

## Loop

The loop is the continuous-time model of a type-II charge-pump PLL with the second-order passive filter,
the regulator's pole between vctrl and vreg, and half a reference period of sampling delay:

    Z(s)  = (1 + s R C1) / (s (C1 + C2) (1 + s R Cs)),    Cs = C1 C2 / (C1 + C2)
    G(s)  = Icp Kvco Z(s) / (N s) * exp(-s Tref / 2) / (1 + s / (2 pi f_reg))
    H     = G / (1 + G),    1 - H = 1 / (1 + G)
    fz    = 1 / (2 pi R C1),    fp = (C1 + C2) / (2 pi R C1 C2)

Kvco is in Hz/V from vctrl to the ring's frequency at the ratio's lock point, so the 2 pi of the detector
and of the oscillator cancel. The crossover fc is the exact solution of |G(j 2 pi fc)| = 1, found by
bisection (|G| falls monotonically). The phase margin is taken at that crossover:

    PM = atan(fc / fz) - atan(fc / fp) - 360 deg x fc x Tref / 2 - atan(fc / f_reg)

The closed-loop -3 dB frequency is the highest frequency at which |H| = 1/sqrt(2). With the peaking of a
type-II loop it is about 1.6 times the crossover at 64 deg.

CP1's current follows its legs, Icp(code, N) = Icp16(code) x N/16, where Icp16 is the current at N = 16
that the pfdcp bench measures for each range code. When a ratio's entry gives no code, the code is chosen
as the Kvco reading chooses it. The reading divides the count difference over the preset step by the step
that pll_ctrl assumes, so

    Kvco_read = Kvco x dV_held / dV_read
    Icp16_wanted = 2 pi fc_target x 16 / (R x Kvco_read)

and the code is the one whose Icp16 is nearest Icp16_wanted in ratio. For the plan's CP1 range (equal
ratios of 2^(1/7) a code) this is the same choice as pll_ctrl's comparison of the read Kvco with fixed
edges at the geometric midpoints between codes. A pump with no range code is given as Icp per ratio.

Causes of loop-gain spread that the parameters do not already hold (the trim's reach, for example) are
given as one fraction s. Each ratio is evaluated with Icp x Kvco scaled by 1 - s, 1 and 1 + s, and also
at the Kvco of each end of the control window where a ratio's entry gives them. The least crossover, the
greatest -3 dB frequency and the least phase margin over these are kept. The noise, supply and self-test
figures use the nominal gain at the lock point.

## Random jitter

The random jitter is an estimate from sensitivities and device noise. ngspice has no periodic noise
analysis and its devices are silent in transient, so each source is a noise density from a block's
.noise run (or a stated value), carried to the output through its transfer in the linear loop above.
The output time-jitter densities are one-sided, in s^2/Hz, integrated from 10 kHz to 31 MHz, and the
sources are taken as uncorrelated.

| Source | Density | Transfer to output time jitter |
|---|---|---|
| Loop resistor | sqrt(4 k T R) in series with R, T from the corner | (C1/(C1+C2)) / (1 + s R Cs) to vctrl, then (Kvco/f) / (2 pi f) x \|1/(1 + s/(2 pi f_reg))\| x \|1 - H\| |
| Regulator | v_reg at vreg, the regulator's output noise with vctrl held, rolled off by the regulator's pole | (Kvco/f) / (2 pi f) x \|1/(1 + s/(2 pi f_reg))\| x \|1 - H\| |
| Ring | S_phi = 2 x 10^(L/10) x (1 MHz/f)^2 x (1 + f_corner/f), L at 1 MHz offset | 1 / (2 pi f_carrier) x \|1 - H\| |
| CP1 | i_n, the pump's noise current averaged over the reference period | Tref / Icp x \|H\| |
| Reference, divider | white edge jitter sigma, density 2 sigma^2 Tref up to fref/2 | \|H\| |

In the table f is the offset frequency, and Kvco/f stands for Kvco / (N fref), the fractional gain at
the lock point. v_reg is the spectrum given as points (taken log-log, flat beyond its ends) or, without
them, one white density. The ring's time-jitter density is taken as the same at every ratio. The budget
prints the rms of each source and their root-sum-square at the ratio where that sum is greatest.

For the plan's loop (N = 16, Kvco/f 3.7 /V, Icp 11 uA, R 4.7 kOhm, C1 80 pF, C2 2 pF, a 60 MHz
regulator pole) the loop resistor at 398 K gives 5.9 ps rms, and 5.4 ps without the pole and the sampling
delay. The design review (DR19) gives 5.3 and 4.9 ps for the same loop, about 10 % less.

## Supply jitter

A supply tone of p-p amplitude V at frequency f moves the ring's frequency through the regulator-and-ring
fractional sensitivity s(f) = (df/f)/dV, measured with vctrl at each ratio's lock point, and the ck path's
delay through its own sensitivity k_ck. The two terms add linearly:

    supply_pp = s(f) x V / (2 pi f) x |1 - H(f)| + k_ck x V

s(f) is interpolated log-log between the ratio's measured points and held flat beyond them. Without
points the 10 MHz figure is used at every frequency. The specification's case is 40 mV p-p at 10 MHz.
With several tones the p-p figures are summed, which is exact for one tone and a bound for several. With
random supply noise the tones and the noise (as 256 tones of random phase carrying its rms) are added in
time over 2^16 points an eighth of a reference period apart, and the p-p of that record is printed. A
reference modulation adds 2 x peak x |1 - H(f)|. The budget keeps the worst ratio.

## Self-test

The resolution follows from Hsu and Su, "BIST for Measuring Clock Jitter of Charge-Pump Phase-Locked
Loops", Section II, eqs. (6) and (8), with Kvco = (Kvco/f) N fref and the count over 16,384 reference
cycles:

    kRES = C / ((Kvco/f) x Ip2 x 16384),    C = C1 + C2

kRES is computed for every ist code from its measured Ip2. The first calibration keeps the code
whose kRES lies in 1.3-1.8 ps and is nearest 1.55 ps, as pll_ctrl does. When no code lies in that
window, pll_ctrl flags the calibration as failed. The budget then prints the code nearest 1.55 ps in ratio
and its kRES, with st_kres_in_window = 0, so that figure is not a calibrated one. st_kres_ps is the
greatest kRES over the ratios.

Supply noise during the count moves the held oscillator's frequency, and the count with it. From eqs. (1)
to (6) the reading error is

    dT / dV = s_dc x 16384 x kRES = (s_dc / (Kvco/f)) x C / Ip2

where s_dc is the fractional supply sensitivity with vctrl held, at the low frequencies that a count of
262 us averages. This form reproduces the worked example of Section II beside eq. (7) (1 mV, 200 MHz/V
at 1.25 GHz, N = 16, a 200 us count and 1 ps per count give 2.5 ps), whose count deviation is taken at the
divider's output, after the division by N. With the regulator inside the gain, s_dc is the regulator-and-ring figure. Without it the
ring's own supply is its tuning input, so s_dc = Kvco/f and the error becomes C/Ip2 per volt. Supply noise
coupled into the held vctrl node itself is not included, because no bench measures it.

## Self-test accuracy

st_error_pct is an estimate from the linear loop. The model bench prints it as budget_st_error_pct,
beside the reading of the real-number model (pll_ctrl, section Self-test accuracy). For each ratio it
draws 512 readings as
pll_ctrl takes them. Each reading starts after the last reading's count of 16,384 reference cycles, 166
cycles to settle and qualify lock again, and a random wait of 0 to 1023 cycles. A reading is the phase
error of fb against ref at its start edge, plus three errors:

- the sampling path's supply term, st_path x v(t), taken in phase with the truth (the worst case);
- the held oscillator's count error, s(f) x 16384 x kRES times the mean of the supply over the count;
- the count's quantisation, a whole number of kRES from a counter phase that is random.

The truth is the rms of fb - ref at the PFD inputs, sqrt(sum a^2 / 2) over the tones, with
a = s(f) x V/2 / (2 pi f) x |1 - H(f)| for a supply tone and a = peak x |1 - H(f)| for a reference
modulation. The error is |sigma(readings) x (1 +- e_cal) - truth| / truth, the larger of the two signs,
where e_cal is the calibration's error. It holds the statistics of 512 readings (about 3 %) in the one
seeded draw. The specification's cases are 40 mV p-p supply ripple at 1 MHz, at 10 MHz and at
7.8125 MHz (reference-synchronous), and 20 ps peak reference modulation at 10 MHz. st_error_pct is
the worst over these cases and the ratios.

## Parameters

Every key is required except where the table says otherwise, and an unknown key is an error. The last
column names the model bench's deck that measures the figure (its folder in the run).

| Key | Unit | Meaning | Measured by |
|---|---|---|---|
| corner, note | text | optional labels | |
| temp_c | °C | corner temperature, for the resistor's noise | preset (as simulated) |
| fref_hz | Hz | reference frequency | |
| r_ohm, c1_f, c2_f | Ohm, F | loop filter | lf: the lf instance's two-port admittances at 1 MHz, preset off |
| f_reg_hz | Hz | regulator pole, vctrl to vreg: the single pole with the regulator's phase at 2 MHz (against 1 kHz) | reg_nN: AC with the ring's measured current as load; the lowest over the ratios |
| gain_spread | fraction | loop-gain spread not held by the other keys | stated |
| icp_n16_a | A, a list by code | CP1 current at N = 16 for each range code, the mean of UP and DN (optional, without it each ratio gives icp_a) | icpK: PFD1 and CP1 on the corner's bias, vctrl held at vmid |
| fc_target_hz | Hz | the held Icp R Kvco / (2 pi N) that the range code aims at (with icp_n16_a) | plan |
| preset_step_held_v | V | vmid_hi - vmid as the filter's preset holds it (with icp_n16_a) | preset |
| preset_step_read_v | V | the step that the Kvco reading divides by, pll_ctrl's register (with icp_n16_a) | its reset value in the RTL |
| ratios | list | one entry a ratio, the keys below | |
| ratios[].n | | division ratio | |
| ratios[].kvco_hz_per_v | Hz/V | Kvco at the ratio's lock point, band as searched | ringB_K and regdc (below) |
| ratios[].kvco_ends_hz_per_v | Hz/V, a list | Kvco 30 mV below and 10 mV above the lock point, band frozen (optional) | as Kvco |
| ratios[].icp_code | code | the range code chosen (optional, with icp_n16_a) | pll_ctrl's edge table on the Kvco read from counts |
| ratios[].icp_a | A | CP1 current (only without icp_n16_a) | |
| ratios[].supply_sens_per_v | 1/V | (df/f)/dV of reg and ring at 10 MHz | reg_nN and ck_nN |
| ratios[].supply_sens_dc_per_v | 1/V | (df/f)/dV of reg and ring at 1 kHz, vctrl held | reg_nN and ck_nN |
| ratios[].supply_sens_points | [Hz, 1/V] pairs | (df/f)/dV at several frequencies (optional) | reg_nN and ck_nN at 1 kHz, 1, 7.8125 and 10 MHz |
| ring_pn_1mhz_dbc_hz | dBc/Hz | free-running ring phase noise at 1 MHz offset, 1/f^2 part | isf_quiet, isf_kicked, ringnoise |
| ring_pn_carrier_hz | Hz | carrier of that figure | isf_quiet |
| ring_flicker_corner_hz | Hz | 1/f^3 corner of the ring's phase noise | isf and ringnoise |
| reg_noise_v_rthz | V/sqrt(Hz) | regulator output noise density at fc_target, the worst ratio | reg_nN (.noise) |
| reg_noise_points | [Hz, V/sqrt(Hz)] pairs | the regulator's output noise spectrum (optional; used in place of the density above) | reg_nN (.noise) |
| cp_noise_a_rthz | A/sqrt(Hz) | CP1 noise current averaged over a reference period | pumpnoise_up, pumpnoise_dn and icpK's reset pulse |
| ref_jitter_ps | ps rms | reference edge jitter, white | stated (estimate) |
| div_jitter_ps | ps rms | divider edge jitter at fb, white | stated (estimate) |
| ck_path_ps_per_mv | ps/mV | ck-path delay against vdd, ring crossing to clk_out through obuf | ck_nN |
| st_path_ps_per_mv | ps/mV | the self-test's sampled ref-versus-fb delay against vdd | stated (estimate) |
| st_cal_error_pct | % | the calibration's error of kRES | stated (the plan's 2 %) |
| ip2_a | A, a list by code | CP2 current for each ist code | ip2: calp held high in calibration, vc1 held at vmid |

## The model bench

The bench measures every figure above on the schematic at the corner, from short decks through the
corner's header and netlist. Two ngspice runs are in flight at a time, each on one thread, and every
transient is limited by its stop time and step, so its time points are counted and held to a budget.

The filter's preset holds vmid and vmid_hi (preset), as in the loop bench. The regulator's DC output is
tabled against vctrl and a load current (regdc). Every band runs on a held vreg 10 mV either side of the
regulator's output at vmid (ringB_0, ringB_1). The ring's own current then sets each band's vreg at
vmid, and the band search is made from counts over 256 reference cycles as pll_ctrl makes it. The
searched bands get four more points (ringB_2 to ringB_5, from 60 mV below to 50 mV above), a cubic fit,
and their lock point, Kvco and the Kvco that pll_ctrl reads from counts over the preset step. The icp code
comes from pll_ctrl's edge table on that reading. The count windows, the step the reading divides by and
the edge table are read from the RTL (rtl/pll_ctrl_pkg.sv and rtl/sequencer.sv), so the bench chooses as
the logic does.

The supply sensitivity combines two runs: the regulator's AC transfer from vdd to vreg with the ring as
its measured current (reg_nN), times the ring's slope df/dvreg, plus the ring's own frequency change
with vdd on a held vreg (ck_nN, vdd 20 mV up and down). The same pair of runs gives the delay from the
ring's rising p1-p2 crossing to clk_out, averaged modulo the period (the path is longer than half a
period at some ratios), whose change is ck_path_ps_per_mv.

The ring's phase noise comes from 24 charge kicks of 2 fC on p1 in one transient, read against a quiet
run, which give the impulse sensitivity h (rad/C) against the phase, and from .noise with p1, p2 and p3
held at 16 bias points of a cycle, which gives the noise current into p1 at each. The three nodes are
taken as equal, so

    S_theta(f) = 3 mean(h^2 S_white) / (2 pi f)^2,    L(f) = S_theta / 2

and the 1/f^3 corner is 1 kHz x mean(h sqrt(S_flicker,1kHz))^2 / mean(h^2 S_white), with the flicker
part of a node's noise treated as one source. CP1's noise is the .noise of the pump in its UP and DN
states (the operating point taken from the transient's state), whose white part is scaled by the both-on
time over the reference period and whose flicker part by its square.

ref_jitter_ps, div_jitter_ps and st_path_ps_per_mv are estimates that the bench does not measure, and
st_cal_error_pct is the plan's budget. The bench prints a note line saying so.

Besides budget.py's figures the bench prints the block figures it measured, each under its own name.

| Name | Unit | Meaning |
|---|---|---|
| corner_temp_c, corner_vdd_v | °C, V | temperature and supply as the simulator reported them |
| vmid_v, vmid_hi_v, preset_step_mv, vst_v | V, mV | preset levels as the filter holds them, the quiet rail |
| preset_step_read_mv | mV | the step that pll_ctrl's Kvco reading divides by |
| lf_r_kohm, lf_c1_pf, lf_c2_pf | kOhm, pF | the filter |
| icp_up_ua_codeK, icp_dn_ua_codeK, icp_law_error_pct_codeK | uA, % | CP1 at N = 16 against (7/6 uA)(7 + icp) |
| cp_reset_ps | ps | both pumps' on-time at a reset |
| ip2_ma_istK, ip2_law_error_pct_istK | mA, % | CP2 against 0.55 + 0.15 ist mA |
| bandB_mhz_at_vmid | MHz | every band at vmid, the regulator loaded by that band |
| band_nN, vctrl_lock_v_nN, vreg_lock_v_nN | | the searched band and its lock point |
| kvco_mhz_per_v_nN, kvco_f_per_v_nN, kvco_read_mhz_per_v_nN | MHz/V, 1/V | Kvco at the lock point, as a fraction of the frequency, and as pll_ctrl reads it |
| reg_pole_mhz_nN, reg_f3db_mhz_nN, reg_dc_gain_nN, reg_phase_deg_2mhz_nN | | the regulator's transfer from vctrl |
| reg_vdd_to_vreg_db_10mhz_nN, ring_direct_mhz_per_v_nN | dB, MHz/V | vdd to vreg, and the ring's own change with vdd on a held vreg |
| supply_sens_per_v_Fmhz_nN | 1/V | (df/f)/dV at 0.001, 1, 7.8125 and 10 MHz |
| ck_path_delay_mod_period_ps_nN, ck_path_ps_per_mv_nN | ps, ps/mV | ring crossing to clk_out modulo the period, and its change with vdd (signed) |
| reg_noise_nv_rthz_nN, cp_noise_pa_rthz | nV/sqrt(Hz), pA/sqrt(Hz) | the regulator's output noise at fc_target, CP1's averaged noise |
| ring_pn_1mhz_dbc_hz, ring_flicker_corner_khz | dBc/Hz, kHz | the ring's phase noise |
| ring_isf_rms_rad_per_fc, ring_isf_mean_rad_per_fc | rad/fC | the impulse sensitivity's rms and mean over the kicks |
| steps, step_budget, wall_minutes | | time points of all transients against their budget, and the bench's time |

The bench also writes macro.params beside params.json, the same figures under the keys that
model/macro.sv reads with +macro_params= (R, C1, C2, vmid, the held preset step, the reset pulse, Kvco/f
at N = 16, band 0 at vmid and the mean band step, and the current of every icp and ist code). The
window, the divider's limit and DL1 are not measured here, so the model keeps its own values for them.

## Printed figures

| Name | Unit | Meaning |
|---|---|---|
| pm_min_deg | deg | least phase margin over the ratios and the gain spread |
| bw_min_mhz | MHz | least open-loop crossover |
| bw_max_mhz | MHz | greatest closed-loop -3 dB frequency |
| supply_jitter_pp_ps | ps p-p | worst ratio's output jitter for 40 mV p-p at 10 MHz, or for the disturbance given |
| rj_rms_ps | ps rms | random jitter, 10 kHz to 31 MHz, at the worst ratio |
| rj_ratio | | the ratio of rj_rms_ps |
| rj_r_ps, rj_reg_ps, rj_ring_ps, rj_cp_ps, rj_ref_ps, rj_div_ps | ps rms | its sources |
| st_error_pct | % | self-test reading error, the worst case and ratio (estimate, see Self-test accuracy) |
| st_error_pct_CASE | % | the same for one case (ripple_1mhz, ripple_10mhz, ripple_7p8125mhz, refmod_10mhz, or custom) |
| st_kres_ps | ps | greatest kRES at the chosen ist codes |
| st_kres_in_window | 0 or 1 | 1 when every ratio's chosen kRES lies in 1.3-1.8 ps |
| held_error_ps_per_mv | ps/mV | self-test reading error per mV of supply noise, regulator inside the gain |
| held_error_noreg_ps_per_mv | ps/mV | the same for a ring on the raw supply |
| icp_at_end_any | 0 or 1 | 1 when a ratio's range code is the first or the last (only with icp_n16_a) |
| r_noise_nv_rthz | nV/sqrt(Hz) | the loop resistor's noise at the corner temperature |
| icp_code_nN, icp_at_end_nN | | range code and its end flag (only with icp_n16_a) |
| kvco_read_mhz_per_v_nN | MHz/V | Kvco as the reading sees it (only when the code is chosen here) |
| icp_ua_nN | uA | CP1 current |
| fc_mhz_nN, f3db_mhz_nN, pm_deg_nN | MHz, deg | the ratio's least crossover, greatest -3 dB frequency, least margin |
| supply_jitter_pp_ps_nN, rj_rms_ps_nN | ps | the ratio's supply and random jitter |
| ist_code_nN, kres_ps_nN, kres_in_window_nN | | the ratio's ist code, kRES and window flag |
| st_error_pct_nN | % | the ratio's worst self-test error |

## Example parameters

model/params_typical.json holds example values at the typical corner. They are not the output of one
run. The first cut's measured figures are used where a run exists, and plan values or values set to the
planned random-jitter split elsewhere. JSON has no comments, so the sources are listed here.

| Key | Value | Source |
|---|---|---|
| temp_c, fref_hz | 27, 62.5 MHz | typical corner |
| r_ohm, c1_f, c2_f | 4700 Ohm, 80.0 pF, 2.02 pF | lf_preset at typ, first cut |
| f_reg_hz | 66 MHz | the design review (DR12), the regulator's pole at typ |
| gain_spread | 0.05 | the trim's ±10 % of the UP current, half of it in the mean pump gain |
| icp_n16_a | 12.5, 15.63, 18.75, 21.88, 25.3, 28.13, 31.25, 34.38 uA | code 0 from the loop bench at typ and code 4 from pfdcp_tb, the rest from the first cut's leg law 25 uA x (4 + code)/8 |
| fc_target_hz | 1.9 MHz | plan |
| preset_step_held_v | 41 mV | 0.859 - 0.818 V, loop bench at typ |
| preset_step_read_v | 42 mV | the register default in the loop bench |
| kvco_hz_per_v | 3.15, 3.34, 3.54, 3.73 GHz/V at N = 13..16 | loop bench at typ for N = 13 and 16, interpolated (not measured) for N = 14 and 15 |
| supply_sens_per_v | 0.18 /V at every ratio | the design review (DR12), typ at 956 MHz |
| supply_sens_dc_per_v | 0.18 /V at every ratio | the 10 MHz figure taken as a bound, since no low-frequency run exists |
| ring_pn_1mhz_dbc_hz, ring_pn_carrier_hz, ring_flicker_corner_hz | -101.6 dBc/Hz, 1 GHz, 1 MHz | no ring noise run yet, so the corner is a placeholder and the level is set to give the plan's 2.5 ps share |
| reg_noise_v_rthz | 5.7 nV/sqrt(Hz) | set to give the plan's 3.5 ps share (no regulator noise run yet) |
| cp_noise_a_rthz | 0.34 pA/sqrt(Hz) | set to give the plan's 1.0 ps share |
| ref_jitter_ps, div_jitter_ps | 1.64, 1.37 ps | set to give the plan's 0.6 and 0.5 ps shares |
| ck_path_ps_per_mv | 0.34 ps/mV | the first cut's level shifter (ring_shift) |
| ip2_a | 1.42, 1.717, 2.013, 2.31, 2.568, 2.825, 3.083, 3.34 mA | ist 0, 3 and 7 from pfdcp_st_range at typ, the rest interpolated |
| st_path_ps_per_mv, st_cal_error_pct | 0.04 ps/mV, 2 % | a designer run's DL1 figures (0.022 ps/mV of vdd, 0.97 ps/mV of vst with 34 dB of vst rejection), and the plan's calibration budget |

The shares were set on the plan's loop (N = 16, Kvco/f 3.7 /V, crossover 1.9 MHz, 60 MHz pole).

`python3 model/budget.py model/params_typical.json` gives these headline figures (model, on the example
values above, not a corner's run):

| Figure | Value |
|---|---|
| pm_min_deg | 63.45 |
| bw_min_mhz / bw_max_mhz | 1.746 / 3.663 |
| supply_jitter_pp_ps | 151.4 |
| rj_rms_ps (N = 13) | 7.165 (R 5.416, reg 3.703, ring 2.556, CP 1.077, ref 0.590, div 0.493) |
| st_error_pct (1 MHz, 10 MHz, 7.8125 MHz, reference) | 4.63 (4.26, 3.78, 4.63, 2.95) |
| st_kres_ps, st_kres_in_window | 0.9452, 0 (ist 0 at every ratio) |
| held_error_ps_per_mv, without the regulator | 2.787, 57.76 |
| icp code at N = 13..16 | 0 at every ratio, the end of the range |

These show the first cut's known gaps. CP1's range code sits at its floor (the design review's DR11),
CP2's range is too high for a kRES of 1.3-1.8 ps, and the supply sensitivity is about five times the
0.035 /V that the supply jitter needs.

## Kept cases

Two parameter files in tests/cases/ keep loops that must fail. tests/test_budget.py runs both and expects
the failing figures.

| Case | Parameters | Expected | This budget |
|---|---|---|---|
| dr2_no_icp_code | The design review's DR2 (Kvco 2.0 GHz/V, Icp x R 0.198 V, N = 13, no range code), the plan's filter and 60 MHz pole | a 4.60 MHz crossover at 52.8 deg, failing phase_margin and bandwidth_high | crossover 4.580 MHz, PM 52.38 deg, -3 dB 9.375 MHz |
| dr18_ladder_step | The design review's DR18 (typ, N = 13, true Kvco 3.15 GHz/V, a held step of 41 mV read as 50 mV), the plan's CP1 range, ±20 % gain spread | Kvco read as 2.58 GHz/V, the range code two steps high, failing bandwidth_high | 2583 MHz/V, code 7 instead of 5, -3 dB 4.922 MHz (3.89 MHz at nominal gain) |

DR2's phase margin here is 0.4 deg below the review's. The review does not state its regulator pole, and
a 66 MHz pole gives 52.77 deg.

# Review table

The plan's design review (shared with the project as "Design review of the plan") found ten faults,
DR1 to DR10. Each needs a test or a run; this table says which one guards it, where it lives and whether
it is built. "Pending" rows also stand in signoff/pending under the key given. The cases of the second
review of the plan are in "Design review: cases from the second review" (doc/design_review.rst).

| ID | Fault (short) | Test or run that guards it | Where | Status |
|---|---|---|---|---|
| DR1 | Plain 2/3 chains cannot divide by 13-15; a ratio write could give a mixed cycle | div bench: ck periods per fb period exactly 13..16 at slow and fast; ratio steps 15->16 and 16->13 give only old or new periods; the loop bench locks at every ratio | circuits/div.sp (range-extended chain, ratio loaded at the end of a cycle); benches/div_tb.sp (typ, designer's bench); benches/loop.py runs N = 16 and N = 13 | Partly built: the divider counts 13..16 (designer's benches at typ) and the loop bench runs the whole loop at N = 16 and 13, though no run has completed the lock yet (pll:spec:lock_typical); the div bench at slow and fast as a signed-off row is pending (`div_bench`) |
| DR2 | Loop-gain spread x3.0 against a x2.67 window | budget.py over corners, ratios, Kvco, window ends and trim; a kept failing case (Kvco 2.0 GHz/V, Icp*R 0.198 V, N = 13, no icp code) | model/ (not built) | Pending (`model_bench`, `budget_case_dr2`); the loop bench already sets the icp code from the Kvco read at vmid and vmid_hi |
| DR3 | kRES above 2 ps at low Kvco or slow C and Ip2 | selftest bench at every corner and ratio, band as searched, ist as calibrated: kres_ps <= 2 and equal to the formula | benches/ (not built) | Pending (`selftest_bench`, pll:spec:tdc_resolution) |
| DR4 | 30 dB regulator rejection is not enough for supply_jitter | regulator-and-ring run at slow: 40 mV p-p at 10 MHz on vdd, vctrl at each ratio's lock point, deviation from edge times; the model uses that product | benches/reg_tb.sp reports vdd->vreg rejection at typ (designer's bench); the slow run and the model are not built | Pending (`regring_bench`, pll:spec:supply_jitter) |
| DR5 | Fast-corner ring outruns the divider; loop runs to the rail | reg clamps vreg at the window top; vco bench reports f_max_mhz at the clamp; div bench at 1.25 x f_max at slow and fast; whole loop at fast with the divider reset held 2 us relocks | circuits/reg.sp (clamp from ib_reg x rppd, not from VDD); div counts at 2 GHz at typ (designer's bench) | Clamp built; the benches at slow and fast are pending (`vco_bench`, `div_bench`, `loop_fast_divider_reset`, planned fault `search_no_fb_slow`) |
| DR6 | A stopped reference freezes the logic with lock still 1 | logic bench: ref stopped 10 us in every state and during APB transfers; whole loop at typ with ref gated 5 us relocks | rtl/, benches (not built) | Pending (`pll_ctrl`, `logic_bench`, `loop_ref_gated`, planned fault `ref_monitor_stuck`) |
| DR7 | CP2's switch dumps a fixed charge Q0 folded into kRES | selftest bench: single pulses of 0.2, 1, 2, 3 x T0, charge fitted as Ip2*t + Q0; Q0/(Ip2*T0) and dQ0/dVDD; the model compares one- and two-point calibration | circuits/pfdcp.sp (CP2 idle node held near vc1); benches/pfdcp_st_tb.sp fits Ip2, DL1 and Q0 at typ (designer's bench) | CP2 built; the signed-off selftest bench and the model are pending (`selftest_bench`, planned fault `cp2_idle_at_vdd`) |
| DR8 | calp reaches CP2 every 16 ns with st_cal held | transistor pfdcp + lf with calp every 16 ns and st_cal as the RTL drives it: one pulse's charge within 2 %; a model assertion of one CP2 pulse per reading | circuits/pfdcp.sp (arm gate after the mux); benches/pfdcp_st_tb.sp (typ, designer's bench) | Gate built and measured at typ; the signed-off bench and the assertion are pending (`selftest_bench`, `model_bench`, planned fault `cal_gate_removed`) |
| DR9 | Self-test timing path on raw VDD moves the sampled edge | pfdcp and div at slow with 40 mV at 1 and 10 MHz: PFD2 pulse-width modulation; the model's st_error | circuits/bias.sp (vst), DL1/PFD2/fb retime on vst | Rail built; the runs are pending (`vst_ripple_bench`, pll:spec:selftest_accuracy) |
| DR10 | The whole loop at 1 GHz does not fit CI | steps per second of the typ whole deck measured and recorded; each bench prints its steps against its budget; CI under 100 minutes | docs/speed.md (34 steps/s measured, 20 us a PSP evaluation); benches/loop.py (fixed 3.3 us span, STEP_BUDGET, prints steps_n16 and steps_n13 and fails over budget) | Built; the spur and phase-step runs and N = 14, 15 do not fit yet (signoff/pending) |

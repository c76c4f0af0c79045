# dingo-strobe datasheet

Supply-regulated ring PLL with the Hsu & Su jitter self-test, IHP SG13G2 1.2 V core devices:
812.5, 875, 937.5 and 1000 MHz from a 62.5 MHz reference (N = 13..16), the clock and strobe source of a
DRAM PHY. Every analog block is transistors; the logic pll_ctrl is described in the pll_ctrl reference.
Every figure below names the run that made it and comes from the schematic unless it is marked as the
model's; no block is drawn yet. Rows not yet met stand in signoff/pending.

## Changes from the original design

The original is J.-C. Hsu and C. Su, "BIST for Measuring Clock Jitter of Charge-Pump Phase-Locked
Loops" (its Sections II to IV). Each change and its reason:

| # | Original (Hsu & Su) | Here | Reason |
|---|---|---|---|
| 1 | 1.25 GHz VCO from a 78.125 MHz reference, one ratio | 812.5-1000 MHz from 62.5 MHz, N = 13..16, ratio loaded at the end of a division cycle. Built as the specification's block list asks: a TSPC 2/3 prescaler and three 2/3 cells, the fourth cell held for N = 13..15 | The PHY's four rates; plain 2/3 chains cannot divide by 13-15, and a ratio written mid-cycle must not give a mixed period (design review DR1) |
| 2 | Self-test fails below 1.85 V (Section IV) | Self-test made to work at 1.14 V: DL1, PFD2, their buffers and fb's last retiming flop on a quiet rail vst; CP2 a mirrored source with one switch, its idle node held near vc1 | The specification asks for the self-test at 1.14 V; the measuring path must not see supply noise that the truth does not (DR9), and a single switch with its idle node at VDD dumps a fixed charge (DR7) |
| 3 | VCO on the raw supply; supply noise moves the held control voltage during the count (Section II) | Supply-regulated three-stage ring (PMOS-pass regulator, 16 capacitor bands), the regulator inside the self-test's gain | Supply rejection for the jitter rows, and less supply error in the held control voltage, which the specification asks to measure and report (held_supply_error) |
| 4 | Calibration against a no-pulse count N0 (eqs. 9-10); pulse width kept by DL2 | Two-point calibration: one- and two-VCO-period pulses, both retimed by ck in the divider; kRES = T0/(mean N_2 - mean N_1) | CP2's fixed switching charge appears in both readings and cancels (DR7); retiming by ck keeps the width without DL2 |
| 5 | MUX passes the divider pulse to CP2 in calibration mode | An arm gate after the mux, open from one falling ref edge to the next, passes exactly one pulse a reading | With the calibration select held, the divider would fire CP2 every reference cycle and empty the control window (DR8) |
| 6 | CP2 into the loop filter modelled as C = C1 + C2 | CP2 into vc1, the C1 node | Into vctrl the pulse's charge would jump C2 by over a volt before R shares it |
| 7 | Jitter from the histogram | Exact sum and sum of squares of the readings (optional bins) | No assumed histogram shape ("Analysis of on-chip jitter measurements based on the dead-zone method") |
| 8 | kRES about 1.17 ps from one fixed CP2 current | Ip2 by a 3-bit code chosen by the first calibration for 1.3-1.8 ps: 0.55 + 0.15 ist mA by ratios, 0.54-1.43 mA measured at typ (model bench) | kRES = C/((Kvco/f) Ip2 16384) spreads with Kvco, C and Ip2 over corners; the limit is 2 ps per count (DR3, DR14) |
| 9 | Fixed pump current | CP1 legs in the ratio 13:14:15:16 by N, a 3-bit range set from the Kvco read at vmid and vmid_hi, and a 5-bit balance trim set from the self-test's mean | Holds the loop gain within +-20 % over ratios and corners (DR2) and the static phase error after trim |
| 10 | No reference monitor | A monitor not clocked by ref drops lock and holds vctrl when ref stops | A stopped reference would freeze the ref-clocked logic with lock still high (DR6) |
| 11 | Negative VCO gain | Positive Kvco (frequency rises with vctrl) | Supply-regulated ring; signs in the equations follow |

## Plan values changed in the first cut

| Value | Plan | Now | Reason |
|---|---|---|---|
| Control window top (clamp) | <= VDD - 0.30 V, 0.84 V | 0.94 V at typ, made as I x R (supply-independent) | The kit's core devices have a threshold near 0.5 V: at 0.72 V the ring with its wire loads reaches only 842 MHz in its fastest band; 0.94 V still leaves the regulator 0.2 V at 1.14 V |
| vmid, vmid_hi | 0.72 V, 0.77 V | 0.82 V, 0.87 V (0.819 V and 0.869 V as the filter's preset holds them at typ, bias bench) | As above; vmid stays 0.12 V below the clamp |
| Kvco/f at the lock point | 1.6 /V | about 3.4 /V at typ, 2.8 /V at slow, 4.6 /V at fast (model bench) | Measured; CP1 re-centred to (7/6 uA)(7 + icp) N/16, 8.2-16.3 uA at N = 16 (design review DR11) |
| DL1 | about 200 ps | 415 ps | Gates on the 0.95 V rail; the extra length gives 100 ps of range for fb leading ref |
| Ring device length | 2 x Lmin | Lmin, width for flicker | 2 x Lmin ran at 0.59 of the Lmin ring's speed near threshold |

## Block benches

Each block has short decks of its own in benches/, and each deck is a bench of the sign-off run under its
file's name (`signoff sim signoff/pll.toml BENCH --corner C`). A deck takes vmid, vst and its bias
currents from the bias block at the corner, so every figure below is read at the corner's own operating
point. The pfdcp decks instantiate the whole pfdcp, the parts they do not study held idle by its own pins
(st_arm low, pfd_en low), with ref from kit inverters and fb through a copy of the divider's output
stage on vst; they probe no net of pfdcp deeper than refb and fbb. pfdcp_st_tb and pfdcp_st_psr are
written by benches/pfdcp_st_decks.py, one reading a 12 ns reference cycle in one cell with vc1 held at
vmid, and a unit test checks that the committed decks are what it writes.

| Bench | What it runs | Rows |
|---|---|---|
| bias_dc | DC sweep of vdd over 1.14-1.26 V, one bias enabled and one with en low, each output on its consumer's diode; vdd to vst and vmid small signal | none |
| bias_tran | 1.2 us: vst loaded by three flip-flops and six buffers clocked at 62.5 MHz; a second bias with 40 mV p-p at 10 MHz on its vdd | none |
| lf_preset | 6 us: preset from 0 V to vmid, to vmid_hi and back, release; R from a 10 mV DC difference, C1 and C2 from AC currents | none |
| lf_leak | 263 us: three filters held at vmid and 0.1 V either side with the preset open, three more with vc1 forced through ammeters | lf_held_drift |
| pfdcp_tb | the whole pfdcp, the self-test idle, on an ideal filter: UP and DN at vmid and 0.1 V either side and at N = 13, trim codes 0 and 31, cycles with ref = fb, the reset pulse from the charge at trim 0 and 31 | cp1_window_up, cp1_window_dn, cp1_trim_down, cp1_trim_up, pfd_reset_delay |
| pfdcp_st_tb | the whole pfdcp, PFD1 off: readings at fb lag 0, 100 and 500 ps and fb leading by 100 and 200 ps, st_zero, calp of 0.1 to 2.5 ns, calp every cycle with st_cal held, idle current | cp2_one_pulse |
| pfdcp_st_psr | the whole pfdcp: zero-lag readings with pfdcp's vdd +-20 mV and vst +-10 mV, calp references on each vdd | selftest_path_supply |
| reg_tb | regulator into 2 kOhm: operating point, DC sweep of vctrl, two AC runs, 20 mV step, 1 GHz pulsed load, en off and on | reg_headroom, reg_supply_rejection, reg_power |
| reg_ring | 600 ns, regulator and ring at vmid, band 0, with 40 mV p-p at 10 MHz on vdd throughout: means over 400-500 ns, the ripple's effect over 500-600 ns | none |
| ring_bands | ten 30 ns runs of the ring on vreg = vmid + dv: band 0 wired and bare, bands 0 and 15 at four points | none |
| ring_vsweep | six 50 ns runs: bands 0 and 15 at vmid and 0.1 V either side | ring_power |
| ring_shift | three 20 ns runs of band 0 with vdd +-20 mV | ring_shift_supply |
| obuf_tb | 30 ns at 1 GHz into 200 fF, en low from 20 to 26 ns | obuf_power |

Figures of the schematic from these benches on the circuits of commit a4dc426 (2026-12-21), one run a
bench and corner with at most two runs sharing the machine with other work, except the pfdcp_tb rows,
which come from the clean-clone sign-off run of commit f8a942a on the mended CP1 (section Detector and
pump). A row's limit is given
beside its figure; rows not met stand in signoff/pending.

| Block | Figure | Bench | typ | slow | fast |
|---|---|---|---|---|---|
| bias | ib_cp, ib_st, ib_reg | bias_dc | 10.00 uA | 9.86 uA | 10.15 uA |
| bias | vmid; vmid_hi - vmid | bias_dc | 0.8190 V; 50.0 mV | 0.8780 V; 53.3 mV | 0.7424 V; 45.5 mV |
| bias | vst | bias_dc | 0.9346 V | 0.9587 V | 0.8691 V |
| bias | vmid and vst over vdd 1.14-1.26 V | bias_dc | 4.8; 3.3 mV | 27.5; 14.7 mV | 3.1; 2.3 mV |
| bias | vdd to vst at 10 MHz | bias_dc | -33.7 dB | -30.8 dB | -35.1 dB |
| bias | supply current with en low | bias_dc | 23.4 nA | 282.8 nA | 4.5 nA |
| bias | power, the three 10 uA outputs included | bias_dc | 0.192 mW | 0.177 mW | 0.210 mW |
| bias | vst under the self-test path's load: dip; mean shift | bias_tran | 13.0; 4.1 mV | 13.2; 5.9 mV | 13.2; 3.0 mV |
| bias | vst; vmid ripple under 40 mV p-p at 10 MHz on vdd | bias_tran | 0.84; 1.34 mV p-p | 1.42; 4.84 mV p-p | 0.71; 1.32 mV p-p |
| lf | R, C1, C2 | lf_preset | 4700 Ohm, 81.3, 2.05 pF | 5261 Ohm, 88.9, 2.24 pF | 4201 Ohm, 73.1, 1.84 pF |
| lf | preset from 0 V to vmid; vmid to vmid_hi, within 5 mV | lf_preset | 280; 80 ns | 387; 141 ns | 193; 53 ns |
| lf | vctrl step at the preset's release | lf_preset | 0.13 mV | 0.15 mV | 0.17 mV |
| lf | preset amplifier power | lf_preset | 151 uW | 116 uW | 196 uW |
| lf | held vctrl over 262 us, worst of vmid and +-0.1 V (row 5 mV) | lf_leak | 0.0148 mV | 0.0535 mV | 0.0164 mV |
| pfdcp | CP1 UP / DN at vmid, N = 16, icp 4 | pfdcp_tb | 13.19 / 13.12 uA | 12.49 / 12.51 uA | 14.27 / 14.13 uA |
| pfdcp | CP1 UP / DN over vmid +-0.1 V (rows 10 %) | pfdcp_tb | 0.9 / 0.1 % | 7.2 / 0.2 % | 0.6 / 0.3 % |
| pfdcp | CP1 UP / DN at N = 13 | pfdcp_tb | 10.93 / 10.88 uA | 10.38 / 10.38 uA | 11.79 / 11.70 uA |
| pfdcp | trim step; reach below / above balance (rows 10 %) | pfdcp_tb | 0.74 %; 11.3 / 11.6 % | 0.73 %; 11.9 / 10.8 % | 0.74 %; 10.9 / 12.1 % |
| pfdcp | both pumps' switches on at reset (row 120 ps); DN's on-edge less UP's | pfdcp_tb | 301; -237 ps | 460; -310 ps | 212; -175 ps |
| pfdcp | charge a cycle with ref = fb, fb on vst | pfdcp_tb | -1.27 fC | -0.98 fC | -0.78 fC |
| pfdcp | charge a cycle, pfd_en low | pfdcp_tb | -0.0021 fC | 0.0016 fC | -0.0001 fC |
| pfdcp | CP1 supply current, static; ref = fb | pfdcp_tb | 80.8; 98.9 uA | 77.7; 96.8 uA | 84.8; 108.4 uA |
| pfdcp | Ip2 at ist 3 from the lag slope; DL1 | pfdcp_st_tb | 0.926 mA; 434 ps | 0.812 mA; 530 ps | 1.055 mA; 393 ps |
| pfdcp | Q0; st_zero reading less the zero-lag one | pfdcp_st_tb | 13.9 fC; 1.75 ps | -1.8 fC; 3.53 ps | 32.2 fC; 0.26 ps |
| pfdcp | calp every cycle with st_cal held, against one pulse | pfdcp_st_tb | 1.00000 | 1.00000 | 1.00000 |
| pfdcp | self-test power, off | pfdcp_st_tb | 5.0 uW | 5.3 uW | 4.4 uW |
| pfdcp | CP2 linearity, 0.1-2.5 ns; 0.25-2.5 ns | pfdcp_st_lin | 1.68; 0.06 % | 2.37; 0.19 % | 0.43; 0.08 % |
| pfdcp | 0.1 ns calp pulse's shortfall | pfdcp_st_lin | 65 ps | 93 ps | 17 ps |
| pfdcp | Ip2 at ist 3 with vc1 at vmid - 0.1 / vmid / vmid + 0.1 V | pfdcp_st_range | 0.956 / 0.919 / 0.866 mA | 0.864 / 0.805 / 0.671 mA | 1.074 / 1.043 / 1.004 mA |
| pfdcp | Ip2 at ist 7, vc1 at vmid + 0.1 V | pfdcp_st_range | 1.303 mA | 0.915 mA | 1.544 mA |
| pfdcp | PFD2 reading error, fb leading by 100 / 200 ps | pfdcp_st_range | -1.0 / -7.0 ps | -1.6 / -7.1 ps | -2.1 / -9.1 ps |
| pfdcp | reading moved by vdd (row 0.0125 ps/mV); by vst | pfdcp_st_psr | -0.191; -1.10 ps/mV | -0.165; -1.20 ps/mV | -0.229; -1.12 ps/mV |
| reg | vreg - vctrl at vmid; headroom vdd - vreg (row 0.2 V) | reg_tb | -4.0 mV; 0.385 V | -16.9 mV; 0.279 V | -4.3 mV; 0.522 V |
| reg | vreg - vctrl at vmid + 50 mV; clamp (vctrl at vdd) | reg_tb | -17.1 mV; 0.939 V | -30.6 mV; 1.000 V | -15.1 mV; 0.831 V |
| reg | vctrl to vreg: DC gain; -3 dB | reg_tb | -1.63 dB; 66.1 MHz | -2.23 dB; 7.8 MHz | -0.98 dB; 164.1 MHz |
| reg | vdd to vreg at 10 MHz (row -40 dB at slow) | reg_tb | -26.0 dB | -12.7 dB | -37.3 dB |
| reg | 20 mV step: 10-90 %; overshoot | reg_tb | 4.4 ns; 4.4 % | 39.1 ns; 4.9 % | 1.8 ns; 16.6 % |
| reg | ripple under a 1 GHz, 1 mA pulsed load | reg_tb | 6.04 mV p-p | 18.24 mV p-p | 5.68 mV p-p |
| reg | quiescent (row 1.0 mW at typ) | reg_tb | 0.853 mW | 0.782 mW | 0.970 mW |
| reg | turn-on from en to 97 % | reg_tb | 633 ns | 613 ns | 584 ns |
| reg, ring | band 0 at vmid: vreg - vmid; ring current; frequency | reg_ring | -4.1 mV; 411 uA; 1312 MHz | -16.4 mV; 411 uA; 1259 MHz | -4.3 mV; 349 uA; 1206 MHz |
| reg, ring | 40 mV p-p at 10 MHz on vdd: vdd to vreg; (df/f)/dV | reg_ring | -20.8 dB; 0.351 /V | -13.6 dB; 0.658 /V | -30.0 dB; 0.185 /V |
| ring | band 0 / band 15 on vreg = vmid | ring_bands | 1336 / 690 MHz | 1329 / 653 MHz | 1233 / 675 MHz |
| ring | Kvco/f band 0: slope; secant over 50 mV | ring_bands | 3.98; 4.08 /V | 3.19; 3.23 /V | 4.89; 5.09 /V |
| ring | wired against bare speed, band 0 | ring_bands | 0.620 | 0.616 | 0.626 |
| ring | ck duty cycle, bands 0 and 15, vmid +-0.1 V | ring_vsweep | 46.5-50.8 % | 46.3-55.1 % | 47.1-49.7 % |
| ring | power, band 0 at vmid (row 1.2 mW at typ) | ring_vsweep | 0.660 mW | 0.629 mW | 0.644 mW |
| ring | level shifter: delay; move per mV of vdd (row 0.1 ps/mV) | ring_shift | 226 ps; 0.36 ps/mV | 296 ps; 0.60 ps/mV | 180 ps; 0.22 ps/mV |
| obuf | duty cycle out, 50.3-50.4 % in | obuf_tb | 50.35 % | 50.91 % | 50.20 % |
| obuf | edges into 200 fF, 10-90 %; delay | obuf_tb | 82 / 79 ps; 227 ps | 115 / 114 ps; 318 ps | 59 / 58 ps; 165 ps |
| obuf | power at 1 GHz (row 0.8 mW at typ) | obuf_tb | 0.577 mW | 0.515 mW | 0.645 mW |

The block figures that these benches do not repeat come from the Python benches at every corner: the
preset's settling, error and step (bias bench), CP1 by icp code, CP2 by ist code, every band at vmid with
the regulator, the regulator's pole and noise at each lock point, the ck path to clk_out (model bench),
the band table over the control window and f_max (vco bench), and Q0 over 0.2-3 T0 and one calp pulse
with st_cal held through the real filter (selftest bench).

Decks that were removed, and the bench and figure that now hold what they printed:

| Deck | Removed because | Figures now held by |
|---|---|---|
| div_tb, div_step, div_fmax | They measured the first divider (prescaler and Johnson swallow counter), which the chain of design review DR13 replaces | the div bench (section Divider): div.wrong_counts at each ratio's locked frequency and div.wrong_counts_top at div.f_top_mhz (div_tb's and div_fmax's counts), div.step_wrong_periods (div_step), div.calp_error_ps and calp_cal2_error_ps, div.power_uw |
| ring_tb | Its one point (band 0, one vreg) is one point of ring_vsweep | ring_vsweep.f_b0_mid_mhz, duty_b0_mid_pct, ivreg_b0_mid_ua, ivdd_b0_mid_ua, power_b0_mid_mw |
| pfdcp_st_lin, pfdcp_st_range | They held six to eleven copies of the self-test part side by side, which the whole pfdcp (design review DR35) would have made about 3.6 times the devices | pfdcp_st_tb (calp widths 0.1-2.5 ns: lin_err_pct, lin_err_wide_pct, short_pulse_deficit_ps; fb leading: lead100_err_ps, lead200_err_ps), the model bench's CP2 deck (model.ip2_low_ma, ip2_high_ma, ip2_ist7_high_ma) |

Parts of the kept decks were dropped because a signed-off bench prints them at every corner:
bias_tran's start-up from en (bias.startup_ns and bias.startup_NAME_ns), ring_bands' band table at one vreg (model.bandB_mhz_at_vmid with the
regulator) and its Kvco/f of bands 1 to 14 (model.kvco_f_per_v_nN at each ratio's lock band), ring_vsweep's curves from 0.30 to 0.84 V (vco.bandB_bottom_mhz and bandB_top_mhz over the
window), the self-test part's Ip2 at ist 0 and 7 at vmid (model.ip2_ma_istK), pfdcp_tb's CP1 by icp code
(model.icp_up_ua_codeK and icp_dn_ua_codeK), and reg_ring's 20 mV step (reg_tb.rise_ns into a resistor,
model.reg_pole_mhz_nN with the ring). pfdcp_tb's locked run with a full-swing fb stopped with a time step
too small at the detector's flip-flop when ref and fb edges coincide exactly; the run with fb on vst, as
the divider drives it, stands. Its charge a cycle is a few fC read from an integral over five cycles,
and the static phase error with the filter is the pfdcp bench's (pfdcp.spe_ps, not yet in the sign-off
run).

## Regulator

The ring runs from vreg, which a PMOS pass device from vdd holds at vctrl. The error amplifier is an NMOS
pair into a folded cascode: the pair's drains sit about 0.2 V below vdd, so the pair works at 1.14 V, and
every current that reaches the pass gate g is set by a node that follows vdd, so g follows vdd and the
pass device sees little of the supply. A PMOS pair in parallel takes over below about 0.65 V of vctrl,
where the NMOS pair has no headroom. The loop's dominant pole is on vreg (340 pF of NMOS capacitance), and
a lag network from g to vdd (1.2 kOhm and 15 pF) keeps a high DC gain and ties g to vdd above its zero. A
1 mA bleed from vreg keeps the pass device's gm, and the loop's crossover, up when the ring draws little.
With en low the bias is cut, g is pulled to vdd and vreg to vss.

The top of the control window is a clamp inside the NMOS pair. The pair's vctrl side is a stack of two
devices, the clamp device (gate vcln) on the vctrl device, and the lower of the two gates sets its
current. In weak inversion the stack conducts as one device whose gate is the soft minimum of vctrl and
vcln + nUT ln4, the clamp device being four times as wide. vcln is 10 uA through 348 squares of rppd
(I x R, as vmid), filtered by 8 pF. The knee is soft: at slow the clamp still
takes about a sixth of the control at vmid. The PMOS pair has a second input device on vctop, 80 mV above
vcln, so that it stays balanced above the clamp.

| Port | Direction | Description |
|---|---|---|
| vctrl | in | control voltage from the loop filter |
| vreg | out | ring supply, follows vctrl up to the clamp |
| en | in | enable, high active (pll_ctrl's reg_en) |
| ib_reg | in | 10 uA bias current from the bias block |
| vdd, vss | supply | 1.2 V +-5 % |

The figures below are from the schematic of commit 7748f74. The model bench (`signoff sim signoff/pll.toml
model --corner C`) runs the regulator at each ratio's lock point with the ring as its fitted load, and the
vco bench with the ring running. The designer deck is the regulator with the bias block and the ring as a
0.5 mA + 2.3 mS load at vctrl 0.87 / 0.80 / 0.74 V (slow / typ / fast), kept in no bench.

| Figure | typ | slow | fast | Run |
|---|---|---|---|---|
| vdd to vreg at 10 MHz | -35.3 dB | -30.2 to -30.8 dB | -40.5 to -40.6 dB | model bench |
| reg and ring (df/f)/dV at 10 MHz | 0.070-0.072 /V | 0.087-0.089 /V | 0.047-0.048 /V | model bench |
| equivalent pole (phase at 2 MHz) | 73-75 MHz | 47-48 MHz | 97-98 MHz | model bench |
| closed-loop -3 dB, vctrl to vreg | 43.6 MHz | 31.6-31.7 MHz | 53.5-53.6 MHz | model bench |
| DC gain, vctrl to vreg, at the lock point | 0.90-0.92 | 0.81-0.84 | 0.93-0.94 | model bench |
| vreg - vctrl at the lock point | -5.4 to -6.1 mV | -5.7 to -7.7 mV | -4.4 to -4.8 mV | model bench |
| output noise at 1.9 MHz | 7.4-7.7 nV/rtHz | 10.0-10.5 nV/rtHz | 5.9-6.1 nV/rtHz | model bench |
| vreg with vctrl at the supply (clamp) | 0.9348 V | 0.9727 V | 0.8611 V | vco bench |
| window top (gain 0.5) | 0.9208 V | 0.9627 V | 0.8464 V | vco bench |
| loop crossover; phase margin | 24.7 MHz; 47 deg | 17.9 MHz; 51 deg | 30.5 MHz; 44 deg | designer deck |
| en to vreg within 5 mV, bias settled | | 2.3 us | | designer deck |

The regulator and ring together still move 0.087-0.089 /V at 10 MHz at slow against the 0.035 /V that
design review DR12 budgets, and the ck path to clk_out 1.14-1.18 ps/mV against 0.1 (signoff/pending,
pll:spec:supply_jitter). The pass device's output conductance and the stray capacitance from g to ground
leave about -23 dB of injection at 10 MHz before the loop (designer deck on commit 04953df, 250 pF), and
the loop gains only 2 to 3 there, because the pass device's gate holds the crossover near 18 MHz at slow.
The attempts are in the design failures reference ("Regulator: supply rejection at slow").

The loop bench at typ on these circuits (`signoff sim signoff/pll.toml loop --corner typ`, schematic): its
settling runs lock in 1.57-1.67 us at N = 13..16 and settle at -23.2 to -26.6 ps of phase error. The
ten-cycle runs at N = 16 and 13 count right and correct with the right sign, the loop draws 5.11 mW at N =
16, the spur is -53.4 dBc and the step run agrees with budget.py within 18.6 %.

## Tuning range and band overlap

The vco bench holds vctrl at five points across the control window (its bottom, halfway to vmid, vmid,
halfway to the top and its top) and reads the ck frequency of every band from the times of ck's rising
edges, at 50 or more time points a cycle. Bias, regulator and ring are transistors, and ck drives 25 fF
(the divider and output-buffer inputs and the top-level route). At each point the regulator is first
settled with band 0 running, until vreg moves less than 0.15 mV between two 25 ns means, and the sixteen
bands are then read in one run.

The window's top is the regulator's knee, the vctrl at which d(vreg)/d(vctrl) falls to 0.5, measured at
the corner with the ring running. The knee is soft, so the top lies below the vreg that the clamp reaches
with vctrl at the supply. The bottom lies as far below vmid as the top lies above it, because the band
search places the lock point at vmid less the search error (above vmid only in band 0 where band 0 is
short at vmid, up to vmid_hi; pll_ctrl reference, Operating sequence). The overlap of adjacent bands b and
b + 1 is min(H_b, H_b+1) - max(L_b, L_b+1) in per cent of the midpoint of those two frequencies, where L
and H are the lowest and highest frequencies the band reaches inside the window. It is judged for every
pair whose union touches 812.5-1000 MHz.

| Corner | vmid | Window | f_low | f_high | Least overlap | f_max (band 0, vctrl = vdd) |
|---|---|---|---|---|---|---|
| typ | 0.819 V | 0.717-0.921 V | 424.6 MHz | 1701.4 MHz | 64.5 % | 1981.5 MHz |
| slow | 0.878 V | 0.793-0.963 V | 480.7 MHz | 1526.3 MHz | 37.5 % | 1739.0 MHz |
| fast | 0.742 V | 0.638-0.846 V | 364.3 MHz | 1702.6 MHz | 83.2 % | 2011.7 MHz |

Schematic, vco bench (`signoff sim signoff/pll.toml vco` at each corner, on the regulator of commit
7748f74). Each band's
frequency is known to about +-0.2 %: the regulator lags the band-to-band load change within a sweep (vreg
moves up to 0.9 mV at slow), and the bottom plates of capacitors just switched out settle over
microseconds (0.09-0.17 %). The fastest ck is at fast, where the clamp holds vreg at 0.861 V (0.935 V at
typ), so the divider must count to 1.25 x 2011.7 MHz = 2.51 GHz (DR5). The first cut's regulator put the
clamp at 0.831 V at fast and f_max at 1979.4 MHz (typ), 2.47 GHz for the divider. The tuning plot below is
from that first regulator (vco bench, 2026-12-20).

![tuning curves at typ](tuning_typ.png)

The regulator's supply rejection is given under Regulator.

## Divider

The divider is the chain of the specification's block list: a TSPC 2/3 prescaler on ck followed by three
2/3 cells, range-extended (design review DR1, DR13). With all four cells running it divides by 16 + p,
and with the fourth cell held (its a4 kept high) by 8 + p, so N = 13, 14 and 15 are p = 5, 6 and 7 on
three cells and N = 16 is p = 0 on four. The ratio input n = N - 13 is decoded inside the block
(p0 = /c0, p1 = c0 xor c1, p2 = /(c0 c1), the fourth cell held unless c0 c1), where c0 and c1 are n0 and
n1 after two latches that load two ck periods after the cells take their swallow decisions, so a ratio
written at any time gives only whole old or whole new periods. Every cell is TSPC with its clocked PMOS
next to the first stage's output node, which removes the charge sharing that made the first divider
miscount at fast (Design failures). The end of a division cycle makes m1, one ck period wide; fb is
m1 + d1 + d2, three ck periods high, retimed on ck by a flip-flop on vst. Its output stage (div_fbout)
ends in a buffer on vst that drives fb into its route with edges under 80 ps, and a second buffer on
the same node drives fb_out at vdd swing for pll_ctrl's counters, so the logic's load never sits on the
detector's net (design review DR22, DR23). calp is one ck period wide (two with cal2), retimed by ck on
vdd and glitch-free. rst holds the third cell and fb low.

| Figure | typ | slow | fast |
|---|---|---|---|
| wrong counts at N x 62.5 MHz, N = 13..16 (row 0) | 0 | 0 | 0 |
| wrong counts at the top frequency (row 0); top frequency | 0; 2476.9 MHz | 0; 2173.8 MHz | 0; 2514.6 MHz |
| wrong periods in the ratio steps (row 0) | 0 | 0 | 0 |
| calp width against T; with cal2 against 2T (rows 10 ps) | 1.90; 4.27 ps | 4.81; 4.79 ps | 5.02; 2.60 ps |
| ck to fb, N = 16 / 13 | 316.6 / 316.1 ps | 381.9 / 381.4 ps | 292.7 / 292.4 ps |
| fb edge, 20-80 % (row div_fb_edge, 80 ps); fb_out's | 54.8; 76.1 ps | 65.1; 99.7 ps | 52.1; 65.4 ps |
| fb rise, 10-90 % | 80.6 ps | 95.9 ps | 76.2 ps |
| power at N = 16, 1 GHz, vdd and vst | 102.7 uW | 92.4 uW | 114.2 uW |

Schematic, div bench (`signoff sim signoff/pll.toml div --corner C`) in the clean-clone sign-off run of
commit 5c3d8fc, five runs a corner, four counted divisions a ratio (out of reset every division repeats
the same states). The
top frequency is 1.25 x the corner's f_max (band 0 with vctrl at the supply, vco bench) at
typ and fast, and at slow too, where ck from the kit inverters that stand in for the level shifter swings
only 0.03-0.99 V at 2.52 GHz and the prescaler stops. The ratio steps write 16, 13, 15, 14, 16, 14, 15, 13 and 16 at
times not aligned to a division. Cells 3 and 4 are
frozen, not reset, while rst is high, so the first division after its release may use the ratio held
before it; every later one is right.

## Detector and pump

Each pin is squared first where its zero is defined: ref by a wide nmos with a weak pmos on vdd (trip
near vdd/2), whose pull-down passes a device gated by vst, and fb by the same stage on vst (trip near
vst/2), each into a kit inv_2 (design review DR37). Right behind the squarers sits st_zero's select, four
equal tri-state legs whose enables are all driven by kit inverters: with st_zero high and pfd_en low the
fb path carries squared ref, and the ref path always passes an equal leg. A kit inv_2 on each path then
makes refb and fbb, which clock PFD1's flip-flops and feed the self-test part and the lock windows. So the
self-test's zero-lag reading is taken at the pins (DR38), and the trim nulls the mismatch of every stage
behind the select, the self-test part's own included. The squarers' designed balance and their mismatch
are what the trim cannot see. ref's edge at the pin must be 60 ps or less (10-90 %): with 43-81 ps edges
from the bench's kit drivers the pins' zero sits within 0.51 / -4.70 / 2.85 ps of the buffered zero at
typ / slow / fast, and with 294-301 ps edges at -17.4 / -31.1 / -1.5 ps (pfdcp bench with no mismatch,
designer run of the branch of commit 5bfa036, schematic; pending, pfdcp_pin_offset_slow_ref).

PFD1 is a tri-state detector of two kit flip-flops whose reset passes a kit delay cell, so both pumps are
on for 279-558 ps at every reset. CP1 steers each tail between vctrl and vfol, a node held at vctrl by a
two-stage follower (within 0.5 mV at every corner), so a switch's edge does not kick vctrl. Each switch
pair is driven from one signal through a kit inverter and a pass gate of the same delay, so the pair's
gates cross at mid-swing. The UP tail carries no cascode, because at slow the window's top leaves it
about 0.16 V. UP equals DN at trim 16, and the 5-bit trim reaches about 11 % either way in steps of
0.74 %. The rc delay that used to shorten UP's window stood in for fb's late edge and went with it. The
untrimmed static phase error with no mismatch is -6.0 / +7.7 / -4.5 ps at N = 16 and -5.9 / +7.7 / -1.5
ps at N = 13 at typ / slow / fast, and -2.8 / -1.7 / -3.8 ps and +2.0 / -0.3 / -2.4 ps at the trim code
taken from the self-test (pfdcp bench with no mismatch, `--samples 0`, schematic, circuits of commit
05fdbef).

Over the 30 mismatch samples at typ the untrimmed error spreads -68.8 to +59.3 ps (sigma 30.7), the
trim codes 2 to 29, and the 29 samples that give a figure end within 0.21-17.46 ps after the trim;
sample 3 gives none (its untrimmed run at N = 13 ends 5.8 ps apart over its last two edges, against the
bench's 5 ps check), so static_phase_error stays pending. The pins' zero against the buffered zero
spreads -7.57 to +6.69 ps (sigma 3.18, against 8.3 with the former input stage) and the self-test's
reading at trim 16 against the settled error -9.39 to +11.25 ps (sigma 5.43). Figures from the pfdcp
bench in the clean-clone sign-off run of commit 9b9fb12, schematic.

The self-test part's latch A, which starts the PFD2 pulse, is set by ref's rising edge at the part (ra
while a 270 ps inverted copy of it is still high), because pll_ctrl raises st_arm about 0.3 ns after ref's
fall at the pin, before that fall has passed the input stage. The edge gate shortens every reading's
pulse: the zero-lag reading's effective DL1 is 275 ps, and a reading with fb 200 ps ahead of ref gives no
pulse (pfdcp_st_tb at typ, designer run; pending, selftest_lead_range).

### Lock windows

pfdcp_win takes refb and fbb, each through one kit inverter (its only load on them), and taps each side
four times: a short tap, a long tap about 50 ps later (an rppd-cmim delay less a gate delay, whose
difference moves only a few ps with the corner), a coarse tap about 1 ns later and a later tap about
0.4 ns after the coarse one (both rppd-cmim delays between kit inverters). Four symmetric race latches
decide whether fb's long tap beats ref's short one (ph_early) or ref's long tap beats fb's short one
(ph_late), and the same against the coarse taps. Each race holds its result and is itself the flag; a
slip flag passes a kit and gate only beside its fine flag, because fb's coarse tap stays high about 1 ns
after its fine taps fall, and a fb pulse that ends just before the races are armed would otherwise set
slip_early alone. One kit nand clears every race while ref's coarse tap is low and its later tap still
high, a pulse 1.1-2.0 ns after ref's falling edge, and the races are armed again well before ref's next
rising edge. So each flag is settled 1.2-2.1 ns after ref's rising edge and held until 1.3-2.5 ns after
its falling edge, where pll_ctrl retimes it; that time, less the retiming flip-flop's clock latency from
ref, is the flop's hold margin. ref's two fine taps carry 0.75 fF more than fb's, which moves the fine
window about 3 ps late, to the middle of PFD1's untrimmed balance point over the corners. The block
holds 138 transistors, 14 rppd and cmim devices (356 transistors with kit flip-flops and delay cells
before commit f2341d4; the whole macro went from 1,000 to 782 transistors).

| Figure | typ | slow | fast |
|---|---|---|---|
| PFD1's balance point at the pins, trim 16, no mismatch | -1.02 ps | +10.58 ps | -1.89 ps |
| fbb behind refb at that point | -0.85 ps | +7.87 ps | -0.54 ps |
| ph_early's edge, fb early of the balance point by | 45.43 ps | 51.24 ps | 45.49 ps |
| ph_late's edge, fb late of the balance point by | 54.09 ps | 44.31 ps | 51.17 ps |
| worse edge against 50 ps (row window_fine_edges, 10 ps) | 4.57 ps | 5.69 ps | 4.51 ps |
| slip_early's and slip_late's edges | 1.113 / 1.116 ns | 1.477 / 1.464 ns | 0.836 / 0.840 ns |
| flags settled after ref's rising edge | 1.57 ns | 2.12 ns | 1.17 ns |
| flags first cleared after ref's falling edge | 1.83 ns | 2.49 ns | 1.35 ns |

Schematic, window bench (`signoff sim signoff/pll.toml window --corner C`, circuits of commit 8cf48d3; the
clean-clone sign-off runs of commits dc1af7a and 5c3d8fc gave the same edges):
the balance point from CP1's net charge a cycle into a held vctrl with the whole pfdcp's pins driven (ref
through kit inverters, fb through the divider's output stage) at five delays, then each edge by bisection
to 1 ps (4 ps for the coarse pair) on pfdcp_win alone from the lag at that point, each flag retimed by a
kit flip-flop on ref's falling edge as pll_ctrl does. The coarse lane's first run also holds fb 6 ns
outside the window on either side. A designer sweep of fb - ref from -7.5 to +7.5 ns in 0.5 ns steps
(fb high 3 ns) at each corner gave consistent flags in every cycle, each read before ref's falling edge
equal to its retimed value. The balance point moved by up to 2 ps between runs whose circuits differed
only away from PFD1, so the row carries about that much numerical noise in CP1's charge. With fb high
7 ns (longer than the divider makes it), a fb still high when the races are armed reads as early in the
next cycle, so lags above about 3 ns read early; pll_ctrl's in_window is unaffected.

## Start-up and preset

The bias block is settled 886 / 1157 / 749 ns after en at typ / slow / fast, and 987 / 686 ns at
slow and cold / fast and hot at 1.14 V, with each output on a copy of its consumer's input stage. Settled
means every output current, vmid and vst within 1 % of its final value, vst judged on its mean over each
reference period because the self-test's load dips it at every edge (schematic, bias bench). pll_ctrl's
default bias wait of 500 pclk cycles (5 us at 100 MHz) covers it.

The filter's preset is a two-stage amplifier with a PMOS common-source output that drives vsel (vmid, or
vmid_hi while preset_hi is high) onto vc1 through a PMOS switch with a small NMOS beside it; vctrl follows
through R within about 10 ns. While preset is low the amplifier follows vc1 instead, and holds the
switch's far side and n-well within 0.5 mV of vc1, so the switch's junctions on vc1 sit at zero bias and
do not discharge the held filter. The amplifier is always on and draws 151 uW at typ. From 0 V the preset
settles within 5 mV of vmid in 250 / 379 / 152 ns at typ / slow / fast, holds vctrl within 0.75 mV of
vmid and vmid_hi, and holds the step vmid_hi - vmid within 0.61 % of the ladder's (49.9 / 52.9 / 45.5 mV;
schematic, bias bench). A held vctrl moves 0.054 mV at most in 262 us at slow at vmid and 0.1 V either
side (schematic, lf_leak bench).

The step follows the ladder over corners, so pll_ctrl's fixed step register (50 mV) reads Kvco up to
10 % off at slow and fast (signoff/pending, preset_step_spread).

## Crossings

The locked corners pair slow devices with slow passives, a low supply and heat, and fast with fast, a
high supply and cold. The ranges also allow four crossings, kept in signoff/crossings.toml and run once
outside CI (`signoff sim signoff/crossings.toml BENCH --corner C`). The block benches there have no rows;
the search and model benches judge theirs (pll_ctrl at the crossings, below).

| Crossing | Devices | vdd | Temperature | res, cap, hbt |
|---|---|---|---|---|
| slow_cold | ss | 1.14 V | -40 C | wcs |
| fast_hot_low | ff | 1.14 V | 125 C | bcs |
| slow_fast_passives | ss | 1.14 V | 125 C | bcs |
| fast_slow_passives | ff | 1.26 V | -40 C | wcs |

The figures below are from the schematic on the circuits of commit 9ab75c7, each bench run once at each
crossing through signoff/crossings.toml on 2026-12-21. Where a row of the sign-off run judges a figure at
the locked corners, its limit is given beside the figure; the power rows are stated at typ and are not
judged here.

| Block | Figure | Bench | slow_cold | fast_hot_low | slow_fast_passives | fast_slow_passives |
|---|---|---|---|---|---|---|
| bias | start-up from en (row 2000 ns) | bias | 987 ns | 686 ns | 856 ns | 1074 ns |
| bias | preset from 0 V within 5 mV of vmid (row 1000 ns); error (row 3 mV) | bias | 597 ns; 0.63 mV | 199 ns; 0.19 mV | 282 ns; 1.59 mV | 222 ns; 0.12 mV |
| bias | held step against the ladder's (row 2 %) | bias | 0.29 % | 0.09 % | 1.79 % | 0.06 % |
| bias | ib_cp, ib_st, ib_reg | bias_dc | 9.88 uA | 10.13 uA | 13.14 uA | 7.81 uA |
| bias | vmid; vmid_hi - vmid | bias_dc | 0.8750 V; 53.3 mV | 0.7611 V; 46.4 mV | 0.9065 V; 55.3 mV | 0.6977 V; 42.5 mV |
| bias | vst | bias_dc | 1.0299 V | 0.7919 V | 1.0031 V | 0.8266 V |
| bias | vmid and vst over vdd 1.14-1.26 V | bias_dc | 10.5; 6.3 mV | 4.0; 3.0 mV | 67.0; 35.8 mV | 2.8; 2.1 mV |
| bias | vdd to vst; to vmid, at 10 MHz | bias_dc | -32.6; -21.0 dB | -31.0; -27.1 dB | -25.9; -10.0 dB | -35.5; -32.9 dB |
| bias | supply current with en low | bias_dc | 0.14 nA | 1451 nA | 290 nA | 4.5 nA |
| bias | power, the three 10 uA outputs included | bias_dc | 0.168 mW | 0.190 mW | 0.226 mW | 0.164 mW |
| bias | vst under the self-test path's load: dip; mean shift | bias_tran | 12.6; 3.4 mV | 13.4; 5.6 mV | 15.5; 5.5 mV | 10.3; 3.1 mV |
| bias | vst; vmid ripple under 40 mV p-p at 10 MHz on vdd | bias_tran | 1.12; 3.64 mV p-p | 1.16; 1.83 mV p-p | 2.51; 12.66 mV p-p | 0.68; 0.92 mV p-p |
| lf | R, C1, C2 | lf_preset | 5203 Ohm, 89.3, 2.25 pF | 4316 Ohm, 73.1, 1.84 pF | 4316 Ohm, 72.4, 1.82 pF | 5118 Ohm, 89.5, 2.25 pF |
| lf | preset from 0 V to vmid; vmid to vmid_hi, within 5 mV | lf_preset | 614; 114 ns | 225; 76 ns | 288; 132 ns | 273; 65 ns |
| lf | vctrl step at the preset's release | lf_preset | 0.13 mV | 0.17 mV | 0.18 mV | 0.13 mV |
| lf | preset amplifier power | lf_preset | 117 uW | 152 uW | 136 uW | 164 uW |
| lf | held vctrl over 262 us, worst of vmid and +-0.1 V (row 5 mV) | lf_leak | 0.0046 mV | 0.1146 mV | 0.1460 mV | 0.0202 mV |
| reg | vreg - vctrl at vmid; headroom vdd - vreg (row 0.2 V) | reg_tb | -12.5 mV; 0.278 V | -1.5 mV; 0.380 V | -12.8 mV; 0.246 V | -4.8 mV; 0.567 V |
| reg | vreg - vctrl at vmid + 50 mV; clamp (vctrl at vdd) | reg_tb | -25.2 mV; 0.952 V | -13.6 mV; 0.886 V | -30.5 mV; 0.986 V | -10.6 mV; 0.817 V |
| reg | vctrl to vreg: DC gain; -3 dB | reg_tb | -1.25 dB; 55.0 MHz | -1.56 dB; 30.9 MHz | -2.74 dB; 34.9 MHz | -0.60 dB; 48.3 MHz |
| reg | vdd to vreg at 1 MHz; at 10 MHz (row -40 dB at slow) | reg_tb | -39.4; -34.2 dB | -43.5; -32.7 dB | -18.9; -27.0 dB | -47.2; -38.7 dB |
| reg | 20 mV step: 10-90 %; overshoot | reg_tb | 5.0 ns; 31.0 % | 8.4 ns; 31.9 % | 7.9 ns; 28.7 % | 5.5 ns; 29.3 % |
| reg | ripple under a 1 GHz, 1 mA pulsed load | reg_tb | 0.80 mV p-p | 0.75 mV p-p | 0.74 mV p-p | 0.77 mV p-p |
| reg | quiescent | reg_tb | 3.06 mW | 3.33 mW | 4.11 mW | 2.91 mW |
| reg | vreg with en low; turn-on from en to 97 % | reg_tb | 0.2 mV; 698 ns | 22.2 mV; 153 ns | 92.5 mV; 708 ns | 0.0 mV; 681 ns |
| ring | band 0 / band 15 on vreg = vmid | ring_bands | 1117 / 545 MHz | 1736 / 956 MHz | 1454 / 793 MHz | 973 / 480 MHz |
| ring | Kvco/f band 0: slope; secant over 50 mV | ring_bands | 4.61; 4.76 /V | 3.15; 3.19 /V | 2.96; 2.98 /V | 5.66; 5.97 /V |
| ring | wired against bare speed, band 0 | ring_bands | 0.617 | 0.623 | not measured | 0.626 |
| ring | ck duty cycle, bands 0 and 15, vmid +-0.1 V | ring_vsweep | 44.8-54.1 % | 46.5-48.5 % | 46.7-58.0 % | 47.5-50.5 % |
| ring | power, band 0 at vmid | ring_vsweep | 0.540 mW | 0.758 mW | 0.701 mW | 0.507 mW |
| obuf | duty cycle out, 50.2-50.5 % in | obuf_tb | 50.77 % | 50.42 % | 50.91 % | 50.20 % |
| obuf | edges into 200 fF, 10-90 %; delay, rise / fall | obuf_tb | 101 / 100 ps; 305 / 308 ps | 78 / 82 ps; 209 / 212 ps | 115 / 114 ps; 318 / 323 ps | 59 / 58 ps; 165 / 165 ps |
| obuf | power at 1 GHz | obuf_tb | 0.517 mW | 0.531 mW | 0.515 mW | 0.645 mW |
| bias, reg, ring | vmid; control window | vco | 0.875 V; 0.802-0.948 V | 0.761 V; 0.662-0.861 V | 0.907 V; 0.837-0.976 V | 0.698 V; 0.591-0.805 V |
| bias, reg, ring | f_low (row 812.5 MHz); f_high (row 1000 MHz) | vco | 354.3; 1315.6 MHz | 683.0; 2097.7 MHz | 628.6; 1582.6 MHz | 227.5; 1430.9 MHz |
| bias, reg, ring | least overlap of adjacent bands (row 5 %) | vco | 51.8 % | 47.4 % | 26.8 % | 97.6 % |
| bias, reg, ring | clamp with the ring running; f_max, band 0 with vctrl at vdd | vco | 0.951 V; 1526.8 MHz | 0.885 V; 2431.8 MHz | 0.986 V; 1798.6 MHz | 0.816 V; 1701.8 MHz |

Against the limits of the rows that judge these benches at the locked corners, every figure holds at the
four crossings: bias_startup, preset_settle, preset_error, preset_step, lf_held_drift, reg_headroom,
range_low, range_high and band_overlap. The preset's step comes nearest its limit, 1.79 % against 2 % at slow_fast_passives.
reg_supply_rejection is judged at slow alone and is not met there (-29.4 dB at 10 MHz, reg_tb on the same
circuits); at slow_fast_passives the regulator rejects less again, -27.0 dB at 10 MHz and -18.9 dB at
1 MHz against -27.0 dB at slow.

Two blocks do less at slow_fast_passives than at the locked corners, and both stand in signoff/pending.
With the fast rppd the bias block's reference current rises to 13.1 uA, and vmid_hi (Vgs1 scaled by the
ladder's ratio to R1) to 0.96 V on the 1.14 V supply, where the ladder's cascode keeps 26 mV across it
and its mirror unit 0.15 V (a designer deck of the bias alone at its operating point, kept in no bench),
so vmid follows the supply: it moves 67.0 mV over 1.14-1.26 V against 4.8 / 27.5 / 3.1 mV at typ / slow /
fast (bias_dc, Block benches) and 12.7 mV p-p under the 40 mV ripple (bias_tran). The ring_bands bench
stops there, because the level shifter does not follow the bare ring. Band 0 without its wire loads runs
at 2363 MHz and ck stays between 0.58 and 1.16 V, never crossing vdd/2 (a designer deck of the bench's
bare run alone, kept in no bench). With its wire loads the ring is read up to 1889.7 MHz (ring_vsweep,
band 0 at vmid + 0.1 V, duty cycle 58.0 %), and the vco bench reaches f_max at 1798.6 MHz.

At fast_hot_low the ring reaches 2431.8 MHz with vctrl at the supply, so the divider has to count to
3.04 GHz there (1.25 x f_max, DR5) against 2.51 GHz at fast. Kvco/f of band 0 at vmid is 5.7 /V at
fast_slow_passives against 4.9 /V at fast (ring_bands, Block benches); the loop's margin and bandwidth
there are under pll_ctrl at the crossings.

The pfdcp, div and selftest benches have not been run at the crossings, because their circuits are still
changing, and neither have the pfdcp_tb and pfdcp_st decks, reg_ring, ring_shift or the loop bench
(signoff/pending, crossing_pfdcp_div_selftest).

### pll_ctrl at the crossings

The search bench holds each band alone on transistors (bias, filter, regulator, ring, divider and output
buffer, clk_out into 200 fF) with vctrl on the filter's preset at vmid and at vmid_hi until vreg settles,
and reads ck. pll_ctrl then runs from power-on with its registers' reset values in Icarus around the
real-number model given those bands, and every band that it counts is measured before its last run
(row search_ready: ratios with ready low, limit 0). The figures are from the schematic, search bench
through signoff/crossings.toml on commit c024032 at each corner.

| Figure | typ | slow_cold | fast_hot_low | slow_fast_passives | fast_slow_passives |
|---|---|---|---|---|---|
| vctrl held at vmid; step to vmid_hi | 0.8188 V; 49.9 mV | 0.8745 V; 53.2 mV | 0.7609 V; 46.4 mV | 0.9059 V; 54.6 mV | 0.6977 V; 42.4 mV |
| band, N = 13 / 14 / 15 / 16 | 9 / 7 / 6 / 4 | 4 / 2 / 1 / 0 | 15 / 15 / 15 / 13 | 12 / 10 / 8 / 7 | 2 / 1 / 0 / 0 |
| Kvco read, N = 13 / 14 / 15 / 16 (GHz/V) | 2.80 / 3.04 / 3.26 / 3.44 | 3.18 / 3.44 / 3.68 / 3.91 | 1.90 / 2.03 / 2.19 / 2.30 | 1.77 / 1.94 / 2.07 / 2.20 | 3.71 / 4.01 / 4.26 / 4.56 |
| icp, N = 13 / 14 / 15 / 16 | 4 / 3 / 2 / 2 | 3 / 2 / 1 / 1 | 7 / 7 / 7 / 6 | 7 / 7 / 7 / 7 | 1 / 1 / 0 / 0 |
| ready | every ratio | every ratio | every ratio | every ratio | every ratio |
| search_ready (limit 0) | 0 | 0 | 0 | 0 | 0 |

The reading divides by the register's 50 mV, while the filter holds the ladder's step, 42.4 to 54.6 mV
here, and it is a secant from vmid to vmid_hi: at fast_hot_low, N = 13 locks in the slowest band, and the
slope at the lock point is 2.72 GHz/V against the 1.90 read (model bench). The first edge lies at 1.65 GHz/V, below
the lowest reading here (pll_ctrl reference, icp and ist code laws).

At fast_slow_passives no band reaches 1000 MHz at vmid: band 0 runs at 946.1 MHz there and at 1162.0 MHz
at vmid_hi. The search ends on band 0 at N = 16, which pll_ctrl keeps because it reaches 1000 MHz by vmid_hi
(969 and 1190 counts in 1024 cycles at vmid and vmid_hi), and the loop locks 10.9 mV above vmid (model
bench, below; design review DR42).

With the codes that pll_ctrl picks (7 where the reading lies below the second edge), the model bench
(schematic, through signoff/crossings.toml on commit b833f97 at fast_hot_low and slow_fast_passives and on
commit c024032 at fast_slow_passives) gives:

| Figure (row) | fast_hot_low | slow_fast_passives | fast_slow_passives |
|---|---|---|---|
| Kvco at the lock point, N = 13 / 14 / 15 / 16 | 2716 / 2678 / 2577 / 2737 MHz/V | 1993 / 2111 / 2288 / 2337 MHz/V | 4444 / 4744 / 5052 / 5098 MHz/V |
| icp code, N = 13 / 14 / 15 / 16 | 7 / 7 / 7 / 6 | 7 / 7 / 7 / 7 | 1 / 1 / 0 / 0 |
| phase margin, least (phase_margin, 55 deg) | 62.36 deg | 61.42 deg | 64.47 deg |
| crossover, least (bandwidth_low, 1.5 MHz) | 1.916 MHz | 1.540 MHz (N = 13) | 1.658 MHz |
| closed-loop -3 dB, greatest (bandwidth_high, 4 MHz) | 3.683 MHz | 3.574 MHz | 3.314 MHz |

At fast_slow_passives N = 16 locks in band 0 at vctrl 0.7085 V, 10.9 mV above vmid (0.6976 V) and 31.6 mV
below vmid_hi, and N = 13 to 15 at 0.6932-0.6962 V, below vmid.

The crossover at slow_fast_passives, N = 13, is 2.7 % above its limit with CP1 at its top code; it scales
about as Kvco x Icp, so 3 % less of either there would miss the limit with no code left to raise.

The model bench has not been run at slow_cold.

## Logic and model

pll_ctrl sequences the macro from power-on (bias, regulator, preset) through the band search, the Kvco
reading over the held preset step and the icp code, to lock. It watches the reference with a
pclk-clocked monitor and runs the Hsu & Su self-test with the pump-balance trim. Lock needs 63-65 fb
edges in 64 reference cycles and 16 consecutive cycles within a phase window of about +-50 ps. A stopped
reference drops lock, ready and pfd_en within 1.1 us, and each APB transfer then ends in PSLVERR within
66 pclk cycles (model figures, logic bench). Ports, the register map, the operating modes and the
clock-domain crossings are in the pll_ctrl reference. The logic bench closes pll_ctrl around the
real-number model of the macro (model/macro.sv) in Icarus and prints logic.failures = 0 over ten cases,
and the three planted faults (search_no_fb_slow, ref_monitor_stuck, trim_sign_flipped) are caught
(clean-clone sign-off run of commit b6eb56d). The loop and noise budget (model/budget.py) is described
in the budget reference.

The model bench measures every block at the corner with short transistor decks, writes budget.py's
parameter file (params.json) and the real-number model's (macro.params) into its own run folder, runs
budget.py on the first and pll_ctrl around model/macro.sv on the second. Band and icp code are chosen
from counts with the search windows, step register and Kvco edges read from rtl/. The figures below are
from the model bench in the clean-clone sign-off run of commit 2dcf0a3 (schematic), with the regulator
of the Regulator section and the Kvco edges of the pll_ctrl reference.

| Figure | typ | slow | fast |
|---|---|---|---|
| model.pm_min_deg (limit 55) | 64.1 | 63.0 | 62.3 |
| model.bw_min_mhz, crossover (limit 1.5) | 1.68 | 1.67 | 1.69 |
| model.bw_max_mhz, closed-loop -3 dB (limit 4) | 3.23 | 3.76 | 3.12 |
| model.supply_jitter_pp_ps (limit 40, slow) | 87.0 | 112.9 | 57.1 |
| model.rj_rms_ps (limit 12, slow): R / regulator / ring / pump | 9.93 (5.3 / 6.5 / 5.0 / 1.9) | 9.93 (4.7 / 6.5 / 5.5 / 2.0) | 9.28 (5.6 / 5.7 / 4.4 / 1.7) |
| model.st_kres_ps (limit 2, slow) | 1.65 | 1.66 | 1.58 |
| model.st_error_pct (limit 20, slow), real-number model, four cases | one case unread; 14.2 / 13.4 / 22.9 % | one case unread; 11.5 / 17.1 / 15.3 % | 34.4 (5.6 / 16.6 / 34.4 / 14.2 %) |
| budget.py's linear estimate of the same (budget_st_error_pct) | 21.5 | 18.8 | 34.5 |
| model.held_error_ps_per_mv (stretch 2.5) | 0.77 | 9.99 | 0.53 |
| icp code at N = 13 / 14 / 15 / 16 | 4 / 3 / 2 / 2 | 7 / 7 / 6 / 5 | 2 / 1 / 1 / 0 |
| ist code at N = 13 / 14 / 15 / 16 | 2 / 2 / 3 / 2 | 7 at every ratio | 0 at every ratio |
| Kvco at the lock point, N = 13..16; as read from counts | 3.07-3.86; 2.79-3.43 GHz/V | 2.23-2.71; 2.02-2.50 GHz/V | 3.85-4.77; 3.35-4.12 GHz/V |

The four self-test cases are 40 mV p-p supply ripple at 1, 10 and 7.8125 MHz and 20 ps reference
modulation at 10 MHz, in that order; at typ and slow the 1 MHz case gives no reading, because pll_ctrl
loses lock under it (pll:spec:selftest_accuracy). The reference and divider edge jitter (0.5 ps each) and
the calibration error (2 %) are stated values, and the self-test path's supply term (0.23 ps/mV) is the
pfdcp_st_psr bench's worst corner, none measured by the model bench itself. The block figures of the
first regulator (commit 6a9d032: phase margin 41.0 deg, random jitter 35.7 ps and supply jitter 401 ps
at slow) are kept in the design failures.

## Whole loop

The whole transistor deck (1,000 transistors, 356 of them the lock windows) runs 25-50 steps a second, so its lock from the preset
release takes over an hour a corner. Its lock is therefore shown in the two runs that the specification
allows in that case, both in the loop bench (`signoff sim signoff/pll.toml loop --corner C`):

1. Preparation at the corner. vmid and vmid_hi as the filter's preset holds them; every band's ring on a
   held vreg at six points about vmid, and the regulator's DC output under that band's ring current; the
   band search and the Kvco reading from counts, as pll_ctrl makes them (a band passes with more fb edges
   than reference cycles in 256 cycles; Kvco from the counts at vmid and vmid_hi over 1024 cycles and the
   preset step register, 50 mV; the icp code from pll_ctrl's Kvco edges), with the windows, register and
   edges read from rtl/; the real divider at each ratio's frequency, for its count, its ck-to-fb delay and
   its fb edge into the detector's input load.
2. Settling run at N = 13..16. pfdcp, lf, bias and reg are transistors. pfdcp's lock windows are left
   out: they run on vdd and give the loop nothing back, and their only load on refb and fbb (one kit
   inverter each) stays in the deck. The self-test part stays whole although it is idle: a stand-in for
   its loads alone moved the settled error at slow by 4.4 ps (Design failures), most likely because its
   select and DL1 switch on vst at every fb edge, the rail of the input stage. Control
   lines that stay at one level are held through 1.5 kOhm, about a kit inv_1's on-resistance (1.0 kOhm
   low, 1.7 kOhm high at typ); preset and pfd_en, which switch, come through kit inverters (at slow,
   N = 16, the settled error moved 0.1 ps between the two). The ring and divider are one
   phase-domain element: it integrates the ck frequency of the searched band as a cubic in vreg (fitted to
   the six ring points; residual under 0.01 %), emits fb through the divider's own output stage on vst,
   and loads vreg with the band's fitted ring current. No 1 GHz node is left, so the reference and fb
   edges set the time step (200 ps at most). An XSPICE square oscillator, driven by the same fitted
   frequency, ramps 60 ps before each of fb's edges, so that the ramp's ends are breakpoints that move
   with the phase: fb's edge then follows the phase within 0.1 ps, where a grid of 200 ps steps placed it
   late by up to 40 ps and shifted the settled error by tens of ps (Design failures). The macro starts
   as pll_ctrl starts it: bias and regulator on, the preset held at vmid (the bench fails if vctrl is
   more than 10 mV from vmid at the release), then the preset released and the PFD enabled with fb 2 ns
   behind ref. The run stops itself once its own monitor (the last ref and fb edges compared every
   reference cycle) has seen 1.05 us inside +-48 ps, and follows 5 us after the release at most. lock_us
   is the time from the release to the last reference edge whose phase error at the PFD inputs lies
   outside +-50 ps, with at least 1 us inside after it, judged from the waveform's edges; a run that
   stopped itself stands only where those edges show the same hold. The settled phase error (the mean
   over the last 1 us) is printed apart; the settling to within 10 ps of it is printed as 1000 where the
   run stopped before such a hold.
3. Ten reference cycles of the whole transistor deck (circuits/pll.sp, every block, the lock windows
   included, fb_out into a kit flip-flop's clock pin and 20 fF, each window flag into 22 fF) at N = 16 and 13,
   started from the settling run's end state (vctrl, vc1, band and codes) at 200 steps a ck cycle, every
   control line through a kit inverter. Its operating point is found with vctrl and vc1 held and a
   10 GOhm shunt at every node (100 pA at 1 V), the held values nudged by up to 0.12 mV where it fails,
   and only then without the shunt, whose failures take minutes. The run starts with the PFD disabled
   and ref low; its control script stops at fb's first rising edge after 20 ns and reads fb's delay from
   its ck edge, stops again at the ck edge N periods later, and places the reference's first edge 100 ps
   from the fb edge that follows by the same delay, with the PFD enabled 3 ns before it. The sign is
   chosen from fb's period over that last division, so that the whole deck's own frequency error carries
   the phase error away from zero. The bench prints the ck periods in
   every fb period (each must equal N) and vc1's move against the sign of the deliberate offset (it must
   correct). The settling run's lock_us stands as loop.lock_us only if both hold at both ratios;
   otherwise it is printed as 1000 us. power_mw (self-test off, clk_out into 200 fF) and spur_dbc (the
   edge-time deviation of clk_out at 62.5 MHz) come from this run; the settling run's vctrl ripple
   through Kvco gives a cross-check of the spur.
4. Reference phase step at N = 16 and 13, beside the ten-cycle runs. The settling deck starts again from
   the settling run's end state (vctrl, vc1, the regulator's nodes, fb at the settled error), and every
   reference edge from 0.5 us on is delayed by 500 ps. The phase error at the PFD inputs, less its mean
   over the 0.2 us before the step and divided by the step, is compared over the following 0.5 us with
   budget.py's closed loop (1 minus its step response, from the inverse FFT of H) fed with blocks
   measured in the same run by the model bench's decks: the filter's R, C1 and C2, CP1 at the ratio's
   code (at N = 16, scaled by N/16 as its legs are), Kvco at the settled vctrl and the regulator's pole
   there. step_error_pct is the largest difference, in per cent of the step. In the six step runs of
   commit c40c8a7 it came 34-50 ns after the step, and from 0.5 us to 1 us the difference stayed under
   4 % against the 6.5-11 % of its largest, so the step is followed 0.5 us.

Loop bench results (schematic; the clean-clone sign-off run of commit 5c3d8fc, 2026-12-22, with the
input stage, fb's buffers and the lock windows of 138 transistors):

| Figure | typ | slow | fast |
|---|---|---|---|
| vmid, vmid_hi held by the preset | 0.8188, 0.8687 V | 0.8776, 0.9305 V | 0.7422, 0.7877 V |
| Bands at N = 16 / 15 / 14 / 13 | 4 / 6 / 7 / 9 | 4 / 5 / 6 / 8 | 3 / 5 / 6 / 8 |
| Kvco read from counts at N = 16 / 13; icp codes at N = 16 / 15 / 14 / 13 | 3411 / 2794 MHz/V; 2 / 3 / 3 / 4 | 2486 / 2039 MHz/V; 5 / 6 / 7 / 7 | 4106 / 3349 MHz/V; 0 / 1 / 1 / 2 |
| Divider: wrong counts at N = 16 / 15 / 14 / 13; ck to fb at N = 16 | 0 / 0 / 0 / 0; 320.1 ps | 0 / 0 / 0 / 0; 386.8 ps | 0 / 0 / 0 / 0; 294.9 ps |
| Settling run: lock_us at N = 16 / 15 / 14 / 13 | 1.377 / 1.137 / 1.345 / 1.249 us | 1.441 / 1.649 / 1.809 / 1.553 us | 0.929 / 0.849 / 0.945 / 0.913 us |
| Settled phase error, untrimmed | -19.8 / -19.2 / -19.6 / -19.5 ps | -11.4 / -11.3 / -13.2 / -11.1 ps | -3.4 / -9.6 / -3.8 / -7.9 ps |
| fb's delay from the phase: scatter (rms) | 0.08 / 0.07 / 0.10 / 0.08 ps | 0.14 / 0.12 / 0.20 / 0.12 ps | 0.07 / 0.08 / 0.07 / 0.03 ps |
| Settling run: end, steps | 2.317-2.557 us; 38,445-43,954 steps | 2.621-2.989 us; 41,340-48,490 steps | 2.013-2.109 us; 35,028-38,004 steps |
| Ten-cycle run, N = 16: wrong counts, offset, vc1 move, correction | 0; -100 ps; vc1 -117.7 uV; right 1 | 0; -100 ps; vc1 -158.9 uV; right 1 | 0; -100 ps; vc1 -111.3 uV; right 1 |
| Ten-cycle run, N = 13: wrong counts, offset, vc1 move, correction | 0; -100 ps; vc1 -87.7 uV; right 1 | 0; +100 ps; vc1 +9.0 uV; right 1 | 0; -100 ps; vc1 -85.1 uV; right 1 |
| Ten-cycle runs: steps (the open part and the ten cycles in one run) | 41,591 / 42,179 | 41,994 / 42,615 | 41,580 / 42,178 |
| power_mw at N = 16 / 13 | 5.215 / 5.076 mW | 4.806 / 4.671 mW | 5.731 / 5.567 mW |
| spur_dbc from clk_out, N = 16 / 13; from the settling run's ripple | -46.1 / -46.7 dBc; -61.2 / -63.2 dBc | -45.4 / -47.3 dBc; -56.7 / -58.8 dBc | -46.7 / -47.9 dBc; -66.3 / -67.6 dBc |
| step_error_pct, N = 16 / 13 | 9.72 / 9.45 % | 6.63 / 7.66 % | 10.39 / 11.23 % |
| loop.lock_us | 1.377 us | 1.809 us | 0.945 us |

Every ratio locks at every corner, and the ten-cycle runs of the whole deck count N in every period and
correct with the right sign at N = 16 and 13, so loop.lock_us stands at every corner. The settling runs
stop about 1.05 us after their last edge outside +-48 ps, so settle_us (1 us within 10 ps of the settled
error) prints 1000, and the settled error is the mean of a stretch that may still creep by a few ps.
The ten-cycle decks found their operating points with the 10 GOhm shunt, all but slow's N = 13 with no
nudge (there the first held value failed and 10 uV above it passed). The spur from clk_out's edges is
11-21 dB above the settling run's estimate from vctrl's ripple; the cause is not
shown, and the phase-domain element leaves out the ring's own edges and its supply current's effect on
the regulator.

loop.lock_us is therefore the settling run's lock time, with the ring and divider as the fitted
phase-domain element; the ten-cycle runs confirm the count and the sign of the correction, not the time.
The whole transistor deck locks later from the preset release. Designer runs of it (schematic; every block
on transistors, the lock windows included, clk_out into 200 fF; N = 16 with the codes of the table above,
released after the bias, regulator and preset had settled) gave: at slow, the phase error held within +-50
ps from 1.90 us after the release, against the settling run's 1.441 us; at typ, it was still 48 ps off
when the run ended 2.3 us after the release, against 1.377 us; from the settling run's own start (fb 2 ns
behind ref) at typ, it was still 103 ps off when the run ended 1.8 us after the release. vc1 settled at
the same 0.808 V at typ in both decks, but the phase error's tail decayed with a time constant of about 0.4-0.55
us on transistors against about 0.25 us in the settling run. These are designer runs, not benches of the
sign-off run, and `make loop-full` has no record on the present circuits (signoff/pending).

Earlier records of the whole transistor deck's lock from the preset release (the first loop bench, now
`make loop-full`): a designer run of the typ deck at N = 13 (circuits of commit 00c484a) had the phase
error last outside +-50 ps at 0.96 us after the release, 0.04 us before it ended; the sign-off run of
that loop settled to -54 ps at typ, N = 16 and to -125 / -139 ps at fast (design review DR21), and its
bands came from reg-and-ring reads that were 8 % low.

![lock transient at typ, N = 16](lock_typ.png)

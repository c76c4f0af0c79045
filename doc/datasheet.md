# dingo-strobe datasheet

Supply-regulated ring PLL with the Hsu & Su jitter self-test, IHP SG13G2 1.2 V core devices:
812.5, 875, 937.5 and 1000 MHz from a 62.5 MHz reference (N = 13..16), the clock and strobe source of a
DRAM PHY. First cut: every block is transistors and the whole-loop bench runs at every corner; its lock at
the typical corner is not yet shown by a completed run. Every figure below names the run that made it;
rows not yet met stand in signoff/pending.

## Changes from the original design

The original is J.-C. Hsu and C. Su, "BIST for Measuring Clock Jitter of Charge-Pump Phase-Locked
Loops" (its Sections II to IV). Each change and its reason:

| # | Original (Hsu & Su) | Here | Reason |
|---|---|---|---|
| 1 | 1.25 GHz VCO from a 78.125 MHz reference, one ratio | 812.5-1000 MHz from 62.5 MHz, N = 13..16 by a range-extended 2/3 chain (TSPC first cell), ratio loaded at the end of a division cycle | The PHY's four rates; plain 2/3 chains cannot divide by 13-15, and a ratio written mid-cycle must not give a mixed period (design review DR1) |
| 2 | Self-test fails below 1.85 V (Section IV) | Self-test made to work at 1.14 V: DL1, PFD2, their buffers and fb's last retiming flop on a quiet rail vst; CP2 a mirrored source with one switch, its idle node held near vc1 | The specification asks for the self-test at 1.14 V; the measuring path must not see supply noise that the truth does not (DR9), and a single switch with its idle node at VDD dumps a fixed charge (DR7) |
| 3 | VCO on the raw supply; supply noise moves the held control voltage during the count (Section II) | Supply-regulated three-stage ring (PMOS-pass regulator, 16 capacitor bands), the regulator inside the self-test's gain | Supply rejection for the jitter rows, and less supply error in the held control voltage, which the specification asks to measure and report (held_supply_error) |
| 4 | Calibration against a no-pulse count N0 (eqs. 9-10); pulse width kept by DL2 | Two-point calibration: one- and two-VCO-period pulses, both retimed by ck in the divider; kRES = T0/(mean N_2 - mean N_1) | CP2's fixed switching charge appears in both readings and cancels (DR7); retiming by ck keeps the width without DL2 |
| 5 | MUX passes the divider pulse to CP2 in calibration mode | An arm gate after the mux, open from one falling ref edge to the next, passes exactly one pulse a reading | With the calibration select held, the divider would fire CP2 every reference cycle and empty the control window (DR8) |
| 6 | CP2 into the loop filter modelled as C = C1 + C2 | CP2 into vc1, the C1 node | Into vctrl the pulse's charge would jump C2 by over a volt before R shares it |
| 7 | Jitter from the histogram | Exact sum and sum of squares of the readings (optional bins) | No assumed histogram shape ("Analysis of on-chip jitter measurements based on the dead-zone method") |
| 8 | kRES about 1.17 ps from one fixed CP2 current | Ip2 1.5-4 mA by a 3-bit code chosen by the first calibration for 1.3-1.8 ps | kRES = C/((Kvco/f) Ip2 16384) spreads with Kvco, C and Ip2 over corners; the limit is 2 ps per count (DR3) |
| 9 | Fixed pump current | CP1 legs in the ratio 13:14:15:16 by N, a 3-bit range set from the Kvco read at vmid and vmid_hi, and a 5-bit balance trim set from the self-test's mean | Holds the loop gain within +-20 % over ratios and corners (DR2) and the static phase error after trim |
| 10 | No reference monitor | A monitor not clocked by ref drops lock and holds vctrl when ref stops | A stopped reference would freeze the ref-clocked logic with lock still high (DR6) |
| 11 | Negative VCO gain | Positive Kvco (frequency rises with vctrl) | Supply-regulated ring; signs in the equations follow |

## Plan values changed in the first cut

| Value | Plan | Now | Reason |
|---|---|---|---|
| Control window top (clamp) | <= VDD - 0.30 V, 0.84 V | 0.94 V at typ, made as I x R (supply-independent) | The kit's core devices have a threshold near 0.5 V: at 0.72 V the ring with its wire loads reaches only 842 MHz in its fastest band; 0.94 V still leaves the regulator 0.2 V at 1.14 V |
| vmid, vmid_hi | 0.72 V, 0.77 V | 0.82 V, 0.87 V (0.818 V and 0.859 V as the filter's preset follower holds them, typ) | As above; vmid stays 0.12 V below the clamp |
| Kvco/f at the lock point | 1.6 /V | about 3.7 /V (3.73 GHz/V at 1 GHz, typ) | Measured; the icp code (lowest, 0.5 x) holds Icp x Kvco near the plan's loop gain |
| DL1 | about 200 ps | 415 ps | Gates on the 0.95 V rail; the extra length gives 100 ps of range for fb leading ref |
| Ring device length | 2 x Lmin | Lmin, width for flicker | 2 x Lmin ran at 0.59 of the Lmin ring's speed near threshold |
| Divider | 2/3 chain, last cell switched out | 2/3 prescaler and a Johnson swallow counter: N = 12 + S, S = 1..4 | Exactly 13..16 with no cell switched in or out, 166 transistors instead of over 200 |

## Block figures (first cut, typical corner)

Each figure names the run that made it: the block's own bench, run with `scripts/sim BENCH typ` on
2026-12-20 on the circuits of the first commit (00c484a) unless marked "before the window moved"
(the run was on the same block before the clamp and vmid resistors were changed).

| Block | Figure | Value | Run |
|---|---|---|---|
| ring | band 0 / band 15 at vreg 0.72 V | 842 / 434 MHz | benches/ring_bands.sp |
| ring | bare / wired speed, band 0 | 1360 / 842 MHz (0.62) | benches/ring_bands.sp |
| ring | power at 1008 MHz (band 0, vreg 0.755 V) | 0.48 mW | benches/ring_tb.sp |
| ring | ck duty cycle, vreg 0.45-0.84 V | 46.7-52.4 % | benches/ring_vsweep.sp |
| ring, reg | every band at vmid (loop step 2) | 1382 (band 0) to 706 MHz (band 15) | loop bench, signoff sim at typ, commit 00c484a |
| reg | closed-loop -3 dB, vctrl to vreg | 150 MHz | benches/reg_tb.sp, before the window moved |
| reg | vdd to vreg at 10 MHz | -35.2 dB (-34.8 dB with the ring) | benches/reg_tb.sp, benches/reg_ring.sp, before the window moved |
| reg | quiescent | 0.87 mW | benches/reg_tb.sp, before the window moved |
| reg | vreg at vctrl = 1.2 V (clamp) | 0.943 V | a DC sweep of reg into 2.8 kOhm at typ (not kept as a bench) |
| pfdcp | Icp at N = 16, icp 4; spread over 0.30-0.84 V | 25.3 uA; 2.4 % | benches/pfdcp_tb.sp |
| pfdcp | trim step; range | 0.64 %; -9.7 % to +10.2 % | benches/pfdcp_tb.sp |
| pfdcp | both pumps on at reset | 494 ps | benches/pfdcp_tb.sp |
| pfdcp | Ip2 at ist 0 / 3 / 7 | 1.42 / 2.31 / 3.34 mA | benches/pfdcp_st_range.sp |
| pfdcp | DL1; Q0 | 415 ps; +130 fC | benches/pfdcp_st_tb.sp |
| pfdcp | calp every 16 ns with st_cal held: charge delivered / one pulse | 1.00000 | benches/pfdcp_st_tb.sp |
| div | wrong counts, N = 13..16 at 1 and 2 GHz | 0 | benches/div_tb.sp |
| div | ratio steps 15->16, 16->13: mixed periods | 0 of 16 runs | benches/div_step.sp |
| div | calp width, cal2 = 0 / 1, 1 GHz | 1000.0 / 2000.1 ps | benches/div_tb.sp |
| div | power at 1 GHz | 85-93 uW | benches/div_tb.sp |
| bias | ib_cp, ib_st, ib_reg | 10.00 uA each | benches/bias_dc.sp |
| bias | vst at VDD 1.14 / 1.20 / 1.26 V | 0.934 / 0.935 / 0.936 V | benches/bias_dc.sp |
| bias | vmid over VDD 1.14-1.26 V | 2.7 mV | benches/bias_dc.sp, before the window moved |
| lf | R, C1, C2 | 4700 Ohm, 80.0 pF, 2.02 pF | benches/lf_preset.sp |
| lf | preset, 0 to vmid within 5 mV | 0.58 us | benches/lf_preset.sp |
| lf | held vctrl over 262 us at 125 C (slow) | 0.04 mV | scripts/sim benches/lf_leak.sp slow |
| obuf | duty cycle; edges into 200 fF; power at 1 GHz | 50.35 %; 82 / 79 ps; 0.58 mW | benches/obuf_tb.sp |

## Whole loop

No run of the loop bench has completed the typ lock yet: the clean-clone sign-off run on commit 639e9af
(2026-12-20) cut the lock runs at the bench's 60-minute limit. What that run and a shorter designer run
did measure:

| Figure | Value | Run |
|---|---|---|
| vmid / vmid_hi as the preset holds them, typ | 0.818 / 0.859 V | loop bench steps 1-2, typ, commit 639e9af |
| Band, search error at vmid, Kvco, icp code at N = 16 | 6, +0.54 %, 3.73 GHz/V, 0 | as above |
| Band, search error at vmid, Kvco, icp code at N = 13 | 10, +3.78 %, 3.15 GHz/V, 0 | as above |
| Phase error at the PFD inputs, N = 13, typ | last outside +-50 ps at 0.96 us after the release (the run ended 0.04 us later); peak +1.37 ns | lock deck cut to 1.2 us, circuits of commit 00c484a |
| Phase error at slow, N = 16 | 336 ps at 1.17 us after the release, decaying with about 0.36 us | lock deck at slow with rshunt = 1e12, cut to 1.3 us (designer run) |
| Lock time, power | not measured yet (signoff/pending) | |

![lock transient at typ, N = 13, first 1.2 us](lock_typ.png)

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
| 1 | 1.25 GHz VCO from a 78.125 MHz reference, one ratio | 812.5-1000 MHz from 62.5 MHz, N = 13..16, ratio loaded at the end of a division cycle. Built: a TSPC 2/3 prescaler with a Johnson swallow counter (N = 12 + S, S = 1..4); the range-extended chain of 2/3 cells that the specification's block list names is not built yet (signoff/pending, div_chain) | The PHY's four rates; plain 2/3 chains cannot divide by 13-15, and a ratio written mid-cycle must not give a mixed period (design review DR1) |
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
| Divider | 2/3 chain, last cell switched out | 2/3 prescaler and a Johnson swallow counter: N = 12 + S, S = 1..4 (to be replaced by the chain, signoff/pending, div_chain) | Exactly 13..16 with no cell switched in or out, 166 transistors instead of over 200 |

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
| ring, reg | every band at vmid | 1290.6 (band 0) to 668.8 MHz (band 15); vreg 0.8114 V | loop bench step 2 at typ (ring on a held vreg, regulator DC output under the ring's current); the first loop bench's 60 ns reg-and-ring runs read 8 % low (failures, "Band frequencies read 8 % low") |
| reg | closed-loop -3 dB, vctrl to vreg | 150 MHz | benches/reg_tb.sp, before the window moved |
| reg | vdd to vreg at 10 MHz | -35.2 dB (-34.8 dB with the ring) | benches/reg_tb.sp, benches/reg_ring.sp, before the window moved |
| reg | quiescent | 0.87 mW | benches/reg_tb.sp, before the window moved |
| reg | vreg at vctrl = 1.2 V (clamp) | 0.943 V | a DC sweep of reg into 2.8 kOhm at typ (not kept as a bench) |
| pfdcp | Icp at N = 16, icp 4; spread over 0.30-0.84 V | 25.3 uA; 2.4 % (first cut's law; 8.7-17.3 uA over codes 0-7 after re-centring, model bench) | benches/pfdcp_tb.sp |
| pfdcp | trim step; range | 0.64 %; -9.7 % to +10.2 % | benches/pfdcp_tb.sp |
| pfdcp | both pumps on at reset | 494 ps | benches/pfdcp_tb.sp |
| pfdcp | Ip2 at ist 0 / 7 | 1.42 / 3.34 mA first cut; 0.538 / 1.433 mA after the change for DR14 | benches/pfdcp_st_range.sp; model bench |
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
| lf | preset, 0 to vmid within 5 mV | 250 ns (typ), 379 ns (slow), 152 ns (fast) | bias bench |
| lf | held vctrl over 262 us at 125 C (slow), 0.76-0.99 V | 0.07 mV at most | benches/lf_leak.sp at slow |
| obuf | duty cycle; edges into 200 fF; power at 1 GHz | 50.35 %; 82 / 79 ps; 0.58 mW | benches/obuf_tb.sp |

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

The whole loop at typ on these circuits (`signoff sim signoff/pll.toml loop --corner typ`, schematic) locks
in 1.57-1.67 us at N = 13..16 and settles at -23.2 to -26.6 ps of phase error. The ten-cycle runs at
N = 16 and 13 count right and correct with the right sign, the loop draws 5.11 mW at N = 16, the spur is
-53.4 dBc and the step run agrees with budget.py within 18.6 %.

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
search places the lock point at vmid less the search error. The overlap of adjacent bands b and b + 1 is
min(H_b, H_b+1) - max(L_b, L_b+1) in per cent of the midpoint of those two frequencies, where L and H are
the lowest and highest frequencies the band reaches inside the window. It is judged for every pair whose
union touches 812.5-1000 MHz.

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
schematic, bias bench). A held vctrl moves 0.07 mV at most in 262 us at slow over 0.76-0.99 V (schematic,
benches/lf_leak.sp at slow).

The step follows the ladder over corners, so pll_ctrl's fixed step register (50 mV) reads Kvco up to
10 % off at slow and fast (signoff/pending, preset_step_spread).

## Crossings

The locked corners pair slow devices with slow passives, a low supply and heat, and fast with fast, a
high supply and cold. The ranges also allow the crossings, kept in signoff/crossings.toml (no rows, run
outside CI with `signoff sim signoff/crossings.toml BENCH --corner C`): slow_cold (ss, 1.14 V, -40 C,
wcs), fast_hot_low (ff, 1.14 V, 125 C, bcs), slow_fast_passives (ss, 1.14 V, 125 C, bcs) and
fast_slow_passives (ff, 1.26 V, -40 C, wcs). Run so far (schematic, 2026-12-20):

| Bench | slow_cold | fast_hot_low |
|---|---|---|
| vco: vmid; window | 0.875 V; 0.822-0.928 V | 0.761 V; 0.621-0.902 V |
| vco: f_low, f_high; least overlap | 407.0, 1196.4 MHz; 29.5 % | 569.7, 2255.2 MHz; 69.5 % |
| vco: f_max (band 0, vctrl at vdd) | 1509.5 MHz | 2626.4 MHz |
| bias: start-up; vst | 987 ns; 1.026 V | 686 ns; 0.786 V |
| bias: preset error; step against the ladder | 0.63 mV; 0.29 % | 0.19 mV; 0.09 % |

The vco figures are from the vco bench through signoff/crossings.toml on commit e97d7e4's circuits; the
bias figures from benches/bias.py run with its corner's header at the two crossings. Both range rows and
the overlap would hold there. At fast_hot_low the ring reaches 2626 MHz with vctrl at the supply, above
the 2474 MHz to which the divider has been counted (1.25 x the typ clamp frequency), and the window's
slow_cold width is 0.106 V against 0.17-0.22 V at the locked corners. The passives-against-transistors
pairs and the div, pfdcp and selftest benches at the crossings are not run yet.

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
parameter file (params.json) into its own run folder and runs budget.py on it. Band and icp code are
chosen from counts with the search windows, step register and Kvco edges read from rtl/. The figures
below are from the model bench at each corner (`signoff sim signoff/pll.toml model --corner C`, schematic,
2026-12-20, circuits of commit 21e83e5 except the self-test input stage, which was under change).

| Figure | typ | slow | fast |
|---|---|---|---|
| model.pm_min_deg (limit 55) | 60.1 | 41.0 | 62.1 |
| model.bw_min_mhz, crossover (limit 1.5) | 2.09 | 1.62 | 2.27 |
| model.bw_max_mhz, closed-loop -3 dB (limit 4) | 4.68 | 4.16 | 4.37 |
| model.supply_jitter_pp_ps (limit 40, slow) | 155 | 401 | 87 |
| model.rj_rms_ps (limit 12, slow): R / regulator / ring / pump | 14.3 (4.7 / 12.7 / 4.2 / 1.9) | 35.7 (5.2 / 34.6 / 6.5 / 2.2) | 12.3 (4.8 / 10.5 / 3.7 / 1.7) |
| model.st_kres_ps (limit 2, slow), ist code | 1.59, 3 | 1.70, 7 | 1.64, 0 |
| model.st_error_pct (limit 20, slow), budget.py's linear estimate | 4.9 | 4.4 | 5.9 |
| model.held_error_ps_per_mv (stretch 2.5) | 2.5 | 22.9 | 2.3 |
| icp code at N = 13 / 14 / 15 / 16 | 7 / 6 / 6 / 5 | 7 at every ratio | 5 / 4 / 4 / 3 |
| Kvco at the lock point, N = 13..16; as read from counts | 2.89-3.38; 2.46-3.04 GHz/V | 2.26-2.76; 2.04-2.50 GHz/V | 3.74-4.64; 3.02-3.69 GHz/V |
| Reg and ring (df/f)/dV at 10 MHz; ck to clk_out | 0.145-0.157 /V; 0.79-0.82 ps/mV | 0.512-0.529 /V; 1.14-1.18 ps/mV | 0.079-0.083 /V; 0.52-0.55 ps/mV |
| Regulator: equivalent pole; output noise at 1.9 MHz | 33-36 MHz; 18-21 nV/rtHz | 4.8-5.3 MHz; 60-64 nV/rtHz | 76 MHz; 13-14 nV/rtHz |
| Ring L(1 MHz); flicker corner | -98.2 dBc/Hz; 2.65 MHz | -97.2 dBc/Hz; 2.49 MHz | -98.0 dBc/Hz; 1.91 MHz |
| R / C1 / C2 | 4.700 kOhm / 80.06 / 2.016 pF | 5.261 kOhm / 88.09 / 2.216 pF | 4.201 kOhm / 72.05 / 1.816 pF |
| CP1 UP / DN at N = 16, code 0 and code 7 | 8.68 / 8.35, 17.34 / 16.58 uA | 8.34 / 8.11, 15.62 / 15.71 uA | 9.24 / 8.96, 18.60 / 17.84 uA |
| CP2 at ist 0 and 7 | 0.538, 1.433 mA | 0.485, 1.224 mA | 0.609, 1.628 mA |

In that run the regulator set most of what failed: at slow it lagged 21 degrees at 2 MHz, gave 34.6 ps
of the random jitter and passed vdd to vreg at -16 dB at 10 MHz. The regulator of commit 7748f74 (see
Regulator) changes the rows it feeds. On it the model bench gives, at typ / slow / fast, a phase margin of
63.1 / 62.2 / 62.8 deg, bw_max 4.12 / 4.20 / 4.03 MHz, bw_min 2.02 / 1.67 / 2.08 MHz, supply jitter
89.2 / 114.6 / 58.8 ps, random jitter 8.80 / 9.96 / 8.19 ps (slow: R 4.7, regulator 6.5, ring 5.5, pump
2.1 ps), st_error_pct 6.69 / 6.34 / 8.74 %, st_kres_ps 1.65 / 1.66 / 1.58 ps and held_error_ps_per_mv
0.77 / 9.99 / 0.53 (schematic, model bench on commit 7748f74). The icp codes are then 6 / 5 / 4 / 4
(N = 13..16) at typ, 7 at every ratio at slow and 4 / 3 / 3 / 2 at fast. The Kvco reading is a secant
over vmid to vmid_hi, 10-20 % below the slope at the lock point, so the icp codes come out high and bw_max
exceeds 4 MHz at every corner. model.st_error_pct is budget.py's linear estimate of the four
cases (40 mV p-p at 1, 10 and 7.8125 MHz, 20 ps reference modulation at 10 MHz), because the real-number
model has no supply or reference-modulation input yet. The reference and divider edge jitter (0.5 ps
each), the self-test path's supply term (0.04 ps/mV) and the calibration error (2 %) are stated values,
not measured by the bench.

## Whole loop

The whole transistor deck (536 transistors) runs 30-50 steps a second, so its lock from the preset
release takes over an hour a corner. Its lock is therefore shown in the two runs that the specification
allows in that case, both in the loop bench (`signoff sim signoff/pll.toml loop --corner C`):

1. Preparation at the corner. vmid and vmid_hi as the filter's preset holds them; every band's ring on a
   held vreg at six points about vmid, and the regulator's DC output under that band's ring current; the
   band search and the Kvco reading from counts, as pll_ctrl makes them (a band passes with more fb edges
   than reference cycles in 256 cycles; Kvco from the counts at vmid and vmid_hi over 1024 cycles and the
   preset step register, 50 mV; the icp code from pll_ctrl's Kvco edges), with the windows, register and
   edges read from rtl/; the real divider at each ratio's frequency, for its count, its ck-to-fb delay and
   its fb edge into the detector's input load.
2. Settling run at N = 13..16. pfdcp, lf, bias and reg are transistors. The ring and divider are one
   phase-domain element: it integrates the ck frequency of the searched band as a cubic in vreg (fitted to
   the six ring points; residual under 0.01 %), emits fb through the divider's own output stage on vst,
   and loads vreg with the band's fitted ring current. No 1 GHz node is left, so the reference and fb
   edges set the time step (200 ps at most). The macro starts as pll_ctrl starts it: bias and regulator
   on, the preset held at vmid (the bench fails if vctrl is more than 10 mV from vmid at the release),
   then the preset released and the PFD enabled with fb 2 ns behind ref, and the run follows 5 us after
   the release. lock_us is the time from the release to the last reference edge whose phase error at the
   PFD inputs lies outside +-50 ps, with at least 1 us inside after it; the settled phase error (the mean
   over the last 1 us) and the settling (to within 10 ps of it) are printed apart.
3. Ten reference cycles of the whole transistor deck (circuits/pll.sp, every block) at N = 16 and 13,
   started from the settling run's end state (vctrl, vc1, band and codes) at 200 steps a ck cycle. An
   open run with the PFD held reset finds where fb's edges fall; the same deck then runs with the PFD
   enabled and the reference's first edge 100 ps from an fb edge, the sign chosen so that the whole
   deck's own frequency error carries the phase error away from zero. The bench prints the ck periods in
   every fb period (each must equal N) and vc1's move against the sign of the deliberate offset (it must
   correct). The settling run's lock_us stands as loop.lock_us only if both hold at both ratios;
   otherwise it is printed as 1000 us. power_mw (self-test off, clk_out into 200 fF) and spur_dbc (the
   edge-time deviation of clk_out at 62.5 MHz) come from this run; the settling run's vctrl ripple
   through Kvco gives a cross-check of the spur.
4. Reference phase step at N = 16 and 13, beside the ten-cycle runs. The settling deck starts again from
   the settling run's end state (vctrl, vc1, the regulator's nodes, fb at the settled error), and every
   reference edge from 0.5 us on is delayed by 500 ps. The phase error at the PFD inputs, less its mean
   over the 0.2 us before the step and divided by the step, is compared over the following 1.5 us with
   budget.py's closed loop (1 minus its step response, from the inverse FFT of H) fed with blocks
   measured in the same run by the model bench's decks: the filter's R, C1 and C2, CP1 at the ratio's
   code (at N = 16, scaled by N/16 as its legs are), Kvco at the settled vctrl and the regulator's pole
   there. step_error_pct is the largest difference, in per cent of the step.

Loop bench results (schematic; the clean-clone sign-off run of commit 6a9d032, 2026-12-21):

| Figure | typ | slow | fast |
|---|---|---|---|
| vmid, vmid_hi held by the preset | 0.8188, 0.8687 V | 0.8776, 0.9305 V | 0.7422, 0.7877 V |
| Bands at N = 16 / 15 / 14 / 13 | 5 / 6 / 7 / 9 | 3 / 4 / 6 / 7 | 3 / 5 / 6 / 8 |
| Kvco read from counts at N = 16 / 13; icp codes at N = 16 / 15 / 14 / 13 | 3016 / 2458 MHz/V; 5 / 6 / 6 / 7 | 2484 / 2041 MHz/V; 7 at every ratio | 3698 / 3015 MHz/V; 3 / 4 / 4 / 5 |
| Divider count at each ratio | right | right | 8 of 8 periods wrong at N = 13 / 14 / 15; right at 16 |
| Settling run: lock_us at N = 16 / 15 / 14 / 13 | 3.137 / 2.993 / 1.537 / 1.521 us | 3.313 / 2.385 / 2.465 / 2.417 us | not locked (N = 16; the others cannot count) |
| Settled phase error, untrimmed | -23.1 / -23.3 / -24.7 / -23.5 ps | +37.1 / -31.5 / +37.7 / -31.5 ps | -111.6 ps (N = 16) |
| Settling run steps, speed | 33,682-36,105; 27-29 steps/s | | |
| Ten-cycle run, N = 16: counts, offset, vc1 move | N in every period; +100 ps; vc1 +90 uV (corrects) | N in every period; +100 ps; vc1 +131 uV (corrects) | N in every period; -100 ps; vc1 -49 uV (corrects) |
| Ten-cycle run, N = 13 | N in every period; +100 ps; vc1 +114 uV (corrects) | N in every period; +100 ps; vc1 +192 uV (corrects) | not run |
| power_mw (N = 16) | 2.626 mW | 2.343 mW | 2.874 mW |
| spur_dbc from clk_out (worst of N = 16 and 13) | -59.9 dBc | -47.3 dBc | -51.5 dBc |
| step_error_pct, N = 16 / 13 | 18.5 % / 25.3 % | 15.6 % / 21.2 % | 20.4 % |
| loop.lock_us | 3.137 us | 3.313 us | 1000.000 us |

The typ settling runs at N = 15 and 16 hold the phase error near -66 ps for up to 1.6 us before it
jumps to -23 ps, which is why the run follows 5 us (Design failures, "a second settling point"). At fast
the untrimmed static phase error is -111.6 ps (design review DR21) and the divider miscounts at N = 13..15;
both stand in signoff/pending, and the divider's fix is on the branch div-chain-wip.

Earlier records of the whole transistor deck's lock from the preset release (the first loop bench, now
`make loop-full`): a designer run of the typ deck at N = 13 (circuits of commit 00c484a) had the phase
error last outside +-50 ps at 0.96 us after the release, 0.04 us before it ended; the sign-off run of
that loop settled to -54 ps at typ, N = 16 and to -125 / -139 ps at fast (design review DR21), and its
bands came from reg-and-ring reads that were 8 % low.

![lock transient at typ, N = 16](lock_typ.png)

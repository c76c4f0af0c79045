# dingo-strobe

A supply-regulated ring PLL with the Hsu & Su jitter self-test, at transistor level on IHP SG13G2
(1.2 V +-5 %, -40 to 125 C): 812.5, 875, 937.5 and 1000 MHz from a 62.5 MHz reference (N = 13..16),
the clock and strobe source of a DRAM PHY. The self-test ("BIST for Measuring Clock Jitter of
Charge-Pump Phase-Locked Loops", J.-C. Hsu and C. Su) reuses the loop filter, the oscillator and the
divider as a time-to-digital converter, and is made here to work at 1.14 V. Every analog block is
transistors on the kit's devices; the logic pll_ctrl is synthesisable SystemVerilog, checked against a
real-number model of the macro.

## Block diagram

```
 ref 62.5 MHz ─► squarer (vdd) ─┐  pfdcp                                     pll_ctrl (rtl/)
                                ├► st_zero select ─► refb ─┬─► PFD1 ─► CP1 (N legs, range, trim) ──┐ vctrl
 fb ──────────► squarer (vst) ──┘                 ─► fbb ──┤                                       ▼
                                                           ├─► DL1 ─► PFD2 one-shot ─┐   lf: R─C1, C2, preset
                                                           └─► windows ─► ph_early, ph_late, slip_early, slip_late ──► pll_ctrl
 calp ──────────► mux ─► arm gate ──────────────────────────────────────► CP2 (range) ──► vc1
                                                                         │
                                 vctrl ─► reg (PMOS pass, clamp) ─► vreg ─► ring (3 stages, 16 bands)
                                                                         │ level shift
 fb, fb_out, calp ◄── div: TSPC 2/3 ─► 2/3 ─► 2/3 ─► 2/3 (range-extended) ◄─┤ ck
                                                                         └─► obuf ─► clk_out
 bias: one reference current from rppd, vmid, vmid_hi (resistor ladder), quiet rail vst; start-up
 pll_ctrl: sequencer, band and Kvco search, lock and loss of lock, ref monitor, self-test, trim, APB3
```

One block a file in circuits/ (pfdcp, lf, reg, ring, div, bias, obuf); circuits/pll.sp is the top.

## Results

Every figure comes from the schematic (no block is drawn yet) or from the model, as marked, and names
its run. The loop's lock is shown in the two runs that the specification allows when the whole
transistor deck would take over 30 minutes a corner: a settling run with the ring and divider as one
phase-domain element fitted at that corner, and ten reference cycles of the whole transistor deck
started in lock (the datasheet, "Whole loop"). Rows not met and parts not built stand in
signoff/pending, which `make test` prints. Unless marked, figures come from the clean-clone sign-off run
(`bash .ci/run`) of commit f8a942a on 2026-12-21. The loop's rows, the selftest, window, div and
model benches' rows come from the clean-clone run of commit 0f6ca16 on 2026-12-23, with every bench on
the whole pfdcp and the loop's decks at reltol 3e-4; the clean-clone run of commit 9b9fb12 on
2026-12-24 gave the loop's rows to the last digit and the pfdcp bench's figures and offsets below:
SIGNOFF OPEN, faults 5 of 5, in 98.7 wall and 703.2 CPU minutes, over the 45 minutes the project allows
(signoff/pending, ci_minutes; doc/speed.md).

| Row (the specification's limit) | Value | Source and run |
|---|---|---|
| lock_typical (<= 20 us at typ) | 1.31 us (N = 16, the worst; 1.07 / 1.30 / 1.20 us at N = 15 / 14 / 13) | schematic: loop bench settling run at typ, ring and divider as a fitted phase element; the ten-cycle run confirms the count and the correction's sign, not the time; the whole transistor deck locks later from the preset release (datasheet, "Whole loop") (commit 0f6ca16) |
| lock (<= 20 us, every corner) | 1.31 / 1.70 / 0.93 us at typ / slow / fast (worst ratio); every ratio locks at every corner | schematic: loop bench settling runs, with the same reading as lock_typical (commit 0f6ca16) |
| power (<= 12 mW at typ, self-test off) | 5.22 mW | schematic: ten-cycle run of the whole deck at typ, N = 16, clk_out into 200 fF (commit 0f6ca16) |
| spur (<= -32 dBc; stretch -35) | -46.3 / -45.4 / -47.3 dBc at typ / slow / fast (worse of N = 16 and 13) | schematic: clk_out edge times in the ten-cycle runs at 10 ps steps (commit 0f6ca16) |
| step_agreement (<= 20 %) | 11.28 / 9.46 / 12.26 % at typ / slow / fast (worse of N = 16 and 13) | schematic loop, the step after the settling run's lock stop, against budget.py on blocks measured in the same run (commit 0f6ca16) |
| range_low, range_high (812.5-1000 MHz) | f_low 424.6 / 480.7 / 364.3 MHz, f_high 1701.4 / 1526.3 / 1702.6 MHz (typ / slow / fast) | schematic: vco bench |
| band_overlap (>= 5 %) | 64.5 / 37.5 / 83.2 % | schematic: vco bench |
| tdc_resolution (<= 2 ps) | 1.66 / 1.85 / 1.60 ps (worst ratio) | schematic: selftest bench on the whole pfdcp (commit 0f6ca16) |
| cal_in_band (>= 0 mV) | 77.1 / 57.4 / 68.7 mV | schematic: selftest bench on the whole pfdcp (commit 0f6ca16) |
| phase_margin (>= 55 deg) | 64.1 / 62.9 / 62.3 deg | model on the schematic blocks: model bench (commit 0f6ca16) |
| bandwidth_low (>= 1.5 MHz) | 1.67 / 1.69 / 1.68 MHz | model bench (commit 0f6ca16) |
| bandwidth_high (<= 4 MHz) | 3.21 / 3.81 / 3.11 MHz | model bench (commit 0f6ca16) |
| supply_jitter (<= 40 ps p-p, slow) | not met: 113.0 ps (87.0 at typ, 57.1 at fast) | model bench (regulator and ck path, design review DR12) |
| random_jitter (<= 12 ps rms, slow) | 9.88 ps | model bench |
| selftest_accuracy (<= 20 %, slow) | not met: at slow and typ one of the four cases gives no reading (lock lost under 40 mV at 1 MHz); the others read 4.3-17.2 % at slow | real-number model (pll_ctrl around model/macro.sv) on the model bench's block figures |
| selftest_resolution (<= 2 ps, slow) | 1.66 ps | model bench |
| static_phase_error (<= 20 ps, 30 samples) | not met: 0.21-17.46 ps over the 29 typ samples that give a figure; sample 3 gives none (its untrimmed run at N = 13 not settled within the bench's check). The trim codes spread 2-29 | schematic: pfdcp bench on the whole pfdcp (commit 9b9fb12) |
| window_fine_edges (project, 50 +- 10 ps) | 7.03 / 1.12 / 6.16 ps from 50 at typ / slow / fast | schematic: window bench on the whole pfdcp (commit 0f6ca16) |
| selftest_input_offset, pfdcp_pin_offset (project, 5 ps) | with no mismatch 2.09 / -2.00 / 3.56 ps and 0.58 / -4.61 / 2.84 ps; over the 29 typ samples -9.39 to +11.25 ps (sigma 5.43) and -7.57 to +6.69 ps (sigma 3.18); with a 300 ps ref edge -17.4 / -31.2 / -1.5 ps (rows pending) | schematic: pfdcp bench on the whole pfdcp (commit 9b9fb12) |
| logic_bench (0 failures) | 0 (faults search_no_fb_slow, ref_monitor_stuck, trim_sign_flipped caught) | model: logic bench |
| flow rows | not built | signoff/pending |

The project's own rows are met at every corner: bias start-up 886 / 1157 / 749 ns against 2000, the
preset within 0.75 mV and its step within 0.61 %, CP2's Q0 -2.3 to 1.0 % of a pulse, one pulse's
charge with st_cal held (selftest_one_pulse, and cp2_one_pulse on the self-test part alone), CP1's current over the window (UP 0.9 / 7.2 / 0.6 % against 10 %) and its
trim's reach (10.8-12.1 % either way), the divider's counts at every ratio and at 1.25 x f_max, its
ratio steps and calp's width. Of the block benches' rows, the self-test path's and the level shifter's
supply sensitivity and the regulator's rejection at slow and its power split stand in signoff/pending
(the datasheet, "Block benches"). All five faults of the run are caught: cal_gate_removed (the one-pulse gate removed) by
cp2_one_pulse on the pfdcp_st_tb deck (1.977-1.989 against 0.98-1.02), reg_clamp_filter_small (the
regulator's clamp reference under-filtered) by random_jitter at slow (13.12 ps against 12), and
search_no_fb_slow, ref_monitor_stuck and
trim_sign_flipped by the logic bench. cp1_fixed_legs_short is caught by bandwidth_low at typ and slow in a check
of its own (1.155 and 1.357 MHz against 1.5, model bench with the patch, schematic), but is not an entry
of the sign-off run, which it would lengthen by about 30 minutes (signoff/pending).

| Loop detail | Value | Run |
|---|---|---|
| Settled phase error at the PFD inputs (untrimmed) | -7.4 to -7.7 ps at typ, -2.4 to -5.2 ps at slow, -2.7 to +2.3 ps at fast | settling run at each corner and ratio, whole pfdcp at reltol 3e-4 (commit 0f6ca16) |
| Whole deck started in lock, N = 16 / 13 | N in every period and a correction of the right sign at both ratios at every corner | ten-cycle runs |
| icp code, N = 13..16 | 4 / 3 / 2 / 2 at typ, 7 / 7 / 6 / 5 at slow, 2 / 1 / 1 / 0 at fast | model bench, Kvco from counts as pll_ctrl reads it |

![lock transient at typ](doc/lock_typ.png)

doc/lock_typ.png (vctrl, vc1 and the phase error at the PFD inputs in the typ settling run at N = 16)
is made by scripts/plot_lock.py from the loop bench's own run. `make` draws it as build/lock_typ.png, and
`make plots` copies that over the committed one.

## Set-up and use

Tools the project needs: ngspice 45, the IHP SG13G2 kit under $PDK_ROOT, Icarus Verilog and Yosys for
the logic, Python 3 (/usr/bin/python3) with NumPy, Matplotlib and pytest, GNU make, and `signoff`, the
sign-off command of this machine. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN
means that everything that failed is on signoff/pending. `make` and `make test` first run
scripts/setup.sh, which installs a missing Python module from Debian's packages when run as root, and
otherwise stops within seconds, naming what is missing (a module, a tool or the kit).

    make          # the main job: the loop bench at typ (settling, step and ten-cycle runs) and build/lock_typ.png
    make plots    # build/lock_typ.png copied to doc/lock_typ.png
    make test     # the tests: the measurement tests, the full sign-off run, then signoff/pending

The loop bench at typ took 58 CPU minutes and 25 wall minutes in the clean-clone sign-off run of commit
5c3d8fc, beside every other bench. `signoff sim` prints nothing until a bench ends, so `make` shows the bench's progress log
meanwhile: each run of over 20 s as it ends, and every minute the runs under way, the settling runs with
the time they have reached. Every command bench writes progress.log and runs.csv (each ngspice run's wall
and CPU seconds and steps) in its corner's folder; SPICE_JOBS=N caps the ngspice runs that one bench has
going at once. `bash .ci/run` ends with its wall and CPU minutes.

While designing, one bench at one corner: `signoff sim signoff/pll.toml loop --corner typ` (benches
loop, model, vco, bias, selftest, pfdcp, div, window and logic, and the block decks benches/*.sp, each a bench of its own
name: bias_dc, bias_tran, lf_preset, lf_leak, obuf_tb, pfdcp_tb, pfdcp_st_tb, pfdcp_st_psr, reg_tb,
reg_ring, ring_bands, ring_shift and ring_vsweep; the sign-off run runs those of them that feed a row;
benches/pfdcp_st_decks.py writes pfdcp_st_tb and pfdcp_st_psr). `make loop-full` runs the whole transistor deck's lock from
the preset release at typ (over an hour), `make behavioural` the behavioural reference loop, `make
tuning` the vco bench at typ and doc/tuning_typ.png. signoff/crossings.toml runs the benches at the corners
where the ranges cross, outside CI; there the search bench runs pll_ctrl from power-on on the bands
measured on transistors (row search_ready), and the model bench judges the loop that its codes close
(`signoff sim signoff/crossings.toml search --corner fast_hot_low`).

## Documents

All in doc/: the datasheet (changes from Hsu & Su, block figures, the whole loop), the pll_ctrl
reference (ports, registers, modes, crossings), the loop and noise budget, the design review table,
the failures met with their causes and fixes, and the simulation speed with the run budget.

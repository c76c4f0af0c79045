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
 ref 62.5 MHz ─┬──────────────────────────────────────────────────┐
               │  pfdcp                                            │ pll_ctrl (rtl/)
               ├─► PFD1 ─► CP1 (N legs, range, trim) ──┐ vctrl      │  sequencer, band and Kvco search
 fb ──────────►│                                       ▼            │  lock and loss of lock, ref monitor
               └─► DL1 ─► PFD2 one-shot ─┐   lf: R─C1, C2, preset   │  self-test unit, pump-balance trim
 calp ──────────► mux ─► arm gate ───────► CP2 (range) ──► vc1      │  APB3 registers
                                                       │            │
                                 vctrl ─► reg (PMOS pass, clamp) ─► vreg ─► ring (3 stages, 16 bands)
                                                                    │ level shift
 fb, calp ◄── div: 2/3 prescaler + Johnson swallow counter, 13..16 ◄┤ ck
                                                                    └─► obuf ─► clk_out
 bias: one reference current from rppd, vmid, vmid_hi (resistor ladder), quiet rail vst; start-up
```

One block a file in circuits/ (pfdcp, lf, reg, ring, div, bias, obuf); circuits/pll.sp is the top.

## Results

Every figure comes from the schematic (no block is drawn yet) or from the model, as marked, and names
its run. The loop's lock is shown in the two runs that the specification allows when the whole
transistor deck would take over 30 minutes a corner: a settling run with the ring and divider as one
phase-domain element fitted at that corner, and ten reference cycles of the whole transistor deck
started in lock (the datasheet, "Whole loop"). Rows not met and parts not built stand in
signoff/pending, which `make test` prints. Unless marked, figures come from the clean-clone sign-off run
(`bash .ci/run`) of commit 2dcf0a3 on 2026-12-21. That run ended SIGNOFF FAIL after 100 minutes, because
two rows that failed in it (spur, not measured at fast, and reg_power) were not yet on signoff/pending;
they are now, and every other failing row was.

| Row (the specification's limit) | Value | Source and run |
|---|---|---|
| lock_typical (<= 20 us at typ) | 3.83 us (N = 15, the worst; 1.78 / 1.76 / 1.49 us at N = 16 / 14 / 13) | schematic: loop bench settling run at typ, confirmed by the ten-cycle run |
| lock (<= 20 us, every corner) | not met at slow (N = 15 and 13 settle at +39 ps and dither past +50 ps; N = 16 and 14 lock in 3.79 and 2.10 us) and at fast (untrimmed static error -107 ps; the divider miscounts at N = 13..15) | schematic: loop bench; signoff/pending |
| power (<= 12 mW at typ, self-test off) | 5.11 mW | schematic: ten-cycle run of the whole deck at typ, N = 16, clk_out into 200 fF |
| spur (<= -32 dBc; stretch -35) | -53.4 / -51.2 dBc at typ / slow; not measured at fast (the ten-cycle run found no operating point there) | schematic: clk_out edge times in the ten-cycle run |
| step_agreement (<= 20 %) | 19.55 % at typ (met); 20.14 % at slow, N = 13 (not met); not measured at fast | schematic loop against budget.py on blocks measured in the same run |
| range_low, range_high (812.5-1000 MHz) | f_low 424.6 / 480.7 / 364.3 MHz, f_high 1701.4 / 1526.3 / 1702.6 MHz (typ / slow / fast) | schematic: vco bench |
| band_overlap (>= 5 %) | 64.5 / 37.5 / 83.2 % | schematic: vco bench |
| tdc_resolution (<= 2 ps) | 1.65 / 1.85 / 1.59 ps (worst ratio) | schematic: selftest bench |
| cal_in_band (>= 0 mV) | 77.1 / 57.5 / 71.4 mV | schematic: selftest bench |
| phase_margin (>= 55 deg) | 64.1 / 63.0 / 62.3 deg | model on the schematic blocks: model bench |
| bandwidth_low (>= 1.5 MHz) | 1.68 / 1.67 / 1.69 MHz | model bench |
| bandwidth_high (<= 4 MHz) | 3.23 / 3.76 / 3.12 MHz | model bench |
| supply_jitter (<= 40 ps p-p, slow) | not met: 112.9 ps (87.0 at typ, 57.1 at fast) | model bench (regulator and ck path, design review DR12) |
| random_jitter (<= 12 ps rms, slow) | 9.93 ps (R 4.7, regulator 6.5, ring 5.5, pump 2.0 ps) | model bench |
| selftest_accuracy (<= 20 %, slow) | not met: at slow and typ one of the four cases gives no reading (lock lost under 40 mV at 1 MHz); the others read 11.5-17.1 % at slow | real-number model (pll_ctrl around model/macro.sv) on the model bench's block figures |
| selftest_resolution (<= 2 ps, slow) | 1.66 ps | model bench |
| static_phase_error (<= 20 ps, 30 samples) | not met: 34.8-131.6 ps in the 30 typ samples (the self-test's input offset turns the trim the wrong way) | schematic: pfdcp bench |
| logic_bench (0 failures) | 0 (faults search_no_fb_slow, ref_monitor_stuck, trim_sign_flipped caught) | model: logic bench |
| flow rows | not built | signoff/pending |

The project's own rows (bias start-up 886 / 1157 / 749 ns against 2000, the preset within 0.75 mV and
its step within 0.61 %, CP2's Q0 -2.3 to 1.0 % of a pulse, one pulse's charge with st_cal held) are met
at every corner; of the block benches' rows, CP1 over the slow window, the trim's reach below balance,
the self-test path's and the level shifter's supply sensitivity, the regulator's rejection at slow and
its power split stand in signoff/pending (the datasheet, "Block benches"). The fault cal_gate_removed is
caught by cal_in_band, and reg_clamp_filter_small (the regulator's clamp reference under-filtered) by
random_jitter at slow: 13.21 ps against 12 (model bench with the patch, schematic, 2026-12-21).
cp1_fixed_legs_short (bandwidth_low) is caught in a fault check but is not an entry of the sign-off run,
which it would lengthen by about 30 minutes (signoff/pending).

| Loop detail at typ | Value | Run |
|---|---|---|
| Settled phase error at the PFD inputs (untrimmed) | -22.5 to -23.5 ps at typ, -24.7 to +39.4 ps at slow, -107.0 ps at fast (N = 16) | settling run at each corner |
| Whole deck started in lock, N = 16 / 13 | N in every period, correction of the right sign at both ratios, at typ and slow | ten-cycle runs |
| icp code, N = 13..16 | 4 / 3 / 2 / 2 at typ, 7 / 7 / 6 / 5 at slow, 2 / 1 / 1 / 0 at fast | model bench, Kvco from counts as pll_ctrl reads it |

![lock transient at typ](doc/lock_typ.png)

doc/lock_typ.png (vctrl, vc1 and the phase error at the PFD inputs in the typ settling run at N = 16)
is made by scripts/plot_lock.py from the loop bench's own run; `make` remakes it.

## Set-up and use

Tools the project needs: ngspice 45, the IHP SG13G2 kit under $PDK_ROOT, Icarus Verilog and Yosys for
the logic, Python 3 with NumPy, SciPy, Matplotlib and pytest, GNU make, and `signoff`, the sign-off
command of this machine. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means
that everything that failed is on signoff/pending.

    make          # the main job: the loop bench at typ (settling, step and ten-cycle runs, about 50 minutes) and doc/lock_typ.png
    make test     # the tests: the measurement tests, the full sign-off run, then signoff/pending

While designing, one bench at one corner: `signoff sim signoff/pll.toml loop --corner typ` (benches
loop, model, vco, bias, selftest, pfdcp and logic, and the block decks benches/*.sp, each a bench of its own
name: bias_dc, bias_tran, lf_preset, lf_leak, obuf_tb, pfdcp_tb, pfdcp_st_tb, pfdcp_st_lin,
pfdcp_st_range, pfdcp_st_psr, reg_tb, reg_ring, ring_bands, ring_shift and ring_vsweep; the sign-off run runs those of
them that feed a row). `make loop-full` runs the whole transistor deck's lock from
the preset release at typ (over an hour), `make behavioural` the behavioural reference loop, `make
tuning` the vco bench at typ and doc/tuning_typ.png. signoff/crossings.toml runs the benches at the corners
where the ranges cross.

## Documents

All in doc/: the datasheet (changes from Hsu & Su, block figures, the whole loop), the pll_ctrl
reference (ports, registers, modes, crossings), the loop and noise budget, the design review table,
the failures met with their causes and fixes, and the simulation speed with the run budget.

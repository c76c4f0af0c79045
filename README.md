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
(`bash .ci/run`) of commit 6a9d032 on 2026-12-21 (SIGNOFF OPEN, exit 0, 66 minutes).

| Row (the specification's limit) | Value | Source and run |
|---|---|---|
| lock_typical (<= 20 us at typ) | 3.137 us (N = 16, the worst; 2.99 / 1.54 / 1.52 us at N = 15 / 14 / 13) | schematic: loop bench settling run at typ, confirmed by the ten-cycle run |
| lock (<= 20 us, every corner) | not met at fast (untrimmed static error -111.6 ps; the divider miscounts at N = 13..15); slow locks: 3.313 us | schematic: loop bench; signoff/pending |
| power (<= 12 mW at typ, self-test off) | 2.626 mW | schematic: ten-cycle run of the whole deck at typ, N = 16, clk_out into 200 fF |
| spur (<= -32 dBc; stretch -35) | -59.9 / -47.3 / -51.5 dBc at typ / slow / fast | schematic: clk_out edge times in the ten-cycle run |
| step_agreement (<= 20 %) | not met: 18.5 % / 25.3 % at typ, 15.6 % / 21.2 % at slow, 20.4 % at fast (N = 16 / 13) | schematic loop against budget.py on blocks measured in the same run |
| range_low, range_high (812.5-1000 MHz) | f_low 469.0 / 428.4 / 446.0 MHz, f_high 1624.8 / 1554.1 / 1534.0 MHz (typ / slow / fast) | schematic: vco bench |
| band_overlap (>= 5 %) | 51.1 / 50.1 / 56.4 % | schematic: vco bench |
| tdc_resolution (<= 2 ps) | 1.66 / 1.85 / 1.38 ps (worst ratio; ist 3-4 / 7 / 1) | schematic: selftest bench |
| cal_in_band (>= 0 mV) | 61.7 / 89.8 / 45.1 mV | schematic: selftest bench |
| phase_margin (>= 55 deg) | not met: 60.1 / 41.0 / 62.1 deg | model on the schematic blocks: model bench |
| bandwidth_low (>= 1.5 MHz) | 2.09 / 1.62 / 2.27 MHz | model bench |
| bandwidth_high (<= 4 MHz) | 3.77 / 3.79 / 3.44 MHz (budget.py on the model bench's block figures of run 6a9d032 with the new Kvco edges; to be confirmed by the next sign-off run) | model |
| supply_jitter (<= 40 ps p-p, slow) | not met: 401 ps | model bench (regulator, design review DR12) |
| random_jitter (<= 12 ps rms, slow) | not met: 35.7 ps (regulator 34.6 ps) | model bench |
| selftest_accuracy (<= 20 %, slow) | 4.4 % (budget.py's linear estimate) | model bench |
| selftest_resolution (<= 2 ps, slow) | 1.70 ps | model bench |
| static_phase_error (<= 20 ps, 30 samples) | not met: 35.5-133.7 ps in the 30 typ samples, 26.0 ps at slow, 112.1 ps at fast (the self-test's input offset turns the trim the wrong way) | schematic: pfdcp bench of commit e3872a6 through `signoff sim` (30 samples at typ, one run at slow and at fast), not the sign-off run |
| logic_bench (0 failures) | 0 (ten cases; faults search_no_fb_slow, ref_monitor_stuck, trim_sign_flipped caught) | model: logic bench |
| flow rows | not built | signoff/pending |

The project's own rows (bias start-up 886 / 1157 / 749 ns against 2000, the preset within 0.75 mV and
its step within 0.61 %, CP2's Q0 0.4-2.3 % of a pulse, one pulse's charge with st_cal held) are met at
every corner, and the fault cal_gate_removed is caught by cal_in_band.

The blocks' own decks became benches of the sign-off run after that run. Each was run on its own at typ,
slow and fast (`signoff sim`), not yet in a clean-clone sign-off run; their figures and rows are in the
datasheet's "Block benches", and the rows they miss (CP1 over the window and its trim's reach, the
self-test path's and the level shifter's supply sensitivity, the regulator's rejection) stand in
signoff/pending.

| Loop detail at typ | Value | Run |
|---|---|---|
| vmid, vst, vreg at vmid | 0.8188 V, 0.9346 V, 0.8148 V | loop bench step 1-2, typ |
| Band, N = 16 / 15 / 14 / 13 | 5 / 6 / 7 / 9 | loop bench, search from counts as pll_ctrl makes it |
| Kvco read from counts, N = 16 / 13; icp code | 3.02 / 2.46 GHz/V; codes 5 / 6 / 6 / 7 | as above |
| Settled phase error at the PFD inputs (untrimmed) | -23 to -25 ps at typ, -31 to +38 ps at slow, -111.6 ps at fast (N = 16) | settling run at each corner |
| Whole deck started in lock, N = 16 / 13 | N = 16: N in every period; +100 ps; vc1 +90 uV (corrects); N = 13: N in every period; +100 ps; vc1 +114 uV (corrects) | ten-cycle run at typ |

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
loop, model, vco, bias, selftest and logic, and the block decks benches/*.sp, each a bench of its own
name: bias_dc, bias_tran, lf_preset, lf_leak, obuf_tb, pfdcp_tb, pfdcp_st_tb, pfdcp_st_lin,
pfdcp_st_range, pfdcp_st_psr, reg_tb, reg_ring, ring_bands, ring_shift and ring_vsweep). `make loop-full` runs the whole transistor deck's lock from
the preset release at typ (over an hour), `make behavioural` the behavioural reference loop, `make
tuning` the vco bench at typ and doc/tuning_typ.png. benches/pfdcp.py (the detector and pumps with 30
mismatch samples) runs by hand for now, with a configuration that lists it, and signoff/crossings.toml
runs the benches at the corners where the ranges cross.

## Documents

All in doc/: the datasheet (changes from Hsu & Su, block figures, the whole loop), the pll_ctrl
reference (ports, registers, modes, crossings), the loop and noise budget, the design review table,
the failures met with their causes and fixes, and the simulation speed with the run budget.

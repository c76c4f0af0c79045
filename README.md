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
signoff/pending, which `make test` prints. Figures come from the clean-clone sign-off runs (`bash .ci/run`)
of 2026-12-20: commit b6eb56d (52 minutes), and commit 451eb27 (49 minutes, SIGNOFF OPEN) for lock_typical, whose ten-cycle check
was corrected in between (the datasheet, "Whole loop").

| Row (the specification's limit) | Value | Source and run |
|---|---|---|
| lock_typical (<= 20 us at typ) | 1.633 us (N = 16, the worst; 1.185-1.409 us at N = 13..15) | schematic: loop bench settling run at typ, confirmed by the ten-cycle run (see below) |
| lock (<= 20 us, every corner) | not met: slow locks only at N = 14 (1.217 us); fast locks at no ratio | schematic: loop bench at slow and fast; signoff/pending |
| power (<= 12 mW at typ, self-test off) | 2.424 mW at N = 16 (2.289 mW at N = 13) | schematic: ten-cycle run of the whole deck at typ, clk_out into 200 fF |
| spur (<= -32 dBc; stretch -35) | -64.5 / -50.0 / -56.3 dBc at typ / slow / fast (the worst of N = 16 and 13; stretch -35 met) | schematic: clk_out edge times in the ten-cycle run, with a deliberate 100 ps offset |
| range_low, range_high (812.5-1000 MHz) | f_low 469.0 / 428.4 / 446.0 MHz, f_high 1624.8 / 1554.1 / 1534.0 MHz (typ / slow / fast) | schematic: vco bench |
| band_overlap (>= 5 %) | 51.1 / 50.1 / 56.4 % | schematic: vco bench |
| logic_bench (0 failures) | 0 (ten cases, three planted faults caught) | model: logic bench, pll_ctrl against the real-number macro model in Icarus |
| static_phase_error, tdc_resolution, cal_in_band, step_agreement, model rows, flow rows | not built yet | signoff/pending |

| Loop detail at typ | Value | Run |
|---|---|---|
| vmid, vst, vreg at vmid | 0.8147 V, 0.9346 V, 0.8114 V | loop bench step 1-2, typ |
| Band and search error, N = 16 / 15 / 14 / 13 | 4 / 6 / 7 / 9; +3.80 / +0.70 / +3.38 / +1.91 % | loop bench, search from counts as pll_ctrl makes it |
| Kvco read from counts / from the simulated curve, N = 16 | 3.32 / 3.56 GHz/V; icp code 0 (at its floor, design review DR11) | as above |
| Settled phase error at the PFD inputs (untrimmed) | -44 ps at every ratio (-118 ps at fast, N = 16; +20 to +53 ps at slow) | settling run at each corner |
| Whole deck started in lock, N = 16 / 13 | N ck periods in every fb period; +100 ps offset corrected (vc1 +76 / +108 uV); frequency -0.06 / -0.11 % from the fitted element | ten-cycle run at typ |

![lock transient at typ](doc/lock_typ.png)

doc/lock_typ.png (vctrl, vc1 and the phase error at the PFD inputs in the typ settling run at N = 16)
is made by scripts/plot_lock.py from the loop bench's own run; `make` remakes it.

## Set-up and use

Tools the project needs: ngspice 45, the IHP SG13G2 kit under $PDK_ROOT, Icarus Verilog and Yosys for
the logic, Python 3 with NumPy, SciPy, Matplotlib and pytest, GNU make, and `signoff`, the sign-off
command of this machine. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means
that everything that failed is on signoff/pending.

    make          # the main job: the loop bench at typ (settling and ten-cycle runs, about 45 minutes) and doc/lock_typ.png
    make test     # the tests: the measurement tests, the full sign-off run, then signoff/pending

While designing, one bench at one corner: `signoff sim signoff/pll.toml loop --corner typ` (benches
loop, vco, logic). `make loop-full` runs the whole transistor deck's lock from the preset release at
typ (over an hour), `make behavioural` the behavioural reference loop, `make tuning` the vco bench at
typ and doc/tuning_typ.png.

## Documents

All in doc/: the datasheet (changes from Hsu & Su, block figures, the whole loop), the pll_ctrl
reference (ports, registers, modes, crossings), the loop and noise budget, the design review table,
the failures met with their causes and fixes, and the simulation speed with the run budget.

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
signoff/pending, which `make test` prints.

RESULTS_TABLE

![lock transient at typ](doc/lock_typ.png)

doc/lock_typ.png (vctrl, vc1 and the phase error at the PFD inputs in the typ settling run at N = 16)
is made by scripts/plot_lock.py from the loop bench's own run; `make` remakes it.

## Set-up and use

Tools the project needs: ngspice 45, the IHP SG13G2 kit under $PDK_ROOT, Icarus Verilog and Yosys for
the logic, Python 3 with NumPy, SciPy, Matplotlib and pytest, GNU make, and `signoff`, the sign-off
command of this machine. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means
that everything that failed is on signoff/pending.

    make          # the main job: the loop bench at typ (settling and ten-cycle runs) and doc/lock_typ.png
    make test     # the tests: the measurement tests, the full sign-off run, then signoff/pending

While designing, one bench at one corner: `signoff sim signoff/pll.toml loop --corner typ` (benches
loop, vco, logic). `make loop-full` runs the whole transistor deck's lock from the preset release at
typ (over an hour), `make behavioural` the behavioural reference loop, `make tuning` the vco bench at
typ and doc/tuning_typ.png.

## Documents

All in doc/: the datasheet (changes from Hsu & Su, block figures, the whole loop), the pll_ctrl
reference (ports, registers, modes, crossings), the loop and noise budget, the design review table,
the failures met with their causes and fixes, and the simulation speed with the run budget.

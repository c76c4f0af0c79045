# dingo-strobe

A supply-regulated ring PLL with the Hsu & Su jitter self-test, at transistor level on IHP SG13G2
(1.2 V +-5 %, -40 to 125 C): 812.5, 875, 937.5 and 1000 MHz from a 62.5 MHz reference (N = 13..16),
the clock and strobe source of a DRAM PHY. The self-test ("BIST for Measuring Clock Jitter of
Charge-Pump Phase-Locked Loops", J.-C. Hsu and C. Su) reuses the loop filter, the oscillator and the
divider as a time-to-digital converter, and is made here to work at 1.14 V. This is the first cut:
every block is transistors and the whole loop locks at the typical corner; the rest of the
specification stands in signoff/pending.

## Block diagram

```
 ref 62.5 MHz ─┬──────────────────────────────────────────────────┐
               │  pfdcp                                            │ pll_ctrl (not built yet:
               ├─► PFD1 ─► CP1 (N legs, range, trim) ──┐ vctrl      │  the loop bench drives
 fb ──────────►│                                       ▼            │  its outputs)
               └─► DL1 ─► PFD2 one-shot ─┐   lf: R─C1, C2, preset   │
 calp ──────────► mux ─► arm gate ───────► CP2 (range) ──► vc1      │
                                                       │            │
                                 vctrl ─► reg (PMOS pass, clamp) ─► vreg ─► ring (3 stages, 16 bands)
                                                                    │ level shift
 fb, calp ◄── div: 2/3 prescaler + Johnson swallow counter, 13..16 ◄┤ ck
                                                                    └─► obuf ─► clk_out
 bias: one reference current from rppd, vmid, vmid_hi (resistor ladder), quiet rail vst; start-up
```

One block a file in circuits/ (pfdcp, lf, reg, ring, div, bias, obuf); circuits/pll.sp is the top.

## Results

RESULTS_TABLE

## Set-up and use

Tools the project needs: ngspice 45, the IHP SG13G2 kit under $PDK_ROOT, Python 3 with NumPy and
Matplotlib, GNU make, and `signoff`, the sign-off command of this machine. Only a run whose last line
is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on signoff/pending.

    make          # the main job: the whole transistor loop at typ, and docs/lock_typ.png
    make test     # the tests: the full sign-off run, then signoff/pending

`make behavioural` runs the behavioural reference loop (benches/behavioural.sp). While designing, one
bench at one corner: `signoff sim signoff/pll.toml loop --corner typ`; one block bench:
`scripts/sim benches/ring_tb.sp typ`.

## Documents

- docs/datasheet.md: the datasheet, opening with the changes from the original design.
- docs/review.md: the design review's faults DR1-DR10 and what guards each.
- doc/design_review.rst: the cases of the second review of the plan.
- docs/failures.md: each design failure met, its cause and its fix.
- docs/speed.md: the whole deck's simulation speed and the run budget that follows from it.
- signoff/pending: every row not met and every part not built, with its reason.

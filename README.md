# dingo-strobe

A supply-regulated ring PLL with the Hsu & Su jitter self-test, at transistor level on IHP SG13G2
(1.2 V +-5 %, -40 to 125 C): 812.5, 875, 937.5 and 1000 MHz from a 62.5 MHz reference (N = 13..16),
the clock and strobe source of a DRAM PHY. The self-test ("BIST for Measuring Clock Jitter of
Charge-Pump Phase-Locked Loops", J.-C. Hsu and C. Su) reuses the loop filter, the oscillator and the
divider as a time-to-digital converter, and is made here to work at 1.14 V. This is the first cut:
every block is transistors and the whole-loop bench runs at every corner; its lock at the typical
corner is not yet shown by a completed run, and it and the rest of the specification stand in
signoff/pending.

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

Status: every block is transistors and the whole-loop bench runs at every corner, but no run of it
has completed the typ lock yet. The clean-clone sign-off run of this session (`make test`, commit 639e9af,
2026-12-20) cut the lock runs at the bench's 60-minute limit (now 105 minutes, docs/speed.md), so
lock_typical and power stand in signoff/pending until a completed run shows them. Rows not yet met or
not built stand there too, with their reasons; each block figure's own run is named in the datasheet
(docs/datasheet.md, "Block figures").

| Row (limit) | Figure | Value | Run |
|---|---|---|---|
| lock_typical (<= 20 us) | loop.lock_us, worse of N = 16 and 13 | not yet measured in a completed run (pending) | loop bench, typ, sign-off run on commit 639e9af, cut at 60 min |
| power (<= 12 mW, self-test off) | loop.power_mw | not yet measured (pending) | as above |
| lock (<= 20 us, every corner) | loop.lock_us | not yet measured; slow stopped at 1.205 us (time step) | as above (pending) |
| range, overlap, spur, step agreement, static phase error, self-test, model, logic and flow rows | | not built yet | signoff/pending |

| Loop detail | Value | Run |
|---|---|---|
| vmid, vmid_hi held by the filter's preset, typ | 0.818 V, 0.859 V | loop bench steps 1-2, typ, sign-off run on commit 639e9af |
| Band searched at N = 16 / 13 and its error at vmid, typ | 6 / 10; +0.54 % / +3.78 % | as above |
| Kvco of that band, N = 16 / 13; icp code, typ | 3.73 / 3.15 GHz/V; 0 / 0 (Icp 12.5 / 10.2 uA) | as above |
| Bands at slow / fast, N = 16 / 13 | 2 / 6 and 4 / 9, errors +3.72 / +3.65 % and +3.20 / +2.91 % | loop bench steps 1-2, slow and fast, same run |
| Phase error at the PFD inputs, N = 13, typ | last outside +-50 ps at 0.96 us after the release (the run ended 0.04 us later) (peak +1.37 ns at 0.2 us after it); the 2 us hold not simulated | the loop bench's lock deck cut to 1.2 us, ngspice -b, circuits of commit 00c484a (plot below) |
| Behavioural reference loop, lock at N = 16 / 13 | 1.16 / 1.11 us | `make behavioural`, 2026-12-20 |

![lock transient at typ](docs/lock_typ.png)

docs/lock_typ.png (vctrl and the phase error at the PFD against time, typ, N = 13, the 1.2 us designer
run above) was made by scripts/plot_lock.py, which `make` runs on the loop bench's own typ waveform.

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

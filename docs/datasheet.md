# dingo-strobe datasheet

Supply-regulated ring PLL with the Hsu & Su jitter self-test, IHP SG13G2 1.2 V core devices:
812.5, 875, 937.5 and 1000 MHz from a 62.5 MHz reference (N = 13..16), the clock and strobe source of a
DRAM PHY. First cut: every block is transistors; the loop locks at the typical corner. Every figure
below names the run that made it; rows not yet met stand in signoff/pending.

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

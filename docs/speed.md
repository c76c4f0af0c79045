# Simulation speed and the run budget (design review DR10)

Measured before the loop bench's budget was written, on this machine (8 cores), one ngspice 45 thread a
run, the kit's compiled PSP 103 models.

| What | Figure | Command that measured it |
|---|---|---|
| Cost of one PSP device evaluation | about 20 us (100 kit inverters, 557 Newton iterations in 1.12 s of matrix load) | a 100-inverter chain deck, `ngspice -b`, `rusage loadtime traniter` |
| Whole typ deck, first 225 time points | 10 steps/s with the machine loaded by six other runs, 3.5 iterations a step, matrix load 90 % of the time | the loop bench's lock deck cut to 4 ns, `rusage` |
| Whole typ deck, long run | SPEED_WHOLE | SPEED_CMD |

The whole deck holds 536 transistors (pfdcp 255, div 166, bias 31, reg 28, ring 28, lf 18, obuf 10),
13 rppd and 28 cmim; at about 20 us an evaluation and 3.5 iterations a step it cannot run much faster
than 30-40 steps a second on one thread.

## The budget that follows

- 50 steps a VCO cycle (20 ps at most a step) for every frequency and lock figure (tool notes).
- Lock run: preset released at 0.2 us; the run stops 2.1 us after the last reference cycle whose phase
  error exceeds 50 ps (a timer in the bench deck, not in the circuit), or as soon as the 2 us hold can no
  longer fit before 4.0 us. So lock_us is measurable up to 1.7 us; a slower lock is reported as 1000 us
  (not locked in the span), which fails the 20 us row rather than passing it.
- Step budget per lock run: 230,000 accepted time points (4.0 us / 20 ps, and 15 % for edges); the bench
  prints its count and fails above the budget.
- N = 16 and N = 13 run in parallel; signoff runs the three corners in parallel: six lock runs on eight cores.
- Not in the budget yet: N = 14 and 15, the spur run (200 steps a cycle) and the phase-step run; each
  needs the deck to be faster or a shorter span (signoff/pending).

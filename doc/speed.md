# Simulation speed and the run budget (design review DR10)

Measured before the loop bench's budget was written, on this machine (8 cores), one ngspice 45 thread a
run, the kit's compiled PSP 103 models. Each figure names the run that made it.

| What | Figure | Run |
|---|---|---|
| Cost of one PSP device evaluation | about 20 us (100 kit inverters: 557 Newton iterations, 1.12 s of matrix load) | a 100-inverter chain, `ngspice -b` with `rusage traniter loadtime`, 2026-12-20 |
| Whole typ deck, 1.2 us from the preset release at N = 13 | 77,004 accepted steps in 37.3 min: 34 steps/s (machine shared with six other runs); 64 steps a ns | the loop bench's lock deck at typ cut to 1.2 us, `ngspice -b`, 2026-12-20, circuits of commit 00c484a |
| Whole typ deck, first 40 ns, with and without an event-driven lock timer in the bench | 2,500 against 2,068 accepted steps, 10,309 against 7,755 iterations (3.5 a step) | the same deck cut to 40 ns, `rusage traniter tranpoints` |
| Whole deck, the clean-clone sign-off run, three corners | the typ lock runs had not finished 3.3 us (about 170,000 steps) after 60 minutes with seven runs sharing the eight cores: under 47 steps/s | `make test` on commit 639e9af, 2026-12-20; the bench limit is now 105 minutes |

The whole deck holds 536 transistors (pfdcp 255, div 166, bias 31, reg 28, ring 28, lf 18, obuf 10),
13 rppd and 28 cmim. At about 20 us an evaluation and 3.5 iterations a step it cannot run much faster
than 30-40 steps a second on one thread, an order below the few hundred the plan assumed.

## The budget that follows

- 50 steps a VCO cycle at the least (20 ps a step at most) for every frequency and lock figure (tool
  notes); the deck takes about 52 a ns without the bench timer.
- Lock run: preset released at 0.1 us, a fixed span of 3.2 us after it, so lock_us is measurable up to
  1.2 us; a slower lock is printed as 1000 us (not locked in the span), which fails the 20 us row rather
  than passing it. An event-driven timer that stopped each run 2 us after lock was tried first: its
  breakpoints added 20 % to the steps and 33 % to the iterations, more than it saved.
- Step budget per lock run: 190,000 accepted time points (3.3 us at 52 a ns, and 10 %); the bench prints
  its count and fails above the budget.
- N = 16 and N = 13 run in parallel; signoff runs the three corners in parallel: six lock runs on eight
  cores, 60-75 minutes at 40-50 steps/s; the bench limit in signoff/pll.toml is 105 minutes, inside
  the CI's 120.
- Not in the budget: N = 14 and 15, the spur run (200 steps a cycle) and the phase-step run, and a lock
  longer than 1.2 us; each needs a faster deck (signoff/pending).

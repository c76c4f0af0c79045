# Simulation speed and the run budget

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

The whole deck's lock from the preset release does not fit CI, so the loop bench uses the two runs of
the datasheet's "Whole loop" section, and the whole deck's lock is the make target `make loop-full`.
Measured at typ on 2026-12-20 (loop bench, `signoff sim signoff/pll.toml loop --corner typ`, schematic),
with the machine shared with other runs:

| Run | Deck | Steps | Speed | Budget in the bench |
|---|---|---|---|---|
| ring on a held vreg, one band at one point (96 a corner) | 40 transistors, 60 ns at 20 ps | about 3,000 | | |
| settling run, each of N = 13..16 | 332 transistors and the phase-domain element, 3.6 us at 200 ps at most | 25,007-25,023 | 30-36 steps/s (12-14 minutes) | 90,000 |
| settling run from commit 61273c6 on, 5.1 us | as above | 33,682-36,105 | 27-29 steps/s in the clean-clone sign-off run (about 21 minutes) | 90,000 |
| reference phase step, N = 16 and 13, beside the ten-cycle runs | the settling deck, 2 us at 200 ps at most | 13,278-13,923 | | 90,000 |
| open and ten-cycle runs of the whole deck, N = 16 and 13 | 536 transistors, 65 ns and about 200 ns at 5 ps (200 steps a ck cycle) | 51,218-51,554 | 42-50 steps/s (about 18-20 minutes) | 60,000 |

Each run prints its steps against its budget and fails above it. The four settling runs of a corner run
in parallel, then the two ten-cycle pairs; signoff runs the three corners in parallel, so a corner takes
about 45 minutes. The whole clean-clone CI run (`bash .ci/run`: the measurement tests, then the sign-off
run with the loop, vco and logic benches and the three logic faults) took 52 minutes on 8 cores
(commit b6eb56d, 2026-12-20), and 49 minutes on commit 451eb27, against an aim of 30. The ten-cycle run keeps the
200 steps a cycle that the spur needs, and is the longest part of the bench.

From commit 61273c6 the sign-off run also holds the model bench (9-10 minutes a corner on two threads),
the selftest bench (10-12 minutes), the bias bench and the fault cal_gate_removed, and the settling run
follows 5 us; the vco bench took 9-17 minutes a corner beside them. The clean-clone run of that commit
had reached the loop bench's last ten-cycle runs and none of the faults after 53 minutes when it was
stopped for a fault in the ten-cycle run's counting (Design failures).

The clean-clone run of commit 6a9d032 took 66 minutes (SIGNOFF OPEN). That of commit 2dcf0a3, with the
pfdcp bench's 30 samples at typ (about 2 minutes each), the deck benches that feed rows, the real-number
model's self-test cases in the model bench and the fault cp1_fixed_legs_short, spent 75 minutes in its
rows (the loop bench alone about 77 minutes from the start, its settling runs at 18-22 steps/s beside the
other benches) and had run about 100 minutes in all when its last fault, cp1_fixed_legs_short, was still
running the model bench at its third corner. That fault was then taken out of the sign-off run (it runs
the model bench at every corner, one after another, about 30 minutes), so the run is expected near 80
minutes, against CI's limit of 120 and the aim of 30.

The clean-clone run of commit 9c10f0e (`bash .ci/run` beside the shared folder, HOME empty) took 87
minutes (SIGNOFF OPEN): 77 minutes in its rows and 10 in its five faults, of which the new
reg_clamp_filter_small runs the model bench at slow alone.

## The settling run stopped at lock, and the divider chain

From commit 211c6af the settling run places fb's edge on breakpoints that move with the phase, which
costs about 85 % more steps a microsecond than the 200 ps grid, and stops once its lock has held, so a
run at typ takes 2.2-2.9 us after the release and 27,000-36,000 steps, about what the 5.1 us runs took
before. The divider chain (210 transistors against 166) and the mended CP1 bring the whole deck to 586
transistors; its ten-cycle runs take 51,500-52,500 steps. The div bench is new: twelve runs, two at a
time, about 11 minutes a corner alone.

The clean-clone sign-off run of commit f8a942a (`bash .ci/run` beside the shared folder, HOME empty,
8 cores) took 66 minutes (SIGNOFF OPEN): 59 of them in its rows and 7 in its five faults, after half a minute
of unit tests. Bench by bench, the wall minutes of each corner with all benches sharing the machine (load about
17):

| Bench | typ | slow | fast |
|---|---|---|---|
| loop (preparation, four settling runs, two ten-cycle runs and two step runs) | 56 | 57 | 55 |
| model | 15 | 15 | 15 |
| div | 20 | 19 | 18 |
| vco | 7 | 7 | 7 |
| selftest | 6 | 7 | 7 |
| bias | 5 | 5 | 5 |
| pfdcp, 30 samples at typ | 25 (all samples) | | |

In the run of commit 188f235 the div bench was stopped at its 15 minutes at every corner, and the
ten-cycle decks' first operating points without a shunt failed at every corner, at slow after 15 minutes
of transient operating point; the bench's limit is now 40 minutes and the shunt is tried first. The
whole run is still about twice the 45 minutes that the project allows itself; the input-edge issue
takes the run budget up (design review DR27, DR33).

## Block decks

The blocks' own decks run as benches of the sign-off run, one ngspice run a bench and corner, each in
under three minutes, so that the fifteen of them add about 17 minutes of one core a corner to CI. Measured on 2026-12-21 with `signoff sim signoff/pll.toml BENCH --corner C`, schematic, two runs at a
time beside the other work on the machine:

| Bench | typ | slow | fast |
|---|---|---|---|
| bias_dc | 2 s | 3 s | 4 s |
| bias_tran | 61 s | 78 s | 74 s |
| lf_preset | 15 s | 19 s | 20 s |
| lf_leak | 5 s | 8 s | 7 s |
| pfdcp_tb | 114 s | 109 s | 104 s |
| pfdcp_st_tb | 138 s | 137 s | 129 s |
| pfdcp_st_lin | 92 s | 106 s | 100 s |
| pfdcp_st_range | 157 s | 159 s | 151 s |
| pfdcp_st_psr | 95 s | 84 s | 81 s |
| reg_tb | 82 s | 81 s | 69 s |
| reg_ring | 90 s | 82 s | 96 s |
| ring_bands | 68 s | 80 s | 63 s |
| ring_vsweep | 68 s | 71 s | 58 s |
| ring_shift | 23 s | 34 s | 29 s |
| obuf_tb | 11 s | 18 s | 15 s |

The self-test decks are the slowest: each holds six to eleven copies of pfdcp_st, which switch at every
edge, so they were cut to 34-40 ns (one reading) and a 10 ps step ceiling. pfdcp_tb started at 5 minutes
and was cut to one locked run of five cycles with fb on vst; ring_bands and ring_vsweep to bands 0 and
15.

## CPU time and the 45-minute budget

From commit f116a8a every command bench writes runs.csv in its corner's folder, with each ngspice run's
wall and CPU seconds (user and system, from the kernel's record of that one run) and its steps, and
`bash .ci/run` ends with the whole run's wall and CPU minutes (bash's record of its waited-for children,
which includes signoff, the benches and every ngspice run under them). The two agree within 1 %: the
bias bench's runs sum to 82.2 s against 83.1 s from the shell, the div bench's two-at-a-time runs to
787 s against 789 s.

The loop bench now starts each ratio's open, ten-cycle and step runs as soon as that ratio's settling
run ends, runs the open run at 10 ps (it only finds fb's phase before the reference is placed) and
follows the step for 1 us. The 10 ps open run places fb 3.3-5.4 ps later than the 5 ps run at every
corner and both ratios, so the ten-cycle run starts 104-105 ps from fb against the intended 100, and the
bench fails if that start is more than 10 ps off. A 20 ps open run placed fb 23 ps late and was not
kept. In the six step runs of commit f8a942a the largest difference between transistors and model came
34-50 ns after the step and the model was within 2.4 % of its final value by 1 us.

Loop bench at each corner, commit f116a8a, two ngspice runs at a time (SPICE_JOBS=2), machine load 3.5
to 8 on 8 cores. CPU minutes a run, steps in brackets:

| Run | typ | slow | fast |
|---|---|---|---|
| ring on a held vreg, 96 runs | 2.58 (290,208) | 2.51 | 2.86 |
| regulator DC, 16 runs | 0.13 | 0.13 | 0.15 |
| div_n16 to div_n13, each | 0.84-0.90 (about 14,800) | 0.85-0.95 | 0.91-0.94 |
| settling run, N = 16 / 15 / 14 / 13 | 4.39 / 3.83 / 4.24 / 4.03 (28,421-32,440) | 4.42 / 4.52 / 4.80 / 4.75 | 3.95 / 3.75 / 3.95 / 4.07 |
| open run at 10 ps, N = 16 / 13 | 1.03 / 1.12 (6,520) | 1.11 / 1.02 | 1.16 / 1.17 |
| ten-cycle run, N = 16 / 13 | 5.86 / 5.96 (38,499 / 39,084) | 6.22 / 6.62 | 5.88 / 6.10 |
| step run (1 us), N = 16 / 13 | 2.45 / 2.55 (about 19,500) | 2.40 / 2.46 | 2.73 / 2.68 |
| whole bench | 41.9 CPU, 22.0 wall | 44.8 CPU, 25.2 wall | 42.4 CPU, 22.2 wall |

The same speeds give 45.5 / 48.3 / 46.0 CPU minutes for the bench before the change. With a core for
every run, the loop's critical path (preparation, then the slowest ratio's settling, open and ten-cycle
runs) is 12.9 / 14.0 / 13.0 minutes at typ / slow / fast, against 14.0 / 15.1 / 13.9 before.

Estimated CPU minutes of the whole CI run after the change (the loop measured at three corners; the
others measured at typ alone and scaled to the other corners by commit f8a942a's run minutes a corner):

| Part | CPU minutes |
|---|---|
| loop, three corners | 129.1 |
| div | 37.5 |
| pfdcp, 30 samples at typ (41.8 s each) | 20.9 |
| model | 19.4 |
| selftest, vco, bias | 10.2, 10.0, 4.1 |
| block decks, 17 runs | 6.7 |
| faults (three in the logic, cal_gate_removed at three corners, reg_clamp_filter_small) | 17.4 |
| logic bench and measurement tests | 0.8 |
| whole run | about 256 (about 267 before) |

On 8 cores the run cannot take less than 32 minutes (256 / 8) and is estimated at 35-40 with the loop's
chain at its end. In the clean-clone run of commit f8a942a the same settling run took 19.0 minutes
against 4.41 alone: its own 17-20 runs on 8 cores account for a factor of 2.2-2.5 and the rest came from
other work on the machine. A 2-core machine would need at least 128 minutes, past CI's 120-minute
limit: the CPU left is in runs whose settings the rows depend on, so on such a machine a part of the run
(a fault's corners, or the div bench's ratios) would have to move to a recorded make target. This is a
known risk (design review DR27).

## The input stage and the lock windows

The input stage (pfdcp_in, 40 transistors), fb's buffers in div and the lock windows (pfdcp_win, 356
transistors) bring the whole deck to 1,000 transistors. The settling and step decks leave the windows
out (their only load on refb and fbb, one kit inverter each, stays in), but the fast edges of the new
stage cost them about 35 % more steps. Loop bench at typ, commit c40c8a7, alone but for one other
bench (load 4-5 on 8 cores), CPU minutes a run with steps in brackets:

| Run | commit f116a8a | commit c40c8a7 |
|---|---|---|
| settling run, N = 16 / 15 / 14 / 13 | 4.39 / 3.83 / 4.24 / 4.03 (28,421-32,440) | 6.79 / 5.76 / 6.59 / 6.22 (38,220-43,921) |
| open run, N = 16 / 13 | 1.03 / 1.12 (6,520) | 1.86 / 1.90 (6,520) |
| ten-cycle run, N = 16 / 13 | 5.86 / 5.96 | 11.75 / 11.46 (38,521 / 39,106) |
| step run, N = 16 / 13 | 2.45 / 2.55 | 3.78 / 3.69 (about 25,300) |
| whole bench | 41.9 | 66.7 |

The ten-cycle runs double, because every one of the windows' devices is evaluated at every 5 ps step.
The windows' capture flip-flops (136 transistors) and delay cells (104) are where the block can be made
smaller; the row they serve (window_fine_edges) is judged on the window bench alone, which takes about
8 minutes a corner with the machine shared.

The clean-clone sign-off run of commit c40c8a7 (`bash .ci/run` beside the shared folder, HOME empty,
8 cores, nothing else running) took 70.5 wall minutes and 497.9 CPU minutes, SIGNOFF OPEN with five of
five faults caught. Its pfdcp bench still held the whole pfdcp, 3.75 CPU minutes a sample (about 112 for
the 30 samples); from commit 6ed8d09 the bench leaves the windows out as the settling deck does, about
1 CPU minute a sample at typ (pfdcp bench, `--samples 0`, the machine shared), which should take about
80 CPU minutes off the next whole run. That run is still over the 45 minutes, and on 2 cores it would
need over 240 minutes, past CI's 120 (the row ci_minutes stood in signoff/pending until the runs of the next section).

## Smaller decks and the loop first

The run was brought under 45 minutes by taking devices out of the decks that run longest, shortening
the step run, and giving the loop bench's chain of runs the cores:

- The lock windows went from 356 to 138 transistors (races that hold their own result, rppd-cmim delays
  in place of kit delay cells; datasheet, "Lock windows"), so the whole deck went from 1,000 to 782 and
  its ten-cycle runs from 11.7 to 8.0-9.0 CPU minutes. The window bench searches narrower brackets: 2.6-3.2
  CPU minutes a corner against 11.
- In the settling and step decks, control lines that stay at one level are held through 1.5 kOhm from a
  source instead of a kit inverter (24 inverters of a deck of about 460 transistors). The whole deck keeps
  its inverters, because with the resistors its operating point failed at slow (Design failures).
- The step run follows 0.5 us after the step instead of 1 us: the largest difference from the model came
  34-50 ns after the step in all six runs of commit c40c8a7, and the difference stayed under 4 % from
  0.5 us on.
- The loop's divider runs cover six divisions instead of eight, the div bench counts four divisions a run
  instead of six, and the selftest bench keeps four runs going instead of two, which shortens the
  fault cal_gate_removed (the faults run after the rows, each corner in turn).
- Every command bench's ngspice runs but the loop bench's start at nice 10. The loop's chain
  (preparation, settling, open run, ten-cycle run) is the run's longest, and with twelve settling runs on
  eight cores it still took 1.6 times its CPU time, so the other benches wait while it runs. A pfdcp
  sample that starts beside it can wait 20 minutes; the pfdcp bench's limit is 40.
- Two cuts were tried and not kept: the settling deck with pfdcp's self-test part stood in by its loads
  (it moved the settled error at slow by 4.4 ps), and the div bench's ratio-step runs at 20 ps (the time
  step collapsed).

Loop bench in the clean-clone sign-off run of commit e3b069c, CPU minutes a run with steps in brackets:

| Run | typ | slow | fast |
|---|---|---|---|
| ring on a held vreg, 96 runs | 2.14 | 2.08 | 2.13 |
| div_n16 to div_n13, each | 0.75-0.78 (11,157-11,311) | 0.75-0.83 | 0.75-0.80 |
| settling run, N = 16 / 15 / 14 / 13 | 6.41 / 5.52 / 6.26 / 5.96 (38,445-43,954) | 6.07 / 6.75 / 7.20 / 6.41 (41,340-48,490) | 5.56 / 5.13 / 5.62 / 5.42 (35,028-38,004) |
| open run, N = 16 / 13 | 1.66 / 1.74 (6,520) | 1.68 / 1.50, and 0.53 and 5.35 in two failed operating points at N = 13 | 1.75 / 1.74 |
| ten-cycle run, N = 16 / 13 | 8.31 / 8.43 (38,520 / 39,106) | 8.39 / 8.01 | 8.44 / 9.01 |
| step run (0.5 us), N = 16 / 13 | 2.51 / 2.55 (about 16,700) | 2.49 / 2.38 | 2.72 / 2.72 |
| whole bench | 54.9 | 62.3 | 53.8 |

Whole run of commit e3b069c, CPU minutes from each bench's runs.csv (the deck benches that signoff runs
itself and the logic bench are not in it):

| Part | CPU minutes |
|---|---|
| loop, three corners | 171.0 |
| pfdcp, 30 samples at typ and the three corners | 35.6 |
| div | 41.9 |
| selftest, vco, model, window, bias | 11.6, 10.0, 8.7, 8.6, 3.8 |
| faults (cal_gate_removed at three corners, reg_clamp_filter_small at slow) | 11.1 |
| all runs.csv together | 302.7 |

The clean-clone run of commit e3b069c (`bash .ci/run` beside the shared folder, HOME empty, 8 cores,
nothing else running) took 44.0 wall minutes and 326.6 CPU minutes (SIGNOFF OPEN, faults 5 of 5): the
loop bench ended after 30 minutes (slow, whose open run at N = 13 failed twice), the rows after 41 and the faults took 3. Two pfdcp samples that had
started beside the loop's settling runs timed out at the bench's limit of 15 minutes, hence the 40.
At that CPU time a 2-core machine would need at least 163 minutes, past CI's 120, so on such a machine
the run fails by its limit: the sign-off run would have to leave part of its benches (a fault's corners,
the div bench's ratios) to recorded make targets, which the specification allows only for longer sweeps.
That risk stays open (design review DR27).

The clean-clone run of commit dc1af7a (the pfdcp bench's limit at 40 minutes, and the ten-cycle run
trying every nudge with the shunt first) took 43.1 wall minutes and 322.5 CPU minutes, SIGNOFF OPEN with
faults 5 of 5 and every one of the 30 pfdcp samples giving a figure. The loop bench ended after 25
minutes (its typ bench took 54.4 CPU minutes), the rows after 40 and the faults took 3. A 2-core machine
would need at least 161 minutes.

The same run of commit cd2a70e, which changed only documents and the pending list, gave the same figures
to the last digit in 45.2 wall and 336.4 CPU minutes: the loop bench ended after 26 minutes, the rows
after 42, and the faults took 3. Two runs of the same benches on the same idle machine thus differ by
about 2 minutes and 4 % of CPU time, and the run has no margin under 45 minutes (signoff/pending,
ci_minutes). What is left to take: the open run folded into the ten-cycle run (ref placed from fb's
edges measured in the same run, 1.5-1.7 CPU minutes a run and about 1.7 minutes of the loop's chain),
kit inverters on static control lines in the benches' ring decks, and the div bench's decks.

## The div bench in five runs

From commit 073a911 the div bench runs five ngspice decks a corner instead of twelve. N = 16 at 1 GHz
is one run at a 10 ps step: the count, calp, power and edges out of reset, then rst held 47.7 ns and
released with cal2 raised during the hold, whose pulses after the release give the cal2 width, then the
eight ratio writes of the two former sequences joined (16, 13, 15, 14, 16, 14, 15, 13, 16), 33.3 ns
apart instead of 61.3, so that each write lands after the division that follows the one written in.
That run takes the place of the N = 16 count, cal2, reset and two ratio-step runs. The four ratios at
the top frequency are one run at 5 ps that writes the ratio down from 16 to 13 in the middle of a
division and counts four periods on each ratio alone. N = 15, 14 and 13 at their locked frequencies
stop two ck periods after the latest time at which their sixth fb edge can come. Every ratio is now
counted over four periods, the bench's DIVISIONS, where the former runs' stops left five. calp is judged
at 10 ps instead of 5; on the former cal2 deck at slow that step alone moved the width by 0.05 ps.

CPU seconds of each corner's ngspice runs from runs.csv, time steps in brackets, schematic,
`signoff sim signoff/pll.toml div --corner C` with SPICE_JOBS=2, the machine shared with two other
workers. Before: commit f8ca23f. After: commit 073a911.

| Run | typ | slow | fast |
|---|---|---|---|
| before: preset | 2.7 (3,015) | 2.2 | 2.0 |
| before: top_n16 / n15 / n14 / n13 | 56.6 / 43.2 / 40.0 / 39.1 (9,500-11,432) | 59.2 / 54.7 / 61.4 / 54.5 | 49.4 / 54.0 / 40.7 / 40.6 |
| before: locked_n16 (5 ps) | 110.0 (24,803) | 100.3 | 104.2 |
| before: locked_n15 / n14 / n13 | 61.5 / 54.0 / 52.6 (12,921-12,951) | 62.8 / 63.6 / 68.6 | 79.3 / 51.7 / 55.9 |
| before: steps_0 / steps_1 | 163.6 / 177.5 (37,457 each) | 147.7 / 148.3 | 172.4 / 169.4 |
| before: calp_cal2 / rst | 84.3 / 83.1 (21,411 / 20,586) | 78.7 / 79.0 | 77.7 / 83.5 |
| before: whole bench | 968.2 (225,400) | 981.0 (230,248) | 980.8 (225,456) |
| after: preset | 2.3 (3,015) | 1.9 | 2.4 |
| after: top, four ratios | 135.0 (30,040) | 124.6 (33,796) | 121.1 (30,048) |
| after: locked_n15 / n14 / n13 | 47.5 / 44.0 / 43.8 (11,653-11,710) | 49.1 / 58.2 / 67.5 | 47.4 / 48.1 / 47.7 |
| after: n16 | 235.4 (56,326) | 226.4 | 233.5 |
| after: whole bench | 508.0 (124,401) | 527.7 (128,157) | 500.2 (124,409) |

That is 46-49 % less CPU time and 44-45 % fewer steps a corner; the bench's wall time fell from about
8.5 to 4.5-5 minutes a corner. The same deck's CPU time varies with the machine's other work: in four
runs at typ of the same N = 15..13 decks (11,653-11,710 steps) a run took 44-85 s, so the steps are the
firmer measure. Every row of the bench gave the same verdict at every corner, and the counts were the
same. The figures that moved: calp_error_ps 1.82 / 4.78 / 5.16 to 1.90 / 4.81 / 5.02 ps
at typ / slow / fast, calp_cal2_error_ps 4.23 / 4.73 / 2.79 to 4.27 / 4.79 / 2.60 ps, ck_to_fb_ps_n16 by
+0.1 to +0.2 ps, power_uw by -0.1 uW at typ and slow, and fb_out_edge_ps at slow from 99.6 to 99.7 ps.

## The open run folded into the ten-cycle run

From commit b8dd24b the loop bench's ten-cycle run places the reference itself and the open run is gone.
The whole deck starts at the 5 ps step with the PFD disabled and ref low; its control script stops at
fb's first rising edge after 20 ns, stops again at the ck edge that clocks the next fb edge, and there
moves ref's and pfd_en's pulse sources with `alter` before it resumes for the ten reference cycles
(datasheet, "Whole loop"). The first reference edge now falls one fb period later than before (46-51 ns
against 30-35 ns), where the open run also read fb's frequency, so the 5 ps span grows by 16 ns, about
3,100 steps. The first phase error now lies within 0.7 ps of the offset, against 4-6 ps from the 10 ps
open run. Two ways of placing ref and choosing the offset's sign were not kept, and the step run's
0.5 us wait was not shortened (Design failures).

The same decks run by hand side by side, three at a time (the open and ten-cycle runs of commit
f8ca23f's loop bench and the folded run of commit b8dd24b's, schematic, `ngspice -b`, one thread each),
CPU minutes with steps in brackets:

| Corner, ratio | open run (10 ps) | ten-cycle run | both | folded run | saving |
|---|---|---|---|---|---|
| typ, N = 16 | 1.96 (6,520) | 9.31 (38,520) | 11.27 | 10.06 (41,591) | 1.21 (11 %) |
| typ, N = 13 | 1.69 (6,520) | 9.26 (39,106) | 10.95 | 9.96 (42,179) | 0.99 (9 %) |
| slow, N = 16 | 1.84 (6,520) | 8.72 (38,920) | 10.56 | 9.29 (41,994) | 1.27 (12 %) |
| fast, N = 16 | 1.52 (6,520) | 8.14 (38,508) | 9.66 | 8.72 (41,580) | 0.94 (10 %) |

The loop bench itself (`signoff sim signoff/pll.toml loop --corner C`, schematic, SPICE_JOBS=4, one
corner at a time, commit f8ca23f before and b8dd24b after) ran beside two other workers' benches, whose
load changed between the runs: the settling and step runs, whose decks did not change, took from 9 %
more to 26 % less CPU in the runs after. CPU minutes a run from runs.csv:

| Run | typ before | typ after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| open run, N = 16 / 13 | 2.15 / 1.95 | | 1.85 / 1.86, and 0.58 in a failed operating point | | 2.03 / 1.85 | |
| ten-cycle run, N = 16 / 13 | 10.20 / 10.97 | 8.79 / 8.91 | 9.11 / 9.14 | 9.60 / 10.47, and 0.44 in a failed operating point | 10.20 / 10.77 | 10.82 / 11.02 |
| step run, N = 16 / 13 | 3.18 / 3.18 | 2.35 / 2.33 | 2.83 / 2.68 | 2.13 / 2.24 | 3.16 / 2.94 | 3.20 / 2.89 |
| whole bench | 67.7 | 54.1 | 62.7 | 57.6 | 62.3 | 58.1 |
| wall minutes from N = 16's settling end to the bench's end | 13.3 | 8.8 | 13.5 | 11.7 | 12.5 | 10.8 |

The fold takes about 1.1 CPU minutes from each of the six ten-cycle runs, about 6.6 of the whole CI
run's 322-389, and shortens the loop's chain by the open run's wall time less the 16 ns, about 1.2
minutes when each run has a core. Every row keeps its verdict and the step runs' figures are unchanged;
the ten-cycle runs' figures moved as follows (N = 16 / 13; wrong counts 0 and correction right 1
before and after, slow's N = 13 with its 10 uV nudge in both):

| Figure | typ before | typ after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| cycle_freq_error_pct | 0.053 / 0.014 | 0.039 / 0.001 | 0.048 / -0.026 | 0.024 / -0.014 | 0.071 / 0.034 | 0.077 / 0.040 |
| cycle_offset_ps | -100 / -100 | -100 / -100 | -100 / 100 | -100 / 100 | -100 / -100 | -100 / -100 |
| cycle_phase_error_first_ps | -105.4 / -104.2 | -100.5 / -100.5 | -106.1 / 95.3 | -100.2 / 99.7 | -105.3 / -104.3 | -100.7 / -100.6 |
| cycle_phase_error_last_ps | -79.0 / -38.7 | -81.4 / -40.0 | -102.9 / -53.4 | -107.5 / -56.0 | -66.4 / -28.7 | -67.9 / -29.3 |
| cycle_dvc1_uv | -114.0 / -85.2 | -117.7 / -87.7 | -149.7 / 16.4 | -158.9 / 9.0 | -111.2 / -85.8 | -111.3 / -85.1 |
| cycle_dvctrl_uv | -323.7 / -174.4 | -373.9 / -220.6 | -591.2 / -194.6 | -654.6 / -250.0 | -258.4 / -148.6 | -293.7 / -176.4 |
| cycle_steps | 45,040 / 45,626 | 41,591 / 42,179 | 45,440 / 46,060 | 41,994 / 42,615 | 45,028 / 45,625 | 41,580 / 42,178 |
| power_mw | 5.216 / 5.076 | 5.215 / 5.076 | 4.807 / 4.672 | 4.806 / 4.671 | 5.731 / 5.567 | 5.731 / 5.567 |
| spur_dbc | -46.54 / -46.93 | -46.13 / -46.66 | -45.72 / -47.24 | -45.42 / -47.32 | -46.85 / -47.90 | -46.72 / -47.85 |

cycle_steps before counts the open and ten-cycle runs together. vctrl's move grows by 28-63 uV because
the cycle before ref's first edge, its reference, now lies 16 ns later in vctrl's drift after the start
with the PFD disabled; vc1's, which judges the correction, moves by 0.1-9.2 uV. The offset at slow,
N = 13, keeps its sign, but vc1's move there stays small (+9.0 uV, +16.4 before), since the phase error
crosses zero in the ten cycles in both runs (Design failures, "Ten-cycle run: the correction judged
against the mean phase error").

## The run of commit 5c3d8fc

The clean-clone sign-off run of commit 5c3d8fc (`bash .ci/run` beside the shared folder, HOME empty,
8 cores, nothing else running), with the div bench in five runs, the open run folded into the ten-cycle
run and cal_gate_removed caught on the pfdcp_st_tb deck, took 43.2 wall minutes and 323.2 CPU minutes
(SIGNOFF OPEN, faults 5 of 5, every figure as in the run of commit dc1af7a but the ten-cycle runs',
tabled above, and the div bench's). Half a minute of unit tests, 39.9 minutes in the rows and 3.0 in the
faults, where the faults had taken 3 before as well. The loop bench ended after 24.6 (fast), 25.4 (typ)
and 26.1 (slow) minutes; the pfdcp samples ran from the start to 30 minutes, two at a time beside the
loop; the div bench, whose five runs follow one another, started only after 30 minutes and ended the
rows at 40.

CPU minutes from each bench's runs.csv, against the run of commit e3b069c:

| Part | e3b069c | 5c3d8fc |
|---|---|---|
| loop, three corners | 171.0 | 175.4 (settling 81.8, ten-cycle 59.0, step 15.1, divider 10.3, ring and the rest 9.2) |
| pfdcp, 30 samples at typ and the three corners | 35.6 | 41.7 |
| div | 41.9 | 26.4 |
| selftest, vco, model, window, bias | 11.6, 10.0, 8.7, 8.6, 3.8 | 11.8, 10.7, 9.3, 9.9, 4.2 |
| faults' own runs.csv | 11.1 | 3.1 |
| all runs.csv together | 302.7 | 292.4 |

The run is bound by its CPU time: 323.2 CPU minutes on 8 cores is 40.4 minutes at full load, against
43.2 taken. The div bench gave back 15.5 CPU minutes and the faults 8, but the same settling decks took
81.8 CPU minutes against 72.3 in the run of commit e3b069c, and the pfdcp samples 6 more, since runs
that share the machine's caches with up to twenty others take longer per step. Four clean-clone runs
of these benches have now taken 43.1 to 45.2 minutes, so the run is within 45 by under two minutes
(signoff/pending, ci_minutes). A 2-core machine would need at least 162 minutes at this CPU time, past
CI's 120 (design review DR27). The whole pfdcp in the settling decks and the loop's decks at a tighter
tolerance (the last section) will cost more, and are to be paid for inside the 45 minutes.

## The faults' tail

From commit 273e417 the fault cal_gate_removed is caught by the row cp2_one_pulse on the pfdcp_st_tb
deck (the charge with calp every 16 ns and st_cal held, against one calp pulse), about one CPU minute a
corner, where before it ran the selftest bench at three corners for cal_in_band after every row had
ended. With the patch the deck gives 1.977-1.989 at the three corners against 0.98-1.02 (1.000 clean);
the selftest bench still catches it by cal_in_band (-65 to -171 mV in the run of commit dc1af7a). The
faults that run last are then the three logic ones and reg_clamp_filter_small, the model bench at slow.

## Tolerance and the whole pfdcp in the settling deck

One settling deck, typ, N = 16, the loop bench's settle_n16 of commit f8ca23f copied and changed by hand
in one option or instance at a time (`ngspice -b`, schematic, one thread each, the machine shared with
up to ten other runs, so CPU seconds are good to about 10 %). The settled error is the mean phase error
over the run's last microsecond, as the bench takes it.

| Deck | Settled error | lock_us | Accepted (rejected) steps | CPU s |
|---|---|---|---|---|
| pfdcp's parts, reltol 1e-3 (the bench's deck) | -19.77 ps | 1.377 | 43,954 (13,703) | 475 |
| parts, reltol 3e-4 | -12.30 ps | 1.329 | 64,863 (25,311) | 614 |
| parts, reltol 1e-4 | -11.48 ps | 1.329 | 92,131 (37,978) | 987 |
| parts, reltol 3e-5 | -11.46 ps | 1.329 | 133,869 (52,742) | 1,318 |
| parts, 1e-3, max step 500 ps | -20.33 ps | 1.377 | 38,395 (13,561) | 472 |
| parts, 1e-3, max step 150 ps / 100 ps | -19.96 / -19.83 ps | 1.377 / 1.361 | 46,734 / 52,567 | 490 / 545 |
| parts, 1e-3, abstol 1e-14, vntol 1e-7 | -20.51 ps | 1.377 | 43,658 (13,543) | 432 |
| whole pfdcp (lock windows in), reltol 1e-3 | -19.12 ps | 1.393 | 50,033 (17,446) | 690 |
| whole pfdcp, reltol 3e-4 | -12.78 ps | 1.329 | 75,365 (30,160) | 971 |

trtol = 1 gave the same 43,954 steps as the default, and itl4 = 40 the same steps as 10 on the first
0.6 us, so the rejected steps are truncation-error rejections that these options do not move, and
neither changes the cost. An `option reltol` given while the run is stopped did not change the steps
after a `resume`. reltol 1e-3 puts the settled error 8.3 ps below the 3e-5 figure; 3e-4 lies within
0.84 ps of it at 1.29 times the CPU time, and 1e-4 within 0.02 ps at 2.08 times. At 3e-4 to 3e-5 the loop
settles at -11.5 to -12.3 ps against -6.5 ps from the pfdcp bench at vmid (clean-clone run of commit
dc1af7a), so 8.3 ps of that 13.3 ps gap is the tolerance. The whole pfdcp costs 1.45 times the parts at
1e-3 (its lock windows switch at every edge) and moves the settled error by 0.65 ps; whole and at 3e-4
it costs 2.04 times the bench's deck. The ten-cycle deck at N = 16 ran 38,520 steps at reltol 3e-4 as at
1e-3 (its 5 ps step sets them), in 612 CPU s against 636 s at 1e-3 in the loop bench beside it. The
settling and step decks stay at 1e-3 until the issue that puts every bench on the whole cell takes
these figures up (design review DR35, DR36).

## The whole pfdcp at the project's tolerance

From the pfdcp-ready issue every bench instantiates pfdcp whole (design review DR35), and the loop's
settling and ten-cycle decks run at reltol 3e-4 (DR36). The settling deck at typ, N = 16, took 475 CPU s
with pfdcp's parts at 1e-3 and 971 s whole at 3e-4 (the tolerance run above), 2.04 times. Three changes
in the loop bench pay part of it back, each measured on the bench's own decks at typ, N = 16, by hand
(`ngspice -b`, one thread, the machine shared):

- The reference phase step follows the settling run's lock stop in the same run, with ref's source
  moved by `alter` while the run is stopped, so the separate step run (1 us from the settled state, of
  which 0.5 us only waited) is gone: the folded 0.52 us took 207 CPU s (14,381 steps) against 335 s
  (28,177 steps) for the separate run at the same settings. The step is followed 0.25 us, where its
  largest difference from the model comes 32-50 ns after it and stays under 2.2 % from 0.25 us on.
- The ten-cycle run's step limit is 10 ps instead of 5 ps: 352 against 577 CPU s; the spur moved from
  -46.14 to -46.29 dBc and the power by 1 uW, the counts and the correction's sign are the same, and of
  the figures no row judges, the last phase error moved from -81.4 to -72.3 ps and vc1's move from
  -117.6 to -109.9 uV.
- A 500 ps step limit in the settling deck took 7 % less CPU and moved the settled error by 0.05 ps, but
  the time step collapsed at fast, N = 15, where 200 ps passed; it was not kept.

The XSPICE edge oscillator of the phase-domain element makes ngspice reduce trtol to 1 for the whole
settling deck ("Reducing trtol to 1 for xspice 'A' devices"), which is why trtol = 1 changed nothing in
the tolerance run. After lock at typ the settling deck takes about 434 steps a reference cycle, 43 % of
them in the 4 ns after ref's and fb's falling edges, where the lock windows' clear and coarse taps switch.

CPU minutes a run in designer runs of the loop bench (`signoff sim signoff/pll.toml loop --corner C`,
SPICE_JOBS=2, the machine shared with two other workers; typ before the ten-cycle change, slow after):

| Run | typ | slow |
|---|---|---|
| settling N = 16 / 15 / 14 / 13 (N = 16 and 13 with the step) | 21.45 / 14.59 / 17.91 / 18.58 | 18.51 / 16.98 / 17.79 / 19.99 |
| ten-cycle N = 16 / 13 | 9.61 / 10.54 (5 ps) | 5.21 / 5.42 (10 ps) |
| divider, ring, regulator DC and the model's decks | 5.9 | 5.6 |
| whole bench | 98.6 | 89.4 |

The other benches on the whole cell, CPU seconds at typ before (commit e48c3d6) and after, designer runs
with the machine loaded 6-8 on 8 cores: the self-test decks 186 to 268 (pfdcp_st_lin and pfdcp_st_range
folded into pfdcp_st_tb and the model bench), pfdcp_tb 61 to 161, the model bench 210 to 324, the
window bench 181 to 453 and the selftest bench 221 to 454. The pfdcp bench's samples take about 104 CPU s
each against 67, with 7,200 steps as before, and 5 of the 30 typ samples needed one to three repeats
for their operating point (1,182 s of the 4,379 s that the 30 samples took).

The clean-clone sign-off run of commit 0f6ca16 (`bash .ci/run` beside the shared folder, HOME empty, 8
cores, nothing else running), with every bench on the whole pfdcp and the loop's decks at reltol 3e-4,
took 82.7 wall minutes and 591.4 CPU minutes (SIGNOFF FAIL on div_top_counts at fast, faults 5 of 5):
73 minutes in its rows and 10 in its faults. The loop bench took 75.9 / 77.5 / 71.4 CPU minutes at typ /
slow / fast (175.4 over the three in the run of commit 5c3d8fc) and ended after about 33 minutes; its
settling runs took 56,330-76,577 steps. The pfdcp bench's samples, the selftest bench's readings and the
model and window benches' decks repeated runs whose operating point failed (two of the pfdcp bench's
nominal runs took four and five tries), and the pfdcp bench's last samples and its nominal runs ended
the rows. The run is nearly twice the 45 minutes, and a 2-core machine would need about 296 minutes
(design review DR27; signoff/pending, ci_minutes).


## The settling deck's step control

The settling deck at typ, N = 16 (the loop bench's settle_n16 from the clean-clone run of commit e16886c,
copied and run by hand with `ngspice -b`, one thread, schematic, the machine shared with up to six other
runs), with one option changed at a time:

| Deck | lock_us | Settled error | Time points | CPU s |
|---|---|---|---|---|
| as the bench runs it (trtol 1, which the edge oscillator forces) | 1.313 | -7.68 ps | 76,577 | 1,455 |
| xtrtol = 3 | 1.361 | -13.88 ps | 51,906 | 1,011 |
| xtrtol = 7 (trtol left at ngspice's default) | 1.425 | -24.28 ps | 38,578 | 753 |

The deck as the bench runs it gave the figures of the sign-off run to the last digit, in 1,455 CPU s
against 1,602 s there. A looser truncation-error test moves the settled error by 6 and 17 ps, far past
the 1 ps that the tolerance run allows (design review DR36), so trtol stays at 1. Gear integration (order
2) had reached 0.19 us of the run when the deck as run had reached 0.70 us, and was stopped. Saving only
the nodes that the deck writes cut its memory from 350 to 63 MB but not its time: both had reached 0.70
us after 448 CPU s. After lock about 400 time points fall in each reference cycle: about 170 within 2 ns
of ref's rising edge, where the pumps switch, about 180 from 1 ns before to 3 ns after its falling edge,
where the lock windows clear, and 5 a ns in between, where the 200 ps step limit holds.

## The pfdcp bench from its own operating points

In the clean-clone run of commit e16886c the pfdcp bench ran 69 ngspice runs for its 33 samples and
corners: a sample was repeated with a nudged vctrl or a lower shunt whenever one of its five transients'
operating points failed, 106 of the bench's 195 CPU minutes went to such repeats, samples 1 and 2 ended at
signoff's 40-minute time-out and sample 10 gave up after six tries. The whole pfdcp's operating point was
tried alone on the 135 states of those samples (a 1 ps transient, the CI decks): gmin, true gmin and
source stepping failed in 31 of them, with KLU and with Sparse, and nodesets of the latches or of the bias
alone, more gmin or source steps, itl1 = 500, noopiter, or vctrl held through a switch instead of .ic did
not mend it. From a .nodeset of every node at the same state's own operating point all 186 converged at
once, also after the trim bits had changed; from the other ratio's point 15 of 64 failed, because the
ratio legs move CP1's bias.

The bench now runs each ratio on its own: a short op-only run finds that ratio's operating point (from the
previous ratio's point, then from zero with KLU and Sparse at each shunt), and the ratio's run starts from
nodesets of every node there and stops at its first failed operating point. N = 16's run hands its phases,
code and CP2 current to N = 13's; the same seed gives both runs the same mismatch (their bias nodes agree
within 1 nV). Samples 1, 2, 5, 7, 10, 11, 12, 13, 15, 16, 22 and 23 (the bench run directly with signoff's
environment on copies of those samples' header and netlist) and the typ and fast nominal runs (`signoff
sim`) needed no repeated run, in 130-257 CPU s against 156-1,082 s before, with 0-3 op-only retries of
4-35 s each. In the samples that had been repeated with a nudged vctrl or the lower shunt the figures
moved by up to 3.7 ps (sample 7's selftest_input_offset_ps), and in those that had not by up to 0.84 ps.
On the unchanged bench a held vctrl 1 uV higher moves sample 5's spe_ps by 0.61 ps, its
selftest_input_offset_ps by 1.44 ps and its reading at N = 13 by 3.31 ps.

The clean-clone sign-off run of commit 9b9fb12 (`bash .ci/run` beside the shared folder, HOME empty, 8
cores, nothing else running) took 98.7 wall minutes and 703.2 CPU minutes, SIGNOFF OPEN with faults 5 of
5: 87.2 minutes in its rows and 10.9 in its faults. Every pfdcp sample's runs passed at the first try (20 short
op-only runs were tried again), and the bench took 100.9 CPU minutes against 194.7 and
two time-outs. Sample 3's untrimmed run at N = 13 did not settle within the bench's check, so it gave no
figure. The loop bench took 341.4 CPU minutes (its figures to the last digit those of commit 0f6ca16),
the selftest bench 56.1, the window bench 35.8, the div bench 35.1, the model bench 27.9 and the vco
bench 14.1. The twelve settling runs at nice 0 held the cores for their first 35-38 minutes, so samples 1
and 2, which started beside them, took 38.6 and 39.3 minutes of the bench's 40, and the vco bench's runs
waited likewise. The faults' tail is cal_gate_removed, whose pfdcp_st_tb decks fall back on ngspice's
transient operating point.

Design review
=============

The plan of the macro was reviewed by working concrete cases through it: headroom, range, stability and
start-up at the worst corner, the logic's sequences and the CPU time of the longest run. Faults DR1 to
DR10 were found in the plan before any circuit existed, cases 1 to 5 in a second review of the plan, and
DR11 to DR21 in the first transistor loop, its sign-off run and the plan as revised after it, and
DR22 to DR34 in the loop in two runs, and DR35 to DR40 in the landed loop read against the block to be
drawn. The plan carries every fix, and no limit of the specification was eased.

Figures measured on the first transistor loop come from its sign-off run unless another run is named,
and the other figures in a failing case are arithmetic on the plan's values. Every circuit run simulated
the schematic, because no block is drawn yet. Figures from model/budget.py and from the real-number model
of the logic bench are marked model. A status says what is built and what stands now, and its figures
come from the runs of the loop, vco and logic benches of 2026-12-20 unless another run is named. It gives
the keys in signoff/pending, the list that CI prints, for what is still open (keys of the form
pll:spec:ROW are rows of the sign-off run).

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 27 10 18 16 11 13

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that guards it
     - Where
     - Status
   * - DR1
     - A chain of four plain 2/3 cells divides by 16 to 31 and a chain of three by 8 to 15, so 812.5,
       875 and 937.5 MHz can never lock. A ratio written while running can give one mixed cycle and a
       half-period phase step.
     - High, because three of the four rates are lost.
     - A range-extended divider with n decoded inside div and loaded at the end of a division cycle.
       A ratio write re-runs the search.
     - The div bench checks that ck periods per fb period are exactly 13 to 16 at slow and fast, and
       that ratio steps 15 to 16 and 16 to 13 at swept phases give only old or new periods. The loop
       bench locks at every ratio.
     - The first divider's decks (div_tb, div_step; removed with that divider), loop bench
     - Divider built as the range-extended chain of DR13. The div bench counts every ratio right at its
       locked frequency and at 1.25 × f_max, and gives no mixed period in unaligned ratio steps, at typ,
       slow and fast (schematic). The loop bench's settling run locks at every ratio at every corner
       (clean-clone sign-off run of commit f8a942a, schematic).
   * - DR2
     - With Kvco 1.0 to 2.0 GHz/V, Icp·R ±10 % and N = 13 to 16 the loop gain spans ×3.0 against a
       window of ×2.67. At Kvco 2.0 GHz/V, Icp·R 0.198 V and N = 13 the crossover is 4.60 MHz at 52.8°,
       and the nominal −3 dB frequency is already 4.0 MHz.
     - High, because phase_margin and bandwidth_high fail.
     - CP1 current proportional to N by legs and an icp range code set from the Kvco reading, every
       cause of spread held to ±20 %, crossover 1.9 MHz. bandwidth_low is judged on the crossover and
       bandwidth_high on the −3 dB frequency.
     - budget.py over three corners, four ratios, the measured Kvco, both window ends and the trim
       extremes, and the case above kept as a failing case with no icp code.
     - model/budget.py
     - CP1 legs and icp code built. budget.py is built with its tests, and it reports the case above,
       kept as a parameter file in tests/cases, as failing (model, crossover 4.58 MHz and 52.4° with a
       60 MHz regulator pole). The model bench feeds it the blocks measured at each corner: in the
       clean-clone sign-off run of commit 2dcf0a3 (new regulator, new Kvco edges) the crossover is at
       least 1.67 MHz, the −3 dB frequency at most 3.76 MHz and the phase margin at least 62.3° over
       the three corners and four ratios (model on the schematic blocks). Met.
   * - DR3
     - kRES = 16·82 pF/(1.4 GHz/V·2 mA·262.144 µs) = 1.79 ps, not 1.6 ps. At Kvco 1.0 GHz/V, or with
       C 10 % high and Ip2 10 % low at slow, it exceeds 2 ps.
     - High, because tdc_resolution fails.
     - kRES = C/((Kvco/f)·Ip2·16384). The Ip2 code is chosen by the first calibration for 1.3 to
       1.8 ps, and the band aim reserves twice the calibration step.
     - Selftest bench at every corner and ratio, with the band as searched and ist as calibrated,
       requiring kres_ps of at most 2 ps and equal to the formula from the same run.
     - selftest bench
     - Pending: selftest_bench, pll:spec:tdc_resolution. The Ip2 range moves with DR14.
   * - DR4
     - 30 dB of regulator rejection with Kvco 1.4 GHz/V gives 28 ps p-p at 10 MHz before the loop's
       \|1 − H\| of 1.2 to 1.6, and 41 to 62 ps with the delay terms, against 40 ps.
     - High, because supply_jitter fails.
     - Regulator and ring specified together as one supply-to-frequency gain at 10 MHz at slow, at
       every ratio's lock point. DR12 restates the budget in fractional terms.
     - Regulator-and-ring run at slow with 40 mV p-p at 10 MHz on vdd and vctrl at each ratio's lock
       point, deviation read from edge times. The model uses that product.
     - reg_ring deck bench, regulator-and-ring bench
     - Not met. At typ the regulator and ring give 106 MHz/V at 10 MHz against 20 MHz/V (reg_ring).
       At slow the model bench gives 0.087 to 0.089 /V against 0.035 /V at every ratio's lock point
       with the regulator of commit 7748f74 (DR12). Pending: pll:spec:supply_jitter.
   * - DR5
     - At fast the ring reaches about 1.5 to 1.7 GHz inside the window, above the divider's 1.6 GHz.
       The divider drops counts, fb looks slow, CP1 pumps up and the loop stays at the rail. A search
       reads such a band as too slow.
     - High, because the loop is stuck at the rail with no way back.
     - A regulator clamp at the window top and a divider good to 1.25 × the clamp frequency of band 0
       at fast. A search window with no fb edge counts as too fast, and loss of lock returns through
       preset and search.
     - Vco bench (f_max_mhz at the clamp), div bench at 1.25 × f_max at slow and fast, the whole loop
       at fast relocking within 20 µs after the divider reset is held for 2 µs, and the planned fault
       search_no_fb_slow.
     - circuits/reg.sp, the first divider's div_fmax deck (removed with it), vco bench, logic bench
     - Clamp built. With the regulator of commit 7748f74 the vco bench reads the clamp at 0.935, 0.973
       and 0.861 V and f_max at 1981.5, 1739.0 and 2011.7 MHz at typ, slow and fast (schematic), so the
       divider must count to 1.25 × 2011.7 MHz (1.25 × 1979.4 MHz with the first regulator). In the logic bench a window with no fb edge counts as too
       fast, a fast-ring case checks it (band 0 at 1954 MHz against a divider limit of 1212 MHz), and
       the fault search_no_fb_slow is caught (model). The div bench counts every ratio right at
       2476.9, 2173.8 and 2514.6 MHz (1.25 × f_max at typ, slow and fast, schematic). Pending:
       loop_fast_divider_reset, reg_clamp.
   * - DR6
     - A stopped reference freezes the ref-clocked logic with lock still 1. DN stays on and vctrl falls
       at 0.49 V/µs, an APB access waiting on the ref domain hangs, and a reading is corrupted.
     - High, because the clock drifts with lock asserted and the bus hangs.
     - A reference monitor not clocked by ref (ref/16 into pclk, 1 µs time-out) drops lock, ready and
       pfd_en and discards a reading. Configuration and status are in pclk, every handshake time-out
       ends in PSLVERR, and the loop relocks when ref returns.
     - Logic bench with ref stopped for 10 µs in every state and during APB transfers (lol within
       2 µs, bounded transfers, no reading in the sums), the planned fault ref_monitor_stuck, and the
       whole loop at typ relocking within 20 µs after ref is gated for 5 µs.
     - pll_ctrl, logic bench, loop bench
     - Logic side built. With the reference stopped for 10 µs in every state and during APB transfers,
       the logic bench sees lol within about 1 µs and every transfer end in PSLVERR within 66 pclk cycles
       (model). It catches the fault ref_monitor_stuck, and pll:spec:logic_bench is met. Pending:
       loop_ref_gated.
   * - DR7
     - CP2's single switch dumps a fixed charge Q0 at each turn-on (its idle node at VDD, 0.1 to 0.5 pF,
       about 0.5 V). A calibration against a no-pulse reading folds Q0 into kRES, so readings are 2 to
       13 % low, and Q0 follows the supply.
     - Medium, because it takes up to 13 % of the 20 % accuracy limit.
     - Two-point calibration with pulses of one and two VCO periods, both retimed by ck. CP2's idle
       node is held near vc1, and CP2 is linear to 2.5 ns.
     - Selftest bench with single pulses of 0.2, 1, 2 and 3 × T0 into the real filter, charge fitted as
       Ip2·t + Q0, reporting Q0/(Ip2·T0) and dQ0/dVDD. The model compares one- and two-point
       calibration. Planned fault cp2_idle_at_vdd.
     - pfdcp_st_tb and pfdcp_st_lin deck benches, selftest bench, model
     - CP2 hold built (Q0 +130 fC at typ in pfdcp_st_tb's first designer run; +13.9 fC in the bench).
       The model's comparison of one- and two-point calibration is not built. Pending: cp2_idle_at_vdd.
   * - DR8
     - calp reaches CP2 through the mux beside the one-shot. With st_cal held for a reading, CP2 fires
       every 16 ns at 24 mV each, and the headroom is gone after 0.22 µs of a 262 µs count.
     - High, because the calibration empties the control window.
     - A gate after the mux, open from one falling ref edge to the next, passes exactly one pulse to
       CP2.
     - Transistor pfdcp and lf with calp every 16 ns and st_cal driven as the logic drives it, with
       the charge delivered equal to one pulse within 2 %. A model assertion of one CP2 pulse per reading.
       Planned fault cal_gate_removed.
     - pfdcp_st_tb deck bench, selftest bench, model
     - Gate built (charge delivered over one pulse 1.000 at typ, slow and fast, pfdcp_st_tb, row
       cp2_one_pulse; 1.000 in the selftest bench's own deck, row selftest_one_pulse). The real-number
       model asserts one CP2 pulse per reading in every logic bench case. The planned fault
       cal_gate_removed is caught by cp2_one_pulse (1.977-1.989 at the three corners, clean-clone
       sign-off run of commit 5c3d8fc).
   * - DR9
     - DL1, PFD2 and the fb path on raw VDD move the sampled edge about 2 ps p-p under 40 mV, against a
       truth that the regulator makes small (10 to 14 ps, less at 1 MHz). Summed linearly the error
       budget reaches 20 to 31 %.
     - High, because selftest_accuracy fails.
     - DL1, PFD2, their input buffers and the last fb retiming flop on the quiet rail vst, with a
       differential ref-versus-fb sensitivity of at most 0.0125 ps/mV. Supply lines add linearly, and
       the truth is taken at the PFD inputs.
     - pfdcp and div at slow with 40 mV at 1 and 10 MHz on the supply (PFD2 pulse-width modulation in
       ps p-p), and the model's st_error at 1 and 10 MHz and every ratio.
     - pfdcp_st_psr and bias_tran deck benches, model
     - vst built but not met. A zero-lag reading moves −0.19, −0.17 and −0.23 ps per mV of vdd with vst
       held, and −1.10, −1.20 and −1.12 ps per mV of vst, at typ, slow and fast; CP2's current moves
       0.04 to 0.12 % per mV of vdd besides (pfdcp_st_psr bench). Pending: vst_ripple_bench,
       pll:spec:selftest_path_supply, pll:spec:selftest_accuracy.
   * - DR10
     - One whole transistor loop at 1 GHz and 50 steps a cycle, with lock, spur and step in one run,
       is several million steps at a few hundred a second on one thread and does not fit the
       120 minutes of CI.
     - High, because the loop rows cannot be judged in CI.
     - Steps per second measured first and recorded. Each bench states and checks a step budget,
       spur and step are short runs from the locked state, and no planted fault is aimed at the loop
       bench.
     - The recorded speed of the typ whole deck, each bench's steps printed against its budget, and
       CI's minutes printed.
     - Simulation speed and the run budget, loop bench (STEP_BUDGET, steps_n16, steps_n13)
     - Built. The whole typ deck runs 34 steps/s (1.2 µs from the preset release at N = 13), and the
       measured speed gave DR15 and DR16. Each run of the loop bench prints its steps against its
       budget (90,000 for a settling run and 60,000 for a ten-cycle run) and fails above it. CI prints
       its minutes.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 27 10 18 16 11 13

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run that guards it
     - Where
     - Status
   * - 1
     - A band searched at one supply and temperature is kept when they change. If the clamp and vmid
       follow VDD, a fall from 1.26 V to 1.14 V takes the clamp down to the locked point, and heating
       after a cold start uses the headroom that the two-period calibration pulse needs. The plan
       searches again only after a ratio write or a reference return.
     - Medium, because lock can be lost in operation.
     - vmid, vmid_hi and the clamp are each a current from one reference times an rppd resistor, not a
       fraction of VDD, so vmid moves 4.8 mV over 1.14 to 1.26 V at typ and 3.1 mV at fast, but
       27.5 mV at slow (bias_dc bench). They still follow the process. The lock point leaves room for
       temperature travel and the two-period pulse with the band frozen.
     - A search at one supply and temperature extreme and a run at the other with the band frozen,
       and a headroom budget for temperature travel plus the pulse.
     - bias_dc deck bench, band drift check
     - Bias built. Pending: band_drift_check.
   * - 2
     - The chip trims until its self-test mean reads zero, so a delay difference between the st_zero
       path and the real fb path becomes a residual error. A bench that searches the trim codes for
       the least simulated error never sees it.
     - High, because static_phase_error could pass on the bench and fail on the chip.
     - In each mismatch sample the pfdcp bench chooses the trim from CP2's charge difference between
       normal and st_zero readings, as the chip does, and reports the true error at that code.
     - pfdcp bench, 30 mismatch samples
     - pfdcp bench
     - Pending: pll:spec:static_phase_error.
   * - 3
     - With readings spaced by a fixed P reference cycles, jitter at multiples of fref/P is sampled at
       one phase and reads as none (7.8125 MHz with a spacing of 17,408 cycles, for example).
     - Medium, because the self-test is blind to reference-synchronous jitter.
     - A pseudo-random wait of 0 to 1023 reference cycles before each reading.
     - A 7.8125 MHz case in the model's accuracy check.
     - pll_ctrl self-test unit, model
     - The wait is built in pll_ctrl, 1 to 1023 pseudo-random reference cycles before each reading.
       The model's 7.8125 MHz case is built. At slow it gives no reading, as pll_ctrl loses lock
       under the ripple. Pending: pll:spec:selftest_accuracy.
   * - 4
     - No bench shows the divider at 13 to 15 or at the clamp frequency, so a divider that counts
       wrong at 13 to 15, or drops counts near the clamp frequency, passes every row.
     - Medium, because a wrong count would go unseen.
     - A div bench at every corner with all four ratios at the locked frequency and at 1.25 × f_max,
       ratio changes, and any wrong count failing.
     - Div bench
     - The first divider's decks (div_tb, div_step, div_fmax; removed with it), div bench
     - The div bench runs at every corner with the chain of DR13: every ratio at N × 62.5 MHz and at
       1.25 × f_max, and two sequences of unaligned ratio writes, with no wrong count or period at typ,
       slow and fast (schematic). Its rows div_counts, div_top_counts and div_ratio_steps guard it.
   * - 5
     - The Kvco reading needs the filter preset to vmid_hi, but the filter had only a vmid port.
     - High, because without the reading there is no icp code.
     - lf takes vmid, vmid_hi and a preset_hi select, and its preset follower drives vctrl and vc1 to
       the one selected. The top netlist wires preset_hi.
     - The loop bench reads the held voltage at both points (0.818 V and 0.859 V at typ, loop bench
       step 1).
     - circuits/lf.sp, circuits/pll.sp, loop bench
     - Built. pll_ctrl drives preset_hi. The first preset held vmid_hi only 15 mV above vmid at slow;
       the redesigned preset holds both within 0.75 mV and the step within 0.61 % of the ladder's at
       every corner (bias bench, schematic). The step follows the ladder (45.5 to 53.3 mV), so the
       fixed 50 mV register reads Kvco up to 10 % off. Pending: preset_step_spread.

Review of the first transistor loop
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 27 10 18 16 11 13

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that guards it
     - Where
     - Status
   * - DR11
     - CP1's range code sits at its floor (code 0) at five of the six corner and ratio pairs that the
       loop bench ran, because Kvco is 3.2 to 4.2 GHz/V, not 1.6. At fast, N = 16 (Kvco 4.21 GHz/V,
       Icp 12.5 µA, R 4.7 kΩ) the crossover is about 2.5 MHz and the −3 dB frequency about 3.9 MHz
       against 4 MHz, and no lower code exists.
     - Medium, because bandwidth_high keeps 2.5 % of margin and nothing is left to trim it.
     - CP1 re-centred with Icp about 11 µA at N = 16 in the middle of the code range, which spans
       Kvco 2.5 to 5 GHz/V.
     - budget.py and the model over three corners and four ratios with the measured Kvco
       (bandwidth_high, phase_margin), printing the icp code per ratio and corner, never at an end of
       its range.
     - circuits/pfdcp.sp, model/budget.py
     - CP1 re-centred: Icp = (7/6 µA)(7 + icp) N/16, measured 8.7 to 17.3 µA at N = 16 at typ (model
       bench). With the first edge table the codes came out 7, 6, 6, 5 (N = 13 to 16) at typ, 7 at
       slow and 5, 4, 4, 3 at fast, two to three steps high, because the Kvco reading is a secant 5 to
       25 % below the lock point's slope (bw_max 4.68, 4.16 and 4.37 MHz, model bench of run 6a9d032).
       pll_ctrl's edges now lie at the geometric means of CP1's codes, 10 % low for the secant: with
       the same run's block figures budget.py gives codes 5, 4, 4, 3 at typ, 7, 7, 6, 5 at slow and
       3, 2, 2, 1 at fast. With the new regulator the clean-clone sign-off run of commit 2dcf0a3 gives
       codes 4, 3, 2, 2 at typ, 7, 7, 6, 5 at slow and 2, 1, 1, 0 at fast, crossover at least 1.67 MHz
       and bw_max 3.23, 3.76 and 3.12 MHz (model bench). Slow's N = 13 and 14 sit at the top code and
       fast's N = 16 at the bottom. Pending: icp_recentre.
   * - DR12
     - The first cut's regulator-and-ring deck, re-run at the new window (vctrl 0.80 to 0.82 V, the
       searched band, 40 mV p-p at 10 MHz on vdd), gives vdd to vreg −26.8 dB and 175 MHz/V at
       956 MHz at typ (0.18 /V), and −18.4 dB and 400 MHz/V at 927 MHz at slow (0.43 /V), where the
       regulator's step pole falls from 66 to 11 MHz. At slow that is about 300 ps p-p, plus 13.6 ps
       from the level shifter, against 40 ps.
     - High, because supply_jitter fails nearly eightfold.
     - Reg and ring together at most 0.035 /V at 10 MHz at slow at every ratio's lock point (22 dB
       better than the first cut), and the ck path to clk_out at most 0.1 ps/mV. The regulator is
       redesigned to meet it.
     - Regulator-and-ring run at slow at each ratio's lock point with 40 mV p-p at 10 MHz, the ck-path
       delay against vdd, and model.supply_jitter_pp_ps.
     - regulator-and-ring bench, model
     - Not met. The regulator is redesigned (commit 7748f74: a folded-cascode error amplifier and
       340 pF of MOS decoupling). The model bench at slow gives vdd to vreg −30.2 to −30.8 dB and
       (df/f)/dV of 0.087 to 0.089 /V at 10 MHz against 0.035 /V (0.51 to 0.53 /V before), the ck path
       to clk_out 1.14 to 1.18 ps/mV against 0.1, and 114.6 ps p-p (89.2 at typ, 58.8 at fast; model on
       the schematic blocks). The ck path alone gives 46 to 47 ps at slow, 0.70 ps/mV of it in the output
       buffer. Pending: pll:spec:supply_jitter, ck_supply_sensitivity.
   * - DR13
     - The divider is a 2/3 prescaler with a Johnson swallow counter, not the TSPC 2/3 prescaler
       followed by 2/3 cells that the specification's block list asks for, and the datasheet describes
       it both ways.
     - Medium, because the count is right but the specified structure is not met.
     - A range-extended chain of four 2/3 cells, TSPC first, with the last cell switched out for 13 to
       15.
     - Div bench at every corner with every ratio at its locked frequency and at 1.25 × f_max and
       ratio steps, any wrong count failing.
     - circuits/div.sp, div bench
     - Built: a TSPC 2/3 prescaler and three TSPC 2/3 cells, the fourth held for 13 to 15, the ratio
       decoded inside the block and loaded two ck periods after the cells' swallow decisions (210
       transistors, 96 uW at typ at 1 GHz). The div bench's rows are met at every corner (schematic), and
       the loop bench runs with it, counting N in every period of its ten-cycle runs.
   * - DR14
     - CP2 at 1.42 to 3.34 mA with Kvco/f 3.7 /V gives kRES 0.4 to 0.95 ps. The one-period pulse moves
       the VCO 6 to 15 % and the two-period pulse 13 to 30 % (up to 80 mV of vctrl), so kRES is taken
       on a stretch of the tuning curve far from the readings, and the curve's bend enters them.
     - High, because cal_in_band fails and kRES is misread.
     - CP2 at 0.5 to 1.5 mA by ist, so the first calibration lands at 1.3 to 1.8 ps, 3.4 to 4.7 % a
       period.
     - Selftest bench at every corner and ratio, reporting kres_ps, cal_margin_mv, and kRES from the
       one- and two-period pulses against the local slope at the reading point.
     - circuits/pfdcp.sp, selftest bench
     - CP2 re-ranged to 0.55 + 0.15 ist mA by ratios: 0.54 to 1.43 mA at typ, 0.49 to 1.22 at slow,
       0.61 to 1.63 at fast (model bench). budget.py's first calibration lands at kRES 1.59, 1.70 and
       1.64 ps, at ist 3, 7 and 0 (model), so slow and fast sit at the ends of the range. The selftest
       bench is not in the sign-off run. Pending: cp2_range, selftest_bench, pll:spec:tdc_resolution,
       pll:spec:cal_in_band.
   * - DR15
     - The whole transistor deck runs 30 to 50 steps/s (compiled PSP at 20 µs an evaluation). The two
       3.3 µs lock runs of a corner take 60 to 75 minutes, the CI run took 83 minutes against an aim
       of 30, a two-core machine would exceed CI's 120, and no slow or fast lock, spur or step figure
       fits.
     - High, because the loop rows cannot be shown at slow and fast.
     - The specification's rule for a loop over 30 minutes a corner: a settling run with a behavioural
       oscillator and divider fitted at that corner (pfdcp, lf, bias and reg as transistors), then ten
       reference cycles of the whole transistor deck started in lock, showing the right count and a
       correction of the right sign. The whole deck's lock stays a make target with recorded results.
     - CI's minutes printed, each run's steps printed against its budget, and the settling run's lock
       point and count checked against the ten-cycle run.
     - loop bench, make loop-full
     - Built. The loop bench runs the settling run at N = 13 to 16 (until its lock has held 1 µs, 5 µs
       after the release at most), then ten reference cycles of the whole deck at N = 16 and 13 from its
       end state, with the phase step beside them. In the clean-clone sign-off run of commit f8a942a the
       settling run locks at every ratio at every corner (1.06 to 1.31 µs at typ, 1.35 to 1.70 µs at slow and 0.90 to 0.96 µs at fast, schematic), and the
       ten-cycle runs count N in every fb period and correct with the right sign, so loop.lock_us is
       1.313, 1.697 and 0.961 µs at typ, slow and fast. The whole deck's lock from the release has not been run on
       the present circuits. Pending: loop_full_record.
   * - DR16
     - A settling run with a behavioural ring and a separate behavioural divider still has a 1 GHz ck
       node. At 50 steps a cycle a 3.3 µs lock is 165,000 steps on 332 transistors at 45 to 80
       steps/s, 34 to 61 minutes before the phase step and 50 to 120 minutes a corner with the
       ten-cycle run.
     - High, because the run is two to four times the 30-minute aim and can reach the 105-minute
       bench limit.
     - Ring and divider as one phase-domain element that integrates f(vreg, band), emits only fb with
       the measured ck-to-fb delay and loads vreg with the ring's measured current. The phase step
       runs alone from the saved locked state, and 200 steps a cycle are used only where the spur is
       judged.
     - The loop bench prints each run's steps against its budget, and CI prints its minutes.
     - loop bench
     - Built. The ring is measured on a held vreg at six points, and the regulator's DC output is
       solved under that ring current. fb leaves the element through a copy of the divider's own output
       stage. The spur is met at every corner (-64.5, -50.0 and -56.3 dBc at typ, slow and fast, sign-off
       run of commit b6eb56d). The phase step runs alone from the settling run's end state beside the
       ten-cycle runs, against budget.py's loop fed with blocks measured in the same run. fb's edge is
       placed by breakpoints that move with the phase, which removed the 200 ps step's scatter of fb's
       edge (12-20 ps rms) and its shift of the settled error (Design failures). step_error_pct is
       9.69, 6.61 and 10.96 % at typ, slow and fast (clean-clone sign-off run of commit f8a942a).
   * - DR17
     - A reading opens the loop without telling the lock logic. At slow, N = 16, CP2 puts DL1 + e
       (about 415 ps) at 0.9 mA into 82 pF. The control voltage rises 4.6 mV, the VCO runs 1.7 % fast,
       fb leaves ±50 ps on the first cycle, and loss of lock presets the filter, so no reading
       completes. After
       a reading the loop needs about 150 cycles to settle to 0.5 ps rms, but 10 % of the random waits
       are shorter than 100 cycles, so the sampled error averages about 300 ps rms against an 8.7 ps
       truth and the trim's mean moves about 13 ps.
     - High, because no reading completes, and selftest_accuracy would fail 35 times over.
     - Loss of lock is masked while pfd_en is low for a reading (the reference monitor stays live).
       After each reading lock is qualified again (16 cycles within ±50 ps) before the random wait
       starts.
     - A model case with no injected jitter whose reading must be near zero, and a logic-bench check
       that st_arm never rises before lock is qualified again.
     - pll_ctrl, logic bench, model
     - Built in pll_ctrl. The logic bench checks that st_arm never rises before lock is qualified
       again, and pll:spec:logic_bench is met (model). budget.py's linear estimate of the accuracy
       cases gives 4.4 % at slow (model bench). In the real-number model pll_ctrl loses lock under the
       three ripple cases at slow, so they give no reading. Pending: pll:spec:selftest_accuracy.
   * - DR18
     - The Kvco reading divides the count difference by the ladder's 50 mV, but the filter's preset
       holds 41 to 44 mV (0.818 V and 0.859 V at typ). At typ, N = 13 (true Kvco 3.15 GHz/V) it reads
       2.58 GHz/V, 18 % low, and picks an icp code two steps high. The loop gain is then 1.25 ×
       nominal and the −3 dB frequency 3.85 MHz before any other spread, 4.9 MHz with the ±20 %. The
       first loop bench hides this by taking Kvco from simulated voltages that the chip cannot see.
     - High, because bandwidth_high fails by 22 %.
     - The icp code comes from Δf/f over the preset step as the filter holds it, through a register
       whose default the vco bench measures. Every bench chooses band and icp from counts as pll_ctrl
       does, and the step's ±4 % spread is carried in the loop-gain budget.
     - budget.py keeps the 50 mV assumption at typ, N = 13 as a failing case, and the loop bench
       prints the code chosen from counts beside the code that the simulated voltages give.
     - model/budget.py, loop bench, pll_ctrl, vco bench
     - Built in pll_ctrl and the loop bench. Both take Kvco from counts over 1024 cycles divided by
       the preset-step register (50 mV, the ladder's step at typ, which the preset now holds), and the
       loop bench prints the code from counts beside the code from simulated voltages. The model bench
       reads the register and the edges from rtl/. budget.py reports the case above as failing (model,
       Kvco read 2.58 GHz/V, code two steps high, −3 dB at 4.92 MHz with +20 %). The reading is still a
       secant above the lock point, 5 to 25 % below its slope (model bench), which the edge table now
       allows for (DR11). Pending: preset_step_spread, icp_recentre.
   * - DR19
     - The random-jitter split was not rescaled for Kvco/f of 3.7 /V. R = 4.7 kΩ at 398 K gives
       10.2 nV/√Hz on vctrl and 5.3 ps rms from 10 kHz to 31 MHz (4.9 ps without the regulator pole
       and the sampling delay) against 1.0 ps budgeted. The regulator's share scales to about 3.5 ps,
       and the sum is about 7 ps against a 4 ps target before the ring's flicker at slow is known.
     - Medium, because the 12 ps limit still holds but the target is missed.
     - Target 7 ps with the recomputed split. The levers are a lower R with Icp and C1 raised to hold
       fc and fz, or a lower Kvco/f at the lock point, which also eases DR12.
     - budget.py's noise at the measured Kvco/f by source at slow, and model.rj_rms_ps.
     - model/budget.py
     - The model bench's noise runs (.noise at the regulator's and the pump's operating points, 24
       charge kicks and .noise at 16 points of the ring's cycle) give 9.96 ps at slow with the regulator
       of commit 7748f74: R 4.7, regulator 6.5, ring 5.5 and pump 2.1 ps (35.7 ps with 34.6 from the
       regulator before; model on the schematic blocks). random_jitter is met at every corner (8.80 ps at
       typ, 8.19 ps at fast). The regulator is still above its 3.5 ps share and the sum above the 7 ps
       target. Pending: dr19_noise_check.
   * - DR20
     - Four of the six lock runs of the first loop's sign-off run started from a half-started bias.
       The transient operating point gave vst 0.43 V at typ and fast (N = 13) and 0.53 V at slow
       instead of 0.93 to 0.95 V, and lost the initial vctrl (0.49 to 0.57 V, not vmid). The preset,
       released at 0.1 µs, had pulled the filter toward a vmid not yet there (0.39 V at slow), so the
       loop acquired from below the window. At slow, N = 13, it was still slewing at 0.1 V/µs and
       slipping cycles at 3.3 µs, and at slow, N = 16, the time step collapsed at 1.205 µs. vst reached
       0.93 V only after about 1 µs at slow.
     - High, because the lock figures came from a start that the chip never makes.
     - Every bench starts the macro as pll_ctrl does: bias enabled and settled, then the regulator,
       then the preset held until vctrl is within 5 mV of vmid, then the release. The settling run
       starts from that state.
     - A bias start-up bench at every corner (time from en until vst, ib_* and vmid are within 1 %),
       and the loop bench printing vctrl and vst at the release and failing if vctrl is more than
       10 mV from vmid.
     - bias bench, loop bench
     - Built. The loop bench starts the macro as pll_ctrl does, prints vctrl and vst at the release and
       fails if vctrl is more than 10 mV from vmid. The bias bench starts the bias from en with each
       output on its consumer's input stage: settled in 886, 1157 and 749 ns at typ, slow and fast,
       under its 2000 ns row (schematic).
   * - DR21
     - The loop locks with a static phase error beyond the lock window and the trim's reach. With the
       trim at mid-code the phase error at the PFD inputs settles to −54 ps at typ, N = 16, about
       −47 ps at typ, N = 13, and −125 ps and −139 ps at fast, N = 16 and 13 (the first loop's sign-off
       run). The ±50 ps criterion never holds at typ, N = 16 or at fast, pll_ctrl's lock detector would
       never let the sequence reach the trim, and the trim (±10 % of Icp over a 495 ps reset pulse,
       about ±50 ps) cannot bring fast inside 20 ps. The detector and pump alone settle at −21, −37 and
       −4 ps at typ, slow and fast (pfdcp_tb's first designer runs), so most of the offset comes from the loop
       around them.
     - High, because lock is never declared and static_phase_error cannot be met at fast.
     - The untrimmed static phase error is held to 25 ps at every corner and ratio at the lock point,
       so lock is declared before the trim. The trim's range covers at least twice the worst untrimmed
       error, and the lock window of the bench and of pll_ctrl is stated against that budget.
     - pfdcp bench at every corner (untrimmed error at each ratio's lock point, trim range), and the
       loop bench printing the settled phase error and its settling apart from lock_us.
     - circuits/pfdcp.sp, pfdcp bench, loop bench
     - Fixed in part. CP1's follower has two stages, its UP tail no cascode, each switch pair is driven
       through an inverter and a pass gate of the same delay, and UP's window starts an rc delay late
       (datasheet, Detector and pump). With no mismatch the pfdcp bench reads an untrimmed error of
       +7.6 / +21.6 / -19.1 ps at typ / slow / fast at N = 16 and +10.8 / +21.9 / -16.8 ps at N = 13
       (circuits of commit 2195cda), and the settling runs settle at -6.8 to -7.3, -2.2 to -5.0 and
       -17.3 to -20.6 ps, so lock is declared at every corner and ratio (clean-clone sign-off run of
       commit f8a942a, schematic). The second settling point near -66 ps was the settling run's time
       step, not the pump (Design failures). Still open: mismatch spreads the untrimmed error over
       -58.1 to +52.6 ps at N = 16 in the 30 typ samples (sigma 24 ps), the trim's range in ps is not shown against twice the worst,
       and the trim itself goes the wrong way while the self-test reads fb late (DR22). Pending:
       dr21_static_offset, pll:spec:static_phase_error, trim_step_register, pfd_no_reset_delay.

Review of the loop in two runs
------------------------------

DR22 to DR34 come from a third review of the landed loop in two runs, its sign-off run, the model's own
accuracy command and the revised plan. Their figures are those of the review, from the run of commit
2dcf0a3 unless another run is named. The input-edge issue takes DR22, DR23, DR27, DR30, DR32 and DR33,
and the logic-and-model issue takes DR24 to DR26, DR28, DR29 and DR31.

.. list-table::
   :header-rows: 1
   :widths: 5 27 10 18 16 11 13

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that guards it
     - Where
     - Status
   * - DR22
     - The self-test reads fb 142 to 158 ps later than PFD1 does, because fb arrives as a slow edge at
       vst swing and each detector squares it with an inverter of its own. The trim zeroes the
       self-test's mean, so it moves the loop that far off.
     - High, because static_phase_error cannot be met.
     - ref and fb squared once, by two identical buffers at pfdcp's inputs, after ref has passed a copy
       of fb's output stage (DR30); fb's driver gives edges of 80 ps or less.
     - Selftest bench: the zero-lag reading against PFD1's balance point within 5 ps at every corner;
       pfdcp bench: static_phase_error over 30 samples.
     - circuits/pfdcp.sp, circuits/div.sp, selftest and pfdcp benches
     - Built; the row's part open. pfdcp_in squares ref and fb once for PFD1, the self-test and the
       windows; the zero-lag reading sits within 0.09 / 0.34 / 0.08 ps of PFD1's balance point at typ /
       slow / fast (row selftest_input_offset, selftest bench), fb's edge is 54.8 ps at typ (row
       div_fb_edge). The trim codes now spread 4 to 27 over the 30 typ samples and 25 of the 28 that give
       a figure end within 20 ps; the input stage's own mismatch and the self-test part's are not seen by
       the trim (pfdcp bench, commit 05fdbef). Pending: pll:spec:static_phase_error.
   * - DR23
     - The ±50 ps lock window is kept inverters and flip-flops clocked by ref_clk in the synthesised
       logic, so the flow's clock tree would move it by 130 to 200 ps and lock would never qualify; fb
       is not a port of the top netlist, and the logic's load on fb is in no deck.
     - High, because the macro could not lock with its own logic.
     - The window built in pfdcp from PFD1's buffered ref and fb, out as per-cycle flags; fb to the
       logic through a buffer of its own (fb_out); both brought out of circuits/pll.sp and loaded in
       the loop deck.
     - window bench: the window's edges at 50 ± 10 ps about PFD1's balance point at every corner.
     - circuits/pfdcp.sp, circuits/div.sp, circuits/pll.sp, rtl/
     - Built. pfdcp_win gives ph_early, ph_late, slip_early and slip_late from refb and fbb; pll_ctrl
       retimes them on ref's falling edge and phase_window.sv is gone; div gives fb_out; pll.sp brings
       all five out and the ten-cycle deck loads them. The window's edges against PFD1's balance point
       are in the window bench (row window_fine_edges).
   * - DR24
     - Loss of lock is taken from the ±50 ps window, and 40 mV p-p of supply ripple at 1 MHz moves fb
       against ref by about 156 ps p-p at slow even at the regulator's target, so lock is lost and never
       requalified under one of the self-test's own accuracy cases.
     - High, because clk_out drops in ordinary operation under ripple.
     - Loss of lock from a coarse window (DR32), the exact fb count and the reference monitor; lock from
       the frequency check and a fixed settling time (DR29); obuf_en follows ready.
     - Model cases at slow with 40 mV p-p at 1 and 10 MHz; logic bench: phase modulation at 1 MHz never
       drops lock.
     - rtl/, model/
     - Open. The model gives no reading under 40 mV at 1 MHz at slow and typ (clean-clone sign-off run
       of commit f8a942a). Pending: pll:spec:selftest_accuracy.
   * - DR25
     - The self-test writes its trim before checking it; a trim that puts the loop outside the window
       leaves the sequencer failing its closings with the bad code kept, ready low and clk_out gated.
     - High, because a part can be left dead by its own self-test.
     - The previous code is kept and restored unless the loop, settled on the new one, shows ph_early
       and ph_late counts in balance over at least 1,024 cycles; the self-test flags the failure.
     - Logic bench: a trim that puts the loop off centre ends with the previous code, ready high and
       the flag set.
     - rtl/
     - Open.
   * - DR26
     - The model moves fb by the ck-to-clk_out supply sensitivity, a path fb never takes (most of it is
       the output buffer's), so the self-test's truth and the lock decisions see an inflated fb.
     - Medium, because the accuracy row is judged on the wrong truth.
     - ck-to-fb measured on its own; the model moves fb by it and clk_out by ck-to-clk_out.
     - Model bench prints both sensitivities at every corner.
     - benches/model.py, model/macro.sv
     - Open.
   * - DR27
     - CI took 61 to 87 minutes against the 30-minute aim, with extraction and the logic's flow still to
       come; a run past CI's 120-minute limit lands nothing, and a later machine may have 2 cores.
     - High, because a slow CI run can keep any change from landing.
     - .ci/run within 45 minutes on 8 cores, aim 30, its CPU minutes printed; runs and samples spread
       over the cores; long sweeps as recorded make targets.
     - .ci/run prints its minutes; the speed record names each run's commit.
     - .ci/run, benches, doc/speed.md
     - Open, at the limit. .ci/run prints its wall and CPU minutes; each ratio's ten-cycle and step runs
       follow its own settling run, the open run is at 10 ps, the step run follows 0.5 µs, the lock
       windows are 138 transistors, and the loop bench's runs keep their cores while the other benches
       yield theirs; the open run is folded into the ten-cycle run and the div bench runs five decks a
       corner. The clean-clone runs of commits dc1af7a, cd2a70e and 5c3d8fc took 43.1, 45.2 and 43.2
       wall minutes and 322.5, 336.4 and 323.2 CPU minutes (70.5 and 497.9 for commit c40c8a7;
       Simulation speed, "The run of commit 5c3d8fc"), within 45 by under two minutes. At that CPU time
       a 2-core machine would need at least 162 minutes, past CI's 120. With every bench on the whole
       pfdcp and the loop's decks at reltol 3e-4 (DR35, DR36) the clean-clone run of commit 0f6ca16
       took 82.7 wall and 591.4 CPU minutes, and that of commit e16886c, on the same decks, 118.9 and
       859.2. With the pfdcp bench's runs started from their own operating points the clean-clone run
       of commit 9b9fb12 took 98.7 wall and 703.2 CPU minutes. Pending: ci_minutes.
   * - DR28
     - The accuracy cases use 24 readings of a 2048-cycle count where the chip makes 512 of 16,384, so a
       count is worth about 13 ps at slow and σ from 24 readings carries about ±14 % error on its own.
     - High, because selftest_accuracy is judged on readings the chip does not make.
     - The row's figure from full-length readings, their count, length and kRES printed; a faster
       formulation of the same macro where Icarus is too slow.
     - Model bench: st_error_pct from full-length readings at slow.
     - model/, benches/model.py
     - Open. Pending: pll:spec:selftest_accuracy.
   * - DR29
     - The first lock still needs 16 cycles inside ±50 ps and the trim is judged by the share of cycles
       inside: an untrimmed part beyond the window never locks, so it is never trimmed, and under 1 MHz
       ripple no threshold separates a centred loop from one 60 ps off.
     - High, because a share of parts would never be trimmed.
     - First lock and every requalification from the frequency check and a fixed settling time; the
       trim judged by the balance of ph_early and ph_late counts over at least 1,024 cycles.
     - Model cases with the ripple on from power-up and across a ratio write; a sample 60 ps off locks
       and is trimmed.
     - rtl/, model/
     - Open.
   * - DR30
     - Identical buffers on unequal inputs (ref at vdd swing with a fast edge, fb at vst swing with a
       250 ps edge) delay them differently, so every detector behind them would share the offset and
       DR22's check would pass by construction.
     - High, because the trimmed error would stay about 22 ps off at the pins.
     - ref first passes through a copy of fb's output stage (same cell on vst, fb's load); the zero at
       pfdcp's pins is checked against the buffered zero.
     - pfdcp bench: the pins' zero against the buffered zero within 5 ps at every corner.
     - circuits/pfdcp.sp, pfdcp bench
     - Built. ref and fb each pass an equal copy of fb's output stage; the pins' zero is within 0.33 /
       1.40 / 0.52 ps of the buffered zero at typ / slow / fast (row pfdcp_pin_offset, pfdcp bench,
       commit 05fdbef). The rc delay on UP's window went with fb's late edge.
   * - DR31
     - A self-test run keeps ready and clk_out up while each reading holds the VCO up to 9.4 % off
       frequency, so the PHY is clocked off frequency for about 0.8 s.
     - High, because the clock's user is not told.
     - ready, and with it obuf_en, low from the first reading until lock is requalified after the last.
     - Logic bench: obuf_en low through a self-test run and high after it.
     - rtl/
     - Open.
   * - DR32
     - The count check sees a slip only after fb has walked 7.5 to 8.5 ns, so a steady 0.1 % frequency
       error never drops lock while clk_out drifts with ready high.
     - Medium, because a frozen band at the clamp would go unflagged.
     - A coarse flag pair in pfdcp at ±1 ns; loss of lock after four consecutive cycles outside it,
       beside the exact count and the reference monitor.
     - Logic bench: a 0.1 % frequency error drops lock within 2 µs, ±290 ps at 1 MHz never does.
     - circuits/pfdcp.sp, rtl/
     - The coarse pair is built (slip_early, slip_late, about 0.78-1.54 ns over the corners, window
       bench) and readable in STATUS; loss of lock from it is the logic-and-model issue's. Open.
   * - DR33
     - The revised budget ran only N = 13 and 16 in CI, but ratios fail on their own (slow locked at 16
       and 14, not 15 and 13), so a regression at one ratio would land.
     - Medium, because a ratio could break unseen.
     - Every ratio's settling run in CI, the time taken back by stopping a settling run once its lock
       has held 1 µs; only the 200-step ten-cycle runs stay at N = 16 and 13.
     - .ci/run's minutes with all four ratios in it.
     - benches/loop.py
     - Built. Every ratio's settling run is in the sign-off run, and each stops once its own monitor
       has seen 1.05 µs inside ±48 ps, checked against the edges; every ratio locks at every corner in
       the clean-clone sign-off runs of commits dc1af7a, cd2a70e and 5c3d8fc (43.1, 45.2 and 43.2 minutes).
   * - DR34
     - The ck path from the ring to clk_out moves 1.14 to 1.18 ps per mV of vdd at slow, so 40 mV p-p
       alone gives 46 to 47 ps p-p on clk_out with a perfect regulator, against 40.
     - High, because supply_jitter cannot be met by the regulator alone.
     - The shifter's output stage and obuf on a quiet rail of their own, the shifter's tail from the bias
       block; taken up once the whole specification stands.
     - Model bench: the ck path's sensitivity at slow, 0.1 ps/mV or less; supply_jitter.
     - circuits/ring.sp, circuits/obuf.sp
     - Open. Pending: pll:spec:supply_jitter, ck_supply_sensitivity, pll:spec:ring_shift_supply.

Review of the landed loop against the drawn block
-------------------------------------------------

DR35 and DR36 come from reading the landed benches against the drawn block that they must simulate
next, and from the clean-clone sign-off run of commit f8ca23f (52.0 wall and 388.6 CPU minutes);
DR37 to DR40 from a pass over the landed pfdcp, div, pll.sp, the logic's lock paths and the loop,
pfdcp, window and selftest benches. The pfdcp-ready issue takes DR35 to DR38, and the lock-rules issue
takes DR39 and DR40.

.. list-table::
   :header-rows: 1
   :widths: 5 27 10 18 16 11 13

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that guards it
     - Where
     - Status
   * - DR35
     - The benches simulate pfdcp's parts, not pfdcp: the settling and step decks (pfdcp_in and
       pfdcp_loop), the pfdcp bench, pfdcp_tb, the model bench's CP1 and CP2 decks, the selftest bench,
       the self-test part's decks and the window bench (pfdcp_win copied out of the circuit file by a
       regular expression). Once pfdcp is drawn the sign-off netlist holds one flat extracted pfdcp, so
       these benches would simulate the schematic or fail.
     - High, because no figure of the loop would see the extraction.
     - Every bench instantiates pfdcp whole from the sign-off netlist, the parts it does not study held
       idle by their own pins; no bench reads the circuit files itself.
     - tests/test_pfdcp_whole.py over the decks the benches write and the decks in benches/, with a planted
       deck that instantiates pfdcp_st; the loop and pfdcp benches re-run on the whole cell.
     - benches/
     - Built. The settling decks (with the step after their lock stop), the ten-cycle, pfdcp, window,
       selftest and model benches and the decks pfdcp_tb, pfdcp_st_tb and pfdcp_st_psr instantiate pfdcp
       whole; the last two are written by benches/pfdcp_st_decks.py, one reading a reference cycle in one
       cell, with pfdcp_st_lin and pfdcp_st_range folded into pfdcp_st_tb and the model bench. The benches
       probe no net of pfdcp deeper than refb and fbb. On the whole cell the selftest bench found st_arm
       racing ref's fall through the input stage (Design failures, "Self-test armed while ref's fall is
       still in the input stage"), mended. Cost: Simulation speed, "The whole pfdcp at the project's
       tolerance".
   * - DR36
     - The loop's settling, step and ten-cycle decks ran at ngspice's default reltol of 1e-3, while the
       pfdcp and window benches use 1e-4. The loop settled at −19.2 to −19.8 ps at typ against −6.5 and
       −4.4 ps from the pfdcp bench at vmid, a 13 ps gap that was not explained.
     - Medium, because lock_us and the untrimmed budget are read from these decks.
     - The loop's decks at the loosest tolerance that moves the settled error by under 1 ps against
       3e-5, from a recorded run.
     - The tolerance run in the speed record (Simulation speed, "Tolerance and the whole pfdcp in the
       settling deck").
     - benches/loop.py
     - Built. The settling and ten-cycle decks run at reltol 3e-4 (the step follows the settling run's
       lock stop in the same deck). With the present input stage the loop settles at −7.4 to −7.7 ps at
       typ, within about 1 ps of the pfdcp bench's −6.5 / −6.1 ps, and at −2.4 to −5.2 / −2.7 to +2.3 ps
       at slow / fast (clean-clone run of commit 0f6ca16); 8 ps of the former gap was the tolerance.
       Pending: dr21_static_offset (5 to 10 ps left at slow and fast).
   * - DR37
     - The input stage balanced ref and fb for the bench's 50 ps ref edge only: ref's first device was
       a 6 µm foot that conducts near its threshold, so a slower edge at the macro's pin moves the
       pins' lock point (by 15 to 30 ps at 200 ps, a reading estimate), and the self-test, which saw
       only the shared nets, cannot trim it.
     - High, because the lock point would follow the PHY's clock edge.
     - ref squared first at its pin by a stage on vdd that trips near mid-supply, fb by one on vst
       that trips near vst/2; the ref pin's slew range stated in the datasheet.
     - pfdcp bench at every corner: the pins' zero against the buffered zero with ref edges of 50 and
       300 ps, within 5 ps.
     - circuits/pfdcp.sp, benches/pfdcp.py
     - Built; the 300 ps case open. ref is squared by a wide nmos with a weak pmos on vdd and fb by one on
       vst, each into a kit inv_2; the pins' zero against the buffered zero is 0.58 / −4.60 / 2.89 ps at
       typ / slow / fast with the bench's 43-81 ps ref edges, and −17.3 / −30.6 / −1.5 ps at 292-300 ps
       (pfdcp bench, clean-clone run of commit 0f6ca16). The datasheet states ref's edge at 60 ps or
       less. Pending: pll:spec:pfdcp_pin_offset_slow_ref.
   * - DR38
     - The two offset rows could hardly fail: selftest_input_offset compared two identical tri-state
       inverters on identically loaded nets, and pfdcp_pin_offset was judged on the nominal run. The
       input stage's own offset (σ 8.3 ps) and the self-test part's against the buffered lag (σ about
       15 ps) put 4 of the 30 samples at 23.7 to 38.2 ps.
     - High, because static_phase_error cannot be met while the trim cannot see them.
     - The self-test's zero-lag reading taken at pfdcp's pins, ahead of the input stage, so the trim
       nulls both paths; both offsets judged over the 30 samples.
     - pfdcp bench: both offsets and static_phase_error over the 30 samples.
     - circuits/pfdcp.sp, benches/pfdcp.py
     - Built; both offsets and static_phase_error open. st_zero feeds squared ref into the fb path
       behind the squarers, so the trim nulls the input stage's and the self-test part's own offsets:
       static_phase_error 0.16 to 18.93 ps in the 28 typ samples that give a figure, samples 3 and 10
       giving none (clean-clone run of commit 0f6ca16). Over those samples the pin offset spreads −7.46
       to +6.57 ps (σ 3.23) and the self-test's input offset −8.32 to +10.13 ps (σ 5.19). Pending:
       pll:spec:static_phase_error, pll:spec:pfdcp_pin_offset_mismatch, pll:spec:selftest_input_offset,
       pll:spec:selftest_input_offset_corners.
   * - DR39
     - The pfdcp bench trims each ratio with its own code (codes differ by up to 2 between N = 16 and
       13, 4.3 to 5 ps a code at typ), but pll_ctrl trims only when software starts a self-test, so a
       part trimmed at one ratio runs at another with up to about 10 ps more than the bench reports.
     - Medium, because static_phase_error would hold only at the ratio trimmed.
     - pll_ctrl runs the trim after every lock that follows power-on or a ratio write, before ready
       rises, ready low through it, so each ratio runs on its own code.
     - Logic bench: a ratio write is followed by a trim before ready; the pfdcp bench keeps each
       ratio's own code.
     - rtl/
     - Open: the lock-rules issue changes the same paths (lock from the frequency check, ready low
       through a self-test) and takes it there.
   * - DR40
     - The lock detector qualifies lock from 16 cycles inside the ±50 ps fine window and loses it from
       the same window. Untrimmed, the 60 settled errors of the 30 typ samples have σ 23.1 ps and 5 lie
       outside the window's measured edges (the worst −58.0 ps): such a part never qualifies, ends in
       FAILED with ready and clk_out low, and is never trimmed.
     - High, because a part outside the window is dead after start-up.
     - As DR24 and DR29: lock from the frequency check and a fixed settling time; loss of lock from
       four cycles outside the coarse window, the exact count and the reference monitor; the fine
       window a status and the trim's judge.
     - Logic bench: a macro whose untrimmed error is 60 ps locks, is trimmed and reaches ready; the
       model cases of DR24.
     - rtl/, model/
     - Open: taken by the lock-rules issue with DR24 and DR29, whose logic bench gets the 60 ps case.
   * - DR41
     - At two crossings the Kvco reading fell below the first edge, so ready stayed low on a stable loop.
     - High
     - First edge 1.65 GHz/V.
     - Search bench, crossings.
     - rtl/
     - Mended.
   * - DR42
     - At fast_slow_passives no band reached 1000 MHz at vmid: band error, ready low at N = 16.
     - High
     - Band error only where band 0 is short at vmid_hi too.
     - Search bench at the crossings; logic bench.
     - rtl/
     - Mended.
   * - DR43
     - Lock rows gave the settling run's time as the loop's; the whole transistor deck locks later
       (1.90 against 1.441 us at slow, N = 16).
     - Medium
     - Results name the settling run.
     - `make loop-full`, run again.
     - doc/
     - Open: loop_full_record.

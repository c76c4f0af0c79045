# Design failures

Each entry: what failed, its cause, its fix. Newest last.

## Behavioural loop: locked control voltage 35 mV off the expected point
- What: the behavioural reference loop (benches/behavioural.sp) locked with vctrl at 0.667 V where
  Kvco/f = 1.6 /V and a +3 % search error put it at 0.701 V.
- Cause: the ideal VCO's table ran from 0 V, where the linear law gave a negative frequency; the
  table clipped it to 1 MHz and the slope between the two table points was wrong.
- Fix: table points at vmid +- 0.40 V, where the law stays positive; lock then lands at 0.701 V.

## Ring: the plan's band frequencies at vmid = 0.72 V are out of reach on this kit
- What: with the plan's wire loads (ring at 0.6 of its bare speed) band 0 runs at 842 MHz with
  vreg = 0.72 V at typ, against 1.35 GHz aimed for; Kvco/f there is 5.4 /V, not 1.6 /V.
- Cause: the kit's core devices have a threshold near 0.5 V, so 0.72 V is close to threshold; the bare
  three-stage ring at minimum length reaches only 1.45 GHz there.
- Fix: the window was moved up (a plan target): clamp at 0.94 V, vmid 0.82 V, vmid_hi 0.87 V. The clamp
  still leaves the regulator its 0.2 V of dropout at 1.14 V, and is made as I x R so it does not follow
  VDD. At 0.82 V band 0 runs near 1.35 GHz and Kvco/f is about 4 /V. The loop's Icp x R and the self-test's
  Ip2 range follow from the measured Kvco (signoff/pending: the Ip2 range).

## Ring: L = 2 x Lmin costs too much speed
- What: a bare ring at 0.26 um runs at 0.59 of the 0.13 um ring (0.86 against 1.45 GHz at 0.72 V).
- Cause: near threshold the longer channel's current falls more than its gate load.
- Fix: Lmin, with width (8/13 um) for flicker instead of length.

## Ring: first level-shifter slicer gave the wrong duty cycle
- What: 56-64 % duty at 0.9-1.3 GHz with Wp = 2 Wn in the first vdd inverter.
- Cause: its trip point sat away from the middle of the mirror output's swing.
- Fix: Wp = Wn and a 2 um tail: 47-52 %.

## Ring: the level shifter's ck edge moves 0.34 ps per mV of vdd (open)
- What: 13.6 ps p-p for 40 mV, against the plan's 6 ps for shifter, divider and output buffer together.
- Cause: every vdd stage adds about 0.1 ps/mV; a 6x tail current gave only 0.20-0.27 ps/mV.
- Fix: not yet; a quiet rail for the ck path is the candidate (signoff/pending, supply_jitter).

## Bias: the self-biased core found its zero-current state at -40 C
- What: the DC solution at -40 C settled with no current even with a start-up device.
- Cause: the cascode gate line is biased by the core current, so with no current the cascodes stay off.
- Fix: a second start-up device pulls the cascode line down as well.

## Bias: vmid followed VDD
- What: vmid moved 12 mV over 1.14-1.26 V with 1 um mirrors (8 mV with 2 um).
- Cause: the mirror outputs' own output conductance.
- Fix: every output cascoded from a self-biased cascode line, each cascode's n-well on its source: 2.7 mV.

## Bias: the quiet rail vst rejected supply ripple by only 24 dB at 10 MHz
- What: -24 dB at typ, -21 dB at slow.
- Cause: ripple on the ladder tap that sets its reference, a source PMOS near triode at slow, 4.6 % of the
  ripple on the core node, and the source's gate line pulled by its gate-drain capacitance.
- Fix: 100 kOhm / 2 pF filters on the reference and the source's bias, a separate weak-inversion gate line
  with 2 pF to vdd, a short-channel shunt device, vst lowered to 0.935 V: -33.7 dB at typ, -29.7 dB at slow.

## Filter: preset follower offset, slow preset and leakage at 125 C
- What: the preset follower sat 11-14 mV low; preset took 1.2-2 us; the held vctrl leaked 1.46 nA at 125 C
  (4.2 mV over one 262 us count at 0.30 V).
- Cause: a mirror gate near 0.72 V left the input device 0.15 V; 1.1 kOhm of switch on 80 pF; the PMOS half
  of each transmission gate leaked from its n-well into vc1.
- Fix: a W/L = 160 mirror (+0.6 mV), larger switches with a W/L = 80 pair and a 180 uA tail (0.58 us),
  NMOS-only switches (0.013 nA).

## Output buffer: slow edges and 55 % duty cycle
- What: the two-stage buffer gave 200 ps edges and 55 % duty into 200 fF.
- Cause: a fanout of about 11 into the last stage.
- Fix: a four-stage taper, duty trimmed by the NAND's ck pull-up: 82/79 ps, 50.35 %.

## Regulator: latch in a separate clamp amplifier
- What: with a preamplifier driving a clamp steering pair, vreg ran to about 1.0 V at high vctrl.
- Cause: the steering pair's source rose above what the push mirror needed, and the push died.
- Fix: a stacked min selector inside the NMOS input pair (clamp device on the vctrl device).

## Regulator: gain collapse near the clamp
- What: -13 to -24 mV tracking error near the clamp.
- Cause: with the stack draining into the pass gate, the clamp device went into triode when the gate fell
  to about 0.55 V at 1.4-1.7 mA.
- Fix: the stack drains into its own PMOS diode and reaches the gate through a mirror.

## Regulator: clamp reference followed VDD, rejection lost through the body and the reference
- What: the clamp reference moved 0.23 V/V with VDD; vdd -> vreg at 10 MHz was -23 dB.
- Cause: DIBL of the device feeding the reference; the PMOS pair's bulks on vdd; vdd coupled into the
  unfiltered reference.
- Fix: a cascode (0.05 V/V); bulks on the pair's common source; 4 pF on the reference: -35 dB at typ.

## Regulator: soft clamp knee
- What: the min selector is exponential in weak inversion, so vreg bends away from vctrl well before the
  clamp: with the clamp at 0.94 V (typ), vreg sits 4 mV low at vmid (0.82 V) and 18 mV low at vmid_hi.
- Cause: inherent to a weak-inversion min of two gates.
- Fix: open. The loop bench reads Kvco through the real regulator, so the icp code already sees the
  compressed gain; a harder clamp is listed in signoff/pending.

## Detector and pump: DN current not flat over the window
- What: plain NMOS mirrors moved 13-16 % over vctrl 0.25-0.8 V even at L = 2-4 um.
- Cause: the kit's NMOS output conductance.
- Fix: a low-voltage cascode on the DN tail and its reference; the long-channel PMOS UP side needs none.

## Detector and pump: Icp 28 uA instead of 25
- What: the N-leg mirror's legs ran at 0.62 V against its diode's 0.33 V; channel-length modulation added 9 %.
- Fix: the PMOS receiving the legs was made strong-inversion (W 0.5 um, L 5 um), which puts that node at
  the diode's voltage: 25.3 uA.

## Detector and pump: UP/DN mismatch 3-5.6 % changing with icp
- Cause: the cascode gate at 0.41 V left the tail devices at Vds 0.08 V, in triode.
- Fix: cascode bias diode at L = 4 um fed with 3.75 uA (tail Vds about 0.17 V): 0.57 % at 0.72 V.

## Detector and pump: static offset -37 ps
- Cause: Q_N switches about 33 ps before Q; UP's switch followed the early edge and DN's the late one.
- Fix: each pump's switch to vctrl is driven one inverter after its switch to the follower node, and the
  switches widened to 2 um: about -3 ps with equal input buffers. A transmission-gate delay match was
  tried first and reverted (300 ps edges, worse offset).

## Detector and pump: fb path 22 ps slow at the 0.95 V swing
- Fix: an inv_2 as fb's first stage; fb now arrives 3 ps before ref.

## Detector and pump: reset pulse 563 ps, then 494 ps (open)
- What: both pumps stay on about 495 ps every cycle; about 260 ps of it is the kit flip-flop's
  reset-to-Q delay. It sets a trim step of about 3.2 ps against the 1 ps budgeted.
- Fix so far: an AOI and one delay cell in place of NAND2, delay cell and AND2. A faster reset path is
  listed in signoff/pending (static_phase_error).

## Self-test part: DL1 too slow, then lengthened on purpose
- What: four L = 0.35 um inverters on the 0.95 V rail gave 0.65 ns, not 0.2 ns; later, 0.37 ns of DL1
  left no range for fb leading ref (100 ps lead read 29 ps short).
- Cause: gates at 0.95 V with |Vth| near 0.5 V are about twice as slow as at 1.2 V; pulses under
  about 0.2 ns do not pass the latches.
- Fix: six minimum-length inverters, DL1 = 415 ps (-2.3 ps at 100 ps lead). Its supply sensitivity
  (0.97 ps per mV of vst) is open (design review DR9, signoff/pending).

## Self-test part: CP2's idle node at VDD (DR7)
- What: a 16 um NMOS steering switch could not carry 2.6 mA; the node sat at 1.18 V and Q0 was 375 fC.
- Fix: a PMOS hold switch equal to the pump switch into a 144 um diode that sits where vc1 sits; the
  hold switch split in halves driven before and after the pump gate, so the node never floats up.

## Self-test part: PFD2 pulse lost, calp pulse shortened, current overshoot, arming kick
- What: a 0.26 ns pulse did not survive kit nand3 -> nand2 -> nand2 on vst; a kit nand4_1 shortened each
  calp pulse by about 0.3 ns (Q0 -740 fC); a 1/15 PMOS mirror ratio overshot 10 % for 1 ns; arming
  kicked the ib_st node 75 mV; mixed unit widths made Ip2 24 % high; fb edges coupled into the ref path
  through the off tri-state copy (9 ps at zero lag).
- Fix: gates after the latches on vdd with custom wide NAND3s and one mux level; a precomputed arm gate
  and the same NAND3 for calp; mirror ratio 5; a 10 fF cancel capacitor driven by inverted st_arm; one
  0.3 x 0.3 um unit everywhere; enable transistors next to the tri-state outputs (fit error 0.3 ps).

## Divider: fb rose slowly, in two steps
- What: at 2 GHz fb reached only 0.7 V in the first ck-high phase.
- Cause: its input came from the prescaler output, which settles late, and its pull-up was two stacked
  PMOS at 0.95 V.
- Fix: fb set by the end-of-cycle pulse and its delayed copies (inputs settle a whole ck earlier), reset
  moved to an NMOS on the first stage, a single 2 um pull-up: fb rises in about 150 ps.

## Divider: calp width off by -35 ps
- Cause: the falling edge passes one stage and the rising edge two.
- Fix: output pull-down stack at 0.74 um: 1000.04 ps at 1 GHz.

## Divider bench: "timestep too small" on quiet ideal sources
- What: runs stopped near 130 ns on a ck edge with a 2.5e-23 s step, naming a quiet ideal source.
- Cause: ideal control sources wired straight to latch inputs.
- Fix: control pins driven through kit buf_1 cells in the bench, runs under about 120 ck periods,
  minbreak = 1e-13.

## Whole deck: operating point failed at the fast corner
- What: at the fast corner the whole deck's operating point failed through gmin and source stepping
  ("timestep too small, initial timepoint"); at typ it failed once an event-driven lock timer was added
  to the bench deck, and with a forced ring node (.ic).
- Cause: source stepping does not converge on this deck at fast, nor with event-driven elements under the
  default solver; a forced ring node makes the ring's DC point inconsistent.
- Fix: the KLU solver, a 30 ns transient operating point when the usual steps fail (ngspice optran), and
  a 200 ps current kick into one ring node at 1 ns in place of the forced node.

## Loop bench: an event-driven lock timer cost more than it saved
- What: a bench-side timer (ideal detector between the PFD inputs) that stopped each run 2 us after lock
  added event breakpoints: 20 % more steps and 33 % more iterations over the first 40 ns.
- Fix: a fixed span from the release, sized from the measured speed (Simulation speed and the run budget).

## Loop bench: the corner files overwritten in signoff's run folder
- What: the bench copied SIGNOFF_HEADER and SIGNOFF_NETLIST to header.spice and cells.spice in the run
  folder, which are those files themselves; the netlist was emptied before it was read.
- Fix: the texts are read once and written into each deck's own folder.

## Loop bench: time step collapsed on an ideal control source at the slow corner
- What: the slow lock run stopped at 149 ns, "timestep too small", naming the ideal source on n0 (the
  divider's ratio latch input); the divider's designer met the same on its own bench.
- Cause: a zero-impedance source straight on a latch input, kicked by the latch's fast internal edges.
- Fix: every control input of the deck is driven as pll_ctrl will drive it, through a kit inverter;
  the slow run then passed the same point (250 ns, 12,890 steps).

## Whole deck at slow: time step collapsed at 1.2 us (open)
- What: in the sign-off run at slow, the N = 16 lock run stopped at 1.205 us (61,994 steps) with
  "timestep too small", naming the deck's ideal vss source.
- Cause: not found yet; a collapse on an ideal source usually marks a stiff event elsewhere (the
  divider's dynamic nodes and the detector's latches are the candidates at 125 C).
- Fix: open. The same deck with a 1e12 Ohm shunt on every node (trap kept), or with gear integration,
  ran past 1.3 us (designer runs of 66,836 and 66,362 steps). The whole deck's lock from the release is
  now `make loop-full`, not a bench of the sign-off run; its record is open (signoff/pending,
  loop_full_record).

## Band frequencies read 8 % low by a short regulator-and-ring run
- What: the band measurement of the first loop bench (regulator and ring for 60 ns from the operating
  point) gave 1010.6 MHz for band 3 at vmid at typ. The same deck run for 400 ns settles at 1092.7 MHz.
  vreg is 790 mV at 10 ns, 807 mV at 60 ns and 811.4 mV from 150 ns on.
- Cause: the operating point puts the ring at its balanced point, where every stage conducts from vreg
  to ground. When the ring starts, the load falls to its running current, and the regulator's lag network
  (its zero at 6 MHz) takes over 150 ns to return vreg. The frequency was read while vreg was still rising.
  The band choices, Kvco and search errors of the first loop came from these reads.
- Fix: the ring is measured on a held vreg (ring alone, 40 ns from a kick), and the regulator's DC output
  is solved under that band's ring current. The operating point of the regulator with the ring's current
  as a DC load gives 811.4 mV for band 3 at vmid, equal to the 400 ns run's settled value.

## Divider miscounts at N = 13, 14 and 15 at fast (mended by the chain)
- What: the loop bench's divider runs at fast (ck at N x 62.5 MHz through kit inverters, the detector's
  fb input load) gave eight periods of 11, 11 and 12 ck cycles at N = 13, 14 and 15; N = 16 counted
  right. At typ and slow every ratio counts right.
- Cause: charge sharing in the first stage of the Johnson counter's C1 flip-flop, reproduced with the
  loop bench's N = 13 deck at fast. Its clocked PMOS sat at the top of a three-high pull-up, whose inner
  nodes charged to vdd while the counter clock was low. When J0 fell just after the clock edge, the
  J0 PMOS joined them to the low node x, which rose to about 0.45 V. In a swallowed prescaler cycle the
  clock stays high for two ck periods (2.46 ns at 812.5 MHz), and at ff the stage-2 NMOS drained y
  over that time, so the counter skipped a state: five prescaler cycles a division instead of six. A
  faster ck or N = 16 shortens or removes the long hold.
- Fix: the 2/3 chain of design review DR13 (datasheet, Divider), with every TSPC first stage's clocked
  PMOS next to x, so x is cut off from the stack while the clock is high. It counts right at every
  ratio's locked frequency and at 1.25 x f_max at typ, slow and fast (div bench, schematic).

## Divider chain: the first cut stopped at slow above 2 GHz
- What: at slow the first cut of the chain gave no fb at 2.52 and at 2.17 GHz.
- Cause: ck from the kit inverters is a triangle there. a1 fell only part way while ck was high (a
  0.5 um stage-3 pull-down), ab1 fell late because it also clocked cell 2, and the three-high 1 um
  pull-ups of the prescaler's and m1's first stages could not raise x in the short ck-low phase.
- Fix: the prescaler's stage 3 at 1.5 um p / 1.0 um n, 2 um pull-ups in the prescaler's and m1's first
  stages, and cell 2 clocked from an inverter of its own. At 2.52 GHz slow still fails, where ck swings
  only 0.03-0.99 V, so the div bench runs slow at its own 1.25 x f_max (2173.8 MHz).

## Divider chain: calp 57 ps too wide at fast
- What: calp measured 57 ps wider than T at fast (55 ps with cal2).
- Cause: the 0.74 um output stack was sized for calp's own 15 fF wire, and the detector's input adds
  another 15 fF.
- Fix: the stack at 1.05 um (calp within 5.5 ps of T at every corner).

## div bench: stopped at its time limit beside the other benches
- What: in the clean-clone sign-off run of commit 188f235 the div bench was stopped at its 15 minutes at
  every corner, with its last runs unfinished, so none of its rows had a figure.
- Cause: alone it took 10.4-10.9 minutes a corner; beside the loop, model and pfdcp benches the machine
  ran at a load of about 17 on 8 cores.
- Fix: six divisions a run instead of eight, and a limit of 40 minutes.

## The filter's preset holds vmid_hi only 15 mV above vmid at slow
- What: loop bench step 1 at slow: vmid 0.8635 V and vmid_hi 0.8786 V as the preset follower holds them,
  against the ladder's 0.878 and 0.931 V (typ: 0.8147 and 0.8588 V, 44 mV; fast: 0.7449 and 0.7885 V).
  The Kvco reading divides the count difference by the preset step register, so at slow it read Kvco
  about three times low and picked too high an icp code (design review DR18).
- Cause: two faults, both found with the real bias at slow. The five-transistor follower's PMOS mirror
  output kept only 0.21 V to vdd with its output at vmid_hi, so it settled 15 mV low at vmid and 28 mV low
  at vmid_hi. The NMOS switches, gate at 1.14 V and both ends near 0.9 V, conducted below threshold:
  vc1 was still 25 mV below the follower 1.4 us after preset_hi. Longer amplifier devices made it worse.
- Fix: a two-stage amplifier with a PMOS common-source output, and a PMOS switch on vc1 with a small NMOS
  beside it for the first 0.45 V from 0 V. A p+ drain on vc1 leaks about 40 times an n+ one at 125 C,
  so while preset is low the amplifier follows vc1 onto the switch's n-well and far side and its
  junctions sit at zero bias. Held within 0.75 mV of vmid and vmid_hi at every corner, the step within
  0.61 % of the ladder's, settled from 0 V in 0.19-0.39 us, a held vctrl moves 0.07 mV in 262 us at slow
  (bias bench and benches/lf_preset.sp, lf_leak.sp, schematic). The amplifier is now always on (0.15 mW
  at typ). The step register's default moved from 42 to 50 mV, the ladder's step at typ.

## Settling run: time step collapsed on the reference's breakpoints
- What: the settling run stopped with "timestep too small" at node refb (the bench's reference buffer)
  at 0.69 us (typ, no shunt) and at 3.35 us (slow, N = 14, with rshunt = 1e12). A tanh-of-sine reference
  with no breakpoints ran, but then the phase error at lock wandered by +-30 ps from step to step.
- Cause: a pulse source's breakpoints late in a long run at a 200 ps step limit.
- Fix: rshunt = 1e12 in the settling deck (typ then ran to the end at every ratio); a run that still
  stops is repeated once at 150 ps, and if that stops too, the span reached is used and printed.

## Whole deck: operating point with vctrl and vc1 held fails for some held values
- What: the ten-cycle run's operating point (whole deck, .ic on vctrl and vc1) failed at typ, N = 16,
  with vctrl held at 0.80418 V (gmin, source stepping and the transient operating point all gave up) and
  passed at 0.80417 V. With rshunt = 1e12 it failed at N = 13 as well. An explicit transient operating
  point (optran) gave a half-started bias (vst 0.43 V), as in design review DR20.
- Fix: no shunt in the ten-cycle deck, and the held value is nudged by 10-120 uV in a fixed order until
  the operating point passes; the nudge is printed.

## Settling run: fb's edge set the static phase error by 45 ps
- What: with fb made by two kit inverters on vst, the settled phase error at typ, N = 16 was -76 ps with
  inv_1 last (fb rising in 288 ps) and -30 ps with inv_2 last (128 ps). The real divider's fb rises in
  253 ps into the detector's input load.
- Cause: the detector's fb input inverter runs on vdd and trips away from the middle of fb's 0.93 V
  swing, so fb's slope moves the edge the detector sees (design review DR21).
- Fix: the phase-domain element drives fb through a copy of the divider's own output stage (2 um
  pull-up, three-high pull-down) on vst; fb rises in 212 ps and the settled error is -44 ps at every
  ratio at typ. The bench prints both rise times.

## Model: fb edges fired several times
- What: the real-number model of the macro fired some fb edges more than once.
- Cause: in Icarus, threads forked with join_none do not keep an automatic task's argument, so every
  pending thread passed the generation check.
- Fix: each event has one due time, and a thread fires only if the current time equals it.

## Model and logic bench: two constructs that Icarus misreads
- What: the model's parameter overrides were ignored, and the reset test flagged X on outputs that were
  known.
- Cause: Icarus misreads a case on a string ("%cmp/u operand width mismatch"), and its $isunknown misreads
  concatenations wider than 32 bits.
- Fix: an if/else chain in place of the case, and a reduction XOR compared with 1'bx in place of
  $isunknown.

## pll_ctrl: the search kept a band 0.7 % slow at N = 13
- Cause: the test count >= W accepts a band that is up to one count slow.
- Fix: a band passes only with more than W fb edges in its window.

## pll_ctrl: a self-test run stopped with the kRES error and a wrong trim
- Cause: the serial divider's inputs were loaded in the cycle in which the last reading entered the sums.
- Fix: a LOAD state loads them one cycle later.

## pll_ctrl: self-test runs aborted after calibration
- Cause: loss of lock was unmasked during the ist choice and the trim division, while the loop was still
  relocking.
- Fix: the mask is held until lock is qualified again.

## pll_ctrl: loop released 8 mV above vmid
- What: straight after the vmid_hi reading the loop was released with vctrl 8 mV above vmid (design
  review DR20).
- Fix: the preset is held at vmid for PRESET_WAIT before the release.

## pll_ctrl: band 0 selected for one reference cycle between search trials
- Cause: clearing one band bit and setting the next happened on separate edges.
- Fix: the band is updated once per trial.

## pll_ctrl: synthesis took 30 minutes
- Cause: the ist choice chained 64 x 64-bit products.
- Fix: kRES comes from the serial divider with narrow products, and synthesis now takes about 25 s.

## Logic bench: the first divider-limit case could not fail at N = 16
- What: the first case for the divider's limit (design review DR5) could not make the limit bite at
  N = 16.
- Cause: the Kvco reading's 15.5 % step runs above any limit that cuts only the search's trial bands.
- Fix: a fast-ring case, with band 0 at 1954 MHz and the divider limited to 1212 MHz.

## vco bench: slow runs and a wrong regulator knee from the ring's balanced operating point
- What: runs of one point each from the operating point were too slow, because each left a regulator tail
  of 150-450 ns. A DC sweep put the regulator's knee at slow at 1.04 V, where the running ring puts it at
  0.989 V, and gave vreg 11 mV apart at vmid.
- Cause: at the operating point the ring is balanced, not running, and draws more current from vreg than
  when it runs (as in "Band frequencies read 8 % low by a short regulator-and-ring run").
- Fix: each level is settled once in chunks carried by .ic, and all 16 bands are then read in one run.
  The knee is measured with the ring running.

## Detector and pump: static phase error with real input edges (mended in part)
- What: in a detector-and-pump deck with the loop's input edges (ref through kit inverters on vdd, fb at
  vst swing, 10 fF each, vctrl held, CP2 idle), the first cut settles -110 / -77 ps at typ and -63 / -28 ps
  at fast (N = 16, icp 0, vctrl 0.80 / 0.88 V), untrimmed.
- Cause: fb's slow edge at vst swing against ref's fast edge at vdd swing (the detector's buffers see fb
  22-56 ps late), UP and DN windows skewed by 17 ps (DN driven from Q_N, UP from Q), and CP1's NMOS DN
  switches, which have only 0.26-0.3 V of gate drive at vctrl 0.85-0.94 V, so DN's charge follows vctrl.
- Fix: partial, not yet in the loop. A cascoded UP tail, both pumps driven from Q, dummy switches, UP 5 %
  above DN at trim 16, with CP1's range re-centred (Icp = (7/6 uA)(7 + icp) N/16) and CP2 at 0.55-1.6 mA,
  gives -6.7 / +18 ps at typ and +18 / +112 ps at slow. PMOS DN switches were tried and were worse
  (+104 / +168 ps at typ). The mend that followed is in "vfol's offset and the UP tail's headroom"; fb's
  slow edge at vst swing is left to the input-edge repair of design review DR22 and DR30.

## Self-test input stage: fb seen 142-158 ps late (mended)
- What: pfdcp_st's vst input inverters see fb 142 / 142 / 158 ps later than ref (typ / slow / fast) with
  fb from a copy of the divider's output stage (selftest bench), 65 / 59 / 81 ps with fb from kit
  inverters; its own designer deck never showed it because it feeds a full-swing fb.
- Cause: fb rises in about 240 ps to 0.93 V, and the vst input inverter, both devices near threshold at
  vst/2, first moves when fb reaches about 0.72 of vst: 123 ps of the 150 ps at typ is in that inverter.
- Effect: the trim drives the self-test's mean to zero, so the loop would settle about that far off after
  the trim, against the 20 ps limit; in the pfdcp bench the trim went the wrong way (spe_ps 99-130 ps).
- Tried: resizing the fb inverter trades the offset for corner spread (Wn/Wp 4/0.5 um: 30 / 7 / 49 ps).
  PMOS-pair comparators against vst/2 on vdd brought it to +1.6 / -5.1 / +5.9 ps, but at fast the ref
  comparator was still switching 0.3 ns after the falling ref edge when st_arm rose, so the arm gate
  closed at arming and no calibration charge reached vc1; they were reverted. A faster falling response
  of the ref comparator, or arming later after the falling edge, remained.
- Fix: the input stage squares ref and fb once for PFD1 and the self-test alike, after equal copies of
  fb's output stage (Detector and pump in the datasheet); the zero-lag reading is within 0.26 ps of
  PFD1's balance point at every corner (row selftest_input_offset, clean-clone run of commit c40c8a7).

## CP2 at slow: ist code at the top of its range (open)
- What: the first calibration picks ist 7 at every ratio at slow, where code 7 gives 1.21 mA against
  1.6 mA by ratios; kRES is then 1.71-1.85 ps (selftest bench), above the chip's 1.3-1.8 ps aim.
- Cause: not confirmed; CP2's source likely runs out of headroom with vc1 at 0.86 V on 1.14 V.
- Fix: open (signoff/pending, cp2_range).

## Ten-cycle run: the correction judged against the mean phase error
- What: the clean-clone sign-off run of commit b6eb56d printed loop.lock_us = 1000 at typ, though the
  whole deck counted N in every period and vc1 rose 76 and 108 uV for a +100 ps offset at N = 16 and 13.
- Cause: the bench compared vc1's move with the sign of the mean phase error over the ten cycles; the
  proportional kicks carry the error through zero towards the whole deck's own static offset within the
  ten cycles (+96 to -119 ps at N = 16), so the mean took the other sign.
- Fix: vc1's move is judged against the sign of the deliberate offset, as the check is meant.

## Spur cross-check read 30 times high
- What: the loop bench's spur cross-check from the settling run's vctrl ripple gave -34 dBc at typ,
  N = 16, against -61 dBc from clk_out's edges in the whole deck.
- Cause: pllwave.tone cut its window on the last sample before a whole number of reference periods, not
  on the period itself, so 0.8 V of vctrl's mean leaked into the 62.5 MHz component (676 uV against
  21 uV). The earlier cross-checks (-66.1, -40.2, -51.2 dBc at typ, slow, fast) carried the same leak.
- Fix: the window ends exactly on a whole period (the last point interpolated) and the mean is removed
  first; a test with 190 ps steps over 31.3 periods guards it.

## Detector and pump: a second settling point 40 ps below the first (explained: the settling run's time step)
- What: with CP1 re-centred and the step register at 50 mV, the settling run at typ held the phase error
  near -66 ps with +-25 ps from cycle to cycle for 0.5-1.6 us before it jumped to -23 ps (N = 15 jumped
  only at 3.0 us), and at N = 16 one cycle reached -51 ps at 3.24 us. With 3.5 us after the release no
  whole 1 us hold fitted, and lock_us read 1000 at N = 15 and 16.
- Cause: the settling run's time step, not the pump (see "Settling run: fb's edge placed late by the
  time step"). On a typ N = 16 deck started in lock, the error settled at -4 ps with a 20 ps step limit,
  -13 ps at 50 or 100 ps, and stuck at -64 ps with 200 ps steps.
- Fix: the settling run's breakpoints that move with the phase.

## Detector and pump: vfol's offset and the UP tail's headroom (mended)
- What: with vctrl held at vmid by a source (a designer sweep of fb against ref, N = 16, icp 3, trim 16,
  CP1's current into vctrl integrated a cycle, schematic), the net charge crosses zero at -20.7 / +84.9 /
  -65.5 ps (typ / slow / fast), as the pfdcp bench's untrimmed error (-19.9 / +89.2 / -66.6 ps). The
  charge is smooth and single-valued in phase from -150 to +150 ps at typ, and the same from cycle to
  cycle, so the pump alone, on a held vctrl, shows no second balance point.
- Cause: three terms. (1) The one-stage follower leaves vfol 12 mV below vctrl at slow and 6.5 mV above
  at fast (0.2 mV at typ), because its mirror's two sides sit at different Vds. At slow the UP cascode
  has 0.08 V across it and works in triode, so the UP tail's drain follows whichever of vctrl and vfol
  the switches choose, and its ~55 fF takes the difference as charge, about 4.7 ps per mV. (2) PFD1's fb
  input inverter trips late in fb's vst swing, so UP starts 30-80 ps before DN at zero phase error.
  (3) At equal gate windows the switches delivered about 8 % less UP than DN charge at every corner.
  A shorter reset pulse (two inverters for the kit delay cell) and narrower switches (0.7 um) moved the
  zero by less than 20 ps and were not kept. A first mend on a branch that was lost before it reached
  main is not counted here.
- Fix (commit 3342bd2): a two-stage follower (vfol - vctrl -0.25 / -0.48 / -0.13 mV at vmid), the UP
  tail without its cascode, each switch pair driven from one signal through a kit inverter and a pass
  gate of the same delay, UP equal to DN at trim 16 (136 units) with the trim legs sized for 10 % either
  way, and UP's window started an rc delay late (rhigh, 5 fF, a kit nand) in place of a current offset.
  The pfdcp bench (`--samples 0`, schematic) reads an untrimmed error of +7.6 / +21.6 / -19.1 ps at
  N = 16 and +10.8 / +21.9 / -16.8 ps at N = 13, within the 25 ps of design review DR21 at every
  corner; pfdcp_tb gives cp1_window_up 0.89 / 7.20 / 0.63 % and cp1_trim_down 11.3 / 11.9 / 10.9 %,
  both met (27.3 % and 4.4-7.6 % before). The delay also stands in for term (2), so the input-edge
  repair of design review DR22 and DR30 must shorten it again.

## Detector and pump: a pass gate faster than the inverter it pairs with
- What: with the pass gate of each switch pair the same size as the kit inverter beside it, the two
  gates of a pair crossed 20-40 ps apart; UP's tail drain stored about 1 fC a cycle and dumped it into
  vctrl, and the untrimmed error was -196 ps at typ (UP at 156 units).
- Cause: a pass gate of kit-inverter size switches faster than the inverter.
- Fix: a pass gate of n 0.3 um and p 0.45 um, with skews under 15 ps (pfdcp bench, schematic).

## Detector and pump: UP's charge offset changed sign with the new switch drive
- What: with the new drive UP delivered more charge than DN at equal currents, not 8 % less: at UP = DN
  the error was a flat -130 ps at every corner. A current offset moves it by 3.7 / 5.4 / 2.7 ps a unit
  (typ / slow / fast), because its charge scales with the reset pulse, so no UP size met 25 ps at every
  corner (120 units: -41 / -2 / -64 ps).
- Fix: a fixed delay on UP's rising edge in place of the current offset. An rppd of 20 kOhm with 10 fF
  moved the error about 300 ps and slow did not settle; 8 and 5.4 kOhm left corner spreads of 74 and
  59 ps, because the gate part of the delay doubles from fast to slow. rhigh, whose resistance falls
  when hot, with 5 fF brought the spread to 41 ps.

## Detector and pump: the trim's reach short at fast
- What: with UP = DN at 144 units and one trim unit of 1/144, cp1_trim_down was 9.98 % at fast.
- Cause: UP sits about 1.3 % above DN there.
- Fix: 136 units carry Idn, so one trim step is 0.74 % (pfdcp_tb, 10.9 % at fast).

## Detector and pump: the two-stage follower too slow, then ringing
- What: the first two-stage follower (2.5 uA tail, 0.5 pF Miller capacitor, 0.5 pF load) slewed at
  1.4 mV/ns after a 5 ns dead time; with its tail at 10 uA and its output stage at 20 uA it overshot, and
  vfol sat 1.5 mV low at slow, which moved the slow error from 22.8 to 28.0 ps.
- Fix: a 5 kOhm zero resistor in series with the Miller capacitor, a 0.25 pF load and a mirror twice as
  wide (22.0 to 21.6 ps at slow).

## Loop at slow and fast: no lock with the first pump and divider (mended)
- What: in the clean-clone sign-off run of commit 2dcf0a3 slow locked only at N = 16 and 14 (N = 15 and
  13 settled at +39 ps and moved past +50 ps from cycle to cycle), and fast at no ratio (-107 ps at
  N = 16, the divider miscounting at N = 13..15). An earlier join of a mended pump and a divider chain,
  on a branch that was lost before it reached main, is not counted here.
- Cause: three terms, each with its own entry: the pump's corner spread ("vfol's offset and the UP tail's
  headroom"), the first divider's charge sharing at fast ("Divider miscounts at N = 13, 14 and 15 at
  fast"), and the settling run's own placement of fb's edge ("Settling run: fb's edge placed late by
  the time step"), which also made the cycle-to-cycle motion.
- Fix: the three mends together. In the clean-clone sign-off run of commit f8a942a the settling run
  locks at every ratio at every corner (1.06-1.31 us at typ, 1.35-1.70 us at slow, 0.90-0.96 us at fast)
  and settles at -6.8 to -7.3, -2.2 to -5.0 and -17.3 to -20.6 ps, and the ten-cycle runs of the whole
  deck count N in every period and correct with the right sign at N = 16 and 13 at every corner.

## Settling run: fb's edge placed late by the time step (mended)
- What: in a settling run at fast, N = 15 (circuits of a branch that did not reach main), fb's edge
  followed the crossing of the phase-domain element's source by 215-274 ps (19.5 ps rms over the last
  0.5 us), so the phase error at the detector jumped by up to 58 ps between cycles while the integrated
  phase moved 7.5 ps. On main's typ deck at N = 16 the delay scattered 12.4 ps rms (41 ps p-p) and the
  error sat at -65.6 +- 15.4 ps, with no lock in 2.6 us.
- Cause: the source is a smooth function of time and phase and sets no breakpoint, so ngspice steps up to
  it at the 200 ps limit and finds its 100 ps edge late, by a different amount each cycle. The pump's
  charge after each edge is then integrated over 30-100 ps steps, with trap ringing on vctrl of about
  +-300 uV from step to step, which also moves the settled error: on a typ N = 16 deck started in lock it
  settled at -4 ps with a 20 ps step limit, -13 ps at 50 or 100 ps and -64 ps at 200 ps.
- Tried (copies of the bench's decks, `ngspice -b`): a softer copy of the source on its own node changed
  nothing; a 100 ps limit gave 0.71 ps rms for 63 % more steps but settled 9 ps off the 20 ps reference;
  fixed breakpoints ahead of each reference edge gave 0.18 ps rms for 10 % more steps but stuck at -64 ps.
- Fix (commit 211c6af): an XSPICE square oscillator at half of fb's frequency, driven by the same fitted
  frequency as the phase, ramps 60 ps before each crossing, and the ramp's two ends are breakpoints. fb's
  delay from the phase then scatters 0.03-0.06 ps rms, and the settled error agrees with the 20 ps
  reference within about 1 ps, for about 85 % more steps a microsecond; why the oscillator's presence also
  removes the ringing is not shown. The run stops itself once its own monitor has seen 1.05 us inside
  +-48 ps, and the bench accepts that stop only where the edges show the same hold, so a settling run at
  typ takes 31,000-35,000 steps (2.4-2.7 us), about what the old 5.1 us run took (loop bench at typ,
  `signoff sim`, commit 211c6af). Because the run stops at lock, settle_us (1 us within +-10 ps of the
  settled error) is not reached and prints 1000, and the settled error is the mean of a stretch that is
  still creeping by a few ps.

## Ten-cycle run: the divider's first division counted
- What: the sign-off run of commit 61273c6 printed one wrong count at slow in the ten-cycle runs at
  N = 16 and 13 (5 ck periods), so the settling run's lock was not confirmed there.
- Cause: to give the first reference edge an fb edge on both sides, the run kept the fb edges of the
  last 1.5 reference periods before the enable; that reached back to the deck's first fb edge, which
  ends the divider's partial first division after the start.
- Fix: only the fb edge just before the enable is kept; the interval from it is a whole division.

## Sign-off run: the vco bench's time-out at slow
- What: the CI run of commit e61edb0 ended SIGNOFF with exit 1 after 69 minutes, where the clean-clone run
  of 6a9d032 (the same circuits and benches) passed its checks in 66.
- Cause: the vco bench at slow took 18.9 of its 20 minutes in the clean-clone run (00:01:29 to 00:20:22,
  beside the loop, model and selftest benches on eight cores); a time-out is a failed check. The cause of
  the CI run's failure is inferred from that margin: its report was not kept.
- Fix: the bench's minutes raised to 45, model's and selftest's to 40 (their slowest corner took 9.3 and
  11 minutes beside the others).

## pll_ctrl: icp codes two to three steps high, closed-loop bandwidth 4.68 MHz at typ
- What: the model bench gave bandwidth_high 4.68 / 4.16 / 4.37 MHz at typ / slow / fast against 4, with
  a nominal crossover of 2.25-2.5 MHz at typ and fast against the 1.9 MHz aimed at.
- Cause: the Kvco reading is a secant from vmid to vmid_hi and reads 1.05-1.26 times low against the
  tuning curve's slope at the lock point (model bench, kvco_mhz_per_v against kvco_read_mhz_per_v, run
  6a9d032), and the sequencer's edges were set for the first cut's CP1 law, about 5 % above the geometric
  means of the present codes. The codes came out two to three steps high at typ and fast.
- Fix: the inner edges at the geometric means of CP1's codes at typ for a 1.9 MHz crossover, taken 10 %
  lower. budget.py on the same run's block figures with the codes the new edges give: crossover 1.77 /
  1.62 / 1.88 MHz (at least 1.5) and closed-loop -3 dB 3.77 / 3.79 / 3.44 MHz (at most 4) at typ / slow /
  fast. A 15 % correction gave 1.55 MHz at slow, too close to bandwidth_low.

## pll_ctrl: CP2's current law against the circuit's
- What: self_test took CP2 as (7 + 2 ist)/14 mA, where the model bench measures 0.54-1.43 mA at typ over
  ist 0-7 (0.49-1.22 at slow, 0.61-1.63 at fast), so the code it chose from the start code's kRES was
  off by up to a code.
- Fix: the law is (17 + 4 ist)/32 mA, the typical measurement's ratio of base to step; its products are
  widened to 24 bits. The selftest bench reads the law and kRES window from the RTL instead of its own
  copy.

## pll_ctrl: trim step register 3.1 ps against 3.0-7.7 ps a code
- What: one trim code moves the static error 4.3-5.0 ps at typ, 7.2-7.7 ps at slow and 3.0-3.1 ps at
  fast (pfdcp bench, schematic), and the register's reset value was 3.1 ps, so one pass overshot 2.4
  times at slow, and an iterated trim would not have converged there.
- Fix: the reset value is 5.35 ps, where one pass leaves 44 % of the untrimmed error at both slow
  (overshoot) and fast (short). It still needs an untrimmed error within about 45 ps for a trimmed one
  within 20 ps (open: trim_step_register).

## Self-test accuracy: no reading under the specification's supply ripple (open)
- What: run by the real-number model on the stored model bench parameters of the clean-clone run of
  commit 6a9d032 (N = 16), the 40 mV p-p ripple cases give no reading at slow. Within 1024 reference
  cycles of the ripple's start pll_ctrl loses lock, starts again from the preset and does not qualify
  lock again (the model's own lock assertion fires twice). At typ the 1 and 7.8125 MHz cases lose lock
  the same way, and at 10 MHz lock holds (41.4 ps rms) but the requalification before the first reading
  times out and the run ends aborted. At fast only 1 MHz loses lock.
- Cause: the supply moves fb against ref far beyond the lock detector's phase window of +-50 ps. The
  linear loop gives 0.8-1.0 ns rms at 1 MHz, 120 ps at 10 MHz and 175 ps at 7.8125 MHz at slow, from the
  regulator-and-ring sensitivity of 0.51-0.82 /V and the ck path's 1.18 ps/mV (design review DR12). Four
  cycles outside the window lose lock, and every reading waits for 16 cycles inside it.
- Fix: open (signoff/pending, pll:spec:selftest_accuracy). Within the supply_jitter limit, 40 ps p-p
  at 10 MHz, the ripple would stay inside the window, so the regulator redesign of DR12 serves both.
  budget.py's linear estimate of 4.4 % at slow did not show it, because it takes every reading as
  taken.
- The readings that were taken read low: the 10 MHz reference case by 16.1 and 20.6 % at slow (ST_SEED
  0x2A5 and 341) and the 7.8125 MHz case at fast by 29.8 and 24.9 %, more than the sampling of 24
  readings explains. A reading samples the error 1.5 reference cycles after the loop is opened, without
  the loop's last corrections; that cause is likely but not confirmed.

## Deck benches: the regulator's stand-in load and coincident detector edges
- What: moved into the sign-off run at every corner, reg_tb found no -3 dB frequency at slow (the
  vctrl-to-vreg gain was -3.9 dB at DC and vreg 34 mV below vmid), and pfdcp_tb's run with ref and a
  full-swing fb on identical edges stopped with a time step too small at the detector's UP flip-flop.
- Cause: reg_tb's 700 Ohm stand-in drew 1.2 mA at vmid, three times the ring's 0.41 mA, which takes the
  regulator out of regulation at 1.14 V and 125 C. Ideal ref and fb edges at the same instant clock both
  flip-flops and the reset together, which ngspice did not resolve.
- Fix: reg_tb loads the regulator with 2 kOhm (the ring's current at vmid) and reads the -3 dB point
  against its DC gain; pfdcp_tb keeps only the locked run with fb on vst, as the divider drives it,
  and runs at the designer deck's reltol of 1e-4.

## pfdcp bench: a sample took 8,900 time points
- What: one mismatch sample of the pfdcp bench took 8,852 accepted time points (1,941-2,818 a
  transient, 3 minutes alone on the machine, 4-6 beside other runs), too slow for 30 samples in CI.
- Cause: 32 reference cycles a sample (six to seven settling cycles a transient where the loop had
  settled after two), 225-330 points a cycle, and the behavioural phase node on 1 nF, whose own
  truncation error set about a fifth of the points. A 500 ps or 1 ns step limit, tried to thin the
  200 ps steps between edges, ended in "timestep too small" before fb's behavioural edge.
- Fix: 20 cycles (settling 4 and 3 cycles at N = 16 and 13, N = 13 started where N = 16 settled and
  its trimmed run from N = 16's measured step a code), the phase node on 1 fF, the 200 ps limit kept:
  5,107-5,223 points at typ over 30 mismatch samples, 4,789 at slow and 5,306 at fast, 104-136 s a
  sample two at a time beside six to eight other runs. With no mismatch at typ the figures agree with
  the 32-cycle bench within 2.1 ps (untrimmed -20.05 against -19.71 ps at N = 16). The settled error is now read from the fb edge nearest each reference edge; the
  earlier reading dropped a reference edge that had no fb edge after it, so the last settling edge was
  never counted when fb led. A breakpoint source before each fb edge lets a 1 ns limit run (4,716
  points at typ, 8 % fewer) and is not in the bench.
- Still open: the self-test's one-cycle reading moves with the time-step pattern alone, 93.7-100.4 ps
  at typ, N = 16, with no mismatch over four versions of the bench (about two trim codes), where the
  chip's reading averages 16,384 cycles. The trimmed figure carries that uncertainty.

## Self-test input stage: the fb inverter resized against the fb load it adds (superseded)
- What: five changes of the fb input stage were tried against the self-test's input offset (fb
  seen 142 ps late at typ), each with the selftest bench's input-offset deck run alone at the corner
  (schematic, fb from the divider's output stage, no mismatch). None was kept.

| fb input inverter | Offset typ / slow / fast (ps) |
|---|---|
| 0.6 / 1.2 um on vst (present) | 142.3 / 142 / 158 |
| kit inv_2 on vdd, ref through kit inv_1 on vdd (the detector's own buffers) | 98.6 / not run / not run |
| 4 / 0.3 um on vdd | 37.0 / not run / not run |
| 1.5 / 0.3 um on vst (the present gate area on fb) | 58.3 / 41.6 / 76.3 |
| 4 / 0.5 um on vst | 24.6 / 0.5 / 44.6 |
| 8 / 0.5 um on vst | 15.4 / -12.9 / 37.1 |

- Cause: the offset falls as the NMOS grows, because fb's slow 0.93 V edge then pulls fbb down
  near vst/2, but the NMOS gate loads fb. With 8 / 0.5 um the pfdcp bench (no mismatch) settled
  untrimmed at -76.7 / -67.7 ps at typ (N = 16 / 13) against -20.1 / -10.9, and at -127.6 / -122.5 ps
  at fast against -67.0 / -61.4: the slower fb edge reaches the detector's input buffer later. The
  trim then took code 0 at both corners, which gave 0.6 / 6.6 ps at typ but 76.5 / 71.0 ps at fast,
  out of the trim's range. The offset also moves 50 ps from slow to fast, with the NMOS threshold's
  temperature shift.
- Fix: open. The input inverter needs a small load of its own (smaller tri-states behind it, so a
  small fast inverter serves) or a comparator against vst/2 whose falling ref response ends before
  st_arm rises (pll_ctrl arms one clock-to-output after the falling ref edge). Any change on fb's
  input moves the untrimmed error through the detector's fb buffer, so it is judged in the pfdcp and
  loop benches together.

## Regulator: supply rejection at slow (DR12, open)
- What: at slow the regulator passed vdd to vreg at -15.7 dB at 10 MHz, and with the ring that was
  0.51-0.53 /V of (df/f)/dV against the 0.035 /V budget. It also lagged 21 degrees at 2 MHz (phase
  margin 41.0 degrees) and gave 61 nV/rtHz of output noise near the loop's crossover (random jitter
  35.7 ps). All from the model bench at slow on commit 6a9d032.
- Cause: at 1.14 V the PMOS mirror diodes of the error amplifier sat 0.67 V below vdd, and the NMOS pair's
  common source 0.42 V above vss. The stack under the clamp device had 50 mV across its two devices and
  worked in triode, so the amplifier's gain and gm collapsed. The stack's current also reached g through
  a PMOS copy (xq4) whose drain sat at a fixed node, so vdd moved the pull mirror and with it g.
- Attempt 1: the four PMOS mirror devices made four times wider, everything else kept. A designer deck
  of the regulator with the ring as a 0.5 mA + 2.3 mS load (slow, vctrl 0.87 V) gave an equivalent pole of
  22 MHz (4.5 before), 23 nV/rtHz at 1.9 MHz (60) and vdd to vreg -22.6 dB at 10 MHz. It missed because
  vdd still reached g through xq4 and the pull mirror (about 8 % of vdd on dm).
- Attempt 2: the first cut's amplifier with 300 pF on vreg. vdd to vreg fell to -26 dB, but the
  equivalent pole fell to 1.6 MHz: the output pole sets the loop, and the loop's gm was unchanged.
- Attempt 3 (commit 04953df): a folded cascode in place of the mirrors (the pair's drains 0.2 V below
  vdd, every current into g set by nodes that follow vdd), 250 pF of MOS capacitance, a 1 mA bleed and a
  400 um pass device at 0.4 um. Model bench at slow: phase margin 60.1 degrees, random jitter 10.09 ps,
  supply jitter 141.9 ps (reg and ring 0.120-0.123 /V, ck path 1.15-1.18 ps/mV).
- Attempt 4 (commit 0828013): as attempt 3 with 340 pF, an 800 uA tail, the fold sources on their own
  diode and the clamp retrimmed. The model bench on the schematic gives, at slow / typ / fast, a supply
  jitter of 114.4 / 93.5 / 58.6 ps with reg and ring at 0.087 / 0.077 / 0.047 /V at 10 MHz (vdd to vreg
  -30.5 / -34.9 / -40.5 dB), a phase margin of 61.9 / 63.3 / 62.9 degrees and a random jitter of
  9.58 / 8.66 / 8.32 ps.
- Why supply_jitter is still missed: the ck path alone moves 1.14-1.18 ps/mV at slow, 46-47 ps for 40 mV,
  and 0.70 ps/mV of it is the output buffer's. In the regulator, the pass device's gds (0.56 mS at
  1.5 mA) and the stray capacitance from g to ground (g follows vdd at 0.965 with the loop open) inject
  about -23 dB at 10 MHz into 250 pF (designer deck on commit 04953df), and the loop gains only 2 to 3 there, because the pass device's gate
  (about 4 pF behind rz) holds the crossover near 18 MHz at slow. The remaining 9 dB at slow needs several
  times the output admittance with the crossover kept above 20 MHz, so several times the pass device's
  gm, which its gate pole does not allow at 0.15 V of dropout.
- Fix so far: attempt 4 is kept with its clamp retrimmed (commit 7748f74, "Regulator: clamp 45 mV lower
  with the folded cascode"). The model bench on it gives a supply jitter of 114.6 / 89.2 / 58.8 ps at
  slow / typ / fast, reg and ring at 0.087-0.089 /V at slow, a phase margin of 62.2 / 63.1 / 62.8 degrees
  and a random jitter of 9.96 / 8.80 / 8.19 ps. phase_margin and random_jitter are met at every corner,
  supply_jitter is not (signoff/pending, pll:spec:supply_jitter).

## Regulator: the loop rang with long-channel MOS decoupling
- What: 150 pF of NMOS capacitors of 10 x 10 um on vreg gave a closed-loop peak of 5.8 at slow and a
  crossover near 180 MHz (designer deck of the regulator).
- Cause: the 10 um channels put their resistance (several Ohm in all, by estimate) in series with the
  capacitance, and its zero fell inside the loop's bandwidth.
- Fix: 20 x 2 um devices, a twenty-fifth of the resistance for the same area. With them the loop's
  phase margin is 51 / 47 / 44 degrees at slow / typ / fast (designer deck, commit 0828013).

## Regulator: turn-on slowed by the fold's current sources
- What: with the fold sources on pb, vreg reached 5 mV of its final value 3.7 us after en at slow, against
  1.4 us with the first cut's amplifier (designer deck, bias settled first).
- Cause: pb is a 10 uA diode, and the two sources put 6400 um2 of gate on it.
- Fix: the sources have their own 80 uA diode (pf), and the clamp reference's filter was cut from 30 to
  8 pF for the same reason. vreg is then within 5 mV 2.2 us after en at slow.

## Regulator: clamp 45 mV lower with the folded cascode
- What: with vctrl at the supply vreg reached 0.907 V at typ and 0.952 V at slow, against 0.952 and
  1.028 V before, and near vmid it sat 19-31 mV below vctrl (designer deck of the regulator).
- Cause: the fold and its mirror balance at other currents than the old double mirror, and the stack
  under the clamp device passes less current than xn2 at the same gate voltage.
- Fix: the vctrl side made 5 fingers against xn2's 4 (vreg 3-5 mV below vctrl at vmid) and the clamp
  resistor lengthened. At 358 squares the vco bench (typ, commit 0828013) read the clamp at 0.9547 V with
  the ring running and f_max at 2096.9 MHz, against 0.934 V and 1979.4 MHz before, which would raise the
  divider's top count (DR5). At 348 squares the designer deck gives 0.936 V at typ, 0.974 V at slow and
  0.862 V at fast.

## Ten-cycle run: no operating point without a shunt (mended)
- What: in the clean-clone sign-off run of commit 2dcf0a3 the loop bench stopped at fast: the whole
  transistor deck, held at the settling run's vctrl and vc1, found no operating point at N = 16 at any
  of its 8 held values, so spur, power and the step run were not measured there. With the divider chain
  (clean-clone run of commit 188f235) no corner found it without help: gmin stepping, source stepping and
  the transient operating point all failed at typ, slow and fast at N = 16 and 13, and at slow the
  transient operating point took 15 minutes to give up.
- Cause: not found. The run of commit 6a9d032 (first regulator, first divider) found one at fast.
- Fix: 10 GOhm from every node to ground (rshunt, 100 pA at 1 V, 0.2 uV on the filter over the run),
  with which gmin stepping completes at every corner; each held value is now tried with it first and
  then without it, and the bench prints the shunt it used.

## Bias at slow devices with fast passives: vmid follows the supply (open)
- What: at slow_fast_passives (ss, 1.14 V, 125 C, bcs) vmid moves 67.0 mV over vdd 1.14-1.26 V and
  vdd reaches it at -10.0 dB at 10 MHz (bias_dc), against 27.5 mV at slow; under 40 mV p-p at 10 MHz
  vmid carries 12.7 mV p-p (bias_tran). Schematic, circuits of commit 9ab75c7.
- Cause: vmid_hi is Vgs1 scaled by the ladder's ratio to R1. With the fast rppd the reference current
  rises to 13.1 uA, the slow mn1's Vgs1 rises with it, and vmid_hi reaches 0.96 V on 1.14 V. The ladder's cascode is left 26-32 mV of Vsd and its mirror unit
  0.15-0.20 V over the supply range (a designer deck at the operating point), so the source is out of
  saturation and its current follows vdd.
- Fix: open (signoff/pending, crossing_bias_vmid_slow_fast_passives).

## Ring at slow devices with fast passives: the level shifter loses the bare ring (open)
- What: ring_bands fails at slow_fast_passives (ss, 1.14 V, 125 C, bcs). In its bare run (band 0, the
  three 48 fF wire loads removed) the ring runs at 2363 MHz and ck stays between 0.58 and 1.16 V, so it
  never crosses vdd/2 and f_bare_b0_mhz is not measured. The bare run passes at slow (about
  2160 MHz, datasheet, Block benches), at slow_cold (1809 MHz) and at fast_hot_low (2785 MHz).
  Schematic, circuits of commit 9ab75c7.
- Cause: the shifter's pair and mirror (71 uA tail at typ, 2 um pair) are slowest on ss devices at
  125 C and 1.14 V, while the fast passives and the high vmid (0.906 V) make the bare ring its fastest;
  ob swings only 0.12-0.91 V and the slicer's output 0.04-0.86 V, and ck's driver no longer pulls ck
  below vdd/2. With its wire loads the ring is read up to 1889.7 MHz there (ring_vsweep) and f_max is 1798.6 MHz
  (vco bench), so the operating range is not affected.
- Fix: open (signoff/pending, crossing_ring_bands_slow_fast_passives).

## Phase window: synthesis folded it away (mended)
- What: Yosys turned the two kept inverters of the logic's phase window into a wire and merged its two
  sampling flip-flops into one, so the early flag equalled the not-late flag and in-window was always 0
  in the netlist. Synthesis then removed lock qualification and everything behind it, the self-test's arm
  logic among it (1297 flip-flops against 1344 with the window taken from the macro). The logic bench's
  synthesis case passed, because it checks only that Yosys exits cleanly. RTL of commit c0d88c2.
- Cause: the window existed only as a delay in simulation, which is design review DR23 seen one stage
  before the flow.
- Fix: the window is built in pfdcp and reaches pll_ctrl as the flags ph_early and ph_late, each retimed
  by one flip-flop on ref's falling edge; nothing in the window is timed by the logic.

## Input stage: a copy of fb's stage on ref alone (mended)
- What: with ref alone passing a copy of fb's output stage, the zero at pfdcp's pins sat +282 / +361 /
  +286 ps (typ / slow / fast) from the zero of the shared nets. A designer deck, circuits of the input-edge
  work before commit 05fdbef.
- Cause: the copy's own delay was on ref's path only.
- Fix: fb passes an equal copy as well, so the copies' delay is common to both nets.

## Input stage: ref's full swing trips the copy early (mended)
- What: with equal copies, fb reached the shared buffers 21-51 ps after ref at zero lag at the pins.
- Cause: ref's vdd swing turns the copy's input stack on harder and sooner than fb's vst swing.
- Fix: ref's input node precharged to vdd and its stack narrowed, the top gate at vst; the pins' zero is
  then within 1.4 ps of the buffered zero at every corner (pfdcp bench, `--samples 0`, commit 05fdbef).

## Pump: the UP window's delay after the input repair (mended)
- What: with equal input edges the untrimmed error at no mismatch was +59 / +70 ps at typ / slow with the
  landed rc delay on UP's window; a shorter rhigh (0.96 um) gave +10.9 / +26.1 / +10.3 ps at typ / slow /
  fast, over 25 ps at slow (pfdcp bench, `--samples 0`).
- Cause: the delay stood in for fb's late edge at vst swing, which the input stage removed.
- Fix: the delay was removed, which leaves -6.0 / +7.7 / -4.5 ps at N = 16. Four extra UP units with the
  short delay centred it within 3 ps but cut the trim's downward reach to about 8.8 % and were not kept.

## pfdcp bench: N = 13 did not settle in three cycles (mended)
- What: at typ the last two errors at N = 13 were -0.17 and -5.26 ps, 5.09 ps apart against the bench's
  5 ps tolerance.
- Cause: three cycles were too few for the new input stage's delay in the behavioural loop.
- Fix: four cycles at N = 13 and a budget of 7,500 time points a sample.

## Self-test offset run: fo glitched at slow (mended)
- What: the selftest bench's zero-lag run gave six fo edges instead of four at slow.
- Cause: st_zero switched 0.1 ns after refb fell, while the select's inputs were still moving.
- Fix: st_zero falls 0.6 ns later, and fo's edge is taken within 1 ns of refb and fbb.

## pfdcp could not use the divider's cell (mended)
- What: the pfdcp bench stopped at once when the input stage instantiated div_fbout.
- Cause: signoff takes each listed cell from its own file, and a cell may not use a subcircuit of another
  file.
- Fix: pfdcp.sp holds pfdcp_fbout, a device-for-device copy of div_fbout, and tests/test_fbout_copy.py
  keeps the two equal.

## Lock windows: the first delay branches missed 50 ps (mended)
- What: the fine window's edges came out at 67.65 ps at typ with rppd 9 kOhm and 3 fF on the long branch
  and 8 fF on the short one (window bench, refb and fbb driven alone).
- Cause: the first sweep of the branches left out the wire and race-input loads.
- Fix: the branches re-swept with their real loads at three corners; 7.3 kOhm with 9 fF gives 47.8-50.1 ps
  at every corner against the buffered zero.

## Window bench: coarse integration moved the edges (mended)
- What: at reltol 1e-3 with a 100 ps step limit the fine edges moved by up to 5.4 ps; step limits of
  5-10 ps at 1e-3 stopped with "timestep too small" near the retiming flip-flops.
- Cause: the races were decided on coarsely integrated edges.
- Fix: reltol 1e-4, which agrees with a 20 ps step limit within 0.1 ps.

## Window bench: CP1's charge a cycle from the saved points (mended)
- What: summing CP1's current over the saved points gave a charge against delay that was not monotonic
  (about 1e-16 C, 10 ps of phase); a capacitor integrating it with no DC path made the operating point
  singular, and a 1 GOhm leak let the operating-point current charge it to -1.9 kV.
- Cause: the sum's own truncation, then the integrator's DC path.
- Fix: the simulator integrates the current, gated on from 2 ns, and three lead-in cycles come before
  the counted ones.

## Window bench on the whole block: no operating point, then 15 minutes a corner (mended)
- What: with the windows in pfdcp the bench's balance run found no operating point at typ (gmin and
  source stepping and the transient op all failed), and with one found, the edge search on the whole
  block (pfdcp, div's output stage and bias) had not finished in 15 minutes at typ and fast. Circuits of
  the merge of the input-edge and window work.
- Cause: the op needs a shunt as the loop's decks do; each search run holds the whole block, about 25
  steps a second, and the bisection takes ten runs in each of two lanes.
- Fix: 10 GOhm at every node (0.1 nA at 1 V against CP1's fC a cycle), and the edges are searched on the
  windows alone from the lag that the input stage makes at PFD1's balance point, which the whole block
  still gives.

## Settling run: the monitor's stop read as a disagreement at slow (mended)
- What: at slow, N = 16 and 15 gave no lock (1000 us) although both settled at -9 to -10 ps; the bench said
  the run had stopped on its monitor with its last edge out at 1.457 us and its edges showed the same edge.
- Cause: the monitor's time of that edge is echoed to six digits (1.55708E-06 against 1.5570832e-06 s
  from the waveform), and the check allowed 1 ps.
- Fix: the check allows 1 ns, far below the 16 ns to the next reference edge, so it still tells the same
  edge from a later one.

## Settling run without the windows: two drivers on refb (mended)
- What: with pfdcp's parts placed in the settling deck without the lock windows, no ratio found an
  operating point at typ (gmin and source stepping and the transient op all failed, also with a full
  nodeset from the whole pfdcp's operating point); the deck with the whole pfdcp passed.
- Cause: the deck's reference source names the node between its two kit inverters refb, the name of
  the input stage's output, so two drivers were joined.
- Fix: the parts' nets are named pfd_refb and pfd_fbb in the deck; the whole pfdcp stays as the deck's
  second try where the first finds no operating point.

## Whole deck with its static control lines on resistors: no operating point at slow (mended)
- What: with every static control line held through 1.5 kOhm from a source instead of a kit inverter,
  the ten-cycle run at slow, N = 16, found no operating point (gmin and source stepping and the transient
  op failed, the open run before it with the same held vctrl had passed); the same deck with the
  inverters put back passed. Loop bench at slow, `signoff sim`, circuits of commit b414a41.
- Cause: not found; the whole deck's operating point was already known to be fragile.
- Fix: the whole deck keeps a kit inverter on every control line; only the settling and step decks, which
  found their operating points at every corner, hold the static lines on resistors.

## Ratio-step runs of the div bench at 20 ps: time step too small (not kept)
- What: the div bench's two ratio-step runs at a 20 ps step limit (50 steps a ck cycle) stopped at
  129 ns with the time step too small, and their retries at 14 ps took longer than the 10 ps runs.
- Fix: the runs stay at 10 ps.

## Lock windows held in their races: slip_early without ph_early (mended)
- What: the first design that held each race's result until a clear after ref's falling edge gave
  ph_late, slip_early and slip_late high with ph_early low at fb lags of 6.5-7.5 ns, in a designer phase
  sweep at typ, slow and fast (the design with kit flip-flops was consistent at typ).
- Cause: fb's coarse tap stays high about 1 ns after its fine taps fall, so a fb pulse ending just before
  the races are armed was counted by the slip race and not by the fine one.
- Fix: each slip flag passes a kit and gate with its fine flag (12 transistors).

## Settling deck with the self-test part stood in by its loads (not kept)
- What: with pfdcp's idle self-test part stood in by its loads on refb, fbb and ib_st, the settled phase
  error at slow moved from -11.3..-12.1 ps to -13.1..-16.1 ps, and to -15.8..-17.7 ps once CP2's switch
  (its drain junction leaks 2.75 nA into the filter's C1 at slow) was added on vc1; typ and fast moved by
  under 1 ps (loop bench, `signoff sim` at each corner, commits b414a41 and 380820e). On the same deck at
  slow, N = 16, the whole self-test part gave -11.36 ps against -15.79 ps with the stand-in, and kit
  inverters on the static control lines -15.68 ps.
- Cause: not isolated. The self-test part is not silent while the loop runs: its select and DL1 switch
  on vst at every fb edge, and the input stage that makes refb and fbb runs on the same rail.
- Fix: the settling and step decks hold the whole self-test part again; only the lock windows, on vdd,
  are stood in by their one-inverter load.

## div bench: cal2's width read 1 ps wider at slow in the merged N = 16 run (mended)
- What: the first cut of the merged N = 16 run read calp_cal2_error_ps 5.72 ps at slow against 4.73 ps
  from the former cal2 run, and calp_error_ps 5.28 against 4.78 ps (div bench, `signoff sim` at slow,
  schematic).
- Cause: T, the median of ck's periods over the whole run, against which both widths are judged. ck's
  periods alternate between about 997.5 and 1002.5 ps at slow, so the median depends on the span: it was
  1000.90 ps over the 600 ns run and 1000.43-1000.44 ps over the former 101 and 117 ns runs. The former
  cal2 deck run at 10 ps instead of 5 gave 4.78 ps, so the step was not the cause.
- Fix: T is the median of ck's periods out of reset, before rst, for both widths; the figures then moved
  by at most 0.19 ps at every corner.

## KLU and fewer saved vectors in the div decks (not kept)
- What: 60 ns of the N = 15 deck at typ (6,644 steps, one run each, two at a time on the shared machine)
  took 29.9 CPU s as it stands, 28.5 s with `.option klu`, 31.8 s with `.save` of the five written
  vectors and 28.2 s with both; `.option trtol=1` left the steps of the former cal2 deck, run at slow with
  a 10 ps step, unchanged at 11,311.
- Cause: not isolated. Each variant ran once, and differences under 6 % are smaller than the spread of
  one deck's CPU time between runs on the shared machine.
- Fix: none kept; the decks were made shorter and fewer instead.

## Ten-cycle run folded with the open run: ref placed from ck's period times N (not kept)
- What: with the open run folded into the ten-cycle run, fb's next edge predicted as N ck periods after
  the edge found at the stop lay 21 ps from the edge that came (typ, N = 16, on the recorded waveform of
  the folded run), against OPEN_TOL of 10 ps. Not run in the bench.
- Cause: the whole deck's ring frequency still moves after its start: the sum of 16 ck periods goes from
  15.96 to 16.02 ns and back to 15.99 ns within the first 65 ns (open run at typ, N = 16).
- Fix: the run stops again at the ck edge that clocks fb's next edge and adds fb's delay from its ck edge,
  read at the edge before (307.5 / 370.8 / 286.7 ps at typ / slow / fast, N = 16, and within 0.1 ps of
  it at the next edge); the first phase error then lies within 0.7 ps of the offset at every corner.

## Ten-cycle run folded with the open run: the offset's sign from the last eight ck periods (not kept)
- What: with fb's frequency error taken from the last eight ck periods before ref's first edge, the
  folded run at slow, N = 13, chose -100 ps where the open run had chosen +100 ps (+0.007 % against
  -0.026 %), and that ratio's figures moved: first phase error 95.3 to -100.4 ps, vc1 +16.4 to
  -118.4 uV, spur -47.24 to -45.09 dBc (loop bench at slow, `signoff sim`, schematic).
- Cause: fb's frequency error lies within 0.03 % of zero at typ and slow, N = 13, and moves by more than
  that in the first 65 ns, so its sign depends on the window.
- Fix: the sign follows fb's period over the last division before ref's first edge, the first of the
  periods that the open run averaged; it gives the open run's sign at every corner and ratio. At typ,
  N = 13, that error is +0.001 %.

## Step run: the wait before the step not shortened
- What: the step run waits 0.5 us from its start in the settled state before the reference step. In the
  six step runs of commit f8ca23f (loop bench at typ, slow and fast, `signoff sim`, schematic) the phase
  error starts at -114 / -160 / -65 ps (typ / slow / fast, N = 16) and settles near 0 / +18 / +3 ps; at
  typ and fast it is within 2-3 ps of that after about 0.25 us, but at slow it overshoots to +20 ps at
  0.35-0.40 us and still falls about 1 ps every 50 ns at 0.5 us (step_drift_before_ps 1.98 and 3.54 at
  N = 16 and 13 over the last 0.2 us).
- Cause: the deck starts fb's phase from the settled error less the divider's ck-to-fb delay, while its
  fb leaves the phase-domain element through the divider's output stage alone (288 against 320 ps at
  typ) and ref comes through two kit inverters (62 ps at typ): the first edges lie 94 / 146 / 62 ps
  below the settled error at typ / slow / fast, as the step runs show.
- Fix: none; STEP_AT stays 0.5 us. A start at the settled error would shorten the start-up, but the deck
  settles 20-30 ps above the settling run's error at typ and slow, so a start-up of that size would
  remain there; not tried.

## ref's squarer: a kit inverter pair lags a slow ref edge (open)
- What: with ref squared first by a kit inverter pair on vdd (1 um / 2 um into an inv_2), a 300 ps ref
  edge (10-90 %) put the pins' zero 47-60 ps later than a 50 ps edge (designer decks of the pfdcp bench,
  typ / slow / fast, schematic).
- Cause: the first stage draws no current until ref passes its threshold, and the second stage lags again
  on the slower edge it is given; the plan's 15-30 ps estimate left out the second term.
- Fix: a wide nmos foot with a weak pmos in the first stage trips earlier on a slow edge (10-30 ps, and
  -17.4 / -31.1 / -1.5 ps at 294-301 ps in the pfdcp bench); the datasheet states ref's edge at 60 ps or
  less. A linear front end (a pair against vdd/2) is not built (pending, pfdcp_pin_offset_slow_ref).

## ref's and fb's squarers balanced by a capacitor (mended)
- What: a load on ref's squared node balanced the two squarers at typ but left -5.7 / +0.3 / +9.4 ps at
  slow / typ / fast between the pins' zero and the buffered one.
- Cause: fb's squarer on vst is slowest against ref's at fast, where a gate delay is fastest.
- Fix: ref's squarer pulls down through a 4 um nmos whose gate is at vst, so both squarers follow vst
  alike: -4.7 / +0.5 / +2.9 ps, with 3.2 fF on fb's side.

## st_zero select with the ref side's enables tied to the rails (mended)
- What: the zero-lag reading at the pins read 8 ps apart from the normal reading's zero.
- Cause: the live legs on the fb side had their enables driven by kit inverters, the ref side's were tied,
  so the legs' gate coupling differed between the two modes.
- Fix: every enable of both sides is driven by a mirrored pair of kit inverters; the modes agree within
  0.2 ps.

## pfdcp bench: ref from a ramp through a resistor (mended)
- What: in some mismatch samples the operating point failed at ref's node, ngspice fell back to a
  transient operating point that left vctrl at 0.50 V, and one sample reported 52 ps.
- Cause: a ramped source through a resistor into the squarer's wide gate gave the solver a poorly
  defined node; nothing checked vctrl at the settled edges.
- Fix: ref is driven by kit inverters, rshunt is set, vctrl must lie within 5 mV of the lock point at the
  settled edges, and a run that fails either is repeated with vctrl nudged by 10 uV and then with a lower
  shunt (5 of the 30 typ samples needed one to three repeats).

## Self-test armed while ref's fall is still in the input stage (mended)
- What: on the whole pfdcp, with st_arm raised 0.3 ns after ref's fall at the pin as pll_ctrl raises it,
  no calibration charge reached CP2: tdc_resolution read 1000 ps, selftest_q0 -278 % and
  selftest_one_pulse 1.135 at typ (selftest bench on the whole pfdcp, schematic).
- Cause: ref's fall reaches the self-test part's own ref (ra) 0.79 ns after the pin at typ, so latch A
  (set by ra high while armed) set at arming and latch F closed the arm gate at once. The bench had fed
  the part at refb and fbb, and never saw the input stage's delay.
- Fix: A is set by ref's rising edge at the part (ra while rd, ra inverted through three DL1 stages,
  still follows its low), so a level left high at arming no longer sets it: tdc_resolution 1.66 / 1.85 ps
  and selftest_one_pulse 1.000 at typ / slow with st_arm 0.3 ns after the fall (selftest bench, designer
  runs). The edge gate delays the PFD2 pulse's start, so the zero-lag reading's effective DL1 fell from
  455 to 275 ps and a reading with fb 200 ps ahead gives no pulse (pfdcp_st_tb at typ; pending,
  selftest_lead_range).

## Self-test arming: a latch G on A's enable (not kept)
- What: a first fix set a latch G by ra's low level while armed and enabled A from it. The whole pfdcp's
  operating point then failed (gmin and source stepping) in the selftest bench's reading decks at typ,
  N = 16 and 13, and in three of the four settling decks at typ, with any shunt from 1e9 to 1e12 ohm.
- Cause: not found. The same decks converged with G's output left off A's enable, with G's nodes in .ic,
  or with gmin at 1e-13; with gmin at 1e-13 for every deck, three other reading decks failed instead.
- Fix: the edge gate above, which adds no latch; all eight decks converged at the first try. An equal
  edge gate on fd, and then a plain inverter pair there, to give the pulse's end the same delay, each left
  three of the eight decks without an operating point, and were taken out again.

## Settling run: an endless restart after a collapsed time step (mended)
- What: at fast, N = 15, with a 500 ps step limit the time step collapsed at 0.396 us, and ngspice then
  restarted the analysis 21,226 times in 13 minutes.
- Cause: the lock monitor resumed the aborted run, and a resume after an abort restarts the analysis;
  spicerun looked only for "simulation(s) aborted", so the run was not marked failed.
- Fix: a run that stops short is marked short, not resumed, and prints an error line, so the retry at the
  smaller step limit follows; spicerun also counts "simulation aborted"; the step limit stays 200 ps.

## Step run from the settled state: 12 ps off its base (mended)
- What: the separate step run's phase error before the step sat 12 ps off the settling run's settled
  error (+8.28 against -4.19 ps at typ, N = 16, whole pfdcp at reltol 3e-4).
- Cause: the run restarts from .ic values of a few nodes and drifts (-67 ps in its first 0.1 us).
- Fix: the step follows the settling run's lock stop in the same run, so its base is the settled state.

## Kvco reading below the first edge at the crossings (mended)
- What: pll_ctrl from power-on, on the bands measured on transistors, set the Kvco error and never set
  ready at fast_hot_low (N = 13, reading 1.90 GHz/V) and at slow_fast_passives (N = 13 and 14), although
  code 7 holds the loop there.
- Cause: the first edge (1.95 GHz/V) sat 2.5 % below the slow corner's lowest reading. At fast_hot_low
  the filter holds a 46.4 mV step against the register's 50 mV and N = 13 locks 51 mV below vmid in the
  slowest band, so the secant reads 31 % below the slope there; with slow devices and fast passives the
  regulator's gain (-2.74 dB) lowers Kvco itself.
- Fix: the first edge at 1.65 GHz/V, 7 % below the lowest reading of a loop that code 7 holds (search and
  model benches at the crossings, Crossings in the datasheet). The search bench keeps the case as the row
  search_ready of signoff/crossings.toml.

## CI past its 120 minutes (mended in part)
- What: the clean-clone run of commit e16886c took 118.9 minutes here, and the landing run of the same
  change reached CI's 120-minute limit, so nothing landed.
- Cause: the pfdcp bench repeated a whole sample whenever one of its five operating points failed: 69
  runs for 33 samples, 106 of the bench's 195 CPU minutes, two samples at signoff's 40-minute time-out
  and one that gave up after six tries. The whole pfdcp's operating point fails in gmin and source
  stepping at some held vctrl values and not 10 uV away, and the transient op that ngspice then falls
  back on drops the held vctrl. The same decks also took 45-65 % more CPU time than in the run of commit
  0f6ca16 (loop bench 370 against 225 CPU minutes).
- Fix: the pfdcp bench finds each ratio's operating point in short op-only runs and starts that ratio's
  run from nodesets of every node at it; a run stops at its first failed operating point. A looser time
  step in the settling deck was tried and not kept (Simulation speed, "The settling deck's step control").
  The clean-clone run of commit 9b9fb12 took 98.7 minutes with no repeated pfdcp run; the 45 minutes are
  still missed (signoff/pending, ci_minutes).

## No band reaches 1000 MHz at vmid with fast devices and slow passives (mended)
- What: at fast_slow_passives (ff, 1.26 V, -40 C, wcs) pll_ctrl from power-on ended the search at N = 16
  on band 0 with the band error, closed the loop, locked and never set ready (search bench, row
  search_ready at 1).
- Cause: the slow capacitors slow the ring and vmid is 0.698 V there against 0.742 V at fast, so band 0
  at vmid runs at 946.1 MHz, 5.4 % short of 1000 MHz, although the control window reaches 1000 MHz in
  band 0 about 11 mV above vmid. The band error was set on the count at vmid, so the search's rule, not
  the window, refused the ratio.
- Fix: the band error is set on the Kvco reading's count at vmid_hi instead. Where no band reaches the
  target at vmid, the search ends on band 0 as before, and band 0 is kept if it reaches the target by
  vmid_hi; the loop then locks between vmid and vmid_hi. The ring, vmid and the search itself are
  unchanged. On commit c024032 the search bench gives ready at every ratio at typ and at the four
  crossings, with the bands and codes of its earlier runs, and at fast_slow_passives N = 16 locks in
  band 0 10.9 mV above vmid with a phase margin of 64.5 deg (model bench; Crossings in the datasheet).

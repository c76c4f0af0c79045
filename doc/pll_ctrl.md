# pll_ctrl

pll_ctrl is the logic of the PLL macro. It powers the macro up in order, searches the oscillator band,
reads Kvco and sets the CP1 range, closes the loop and declares lock, watches the reference, runs the
Hsu & Su self-test and trims the pump balance from it, and gives software an APB3 register block. It is
synthesisable SystemVerilog in rtl/, one module a file, with pll_ctrl.sv as the top.

## Ports

The reference input is named `ref_clk` because `ref` is a SystemVerilog keyword. Every other name
matches the macro's port of the same name.

| Port | Dir | Width | Domain | Function |
|---|---|---|---|---|
| pclk | in | 1 | | APB clock, up to 100 MHz; the reference monitor's time-out is counted in it (parameter PCLK_MHZ) |
| presetn | in | 1 | async | power-on and APB reset, active low |
| psel, penable, pwrite, paddr[7:0], pwdata[31:0] | in | | pclk | APB3 request |
| prdata[31:0], pready, pslverr | out | | pclk | APB3 response |
| ref_clk | in | 1 | | 62.5 MHz reference |
| fb_out | in | 1 | | divided oscillator, div's second fb buffer |
| ph_early, ph_late | in | 1 | ref | pfdcp's fine window flags (fb more than 50 ps early or late), static per reference cycle |
| slip_early, slip_late | in | 1 | ref | pfdcp's coarse window flags (1 ns), static per reference cycle |
| bias_en, reg_en, div_rst | out | 1 | pclk | power sequence (flops) |
| preset, preset_hi, pfd_en | out | 1 | ref | filter preset to vmid or vmid_hi, PFD1 enable |
| st_arm, st_cal, st_zero, cal2 | out | 1 | ref | self-test controls of pfdcp and div |
| obuf_en | out | 1 | ref | output buffer on while locked |
| band[3:0], n[1:0], trim[4:0], icp[2:0], ist[2:0] | out | | ref | codes; n selects N = 13 + n |
| lock, lol, ready, ref_ok | out | 1 | pclk | status |

The ref domain runs on the falling edge of ref_clk (Hsu & Su, "BIST for Measuring Clock Jitter of
Charge-Pump Phase-Locked Loops", Section III-B), so pfd_en, st_arm and the codes change half a period
before the rising edges that the detectors use.

## Clock domains and resets

| Domain | Clock | Contents | Reset |
|---|---|---|---|
| pclk | pclk rising | registers, power sequencer, reference monitor, status | presetn, released on pclk |
| ref codes | ref_clk falling | band, icp, ist, trim, configuration copy, self-test sums | presetn only |
| ref port | ref_clk falling | handshake responder | presetn or ref_ok low |
| ref run | ref_clk falling | sequencer, lock detector, self-test sequence | presetn, ref_ok low or power not up |
| fb | fb_out rising | 15-bit Gray counter | presetn |

Every reset is asserted at once and released on the second edge of its own clock. The codes and the
sums survive a lost reference, so the oscillator keeps its band while ref_clk is absent and results
already taken can still be read.

## Operating sequence

After reset the power sequencer enables the bias, waits BIAS_WAIT pclk cycles, enables the regulator,
waits REGULATOR_WAIT cycles and releases div_rst. The ref-domain sequencer then runs:

1. Preset. The filter is held at vmid for PRESET_WAIT reference cycles with pfd_en low.
2. Band search. A successive approximation, most significant bit first, finds the slowest band that
   runs at or above N x fref at vmid. Each trial band settles for 8 cycles and fb is counted over
   2^SEARCH_LOG2 reference cycles. A band passes with more fb edges than reference cycles, because one
   edge either way is sampling. A window with no fb edge is read as a band beyond the divider, and so as
   too fast (design review DR5).
3. Kvco reading. fb is counted over 2^KVCO_LOG2 cycles at vmid (C_mid), then with the filter preset to
   vmid_hi (preset_hi) after PRESET_WAIT cycles (C_hi). The filter is held at vmid again for
   PRESET_WAIT cycles before the release. The band error is set where C_hi is short of the window by more
   than one count: where no band reaches N x fref at vmid, the search ends on band 0, which is kept if it
   reaches N x fref by vmid_hi, and the loop then locks between vmid and vmid_hi (design review DR42).
4. icp code. Kvco = (C_hi - C_mid) x N x fref / (C_mid x PRESET_STEP_MV). PRESET_STEP_MV is the preset
   step as the filter holds it, 50 mV by default: the ladder's step at typ. The preset holds the ladder's
   step within 0.6 % at every corner (DR18), but the ladder's step follows vmid, from 42.4 to 54.6 mV over
   the corners and crossings, so the reading moves with it (Crossings in the datasheet). The code
   comes from the table below.
5. Close. preset falls and pfd_en rises on the same edge. Lock must be qualified within 1250 cycles
   (20 us); after three attempts through preset and search the sequencer stops with the lock error.
6. Locked. lock and obuf_en are set, and ready is set when no band or Kvco error is flagged.

A write that changes n starts again from step 1 without setting lol. A loss of lock sets lol and starts
again from step 1.

### icp and ist code laws

CP1 is linear in the code, (7 + icp) units. The edges (the parameter KVCO_EDGES_MHZ of the sequencer)
lie at the geometric means of neighbouring codes for a 1.9 MHz crossover at typ, with CP1 and R as the
model bench measures them there, and are taken 10 % lower than that: the reading is a secant from vmid to
vmid_hi and comes out 5-25 % below the tuning curve's slope at the lock point (model bench, typ, slow and
fast, clean-clone sign-off run of commit 6a9d032, schematic); at the crossings it comes out up to 31 %
below. The first edge lies lower (1.65 GHz/V), 7 % below the lowest reading of a loop that code 7 holds
within its margin and crossover: 1.77 GHz/V at N = 13 with slow devices and fast passives, where the
regulator's gain is low (search and model benches at the crossings, Crossings in the datasheet).

| Kvco read (GHz/V) | below 1.65 | 1.65-2.26 | 2.26-2.44 | 2.44-2.65 | 2.65-2.90 | 2.90-3.21 | 3.21-3.58 | 3.58-4.06 | 4.06-5.25 | 5.25 and above |
|---|---|---|---|---|---|---|---|---|---|---|
| icp | 7, error | 7 | 6 | 5 | 4 | 3 | 2 | 1 | 0 | 0, error |

CP2's current is taken as (17 + 4 x ist)/32 mA, 0.53-1.41 mA, as the model bench measures CP2 at typ (0.54-1.43 mA, run 6a9d032, schematic). The first calibration measures kRES at the
start code IST_START, scales it to a reading of 16384 cycles, and picks the code whose kRES lies in
1.3-1.8 ps and nearest 1.55 ps, using kRES x Ip2 constant. With no such code the run ends with the kRES
error and the codes unchanged. The laws are parameters of self_test (IST_BASE, IST_STEP, KRES_*_FS), to
be set again when CP1 and CP2 are re-centred.

## Lock and loss of lock

Lock needs both windows.

- Frequency window. fb is counted in consecutive windows of 64 reference cycles; a window passes with
  63 to 65 edges.
- Phase window. pfdcp samples the window from the same squared ref and fb as PFD1 and gives ph_early
  and ph_late, settled shortly after ref's rising edge and held past its falling edge. Each is retimed by one
  flip-flop on ref's falling edge. No window timing is left to the logic, so the clock tree cannot
  move it (design review DR23).

Lock is qualified by a passing frequency window and 16 consecutive cycles inside the phase window. Lock
is lost by a failing frequency window (a missing fb counts there) or by 4 consecutive cycles outside the
phase window. The 50 ps window leaves room for the untrimmed static phase error of up to 25 ps (DR21).

## Reference monitor

ref/16 from a free-running counter on ref_clk is synchronised into pclk. An edge restarts a 100-cycle
timer (1 us at 100 MHz). When the timer runs out ref_ok falls, and with it the ref run and port
domains are held in reset: pfd_en, st_arm and the self-test controls fall at once, lock and ready fall in
pclk, and lol is set. A reading in progress is discarded and the run is flagged aborted. After four
edges of ref/16 ref_ok rises again, the configuration is copied again and the sequencer starts from the
preset.

## Self-test

A run is started by writing CMD.ST_START while locked. It has two parts.

- Calibration. ST_READINGS rounds of N_1 (st_cal, calp one VCO period wide) and N_2 (st_cal and cal2,
  two periods) at IST_START, then the ist choice above.
- Measurement. ST_READINGS rounds of N_Z (st_zero), N_1, N_2 and N at the chosen ist.

Each reading follows the same steps. Lock is qualified again (16 cycles in the window) with the loop
closed, and loss of lock is masked from the opening of the previous reading until then (DR17). A wait of
1-1023 reference cycles from a 10-bit LFSR (x^10 + x^7 + 1, seeded by ST_SEED) follows, unmasked. Then
pfd_en falls, st_arm rises one cycle later and stays high for 9 cycles, and fb is counted over
ST_LENGTH cycles by the Gray counter. The count and its square (15 cycles, shift and add) enter the sums
of their kind in one cycle, and the next reading begins. A reading is never added before its count is
whole.

After the measurement the trim step count is computed by a serial divider:

    delta = round(Tref x (sum N - sum N_Z) / (N x (sum N_2 - sum N_1) x TRIM_STEP_FS))

which is kRES x (mean N - mean N_Z) over the trim step. fb late (delta positive) raises trim, which
strengthens UP. With TRIM_APPLY set the new code is applied. The run ends when lock is qualified again.
Jitter is kRES x sigma(N), computed by software from SUM_N and SQUARES_N, with
kRES = Tref x READINGS / (N x (SUM_2 - SUM_1)).

## Registers

Offsets are bytes. Registers below 0x28 are held in pclk and read without a handshake. A write to any
of them except STATUS and POWER, and every read at 0x40 and above, goes through the handshake to the
ref domain. An unmapped address ends in PSLVERR.

| Offset | Name | Access | Fields (reset value) |
|---|---|---|---|
| 0x00 | CTRL | RW | [0] EN (1), [2:1] NSEL (3, N = 16), [3] TRIM_APPLY (1) |
| 0x04 | CMD | W | [0] ST_START |
| 0x08 | STATUS | RO, W1C | [0] LOCK, [1] LOL (write 1 to clear), [2] READY, [3] REF_OK, [4] ST_BUSY, [5] ST_DONE, [6] ERROR, [7] SLIP_EARLY, [8] SLIP_LATE (live, last retimed cycle) |
| 0x0C | TIMING | RW | [11:0] PRESET_WAIT (64), [15:12] SEARCH_LOG2 (8), [19:16] KVCO_LOG2 (10) |
| 0x10 | STEP | RW | [7:0] PRESET_STEP_MV (50), [23:8] TRIM_STEP_FS (5350) |
| 0x14 | ST_LENGTH | RW | [15:0] reading length in reference cycles (16384) |
| 0x18 | ST_READINGS | RW | [9:0] rounds (512) |
| 0x1C | ST_SEED | RW | [9:0] LFSR seed (0x2A5; 0 is taken as 1) |
| 0x20 | TRIM | RW | [4:0] TRIM (16), applied when written; [10:8] IST_START (3) |
| 0x24 | POWER | RW | [15:0] BIAS_WAIT (500), [31:16] REGULATOR_WAIT (500), pclk cycles |
| 0x40 | CODES | RO | [3:0] band, [6:4] icp, [10:8] ist, [20:16] trim, [27:24] sequencer state |
| 0x44 | ERRORS | RO | [0] band, [1] Kvco, [2] lock, [3] kRES, [4] self-test aborted |
| 0x48 | KVCO | RO | [15:0] C_mid, [31:16] C_hi - C_mid |
| 0x4C | ST_RESULT | RO | [7:0] trim step count, signed; [31:16] readings taken |
| 0x50-0x5C | SUM_Z, SUM_1, SUM_2, SUM_N | RO | [24:0] sum of the readings of the measurement |
| 0x60-0x7C | SQUARES_Z, _1, _2, _N | RO | low word, then [7:0] of the high word, sum of squares |

The sums hold the calibration readings until the ist choice and the measurement readings after it. They
are read while ST_BUSY is low.

## Crossings

| From | To | Signals | Scheme |
|---|---|---|---|
| pclk | ref | configuration, address, write flag | held stable in pclk while a toggle request is pending; the ref side copies them on the synchronised toggle (two flops), so no data bit is synchronised |
| ref | pclk | read data | captured in ref on the request and held until the next one; read in pclk after the acknowledge toggle is synchronised (two flops) |
| pclk | ref | ref_ok, power up | asynchronous reset assertion, released by two ref flops |
| ref | pclk | lock, ready, ST_BUSY, ST_DONE, ERROR, SLIP_EARLY, SLIP_LATE | single bits, two flops each |
| ref | pclk | loss-of-lock event | toggle, two flops, edge detected into the sticky LOL |
| ref | pclk | ref/16 | two flops, edge detected by the monitor |
| fb | ref | fb count | 15-bit Gray counter, each bit through two flops; a sample is the old or the new count |
| pfdcp | ref | ph_early, ph_late, slip_early, slip_late | one flop each on ref's falling edge; the flags settle 1.2-2.1 ns after ref rises and hold until 1.3-2.5 ns after it falls |

Every ref-domain transfer waits for the acknowledge at most 64 pclk cycles and then ends with PSLVERR
and zero read data. With ref_ok low it ends at once with PSLVERR. A write that ends in PSLVERR has
still changed the pclk register, and the ref domain takes it when the reference returns, except TRIM and
CMD, whose events are lost. The pclk side drops its request while ref_ok is low, so no stale request is
served on return.

## Errors

| Error | Cause | Behaviour |
|---|---|---|
| band | the band found is short of N x fref at vmid_hi, or fb is missing in the Kvco reading | the loop is closed on the band found, ready stays low |
| Kvco | Kvco outside 1.65-5.25 GHz/V, or C_hi not above C_mid | icp takes the end code, the loop is closed, ready stays low |
| lock | three closings without qualified lock | pfd_en stays high, lock follows the detector, ready stays low |
| kRES | no ist code gives 1.3-1.8 ps | the run ends after calibration, codes unchanged, the loop stays locked |
| aborted | loss of lock, a lost reference or a ratio write during a run | the run ends, readings in progress are discarded |

Band, Kvco and lock errors are cleared by a new search. kRES and aborted are cleared by the next run.

## Macro model

model/macro.sv is a real-number model of the macro for the logic bench to close its loops around. Time
is exact to the femtosecond. Between events the currents are constant, so the filter is solved exactly.
R joins vctrl on C2 to vc1 on C1, CP1 charges vctrl and CP2 charges vc1. The oscillator runs at
f_band x (1 + Kvco/f x (vctrl - vmid)), with vctrl clipped to the floor and the clamp, and its cycles
are integrated exactly (Simpson's rule where the clip may act). fb rises every N cycles and stays high
three VCO periods. PFD1 is tri-state with the reset delay. PFD2, the arm gate and the calp mux follow
the pfdcp cell: CP2 runs from the ref edge to fb plus DL1 (ref plus DL1 with st_zero), or for calp while
st_cal. calp is placed at fb's rising edge, one VCO period later than in div, because only its width
and the arm window it falls in matter here. The preset pulls both nodes to its target with the
follower's time constant. A divider beyond its limit gives no fb.

Supply and reference disturbances act through the block figures that the model bench measures. The
supply deviation v(t) is a sum of tones. Each tone moves the oscillator by s_N(f) x v, where s_N(f) is
the regulator-and-ring sensitivity (df/f)/dV with vctrl held at the present ratio, taken log-log between
its points and held flat beyond them. Its integral enters the cycle count exactly. The ck path delays
fb by ck_path x v, which is taken as a phase of the oscillator against the divider, and DL1 moves by
st_path x v. Random supply noise is drawn as noise_tones tones of random phase and equal power, one in
each equal slice of its band, from the seed. Reference phase modulation delays the reference at the
PFDs by the sum of pk (1 + sin 2 pi f t), so it is never early. pll_ctrl sees the unmodulated ref_clk,
and the loop therefore sits pk later against ref_clk. The window flags are set 1.2 ns after ref's
rising edge at the PFDs from that cycle's fb error (±50 ps and ±1 ns) and held until the next edge; an fb
edge not yet arrived counts as late. All disturbances start at
disturbance_from_us, and before it the model is quiet. With no disturbance given the model runs as it
did without these inputs: the logic bench gives failures = 0 and the self-test case's figures are
unchanged (`signoff sim signoff/pll.toml logic`, model figures). tests/test_macro_disturbance.py checks
that the lines and plusargs are applied and that malformed ones stop the run.

The model flags four assertions, printed with `macro: assertion`, and the bench counts them: more than
one CP2 pulse in a reading (or none when the gate saw a reference edge), vctrl outside the window after
lock, no lock 20 us after the preset release, and the closed loop beyond the divider's limit.

Parameters are read from the file named by `+macro_params=PATH` (lines `key = value`, `#` for
comments; an unknown key or unread line stops the run), then from `+key=value` plusargs. The
disturbances and the sensitivity points take two numbers, `key = value hz`, one line each and as many
lines as wanted. As plusargs they are lists, `+ripple=0.04@1e6,0.02@10e6`, `+refmod=20e-12@10e6` and
`+supply_noise=0.005@20e6`. A supply disturbance with no sensitivity points for one of the four ratios
stops the run.

| Key | Default | Meaning |
|---|---|---|
| r_kohm, c1_pf, c2_pf | 4.7, 80, 2 | loop filter |
| icp_mid_ua | 11 | CP1 current at N = 16 between codes 3 and 4; it scales with N/16 |
| icp_code_ratio | 1.104 | CP1 ratio a code |
| pump_mismatch_pct | 0 | UP over DN less one at trim 16, in per cent; UP scales with (144 + trim)/160 |
| reset_ps | 495 | PFD1 reset delay |
| leak_na | 0 | current into vctrl |
| band0_mhz, band_step_pct | 1309, 4.5 | band 0 at vmid, and the ratio between bands |
| kvco_per_v | 3.7 | Kvco/f |
| vmid, preset_step_mv | 0.82, 50 | preset levels: vmid, and vmid_hi = vmid + step |
| vclamp, vfloor | 0.94, 0.60 | limits of vctrl seen by the oscillator |
| window_low | 0.70 | lower edge of the window assertion |
| preset_tau_ns | 100 | preset follower |
| div_fmax_mhz | 2400 | divider's highest input frequency |
| dl1_ps, zero_offset_ps | 400, 0 | DL1, and the st_zero path's extra delay |
| ip2_base_ma, ip2_step_ma, ip2_scale | 0.5, 0.142857, 1 | CP2 current (base + step x ist) x scale |
| lock_limit_us | 20 | lock assertion |
| icp_code0_ua .. icp_code7_ua | not given | measured CP1 current at N = 16 by code, in place of icp_mid_ua and icp_code_ratio |
| band0_mid_mhz .. band15_mid_mhz | not given | measured band at vmid, in place of band0_mhz and band_step_pct |
| band0_hi_mhz .. band15_hi_mhz | not given | measured band at vmid_hi; with the band at vmid, the band's Kvco/f in place of kvco_per_v |
| ip2_code0_ma .. ip2_code7_ma | not given | measured CP2 current by code, in place of the base and step (ip2_scale still applies) |
| ck_path_ps_per_mv, st_path_ps_per_mv | 0, 0 | fb's and DL1's delay per mV of supply |
| supply_sens_n13 .. supply_sens_n16 | none | sensitivity points, (df/f)/dV at Hz, rising in frequency |
| ripple | none | supply tone, V p-p at Hz, starting at zero phase |
| refmod | none | reference phase modulation, s peak at Hz |
| supply_noise | none | random supply noise, V rms flat up to Hz |
| noise_tones, seed | 64, 1 | the noise's tones and its seed |
| disturbance_from_us | 0 | start of every disturbance |

The keys differ from those of the budget's parameter file (model/params_typical.json), whose per-code
current tables map onto icp_codeK_ua and ip2_codeK_ma and whose Kvco at each ratio, divided by N x fref,
gives kvco_per_v. The model bench writes macro.params beside params.json with the same figures under
these keys, the supply figures included (ck_path_ps_per_mv, st_path_ps_per_mv and each ratio's
supply_sens_points), with vclamp at the regulator's knee under N = 16's band (gain 0.5, the vco bench's
window top), window_low as far below vmid, and vfloor at the bottom of its regulator table.

### Self-test accuracy

model/accuracy.py closes pll_ctrl around the model under a disturbance (model/accuracy_tb.sv, Icarus)
and reads the jitter as software does. A case is run by hand on a model bench run's folder with one
command, for example

    python3 model/accuracy.py build/signoff/pll/spec/model/slow --ripple 0.04@1e6

with `--ripple PP@HZ` (any number), `--refmod PK@HZ` (any number), `--supply-noise RMS@HZ`, `--seed`,
`--ratio` (16), `--readings` (24), `--length` (2048), `--st-seed` (ST_SEED, the reset value if not
given) and `--work`. `--cases` runs the specification's
four cases instead. A run whose macro.params has no supply keys takes them from params.json in the same
folder. The bench applies no disturbance until pll_ctrl is ready (about 155 us at every corner), starts it
at 250 us, lets the loop settle for 1024 reference cycles and clears LOL. The true jitter is the
standard deviation of fb - ref at the PFD inputs over the next 8192 cycles. If lock is lost there, the
case gives no reading. Otherwise the self-test runs with ST_LENGTH and ST_READINGS as given, and the
reading is

    kRES = Tref x READINGS / (N x (SUM_2 - SUM_1)),  reading = kRES x sigma(N)

with sigma(N) from SUM_N and SQUARES_N. The error is |reading - truth| / truth in per cent. A run that
does not end with all 6 x READINGS readings and no error flag gives no reading.

The run is 24 rounds of 2048-cycle readings, 144 readings and about 0.4 million reference cycles, so that
one case takes 3-5 minutes in Icarus (about 2,000 reference cycles a second quiet, half that with a
supply tone). A count at 2048 cycles is eight full-length kRES, about 12 ps, and its quantisation moves
a 20 ps reading by up to about 5 %. The sample standard deviation of 24 readings of a tone at
random phases is itself uncertain by about 7 % (one sigma), against 1.6 % for the 512 readings of the
reset value, so the model's figure carries more sampling error than the chip's reading. The held
oscillator's count error is averaged over 2048 cycles, not 16384, which leaves more of a low-frequency
tone in each count.

| Figure | Meaning |
|---|---|
| st_error_pct | worst case's error, printed only when every case gave a reading |
| st_error_pct_CASE, st_reading_ps_CASE, st_truth_ps_CASE | each case's error, reading and true jitter |
| st_cases_unread | cases that gave no reading, each with a note line giving the reason |

The model bench prints these for the four cases at N = 16 (ripple_1mhz, ripple_10mhz, ripple_7p8125mhz,
refmod_10mhz), and budget.py's linear estimate beside them as budget_st_error_pct.

The table gives the four cases on the stored model bench parameters of the clean-clone run of commit
6a9d032 at each corner, run with `selftest_accuracy` of the model bench on each corner's folder (model
figures on schematic block parameters, present RTL). Each entry is the reading against the true jitter in
ps and the error in per cent. "Lock lost" means pll_ctrl lost lock within 1024 cycles of the ripple's
start. pll_ctrl's Kvco reading picks icp 3, 2 and 0 at slow, typ and fast in the model, whose tuning is
linear.

| Case | slow | typ | fast |
|---|---|---|---|
| 40 mV p-p at 1 MHz | lock lost | lock lost | lock lost |
| 40 mV p-p at 10 MHz | lock lost | 41.4 ps true, run aborted at its first requalification | 24.42 / 22.93, 6.5 % |
| 40 mV p-p at 7.8125 MHz | lock lost | lock lost | 19.06 / 27.13, 29.8 % |
| 20 ps peak reference at 10 MHz | 17.11 / 20.41, 16.1 % | 17.00 / 20.11, 15.5 % | 17.67 / 20.04, 11.8 % |

The cases took 3.8, 4.1 and 11.1 minutes in all at slow, typ and fast, one at a time. The specification's
row is judged at slow, where st_error_pct is not printed (signoff/pending). The supply sensitivity
behind the lost lock is design review DR12.

The readings that were taken are low by more than the sampling of 24 readings explains. Run again with
ST_SEED 341 (`--st-seed 341`), the reference case at slow read 16.20 ps against 20.41 ps (20.6 %) and
the 7.8125 MHz case at fast 20.39 ps against 27.13 ps (24.9 %). A reading samples the phase error at the
reference edge 1.5 cycles after pfd_en falls, so the loop's last corrections are missing from it, which
is a likely cause for jitter near and above the loop bandwidth. It is not confirmed.

## Verification

`python3 benches/logic.py` compiles rtl/, the model and tests/logic/pll_ctrl_tb.sv with `iverilog
-g2012`, runs each case with its model parameters, synthesises the RTL with `yosys -p "read_slang
rtl/*.sv; synth -top pll_ctrl"`, and prints `failures = N` (the sign-off figure logic.failures). A case
that crashes or prints no result counts as one failure. Every case also fails on any model assertion,
on any X or Z on an output after reset, and on st_arm rising before lock was qualified again after the
previous reading (DR17). Every APB transfer must end within 80 pclk cycles.

| Case | Model parameters | Checks |
|---|---|---|
| reset | typical | outputs at reset values while presetn is low and at once when it falls again while locked |
| start_n13 .. start_n16 | typical | ready within 150 us at N; band and icp as the model's figures give; model lock within 20 us; then a ratio write, which clears ready and locks at the new N without lol |
| divider_limit | band0_mhz 1954, div_fmax_mhz 1212 | the search's first trial gives no fb edge; the right band (15) and lock follow |
| kvco_out | kvco_per_v 1.5 | Kvco error flagged, icp 7, ready never set |
| band_above_vmid | band0_mhz 950 | N = 16: band 0, short at vmid only; ready with no error flag, model lock within 20 us, vctrl in lock between vmid and vmid_hi |
| band_out | band0_mhz 800 | N = 16: band 0, short at vmid_hi too; band error flagged, loop closed, ready never set |
| kres_out | ip2_scale 0.25 | the run ends with the kRES error, the loop stays ready |
| reference_stop | typical | ref_clk stopped 10 us during power-up, in preset, search, both Kvco counts, closing, locked, in the random wait, armed and counting: lol set and lock, ready and pfd_en low within 2 us, reads and writes during the stop and in flight end with PSLVERR, no reading enters the sums, lock and ready again after the return |
| self_test | pump_mismatch_pct -5.7 | ST_LENGTH 2048 and 3 rounds: kRES scaled to 16384 cycles in 1.3-1.8 ps, readings spread at most one count with no jitter injected, mean error read within one count and 3 ps of the model's, phase error within 20 ps after the trim |
| synthesis | | yosys ends without error |

The testbench's case search is not a case of the logic bench: the search bench (signoff/crossings.toml)
runs it at each ratio with +nsel= on the bands that it measures on transistors. It starts with the
registers' reset values and reports the band, icp, the two counts, the error flags, ready, and the bands
counted at vmid and at vmid_hi.

The self-test case uses readings of 2048 cycles, so a count is about 11.5 ps and the deterministic
counting of a noiseless model reads the mean error to within one count. The full-length figures of
the self-test rows come from the model bench, not from this one.

Results of the bench on this RTL (model figures, `python3 benches/logic.py`, 46 s on one core, run of
2026-12-24 on the RTL of commit c024032, which brought the cases band_above_vmid and band_out):
failures = 0. The searched band and icp code at start-up were 10 and 3 at N = 13, 9 and 2 at N = 14, 7 and
2 at N = 15, and 6 and 1 at N = 16, and the model locked 1.4-1.9 us after the release. With band 0 at 950
MHz at vmid, N = 16 locked on band 0 with vctrl at 0.8342 V, 14.2 mV above vmid, 1.53 us after the
release. In the self-test case ist 2 gave kRES 1.71 ps scaled to the full length, the mean error read 27.4
ps against the model's 31.6 ps, and the trim moved from 16 to 21, leaving 14.0 ps. The same bench on the
RTL before that commit fails band_above_vmid twice (ready never set, the band error flagged). Each of the
three planted faults (tests/faults/) makes the bench fail: search_no_fb_slow in divider_limit,
ref_monitor_stuck in reference_stop, trim_sign_flipped in self_test.

"""Bench `div`: the feedback divider's counts, ratio steps, calp width, reset and power at one corner.

ck comes from a pulse source through two kit inverters, as the ring's level shifter drives it; fb goes into its
real loads (wire and pfdcp's input stage) and fb_out into a flip-flop clock of the logic and its route. Every ratio is run at its
locked frequency N x fref and at the top frequency; ratio writes not aligned to a division must give only
whole old or whole new fb periods. Prints name = value lines; exits non-zero when a simulation fails or a
figure cannot be measured.

N = 16 at 1 GHz is one run in three parts: the count, calp, power and edges out of reset; rst held and
released, with cal2 high from the hold on; then the ratio writes. The top frequency is one run in which
the ratio is written down from 16 to 13 in the middle of a division.
"""
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model  # noqa: E402
import pllwave  # noqa: E402
import spicerun  # noqa: E402

FREF = 62.5e6
RATIOS = (16, 15, 14, 13)
# 1.25 x the clamp frequency of band 0 at each corner (vco bench). 2.52 GHz at every corner was tried
# first: at slow the prescaler stops there, with ck from the kit inverters swinging only 0.03-0.99 V.
F_TOP = {"typ": 1.25 * 1981.5e6, "slow": 1.25 * 1739.0e6, "fast": 1.25 * 2011.7e6}
T_RST = 5e-9             # rst released
DIVISIONS = 4            # fb periods counted a ratio; out of reset every division repeats the same states
STEP_LOCKED = 10e-12
STEP_TOP = 5e-12
# the N = 16 run at 1 GHz: fb's edges out of reset come at 18.4 ns + k x 16 ns
RST_AT, RST_HOLD = 104e-9, 47.7e-9   # 5.6 ns after the sixth fb edge
CAL2_AT = 130e-9         # cal2 high while rst is held, low again at the first write
WRITE_AT = 226.3e-9      # first ratio write, 3.9 ns after the fifth fb edge from the release
STEP_SEQUENCE = (16, 13, 15, 14, 16, 14, 15, 13, 16)
# between ratio writes: no multiple of any division, and over two divisions of 16, so the next write
# lands after the division that follows the one written in
STEP_HOLD = 33.3e-9
WORKERS = 2

sys.stdout.reconfigure(line_buffering=True)
corner = spicerun.Corner("div")
vdd = corner.vdd


def fail(msg):
    sys.exit(f"div: {msg}")


corner.cells += "\n" + corner.kit_cells()
if corner.name not in F_TOP:
    fail(f"no top frequency for corner {corner.name}")
f_top = F_TOP[corner.name]
preset = model.Bench(corner).preset()
corner.seen(preset)
vst_v = preset["vst_v"]


def ratio_bits(n):
    return n - 13


def steps_pwl(levels):
    """pwl from (time, level) steps, each taking 50 ps."""
    points = [f"0 {levels[0][1]}"]
    for t, level in levels[1:]:
        points.append(f"{t:.4e} {points[-1].split()[1]}")
        points.append(f"{t + 50e-12:.4e} {level}")
    return "pwl(" + " ".join(points) + ")"


def n_source(bit, writes):
    """pwl for the drive source of ratio bit `bit` (inverted by the kit buffer) from (time, N) writes."""
    return steps_pwl([(t, 0 if (ratio_bits(n) >> bit) & 1 else vdd) for t, n in writes])


def deck(title, f_ck, stop, step, writes, cal2=0, rst=None, probes="v(ck) v(fb) v(fb_out) v(calp)"):
    tck = 1 / f_ck
    rst = rst or f"pwl(0 0 {T_RST} 0 {T_RST + 50e-12} {vdd})"
    return f"""* div: {title}
.include header.spice
.include cells.spice
vvdd vdd 0 {vdd}
vvss vss 0 0
vvst vst 0 {vst_v:.4f}
vaux vaux 0 {vdd}
vstl vstl 0 {vst_v:.4f}
vcks cks vss pulse(0 {vdd} 1n 30p 30p {tck / 2 - 30e-12:.4e} {tck:.6e})
xck1 ckb cks vaux vss sg13g2_inv_1
xck2 ck ckb vaux vss sg13g2_inv_2
cwck ck vss 10f
{corner.drive("rst", rst)}
v0 n0_b vss {n_source(0, writes)}
xd0 n0 n0_b vdd vss sg13g2_inv_1
v1 n1_b vss {n_source(1, writes)}
xd1 n1 n1_b vdd vss sg13g2_inv_1
{corner.drive("cal2", cal2)}
xdiv ck n0 n1 rst fb fb_out calp cal2 vst vdd vss div
cwfb fb vss 13f
* fb: the gates of pfdcp's fb squarer; fb_out: a flip-flop clock of the logic and its route
xfbl1 vstl fb vstl vstl sg13_lv_pmos w=2u l=0.13u
xfbl2 vss fb vss vss sg13_lv_nmos w=8u l=0.13u
xfol folq folqn fb_out vss vdd vdd vss sg13g2_dfrbp_1
cwfo fb_out vss 20f
ccalp calp vss 15f
bpow pw 0 v={vdd}*(-i(vvdd)) + {vst_v:.4f}*(-i(vvst))
.tran {step:.3e} {stop:.4e} 0 {step:.3e}
.control
run
set filetype=binary
write div.raw {probes} v(pw)
rusage tranpoints
quit
.endc
.end
"""


def edges(w, node, level):
    return pllwave.rising_edges(w["time"], w[f"v({node})"], level)


def run(name, text):
    d, vals = corner.ngspice(name, text, must_pass=False)
    if vals is None:
        # a time step too small at one maximum step: the same deck once more at a finer one
        step = re.search(r"^\.tran (\S+)", text, re.M).group(1)
        finer = f"{float(step) * 0.7:.3e}"
        d, _ = corner.ngspice(f"{name}_retry", re.sub(r"^\.tran \S+ (\S+) 0 \S+", rf".tran {finer} \1 0 {finer}",
                                                       text, flags=re.M))
    try:
        return pllwave.read_raw(os.path.join(d, "div.raw"))
    except (OSError, ValueError) as e:
        fail(f"{name}: {e}")


def window(w, t0, t1):
    """The waveforms from t0 to t1."""
    keep = (w["time"] >= t0) & (w["time"] <= t1)
    return {k: v[keep] for k, v in w.items()}


def counts(w):
    t_ck = edges(w, "ck", vdd / 2)
    t_fb = edges(w, "fb", vst_v / 2)
    return t_ck, t_fb


def judge(name, t_ck, t_fb, writes):
    """fb periods from the second fb edge on against the ratios written: a write may show from the period
    after the one it lands in, and must show by the next. Returns the periods of neither ratio and, for
    each write, the periods judged on its ratio alone."""
    c = pllwave.periods_between(t_ck, t_fb)
    in_force = lambda t: [k for k, (tw, _) in enumerate(writes) if tw <= t][-1]
    wrong, alone = 0, [0] * len(writes)
    for i in range(1, c.size):
        lo, hi = t_fb[i - 1], t_fb[i]
        allowed = {in_force(lo)} | {k for k, (tw, _) in enumerate(writes) if lo < tw + 50e-12 <= hi}
        if c[i] not in {writes[k][1] for k in allowed}:
            wrong += 1
            print(f"{name}: period {i} of {c[i]} ck periods, allowed "
                  f"{sorted(writes[k][1] for k in allowed)}", file=sys.stderr)
        if len(allowed) == 1:
            alone[allowed.pop()] += 1
    return wrong, alone


def fixed(name, n, f_ck, step):
    tck = 1 / f_ck
    # the first fb edge comes within N + 2 ck periods of the release
    stop = T_RST + ((DIVISIONS + 2) * n + 4) * tck
    w = run(name, deck(f"N = {n} at {f_ck / 1e6:.1f} MHz: count, ck to fb, fb rise, power",
                       f_ck, stop, step, [(0, n)]))
    t_ck, t_fb = counts(w)
    if t_fb.size < DIVISIONS + 2:
        fail(f"{name}: {t_fb.size} fb edges, fewer than {DIVISIONS + 2}")
    c = pllwave.periods_between(t_ck, t_fb[1:])
    k = np.searchsorted(t_ck, t_fb[-1]) - 1
    return w, c, t_fb[-1] - t_ck[k]


def top():
    """Every ratio at the top frequency in one run, written down from 16 in the middle of a division:
    DIVISIONS periods on each ratio alone."""
    tck = 1 / f_top
    t_first = T_RST + 17 * tck   # first fb edge: 16-17 ck periods after the release at N = 16
    # each write in the middle of the last division counted on the ratio before it
    writes, t = [(0, RATIOS[0])], t_first + (DIVISIONS + 0.5) * RATIOS[0] * tck
    for old, new in zip(RATIOS, RATIOS[1:]):
        writes.append((t, new))
        t += (old / 2 + old + (DIVISIONS - 0.5) * new) * tck
    stop = t + (RATIOS[-1] / 2 + 4) * tck
    w = run("top", deck(f"N = {' '.join(map(str, RATIOS))} at {f_top / 1e6:.1f} MHz: count", f_top, stop,
                        STEP_TOP, writes, probes="v(ck) v(fb)"))
    t_ck, t_fb = counts(w)
    wrong, alone = judge("top", t_ck, t_fb, writes)
    for (_, n), a in zip(writes, alone):
        if a < DIVISIONS:
            fail(f"top: {a} periods on N = {n} alone, fewer than {DIVISIONS}")
    return wrong


def calp_error(w, widths, period, t0, t1):
    """Worst |calp width - widths x period| over whole pulses from t0 to t1."""
    t, v = w["time"], w["v(calp)"]
    up = pllwave.rising_edges(t, v, vdd / 2)
    down = pllwave.rising_edges(t, -v, -vdd / 2)
    up = up[(up > t0) & (up < t1)]
    errors = []
    for u in up:
        j = np.searchsorted(down, u)
        if j < down.size and down[j] < t1:
            errors.append(abs(down[j] - u - widths * period))
    if len(errors) < 3:
        fail(f"calp: {len(errors)} whole pulses, fewer than 3")
    return max(errors)


def power_uw(w):
    t = w["time"]
    t_fb = edges(w, "fb", vst_v / 2)
    if t_fb.size < 4:
        fail("power: fewer than 4 fb edges")
    a, b = t_fb[1], t_fb[-1]
    keep = (t >= a) & (t <= b)
    return float(np.trapezoid(w["v(pw)"][keep], t[keep]) / (b - a)) * 1e6


def sixteen():
    """N = 16 at 1 GHz: out of reset; rst held 47.7 ns in a division and released with cal2 high; then the
    ratio writes, not aligned to a division."""
    n, f_ck = RATIOS[0], RATIOS[0] * FREF
    tck = 1 / f_ck
    release = RST_AT + RST_HOLD
    rst = (f"pwl(0 0 {T_RST} 0 {T_RST + 50e-12} {vdd} {RST_AT} {vdd} {RST_AT + 50e-12} 0 "
           f"{release} 0 {release + 50e-12} {vdd})")
    cal2 = steps_pwl([(0, vdd), (CAL2_AT, 0), (WRITE_AT, vdd)])
    writes = [(0, n)] + [(WRITE_AT + i * STEP_HOLD, m) for i, m in enumerate(STEP_SEQUENCE[1:])]
    # the rest of the division written in, one more of the old ratio and a whole one of the new
    stop = writes[-1][0] + (2 * STEP_SEQUENCE[-2] + STEP_SEQUENCE[-1]) * tck + 1e-9
    w = run("n16", deck(f"N = 16 at {f_ck / 1e6:.0f} MHz: count, calp, power, rst held and released, calp "
                        f"with cal2 high, ratio writes {' '.join(map(str, STEP_SEQUENCE))} unaligned",
                        f_ck, stop, STEP_LOCKED, writes, cal2=cal2, rst=rst))
    t_ck, t_fb = counts(w)

    # out of reset
    locked = window(w, 0, RST_AT)
    f = t_fb[t_fb < RST_AT]
    if f.size < DIVISIONS + 2:
        fail(f"n16: {f.size} fb edges before rst, fewer than {DIVISIONS + 2}")
    c = pllwave.periods_between(t_ck, f[1:])
    k = np.searchsorted(t_ck, f[-1]) - 1
    # ck's periods alternate by about 5 ps, so their median moves with the span it is taken over: T comes
    # from the span out of reset, before rst, for both calp widths
    period = float(np.median(np.diff(t_ck[t_ck < RST_AT])))
    calp = calp_error(w, 1, period, T_RST + 20e-9, RST_AT)

    # rst held and released
    t, v = w["time"], w["v(fb)"]
    held = (t > RST_AT + 2 * tck) & (t < release)
    high = float(np.max(v[held]))
    after = t_fb[(t_fb > release) & (t_fb < WRITE_AT)]
    if after.size < 4:
        fail(f"rst: {after.size} fb edges after the release, fewer than 4")
    bad_rst = int(np.sum(pllwave.periods_between(t_ck, after) != n))
    cal2_error = calp_error(w, 2, period, release + 20e-9, WRITE_AT)

    # ratio writes
    wrong, alone = judge("n16", t_ck, t_fb[t_fb >= after[-2]], writes)
    for (_, m), a in zip(writes[1:], alone[1:]):
        if a < 1:
            fail(f"n16: no period on N = {m} alone after its write")
    return dict(locked=locked, counts=c, delay=f[-1] - t_ck[k], calp=calp, cal2=cal2_error,
                rst=(high, bad_rst, after[0] - release), steps=wrong)


def transistors(netlist, top="div"):
    subckts, body = {}, None
    for line in netlist.splitlines():
        words = line.split(";")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            body = subckts.setdefault(words[1].lower(), [])
        elif words[0].lower() == ".ends":
            body = None
        elif body is not None and words[0][0] in "xX":
            body.append([x.lower() for x in words[1:] if "=" not in x])

    def count(name):
        if name not in subckts:
            fail(f"transistor count: no subcircuit {name}")
        total = 0
        for words in subckts[name]:
            ref = words[-1]
            if re.match(r"sg13_(lv|hv)_[np]mos$", ref):
                total += 1
            elif ref in subckts:
                total += count(ref)
        return total
    return count(top)


jobs = {}
with ThreadPoolExecutor(max_workers=WORKERS) as ex:
    jobs["n16"] = ex.submit(sixteen)
    jobs["top"] = ex.submit(top)
    for n in RATIOS[1:]:
        jobs[f"n{n}"] = ex.submit(fixed, f"locked_n{n}", n, n * FREF, STEP_LOCKED)
    res = {k: j.result() for k, j in jobs.items()}
n16 = res["n16"]
res["n16"] = (n16["locked"], n16["counts"], n16["delay"])


def edge_time(t, v, swing):
    """Median 20-80 % time of the rising edges of v from 0 to swing (falling edges: swing - v)."""
    lo = pllwave.rising_edges(t, v, 0.2 * swing)
    hi = pllwave.rising_edges(t, v, 0.8 * swing)
    if lo.size == 0 or hi.size == 0:
        fail("no whole edge on fb or fb_out")
    j = np.searchsorted(hi, lo)
    ok = j < hi.size
    return float(np.median(hi[j[ok]] - lo[ok]))


wrong = 0
rise = []
edge = []
edge_out = []
for n in RATIOS:
    w, c, delay = res[f"n{n}"]
    bad = int(np.sum(c != n))
    wrong += bad
    print(f"ck_to_fb_ps_n{n} = {delay * 1e12:.1f}")
    rise.append(pllwave.rise_time(w["time"], w["v(fb)"], vst_v))
    edge.append(max(edge_time(w["time"], w["v(fb)"], vst_v), edge_time(w["time"], vst_v - w["v(fb)"], vst_v)))
    edge_out.append(edge_time(w["time"], w["v(fb_out)"], vdd))
    if bad:
        print(f"counts_n{n} = {' '.join(str(int(x)) for x in c)}", file=sys.stderr)
print(f"wrong_counts = {wrong}")
print(f"wrong_counts_top = {res['top']}")
print(f"f_top_mhz = {f_top / 1e6:.1f}")
print(f"step_wrong_periods = {n16['steps']}")
print(f"calp_error_ps = {n16['calp'] * 1e12:.2f}")
print(f"calp_cal2_error_ps = {n16['cal2'] * 1e12:.2f}")
print(f"fb_rise_ps = {max(rise) * 1e12:.1f}")
print(f"fb_edge_ps = {max(edge) * 1e12:.1f}")
print(f"fb_out_edge_ps = {max(edge_out) * 1e12:.1f}")
print(f"power_uw = {power_uw(n16['locked']):.1f}")
high, bad_rst, first = n16["rst"]
print(f"rst_fb_high_v = {high:.3f}")
print(f"rst_wrong_periods = {bad_rst}")
print(f"rst_first_fb_ns = {first * 1e9:.2f}")
print(f"transistors = {transistors(corner.cells)}")

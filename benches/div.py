"""Bench `div`: the feedback divider's counts, ratio steps, calp width, reset and power at one corner.

ck comes from a pulse source through two kit inverters, as the ring's level shifter drives it; fb goes into its
real loads (wire and pfdcp's input stage) and fb_out into a flip-flop clock of the logic and its route. Every ratio is run at its
locked frequency N x fref and at the top frequency; ratio writes not aligned to a division must give only
whole old or whole new fb periods. Prints name = value lines; exits non-zero when a simulation fails or a
figure cannot be measured.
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
DIVISIONS = 4            # fb periods counted a run; out of reset every division repeats the same states
STEP_LOCKED = 10e-12
STEP_TOP = 5e-12
STEP_COUNT = 10e-12      # ratio-step runs
CALP_STEP = 5e-12        # calp width is judged to 10 ps
F_STEP = 1e9             # ck of the ratio-step runs
STEP_SEQUENCES = ((16, 13, 15, 14, 16), (16, 14, 15, 13, 16))
STEP_HOLD = 61.3e-9      # between ratio writes: no multiple of any division
RST_AT, RST_HOLD = 40e-9, 47.7e-9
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


def n_source(bit, writes):
    """pwl for the drive source of ratio bit `bit` (inverted by the kit buffer) from (time, N) writes."""
    points = []
    for t, n in writes:
        level = 0 if (ratio_bits(n) >> bit) & 1 else vdd
        if points:
            points.append(f"{t:.4e} {points[-1].split()[1]}")
        points.append(f"{t + 50e-12:.4e} {level}")
    points[0] = f"0 {points[0].split()[1]}"
    return "pwl(" + " ".join(points) + ")"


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
{corner.drive("cal2", vdd if cal2 else 0)}
xdiv ck n0 n1 rst fb fb_out calp cal2 vst vdd vss div
cwfb fb vss 13f
* fb: pfdcp_in's gates; fb_out: a flip-flop clock of the logic and its route
xfbl1 vstl fb vstl vstl sg13_lv_pmos w=0.84u l=0.13u
xfbl2 vss fb vss vss sg13_lv_nmos w=6u l=0.13u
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


def counts(w):
    t_ck = edges(w, "ck", vdd / 2)
    t_fb = edges(w, "fb", vst_v / 2)
    return t_ck, t_fb


def fixed(name, n, f_ck, step):
    tck = 1 / f_ck
    stop = T_RST + (DIVISIONS + 3) * n * tck
    w = run(name, deck(f"N = {n} at {f_ck / 1e6:.1f} MHz: count, ck to fb, fb rise, calp, power",
                       f_ck, stop, step, [(0, n)]))
    t_ck, t_fb = counts(w)
    if t_fb.size < DIVISIONS + 2:
        fail(f"{name}: {t_fb.size} fb edges, fewer than {DIVISIONS + 2}")
    c = pllwave.periods_between(t_ck, t_fb[1:])
    k = np.searchsorted(t_ck, t_fb[-1]) - 1
    return w, c, t_fb[-1] - t_ck[k]


def calp_error(w, widths):
    """Worst |calp width - widths x T| over whole pulses after the first fb edge, T from ck's edges."""
    t, v = w["time"], w["v(calp)"]
    t_ck = edges(w, "ck", vdd / 2)
    period = float(np.median(np.diff(t_ck)))
    up = pllwave.rising_edges(t, v, vdd / 2)
    down = pllwave.rising_edges(t, -v, -vdd / 2)
    up = up[up > T_RST + 20e-9]
    errors = []
    for u in up:
        j = np.searchsorted(down, u)
        if j < down.size:
            errors.append(abs(down[j] - u - widths * period))
    if len(errors) < 3:
        fail(f"calp: {len(errors)} whole pulses, fewer than 3")
    return max(errors)


def power_uw(w, n, f_ck):
    t = w["time"]
    t_fb = edges(w, "fb", vst_v / 2)
    if t_fb.size < 4:
        fail("power: fewer than 4 fb edges")
    a, b = t_fb[1], t_fb[-1]
    keep = (t >= a) & (t <= b)
    return float(np.trapezoid(w["v(pw)"][keep], t[keep]) / (b - a)) * 1e6


def steps(name, sequence):
    t_writes = [0.0] + [T_RST + 20e-9 + i * STEP_HOLD for i in range(1, len(sequence))]
    writes = list(zip(t_writes, sequence))
    stop = t_writes[-1] + 4 * 16 / F_STEP
    w = run(name, deck(f"ratio writes {' '.join(map(str, sequence))} at {F_STEP / 1e6:.0f} MHz, unaligned",
                       F_STEP, stop, STEP_COUNT, writes))
    t_ck, t_fb = counts(w)
    c = pllwave.periods_between(t_ck, t_fb)
    in_force = lambda t: [n for tw, n in writes if tw <= t][-1]
    wrong = 0
    for i in range(1, c.size):
        lo, hi = t_fb[i - 1], t_fb[i]  # writes before hi can set period i at the latest
        allowed = {in_force(lo)} | {n for tw, n in writes if lo < tw + 50e-12 <= hi}
        if c[i] not in allowed:
            wrong += 1
            print(f"{name}: period {i} of {c[i]} ck periods, allowed {sorted(allowed)}", file=sys.stderr)
    seen = set(int(x) for x in c[1:])
    if not set(sequence) <= seen:
        fail(f"{name}: ratios {sorted(set(sequence) - seen)} never counted")
    return wrong


def reset_run():
    n, f_ck = 16, 16 * FREF
    rst = (f"pwl(0 0 {T_RST} 0 {T_RST + 50e-12} {vdd} {RST_AT} {vdd} {RST_AT + 50e-12} 0 "
           f"{RST_AT + RST_HOLD} 0 {RST_AT + RST_HOLD + 50e-12} {vdd})")
    stop = RST_AT + RST_HOLD + 6 * n / f_ck
    w = run("rst", deck("rst held 47.7 ns in a division at N = 16, then released", f_ck, stop, STEP_LOCKED,
                        [(0, n)], rst=rst))
    t, v = w["time"], w["v(fb)"]
    t_ck, t_fb = counts(w)
    held = (t > RST_AT + 2 / f_ck) & (t < RST_AT + RST_HOLD)
    high = float(np.max(v[held]))
    after = t_fb[t_fb > RST_AT + RST_HOLD]
    if after.size < 4:
        fail(f"rst: {after.size} fb edges after the release, fewer than 4")
    c = pllwave.periods_between(t_ck, after)
    return high, int(np.sum(c != n)), after[0] - (RST_AT + RST_HOLD)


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
    for n in RATIOS:
        jobs[f"n{n}"] = ex.submit(fixed, f"locked_n{n}", n, n * FREF, STEP_LOCKED if n != 16 else CALP_STEP)
        jobs[f"top{n}"] = ex.submit(fixed, f"top_n{n}", n, f_top, STEP_TOP)
    for i, s in enumerate(STEP_SEQUENCES):
        jobs[f"step{i}"] = ex.submit(steps, f"steps_{i}", s)
    jobs["cal2"] = ex.submit(lambda: run("calp_cal2", deck("calp with cal2 = 1 at N = 16, 1 GHz", 16 * FREF,
                                                           T_RST + 6 * 16 / (16 * FREF), CALP_STEP, [(0, 16)],
                                                           cal2=1)))
    jobs["rst"] = ex.submit(reset_run)
    res = {k: j.result() for k, j in jobs.items()}

def edge_time(t, v, swing):
    """Median 20-80 % time of the rising edges of v from 0 to swing (falling edges: swing - v)."""
    lo = pllwave.rising_edges(t, v, 0.2 * swing)
    hi = pllwave.rising_edges(t, v, 0.8 * swing)
    if lo.size == 0 or hi.size == 0:
        fail("no whole edge on fb or fb_out")
    j = np.searchsorted(hi, lo)
    ok = j < hi.size
    return float(np.median(hi[j[ok]] - lo[ok]))


wrong = wrong_top = 0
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
    _, c_top, _ = res[f"top{n}"]
    bad_top = int(np.sum(c_top != n))
    wrong_top += bad_top
    if bad_top:
        print(f"counts_top_n{n} = {' '.join(str(int(x)) for x in c_top)}", file=sys.stderr)
print(f"wrong_counts = {wrong}")
print(f"wrong_counts_top = {wrong_top}")
print(f"f_top_mhz = {f_top / 1e6:.1f}")
print(f"step_wrong_periods = {sum(res[f'step{i}'] for i in range(len(STEP_SEQUENCES)))}")
print(f"calp_error_ps = {calp_error(res['n16'][0], 1) * 1e12:.2f}")
print(f"calp_cal2_error_ps = {calp_error(res['cal2'], 2) * 1e12:.2f}")
print(f"fb_rise_ps = {max(rise) * 1e12:.1f}")
print(f"fb_edge_ps = {max(edge) * 1e12:.1f}")
print(f"fb_out_edge_ps = {max(edge_out) * 1e12:.1f}")
print(f"power_uw = {power_uw(res['n16'][0], 16, 16 * FREF):.1f}")
high, bad_rst, first = res["rst"]
print(f"rst_fb_high_v = {high:.3f}")
print(f"rst_wrong_periods = {bad_rst}")
print(f"rst_first_fb_ns = {first * 1e9:.2f}")
print(f"transistors = {transistors(corner.cells)}")

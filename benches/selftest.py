"""Bench `selftest`: the self-test's resolution and calibration headroom at one corner, with bias, filter,
regulator, ring and the whole pfdcp as transistors.

The band is searched from counts at vmid as pll_ctrl searches it. Each ratio's lock point is where the
searched band's ring, on the regulator's DC output under that ring's current, runs at N x fref. A calibration
reading is pfdcp's self-test armed as pll_ctrl arms it (st_cal held, st_arm high for nine reference cycles,
PFD1 disabled) with calp pulsing one or two VCO periods wide every reference cycle, into the real filter from
the lock point, ref and fb running at pfdcp's pins;
the settled vctrl gives the ring's frequency after the pulse, and kRES = T0/(mean N_2 - mean N_1) with the
counts over 16384 reference cycles, which is 1/(16384 (f_2 - f_1)). The ist code is chosen from kRES at the
start code as self_test.sv chooses it, and kRES is then measured again at that code. CP2's fixed charge Q0
comes from calp widths of 0.2 to 3 T0 (design review DR7), and the one-pulse check from calp every cycle
against calp once (DR8).
Prints name = value lines; exits non-zero when a simulation fails.
"""
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model  # noqa: E402
import pllwave  # noqa: E402
import spicerun  # noqa: E402
from vco import KNEE_LEVELS, KNEE_STEP, knee  # noqa: E402

FREF = 62.5e6
RATIOS = (16, 15, 14, 13)
SEARCH_WINDOW = 256      # reference cycles a band-search count (pll_ctrl SEARCH_LOG2 = 8)
TC_CYCLES = 16384        # reference cycles a reading counts
ARM_CYCLES = 9           # st_arm high from PREPARE to the end of ARM (self_test SETTLE = 8)


RING_SPAN = 60e-9
RING_STEP = 20e-12
SEARCH_OFFSETS = (-0.015, 0.005)           # V about vmid: vreg of every band's search points
LOCK_OFFSETS = (-0.045, -0.025)           # V about vmid: two more points of each searched band
KNEE_OFFSETS = (-0.08, 0.0, 0.06, 0.12, 0.18)  # V about vmid: band 0's ring current up to the clamp
KNEE_HEADROOM = 0.10     # V below vdd: the highest of those points (the level shifter stops near vdd)
DC_SPAN = (-0.07, 0.06)                   # V about vmid: vctrl sweep of each searched band's regulator map

T_REF0 = 5e-9            # first reference edge of a calibration run
PULSE_STEP = 200e-12
Q0_WIDTHS = (0.2, 3.0)   # VCO periods, besides the one- and two-period readings (design review DR7)
Q0_RATIO = 16

FB_LEAD = 0.2e-9         # fb's source leads ref's by its output stage's delay, so the two reach the pins together
ARM_AFTER_FALL = 0.3e-9  # st_arm, from pll_ctrl's flip-flop on ref's falling edge, after that edge at pfdcp's pin
PULSE_RETRIES = ((1e12, 0.0, ""), (1e12, 0.0, " gmin=1e-13"), (1e12, 1e-5, ""), (1e12, 1e-5, " gmin=1e-13"),
                 (1e12, -1e-5, ""), (1e11, 0.0, " gmin=1e-13"))  # ohm at every node, V on vctrl and vc1, gmin

STEP_BUDGET = 260000     # time points over every run of a corner: 217,172 at slow, and 20 %

sys.stdout.reconfigure(line_buffering=True)
corner = spicerun.Corner("selftest")
law = model.self_test_settings(corner.root)
IST_START, IST_BASE, IST_STEP = law["start"], law["base"], law["step"]
KRES_MIN, KRES_AIM, KRES_MAX = law["kres"]
vdd = corner.vdd
steps = []


def fail(msg):
    sys.exit(f"selftest: {msg}")


def count(vals, name):
    if vals is None or "steps" not in vals:
        fail(f"{name} printed no step count")
    steps.append(int(vals["steps"]))


def head(title):
    return f"""* selftest: {title}
.include header.spice
.include cells.spice
vvdd vdd 0 {vdd}
vvss vss 0 0
"""


# ---- 1. vmid held by the filter's preset, the bias node vmid, vst, corner as simulated -------------------
deck_prep = head("vmid as the preset holds it, vst, temperature and supply") + f"""{corner.drive("en", vdd)}
{corner.drive("preset", vdd)}
{corner.drive("preset_hi", 0)}
xbias en ib_cp ib_st ib_reg vmid vmid_hi vst vdd vss bias
xlf vctrl vc1 vmid vmid_hi preset preset_hi vdd vss lf
xrcp ib_cp ib_cp vss vss sg13_lv_nmos w=1u l=4u m=16
xrst ib_st ib_st vss vss sg13_lv_nmos w=0.3u l=0.3u m=2
xrrg ib_reg ib_reg vss vss sg13_lv_nmos w=4u l=2u
btemp tsim 0 v=temper
.control
tran 2n 1.6u 0 2n
meas tran vpre_mid avg v(vctrl) from=1.4u to=1.6u
meas tran vmid_node avg v(vmid) from=1.4u to=1.6u
meas tran vst_v avg v(vst) from=1.4u to=1.6u
meas tran sim_temp_c avg v(tsim) from=1u to=1.1u
meas tran sim_vdd_v avg v(vdd) from=1u to=1.1u
let npts = length(time)
echo "steps = $&npts"
.endc
.end
"""
_, prep = corner.ngspice("prep", deck_prep)
for k in ("vpre_mid", "vmid_node", "vst_v"):
    if k not in prep:
        fail(f"the preset run did not measure {k}")
count(prep, "the preset run")
corner.seen(prep)
vmid, vmid_node, vst_v = prep["vpre_mid"], prep["vmid_node"], prep["vst_v"]
print(f"vmid_v = {vmid:.4f}")
print(f"vmid_node_v = {vmid_node:.4f}")
print(f"vst_v = {vst_v:.4f}")


# ---- ring on a held vreg: ck frequency and the ring's supply current ------------------------------------
def ring_run(job):
    """(ck frequency, ring current) of a band on a held vreg; the frequency is None for a tag starting with
    'i', whose run reads the current alone."""
    band, vr, tag = job
    freq = "" if tag.startswith("i") else f"""meas tran ta when v(ck)={vdd / 2} rise=5
meas tran tb when v(ck)={vdd / 2} rise=25
let f_ck = 20/(tb-ta)
echo "f_ck = $&f_ck"
"""
    text = head(f"band {band} with vreg held at {vr:.5f} V: ck frequency and ring current") + f"""vreg vreg vss {vr:.6f}
{corner.bits("band", band, 4)}
xring vreg band0 band1 band2 band3 ck vdd vss ring
cck ck vss 25f
ikick vss xring.p1 pulse(0 100u 1n 10p 10p 200p 1)
.control
tran {RING_STEP} {RING_SPAN} 0 {RING_STEP}
{freq}meas tran iring_a avg i(vreg) from=10n to={RING_SPAN}
let npts = length(time)
echo "steps = $&npts"
.endc
.end
"""
    _, vals = corner.ngspice(f"ring_{tag}", text)
    for k in ("iring_a",) if tag.startswith("i") else ("f_ck", "iring_a"):
        if k not in vals:
            fail(f"band {band} at vreg {vr:.4f} V did not measure {k}")
    count(vals, f"ring_{tag}")
    return vals.get("f_ck"), -vals["iring_a"]


def poly(c, x):
    return " + ".join(f"({a:.8e})*pwr({x},{len(c) - 1 - i})" if i < len(c) - 1 else f"({a:.8e})"
                      for i, a in enumerate(c))


def regulator(tag, title, load, sweep):
    """Regulator DC output: `load` is its ring load line, `sweep` the .dc statement; returns (x, vreg)."""
    text = head(title) + f"""{corner.drive("en", vdd)}
vctl vctrl vss {vmid:.5f}
xbias en ib_cp ib_st ib_reg vmid vmid_hi vst vdd vss bias
xreg vctrl vreg en ib_reg vdd vss reg
xrcp ib_cp ib_cp vss vss sg13_lv_nmos w=1u l=4u m=16
xrst ib_st ib_st vss vss sg13_lv_nmos w=0.3u l=0.3u m=2
{load}
.control
{sweep}
wrdata dc.txt v(vreg)
echo "steps = 0"
.endc
.end
"""
    d, vals = corner.ngspice(f"reg_{tag}", text)
    try:
        data = np.loadtxt(os.path.join(d, "dc.txt"))
    except (OSError, ValueError) as e:
        fail(f"regulator sweep {tag} unreadable: {e}")
    if data.ndim != 2 or data.shape[0] < 10:
        fail(f"regulator sweep {tag} is short")
    return data[:, 0], data[:, 1]


# ---- 2. every band at two held vreg levels about vmid ----------------------------------------------
t_wall = time.monotonic()
pool = ThreadPoolExecutor(max_workers=4)
search_pts = vmid + np.array(SEARCH_OFFSETS)
search = np.array(list(pool.map(ring_run, [(b, vr, f"b{b}_s{i}") for b in range(16)
                                          for i, vr in enumerate(search_pts)]))).reshape(16, len(search_pts), 2)

# the regulator at vmid against its load current; each band's vreg where its own current line meets it
i_lo, i_hi = 0.5 * search[:, :, 1].min(), 1.5 * search[:, :, 1].max()
i_load, vreg_load = regulator("load", "regulator DC output at vmid against a load current", "iload vreg vss dc 0",
                              f"dc iload {i_lo:.6e} {i_hi:.6e} {(i_hi - i_lo) / 200:.6e}")


def band_at_vmid(b):
    a_i = np.polyfit(search_pts, search[b, :, 1], 1)
    x = np.linspace(search_pts[0] - 0.03, search_pts[-1] + 0.03, 601)
    gap = np.interp(np.polyval(a_i, x), i_load, vreg_load) - x
    k = np.nonzero(np.diff(np.sign(gap)))[0]
    if k.size != 1:
        fail(f"band {b}: no single regulator output meets the ring's current at vmid")
    vr = x[k[0]] - gap[k[0]] * (x[k[0] + 1] - x[k[0]]) / (gap[k[0] + 1] - gap[k[0]])
    return vr, float(np.polyval(np.polyfit(search_pts, search[b, :, 0], 1), vr))


at_vmid = [band_at_vmid(b) for b in range(16)]
f_mid = np.array([f for _, f in at_vmid])
for b in range(16):
    print(f"band{b}_mhz = {f_mid[b] / 1e6:.2f}")
print(f"vreg_at_vmid_band0_v = {at_vmid[0][0]:.4f}")

# successive approximation, as pll_ctrl makes it: a trial bit is kept while the band counts more fb edges
# than reference cycles in the window (a slower band has the higher code)
choice = {}
for n in RATIOS:
    kept = 0
    for bit in (3, 2, 1, 0):
        trial = kept | (1 << bit)
        if np.floor(SEARCH_WINDOW * f_mid[trial] / (n * FREF)) > SEARCH_WINDOW:
            kept = trial
    if np.floor(SEARCH_WINDOW * f_mid[kept] / (n * FREF)) <= SEARCH_WINDOW:
        fail(f"the band search at N = {n} ended on band {kept}, which runs below N x fref at vmid")
    choice[n] = kept
    print(f"band_n{n} = {kept}")
    print(f"search_error_pct_n{n} = {100 * (f_mid[kept] / (n * FREF) - 1):.2f}")


# ---- 3. the searched bands near their lock points; band 0 up to the clamp for the window's top -----------
bands = sorted(set(choice.values()))
lock_pts = vmid + np.array(LOCK_OFFSETS)
knee_pts = np.minimum(vmid_node + np.array(KNEE_OFFSETS), vdd - KNEE_HEADROOM - 0.01 * np.arange(4, -1, -1))
jobs = [(b, vr, f"b{b}_l{i}") for b in bands for i, vr in enumerate(lock_pts)]
jobs += [(0, vr, f"i_b0_k{i}") for i, vr in enumerate(knee_pts)]
more = dict(zip([j[2] for j in jobs], pool.map(ring_run, jobs)))

curve = {}
for b in bands:
    vr = np.concatenate([lock_pts, search_pts])
    fi = np.array([more[f"b{b}_l{i}"] for i in range(len(lock_pts))] + list(search[b]))
    order = np.argsort(vr)
    curve[b] = dict(v=vr[order], f=fi[order, 0], i=np.polyfit(vr[order], fi[order, 1] * 1e3, 2))

i0 = np.polyfit(knee_pts, np.array([more[f"i_b0_k{i}"][1] for i in range(len(knee_pts))]) * 1e3, 2)
levels = vmid_node + KNEE_STEP * np.arange(KNEE_LEVELS + 1)
levels = levels[levels <= vdd]
x0, v0 = regulator("knee", "regulator DC output, band 0's ring current as its load",
                   f"bring vreg vss i=({poly(i0, 'v(vreg)')})*1e-3",
                   f"dc vctl {levels[0]:.5f} {levels[-1]:.5f} 0.005")
try:
    top = knee(levels, np.interp(levels, x0, v0))
except ValueError as err:
    fail(str(err))
print(f"window_top_v = {top:.4f}")


def regulator_map(b):
    lo, hi = vmid + DC_SPAN[0], vmid + DC_SPAN[1]
    return regulator(f"b{b}", f"regulator DC output against vctrl, band {b}'s ring current as its load",
                     f"bring vreg vss i=({poly(curve[b]['i'], 'v(vreg)')})*1e-3", f"dc vctl {lo:.5f} {hi:.5f} 0.001")


maps = dict(zip(bands, pool.map(regulator_map, bands)))


def lock_point(n):
    """vctrl at which the searched band runs at N x fref: the ring's curve, then the regulator's map."""
    c = curve[choice[n]]
    fit = np.polyfit(c["v"], c["f"] / 1e9, 2)
    roots = np.roots(fit - np.array([0, 0, n * FREF / 1e9]))
    roots = roots[np.isreal(roots)].real
    roots = roots[(roots >= c["v"][0]) & (roots <= c["v"][-1])]
    if roots.size != 1:
        fail(f"N = {n}: the lock point lies outside the ring points of band {choice[n]}")
    vc, vr = maps[choice[n]]
    if np.any(np.diff(vr) <= 0):
        fail(f"band {choice[n]}: the regulator's output does not rise with vctrl over the map")
    if not vr[0] < roots[0] < vr[-1]:
        fail(f"N = {n}: the lock point's vreg {roots[0]:.4f} V lies outside the regulator's map")
    return float(np.interp(roots[0], vr, vc)), float(roots[0])


lock = {n: lock_point(n) for n in RATIOS}
for n in RATIOS:
    print(f"vctrl_lock_v_n{n} = {lock[n][0]:.4f}")


# ---- 4. calibration readings: the self-test part armed as pll_ctrl arms it, into the real filter ---------
def pulse_run(job):
    """One reading with st_cal held: calp pulses `width` VCO periods wide before every reference edge, st_arm
    high for nine reference cycles from a falling reference edge. single: calp pulses once only."""
    n, code, width, single, tag = job
    t0 = 1 / (n * FREF)
    v_start = lock[n][0]
    t_arm = T_REF0 + 8e-9 + ARM_AFTER_FALL
    t_off = t_arm + ARM_CYCLES / FREF
    t_stop = t_off + 3e-9
    rise = T_REF0 + 1 / FREF - t0
    if single:
        calp = (f"pwl(0 {vdd} {rise - 40e-12:.5e} {vdd} {rise - 10e-12:.5e} 0 {rise + width * t0 - 40e-12:.5e} 0 "
                f"{rise + width * t0 - 10e-12:.5e} {vdd})")
    else:
        calp = f"pulse({vdd} 0 {rise - 40e-12:.5e} 30p 30p {width * t0 - 30e-12:.5e} {1 / FREF:.5e})"
    text = head(f"reading with st_cal held at N = {n}, ist {code}, calp {width:g} T0"
                f"{' once' if single else ' every cycle'}, from vctrl {v_start:.4f} V") + f"""{corner.drive("en", vdd)}
xbias en ib_cp ib_st ib_reg vmid vmid_hi vst vdd vss bias
xrrg ib_reg ib_reg vss vss sg13_lv_nmos w=4u l=2u
xlf vctrl vc1 vmid vmid_hi preset preset_hi vdd vss lf
{corner.drive("preset", 0)}
{corner.drive("preset_hi", 0)}
vq vc1p vc1 0
* ref through kit inverters; fb through the divider's output stage on vst, three ck periods high
vrefs refs vss pulse(0 {vdd} {T_REF0 - 25e-12:.5e} 50p 50p 7.95n {1 / FREF:.5e})
xrf1 refs_b refs vdd vss sg13g2_inv_1
xrf2 ref refs_b vdd vss sg13g2_inv_2
vfbs fbs vss pulse(0 1 {T_REF0 - FB_LEAD - 10e-12:.5e} 20p 20p {3 * t0:.5e} {1 / FREF:.5e})
bys ys0 vss v=v(vst)*(1-v(fbs))
rys ys0 ys 1k
cys ys vss 20f
xfbo ys vst vst vss fb fb_out vst vss vdd div_fbout
cw_fbo fb_out vss 22f
vcalp calp_b vss {calp}
xdcalp calp calp_b vdd vss sg13g2_inv_2
{corner.drive("st_arm", f"pwl(0 {vdd} {t_arm:.5e} {vdd} {t_arm + 50e-12:.5e} 0 {t_off:.5e} 0 {t_off + 50e-12:.5e} {vdd})")}
{corner.drive("st_cal", vdd)}
{corner.drive("st_zero", 0)}
{corner.drive("pfd_en", 0)}
{corner.bits("ist", code, 3)}
{corner.bits("trim", 16, 5)}
{corner.bits("icp", 3, 3)}
{corner.bits("n", n - 13, 2)}
xpfdcp ref fb calp pfd_en st_arm st_cal st_zero trim0 trim1 trim2 trim3 trim4 icp0 icp1 icp2
+ ist0 ist1 ist2 n0 n1 ib_cp ib_st vst vctrl vc1p ph_early ph_late slip_early slip_late vdd vss pfdcp
cw_phe ph_early vss 22f
cw_phl ph_late vss 22f
cw_sle slip_early vss 22f
cw_sll slip_late vss 22f
cw_fb fb vss 10f
cw_calp calp vss 25f
cw_vctrl vctrl vss 10f
cw_vc1 vc1 vss 10f
cw_vst vst vss 20f
.ic v(vctrl)={v_start:.5f} v(vc1)={v_start:.5f}
* gear and a 1 Tohm shunt (0.1 fC over a reading): with trap the whole pfdcp lost the time step at a
* reference edge (typ, calp 3 T0), and with gear alone at fast (calp 0.2 T0)
.option klu method=gear rshunt=1e12
.control
set filetype=binary
tran 50p {t_stop:.5e} 0 {PULSE_STEP}
let npts = length(time)
echo "steps = $&npts"
write pulse.raw v(vctrl) v(vc1) i(vq) v(calp)
.endc
.end
"""
    # the whole pfdcp's operating point at times fails in gmin stepping, and at fast a run's time step at
    # times collapses: a smaller gmin and vctrl and vc1 10 uV either way are tried in turn before a lower
    # shunt, because at 1e10 ohm the 3 T0 reading at fast moved CP2's fixed charge by 17 % of a period
    for shunt, nudge, gmin in PULSE_RETRIES:
        deck = text.replace("rshunt=1e12", f"rshunt={shunt:.0e}{gmin}").replace(
            f".ic v(vctrl)={v_start:.5f} v(vc1)={v_start:.5f}",
            f".ic v(vctrl)={v_start + nudge:.5f} v(vc1)={v_start + nudge:.5f}")
        d, vals = corner.ngspice(f"pulse_{tag}", deck, must_pass=False)
        if vals is not None:
            break
    else:
        fail(f"pulse_{tag}: no run of {len(PULSE_RETRIES)} shunts and nudges got through")
    count(vals, f"pulse_{tag}")
    try:
        w = pllwave.read_raw(os.path.join(d, "pulse.raw"))
    except (OSError, ValueError) as e:
        fail(f"pulse_{tag}: no waveform ({e})")
    t = w["time"]
    before = (t > t_arm - 3e-9) & (t < t_arm)
    after = t > t_off - 3e-9
    dv = float(np.mean(w["v(vctrl)"][after]) - np.mean(w["v(vctrl)"][before]))
    split = float(np.mean(w["v(vc1)"][after]) - np.mean(w["v(vctrl)"][after]))
    q = float(np.trapezoid(w["i(vq)"], t))
    up = pllwave.rising_edges(t, w["v(calp)"], vdd / 2)
    down = pllwave.rising_edges(t, -w["v(calp)"], -vdd / 2)
    k = np.searchsorted(down, up[0])
    if k >= down.size:
        fail(f"pulse_{tag}: calp never fell")
    return dict(dv=dv, split=split, q=q, width=float(down[k] - up[0]), t0=t0)


def vreg_after(n, dv):
    """vreg of N's band with vctrl held at the lock point plus dv (the regulator's DC map under that ring),
    or None beyond the map, where the reading has left the control window."""
    vc, vr = maps[choice[n]]
    v = lock[n][0] + dv
    if not vc[0] <= v <= vc[-1]:
        print(f"selftest: N = {n}: vctrl {v:.4f} V after a calibration pulse lies beyond the regulator's map "
              f"({vc[0]:.4f}-{vc[-1]:.4f} V); no kRES", file=sys.stderr)
        return None
    return float(np.interp(v, vc, vr))


def readings(code, ratios=RATIOS):
    """One- and two-period readings at each ratio; then the ring at the two settled vctrl levels."""
    jobs = [(n, code, w, False, f"n{n}_i{code}_w{w}") for n in ratios for w in (1, 2)]
    res = dict(zip([j[4] for j in jobs], pool.map(pulse_run, jobs)))
    ring_jobs = []
    for n in ratios:
        for w in (1, 2):
            r = res[f"n{n}_i{code}_w{w}"]
            r["vreg"] = vreg_after(n, r["dv"])
            if r["vreg"] is not None:
                ring_jobs.append((choice[n], r["vreg"], f"n{n}_i{code}_w{w}"))
    for job, (f, _) in zip(ring_jobs, pool.map(ring_run, ring_jobs)):
        res[job[2]]["f"] = f
    out = {}
    for n in ratios:
        r1, r2 = res[f"n{n}_i{code}_w1"], res[f"n{n}_i{code}_w2"]
        # the calp edges' fixed width error cancels in the difference of the two readings, as Q0 does
        df = r2["f"] - r1["f"] if "f" in r1 and "f" in r2 else 0.0
        dw = (r2["width"] - r1["width"]) / r1["t0"]
        out[n] = dict(one=r1, two=r2, kres=dw / (TC_CYCLES * df) if df > 0 else None)
    return out


def choose(kres):
    """self_test CHOOSE: the code whose kRES, scaled from the start code by the CP2 current law, lies in
    the window and nearest the aim; None when none does."""
    if kres is None:
        return None
    scaled = kres * (IST_BASE + IST_STEP * IST_START)
    best = None
    for c in range(8):
        units = IST_BASE + IST_STEP * c
        if KRES_MIN * units <= scaled <= KRES_MAX * units:
            err = abs(scaled - KRES_AIM * units)
            if best is None or err < best[1]:
                best = (c, err)
    return None if best is None else best[0]


start = readings(IST_START)
codes = {n: choose(start[n]["kres"]) for n in RATIOS}
chosen = {}
for c in sorted(set(codes.values()) - {None, IST_START}):
    chosen[c] = readings(c, tuple(n for n in RATIOS if codes[n] == c))
at_code = {}
for n in RATIOS:
    c = codes[n]
    at_code[n] = None if c is None else (start[n] if c == IST_START else chosen[c][n])

# Q0 fit at N = 16 and its chosen code: four widths; one pulse alone against calp every cycle (DR8)
q_code = codes[Q0_RATIO] if codes[Q0_RATIO] is not None else IST_START
jobs = [(Q0_RATIO, q_code, w, False, f"q_w{w:g}") for w in Q0_WIDTHS]
jobs.append((Q0_RATIO, q_code, 1, True, "q_single"))
qres = dict(zip([j[4] for j in jobs], pool.map(pulse_run, jobs)))
pool.shutdown()
wall = time.monotonic() - t_wall


# ---- 5. figures ------------------------------------------------------------------------------------------
worst_kres = 0.0
worst_margin = None
for n in RATIOS:
    s = start[n]
    print(f"kres_start_ps_n{n} = {1e12 * s['kres']:.4f}" if s["kres"] else f"kres_start_ps_n{n} = 1000")
    print(f"ist_code_n{n} = {-1 if codes[n] is None else codes[n]}")
    readings_used = [s] + ([at_code[n]] if at_code[n] is not None and at_code[n] is not s else [])
    peak = max(lock[n][0] + r["two"]["dv"] for r in readings_used)
    margin = 1e3 * (top - peak)
    worst_margin = margin if worst_margin is None else min(worst_margin, margin)
    print(f"cal_margin_mv_n{n} = {margin:.2f}")
    a = at_code[n]
    if a is None or a["kres"] is None:
        print(f"kres_ps_n{n} = 1000", file=sys.stdout)
        print(f"selftest: N = {n}: no ist code gives kRES inside 1.3-1.8 ps from the start code's reading "
              f"(pll_ctrl flags a kRES error)", file=sys.stderr)
        worst_kres = 1000.0
        continue
    k = a["kres"]
    worst_kres = max(worst_kres, k * 1e12)
    one, two = a["one"], a["two"]
    t0 = one["t0"]
    c_total = (two["q"] - one["q"]) / (two["dv"] - one["dv"])
    ip2 = (two["q"] - one["q"]) / t0
    kvco_pulse = (two["f"] - one["f"]) / (two["dv"] - one["dv"]) / (n * FREF)
    # the plan's formula with Kvco/f taken at the lock point, where readings sit (design review DR14)
    c = curve[choice[n]]
    vc, vr = maps[choice[n]]
    ring_slope = np.polyval(np.polyder(np.polyfit(c["v"], c["f"], 2)), lock[n][1])
    kvco_lock = ring_slope * np.interp(lock[n][0], vc, np.gradient(vr, vc)) / (n * FREF)
    print(f"kres_ps_n{n} = {1e12 * k:.4f}")
    print(f"kres_formula_ps_n{n} = {1e12 * c_total / (kvco_lock * ip2 * TC_CYCLES):.4f}")
    print(f"ip2_ma_n{n} = {1e3 * ip2:.4f}")
    print(f"c_filter_pf_n{n} = {1e12 * c_total:.2f}")
    print(f"kvco_lock_per_v_n{n} = {kvco_lock:.3f}")
    print(f"kvco_pulse_per_v_n{n} = {kvco_pulse:.3f}")
    print(f"pulse_one_dv_mv_n{n} = {1e3 * one['dv']:.3f}")
    print(f"pulse_two_dv_mv_n{n} = {1e3 * two['dv']:.3f}")
    print(f"pulse_one_shift_pct_n{n} = {100 * (one['f'] / (n * FREF) - 1):.3f}")
    print(f"pulse_settle_uv_n{n} = {1e6 * max(abs(one['split']), abs(two['split'])):.1f}")
    print(f"calp_one_width_error_ps_n{n} = {1e12 * (one['width'] - t0):.2f}")
    print(f"calp_two_width_error_ps_n{n} = {1e12 * (two['width'] - 2 * t0):.2f}")
print(f"kres_ps = {worst_kres:.4f}")
print(f"cal_margin_mv = {worst_margin:.2f}")

# Q0: charge against the delivered calp width, least squares over 0.2, 1, 2 and 3 T0
base = at_code[Q0_RATIO] if at_code[Q0_RATIO] is not None else start[Q0_RATIO]
points = [qres[f"q_w{Q0_WIDTHS[0]:g}"], base["one"], base["two"], qres[f"q_w{Q0_WIDTHS[1]:g}"]]
widths = np.array([p["width"] for p in points])
charges = np.array([p["q"] for p in points])
slope, q0 = np.polyfit(widths, charges, 1)
resid = charges - np.polyval([slope, q0], widths)
t0 = points[1]["t0"]
print(f"q0_ist_code = {q_code}")
print(f"q0_fc = {1e15 * q0:.2f}")
print(f"q0_pct = {100 * q0 / (slope * t0):.3f}")
print(f"q0_ip2_ma = {1e3 * slope:.4f}")
print(f"q0_fit_resid_fc = {1e15 * np.max(np.abs(resid)):.2f}")
print(f"calp_width_error_ps = {1e12 * np.max(np.abs(widths - np.array([0.2, 1, 2, 3]) * t0)):.2f}")
single = qres["q_single"]
print(f"one_pulse_ratio = {base['one']['q'] / single['q']:.4f}")
print(f"one_pulse_single_fc = {1e15 * single['q']:.2f}")


print(f"ngspice_runs = {len(steps)}")
print(f"steps = {sum(steps)}")
print(f"step_budget = {STEP_BUDGET}")
print(f"wall_minutes = {wall / 60:.2f}")
if sum(steps) > STEP_BUDGET:
    fail(f"{sum(steps)} time points, over the budget of {STEP_BUDGET}")

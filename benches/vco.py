"""Bench `vco`: every band's ck frequency over the control window, with bias, regulator and ring as transistors.

The window's top is the regulator's knee: the vctrl at which d(vreg)/d(vctrl) falls to one half, with the
ring running in band 0. Its bottom lies as far below vmid as the top lies above it, because the band search
places the lock point at vmid less the search error. The overlap of two adjacent bands is the span of
frequency that both reach inside the window, in per cent of that span's centre (negative for a gap); it is
judged for every adjacent pair whose union touches 812.5-1000 MHz.

With --supply it runs instead each ratio's band at its lock point with 40 mV p-p at 10 MHz on vdd (design
review DR12): ck's fractional frequency deviation per volt, vreg's ripple, and the ck path's delay per mV.
"""
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pllwave  # noqa: E402

F_LOW = 812.5e6
F_HIGH = 1000e6
BANDS = 16
KNEE_GAIN = 0.5
KNEE_STEP = 0.04        # V between the knee's vctrl levels, from vmid up
KNEE_LEVELS = 5         # at most; the chain stops once the gain has fallen through KNEE_GAIN
STEPS_PER_CYCLE = 50    # at least, wherever a frequency is read
STEP_MARGIN = 1.1
SETTLE_STEP = 35e-12    # settling chunks: vreg only, no frequency figure
CHUNK = 150e-9
TAIL = 50e-9            # saved end of a chunk: two 25 ns means of vreg
SETTLE_TOL = 0.15e-3    # V between those means
MAX_CHUNKS = 8
GUARD = 25e-9           # after a restart from a settled state
EDGES_SKIPPED = 3       # after a band change: the switched capacitors' charge moves ck for two cycles
BAND_CYCLES = 8
VMID_TOL = 2e-3
STEP_BUDGET = 220000    # time points over all runs of a corner: 198,715 at slow, the longest, and 10 %
STEP_BUDGET_SUPPLY = 230000  # with --supply: 205,611 at slow, and 10 %
FREF = 62.5e6
RATIOS = (13, 14, 15, 16)
RIPPLE = 20e-3          # V amplitude on vdd: 40 mV p-p
RIPPLE_F = 10e6
RIPPLE_SPAN = 1.5       # ripple periods simulated; the last whole one is read
STEPS_PER_CYCLE_SUPPLY = 200
LOCK_STEP = 0.06        # V below vmid: the second point of each ratio's lock-point interpolation


# measurement
def check_wave(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 3:
        raise ValueError("time and value arrays must be one-dimensional, equal and longer than 2")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time does not increase")
    return t, v


def frequency(t, v, threshold, start, stop, skip=0, periods=3):
    """Frequency from the rising edges in [start, stop], the first `skip` of them dropped."""
    t, v = check_wave(t, v)
    e = pllwave.rising_edges(t, v, threshold)
    e = e[(e >= start) & (e <= stop)][skip:]
    if e.size < periods + 1:
        raise ValueError(f"{e.size} rising edges in {start * 1e9:.2f}-{stop * 1e9:.2f} ns after {skip} "
                         f"skipped, {periods + 1} needed")
    return (e.size - 1) / (e[-1] - e[0])


def steps_per_cycle(t, start, stop, f):
    """Time points per cycle of f inside [start, stop]."""
    t = np.asarray(t, dtype=float)
    n = np.count_nonzero((t >= start) & (t <= stop))
    return n / ((stop - start) * f)


def mean_over(t, v, start, stop):
    """Time average of v over [start, stop]."""
    t, v = check_wave(t, v)
    k = (t >= start) & (t <= stop)
    if np.count_nonzero(k) < 2:
        raise ValueError(f"fewer than 2 points in {start * 1e9:.2f}-{stop * 1e9:.2f} ns")
    return float(np.trapezoid(v[k], t[k]) / (t[k][-1] - t[k][0]))


def settle_chunks(run_chunk, nodes, seed):
    """Chunks of CHUNK, each started from the state the last one ended in, until vreg moves SETTLE_TOL or
    less between the two 25 ns means of the chunk's tail. run_chunk(k, state) runs chunk k from state (None:
    the deck's own start) and returns the folder of its settle.raw, which is read and removed. Returns the
    last chunk's waveform, its end state on nodes, the chunks run and vreg's last mean."""
    state = seed
    for k in range(MAX_CHUNKS):
        d = run_chunk(k, state)
        w = pllwave.read_raw(os.path.join(d, "settle.raw"))
        os.remove(os.path.join(d, "settle.raw"))
        t = w["time"]
        first = mean_over(t, w["v(vreg)"], CHUNK - TAIL, CHUNK - TAIL / 2)
        last = mean_over(t, w["v(vreg)"], CHUNK - TAIL / 2, CHUNK)
        state = {n: float(w[n][-1]) for n in nodes}
        if abs(last - first) <= SETTLE_TOL:
            return w, state, k + 1, last
    raise ValueError(f"vreg still moved {1e3 * abs(last - first):.3f} mV in 25 ns after {MAX_CHUNKS} chunks")


def knee(vctrl, vreg, gain=KNEE_GAIN):
    """vctrl at which the incremental gain d(vreg)/d(vctrl), taken between held levels and placed at
    their midpoints, first falls through `gain`."""
    x = np.asarray(vctrl, dtype=float)
    y = np.asarray(vreg, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 3:
        raise ValueError("knee: at least three levels with one vreg each")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("knee: a level or vreg is not finite")
    if np.any(np.diff(x) <= 0):
        raise ValueError("knee: the levels must increase")
    slope = np.diff(y) / np.diff(x)
    mid = (x[:-1] + x[1:]) / 2
    if slope[0] < gain:
        raise ValueError(f"knee: gain {slope[0]:.3f} already below {gain} at {mid[0]:.4f} V")
    for i in range(slope.size - 1):
        if slope[i] >= gain > slope[i + 1]:
            return float(mid[i] + (gain - slope[i]) * (mid[i + 1] - mid[i]) / (slope[i + 1] - slope[i]))
    raise ValueError(f"knee: gain still {slope[-1]:.3f} at {mid[-1]:.4f} V")


def window(vmid, top):
    """Control window (bottom, top): the top mirrored about vmid."""
    if not (np.isfinite(vmid) and np.isfinite(top)) or top <= vmid:
        raise ValueError(f"window: top {top} V is not above vmid {vmid} V")
    return 2 * vmid - top, top


def spans(freqs):
    """Lowest and highest frequency of each band over the levels inside the window (rows: bands)."""
    f = np.asarray(freqs, dtype=float)
    if f.ndim != 2 or f.shape[0] < 2 or f.shape[1] < 2:
        raise ValueError("spans: one row a band, two levels at least, two bands at least")
    if not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise ValueError("spans: a frequency is missing or not positive")
    return f.min(axis=1), f.max(axis=1)


def overlaps(low, high, f_low=F_LOW, f_high=F_HIGH):
    """{b: overlap of bands b and b + 1 in per cent}, for every adjacent pair whose union touches
    [f_low, f_high]."""
    low = np.asarray(low, dtype=float)
    high = np.asarray(high, dtype=float)
    if low.shape != high.shape or low.size < 2 or np.any(high < low):
        raise ValueError("overlaps: one span a band, each with its low end first")
    judged = {}
    for b in range(low.size - 1):
        if max(high[b], high[b + 1]) < f_low or min(low[b], low[b + 1]) > f_high:
            continue
        top = min(high[b], high[b + 1])
        bottom = max(low[b], low[b + 1])
        judged[b] = 100 * (top - bottom) / ((top + bottom) / 2)
    if not judged:
        raise ValueError("overlaps: no pair of bands touches the range")
    return judged


def range_ends(low, high):
    """Lowest frequency any band reaches in the window, and the highest."""
    low = np.asarray(low, dtype=float)
    high = np.asarray(high, dtype=float)
    if low.size == 0 or low.shape != high.shape or not (np.all(np.isfinite(low)) and np.all(np.isfinite(high))):
        raise ValueError("range_ends: spans missing or not finite")
    return float(low.min()), float(high.max())


def window_drift(t, v, threshold, start, stop, skip=0):
    """Relative change of frequency across a window: its last period against its first."""
    t, v = check_wave(t, v)
    e = pllwave.rising_edges(t, v, threshold)
    e = e[(e >= start) & (e <= stop)][skip:]
    if e.size < 3:
        raise ValueError(f"{e.size} rising edges in {start * 1e9:.2f}-{stop * 1e9:.2f} ns, 3 needed for a drift")
    return abs((e[1] - e[0]) / (e[-1] - e[-2]) - 1)


def band_schedule(f0, guard=GUARD):
    """Windows (band, start, stop) of one sweep: bands 0..15 and band 0 again, each long enough for
    BAND_CYCLES cycles at a lower bound of its frequency (band 15 runs at 0.42-0.55 of band 0)."""
    out = []
    t = guard
    for b in list(range(BANDS)) + [0]:
        length = BAND_CYCLES * (1 + 1.5 * b / (BANDS - 1)) / f0
        out.append((b, t, t + length))
        t += length
    return out


def tone_fit(t, y, f):
    """Mean and amplitude of y's component at f, fitted by least squares with a linear drift beside it."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape or t.size < 8:
        raise ValueError("tone_fit: eight samples at least, one value each")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise ValueError("tone_fit: a sample is not finite")
    if (t.max() - t.min()) * f < 0.9:
        raise ValueError("tone_fit: the samples span less than one period")
    w = 2 * np.pi * f * t
    a = np.column_stack([np.ones_like(t), t - t.mean(), np.sin(w), np.cos(w)])
    c = np.linalg.lstsq(a, y, rcond=None)[0]
    return float(c[0]), float(np.hypot(c[2], c[3]))


def lock_band(f_mid, target):
    """The band the search takes: the slowest that still runs at or above the target at vmid. Where none
    does, pll_ctrl keeps band 0 if it reaches the target by vmid_hi, which this mode does not read: it stops."""
    f_mid = np.asarray(f_mid, dtype=float)
    ok = np.nonzero(f_mid >= target)[0]
    if ok.size == 0:
        raise ValueError(f"no band reaches {target / 1e6:.1f} MHz at vmid")
    return int(ok[np.argmin(f_mid[ok])])


def edge_delays(t_from, t_to):
    """For each edge of t_to, the time since the latest edge of t_from before it."""
    t_from = np.asarray(t_from, dtype=float)
    t_to = np.asarray(t_to, dtype=float)
    j = np.searchsorted(t_from, t_to) - 1
    keep = j >= 0
    return t_to[keep], t_to[keep] - t_from[j[keep]]


# simulation
def main():
    from spicerun import Corner

    sys.stdout.reconfigure(line_buffering=True)
    corner = Corner("vco")
    vdd = corner.vdd
    # the kit inverters that drive the band code come with pfdcp's netlist only, so the kit's cells are
    # included here when no listed block brought them
    stdcells = corner.kit_cells()
    steps = []
    runs = []

    def band_drive(bands):
        if isinstance(bands, int):
            return corner.bits("band", bands, 4)
        lines = []
        for i in range(4):
            pts = []
            level = None
            for t, b in bands:
                new = 0.0 if (b >> i) & 1 else vdd
                if level is None:
                    pts.append(f"0 {new}")
                elif new != level:
                    pts += [f"{t - 50e-12:.6e} {level}", f"{t:.6e} {new}"]
                level = new
            lines.append(corner.drive(f"band{i}", "pwl(" + " ".join(pts) + ")"))
        return "\n".join(lines)

    def deck(title, vc, bands, control, ics="", extra="", supply=None):
        return f"""* vco: {title}
.include header.spice
.include cells.spice
{stdcells}vvdd vdd 0 {supply or vdd}
vvss vss 0 0
{corner.drive("en", vdd)}
vctl vctrl vss {vc:.6f}
{band_drive(bands)}
xbias en ib_cp ib_st ib_reg vmid vmid_hi vst vdd vss bias
xreg vctrl vreg en ib_reg vdd vss reg
xring vreg band0 band1 band2 band3 ck vdd vss ring
* pump bias inputs: the diode each feeds sits near 0.4 V at 10 uA
rcp ib_cp vss 40k
rst ib_st vss 40k
* divider and output buffer inputs (15 fF) and the top-level ck route (10 fF)
cck ck vss 25f
{extra}
{ics}
.control
set filetype=binary
{control}
.endc
.end
"""

    def run(name, text):
        d, vals = corner.ngspice(name, text)
        log = open(os.path.join(d, "run.log"), errors="replace").read()
        m = re.search(r"Transient timepoints\s*=\s*(\d+)", log)
        if m is None:
            sys.exit(f"vco: {name} reported no time points")
        steps.append(int(m.group(1)))
        runs.append(name)
        return d, vals

    # operating point: vmid, the nodes a settled state is carried on, the corner as simulated
    op_control = "\n".join(["op", "write op.raw", "let temp_c = v(temp_c)", "let vdd_v = v(vdd)",
                            "let vmid_v = v(vmid)", 'echo "sim_temp_c = $&temp_c"', 'echo "sim_vdd_v = $&vdd_v"',
                            'echo "vmid_op = $&vmid_v"'])
    op = deck("operating point, vmid and the corner as simulated", 0.8, 0, op_control,
              extra="btemp temp_c vss v=temper")
    d, vals = corner.ngspice("op", op)
    corner.seen(vals)
    if "vmid_op" not in vals:
        sys.exit("vco: the operating point gave no vmid")
    vmid = vals["vmid_op"]
    names = pllwave.read_raw(os.path.join(d, "op.raw"))
    fixed = {"v(vdd)", "v(vss)", "v(vctrl)", "v(temp_c)"}
    nodes = sorted(k for k in names if k.startswith("v(") and "#" not in k and k not in fixed
                   and not k.endswith("_b)"))
    if "v(xreg.gz)" not in nodes or "v(xring.p1)" not in nodes:
        sys.exit("vco: the operating point lacks the regulator's or the ring's nodes")

    saves = "\n".join("save " + " ".join(nodes[i:i + 10]) for i in range(0, len(nodes), 10))

    # A settled state is carried from run to run as .ic on every node, so that a chunk or a sweep starts where
    # the last one ended: the regulator settles over 150-450 ns after a load step, longest at slow. The first
    # run kicks the ring out of its balanced DC point with p1 at 0 V.
    def ic_lines(state):
        if state is None:
            return ".ic v(xring.p1)=0"
        return "\n".join(f".ic {k}={state[k]:.9g}" for k in nodes)

    def settle(tag, vc, seed=None, band=0):
        """One band held at vc until vreg moves less than SETTLE_TOL between the last two 25 ns means;
        each chunk restarts from the state the last one ended in."""
        control = f"""{saves}
tran {SETTLE_STEP} {CHUNK} {CHUNK - TAIL} {SETTLE_STEP}
rusage tranpoints
write settle.raw"""

        def chunk(k, state):
            return run(f"{tag}_settle{k}", deck(f"band {band} settling at vctrl {vc:.4f} V, chunk {k}", vc,
                                                band, control, ic_lines(state)))[0]
        try:
            w, state, chunks, last = settle_chunks(chunk, nodes, seed)
        except ValueError as err:
            sys.exit(f"vco: {err} at vctrl {vc:.4f} V")
        f0 = frequency(w["time"], w["v(ck)"], vdd / 2, CHUNK - TAIL, CHUNK)
        return dict(state=state, vc=vc, vreg=last, f0=f0, chunks=chunks, band=band)

    def sweep(tag, settled):
        """Every band at the settled level, from that state, one after the other."""
        tmax = 1 / (STEPS_PER_CYCLE * STEP_MARGIN * settled["f0"])
        sched = band_schedule(settled["f0"])
        stop = sched[-1][2]
        control = f"""save ck vreg vmid
tran {tmax:.4e} {stop:.6e} 0 {tmax:.4e}
rusage tranpoints
write sweep.raw"""
        d, _ = run(f"{tag}_sweep", deck(f"every band at vctrl {settled['vc']:.4f} V", settled["vc"],
                                        [(0.0, 0)] + [(s, b) for b, s, _ in sched[1:]], control,
                                        ic_lines(settled["state"])))
        w = pllwave.read_raw(os.path.join(d, "sweep.raw"))
        t = w["time"]
        f = []
        spc = []
        drift = []
        for b, s, e in sched:
            skip = 0 if s == GUARD else EDGES_SKIPPED
            fb = frequency(t, w["v(ck)"], vdd / 2, s, e, skip=skip)
            f.append(fb)
            spc.append(steps_per_cycle(t, s, e, fb))
            drift.append(window_drift(t, w["v(ck)"], vdd / 2, s, e, skip))
        vm = mean_over(t, w["v(vmid)"], GUARD, stop)
        if abs(vm - vmid) > VMID_TOL:
            sys.exit(f"vco: vmid {vm:.4f} V in {tag} differs from the operating point's {vmid:.4f} V")
        first, last = sched[0], sched[-1]
        moved = mean_over(t, w["v(vreg)"], last[1], last[2]) - mean_over(t, w["v(vreg)"], first[1], first[2])
        return dict(vc=settled["vc"], f=np.array(f[:BANDS]), repeat=abs(f[-1] / f[0] - 1), vreg_moved=abs(moved),
                    spc=min(spc), drift=max(drift), vreg=mean_over(t, w["v(vreg)"], GUARD, stop))

    def fastest(settled):
        """Band 0 with vctrl at the supply: the fastest ck the clamp lets through."""
        tmax = 1 / (STEPS_PER_CYCLE * STEP_MARGIN * settled["f0"])
        stop = GUARD + 10 / settled["f0"]
        control = f"""save ck vreg
tran {tmax:.4e} {stop:.6e} 0 {tmax:.4e}
rusage tranpoints
write fmax.raw"""
        d, _ = run("fmax", deck("band 0 with vctrl at the supply", settled["vc"], 0, control,
                                ic_lines(settled["state"])))
        w = pllwave.read_raw(os.path.join(d, "fmax.raw"))
        t = w["time"]
        f = frequency(t, w["v(ck)"], vdd / 2, GUARD, stop)
        return dict(f=f, spc=steps_per_cycle(t, GUARD, stop, f), vreg=mean_over(t, w["v(vreg)"], GUARD, stop))

    def knee_chain(start):
        out = [start]
        for k in range(1, KNEE_LEVELS + 1):
            vc = vmid + k * KNEE_STEP
            if vc > vdd:
                break
            out.append(settle(f"knee{k}", vc, out[-1]["state"]))
            if k >= 2 and (out[-1]["vreg"] - out[-2]["vreg"]) / KNEE_STEP < KNEE_GAIN:
                break
        return out

    def level(tag, vc, seed):
        return sweep(tag, settle(tag, vc, seed["state"]))

    def ripple(tag, settled):
        """The settled band with 40 mV p-p at 10 MHz on vdd: ck's frequency deviation, vreg's ripple and
        the delay from the ring's p1-p2 crossing to ck, over the last whole ripple period."""
        tmax = 1 / (STEPS_PER_CYCLE_SUPPLY * STEP_MARGIN * settled["f0"])
        stop = GUARD + RIPPLE_SPAN / RIPPLE_F
        start = stop - 1 / RIPPLE_F
        source = f"dc {vdd} sin({vdd} {RIPPLE} {RIPPLE_F} {GUARD} 0 0)"
        control = f"""save ck vreg vdd xring.p1 xring.p2
tran {tmax:.4e} {stop:.6e} 0 {tmax:.4e}
rusage tranpoints
write ripple.raw"""
        d, _ = run(f"{tag}_ripple", deck(f"band {settled['band']} at vctrl {settled['vc']:.4f} V with 40 mV p-p "
                                         f"at 10 MHz on vdd", settled["vc"], settled["band"], control,
                                         ic_lines(settled["state"]), supply=source))
        w = pllwave.read_raw(os.path.join(d, "ripple.raw"))
        t, ck = check_wave(w["time"], w["v(ck)"])
        k = t >= start
        _, a_vdd = tone_fit(t[k], w["v(vdd)"][k], RIPPLE_F)
        _, a_vreg = tone_fit(t[k], w["v(vreg)"][k], RIPPLE_F)
        e = pllwave.rising_edges(t, ck, vdd / 2)
        e = e[e >= start]
        f_mean, a_f = tone_fit((e[1:] + e[:-1]) / 2, 1 / np.diff(e), RIPPLE_F)
        diff = w["v(xring.p1)"] - w["v(xring.p2)"]
        best = None
        for crossing in (pllwave.rising_edges(t, diff, 0), pllwave.rising_edges(t, -diff, 0)):
            te, delay = edge_delays(crossing, e)
            if best is None or np.median(delay) < np.median(best[1]):
                best = (te, delay)
        _, a_delay = tone_fit(best[0], best[1], RIPPLE_F)
        return dict(band=settled["band"], vc=settled["vc"], f=f_mean, sens=a_f / f_mean / a_vdd,
                    vreg_db=20 * np.log10(a_vreg / a_vdd), ck_ps_per_mv=a_delay * 1e12 / (a_vdd * 1e3),
                    delay_ps=float(np.median(best[1])) * 1e12, spc=steps_per_cycle(t, start, stop, f_mean))

    if "--supply" in sys.argv[1:]:
        t0 = time.monotonic()
        with ThreadPoolExecutor(max_workers=2) as pool:
            mid = settle("mid", vmid)
            at_mid = pool.submit(sweep, "mid", mid)
            below = pool.submit(settle, "below", vmid - LOCK_STEP, mid["state"])
            f_mid = at_mid.result()["f"]
            step = below.result()["f0"] / mid["f0"]
            jobs = {}
            for n in RATIOS:
                target = n * FREF
                b = lock_band(f_mid, target)
                vc = vmid - LOCK_STEP * (f_mid[b] - target) / (f_mid[b] * (1 - step))
                jobs[n] = pool.submit(lambda n=n, b=b, vc=vc: ripple(f"n{n}", settle(f"n{n}", vc, mid["state"], b)))
            res = {n: j.result() for n, j in jobs.items()}
        for n, r in res.items():
            print(f"regring_band_n{n} = {r['band']}")
            print(f"regring_vctrl_v_n{n} = {r['vc']:.4f}")
            print(f"regring_f_mhz_n{n} = {r['f'] / 1e6:.2f}")
            print(f"regring_sens_per_v_n{n} = {r['sens']:.4f}")
            print(f"regring_vreg_db_n{n} = {r['vreg_db']:.2f}")
            print(f"ck_path_delay_ps_n{n} = {r['delay_ps']:.1f}")
            print(f"ck_path_ps_per_mv_n{n} = {r['ck_ps_per_mv']:.4f}")
        spc = min(r["spc"] for r in res.values())
        print(f"regring_sens_per_v = {max(r['sens'] for r in res.values()):.4f}")
        print(f"steps_per_cycle_min = {spc:.1f}")
        print(f"ngspice_runs = {len(runs) + 1}")
        print(f"steps = {sum(steps)}")
        print(f"step_budget = {STEP_BUDGET_SUPPLY}")
        print(f"wall_minutes = {(time.monotonic() - t0) / 60:.2f}")
        if spc < STEPS_PER_CYCLE_SUPPLY:
            sys.exit(f"vco: {spc:.1f} time points a cycle in a ripple run, under {STEPS_PER_CYCLE_SUPPLY}")
        if sum(steps) > STEP_BUDGET_SUPPLY:
            sys.exit(f"vco: {sum(steps)} time points, over the budget of {STEP_BUDGET_SUPPLY}")
        return

    t0 = time.monotonic()
    with ThreadPoolExecutor(max_workers=2) as pool:
        at_mid = pool.submit(settle, "mid", vmid)
        at_max = pool.submit(lambda: fastest(settle("max", vdd)))
        mid = at_mid.result()
        chain = pool.submit(knee_chain, mid)
        sweeps = {"mid": pool.submit(sweep, "mid", mid)}
        levels = chain.result()
        vc_knee = np.array([s["vc"] for s in levels])
        try:
            top = knee(vc_knee, [s["vreg"] for s in levels])
            bottom, top = window(vmid, top)
        except ValueError as err:
            sys.exit(f"vco: {err}")

        def seed_for(vc):
            below = [s for s in levels if s["vc"] <= vc]
            return below[-1] if below else mid

        targets = {"bottom": bottom, "low": (bottom + vmid) / 2, "high": (vmid + top) / 2, "top": top}
        for tag, vc in targets.items():
            sweeps[tag] = pool.submit(level, tag, vc, seed_for(vc))
        fmax = at_max.result()
        sw = {k: v.result() for k, v in sweeps.items()}
    wall = time.monotonic() - t0

    order = ["bottom", "low", "mid", "high", "top"]
    freqs = np.array([sw[k]["f"] for k in order]).T
    try:
        low, high = spans(freqs)
        judged = overlaps(low, high)
        f_low, f_high = range_ends(low, high)
    except ValueError as err:
        sys.exit(f"vco: {err}")
    worst_pair = min(judged, key=judged.get)
    spc = min([sw[k]["spc"] for k in order] + [fmax["spc"]])
    repeat = max(sw[k]["repeat"] for k in order)
    vreg_moved = max(sw[k]["vreg_moved"] for k in order)
    drift = max(sw[k]["drift"] for k in order)
    if spc < STEPS_PER_CYCLE:
        sys.exit(f"vco: {spc:.1f} time points a cycle in a frequency window, under {STEPS_PER_CYCLE}")

    print(f"vmid_v = {vmid:.4f}")
    print(f"window_bottom_v = {bottom:.4f}")
    print(f"window_top_v = {top:.4f}")
    for k in order:
        print(f"vreg_{k}_v = {sw[k]['vreg']:.4f}")
    print(f"clamp_vreg_v = {fmax['vreg']:.4f}")
    for b in range(BANDS):
        print(f"band{b}_bottom_mhz = {freqs[b, 0] / 1e6:.2f}")
        print(f"band{b}_top_mhz = {freqs[b, -1] / 1e6:.2f}")
    for b, pct in judged.items():
        print(f"overlap_pct_b{b}_b{b + 1} = {pct:.2f}")
    print(f"overlap_worst_pair_low_band = {worst_pair}")
    print(f"f_low_mhz = {f_low / 1e6:.2f}")
    print(f"f_high_mhz = {f_high / 1e6:.2f}")
    print(f"overlap_min_pct = {judged[worst_pair]:.2f}")
    print(f"f_max_mhz = {fmax['f'] / 1e6:.2f}")
    print(f"steps_per_cycle_min = {spc:.1f}")
    # accuracy of the sweep: vreg follows the ring's load from band to band with the regulator's own lag,
    # and band 0 read again after band 15 finds its switched-out capacitors' bottom plates still settling
    print(f"sweep_vreg_moved_mv = {1e3 * vreg_moved:.3f}")
    print(f"band0_repeat_pct = {100 * repeat:.3f}")
    print(f"window_drift_pct_max = {100 * drift:.3f}")
    print(f"ngspice_runs = {len(runs) + 1}")
    print(f"steps = {sum(steps)}")
    print(f"step_budget = {STEP_BUDGET}")
    print(f"wall_minutes = {wall / 60:.2f}")

    with open(os.path.join(corner.run, "tuning.csv"), "w") as fh:
        fh.write(f"# corner={corner.name} vmid_v={vmid:.4f} window_bottom_v={bottom:.4f} window_top_v={top:.4f} "
                 f"f_max_mhz={fmax['f'] / 1e6:.2f} vctrl_max_v={vdd:.3f}\n")
        fh.write("band,vctrl_v,f_mhz\n")
        for b in range(BANDS):
            for i, k in enumerate(order):
                fh.write(f"{b},{sw[k]['vc']:.5f},{freqs[b, i] / 1e6:.3f}\n")
        fh.write("# knee levels (band 0): vctrl_v,vreg_v\n")
        for s in levels:
            fh.write(f"# {s['vc']:.5f},{s['vreg']:.5f}\n")

    if sum(steps) > STEP_BUDGET:
        sys.exit(f"vco: {sum(steps)} time points, over the budget of {STEP_BUDGET}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as err:
        sys.exit(f"vco: {err}")

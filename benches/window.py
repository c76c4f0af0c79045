"""Bench `window`: the edges of the lock windows of the whole pfdcp, against PFD1's balance point.

ref drives pfdcp's pin through kit inverters and fb through the divider's output stage on vst, as in the
loop. PFD1's balance point comes first: CP1's net charge a cycle into vctrl held at vmid, at trim 16 and
N = 16, against fb - ref at the pins, and the source delay that puts fb there. The edges are then
searched on the same block with PFD1 disabled, fb - ref measured at the pins against that balance point.
Each flag is retimed on ref's falling edge by a kit flip-flop, as pll_ctrl retimes it, and read from that
flip-flop; the flag itself is also read just before that edge, and the two must agree, so every flag is
static by then. settle_ns is the latest a flag rises after ref's rising edge, and clear_ns the earliest a
flag is cleared after ref's falling edge.
Every reference cycle of a run takes its own fb - ref delay. Each flag's edge is found by bisection on
that delay, one probe a flag a run: the fine pair in one deck and the coarse pair in another, run side by
side. The first run of each deck also checks both ends of the search (the flag low at the inner end,
high at the outer one), and the coarse deck's first run checks each slip flag with fb 6 ns out. An edge
is the mean of the measured fb - ref delays (less the balance point) of the last probes on either side
of it.
Prints name = value lines; exits non-zero when a run fails, a figure is missing or the flags disagree.
"""
import os
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spicerun  # noqa: E402

FREF = 62.5e6
TREF = 1 / FREF
T_FIRST = 7e-9           # first rising refb; refb falls at 1 ns, and the races are cleared and armed again
                         # within 3 ns of that
FB_HIGH = 3e-9           # fb is three ck periods high
EDGE = 50e-12            # the sources' edges, before the kit inverters
READ_FLAG = 7.5e-9       # after ref rises: the flag just before pll_ctrl retimes it
READ_RETIMED = 12e-9     # after ref rises: the retimed flag
WINDOW = 50e-12
BALANCE = tuple(-240e-12 + k * 30e-12 for k in range(5))   # source fb - ref, pins only: fb's path from the
                        # source (the divider's output stage and its buffer) is about 175 ps longer than ref's
CHARGE_C = 1e-13         # F: 1e-17 C is 0.1 mV
BALANCE_LEAD = 3         # cycles before the charges count: the operating point leaves CP1's follower off its level
TRIM_MID = 16
ICP_CODE = 3
IST_CODE = 3
N = 16

# name, flag, sign of the delay (fb lagging is positive), search interval from the zero in the
# flag's direction, resolution. The fine interval spans the row's 40-60 ps with room either side and
# halves to 1 ps in six runs; the coarse one halves to 32 ps in as many, since a run of the whole block
# takes four times one of the windows alone. An edge outside an interval stops the bench at its first run.
SEARCHES = {
    "fine": [("early", "ph_early", -1, 20e-12, 83e-12, 1e-12),
             ("late", "ph_late", 1, 20e-12, 83e-12, 1e-12)],
    "coarse": [("slip_early", "slip_early", -1, 400e-12, 2.4e-9, 32e-12),
               ("slip_late", "slip_late", 1, 400e-12, 2.4e-9, 32e-12)],
}
FLAGS = ("ph_early", "ph_late", "slip_early", "slip_late")
FAR = 6e-9               # fb far outside the windows, as when unlocked: each coarse flag must be high there
MAX_RUNS = 12
STEP = 5e-12
MAXSTEP = 50e-12
RSHUNTS = (1e10, 3e10, 1e11)   # ohm at every node, tried in turn: pfdcp's operating point fails without a
                        # shunt (gmin and source stepping and the transient op), and at some values with
                        # one; 0.1 nA at 1 V is 1.6e-18 C a cycle against CP1's 0.013 fC a ps
RELTOL = 1e-4           # 1e-3 moved the fine edges by up to 5.4 ps; 1e-4 agrees with a 20 ps step limit within 0.1 ps

sys.stdout.reconfigure(line_buffering=True)
corner = spicerun.Corner("window")
vdd = corner.vdd


def fail(msg):
    sys.exit(f"window: {msg}")


def edge(k):
    """Rising refb of cycle k, k = 0 the first."""
    return T_FIRST + k * TREF


def sources(delays):
    """Source points for ref and fb; each source drives a kit inverter, so it is low while its net is high."""
    ref = [(0.0, 0.0), (1e-9, 0.0), (1e-9 + EDGE, 1.0)]
    fb = [(0.0, 1.0)]
    for k, d in enumerate(delays):
        t = edge(k)
        ref += [(t - EDGE / 2, 1.0), (t + EDGE / 2, 0.0), (t + TREF / 2 - EDGE / 2, 0.0), (t + TREF / 2 + EDGE / 2, 1.0)]
        tf = t + d
        fb += [(tf - EDGE / 2, 1.0), (tf + EDGE / 2, 0.0), (tf + FB_HIGH - EDGE / 2, 0.0), (tf + FB_HIGH + EDGE / 2, 1.0)]

    def text(points):
        return " ".join(f"{t:.6e} {v * vdd:.4f}" for t, v in points)
    return text(ref), text(fb)


def dut(ref_src, fb_src, charge):
    """pfdcp from the sources to the four flags: ref through kit inverters, fb through the divider's output
    stage on vst, PFD1 enabled and CP1 into vctrl held at vmid by a source whose current is the pump's
    where the charge is read, PFD1 disabled elsewhere; the self-test part held idle."""
    n_bits = N - 13
    return f"""vrefs refs vss pwl({ref_src})
vfbs fbs vss pwl({fb_src})
xrf0 refs_b refs vdd vss sg13g2_inv_1
xrf1 refs_bb refs_b vdd vss sg13g2_inv_1
xrf2 ref refs_bb vdd vss sg13g2_inv_2
bys ys0 vss v=v(vst)*v(fbs)/{vdd}
rys ys0 ys 1k
cys ys vss 20f
xfbo ys vst vst vss fb fb_out vst vss vdd div_fbout
cw_fbo fb_out vss 22f
{corner.drive("en", vdd)}
{corner.drive("pfd_en", vdd if charge else 0)}
{chr(10).join(corner.drive(name, 0) for name in ("st_arm", "st_cal", "st_zero", "calp"))}
{corner.bits("trim", TRIM_MID, 5)}
{corner.bits("icp", ICP_CODE, 3)}
{corner.bits("ist", IST_CODE, 3)}
{corner.drive("n0", vdd if n_bits & 1 else 0)}
{corner.drive("n1", vdd if n_bits & 2 else 0)}
xbias en ib_cp ib_st ib_reg vmid vmid_hi vst vdd vss bias
xrrg ib_reg ib_reg vss vss sg13_lv_nmos w=4u l=2u
xpfdcp ref fb calp pfd_en st_arm st_cal st_zero trim0 trim1 trim2 trim3 trim4 icp0 icp1 icp2
+ ist0 ist1 ist2 n0 n1 ib_cp ib_st vst vcp vcs ph_early ph_late slip_early slip_late vdd vss pfdcp
vscp vcp vctrl 0
evctrl vctrl vss vmid vss 1
evc1 vcs vss vmid_hi vss 1
cw_fb fb vss 10f
bhalf fb_half vss v=v(vst)/2
* CP1's charge, integrated by the simulator from 2 ns on: the measure's own sum over the saved
* points moved a cycle's charge by 1e-16 C
bq vss charge i=i(vscp)*(time > 2e-9 ? 1 : 0)
cq charge vss {CHARGE_C:.0e}
rq charge vss 1e9"""


def deck(name, delays, rising, charge=False, rshunt=None):
    ref_src, fb_src = sources(delays)
    stop = edge(len(delays)) + 1e-9
    meas = []
    for k in range(len(delays)):
        meas += [f"meas tran tref_{k} when v(ref)={vdd / 2} rise={k + 1}",
                 f"meas tran tfb_{k} when v(fb)=v(fb_half) rise={k + 1}"]
        if charge:
            meas += [f"meas tran qa_{k} find v(charge) at={edge(k) - 2e-9:.6e}",
                     f"meas tran qb_{k} find v(charge) at={edge(k) + 14e-9:.6e}",
                     f"meas tran trb_{k} when v(xpfdcp.refb)={vdd / 2} rise={k + 1}",
                     f"meas tran tfbb_{k} when v(xpfdcp.fbb)={vdd / 2} rise={k + 1}",
                     f"let q_{k} = (qb_{k} - qa_{k}) * {CHARGE_C:.0e}",
                     f"echo q_{k} = $&q_{k}"]
        meas += [f"meas tran {f}_{k} find v({f}) at={edge(k) + READ_FLAG:.6e}" for f in FLAGS]
        meas += [f"meas tran r_{f}_{k} find v(r_{f}) at={edge(k) + READ_RETIMED:.6e}" for f in FLAGS]
    for f in rising:
        meas += [f"meas tran rise_{f} when v({f})={vdd / 2} rise=1",
                 f"meas tran fall_{f} when v({f})={vdd / 2} fall=1 td={T_FIRST:.6e}"]
    retime = "\n".join(f"xr_{f} r_{f} r_{f}_n rck {f} vdd vdd vss sg13g2_dfrbp_1" for f in FLAGS)
    return f"""* window {name}: lock-window flags with fb - ref set a reference cycle
.include header.spice
.include cells.spice
{corner.kit_cells()}vvdd vdd 0 {vdd}
vvss vss 0 0
{dut(ref_src, fb_src, charge)}
* pll_ctrl's retiming flip-flops on ref's falling edge
xrc1 rck_b refs vdd vss sg13g2_inv_1
xrc2 rck rck_b vdd vss sg13g2_inv_1
{retime}
btemp tsim 0 v=temper
.option reltol={RELTOL} rshunt={rshunt:.0e}
.control
tran {STEP:.0e} {stop:.6e} 0 {MAXSTEP:.0e}
meas tran sim_temp_c avg v(tsim) from=1n to=2n
meas tran sim_vdd_v avg v(vdd) from=1n to=2n
{chr(10).join(meas)}
.endc
.end
"""


class Search:
    def __init__(self, name, flag, sign, lo, hi, res):
        self.name, self.flag, self.sign, self.res = name, flag, sign, res
        self.lo, self.hi = lo, hi
        self.lo_seen = self.hi_seen = None  # measured delays at the bracket's ends

    def done(self):
        return self.hi - self.lo <= self.res

    def mid(self):
        return 0.5 * (self.lo + self.hi)

    def take(self, x, high, measured):
        if high:
            self.hi, self.hi_seen = x, measured
        else:
            self.lo, self.lo_seen = x, measured

    def edge(self):
        return 0.5 * (self.lo_seen + self.hi_seen)


def run(group, searches, n):
    """One run of a deck: its probes, then each probe's reading taken into its search. Returns an error or
    None, the cycles run, and in the first run the deck's values, the longest time from ref's rising edge
    to a rising flag of the group, and the shortest from ref's falling edge to a flag's clear."""
    probes = []
    if n == 0:
        for s in searches:
            probes += [(s, s.lo, False), (s, s.hi, True)]
    probes += [(s, s.mid(), None) for s in searches if not s.done()]
    if n == 0 and group == "coarse":
        probes += [(s, FAR, "far") for s in searches]
    delays = [source_zero + s.sign * x for s, x, _ in probes]
    d, vals = corner.ngspice(f"{group}_{n}", deck(f"{group} {n}", delays, [s.flag for s in searches] if n == 0 else [],
                                                  rshunt=shunt), must_pass=False)
    if vals is None:
        return f"ngspice failed in {d}", 0, None, None
    for k, (s, x, expect) in enumerate(probes):
        keys = [f"tref_{k}", f"tfb_{k}"] + [f"{p}{f}_{k}" for f in FLAGS for p in ("", "r_")]
        missing = [key for key in keys if key not in vals]
        if missing:
            return f"{d}: no {', '.join(missing)}", 0, None, None
        level = {f: vals[f"{f}_{k}"] > vdd / 2 for f in FLAGS}
        retimed = {f: vals[f"r_{f}_{k}"] > vdd / 2 for f in FLAGS}
        if level != retimed:
            return f"{d}: cycle {k}: the flags before ref's falling edge {level} are not the retimed ones {retimed}", 0, None, None
        if level["ph_early"] and level["ph_late"] or level["slip_early"] and not level["ph_early"] \
                or level["slip_late"] and not level["ph_late"]:
            return f"{d}: cycle {k}: flags {level} disagree", 0, None, None
        measured = s.sign * (vals[f"tfb_{k}"] - vals[f"tref_{k}"] - zero)
        if expect == "far":
            if not level[s.flag]:
                return f"{d}: {s.flag} is 0 with fb {measured * 1e9:.2f} ns outside", 0, None, None
            continue
        if expect is not None and level[s.flag] != expect:
            return f"{d}: {s.flag} is {int(level[s.flag])} at {measured * 1e12:.1f} ps, an end of its search", 0, None, None
        s.take(x, level[s.flag], measured)
    if n > 0:
        return None, len(probes), None, None
    # a flag belongs to the cycle whose read comes next, so one set by an early fb settles before ref's edge
    settle, clear = -TREF, TREF
    for s in searches:
        t_rise, t_fall = vals.get(f"rise_{s.flag}"), vals.get(f"fall_{s.flag}")
        if t_rise is None or t_fall is None:
            return f"{d}: {s.flag} never rose and fell", 0, None, None
        owner = [edge(k) for k in range(len(probes)) if edge(k) + READ_FLAG > t_rise]
        if not owner:
            return f"{d}: {s.flag} rose after the last read", 0, None, None
        settle = max(settle, t_rise - owner[0])
        clear = min(clear, t_fall - max(edge(k) + TREF / 2 for k in range(len(probes)) if edge(k) + TREF / 2 < t_fall))
    return None, len(probes), vals, (settle, clear)


def balance():
    """PFD1's balance point: fb - ref at the pins at which CP1's net charge a cycle is zero, between the two
    delays of BALANCE whose charges straddle it; the source delay that puts fb there; and the shunt that
    gave the operating point."""
    delays = [BALANCE[0]] * BALANCE_LEAD + list(BALANCE)
    for rshunt in RSHUNTS:
        d, vals = corner.ngspice(f"balance_{rshunt:.0e}", deck("balance", delays, [], charge=True, rshunt=rshunt),
                                 must_pass=False)
        if vals is not None:
            break
    else:
        fail(f"balance: no operating point with any of the shunts {RSHUNTS}")
    print(f"balance_shunt_gohm = {rshunt / 1e9:g}")
    counted = range(BALANCE_LEAD, len(delays))
    try:
        seen = [vals[f"tfb_{k}"] - vals[f"tref_{k}"] for k in counted]
        lag = [vals[f"tfbb_{k}"] - vals[f"trb_{k}"] for k in counted]
        charge = [vals[f"q_{k}"] for k in counted]
    except KeyError as e:
        fail(f"{d}: no {e}")
    crossings = [k for k in range(len(seen) - 1) if charge[k] < 0 <= charge[k + 1]]
    if len(crossings) != 1 or any(charge[k] < 0 for k in range(crossings[0] + 1, len(seen))) \
            or any(charge[k] >= 0 for k in range(crossings[0] + 1)):
        fail(f"{d}: CP1's charge a cycle does not cross zero once, from below, over the delays tried")
    k = crossings[0]
    slope = (charge[k + 1] - charge[k]) / (seen[k + 1] - seen[k])
    at = seen[k] - charge[k] / slope
    shift = sum(b - x for b, x in zip(lag, seen)) / len(seen)
    source = [delays[j] for j in counted]
    at_source = source[k] + (at - seen[k]) * (source[k + 1] - source[k]) / (seen[k + 1] - seen[k])
    print(f"balance_point_ps = {at * 1e12:.2f}")
    print(f"buffered_lag_at_balance_ps = {(at + shift) * 1e12:.2f}")
    print(f"cp1_gain_fc_per_ps = {slope * 1e3:.4f}")
    return at, at_source, rshunt


zero, source_zero, shunt = balance()
searches = {g: [Search(*s) for s in v] for g, v in SEARCHES.items()}
cycles, settle, clear, first = 0, -TREF, TREF, None
with ThreadPoolExecutor(max_workers=2) as pool:
    for n in range(MAX_RUNS):
        active = [g for g in searches if n == 0 or not all(s.done() for s in searches[g])]
        if not active:
            break
        for err, c, vals, t in pool.map(lambda g: run(g, searches[g], n), active):
            if err:
                fail(err)
            cycles += c
            if vals is not None:
                first = first or vals
                settle, clear = max(settle, t[0]), min(clear, t[1])
for g in searches:
    for s in searches[g]:
        if not s.done():
            fail(f"{s.name}: not within {s.res * 1e12:.0f} ps after {MAX_RUNS} runs")

corner.seen(first)
s = {x.name: x for g in searches.values() for x in g}
early, late = s["early"].edge(), s["late"].edge()
print(f"early_edge_ps = {early * 1e12:.2f}")
print(f"late_edge_ps = {late * 1e12:.2f}")
print(f"fine_edge_error_pins_ps = {max(abs(early - WINDOW), abs(late - WINDOW)) * 1e12:.2f}")
print(f"slip_early_edge_ns = {s['slip_early'].edge() * 1e9:.4f}")
print(f"slip_late_edge_ns = {s['slip_late'].edge() * 1e9:.4f}")
print(f"settle_ns = {settle * 1e9:.3f}")
print(f"clear_ns = {clear * 1e9:.3f}")
print(f"cycles = {cycles}")

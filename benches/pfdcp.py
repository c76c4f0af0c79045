"""Bench `pfdcp`: the detector and pumps' static phase error after the pump-balance trim, one mismatch sample.

The whole transistor pfdcp (input stage, PFD1, CP1, the self-test part and the lock windows), lf and bias
run in a fast behavioural loop: fb's phase moves by a fixed fraction of the charge that CP1 delivers a
cycle, so the loop settles where that charge is zero, which is where the whole loop settles at the same
control voltage. vctrl and vc1 start at
vmid as bias and the filter's preset hold it at the corner (step 1, a run of its own). At each ratio the
loop first settles at trim 16; the self-test then takes a normal and a st_zero reading with the loop open
(at the first ratio also the one- and two-period calibration pulses), and the trim code follows from their
CP2 charges into vc1 as pll_ctrl computes it from counts, with its trim step register's reset value. The
loop then settles again at that code, and the error there is the figure. Each ratio has one ngspice run,
started from nodesets at its state's operating point that a short op-only run finds first; the header's
seed gives every run of a sample the same mismatch (their bias nodes agree within 1 nV), so the trim is
applied to the same mismatch, and the first ratio's run hands its phases, code and CP2 current on.
The loop corrects 0.9 of each cycle's error, so it settles in two or three reference cycles; the settled
error is the mean of the last two edges, which must agree within SETTLE_TOL. N = 13 starts from the phase
where N = 16 settled, and its trimmed run from the step a code that N = 16's trim showed (the register's
step when N = 16 kept code 16). A sample is 21 reference cycles, about 7,500-8,500 time points with the
slow ref edge's run.
The pins' zero against the shared nets' (refb, fbb) is read on the settled edges at trim 16. The self-test's
input offset is its reading at trim 16 less the settled error at the pins, what the trim leaves; its input
stage's part is read from the edges on refb and fbb in the normal and the st_zero reading.
ref reaches its pin from kit inverters; in the nominal runs (no mismatch sample) a last run at N = 13 and
its trimmed code reads the pins' zero again with the driver's route raised to REF_OHMS[1], about 300 ps
(10-90 %) at the pin. A ramp through a resistor instead left the operating point to the transient op in
some samples, with vst and PFD1's balance point moved.
With --vctrl V the lock point is V instead of vmid (a designer's sweep of the control window).
Prints name = value lines; exits non-zero when a simulation fails or the loop does not settle.
"""
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model  # noqa: E402
import pllwave  # noqa: E402
import spicerun  # noqa: E402

FREF = 62.5e6
TREF = 1 / FREF
RATIOS = (16, 13)
ICP_CODE = 3             # pll_ctrl's code for Kvco 3.7 GHz/V, the middle of its table
IST_CODE = 3
TRIM_MID = 16
T_FIRST = 5e-9           # first reference edge
SETTLE_CYCLES = {16: 4, 13: 4}    # at trim 16; N = 13 starts where N = 16 settled, and its third edge can still move 5 ps
TRIMMED_CYCLES = {16: 4, 13: 4}   # at the chosen code; N = 13 starts from N = 16's step a code, and 3 left 5 of 30 samples unsettled
MEAN_CYCLES = 2          # settled error: the mean over the last reference edges of the settling
SETTLE_TOL = 5e-12       # largest spread of those edges' errors (numerical noise up to +-2 ps)
LOOP_GAIN = 0.9          # the charge against phase runs 7-20 % steeper than icp alone; 1.0 overshot
PHASE0 = -250e-12        # fb's behavioural edge against ref at the first edge; its output stage adds 265 ps at typ
CPH = 1e-15              # on 1 nF the phase node's own truncation error set a fifth of the time points
MAXSTEP = 200e-12        # 500 ps and 1 ns limits ended in a time-step collapse just before fb's behavioural edge
RELTOL = 1e-4            # 3e-4 moved the settled error by up to 10 ps; 3e-5 agrees with 1e-4 within 0.5 ps
VST_TOL = 30e-3          # V; step 1 draws its own mismatch, a half-started bias is 0.5 V off
VCTRL_TOL = 5e-3         # V; vctrl at the settled edges against the lock point, as the filter holds it
SHUNTS = (1e12, 1e10)    # ohm at every node, tried in turn: 1e10 is 0.1 nA at 1 V, 0.03 ps of CP1's charge a cycle
NUDGES = (0, 10e-6, -10e-6)   # V on the held vctrl and vc1, tried in turn at each shunt
STEP_BUDGET = 14000      # accepted time points, all runs of a sample
REF_OHMS = (1, 5.4e3)    # ref's route from its kit driver: every step, and the nominal runs' last run (about 300 ps)
SLOW_CYCLES = 5          # the slow ref edge's run: ref's edge comes about 90 ps later, and the loop halves that a cycle

sys.stdout.reconfigure(line_buffering=True)
corner = spicerun.Corner("pfdcp")
vdd = corner.vdd
nominal = not os.environ.get("SIGNOFF_SEED")


def fail(msg):
    sys.exit(f"pfdcp: {msg}")


def pwl(events):
    """Source points for a full-swing control from (time, 0 or 1) events, 50 ps edges, inverted for the
    kit inverter that drives it."""
    pts = [(0.0, events[0][1])]
    for t, v in events[1:]:
        pts.append((t, pts[-1][1]))
        pts.append((t + 50e-12, v))
    return " ".join(f"{t:.6e} {vdd * (1 - v):.4f}" for t, v in pts)


def edge(k):
    """Time of the k-th reference edge, k = 1 the first."""
    return T_FIRST + (k - 1) * TREF


# 1. vmid as the filter's preset holds it, vst, and the corner as simulated
v1 = model.Bench(corner).preset()
corner.seen(v1)
vlock, vst_v = v1["vpre_mid"], v1["vst_v"]
vc1_lock = v1["vc1_mid"]
if "--vctrl" in sys.argv:
    vlock = vc1_lock = float(sys.argv[sys.argv.index("--vctrl") + 1])
print(f"vctrl_lock_v = {vlock:.4f}")
print(f"vst_v = {vst_v:.4f}")


def fb_stage():
    """fb through the divider's own output stage on vst, its input ys driven like the divider's node y;
    the stage's netlist, and whether fb is ys inverted."""
    return """xfbo ys vst vst vss fb fb_out vst vss vdd div_fbout
cw_fbo fb_out vss 22f""", True


# 2. one run: at each ratio, settling at trim 16 and the readings, then settling at the chosen code
# The controls replay in every transient; each transient's stop time decides how much of them it sees.
t0_cal = 1 / (RATIOS[0] * FREF)
try:
    step = model.self_test_settings(corner.root)["trim_step"]
except ValueError as e:
    fail(str(e))


class Readings:
    """The self-test's schedule after k settling cycles at trim 16: the loop opens, then a normal, a
    st_zero and the two calibration readings, one a reference cycle."""

    def __init__(self, k):
        self.k = k
        self.t_open = edge(k) + 9e-9
        self.arm = [edge(k + j) + 12e-9 for j in range(4)]          # st_arm rises with ref low
        self.disarm = [edge(k + 1 + j) + 10e-9 for j in range(4)]   # after PFD2 or calp has fired
        self.stop = {"cal": self.disarm[3] + 1.5e-9, "phase": self.disarm[1] + 1.5e-9}

    def controls(self):
        a, d, k = self.arm, self.disarm, self.k
        return {
            "pfd_en": [(0, 0), (3e-9, 1), (self.t_open, 0)],
            "st_arm": [(0, 0)] + [e for on, off in zip(a, d) for e in ((on, 1), (off, 0))],
            "st_zero": [(0, 0), (d[0] + 0.5e-9, 1), (d[1] + 0.5e-9, 0)],
            "st_cal": [(0, 0), (d[1] + 0.5e-9, 1), (d[3] + 0.5e-9, 0)],
            "calp": [(0, 0), (edge(k + 3) + 3e-9, 1), (edge(k + 3) + 3e-9 + t0_cal, 0),
                     (edge(k + 4) + 3e-9, 1), (edge(k + 4) + 3e-9 + 2 * t0_cal, 0)],
        }

    def window(self, j):
        return f"from={self.arm[j] - 0.3e-9:.6e} to={self.disarm[j] + 0.3e-9:.6e}"


readings = {n: Readings(SETTLE_CYCLES[n]) for n in RATIOS}
pfd_en_closed = pwl([(0, 0), (3e-9, 1)])


def gain(n):
    icp = 7 / 6 * 1e-6 * (7 + ICP_CODE) * n / 16
    return LOOP_GAIN * FREF * CPH / icp


def tran(stop, raw, held):
    """A transient that ends the run when its operating point failed or left vctrl off the held value."""
    return spicerun.checked_tran(f"tran {MAXSTEP} {stop:.6e} 0 {MAXSTEP}", "vctrl", held, VCTRL_TOL) + [
        "let total = $steps + length(time)", 'set steps = "$&total"',
        f"write {raw} v(ref) v(fb) v(vctrl) v(vc1) v(ph) v(vst) v(xpfdcp.refb) v(xpfdcp.fbb)"]


# strings that a ratio's run hands to the next ratio's run
CARRIED = [f"phi_n{RATIOS[0]}", f"phit_n{RATIOS[0]}", f"code_n{RATIOS[0]}_s", "ip2s"]


def start(i, carried):
    """Control lines that set ratio i's state at trim 16 as its first transient starts."""
    n = RATIOS[i]
    r = readings[n]
    s = [f"alter vn0 dc={vdd if (n - 13) & 1 else 0}", f"alter vn1 dc={vdd if (n - 13) & 2 else 0}",
         f"alter vkg dc={gain(n):.6e}", f"alter vtopen dc={r.t_open * 1e9:.4f}"]
    s += [f"alter v{name} pwl = [ {pwl(ev)} ]" for name, ev in r.controls().items()]
    s += [f"alter vtrim{b} dc={vdd if (TRIM_MID >> b) & 1 else 0}" for b in range(5)]
    s += [f'set {k} = "{v}"' for k, v in carried.items()]
    s += [f"let th = {FREF * (T_FIRST + PHASE0):.6f}" if i == 0 else f"let th = $phi_n{RATIOS[0]}",
          "alter vth0 dc=$&th", 'set th_s = "$&th"']
    return s


def script(i, carried, held):
    """Ratio i's run: settling at trim 16 and the readings, then settling at the chosen code (and in the
    nominal runs, after the last ratio, the slow ref edge's run). fb's phase in cycles is v(th0) - v(ph);
    each transient starts with v(ph) at 0, so v(th0) carries the phase from one transient to the next.
    Vectors stay in the plot of the transient that made them, so the values that later transients need
    are kept as strings, and those that the next ratio's run needs are echoed as carry_ lines."""
    s = ["set filetype=binary", 'set steps = "0"']
    n = RATIOS[i]
    r = readings[n]
    kind = "cal" if i == 0 else "phase"
    s += start(i, carried)
    s += tran(r.stop[kind], f"n{n}_trim16.raw", held)
    s += [f"meas tran q_normal_n{n} integ i(vsst) {r.window(0)}",
          f"meas tran q_zero_n{n} integ i(vsst) {r.window(1)}"]
    if kind == "cal":
        s += [f"meas tran q_cal1 integ i(vsst) {r.window(2)}",
              f"meas tran q_cal2 integ i(vsst) {r.window(3)}",
              f"let ip2 = (q_cal2 - q_cal1) / {t0_cal:.6e}",
              "echo ip2_a = $&ip2", 'set ip2s = "$&ip2"']
    else:
        s += ["let ip2 = $ip2s"]
    s += [f"let rd = (q_normal_n{n} - q_zero_n{n}) / ip2",
          f"let dl = floor(abs(rd) / {step:.6e} + 0.5)",
          "if dl > 31", "let dl = 31", "end",
          f"let code = {TRIM_MID} + dl",
          "if rd < 0", f"let code = {TRIM_MID} - dl", "end",
          "if code < 0", "let code = 0", "end",
          "if code > 31", "let code = 31", "end",
          f"echo code_n{n} = $&code",
          f"echo q_normal_n{n} = $&q_normal_n{n}",
          f"echo q_zero_n{n} = $&q_zero_n{n}",
          f'set code_n{n}_s = "$&code"',
          f"meas tran ph_settled find v(ph) at={edge(r.k) + 5e-9:.6e}",
          "let phi = ($th_s) - ph_settled", f'set phi_n{n} = "$&phi"']
    # the trimmed run starts where the settled phase moves by one code's step times the codes:
    # the register's step at the first ratio, the first ratio's measured step at the next
    s += [f"let per_code = {step * FREF:.6e}"]
    if i > 0:
        m = RATIOS[0]
        s += [f"let code_first = $code_n{m}_s", f"if code_first <> {TRIM_MID}",
              f"let per_code = (($phi_n{m}) - ($phit_n{m})) / (code_first - {TRIM_MID})", "end"]
    s += [f"let th = ($phi_n{n}) - (code - {TRIM_MID}) * per_code", "alter vth0 dc=$&th",
          'set th_s = "$&th"', "alter vtopen dc=1e6", f"alter vpfd_en pwl = [ {pfd_en_closed} ]"]
    for b in range(5):
        s += [f"let bit = (floor(code / {2 ** b}) - 2 * floor(code / {2 ** (b + 1)})) * {vdd}",
              f"alter vtrim{b} dc=$&bit"]
    t_end = edge(TRIMMED_CYCLES[n]) + 10e-9
    s += tran(t_end, f"n{n}_trimmed.raw", held)
    s += [f"meas tran ph_end find v(ph) at={t_end - 1e-9:.6e}",
          "let phi = ($th_s) - ph_end", f'set phit_n{n} = "$&phi"']
    if nominal and n == RATIOS[-1]:
        # the last ratio's trimmed lock again, with the slow ref edge
        s += [f"alter rref {REF_OHMS[1]:g}", f"let th = $phit_n{RATIOS[-1]}", "alter vth0 dc=$&th"]
        s += tran(edge(SLOW_CYCLES) + 10e-9, f"n{RATIOS[-1]}_slow_ref.raw", held)
    if n == RATIOS[0]:
        s += [f"echo carry_{k} = ${k}" for k in CARRIED]
    s += ["echo steps = $steps"]
    return "\n".join(s)


first = readings[RATIOS[0]].controls()
fb_netlist, fb_inverts = fb_stage()
def deck(shunt, nudge, control, sets="", solver="klu"):
    """A run of the whole loop with control as its .control block and sets as its .nodeset lines; vctrl
    and vc1 held at the lock point plus nudge for each operating point."""
    return f"""* pfdcp 2: static phase error at N = {", ".join(map(str, RATIOS))}, trim 16 and the self-test's trim; icp {ICP_CODE}, ist {IST_CODE}
.include header.spice
.include cells.spice
vvdd vdd 0 {vdd}
vvss vss 0 0
vrefs refs vss pulse(0 {vdd} {T_FIRST - 25e-12:.6e} 50p 50p 7.95n 16n)
xrf1 refb refs vdd vss sg13g2_inv_1
* three kit inv_2 side by side: ref's squarer takes about 20 fF, and one left 85-115 ps edges
xrf2 refd refb vdd vss sg13g2_inv_2
xrf3 refd refb vdd vss sg13g2_inv_2
xrf4 refd refb vdd vss sg13g2_inv_2
rref refd ref {REF_OHMS[0]:g}
{corner.drive("en", vdd)}
{corner.drive("preset", 0)}
{corner.drive("preset_hi", 0)}
{chr(10).join(corner.drive(name, f"pwl({pwl(ev)})") for name, ev in first.items())}
* static codes as DC levels: they reach only switch gates
vn0 n0 0 0
vn1 n1 0 0
{chr(10).join(f"vtrim{b} trim{b} 0 0" for b in range(5))}
{chr(10).join(f"vicp{b} icp{b} 0 {vdd if (ICP_CODE >> b) & 1 else 0}" for b in range(3))}
{chr(10).join(f"vist{b} ist{b} 0 {vdd if (IST_CODE >> b) & 1 else 0}" for b in range(3))}
xbias en ib_cp ib_st ib_reg vmid vmid_hi vst vdd vss bias
xrrg ib_reg ib_reg vss vss sg13_lv_nmos w=4u l=2u
xpfdcp ref fb calp pfd_en st_arm st_cal st_zero trim0 trim1 trim2 trim3 trim4 icp0 icp1 icp2
+ ist0 ist1 ist2 n0 n1 ib_cp ib_st vst vcp vcs ph_early ph_late slip_early slip_late vdd vss pfdcp
vscp vcp vctrl 0
vsst vcs vc1 0
xlf vctrl vc1 vmid vmid_hi preset preset_hi vdd vss lf
cw_fb fb vss 10f
cw_calp calp vss 10f
cw_vctrl vctrl vss 10f
cw_vc1 vc1 vss 10f
cw_vst vst vss 20f
* fast loop: fb's phase (cycles) advances by {LOOP_GAIN} of the error that CP1's net charge a cycle stands
* for (gain v(kg) per ratio); v(th0) is the phase of fb's first edge; the loop opens at v(topen) ns
vkg kg 0 0
vth0 th0 0 0
vtopen topen 0 0
bph 0 ph i=v(kg)*i(vscp)*(time*1e9 < v(topen) ? 1 : 0)
cph ph 0 {CPH:.0e}
* the limits only keep the operating point's first iterates finite
bfbs ys0 0 v=min(max(v(vst), 0), 2)*0.5*(1 {"-" if fb_inverts else "+"} tanh(50*sin(6.283185307179586*({FREF:.1f}*time + min(max(v(ph), -10), 10) - v(th0)))))
rfbs ys0 ys 1k
cfbs ys vss 20f
{fb_netlist}
.ic v(ph)=0 v(vctrl)={vlock + nudge:.6f} v(vc1)={vc1_lock + nudge:.6f}
{sets}
.option {solver} reltol={RELTOL} rshunt={shunt:.0e}
.control
{control}
.endc
.end
"""
def raws(n):
    names = [f"n{n}_{kind}.raw" for kind in ("trim16", "trimmed")]
    return names + ([f"n{n}_slow_ref.raw"] if nominal and n == RATIOS[-1] else [])


def operating_points_held(d, n):
    """Whether every transient of ratio n's run started from the held vctrl: a failed operating point
    leaves a run without its raw file, and the transient op that ngspice falls back on can leave vctrl
    far off (the run's own check stops it there)."""
    for raw in raws(n):
        try:
            w = pllwave.read_raw(os.path.join(d, raw))
        except (OSError, ValueError):
            return False
        if abs(float(np.interp(T_FIRST, w["time"], w["v(vctrl)"])) - vlock) > VCTRL_TOL:
            return False
    return True


HELD = ("vctrl", "vc1", "ph")    # the nodes that .ic holds


def op_decks(i, carried, seed):
    """Op-only decks of ratio i's state as its first transient starts, in a fixed order: from the previous
    ratio's operating point (seed), then from zero with KLU and with Sparse at each shunt."""
    control = "\n".join(spicerun.op_script(start(i, carried)))
    if seed:
        yield deck(SHUNTS[0], 0, control, spicerun.nodesets(seed, deck(SHUNTS[0], 0, ""), HELD))
    for shunt in SHUNTS:
        for solver in ("klu", "sparse"):
            yield deck(shunt, 0, control, solver=solver)


def op_found(state):
    return abs(state.get("vctrl", 0) - vlock) < VCTRL_TOL and abs(state.get("vst", 0) - vst_v) < VST_TOL


# One ngspice run a ratio, started from nodesets at its own state's operating point, which short op-only
# runs find first (spicerun): the ratio's legs move CP1's bias, and from the other ratio's point a
# quarter of the operating points failed; the trim bits, which change within a run, never mattered. A run
# stops at its first failed operating point. Should one still fail, the held value is nudged, and then
# the shunt lowered, in a fixed order until every transient starts from it.
tries = [(shunt, nudge) for shunt in SHUNTS for nudge in NUDGES]
vals, folder, carried, seed = {"steps": 0}, {}, {}, None
retries = op_retries = 0
for i, n in enumerate(RATIOS):
    state, k = corner.operating_point(f"op_n{n}", op_decks(i, carried, seed), op_found)
    op_retries += k
    sets = spicerun.nodesets(state, deck(SHUNTS[0], 0, ""), HELD) if state else ""
    for j, (shunt, nudge) in enumerate(tries):
        d, v = corner.ngspice(f"loop_n{n}" if j == 0 else f"loop_n{n}_retry{j}",
                              deck(shunt, nudge, script(i, carried, vlock + nudge), sets), must_pass=False)
        if v is not None and operating_points_held(d, n):
            break
    else:
        fail(f"N = {n}: no run whose every transient started from the held vctrl, over {len(tries)} held "
             "values and shunts")
    retries += j
    folder.update({raw: d for raw in raws(n)})
    if "steps" not in v:
        fail(f"N = {n}: the run did not report steps")
    vals["steps"] += v.pop("steps")
    vals.update(v)
    if i == 0:
        log = open(os.path.join(d, "run.log"), errors="replace").read()
        carried = dict(re.findall(r"^carry_(\w+) = (\S+)\s*$", log, re.M))
        if sorted(carried) != sorted(CARRIED):
            fail(f"N = {n}: the run handed on {sorted(carried)}, not {sorted(CARRIED)}")
    seed = state
print(f"operating_point_retries = {retries}")
print(f"op_only_retries = {op_retries}")


def wave(raw):
    try:
        return pllwave.read_raw(os.path.join(folder[raw], raw))
    except (OSError, ValueError) as e:
        fail(f"{raw}: {e}")


def after(times, t0, raw, what):
    """The first of times after t0, within a quarter period."""
    later = times[(times > t0) & (times < t0 + TREF / 4)]
    if not later.size:
        fail(f"{raw}: no {what} edge within a quarter period after {t0 * 1e9:.3f} ns")
    return float(later[0])


def settled_error(raw, cycles):
    """Mean of t_fb - t_ref over the last settling edges, vctrl at the last of them, and the same mean on
    the shared nets refb and fbb less the pins' (fb's path from its pin longer: positive)."""
    w = wave(raw)
    t = w["time"]
    vst = float(np.median(w["v(vst)"]))
    if abs(vst - vst_v) > VST_TOL:
        fail(f"{raw}: vst {vst:.4f} V against {vst_v:.4f} V in step 1 (half-started bias)")
    te = pllwave.rising_edges(t, w["v(ref)"], vdd / 2)
    te = te[te < edge(cycles) + 1e-9]
    try:
        err = pllwave.nearest_error(te, pllwave.rising_edges(t, w["v(fb)"], vst / 2))
    except ValueError as e:
        fail(f"{raw}: {e}")
    if te.size != cycles or np.any(np.abs(err) > TREF / 4):
        fail(f"{raw}: {te.size} reference edges against {cycles}, or an fb edge a quarter period away")
    last = err[-MEAN_CYCLES:]
    if np.ptp(last) > SETTLE_TOL:
        fail(f"{raw}: not settled (last errors {', '.join(f'{e * 1e12:.2f}' for e in last)} ps)")
    tb = pllwave.rising_edges(t, w["v(xpfdcp.refb)"], vdd / 2)
    tb = tb[tb > te[-MEAN_CYCLES]]
    try:
        errb = pllwave.nearest_error(tb[:MEAN_CYCLES], pllwave.rising_edges(t, w["v(xpfdcp.fbb)"], vdd / 2))
    except ValueError as e:
        fail(f"{raw}: shared nets: {e}")
    if errb.size != MEAN_CYCLES:
        fail(f"{raw}: {errb.size} edges on refb after the settled reference edges, {MEAN_CYCLES} expected")
    vctrl = float(np.interp(edge(cycles), t, w["v(vctrl)"]))
    if abs(vctrl - vlock) > VCTRL_TOL:
        fail(f"{raw}: vctrl {vctrl:.4f} V against the lock point {vlock:.4f} V (operating point off)")
    return float(np.mean(last)), vctrl, float(np.mean(errb - last))


def input_stage_offset(raw, r):
    """The input stage's part of the self-test's zero: fbb - refb in the normal reading less fbb - refb in
    the st_zero reading (ref edges k + 1 and k + 2), less fb - ref at the pins in the normal reading."""
    w = wave(raw)
    t = w["time"]
    vst = float(np.median(w["v(vst)"]))
    fbb = pllwave.rising_edges(t, w["v(xpfdcp.fbb)"], vdd / 2)
    refb = pllwave.rising_edges(t, w["v(xpfdcp.refb)"], vdd / 2)
    t_ref = [after(pllwave.rising_edges(t, w["v(ref)"], vdd / 2), edge(r.k + j) - TREF / 8, raw, "ref") for j in (1, 2)]
    t_fb = after(pllwave.rising_edges(t, w["v(fb)"], vst / 2), t_ref[0] - TREF / 8, raw, "fb")
    normal = after(fbb, min(t_fb, t_ref[0]), raw, "fbb") - after(refb, t_ref[0], raw, "refb")
    zero = after(fbb, t_ref[1], raw, "fbb") - after(refb, t_ref[1], raw, "refb")
    return normal - zero - (t_fb - t_ref[0])


def ref_edge(raw):
    """ref's 10-90 % rise time at its pin, on the last reference edge of a run."""
    w = wave(raw)
    t, v = w["time"], w["v(ref)"]
    low = pllwave.rising_edges(t, v, 0.1 * vdd)
    high = pllwave.rising_edges(t, v, 0.9 * vdd)
    return float(high[-1] - low[-1])


for key in ["ip2_a", "steps", "q_cal1", "q_cal2"] + [f"{q}_n{n}" for n in RATIOS for q in ("code", "q_normal", "q_zero")]:
    if key not in vals:
        fail(f"the run did not report {key}")
if vals["steps"] > STEP_BUDGET:
    fail(f"{vals['steps']:.0f} time points against the budget of {STEP_BUDGET}")
ip2 = vals["ip2_a"]
if not ip2 > 0:
    fail(f"CP2 calibration: the two-period pulse gave no more charge than the one-period pulse ({ip2} A)")
print(f"trim_step_register_ps = {step * 1e12:.3f}")
print(f"ip2_ma = {ip2 * 1e3:.4f}")
worst = 0.0
pin_offset = []
input_offset = []
for n in RATIOS:
    spe0, vctrl, offset = settled_error(f"n{n}_trim16.raw", SETTLE_CYCLES[n])
    pin_offset.append(offset)
    stage_offset = input_stage_offset(f"n{n}_trim16.raw", readings[n])
    reading = (vals[f"q_normal_n{n}"] - vals[f"q_zero_n{n}"]) / ip2
    code = pllwave.trim_code(reading, step, TRIM_MID)
    if code != int(vals[f"code_n{n}"]):
        fail(f"N = {n}: the run loaded code {vals[f'code_n{n}']:.0f}, the reading {reading * 1e12:.2f} ps gives {code}")
    spe, _, _ = settled_error(f"n{n}_trimmed.raw", TRIMMED_CYCLES[n])
    print(f"spe_untrimmed_ps_n{n} = {spe0 * 1e12:.2f}")
    print(f"pin_offset_ps_n{n} = {offset * 1e12:.2f}")
    print(f"selftest_reading_ps_n{n} = {reading * 1e12:.2f}")
    input_offset.append(reading - spe0)
    print(f"selftest_input_offset_ps_n{n} = {input_offset[-1] * 1e12:.2f}")
    print(f"selftest_input_stage_offset_ps_n{n} = {stage_offset * 1e12:.2f}")
    print(f"trim_code_n{n} = {code}")
    print(f"spe_trimmed_ps_n{n} = {spe * 1e12:.2f}")
    print(f"vctrl_settled_v_n{n} = {vctrl:.4f}")
    worst = max(worst, abs(spe))
print(f"steps = {vals['steps']:.0f}")
print(f"spe_ps = {worst * 1e12:.2f}")
print(f"pin_offset_ps = {max(pin_offset, key=abs) * 1e12:.2f}")
print(f"selftest_input_offset_ps = {max(input_offset, key=abs) * 1e12:.2f}")
print(f"ref_edge_ps = {ref_edge(f'n{RATIOS[-1]}_trimmed.raw') * 1e12:.1f}")
if nominal:
    raw = f"n{RATIOS[-1]}_slow_ref.raw"
    _, _, offset = settled_error(raw, SLOW_CYCLES)
    print(f"ref_edge_slow_ps = {ref_edge(raw) * 1e12:.1f}")
    print(f"pin_offset_slow_ref_ps = {offset * 1e12:.2f}")

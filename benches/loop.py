"""Bench `loop`: the PLL's lock at one corner in the two runs that stand in for the whole transistor deck.

Settling run: pfdcp, lf, bias and reg as transistors; ring and divider as one phase-domain element fitted
in this run to the corner's real reg, ring and divider. At N = 16 and 13 it goes on after its lock stop with
a reference phase step. Ten-cycle run: the whole transistor deck, started in lock from the settling run's
state at its lock stop. Prints name = value lines; exits non-zero when a simulation fails.
Importing it runs the preparation (steps 1 to 3: preset voltages, band search, Kvco reading, divider).
"""
import itertools
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model as blocks  # noqa: E402
import pllwave  # noqa: E402
import spicerun  # noqa: E402
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import budget  # noqa: E402

FREF = 62.5e6
RATIOS = (16, 15, 14, 13)
CYCLE_RATIOS = (16, 13)
TRIM_CODE = 16
IST_CODE = 3
VREG_OFFSETS = (-0.14, -0.10, -0.06, -0.03, 0.0, 0.04)  # V about vmid, ring curve points: the lock point lies at or below vmid
VCTRL_SPAN = (-0.16, 0.06)  # V below vmid and above vmid_hi, regulator DC sweep

T_REL = 0.1e-6           # preset released and PFD enabled
PHASE0 = 2e-9            # fb behind ref at the release
T_SETTLE = 5.0e-6        # simulated after the release
SETTLE_MAXSTEP = 200e-12  # 500 ps took 7 % less CPU at typ, N = 16, but its time step collapsed at fast, N = 15, where 200 ps passed
SETTLE_RETRY_MAXSTEP = 150e-12
OP_RETRIES = ("rshunt=1e12", "rshunt=1e12 gmin=1e-13", "rshunt=1e11", "rshunt=1e11 gmin=1e-13")  # tried in turn where the operating point fails
SETTLE_BUDGET = 150000   # accepted steps a settling run, the step after it included
RELTOL = 3e-4            # settled error within 1 ps of reltol 3e-5 (1e-3 put it 8 ps low); the ten-cycle run's step limit sets its steps
EDGE_LEAD = 60e-12       # phase-locked time point ahead of the source's crossing
EDGE_RAMP = 20e-12       # and a second one after it
LOCK_TOL = 50e-12
LOCK_HOLD = 1e-6
STOP_TOL = 48e-12        # the run's own lock monitor, inside the judgement's window
STOP_HOLD = 1.05e-6

T_SEEK = 20e-9           # whole deck with the PFD disabled: the first fb edge after this, then the next takes ref
CYCLES = 10
OFFSET = 100e-12         # deliberate phase offset at the first reference edge
CYCLE_MAXSTEP = 10e-12   # 100 steps a cycle at 1 GHz: against 5 ps the spur moved 0.15 dB and the power 1 uW (typ, N = 16), at 39 % less CPU
OPEN_TOL = 10e-12        # the ten-cycle run's first phase error against OFFSET
CYCLE_BUDGET = 60000     # accepted steps of the ten-cycle run
STEP = 500e-12           # every reference edge after the settling run's lock stop delayed by this: well above the pump's +-25 ps dither
STEP_SPAN = 0.25e-6      # followed after the step: the largest difference from the model comes 32-50 ns after it, under 2.2 % from here on
STEP_BASE = 0.2e-6       # the phase error's mean over this before the step is the step's base
NUDGES = (0.0, 1e-5, -1e-5, 3e-5, -3e-5, 7e-5, -7e-5, 1.2e-4)
SHUNTS = (1e10, None)    # ohm to ground at every node, then none

sys.stdout.reconfigure(line_buffering=True)
corner = spicerun.Corner("loop")
ctrl = blocks.rtl_settings(corner.root)   # pll_ctrl's count windows, step register and Kvco edges
vdd = corner.vdd

# drive sources ahead of the inverting kit buffer: preset high and pfd_en low until T_REL
PRESET_RELEASE = f"pwl(0 0 {T_REL} 0 {T_REL + 1e-9} {vdd})"
PFD_ENABLE = f"pwl(0 {vdd} {T_REL} {vdd} {T_REL + 1e-9} 0)"


def fail(msg):
    sys.exit(f"loop: {msg}")


def ncode(n, held=False):
    return corner.bits("n", n - 13, 2, held)


def controls(n, preset, pfd_en, whole):
    """The macro's control inputs as pll_ctrl drives them; `whole` adds those of the blocks that the
    settling run leaves out (divider, output buffer, ring bands). Every line comes through a kit inverter,
    but in the settling and step decks those that stay at one level are held through the inverter's
    on-resistance, which costs no transistors. The whole deck keeps the inverters: with the resistors its
    operating point failed at slow (gmin and source stepping and the transient operating point)."""
    def line(node, level):
        static = isinstance(level, (int, float)) and not whole
        return corner.hold(node, level) if static else corner.drive(node, level)

    lines = [line("bias_en", vdd), line("reg_en", vdd), line("preset", preset), line("preset_hi", 0),
             line("pfd_en", pfd_en), line("st_arm", 0), line("st_cal", 0), line("st_zero", 0)]
    if whole:
        lines += [line("cal2", 0), line("div_rst", 0), line("obuf_en", vdd), corner.bits("band", choice[n], 4)]
    lines += [ncode(n, not whole), corner.bits("trim", TRIM_CODE, 5, not whole),
              corner.bits("icp", code[n], 3, not whole), corner.bits("ist", IST_CODE, 3, not whole)]
    return "\n".join(lines)


def reg_nodes():
    """The regulator's internal nodes, read from its subcircuit in the netlist that signoff gives: their
    settled values start the whole deck."""
    text = re.sub(r"\n\s*\+", " ", corner.cells)
    m = re.search(r"^\s*\.subckt\s+reg\s+([^\n]*)\n(.*?)^\s*\.ends", text, re.M | re.S | re.I)
    if not m:
        fail("the netlist holds no subcircuit reg")
    ports = set(m.group(1).split()) | {"0"}
    nodes = []
    for line in m.group(2).splitlines():
        t = line.split(";")[0].split()
        if not t or t[0][0] in "*.":
            continue
        names = [tok for tok in t[1:] if "=" not in tok]
        kind = t[0][0].lower()
        terminals = names[:-1] if kind == "x" else names[:4] if kind == "m" else names[:2]
        for tok in terminals:
            if tok not in ports and tok not in nodes:
                nodes.append(tok)
    if len(nodes) < 5:
        fail("could not read the regulator's nodes from the netlist")
    return nodes


REG_NODES = reg_nodes()


def ref_source(t_first):
    """The 62.5 MHz reference, first rising edge at t_first (None: held low until the deck's control script
    places it), through two kit inverters."""
    td = 1.0 if t_first is None else t_first - 25e-12
    return f"vrefs refs vss pulse(0 {vdd} {td:.6e} 50p 50p 7.95n 16n)\nxrf1 refb refs vdd vss sg13g2_inv_1\nxrf2 ref refb vdd vss sg13g2_inv_2"


def poly(c, x):
    return " + ".join(f"({a:.8e})*pwr({x},{len(c) - 1 - i})" if i < len(c) - 1 else f"({a:.8e})"
                      for i, a in enumerate(c))


# ---- 1. preset voltages held by the filter, quiet rail, corner as simulated -------------------------
v1 = blocks.Bench(corner).preset()
corner.seen(v1)
vmid, vmid_hi, vst_v = v1["vpre_mid"], v1["vpre_hi"], v1["vst_v"]
print(f"vmid_v = {vmid:.4f}")
print(f"vmid_hi_v = {vmid_hi:.4f}")
print(f"vst_v = {vst_v:.4f}")


# ---- 2. ring on its supply for every band; the regulator's DC output under that ring's current -----
# The ring is measured on a held vreg: a regulator started from the ring's balanced DC point takes over
# 150 ns to recover (its lag network), so a short reg-and-ring run reads 8 % low at typ.
def ring_deck(band, vr):
    return f"""* loop 2a: band {band} with vreg held at {vr:.4f} V: ck frequency and the ring's supply current
.include header.spice
.include cells.spice
vvdd vdd 0 {vdd}
vvss vss 0 0
vreg vreg vss {vr:.5f}
{corner.bits("band", band, 4, held=True)}
xring vreg band0 band1 band2 band3 ck vdd vss ring
cck ck vss 25f
ikick vss xring.p1 pulse(0 100u 1n 10p 10p 200p 1)
.tran 20p 60n 0 20p
.meas tran ta when v(ck)={vdd / 2} rise=3
.meas tran tb when v(ck)={vdd / 2} rise=10
.meas tran f_ck param='7/(tb-ta)'
.meas tran iring_a avg i(vreg) from=10n to=60n
.end
"""


def ring_point(job):
    band, i, vr = job
    _, vals = corner.ngspice(f"ring{band}_{i}", ring_deck(band, vr))
    for k in ("f_ck", "iring_a"):
        if k not in vals:
            fail(f"band {band} at vreg {vr:.4f} V did not measure {k}")
    return vals["f_ck"], -vals["iring_a"]


def regdc_deck(band, ic):
    lo, hi = vmid + VCTRL_SPAN[0], vmid_hi + VCTRL_SPAN[1]
    return f"""* loop 2b: regulator DC output against vctrl, loaded by band {band}'s ring current
.include header.spice
.include cells.spice
vvdd vdd 0 {vdd}
vvss vss 0 0
{corner.drive("en", vdd)}
vctl vctrl vss {vmid:.5f}
xbias en ib_cp ib_st ib_reg vmid vmid_hi vst vdd vss bias
xreg vctrl vreg en ib_reg vdd vss reg
xrcp ib_cp ib_cp vss vss sg13_lv_nmos w=1u l=4u m=16
xrst ib_st ib_st vss vss sg13_lv_nmos w=0.3u l=0.3u m=2
bring vreg vss i=({poly(ic, "v(vreg)")})*1e-3
.control
dc vctl {lo:.4f} {hi:.4f} 0.002
wrdata regdc.txt v(vreg)
.endc
.end
"""


def regdc(band):
    d, _ = corner.ngspice(f"regdc{band}", regdc_deck(band, ring[band]["i"]))
    try:
        data = np.loadtxt(os.path.join(d, "regdc.txt"))
    except (OSError, ValueError) as e:
        fail(f"regulator DC sweep of band {band} unreadable: {e}")
    if data.ndim != 2 or data.shape[0] < 10:
        fail(f"regulator DC sweep of band {band} is short")
    return data[:, 0], data[:, 1]


vreg_pts = vmid + np.array(VREG_OFFSETS)
jobs = [(b, i, vr) for b in range(16) for i, vr in enumerate(vreg_pts)]
with ThreadPoolExecutor(max_workers=4) as ex:
    pts = np.array(list(ex.map(ring_point, jobs))).reshape(16, len(vreg_pts), 2)

ring = {}
for b in range(16):
    fc = np.polyfit(vreg_pts, pts[b, :, 0] / 1e9, 3)
    ic = np.polyfit(vreg_pts, pts[b, :, 1] * 1e3, 2)
    resid = np.max(np.abs(np.polyval(fc, vreg_pts) * 1e9 / pts[b, :, 0] - 1)) * 100
    ring[b] = dict(f=fc, i=ic, slope=np.polyfit(vreg_pts, pts[b, :, 0] / 1e9, 1)[0], resid=resid)

corner.note(f"ring curves measured: {len(jobs)} runs")
with ThreadPoolExecutor(max_workers=4) as ex:
    dc = dict(zip(range(16), ex.map(regdc, range(16))))


def ring_freq(b, vctrl):
    """ck frequency of band b with vctrl held: the regulator's DC output, then the ring's fitted curve."""
    vc, vr = dc[b]
    return np.polyval(ring[b]["f"], np.interp(vctrl, vc, vr)) * 1e9


f_mid = np.array([ring_freq(b, vmid) for b in range(16)])
f_hi = np.array([ring_freq(b, vmid_hi) for b in range(16)])
for b in range(16):
    print(f"band{b}_mhz = {f_mid[b] / 1e6:.2f}")
print(f"fit_resid_max_pct = {max(ring[b]['resid'] for b in range(16)):.3f}")
print(f"vreg_at_vmid_v = {np.interp(vmid, *dc[0]):.4f}")

# band search from counts, as pll_ctrl makes it: the slowest band with more fb edges than reference cycles
choice = {}
for n in RATIOS:
    try:
        choice[n] = blocks.search_band(f_mid, n * FREF, ctrl["search"], f_hi[0], ctrl["kvco"])
    except ValueError as e:
        fail(str(e))
    print(f"band_n{n} = {choice[n]}")
    print(f"search_error_pct_n{n} = {100 * (f_mid[choice[n]] / (n * FREF) - 1):.2f}")

# Kvco reading from counts over the preset step (DR18) and the icp code
code = {}
kvco_sim = {}
for n in RATIOS:
    b = choice[n]
    kvco_read = blocks.kvco_from_counts(f_mid[b], f_hi[b], n, ctrl["step"], ctrl["kvco"])
    kvco_sim[n] = (ring_freq(b, vmid + 0.005) - ring_freq(b, vmid - 0.005)) / 0.01
    code[n] = blocks.icp_code_from_kvco(kvco_read, ctrl["edges"])
    if code[n] is None:
        fail(f"Kvco reading {kvco_read / 1e6:.0f} MHz/V at N = {n} lies outside every icp code (pll_ctrl flags it)")
    print(f"kvco_read_mhz_per_v_n{n} = {kvco_read / 1e6:.1f}")
    print(f"kvco_sim_mhz_per_v_n{n} = {kvco_sim[n] / 1e6:.1f}")
    print(f"icp_code_n{n} = {code[n]}")
    code_sim = blocks.icp_code_from_kvco(kvco_sim[n], ctrl["edges"])
    print(f"icp_code_sim_n{n} = {-1 if code_sim is None else code_sim}")


# ---- 3. the real divider: count and ck-to-fb delay at each ratio's frequency -------------------------
def div_deck(n):
    tck = 1 / (n * FREF)
    return f"""* loop 3: divider at N = {n}, ck at {n * FREF / 1e6:.1f} MHz through kit inverters: count, ck to fb delay
.include header.spice
.include cells.spice
vvdd vdd 0 {vdd}
vvss vss 0 0
vst vst 0 {vst_v:.4f}
vcks cks vss pulse(0 {vdd} 1n 30p 30p {tck / 2 - 30e-12:.4e} {tck:.6e})
xck1 ckb cks vdd vss sg13g2_inv_1
xck2 ck ckb vdd vss sg13g2_inv_2
{corner.drive("rst", f"pwl(0 0 5n 0 5.05n {vdd})")}
{ncode(n, held=True)}
{corner.hold("cal2", 0)}
xdiv ck n0 n1 rst fb fb_out calp cal2 vst vdd vss div
xobuf ck en clk_out vdd vss obuf
{corner.hold("en", vdd)}
cload clk_out vss 200f
cwck ck vss 10f
cwfb fb vss 13f
xfbl1 vst fb vst vst sg13_lv_pmos w=0.84u l=0.13u
xfbl2 vss fb vss vss sg13_lv_nmos w=6u l=0.13u
xfol folq folqn fb_out vss vdd vdd vss sg13g2_dfrbp_1
cw_fbo fb_out vss 20f
.tran 10p {5e-9 + 6 * n * tck:.4e} 0 10p
.control
run
set filetype=binary
write div.raw v(ck) v(fb)
.endc
.end
"""


def div_run(n):
    d, _ = corner.ngspice(f"div_n{n}", div_deck(n))
    w = pllwave.read_raw(os.path.join(d, "div.raw"))
    t_ck = pllwave.rising_edges(w["time"], w["v(ck)"], vdd / 2)
    t_fb = pllwave.rising_edges(w["time"], w["v(fb)"], vst_v / 2)
    if t_fb.size < 4:
        fail(f"divider at N = {n}: fewer than 4 fb edges")
    counts = pllwave.periods_between(t_ck, t_fb[1:])
    k = np.searchsorted(t_ck, t_fb[-1]) - 1
    return counts, t_fb[-1] - t_ck[k], pllwave.rise_time(w["time"], w["v(fb)"], vst_v)


with ThreadPoolExecutor(max_workers=4) as ex:
    divres = dict(zip(RATIOS, ex.map(div_run, RATIOS)))
# a ratio whose real divider miscounts cannot lock: it is printed as not locked and not settled
counting = tuple(n for n in RATIOS if np.all(divres[n][0] == n))
corner.note(f"preparation done: bands {', '.join(f'{choice[n]} at N = {n}' for n in RATIOS)}; settling at N = "
            + ", ".join(map(str, counting)))
for n in RATIOS:
    counts, dly, rise = divres[n]
    bad = int(np.sum(counts != n))
    print(f"div_fb_rise_ps_n{n} = {rise * 1e12:.1f}")
    print(f"div_wrong_counts_n{n} = {bad}")
    print(f"div_ck_to_fb_ps_n{n} = {dly * 1e12:.1f}")
    if bad:
        print(f"div_counts_n{n} = {' '.join(str(int(c)) for c in counts)}", file=sys.stderr)


# ---- 4. settling run: transistor detector, pumps, filter, bias and regulator; phase-domain ring and divider
def phase_element(n, theta0, t_on):
    """Ring and divider as one phase-domain element: ck frequency of the searched band against vreg, fb
    phase in cycles less fref x time from t_on, fb through a copy of the divider's output stage on vst."""
    b = choice[n]
    f = ring[b]
    vlo, vhi = vreg_pts[0], vreg_pts[-1]
    return f"""* phase-domain ring and divider: ck frequency of band {b} against vreg (fitted over {vlo:.3f}-{vhi:.3f} V),
* fb phase in cycles less fref x time; the divider's delay as a fixed phase (it moves 0.2 ps over the
* window). fb leaves through the divider's own output stage (div_fbout) on vst, driven like
* its internal node y.
bfck fck 0 v=max(0.05, {poly(f["f"], "v(xr)")} + {f["slope"]:.6e}*(v(vreg) - v(xr)))
bxr xr 0 v=min(max(v(vreg), {vlo:.4f}), {vhi:.4f})
bring vreg vss i=({poly(f["i"], "v(xr)")})*1e-3*min(1, max(0, v(vreg)/{vlo:.4f}))
bph 0 ph i=(v(fck)*1e9/{n} - {FREF:.1f})*1e-9*(time > {t_on:.4e} ? 1 : 0)
cph ph 0 1n
bfbs ys0 0 v={vst_v:.4f}*0.5*(1 - tanh(50*sin(6.283185307179586*({FREF:.1f}*time + v(ph) - {theta0:.6f}))))
rfbs ys0 ys 1k
cfbs ys vss 20f
xfbo ys vst vst vss fb fb_out vst vss vdd div_fbout
{edge_points(n, theta0, t_on)}"""


def edge_points(n, theta0, t_on):
    """Breakpoints that move with the phase. The source sets none, so ngspice stepped over its edge on a
    grid fixed to ref and placed fb late by a different amount each cycle. An XSPICE square oscillator at
    half the frequency, its phase offset in the first ns, ramps EDGE_LEAD before every crossing, and the
    ramp's two ends are breakpoints."""
    offset = ((EDGE_LEAD * FREF - theta0) % 1) / 2
    rate = offset / (1e-9 + EDGE_RAMP / 2) * 1e-8
    return f"""bedge fedge 0 v=({FREF:.1f} + (v(fck)*1e9/{n} - {FREF:.1f})*(time > {t_on:.4e} ? 1 : 0))*0.5e-8 + v(edge0)
vedge0 edge0 0 pwl(0 {rate:.8e} 1n {rate:.8e} {1e-9 + EDGE_RAMP:.4e} 0)
aedge fedge edge edgeosc
.model edgeosc square(cntl_array=[0 100] freq_array=[0 1e10] out_low=0 out_high=1 duty_cycle=0.5
+ rise_time={EDGE_RAMP:.3e} fall_time={EDGE_RAMP:.3e})
redge edge 0 1meg"""


# pfdcp whole, as its drawn cell will be, its self-test part idle (st_arm low)
SETTLE_BLOCKS = """xbias bias_en ib_cp ib_st ib_reg vmid vmid_hi vst vdd vss bias
xlf vctrl vc1 vmid vmid_hi preset preset_hi vdd vss lf
xpfdcp ref fb calp pfd_en st_arm st_cal st_zero trim0 trim1 trim2 trim3 trim4 icp0 icp1 icp2
+ ist0 ist1 ist2 n0 n1 ib_cp ib_st vst vctrl vc1 ph_early ph_late slip_early slip_late vdd vss pfdcp
xreg vctrl vreg reg_en ib_reg vdd vss reg
cw_fb fb vss 10f
cw_calp calp vss 10f
cw_vctrl vctrl vss 10f
cw_vc1 vc1 vss 10f
cw_vst vst vss 20f
cw_fbo fb_out vss 22f"""


def lock_monitor(tran, t_end):
    """The run stops itself once locked: 8 ns after each reference edge the last ref and fb edges are
    compared, and the run ends when STOP_HOLD has passed since the last edge outside STOP_TOL. Every
    measurement must find its edge, or ngspice prints an error and the run fails.
    A resume after a failed step (time step too small) starts the whole analysis again, and did so without
    end, so a run that falls short of its stop is marked short and not resumed again. The stop times are
    echoed to six digits, hence the 0.1 ns margin."""
    return f"""let tbad = {T_REL:.4e}
let locked = 0
let short = 0
stop when time > {T_REL + 8e-9:.6e}
{tran}
let tnow = time[length(time)-1]
if tnow < {T_REL + 8e-9 - 1e-10:.6e}
  let short = 1
end
while tnow < {t_end:.6e} - 1e-12
  if short > 0.5
    break
  end
  meas tran tr when v(ref)={vdd / 2} rise=LAST
  let vth = v(vst)[length(time)-1]/2
  meas tran tf when v(fb)=$&vth rise=LAST
  if abs(tf - tr) > {STOP_TOL:.4e}
    let tbad = tr
  end
  if tr - tbad >= {STOP_HOLD:.4e}
    let locked = 1
    break
  end
  let tnext = tr + 24e-9
  echo "$&tnow {t_end:.6e}" > position
  delete all
  stop when time > $&tnext
  resume
  let tnow = time[length(time)-1]
  if tnow < tnext - 1e-10
    if tnow < {t_end:.6e} - 1e-12
      let short = 1
    end
  end
end
echo "stop_locked = $&locked"
echo "stop_last_out = $&tbad"
"""


def settle_theta0(n):
    # fb rises where theta crosses an integer; before the release it runs at fref, PHASE0 behind ref
    return FREF * (5e-9 + PHASE0 - divres[n][1])


def step_control(t_stop):
    """The reference phase step, folded into the run after its lock monitor: the run goes on to a quiet
    point in the reference's low half, every later reference edge is delayed by STEP (the pulse source's
    delay moved by STEP, which leaves its level there unchanged), and STEP_SPAN is followed."""
    def until(t):
        return f"""  delete all
  stop when time > $&{t}
  if time[length(time)-1] < {t_stop - 1e-12:.6e}
    resume
  end
  if time[length(time)-1] < {t} - 1e-10
    let short = 1
  end
"""
    return f"""if short < 0.5
  meas tran step_ref when v(ref)={vdd / 2} rise=LAST
  let tquiet = step_ref + 12e-9
{until("tquiet")}end
if short < 0.5
  alter @vrefs[pulse] = [ 0 {vdd} {5e-9 - 25e-12 + STEP:.6e} 50p 50p 7.95n 16n ]
  let tfollow = step_ref + {16e-9 + STEP_SPAN + 10e-9:.6e}
{until("tfollow")}end
"""


def settle_deck(n, maxstep=SETTLE_MAXSTEP):
    theta0 = settle_theta0(n)
    t_stop = T_REL + T_SETTLE + (STEP_SPAN + 50e-9 if n in CYCLE_RATIOS else 0)
    return f"""* loop 4: settling at N = {n}, band {choice[n]}, icp {code[n]}: transistor pfdcp, lf, bias, reg; ring and divider as one phase-domain element
.include header.spice
.include cells.spice
vvdd vdd 0 {vdd}
vvss vss 0 0
{ref_source(5e-9)}
{controls(n, PRESET_RELEASE, PFD_ENABLE, whole=False)}
{SETTLE_BLOCKS}
{phase_element(n, theta0, T_REL)}
.ic v(ph)=0
.option klu rshunt=1e12 reltol={RELTOL}
.control
set filetype=binary
{lock_monitor(f"tran {maxstep} {t_stop:.6e} 0 {maxstep}", T_REL + T_SETTLE)}
write state.raw v(vreg) {" ".join(f"v(xreg.{k})" for k in REG_NODES)}
{step_control(t_stop) if n in CYCLE_RATIOS else ""}
if short > 0.5
  echo "error: the run fell short of a stop, its time step too small"
end
let npts = length(time)
echo "steps = $&npts"
write settle.raw v(ref) v(fb) v(vctrl) v(vc1) v(vreg) v(vst) v(ph)
.endc
.end
"""


def no_operating_point(d):
    """True where a failed run never left its operating point."""
    try:
        log = open(os.path.join(d, "run.log"), errors="replace").read()
    except OSError:
        return False
    return bool(re.search(r"operating point could not be simulated|initial timepoint", log))


def settle_run(n):
    # The time step can collapse on the reference's breakpoints late in a run (slow, 3.35 us). The run is
    # then repeated once with a smaller step limit, and if that stops too, the span it reached is used
    # and printed: lock_us stands only where a whole 1 us hold lies inside it.
    # The whole pfdcp's operating point at times fails in gmin and source stepping (typ, N = 13 in one
    # designer run): such a run is repeated with a smaller gmin, then another shunt, before a smaller step.
    t0 = time.monotonic()
    for maxstep in (SETTLE_MAXSTEP, SETTLE_RETRY_MAXSTEP):
        for extra in OP_RETRIES:
            text = settle_deck(n, maxstep).replace(".option klu rshunt=1e12 ", f".option klu {extra} ")
            d, vals = corner.ngspice(f"settle_n{n}", text, must_pass=False)
            if vals is not None or not no_operating_point(d):
                break
        if vals is not None:
            break
    wall = time.monotonic() - t0
    try:
        w = pllwave.read_raw(os.path.join(d, "settle.raw"))
    except (OSError, ValueError) as e:
        fail(f"settling N = {n}: no waveform ({e})")
    # the regulator's state and the waveform up to the lock stop; the step follows after it
    try:
        st = pllwave.read_raw(os.path.join(d, "state.raw"))
        state = {k: float(st[f"v(xreg.{k})"][-1]) for k in REG_NODES}
        state["vreg"] = float(st["v(vreg)"][-1])
    except (OSError, ValueError, KeyError) as e:
        fail(f"settling N = {n}: no regulator state ({e})")
    t_stop = float(st["time"][-1])
    if vals is None:
        vals = {"steps": float(w["time"].size)}
        if t_stop < T_REL + 1.5e-6:
            fail(f"settling N = {n} stopped at {t_stop * 1e6:.3f} us")
    full = w
    w = {k: v[w["time"] <= t_stop] for k, v in full.items()}
    t = w["time"]
    vst = float(np.median(w["v(vst)"][t > T_REL]))
    t_ref = pllwave.rising_edges(t, w["v(ref)"], vdd / 2)
    t_fb = pllwave.rising_edges(t, w["v(fb)"], vst / 2)
    if t_fb.size < 20:
        fail(f"settling N = {n}: fewer than 20 fb edges")
    te, err = pllwave.phase_error(t_ref, t_fb)
    lk = pllwave.lock_time(te, err, T_REL, tol=LOCK_TOL, hold=LOCK_HOLD)
    # a run that stopped itself stands only where the edges show the same lock
    stopped = vals.get("stop_locked") == 1
    agrees = True
    if stopped:
        # stop_last_out is echoed to six digits (10 ps at a few us), and another reference cycle's edge
        # lies 16 ns away, so 1 ns tells the same edge from a later one
        agrees = lk is not None and T_REL + lk <= vals["stop_last_out"] + 1e-9
        if not agrees:
            print(f"settling N = {n}: the run stopped at {t[-1] * 1e6:.3f} us on its monitor (last edge out at "
                  f"{(vals['stop_last_out'] - T_REL) * 1e6:.3f} us), but its edges show "
                  + ("no 1 us hold" if lk is None else f"an edge out at {lk * 1e6:.3f} us"), file=sys.stderr)
            lk = None
    last = te > te[-1] - 1e-6
    spe = float(np.mean(err[last]))
    settle = pllwave.lock_time(te, err - spe, T_REL, tol=10e-12, hold=1e-6)
    i_rel = np.searchsorted(t, T_REL)
    end = t > t[-1] - 0.5e-6
    # fb's edge from the phase's integer crossing, over the run's last 0.5 us
    t_dly, dly = pllwave.edge_delay(t, FREF * t + w["v(ph)"] - settle_theta0(n), t_fb)
    dly = dly[t_dly > t[-1] - 0.5e-6]
    r = dict(n=n, d=d, lock=lk, settle=settle, spe=spe, steps=vals.get("steps"), wall=wall, end=t[-1], state=state,
             ref_delay=t_ref[0] - 5e-9,
             stopped=stopped, agrees=agrees, fb_delay=(float(np.mean(dly)), float(np.std(dly))),
             fb_rise=pllwave.rise_time(t[t > T_REL], w["v(fb)"][t > T_REL], vst),
             vctrl_rel=float(w["v(vctrl)"][i_rel]), vst_rel=float(w["v(vst)"][i_rel]),
             vctrl=float(np.mean(w["v(vctrl)"][end])), vc1=float(np.mean(w["v(vc1)"][end])),
             vreg=(float(w["v(vreg)"][t > T_REL].min()), float(w["v(vreg)"][t > T_REL].max())),
             ripple=pllwave.tone(t[end], w["v(vctrl)"][end], FREF), te=te, err=err)
    if n in CYCLE_RATIOS:
        r["step"] = step_response(n, d, full, t_stop, vals["steps"] - st["time"].size)
    return r


# ---- 6. reference phase step from the settled state, against the model ---------------------------------
# The settling run goes on after its lock stop with every reference edge from there delayed by STEP, so the
# step's base is the settled state itself (the phase error's mean over the STEP_BASE before the step).
def step_response(n, d, w, t_stop, steps):
    t = w["time"]
    vst = float(np.median(w["v(vst)"][t > T_REL]))
    te, err = pllwave.phase_error(pllwave.rising_edges(t, w["v(ref)"], vdd / 2),
                                  pllwave.rising_edges(t, w["v(fb)"], vst / 2))
    after = te > t_stop
    if not after.any():
        fail(f"step N = {n}: no reference edge after the lock stop")
    t_step = te[after][0] - STEP
    before = (te > t_step - STEP_BASE) & (te < t_stop)
    if before.sum() < 5 or after.sum() < 0.9 * STEP_SPAN * FREF:
        fail(f"step N = {n}: too few reference edges around the step")
    base = float(np.mean(err[before]))
    drift = float(np.ptp(err[before]))
    return dict(d=d, steps=steps, base=base, drift=drift, t=te[after] - t_step,
                response=(err[after] - base) / -STEP)


def step_model(lp, t):
    """The model's phase error after a unit reference phase step: 1 - the step response of budget.py's
    closed loop, from its impulse response (inverse FFT over 64 us at 1 ns)."""
    dt, size = 1e-9, 65536
    f = np.fft.rfftfreq(size, dt)
    h = np.ones(f.size, dtype=complex)
    h[1:] = budget.closed_loop(f[1:], lp)
    rise = np.cumsum(np.fft.irfft(h, size))
    return 1 - np.interp(t, np.arange(size) * dt, rise)


def model_loops(ratios):
    """budget.py's loop at each ratio from blocks measured in this run: the filter, CP1 at the ratio's code
    (measured at N = 16 and scaled by N/16, as its legs are), Kvco at the settled vctrl through the
    regulator's DC transfer, and the regulator's pole there under the band's ring current. Sequential:
    the measuring decks share folder names."""
    measure = blocks.Bench()
    vc = {n: settled[n]["vctrl"] for n in ratios}
    r, c1, c2 = measure.filter(float(np.mean(list(vc.values()))))
    loops = {}
    for n in ratios:
        b = choice[n]
        pump = measure.icp(code[n], vc[n])
        h = 0.002
        kvco = (ring_freq(b, vc[n] + h) - ring_freq(b, vc[n] - h)) / (2 * h)
        small = measure.reg_small_signal(f"step_reg_n{n}", vc[n], np.array(ring[b]["i"]) * 1e-3,
                                         (vreg_pts[0], vreg_pts[-1]))
        try:
            f_reg = blocks.equivalent_pole(2e6, small["ctl"][2e6] / small["ctl"][1e3])
        except ValueError as e:
            fail(f"step N = {n}: {e}")
        icp = (pump["up"] + pump["dn"]) / 2 * n / 16
        loops[n] = budget.Loop(n, icp, kvco, r, c1, c2, 1 / FREF, f_reg)
    return loops


def step_against_model(r, lp):
    model = step_model(lp, r["t"])
    np.savetxt(os.path.join(r["d"], "step.csv"), np.column_stack([r["t"], r["response"], model]),
               delimiter=",", header="t_s,transistor,model", comments="")
    return dict(r, lp=lp, model=model, error=float(np.max(np.abs(r["response"] - model)) * 100))


# ---- 5. ten reference cycles of the whole transistor deck, started in lock --------------------------
# One run: the deck starts with the PFD disabled and ref low, its control script finds fb's edges as they
# come and places ref's first edge OFFSET from an fb edge, with the PFD enabled before it (cycle_control).
# fb's delay from its ck edge is read at the edge before, so the placement does not depend on the ring's
# frequency, which is still moving after the start (0.2 % over the first 65 ns at typ).
# The regulator's nodes start from the settling run's end: from its own operating point (the ring at its
# balanced point, drawing through every stage) it takes over 150 ns to recover, and the deck ran 2.5 %
# slow for the ten cycles.
# the whole macro with clk_out, fb_out and the window flags loaded as the PHY and pll_ctrl load them
PLL_LOADED = """xpll ref clk_out fb_out ph_early ph_late slip_early slip_late bias_en reg_en preset preset_hi pfd_en st_arm st_cal st_zero cal2
+ band0 band1 band2 band3 n0 n1 trim0 trim1 trim2 trim3 trim4 icp0 icp1 icp2 ist0 ist1 ist2
+ div_rst obuf_en vdd vss pll
cload clk_out vss 200f
xfol folq folqn fb_out vss vdd vdd vss sg13g2_dfrbp_1
cw_fbo fb_out vss 20f
* the window flags: a flip-flop's D pin and 20 fF of route each
cw_phe ph_early vss 22f
cw_phl ph_late vss 22f
cw_sle slip_early vss 22f
cw_sll slip_late vss 22f"""


def cycle_control(n, ref_delay):
    """The run's own placement of ref: it stops at fb's first rising edge after T_SEEK, takes fb's delay from
    its ck edge, stops again at the ck edge N periods on and places ref's first edge OFFSET from the fb edge
    that follows it by the same delay, with the PFD enabled 3 ns before. The offset's sign follows fb's
    frequency error over that last division, so that the phase error grows away from zero."""
    tck = 1 / (n * FREF)
    t_max = T_SEEK + (CYCLES + 3) / FREF
    ck = f"v(xpll.ck)={vdd / 2}"

    # a resume after the run's end (or after a failed operating point) starts the whole analysis again
    def until(*conditions):
        return "".join(f"""  delete all
  stop when {c}
  if time[length(time)-1] < {t_max - 1e-12:.6e}
    resume
  end
""" for c in conditions)

    return f"""stop when time > {T_SEEK:.4e}
tran {CYCLE_MAXSTEP} {t_max:.6e} 0 {CYCLE_MAXSTEP}
if length(time) > 1
  echo "seek_reached = 1"
  let vfb = v(xpll.vst)[length(time)-1]/2
{until("v(xpll.fb) < $&vfb", "v(xpll.fb) > $&vfb")}  meas tran open_fb when v(xpll.fb)=$&vfb rise=LAST
  meas tran open_ck when {ck} rise=LAST
  let tfrom = open_ck - {(n + 0.5) * tck:.6e}
  meas tran open_ck0 when {ck} rise=1 from=$&tfrom
  let tnext = 2*open_ck - open_ck0
  let cycle_en = tnext + open_fb - open_ck - 3e-9
  alter @vpfd_en[pulse] = [ {vdd} 0 $&cycle_en 1n 1n 1 2 ]
  let tpause = tnext - {tck / 2:.6e}
{until("time > $&tpause", f"v(xpll.ck) < {vdd / 2}", f"v(xpll.ck) > {vdd / 2}")}  meas tran cycle_ck when {ck} rise=LAST
  let cycle_period = cycle_ck - open_ck
  let cycle_fb_first = cycle_ck + open_fb - open_ck
  let cycle_offset = {OFFSET:.4e}
  if cycle_period < {1 / FREF:.6e}
    let cycle_offset = {-OFFSET:.4e}
  end
  let cycle_ref1 = cycle_fb_first - cycle_offset
  let td = cycle_ref1 - {ref_delay + 25e-12:.6e}
  alter @vrefs[pulse] = [ 0 {vdd} $&td 50p 50p 7.95n 16n ]
  print open_fb cycle_en cycle_period cycle_fb_first cycle_offset cycle_ref1
  let tstop = cycle_ref1 + {CYCLES / FREF + 2e-9:.6e}
{until("time > $&tstop")}  let npts = length(time)
  echo "steps = $&npts"
  write cycle.raw v(ref) v(xpll.fb) v(xpll.ck) v(clk_out) v(xpll.vctrl) v(xpll.vc1) v(xpll.vst) i(vvdd)
end"""


def cycle_deck(n, nudge=0.0, shunt=None):
    b = choice[n]
    s = settled[n]
    return f"""* loop 5: whole transistor PLL at N = {n}, band {b}, icp {code[n]}, from the settling run's end state
.include header.spice
.include cells.spice
vvdd vdd 0 {vdd}
vvss vss 0 0
{ref_source(None)}
{controls(n, 0, f"pulse({vdd} 0 1 1n 1n 1 2)", whole=True)}
{PLL_LOADED}
ikick vss xpll.xring.p1 pulse(0 100u 1n 10p 10p 200p 1)
.ic v(xpll.vctrl)={s['vctrl'] + nudge:.5f} v(xpll.vc1)={s['vc1'] + nudge:.5f}
.ic {" ".join(f"v(xpll.{'' if k == 'vreg' else 'xreg.'}{k})={v:.5f}" for k, v in s['state'].items())}
.option klu reltol={RELTOL}{"" if shunt is None else f" rshunt={shunt:.0e}"}
.control
set filetype=binary
set numdgt=10
{cycle_control(n, s["ref_delay"])}
.endc
.end
"""


def cycle_run(n):
    t0 = time.monotonic()
    # The whole deck's operating point with vctrl and vc1 held fails for some held values at typ (gmin and
    # source stepping both give up) and passes 10 uV away, so the held value is nudged by up to 0.12 mV
    # (0.4 MHz of ck) in a fixed order until it passes.
    # With the divider chain no corner found the operating point without a shunt (at slow the transient
    # operating point took 6-15 minutes to fail), so every nudge is tried with 10 GOhm at every node
    # (100 pA at 1 V, 0.2 uV on the filter over the run) before any is tried without it.
    for shunt, nudge in itertools.product(SHUNTS, NUDGES):
        d, vals = corner.ngspice(f"cycle_n{n}", cycle_deck(n, nudge, shunt), must_pass=False)
        if vals is not None:
            break
        log = open(os.path.join(d, "run.log"), errors="replace").read()
        if re.search(r"^seek_reached\s*=", log, re.M):
            fail(f"ten-cycle N = {n} failed after its operating point (nudge {nudge * 1e6:.0f} uV): see {d}/run.log")
    else:
        fail(f"ten-cycle N = {n}: no operating point at any of {len(NUDGES)} held values, with or without a shunt")
    wall = time.monotonic() - t0
    for k in ("steps", "cycle_period", "cycle_offset", "cycle_ref1", "cycle_en"):
        if k not in vals:
            fail(f"ten-cycle N = {n} printed no {k}")
    t_ref1, t_en = vals["cycle_ref1"], vals["cycle_en"]
    w = pllwave.read_raw(os.path.join(d, "cycle.raw"))
    t = w["time"]
    vst = float(np.median(w["v(xpll.vst)"]))
    t_ref = pllwave.rising_edges(t, w["v(ref)"], vdd / 2)
    t_fb = pllwave.rising_edges(t, w["v(xpll.fb)"], vst / 2)
    t_ck = pllwave.rising_edges(t, w["v(xpll.ck)"], vdd / 2)
    t_out = pllwave.rising_edges(t, w["v(clk_out)"], vdd / 2)
    # the fb edge just before the enable is kept, so the first reference edge (OFFSET from fb) has fb on
    # both sides; an earlier one can end the divider's partial first division after the deck's start
    t_fb = t_fb[max(int(np.searchsorted(t_fb, t_en)) - 1, 0):]
    if t_ref.size < CYCLES or t_fb.size < CYCLES:
        fail(f"ten-cycle N = {n}: {t_ref.size} ref and {t_fb.size} fb edges, fewer than {CYCLES}")
    te, err = pllwave.phase_error(t_ref, t_fb)
    counts = pllwave.periods_between(t_ck, t_fb)
    before = (t > t_ref1 - 1 / FREF) & (t < t_ref1)
    last = (t > t_ref[-1]) & (t < t_ref[-1] + 1 / FREF) if t[-1] > t_ref[-1] + 1 / FREF else t > t[-1] - 1 / FREF
    dvc1 = float(np.mean(w["v(xpll.vc1)"][last]) - np.mean(w["v(xpll.vc1)"][before]))
    dvctrl = float(np.mean(w["v(xpll.vctrl)"][last]) - np.mean(w["v(xpll.vctrl)"][before]))
    span = (t > t_ref[0]) & (t < t_ref[0] + (CYCLES - 1) / FREF)
    power = -np.trapezoid(w["i(vvdd)"][span], t[span]) / (t[span][-1] - t[span][0]) * vdd
    out = t_out[(t_out > t_ref[0]) & (t_out < t_ref[0] + (CYCLES - 1) / FREF)]
    return dict(n=n, nudge=nudge, shunt=shunt, period=vals["cycle_period"], offset=vals["cycle_offset"], err=err,
                counts=counts, dvc1=dvc1, dvctrl=dvctrl, power=power, spur=pllwave.spur_dbc(out, FREF),
                steps=vals["steps"], wall=wall)


def main():
    global settled
    # each ten-cycle ratio's ten-cycle run starts once its own settling run, the step included, has ended
    settled = {}
    ratios = tuple(n for n in CYCLE_RATIOS if n in counting)
    with ThreadPoolExecutor(max_workers=len(RATIOS)) as ex, \
            ThreadPoolExecutor(max_workers=len(CYCLE_RATIOS) + 1) as follow:
        settle_jobs = {ex.submit(settle_run, n): n for n in counting}
        cycle_jobs = {}
        model_job = None
        for job in as_completed(settle_jobs):
            n = settle_jobs[job]
            settled[n] = job.result()
            corner.note(f"settling N = {n} stopped locked at {settled[n]['end'] * 1e6:.3f} us")
            if n in ratios:
                cycle_jobs[n] = follow.submit(cycle_run, n)
            if ratios and model_job is None and all(m in settled for m in ratios):
                model_job = follow.submit(model_loops, ratios)
        cycles = {n: cycle_jobs[n].result() for n in ratios}
        loops = model_job.result() if ratios else {}
        steps = {n: step_against_model(settled[n]["step"], loops[n]) for n in ratios}

    lock_worst = 0.0
    for n in RATIOS:
        if n not in settled:
            print(f"lock_us_n{n} = 1000.000")
            lock_worst = 1000.0
            continue
        r = settled[n]
        b = choice[n]
        print(f"settle_vctrl_at_release_v_n{n} = {r['vctrl_rel']:.4f}")
        print(f"settle_vst_at_release_v_n{n} = {r['vst_rel']:.4f}")
        if abs(r["vctrl_rel"] - vmid) > 0.010:
            fail(f"N = {n}: vctrl {r['vctrl_rel']:.4f} V at the release, more than 10 mV from vmid")
        if r["steps"] is None:
            fail(f"settling N = {n} printed no step count")
        print(f"settle_steps_n{n} = {int(r['steps'])}")
        print(f"settle_end_us_n{n} = {r['end'] * 1e6:.3f}")
        print(f"settle_stopped_locked_n{n} = {int(r['stopped'])}")
        print(f"settle_stop_agrees_n{n} = {int(r['agrees'])}")
        print(f"settle_steps_per_s_n{n} = {r['steps'] / r['wall']:.0f}")
        if r["steps"] > SETTLE_BUDGET:
            fail(f"settling N = {n} took {int(r['steps'])} steps, over its budget of {SETTLE_BUDGET}")
        lk = 1000.0 if r["lock"] is None else r["lock"] * 1e6
        print(f"lock_us_n{n} = {lk:.3f}")
        lock_worst = max(lock_worst, lk)
        print(f"phase_error_settled_ps_n{n} = {r['spe'] * 1e12:.2f}")
        print(f"settle_fb_rise_ps_n{n} = {r['fb_rise'] * 1e12:.1f}")
        print(f"settle_fb_delay_ps_n{n} = {r['fb_delay'][0] * 1e12:.1f}")
        print(f"settle_fb_delay_rms_ps_n{n} = {r['fb_delay'][1] * 1e12:.2f}")
        print(f"settle_us_n{n} = {1000.0 if r['settle'] is None else r['settle'] * 1e6:.3f}")
        print(f"vctrl_locked_v_n{n} = {r['vctrl']:.5f}")
        print(f"vc1_locked_v_n{n} = {r['vc1']:.5f}")
        print(f"settle_vreg_lo_v_n{n} = {r['vreg'][0]:.4f}")
        print(f"settle_vreg_hi_v_n{n} = {r['vreg'][1]:.4f}")
        print(f"vctrl_ripple_uv_n{n} = {r['ripple'] * 1e6:.2f}")
    print(f"settle_step_budget = {SETTLE_BUDGET}")
    print(f"release_us = {T_REL * 1e6:g}")

    print(f"ref_buffer_delay_ps = {settled[min(settled)]['ref_delay'] * 1e12:.1f}")

    confirmed = len(ratios) == len(CYCLE_RATIOS)
    for n in ratios:
        c = cycles[n]
        ferr = (c["period"] * FREF - 1) * -100
        print(f"cycle_freq_error_pct_n{n} = {ferr:.3f}")
        print(f"cycle_offset_ps_n{n} = {c['offset'] * 1e12:.0f}")
        print(f"cycle_vctrl_nudge_uv_n{n} = {c['nudge'] * 1e6:.0f}")
        print(f"cycle_shunt_gohm_n{n} = {0 if c['shunt'] is None else c['shunt'] / 1e9:g}")
        print(f"cycle_phase_error_first_ps_n{n} = {c['err'][0] * 1e12:.1f}")
        if abs(c["err"][0] - c["offset"]) > OPEN_TOL:
            fail(f"ten-cycle N = {n} started {c['err'][0] * 1e12:.1f} ps from fb, more than "
                 f"{OPEN_TOL * 1e12:.0f} ps from the offset: the run misplaced ref's edge")
        print(f"cycle_phase_error_last_ps_n{n} = {c['err'][-1] * 1e12:.1f}")
        print(f"cycle_wrong_counts_n{n} = {int(np.sum(c['counts'] != n))}")
        print(f"cycle_dvc1_uv_n{n} = {c['dvc1'] * 1e6:.1f}")
        print(f"cycle_dvctrl_uv_n{n} = {c['dvctrl'] * 1e6:.1f}")
        # the pump's net charge (vc1) must move the way the deliberate offset asks: up when fb lags
        right = np.sign(c["dvc1"]) == np.sign(c["offset"])
        print(f"cycle_correction_right_n{n} = {int(right)}")
        print(f"cycle_steps_n{n} = {int(c['steps'])}")
        print(f"cycle_steps_per_s_n{n} = {c['steps'] / c['wall']:.0f}")
        print(f"power_mw_n{n} = {c['power'] * 1e3:.3f}")
        print(f"spur_dbc_n{n} = {c['spur']:.2f}")
        kv = kvco_sim[n]
        print(f"spur_dbc_settling_n{n} = {pllwave.spur_from_ripple(settled[n]['ripple'], kv, FREF):.2f}")
        if c["steps"] > CYCLE_BUDGET:
            fail(f"ten-cycle N = {n} took {int(c['steps'])} steps, over its budget of {CYCLE_BUDGET}")
        if np.any(c["counts"] != n) or not right:
            confirmed = False
    print(f"cycle_step_budget = {CYCLE_BUDGET}")

    for n, r in steps.items():
        print(f"step_steps_n{n} = {int(r['steps'])}")
        if r["steps"] > SETTLE_BUDGET:
            fail(f"step N = {n} took {int(r['steps'])} steps, over its budget of {SETTLE_BUDGET}")
        print(f"step_drift_before_ps_n{n} = {r['drift'] * 1e12:.2f}")
        print(f"step_model_icp_ua_n{n} = {r['lp'].icp * 1e6:.3f}")
        print(f"step_model_kvco_mhz_per_v_n{n} = {r['lp'].kvco / 1e6:.1f}")
        print(f"step_model_f_reg_mhz_n{n} = {r['lp'].f_reg / 1e6:.2f}")
        print(f"step_undershoot_sim_pct_n{n} = {-100 * r['response'].min():.1f}")
        print(f"step_undershoot_model_pct_n{n} = {-100 * r['model'].min():.1f}")
        print(f"step_error_pct_n{n} = {r['error']:.2f}")
    if steps:
        print(f"step_error_pct = {max(r['error'] for r in steps.values()):.2f}")

    # the settling run's lock stands only where the whole transistor deck shows the count and the correction
    print(f"lock_us = {lock_worst if confirmed else 1000.0:.3f}")
    if 16 in cycles:
        print(f"power_mw = {cycles[16]['power'] * 1e3:.3f}")
    if cycles:
        print(f"spur_dbc = {max(c['spur'] for c in cycles.values()):.2f}")


if __name__ == "__main__":
    main()

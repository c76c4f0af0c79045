"""Bench `model`: the blocks measured at the corner by short decks, budget.py's parameter file written into
the run's folder, and budget.py run on it.

Every figure here is from the schematic at this corner except where its name or a note line says estimate.
"""
import json
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import accuracy  # noqa: E402
import pllwave  # noqa: E402
import vco  # noqa: E402

FREF = 62.5e6
RATIOS = (13, 14, 15, 16)
BANDS = 16
SEARCH_WINDOW = 256      # reference cycles a band-search count (pll_ctrl SEARCH_LOG2 = 8)
KVCO_WINDOW = 1024       # reference cycles a Kvco-reading count (pll_ctrl KVCO_LOG2 = 10)
ICP_CODES = 8
IST_CODES = 8
TRIM_MID = 16
FC_TARGET = 1.9e6
GAIN_SPREAD = 0.05       # the trim's +-10 % of the UP current, half of it in the mean pump gain
SEARCH_POINTS = (-0.01, 0.01)  # V about the regulator's output at vmid: every band, for the search
LOCK_POINTS = (-0.06, -0.035, 0.03, 0.05)  # and the searched bands besides, for their curve to vmid_hi
LOAD_MA = (0.05, 1.2, 0.05)       # regulator DC table: load current start, stop, step
RIPPLE_TEST = 0.02       # V, vdd up and down for the direct and ck-path sensitivities
SUPPLY_FREQS = (1e3, 1e6, 7.8125e6, 10e6)
CONTROL_FREQS = (1e3, 1e6, 2e6)
KICKS = 24
KICK_SPACING = 6         # ring cycles between kicks
KICK_Q = 2e-15
KICK_WIDTH = 10e-12
BIAS_POINTS = 16
WORKERS = 2
REF_JITTER_PS = 0.5      # estimate: a crystal reference's edge jitter, not simulated
DIV_JITTER_PS = 0.5      # estimate: not simulated here
# estimate, not measured here: the pfdcp_st_psr bench reads a zero-lag reading's width 0.22 / 0.19 / 0.27 ps per
# mV of vdd at typ / slow / fast (schematic, the whole pfdcp, with vst held); the worst is taken, and vst's own
# ripple is left out
ST_PATH_PS_PER_MV = 0.27
ST_CAL_ERROR_PCT = 2.0   # the plan's calibration-step budget (pulse width within 1 %, CP2 linearity)

# time points a transient run of each kind may take (None: no transient), and all of a corner's together
STEPS = {"static": None, "preset": 4000, "icp": 6000, "reset": 12000, "ip2": 12000, "ring": 5000, "ckpath": 7000,
         "isf": 40000}
STEP_BUDGET = 300000     # 261,340 at slow, the longest, and 15 %
RSHUNTS = (1e10, 3e10, 1e11)  # ohm at every node of the whole pfdcp's decks, tried in turn: their operating
                         # point fails without a shunt, and at slow CP2's deck failed at 1e10
RETRY_RELTOL = 1e-4      # then the first shunt again at this tolerance: with slow devices and fast passives
                         # CP2's deck stopped at a code change with the time step too small at every shunt


# measurement

def rtl_settings(root):
    """pll_ctrl's search and Kvco-reading settings as its RTL holds them: count windows, the preset step
    the reading divides by, and the Kvco edges of the icp codes (lowest first)."""
    pkg = open(os.path.join(root, "rtl", "pll_ctrl_pkg.sv")).read()
    seq = open(os.path.join(root, "rtl", "sequencer.sv")).read()
    found = {k: re.search(rf"\b{k}\s*=\s*\d+'d(\d+)", pkg) for k in
             ("SEARCH_LOG2_RESET", "KVCO_LOG2_RESET", "STEP_MV_RESET")}
    edges = re.search(r"KVCO_EDGES_MHZ\s*=\s*\{([^}]*)\}", seq)
    if edges is None or not all(found.values()):
        raise ValueError("pll_ctrl's search settings not found in rtl/pll_ctrl_pkg.sv and rtl/sequencer.sv")
    mhz = [int(x) for x in re.findall(r"\d+'d(\d+)", edges.group(1))]
    if len(mhz) != 9 or sorted(mhz, reverse=True) != mhz:
        raise ValueError("pll_ctrl's KVCO_EDGES_MHZ is not nine edges, highest first")
    return dict(search=2 ** int(found["SEARCH_LOG2_RESET"].group(1)),
                kvco=2 ** int(found["KVCO_LOG2_RESET"].group(1)),
                step=int(found["STEP_MV_RESET"].group(1)) * 1e-3,
                edges=tuple(m * 1e6 for m in reversed(mhz)))


def self_test_settings(root):
    """self_test's CP2 law, kRES window and trim step as its RTL holds them: the start code, the current in
    units as IST_BASE + IST_STEP x ist, kRES's lower bound, aim and upper bound in seconds, and the reset
    value of TRIM_STEP_FS (the step that the trim code divides by) in seconds."""
    pkg = open(os.path.join(root, "rtl", "pll_ctrl_pkg.sv")).read()
    unit = open(os.path.join(root, "rtl", "self_test.sv")).read()
    start = re.search(r"\bIST_START_RESET\s*=\s*\d+'d(\d+)", pkg)
    trim_step = re.search(r"\bTRIM_STEP_FS_RESET\s*=\s*\d+'d(\d+)", pkg)
    found = {k: re.search(rf"parameter int {k}\s*=\s*(\d+)", unit) for k in
             ("IST_BASE", "IST_STEP", "KRES_MIN_FS", "KRES_AIM_FS", "KRES_MAX_FS")}
    if start is None or trim_step is None or not all(found.values()):
        raise ValueError("self_test's CP2 law or trim step not found in rtl/pll_ctrl_pkg.sv and rtl/self_test.sv")
    got = {k: int(m.group(1)) for k, m in found.items()}
    return dict(start=int(start.group(1)), base=got["IST_BASE"], step=got["IST_STEP"],
                kres=tuple(got[k] * 1e-15 for k in ("KRES_MIN_FS", "KRES_AIM_FS", "KRES_MAX_FS")),
                trim_step=int(trim_step.group(1)) * 1e-15)


def search_band(f_mid, target, window=SEARCH_WINDOW, f0_hi=None, kvco_window=KVCO_WINDOW):
    """The band pll_ctrl's search takes: the slowest whose count over the window exceeds the window. Where
    none does, the search ends on band 0, which pll_ctrl keeps without the band error if its count at
    vmid_hi (band 0 at f0_hi) is at least the Kvco window less one: the loop locks between vmid and vmid_hi."""
    f_mid = np.asarray(f_mid, dtype=float)
    counts = np.floor(window * f_mid / target)
    ok = [b for b in range(f_mid.size) if counts[b] > window]
    if not ok:
        if f0_hi is not None and math.floor(kvco_window * f0_hi / target) + 1 >= kvco_window:
            return 0
        raise ValueError(f"no band reaches {target / 1e6:.1f} MHz at vmid, nor band 0 at vmid_hi (band error)")
    return max(ok, key=lambda b: (-f_mid[b], b))


def kvco_from_counts(f_mid, f_hi, n, step, window=KVCO_WINDOW):
    """Kvco as pll_ctrl reads it: the count difference over the preset step, divided by the step it assumes."""
    c_mid = math.floor(window * f_mid / (n * FREF))
    c_hi = math.floor(window * f_hi / (n * FREF))
    if c_mid <= 0:
        raise ValueError("Kvco reading: no count at vmid")
    return (c_hi - c_mid) / c_mid / step * n * FREF


def icp_code_from_kvco(kvco, edges):
    """CP1 range code from pll_ctrl's Kvco edges (rtl_settings, lowest first); None outside the table."""
    passed = sum(kvco >= edge for edge in edges)
    if passed in (0, len(edges)):
        return None
    return 7 if passed == 1 else max(0, 8 - passed)


def lock_vctrl(curve, target, lo, hi):
    """vctrl in [lo, hi] at which the increasing curve f(vctrl) reaches target, by bisection."""
    if not curve(lo) <= target <= curve(hi):
        raise ValueError(f"{target / 1e6:.1f} MHz lies outside {curve(lo) / 1e6:.1f}-{curve(hi) / 1e6:.1f} MHz "
                         f"over {lo:.3f}-{hi:.3f} V")
    for _ in range(60):
        mid = (lo + hi) / 2
        if curve(mid) < target:
            lo = mid
        else:
            hi = mid
    return (lo + hi) / 2


def filter_from_admittance(freq, y11, y22, y21):
    """R, C1, C2 of the loop filter from its two-port admittances at one frequency (vctrl port 1)."""
    w = 2 * math.pi * freq
    if not (y21.real < 0):
        raise ValueError(f"filter: Re(Y21) = {y21.real:.3e} S, not negative")
    r = -1 / y21.real
    c2 = (y11.imag + y21.imag) / w
    c1 = (y22.imag + y21.imag) / w
    if r <= 0 or c1 <= 0 or c2 <= 0:
        raise ValueError(f"filter: R {r:.4g}, C1 {c1:.4g}, C2 {c2:.4g} not all positive")
    return r, c1, c2


def edge_delays(t_from, t_to):
    """For each edge of t_to, the time since the latest edge of t_from before it."""
    t_from = np.asarray(t_from, dtype=float)
    t_to = np.asarray(t_to, dtype=float)
    j = np.searchsorted(t_from, t_to) - 1
    keep = j >= 0
    return t_to[keep] - t_from[j[keep]]


def circular_mean(delays, period):
    """Mean of delays taken modulo the period, so that edges on both sides of the wrap average rightly."""
    z = np.mean(np.exp(2j * math.pi * np.asarray(delays, dtype=float) / period))
    if abs(z) < 0.9:
        raise ValueError(f"delays spread over {np.ptp(delays) * 1e12:.0f} ps of a {period * 1e12:.0f} ps period")
    return float(np.angle(z) / (2 * math.pi) % 1 * period)


def equivalent_pole(freq, h):
    """The single pole with the complex response h at freq has its phase: f / tan(-arg h)."""
    lag = -np.angle(h)
    if not 0 < lag < math.pi / 2:
        raise ValueError(f"regulator: phase {math.degrees(-lag):.2f} deg at {freq / 1e6:.2f} MHz is not a lag")
    return freq / math.tan(lag)


def phase_shifts(kicked, quiet, kick_times, period):
    """Phase moved by each kick (rad, a lag negative): the kicked run's edges against the quiet run's, read
    just before the next kick, less what the kicks before it had moved."""
    kicked = np.asarray(kicked, dtype=float)
    quiet = np.asarray(quiet, dtype=float)
    bounds = list(kick_times[1:]) + [min(kicked[-1], quiet[-1])]
    total = []
    for stop in bounds:
        k = np.nonzero(quiet < stop - period)[0]
        if k.size == 0:
            raise ValueError("kick response: no edge before the next kick")
        i = k[-1]
        j = np.argmin(np.abs(kicked - quiet[i]))
        if abs(kicked[j] - quiet[i]) > period / 4:
            raise ValueError("kick response: the kicked run lost an edge")
        total.append(-(kicked[j] - quiet[i]) / period * 2 * math.pi)
    total = np.array(total)
    return np.diff(np.concatenate([[0.0], total]))


def phase_noise(phases_h, h, phases_s, s_white, s_flicker_1k, nodes, f0):
    """Ring phase noise from the impulse sensitivity h (rad/C at phase) and the noise current densities at
    the cycle's bias points (A^2/Hz; the flicker part at 1 kHz), the nodes taken as equal.
    Returns L(1 MHz) in dBc/Hz and the 1/f^3 corner in Hz."""
    grid = np.linspace(0, 2 * math.pi, 256, endpoint=False)

    def on_grid(x, y):
        order = np.argsort(x)
        return np.interp(grid, np.asarray(x)[order], np.asarray(y)[order], period=2 * math.pi)

    hg = on_grid(phases_h, h)
    white = np.clip(on_grid(phases_s, s_white), 0, None)
    flick = np.clip(on_grid(phases_s, s_flicker_1k), 0, None)
    s_theta_1m = nodes * np.mean(hg ** 2 * white) / (2 * math.pi * 1e6) ** 2
    if not s_theta_1m > 0:
        raise ValueError("phase noise: no white noise reached the phase")
    l_1m = 10 * math.log10(s_theta_1m / 2)
    corner = 1e3 * nodes * np.mean(hg * np.sqrt(flick)) ** 2 / (nodes * np.mean(hg ** 2 * white))
    return l_1m, corner, f0


# simulation

class Bench:
    def __init__(self, corner=None):
        from spicerun import Corner
        self.corner = corner or Corner("model")
        self.vdd = self.corner.vdd
        self.steps = {}

    def fail(self, msg):
        sys.exit(f"{self.corner.bench}: {msg}")

    def run(self, name, text, kind):
        # A batch run repeats a deck's dot analyses after its control block, so every control block ends in quit.
        if STEPS[kind]:
            if ".control" in text:
                text = text.replace(".endc", "rusage tranpoints\nquit\n.endc", 1)
            else:
                text = text.replace("\n.end\n", "\n.control\nrun\nrusage tranpoints\nquit\n.endc\n.end\n")
        first = f"rshunt={RSHUNTS[0]:.0e}"
        options = [f"rshunt={r:.0e}" for r in RSHUNTS] + [f"{first} reltol={RETRY_RELTOL:g}"]
        variants = [text.replace(first, option) for option in options] if first in text else [text]
        for variant in variants[:-1]:
            d, vals = self.corner.ngspice(name, variant, must_pass=False)
            if vals is not None:
                break
        else:
            d, vals = self.corner.ngspice(name, variants[-1])
        log = open(os.path.join(d, "run.log"), errors="replace").read()
        m = re.search(r"Transient timepoints\s*=\s*(\d+)", log)
        if STEPS[kind]:
            if m is None:
                self.fail(f"{name} reported no time points")
            self.steps[name] = int(m.group(1))
            if self.steps[name] > STEPS[kind]:
                self.fail(f"{name} took {self.steps[name]} time points, over its {STEPS[kind]}")
        return d, vals

    def head(self, title, supply=None):
        return f"""* model: {title}
.include header.spice
.include cells.spice
vvdd vdd 0 {supply or self.vdd}
vvss vss 0 0
"""

    @staticmethod
    def probe_loads(reg=False):
        """Diodes that stand in for the pumps' bias inputs, and for the regulator's where it is absent."""
        lines = ["xrcp ib_cp ib_cp vss vss sg13_lv_nmos w=1u l=4u m=16",
                 "xrst ib_st ib_st vss vss sg13_lv_nmos w=0.3u l=0.3u m=2"]
        return "\n".join(lines if reg else lines + ["xrrg ib_reg ib_reg vss vss sg13_lv_nmos w=4u l=2u"])

    # preset levels as the filter holds them, vst, and the corner as simulated
    def preset(self):
        c = self.corner
        deck = self.head("vmid on vctrl and vc1 and vmid_hi as the filter's preset holds them, vst, temperature and supply") + f"""
{c.drive("en", self.vdd)}
{c.drive("preset", self.vdd)}
{c.drive("preset_hi", f"pwl(0 {self.vdd} 1.5u {self.vdd} 1.501u 0)")}
xbias en ib_cp ib_st ib_reg vmid vmid_hi vst vdd vss bias
xlf vctrl vc1 vmid vmid_hi preset preset_hi vdd vss lf
{self.probe_loads()}
btemp tsim 0 v=temper
.tran 1n 3u 0 1n
.meas tran vpre_mid avg v(vctrl) from=1.3u to=1.45u
.meas tran vc1_mid avg v(vc1) from=1.3u to=1.45u
.meas tran vpre_hi avg v(vctrl) from=2.8u to=2.95u
.meas tran vst_v avg v(vst) from=1.3u to=1.45u
.meas tran sim_temp_c avg v(tsim) from=1u to=1.1u
.meas tran sim_vdd_v avg v(vdd) from=1u to=1.1u
.end
"""
        _, v = self.run("preset", deck, "preset")
        for k in ("vpre_mid", "vc1_mid", "vpre_hi", "vst_v", "sim_temp_c", "sim_vdd_v"):
            if k not in v:
                self.fail(f"the preset deck did not measure {k}")
        return v

    # loop filter: two-port admittances of the lf instance, preset off
    def filter(self, vbias):
        c = self.corner
        deck = self.head("loop filter R, C1 and C2 from its two-port admittances at 1 MHz, preset off") + f"""
{c.drive("preset", 0)}
{c.drive("preset_hi", 0)}
vm vmid vss {vbias:.4f}
vmh vmid_hi vss {vbias + 0.05:.4f}
vp1 vctrl vss dc {vbias:.4f} ac 1
vp2 vc1 vss dc {vbias:.4f} ac 0
xlf vctrl vc1 vmid vmid_hi preset preset_hi vdd vss lf
.control
ac lin 1 1meg 1meg
let y11 = -i(vp1)
let y21 = -i(vp2)
let y11r = real(y11)
let y11i = imag(y11)
let y21r = real(y21)
let y21i = imag(y21)
echo "lf_y11r = $&y11r"
echo "lf_y11i = $&y11i"
echo "lf_y21r = $&y21r"
echo "lf_y21i = $&y21i"
alter @vp1[acmag] = 0
alter @vp2[acmag] = 1
ac lin 1 1meg 1meg
let y22 = -i(vp2)
let y22r = real(y22)
let y22i = imag(y22)
echo "lf_y22r = $&y22r"
echo "lf_y22i = $&y22i"
.endc
.end
"""
        _, v = self.run("lf", deck, "static")
        try:
            return filter_from_admittance(1e6, complex(v["lf_y11r"], v["lf_y11i"]),
                                          complex(v["lf_y22r"], v["lf_y22i"]), complex(v["lf_y21r"], v["lf_y21i"]))
        except KeyError as err:
            self.fail(f"the filter deck did not print {err}")

    def pump_deck(self, title, code, body, vhold, pfd_en=None):
        """The whole pfdcp at N = 16 on the corner's bias, PFD1 and CP1 studied and the self-test part idle
        (st_arm low, vc1 held at vhold); body drives ref and fb and holds vctrl. pfd_en: a source for
        pfd_en's inverter input in place of a static high."""
        c = self.corner
        return self.head(title) + f"""{c.drive("bias_en", self.vdd)}
{c.drive("pfd_en", self.vdd if pfd_en is None else pfd_en)}
{chr(10).join(c.drive(name, 0) for name in ("st_arm", "st_cal", "st_zero", "calp"))}
{c.bits("n", 3, 2)}
{c.bits("trim", TRIM_MID, 5)}
{c.bits("icp", code, 3)}
{c.bits("ist", 3, 3)}
xbias bias_en ib_cp ib_st ib_reg vmid vmid_hi vst vdd vss bias
xpfdcp ref fb calp pfd_en st_arm st_cal st_zero trim0 trim1 trim2 trim3 trim4 icp0 icp1 icp2
+ ist0 ist1 ist2 n0 n1 ib_cp ib_st vst vctrl vc1 ph_early ph_late slip_early slip_late vdd vss pfdcp
vhc1 vc1 vss {vhold:.4f}
xrrg ib_reg ib_reg vss vss sg13_lv_nmos w=4u l=2u
cw_flags ph_early vss 22f
cw_flagl ph_late vss 22f
cw_slipe slip_early vss 22f
cw_slipl slip_late vss 22f
.option rshunt={RSHUNTS[0]:.0e}
{body}
"""

    @staticmethod
    def fb_stage(points):
        """fb through the divider's output stage on vst, high while the 0/1 source of points is 1."""
        return f"""vfbs fbs vss {points}
bys ys0 vss v=v(vst)*(1-v(fbs))
rys ys0 ys 1k
cys ys vss 20f
xfbo ys vst vst vss fb fb_out vst vss vdd div_fbout
cw_fbo fb_out vss 22f
cw_fb fb vss 10f"""

    # CP1: UP then DN alone into a held vctrl at N = 16, then both on for the reset pulse. pfd_en is held
    # low over the operating point and raised at 2 ns: enabled from the start, the flip-flops could leave
    # the operating point with DN set, and the first UP pulse was then lost.
    def icp(self, code, vhold):
        body = f"""vhold vctrl vss {vhold:.4f}
vrefs refs vss pwl(0 0 5n 0 5.05n {self.vdd} 40n {self.vdd} 40.05n 0 50n 0 50.05n {self.vdd})
xrf1 refs_b refs vdd vss sg13g2_inv_1
xrf2 ref refs_b vdd vss sg13g2_inv_2
{self.fb_stage("pwl(0 0 25n 0 25.05n 1 28n 1 28.05n 0 30n 0 30.05n 1)")}
.tran 0.5n 55n 0 40p
.meas tran iup_a avg i(vhold) from=12n to=24n
.meas tran idn_a avg i(vhold) from=37n to=49n
.control
set filetype=binary
run
linearize
write pump.raw all
.endc
.end
"""
        enable = f"pwl(0 {self.vdd} 2n {self.vdd} 2.05n 0)"
        d, v = self.run(f"icp{code}", self.pump_deck(f"CP1 range code {code} at N = 16: UP and DN into vctrl held at "
                                                     f"{vhold:.4f} V", code, body, vhold, pfd_en=enable), "icp")
        for k in ("iup_a", "idn_a"):
            if k not in v:
                self.fail(f"the CP1 deck of code {code} did not measure {k}")
        # i(vhold) is the current into the source's + terminal: UP pushes it in, DN pulls it out
        return dict(up=v["iup_a"], dn=-v["idn_a"], folder=d)

    # PFD1's reset pulse from charge: UP alone, then ref = fb every 8 ns, at trim 0 and at trim 31. UP's
    # time on at each reset is the difference of the two codes' charges a cycle over that of their UP
    # currents; the reset pulse is that time less fbb's lag behind refb where fb is the later.
    def reset(self, code, vhold):
        v0, lead = self.vdd, 0.2e-9
        ref = " ".join(f"{t}n 0 {t + 0.05:g}n {v0} {t + 4 if t > 8 else 15}n {v0} {(t + 4 if t > 8 else 15) + 0.05:g}n 0"
                       for t in (8, 20, 28, 36))
        body = f"""vhold vctrl vss {vhold:.4f}
vrefs refs vss pwl(0 0 {ref})
xrf1 refs_b refs vdd vss sg13g2_inv_1
xrf2 ref refs_b vdd vss sg13g2_inv_2
{self.fb_stage(f"pulse(0 1 {20e-9 - lead:.5e} 20p 20p 3.95n 8n)")}
.control
alter vtrim4 dc={v0}
tran 10p 42n 0 20p
meas tran iup0 avg i(vhold) from=11n to=19n
meas tran q0 integ i(vhold) from=26n to=42n
let iup0_s = iup0
let q0_s = q0
set iup0 = "$&iup0_s"
set q0 = "$&q0_s"
destroy all
{chr(10).join(f"alter vtrim{b} dc=0" for b in range(5))}
tran 10p 42n 0 20p
meas tran iup31 avg i(vhold) from=11n to=19n
meas tran q31 integ i(vhold) from=26n to=42n
meas tran trb1 when v(xpfdcp.refb)={v0 / 2} rise=3
meas tran tfbb1 when v(xpfdcp.fbb)={v0 / 2} rise=2
meas tran trb2 when v(xpfdcp.refb)={v0 / 2} rise=4
meas tran tfbb2 when v(xpfdcp.fbb)={v0 / 2} rise=3
let up_on = (q31 - $q0)/2/(iup31 - $iup0)
let fbb_lag = (tfbb1 - trb1 + tfbb2 - trb2)/2
echo "reset_up_on_s = $&up_on"
echo "reset_fbb_lag_s = $&fbb_lag"
.endc
.end
"""
        enable = f"pwl(0 {v0} 2n {v0} 2.05n 0)"
        _, v = self.run("reset", self.pump_deck(f"PFD1's reset pulse from CP1's charge at trim 0 and 31, CP1 code {code}, "
                                                f"vctrl held at {vhold:.4f} V", code, body, vhold, pfd_en=enable), "reset")
        for k in ("reset_up_on_s", "reset_fbb_lag_s"):
            if k not in v:
                self.fail(f"the reset deck did not print {k}")
        return v["reset_up_on_s"] - max(0.0, v["reset_fbb_lag_s"])

    # CP2: calp held high while armed in calibration, ist stepped through its codes, vc1 held
    def ip2(self, vhold):
        """Ip2 at each ist code with vc1 at vhold, then at ist 3 with vc1 0.1 V below and above it and at
        ist 7 0.1 V above it: ([Ip2 by code], {name: Ip2})."""
        c = self.corner
        span = 8e-9
        t0 = 10e-9
        segments = [(k, 0.0) for k in range(IST_CODES)] + [(3, -0.1), (3, 0.1), (7, 0.1)]
        names = {IST_CODES: "ip2_low_a", IST_CODES + 1: "ip2_high_a", IST_CODES + 2: "ip2_ist7_high_a"}
        bits = []
        for i in range(3):
            pts = [f"0 {self.vdd}"]
            for k in range(1, len(segments)):
                t = t0 + k * span
                old, new = (segments[k - 1][0] >> i) & 1, (segments[k][0] >> i) & 1
                if old != new:
                    pts += [f"{t - 50e-12:.4e} {self.vdd * (1 - old)}", f"{t:.4e} {self.vdd * (1 - new)}"]
            bits.append(f"vist{i} ist{i}_b vss pwl({' '.join(pts)})\nxdist{i} ist{i} ist{i}_b vdd vss sg13g2_inv_1")
        # vc1 moves over 1 ns: a 50 ps step collapsed the time step
        held = [f"0 {vhold:.4f}"]
        for k in range(1, len(segments)):
            if segments[k][1] != segments[k - 1][1]:
                t = t0 + k * span
                held += [f"{t:.4e} {vhold + segments[k - 1][1]:.4f}", f"{t + 1e-9:.4e} {vhold + segments[k][1]:.4f}"]
        stop = t0 + len(segments) * span
        meas = "\n".join(f".meas tran ip2_a_{k} avg i(vhc1) from={t0 + k * span + span / 2:.4e} "
                         f"to={t0 + (k + 1) * span - 0.2e-9:.4e}" for k in range(len(segments)))
        deck = self.head("CP2 of the whole pfdcp with calp held high in calibration, ist stepped 0 to 7 with vc1 held, "
                         "then ist 3 and 7 with vc1 0.1 V off; PFD1 off") + f"""{c.drive("bias_en", self.vdd)}
xbias bias_en ib_cp ib_st ib_reg vmid vmid_hi vst vdd vss bias
xpfdcp ref fb calp pfd_en st_arm st_cal st_zero trim0 trim1 trim2 trim3 trim4 icp0 icp1 icp2
+ ist0 ist1 ist2 n0 n1 ib_cp ib_st vst vctrl vc1 ph_early ph_late slip_early slip_late vdd vss pfdcp
xrrg ib_reg ib_reg vss vss sg13_lv_nmos w=4u l=2u
vhc1 vc1 vss pwl({" ".join(held)})
vhct vctrl vss {vhold:.4f}
vref ref vss 0
vfb fb vss 0
{c.drive("pfd_en", 0)}
{c.bits("n", 3, 2)}
{c.bits("trim", TRIM_MID, 5)}
{c.bits("icp", 3, 3)}
cw_flags ph_early vss 22f
cw_flagl ph_late vss 22f
cw_slipe slip_early vss 22f
cw_slipl slip_late vss 22f
{c.drive("st_arm", f"pwl(0 {self.vdd} 4n {self.vdd} 4.05n 0)")}
{c.drive("st_cal", self.vdd)}
{c.drive("st_zero", 0)}
{c.drive("calp", f"pwl(0 {self.vdd} {t0 - 1e-9:.4e} {self.vdd} {t0 - 0.95e-9:.4e} 0)")}
{chr(10).join(bits)}
* gear: with trap the time step collapsed as ist stepped down from 7 to 3
.option rshunt={RSHUNTS[0]:.0e} method=gear
.tran 0.5n {stop:.4e} 0 20p
{meas}
.end
"""
        _, v = self.run("ip2", deck, "ip2")
        for k in range(len(segments)):
            if f"ip2_a_{k}" not in v:
                self.fail(f"the CP2 deck did not measure segment {k} (ist {segments[k][0]}, vc1 {segments[k][1]:+.1f} V)")
        return [v[f"ip2_a_{k}"] for k in range(IST_CODES)], {name: v[f"ip2_a_{k}"] for k, name in names.items()}

    # regulator DC output against vctrl and a load current
    def reg_table(self, lo, hi):
        start, stop, step = LOAD_MA
        deck = self.head("regulator DC output against vctrl and its load current") + f"""{self.corner.drive("en", self.vdd)}
vctl vctrl vss {lo:.4f}
iload vreg vss {start}m
xbias en ib_cp ib_st ib_reg vmid vmid_hi vst vdd vss bias
xreg vctrl vreg en ib_reg vdd vss reg
{self.probe_loads(reg=True)}
.control
dc vctl {lo:.4f} {hi:.4f} 0.002 iload {start}m {stop}m {step}m
wrdata regdc.txt v(vreg)
.endc
.end
"""
        d, _ = self.run("regdc", deck, "static")
        try:
            data = np.loadtxt(os.path.join(d, "regdc.txt"))
        except (OSError, ValueError) as err:
            self.fail(f"regulator DC table unreadable: {err}")
        loads = np.arange(start, stop + step / 2, step) * 1e-3
        if data.ndim != 2 or data.shape[0] < 20:
            self.fail("regulator DC table is short")
        restart = np.nonzero(np.diff(data[:, 0]) < 0)[0]
        nv = int(restart[0]) + 1 if restart.size else data.shape[0]
        if data.shape[0] != nv * loads.size:
            self.fail(f"regulator DC table holds {data.shape[0]} points, not {loads.size} sweeps of {nv}")
        return data[:nv, 0], loads, data[:, 1].reshape(loads.size, nv)

    def ring_deck(self, title, band, vr, control, supply=None, extra=""):
        c = self.corner
        return self.head(title, supply) + f"""vreg vreg vss {vr:.5f}
{c.bits("band", band, 4)}
xring vreg band0 band1 band2 band3 ck vdd vss ring
{extra}
cck ck vss 25f
ikick vss xring.p1 pulse(0 100u 1n 10p 10p 200p 1)
{control}
.end
"""

    def ring_point(self, job):
        band, i, vr = job
        control = f""".tran 15p 40n 0 15p
.meas tran ta when v(ck)={self.vdd / 2} rise=3
.meas tran tb when v(ck)={self.vdd / 2} rise=12
.meas tran f_ck param='9/(tb-ta)'
.meas tran iring_a avg i(vreg) from=8n to=40n"""
        _, v = self.run(f"ring{band}_{i}", self.ring_deck(f"band {band} with vreg held at {vr:.4f} V: ck frequency "
                                                          f"and supply current", band, vr, control), "ring")
        for k in ("f_ck", "iring_a"):
            if k not in v:
                self.fail(f"band {band} at vreg {vr:.4f} V did not measure {k}")
        return v["f_ck"], -v["iring_a"]

    # ring and output buffer on a held vreg, vdd moved: the ring's own vdd term and the ck path's delay
    def ck_path(self, tag, band, vr, supply, f0):
        step = 1 / (200 * f0)
        stop = 3e-9 + 24 / f0
        control = f""".control
set filetype=binary
tran {step:.4e} {stop:.4e} 0 {step:.4e}
write ck.raw v(xring.p1) v(xring.p2) v(clk_out) v(ck)
.endc"""
        extra = f"""{self.corner.drive("en", supply)}
xobuf ck en clk_out vdd vss obuf
cload clk_out vss 200f"""
        d, _ = self.run(tag, self.ring_deck(f"band {band}, vreg held at {vr:.4f} V, vdd {supply:.3f} V: ck path "
                                            f"delay to clk_out", band, vr, control, supply, extra), "ckpath")
        w = pllwave.read_raw(os.path.join(d, "ck.raw"))
        os.remove(os.path.join(d, "ck.raw"))
        t = w["time"]
        diff = w["v(xring.p1)"] - w["v(xring.p2)"]
        out = pllwave.rising_edges(t, w["v(clk_out)"], supply / 2)
        out = out[out > 3e-9 + 6 / f0]
        if out.size < 8:
            self.fail(f"{tag}: too few clk_out edges")
        period = (out[-1] - out[0]) / (out.size - 1)
        delay = edge_delays(pllwave.rising_edges(t, diff, 0), out)
        if delay.size < 4:
            self.fail(f"{tag}: too few ring crossings before clk_out edges")
        return dict(f=1 / period, delay=circular_mean(delay, period), period=period)

    # regulator at a lock point with the ring as its measured load: supply and control transfers, noise
    def reg_small_signal(self, tag, vc, poly_i, span):
        c = self.corner
        lo, hi = span
        load = " + ".join(f"({a:.8e})*pwr(v(xr),{len(poly_i) - 1 - k})" for k, a in enumerate(poly_i))
        deck = self.head(f"regulator at vctrl {vc:.4f} V with the ring's load: vdd and vctrl to vreg, "
                         f"output noise", f"dc {self.vdd} ac 0") + f"""{c.drive("en", self.vdd)}
vctl vctrl vss dc {vc:.5f} ac 0
xbias en ib_cp ib_st ib_reg vmid vmid_hi vst vdd vss bias
xreg vctrl vreg en ib_reg vdd vss reg
{self.probe_loads(reg=True)}
* the ring as its measured current against vreg, fitted over {lo:.3f}-{hi:.3f} V and fading to zero below
bxr xr 0 v=min(max(v(vreg), {lo:.4f}), {hi:.4f})
bring vreg vss i=({load})*min(1, max(0, v(vreg)/{lo:.4f}))
.control
op
let vreg_now = v(vreg)
echo "vreg_op = $&vreg_now"
alter @vvdd[acmag] = 1
{transfers("sup", SUPPLY_FREQS)}
alter @vvdd[acmag] = 0
alter @vctl[acmag] = 1
{transfers("ctl", CONTROL_FREQS)}
ac dec 20 100k 1g
let mag = abs(v(vreg)) / abs(v(vreg)[0])
meas ac reg_f3db_hz when mag=0.7071 fall=1
destroy
noise v(vreg) vctl dec 5 1k 100meg
setplot noise1
wrdata regnoise.txt onoise_spectrum
.endc
.end
"""
        d, v = self.run(tag, deck, "static")
        log = open(os.path.join(d, "run.log"), errors="replace").read()

        def pair(name):
            m = re.search(rf"^{name}\s*=\s*(\S+)\s+(\S+)", log, re.M)
            if m is None:
                self.fail(f"{tag}: no {name}")
            return complex(float(m.group(1)), float(m.group(2)))

        sup = {f: pair(f"sup{k}") for k, f in enumerate(SUPPLY_FREQS)}
        ctl = {f: pair(f"ctl{k}") for k, f in enumerate(CONTROL_FREQS)}
        try:
            noise = np.loadtxt(os.path.join(d, "regnoise.txt"))
        except (OSError, ValueError) as err:
            self.fail(f"{tag}: regulator noise unreadable: {err}")
        if "vreg_op" not in v or "reg_f3db_hz" not in v:
            self.fail(f"{tag}: no operating point or -3 dB frequency")
        return dict(vreg=v["vreg_op"], sup=sup, ctl=ctl, f3db=v["reg_f3db_hz"], noise=noise)

    # CP1 noise in each on-state: the pump deck's state as the operating point, vctrl through a quiet 1 Ohm
    def pump_noise(self, code, vhold, folder):
        w = pllwave.read_raw(os.path.join(folder, "pump.raw"))
        t = w["time"]
        fixed = {"v(vdd)", "v(vss)", "v(vctrl)"}
        nodes = [k for k in w if k.startswith("v(") and k not in fixed and not k.endswith("_b)") and "#" not in k
                 and not k.startswith(("v(ref", "v(fb", "v(ys"))]
        out = {}
        for state, at, ref, fb in (("up", 23e-9, self.vdd, 0), ("dn", 48e-9, 0, self.vdd)):
            i = int(np.argmin(np.abs(t - at)))
            sets = "\n".join(f".nodeset {k}={w[k][i]:.6g}" for k in nodes)
            body = f"""vhold vh vss dc {vhold:.4f} ac 1
rsense vctrl vh 1 noisy=0
vref ref vss {ref}
bfb fb vss v={"v(vst)" if fb else 0}
{sets}
.control
op
let iout = i(vhold)
echo "pump_i = $&iout"
noise v(vctrl,vh) vhold dec 5 1k 100meg
setplot noise1
wrdata pumpnoise.txt onoise_spectrum
.endc
.end
"""
            d, v = self.run(f"pumpnoise_{state}", self.pump_deck(f"CP1 code {code}, {state.upper()} on: noise current "
                                                                 f"into vctrl", code, body, vhold), "static")
            if "pump_i" not in v:
                self.fail(f"pump noise {state}: no operating point")
            data = np.loadtxt(os.path.join(d, "pumpnoise.txt"))
            out[state] = dict(i=v["pump_i"], f=data[:, 0], s=data[:, 1] ** 2)
        return out

    # ring impulse sensitivity: small charge kicks on p1 against a quiet run
    def isf(self, band, vr, f0):
        period = 1 / f0
        step = period / 200
        t_first = 5e-9
        kick_times = [t_first + k * (KICK_SPACING + 1 / KICKS) * period for k in range(KICKS)]
        stop = kick_times[-1] + KICK_SPACING * period
        amp = KICK_Q / (KICK_WIDTH + 1e-12)  # a trapezoid with 1 ps edges carries exactly KICK_Q
        pts = ["0 0"]
        for tk in kick_times:
            pts += [f"{tk - 1e-12:.6e} 0", f"{tk:.6e} {amp:.4e}", f"{tk + KICK_WIDTH:.6e} {amp:.4e}",
                    f"{tk + KICK_WIDTH + 1e-12:.6e} 0"]
        runs = {}
        for tag, src in (("quiet", "0"), ("kicked", f"pwl({' '.join(pts)})")):
            control = f"""iq vss xring.p1 {src}
.control
set filetype=binary
tran {step:.4e} {stop:.6e} 0 {step:.4e}
write isf.raw v(xring.p1) v(xring.p2) v(xring.p3)
.endc"""
            d, _ = self.run(f"isf_{tag}", self.ring_deck(f"band {band}, vreg held at {vr:.4f} V: {KICKS} charge kicks "
                                                         f"of {KICK_Q * 1e15:g} fC on p1 ({tag})", band, vr, control),
                            "isf")
            runs[tag] = pllwave.read_raw(os.path.join(d, "isf.raw"))
            os.remove(os.path.join(d, "isf.raw"))
        quiet = runs["quiet"]
        t = quiet["time"]
        level = vr / 2
        e_quiet = pllwave.rising_edges(t, quiet["v(xring.p1)"], level)
        e_kicked = pllwave.rising_edges(runs["kicked"]["time"], runs["kicked"]["v(xring.p1)"], level)
        per = float(np.median(np.diff(e_quiet[e_quiet > 3e-9])))
        shifts = phase_shifts(e_kicked, e_quiet, kick_times, per)
        phases = []
        for tk in kick_times:
            j = np.searchsorted(e_quiet, tk + KICK_WIDTH / 2) - 1
            phases.append(2 * math.pi * ((tk + KICK_WIDTH / 2 - e_quiet[j]) / per % 1))
        # bias points over one quiet cycle
        e0 = e_quiet[np.searchsorted(e_quiet, 10e-9)]
        bias_t = e0 + np.arange(BIAS_POINTS) / BIAS_POINTS * per
        bias = [{n: float(np.interp(tb, t, quiet[f"v(xring.{n})"])) for n in ("p1", "p2", "p3")} for tb in bias_t]
        return dict(phases=np.array(phases), h=shifts / KICK_Q, per=per, bias=bias,
                    bias_phase=2 * math.pi * np.arange(BIAS_POINTS) / BIAS_POINTS)

    # noise current into p1 at each bias point, its own node and the two before it held
    def ring_noise(self, band, vr, bias):
        lines = []
        for k, b in enumerate(bias):
            lines.append(f"""alter vf1 dc={b['p1']:.6f}
alter vf2 dc={b['p2']:.6f}
alter vf3 dc={b['p3']:.6f}
noise v(xring.p1,f1) vf1 dec 1 1k 1g
setplot noise{2 * k + 1}
wrdata ringnoise{k}.txt onoise_spectrum
setplot const""")
        control = f"""vf1 f1 vss dc 0 ac 1
rs1 xring.p1 f1 1 noisy=0
vf2 xring.p2 vss 0
vf3 xring.p3 vss 0
.control
{chr(10).join(lines)}
.endc"""
        deck = self.ring_deck(f"band {band}, vreg held at {vr:.4f} V: noise current into p1 at {len(bias)} bias points",
                              band, vr, control)
        deck = deck.replace("ikick vss xring.p1 pulse(0 100u 1n 10p 10p 200p 1)\n", "")
        d, _ = self.run("ringnoise", deck, "static")
        white, flick = [], []
        for k in range(len(bias)):
            data = np.loadtxt(os.path.join(d, f"ringnoise{k}.txt"))
            f, s = data[:, 0], data[:, 1] ** 2
            s_hi = float(np.interp(8, np.log10(f), s))
            s_1k = float(np.interp(3, np.log10(f), s))
            white.append(s_hi)
            flick.append(max(s_1k - s_hi, 0.0))
        return np.array(white), np.array(flick)


def pump_noise_average(f, s_on, duty, f_top):
    """Pump noise current into vctrl averaged over the reference period (A/sqrt(Hz), white over 10 kHz to f_top).
    The pump reaches vctrl only while on: its white part (the density at the highest frequency) is scaled by
    the duty, its flicker part, slow against the period, by the duty squared."""
    f = np.asarray(f, dtype=float)
    s_on = np.asarray(s_on, dtype=float)
    if f.size < 3 or not 0 < duty < 1 or not np.all(s_on > 0):
        raise ValueError("pump noise: spectrum or duty unusable")
    white = s_on[-1]
    grid = np.linspace(1e4, f_top, 2000)
    s = np.interp(np.log(grid), np.log(f), s_on)
    averaged = duty * white + duty ** 2 * np.clip(s - white, 0, None)
    return math.sqrt(np.trapezoid(averaged, grid) / (grid[-1] - grid[0]))


def transfers(tag, freqs):
    """Control lines: one AC point a frequency, its complex vreg echoed as tag + index."""
    out = []
    for k, f in enumerate(freqs):
        out += [f"ac lin 1 {f:g} {f:g}", "let hr = real(v(vreg))", "let hi = imag(v(vreg))",
                f'echo "{tag}{k} = $&hr $&hi"', "destroy"]
    return "\n".join(out)


def interp_table(vc, loads, table, vctrl, load):
    """vreg from the regulator's DC table at one vctrl and load current (linear in both)."""
    col = np.array([np.interp(vctrl, vc, row) for row in table])
    return float(np.interp(load, loads, col))


def budget_lines(stdout):
    """budget.py's figures, its linear self-test estimates renamed budget_st_error_pct*."""
    lines = []
    for line in stdout.splitlines():
        if line.startswith("st_error_pct"):
            line = "budget_" + line
        lines.append(line)
    return "\n".join(lines)


def selftest_accuracy(folder, work, workers=WORKERS):
    """st_error_pct from the real-number model's four cases on a run folder's macro.params (model/accuracy.py):
    the worst case's error where every case gave a reading, and each case's error, reading and truth."""
    results = accuracy.run_cases(folder, work, workers=workers)
    lines, notes = accuracy.report(results)
    head = (f"note: st_error_pct is pll_ctrl's rms reading in the real-number model against its true jitter, "
            f"N = {accuracy.RATIO}, {accuracy.READINGS} rounds of {accuracy.LENGTH}-cycle readings")
    return "\n".join(lines + [head] + notes)


def main():
    sys.stdout.reconfigure(line_buffering=True)
    t_start = time.monotonic()
    bench = Bench()
    vdd = bench.vdd
    ctrl = rtl_settings(bench.corner.root)
    pool = ThreadPoolExecutor(max_workers=WORKERS)

    # preset levels, filter
    pre = pool.submit(bench.preset)
    v = pre.result()
    vmid, vmid_hi, vst = v["vpre_mid"], v["vpre_hi"], v["vst_v"]
    lf = pool.submit(bench.filter, vmid)
    regdc = pool.submit(bench.reg_table, vmid - 0.2, min(vmid_hi + 0.1, vdd))
    icp_jobs = {k: pool.submit(bench.icp, k, vmid) for k in range(ICP_CODES)}
    ip2_job = pool.submit(bench.ip2, vmid)
    r, c1, c2 = lf.result()
    vc_tab, loads, table = regdc.result()

    # ring on a held vreg around the regulator's output at vmid
    vreg0 = interp_table(vc_tab, loads, table, vmid, 0.3e-3)
    search_pts = vreg0 + np.array(SEARCH_POINTS)
    jobs = [(b, i, vr) for b in range(BANDS) for i, vr in enumerate(search_pts)]
    pts = np.array(list(pool.map(bench.ring_point, jobs))).reshape(BANDS, len(search_pts), 2)
    fit_f = [np.polyfit(search_pts, pts[b, :, 0], 1) for b in range(BANDS)]
    fit_i = [np.polyfit(search_pts, pts[b, :, 1], 1) for b in range(BANDS)]

    def vreg_of(b, vctrl):
        """Regulator output at vctrl under band b's own ring current (fixed point of table and ring)."""
        vr = vreg0
        for _ in range(20):
            vr = interp_table(vc_tab, loads, table, vctrl, float(np.polyval(fit_i[b], vr)))
        return vr

    def f_of(b, vctrl):
        return float(np.polyval(fit_f[b], vreg_of(b, vctrl)))

    f_mid = np.array([f_of(b, vmid) for b in range(BANDS)])
    f0_hi = f_of(0, vmid_hi)
    try:
        searched = {n: search_band(f_mid, n * FREF, ctrl["search"], f0_hi, ctrl["kvco"]) for n in RATIOS}
    except ValueError as err:
        bench.fail(str(err))

    # the searched bands' curves over the window's middle, up to vmid_hi; a band that the refined curves
    # bring into the search is refined in turn
    lock_pts = vreg0 + np.array(LOCK_POINTS)
    all_pts = np.concatenate([search_pts, lock_pts])
    bands = set()
    fit_resid = 0.0
    for _ in range(3):
        new = sorted(set(searched.values()) - bands)
        if not new:
            break
        more = list(pool.map(bench.ring_point, [(b, len(search_pts) + i, vr) for b in new
                                                for i, vr in enumerate(lock_pts)]))
        for k, b in enumerate(new):
            got = np.vstack([pts[b], np.array(more[k * len(lock_pts):(k + 1) * len(lock_pts)])])
            fit_f[b] = np.polyfit(all_pts, got[:, 0], 3)
            fit_i[b] = np.polyfit(all_pts, got[:, 1], 2)
            fit_resid = max(fit_resid, float(np.max(np.abs(np.polyval(fit_f[b], all_pts) / got[:, 0] - 1))))
        bands |= set(new)
        f_mid = np.array([f_of(b, vmid) for b in range(BANDS)])
        f0_hi = f_of(0, vmid_hi)
        searched = {n: search_band(f_mid, n * FREF, ctrl["search"], f0_hi, ctrl["kvco"]) for n in RATIOS}
    if set(searched.values()) - bands:
        bench.fail("the band search did not settle on refined bands")
    f_hi = np.array([f_of(b, vmid_hi) if b in bands else math.nan for b in range(BANDS)])

    lock = {}
    for n in RATIOS:
        target = n * FREF
        b = searched[n]
        try:
            vc = lock_vctrl(lambda x: f_of(b, x), target, vmid - 0.07,
                            vmid + 0.01 if f_mid[b] >= target else vmid_hi)
        except ValueError as err:
            bench.fail(f"N = {n}: {err}")
        h = 0.002
        kvco = (f_of(b, vc + h) - f_of(b, vc - h)) / (2 * h)
        kread = kvco_from_counts(f_mid[b], f_hi[b], n, ctrl["step"], ctrl["kvco"])
        code = icp_code_from_kvco(kread, ctrl["edges"])
        if code is None:
            bench.fail(f"N = {n}: Kvco reading {kread / 1e6:.0f} MHz/V lies outside every icp code")
        vr = vreg_of(b, vc)
        kvreg = float(np.polyval(np.polyder(fit_f[b]), vr))
        ends = [(f_of(b, x + h) - f_of(b, x - h)) / (2 * h) for x in (vc - 0.03, min(vc + 0.01, vmid + 0.005))]
        lock[n] = dict(band=b, vc=vc, vr=vr, kvco=kvco, kread=kread, code=code, kvreg=kvreg, ends=ends,
                       iring=float(np.polyval(fit_i[b], vr)))

    # per ratio: ck path and the ring's own vdd term, regulator transfers and noise
    ck = {}
    small = {}
    for n in RATIOS:
        L = lock[n]
        ck[n] = [pool.submit(bench.ck_path, f"ck_n{n}_{s}", L["band"], L["vr"], vdd + s * RIPPLE_TEST, n * FREF)
                 for s in (-1, 1)]
        small[n] = pool.submit(bench.reg_small_signal, f"reg_n{n}", L["vc"], fit_i[L["band"]],
                               (float(all_pts.min()), float(all_pts.max())))

    # ring noise at N = 16's lock point
    L16 = lock[16]
    isf_job = pool.submit(bench.isf, L16["band"], L16["vr"], 16 * FREF)

    icp = {k: j.result() for k, j in icp_jobs.items()}
    ip2, ip2_range = ip2_job.result()
    icp_n16 = [(icp[k]["up"] + icp[k]["dn"]) / 2 for k in range(ICP_CODES)]
    code16 = lock[16]["code"]
    pump_job = pool.submit(bench.pump_noise, code16, vmid, icp[code16]["folder"])
    reset_job = pool.submit(bench.reset, code16, vmid)

    for n in RATIOS:
        lo, hi = ck[n][0].result(), ck[n][1].result()
        L = lock[n]
        L["ck_delay"] = lo["delay"]
        moved = (hi["delay"] - lo["delay"] + lo["period"] / 2) % lo["period"] - lo["period"] / 2
        L["ck_ps_per_mv"] = moved / (2 * RIPPLE_TEST * 1e3) * 1e12
        L["f_direct"] = (hi["f"] - lo["f"]) / (2 * RIPPLE_TEST)
        s = small[n].result()
        f0 = n * FREF
        L["sens"] = {f: abs(L["kvreg"] * s["sup"][f] + L["f_direct"]) / f0 for f in SUPPLY_FREQS}
        L["vreg_db10"] = 20 * math.log10(abs(s["sup"][10e6]))
        L["f3db_reg"] = s["f3db"]
        try:
            L["f_reg"] = equivalent_pole(2e6, s["ctl"][2e6] / s["ctl"][1e3])
        except ValueError as err:
            bench.fail(f"N = {n}: {err}")
        nf, nv = s["noise"][:, 0], s["noise"][:, 1]
        L["reg_noise"] = float(np.interp(math.log10(FC_TARGET), np.log10(nf), nv))
        L["reg_noise_points"] = [[float(x), float(y)] for x, y in zip(nf, nv)]
        L["reg_gain"] = abs(s["ctl"][1e3])
        L["reg_phase"] = math.degrees(np.angle(s["ctl"][2e6] / s["ctl"][1e3]))

    # CP1 noise, averaged over the reference period by the both-on time
    pn = pump_job.result()
    t_reset = reset_job.result()
    cp_noise = pump_noise_average(pn["up"]["f"], pn["up"]["s"] + pn["dn"]["s"], t_reset * FREF, FC_TARGET)
    for state in ("up", "dn"):
        want = icp[code16][state]
        got = abs(pn[state]["i"])
        if abs(got / want - 1) > 0.05:
            bench.fail(f"pump noise: the {state.upper()} state's operating point carries {got * 1e6:.2f} uA, "
                       f"not the {want * 1e6:.2f} uA of the transient")

    # ring phase noise
    kick = isf_job.result()
    white, flick = bench.ring_noise(L16["band"], L16["vr"], kick["bias"])
    pool.shutdown()
    try:
        l_1m, f_corner, _ = phase_noise(kick["phases"], kick["h"], kick["bias_phase"], white, flick, 3, 1 / kick["per"])
    except ValueError as err:
        bench.fail(str(err))

    # parameter file
    temp_seen = v["sim_temp_c"]
    params = {
        "note": f"Generated by benches/model.py at corner {bench.corner.name}: schematic block figures of this run; "
                "gain_spread, fc_target_hz, preset_step_read_v and st_cal_error_pct are stated values; ref_jitter_ps, "
                "div_jitter_ps and st_path_ps_per_mv are estimates, not measured here.",
        "corner": bench.corner.name,
        "temp_c": round(temp_seen, 3),
        "fref_hz": FREF,
        "r_ohm": r,
        "c1_f": c1,
        "c2_f": c2,
        "f_reg_hz": min(lock[n]["f_reg"] for n in RATIOS),
        "gain_spread": GAIN_SPREAD,
        "icp_n16_a": icp_n16,
        "fc_target_hz": FC_TARGET,
        "preset_step_held_v": vmid_hi - vmid,
        "preset_step_read_v": ctrl["step"],
        "ratios": [{"n": n, "kvco_hz_per_v": lock[n]["kvco"], "kvco_ends_hz_per_v": lock[n]["ends"],
                    "icp_code": lock[n]["code"], "supply_sens_per_v": lock[n]["sens"][10e6],
                    "supply_sens_dc_per_v": lock[n]["sens"][1e3],
                    "supply_sens_points": [[f, lock[n]["sens"][f]] for f in SUPPLY_FREQS]} for n in RATIOS],
        "ring_pn_1mhz_dbc_hz": l_1m,
        "ring_pn_carrier_hz": 1 / kick["per"],
        "ring_flicker_corner_hz": f_corner,
        "reg_noise_v_rthz": max(lock[n]["reg_noise"] for n in RATIOS),
        "reg_noise_points": max((lock[n]["reg_noise_points"] for n in RATIOS), key=lambda x: x[0][1]),
        "cp_noise_a_rthz": cp_noise,
        "ref_jitter_ps": REF_JITTER_PS,
        "div_jitter_ps": DIV_JITTER_PS,
        "ck_path_ps_per_mv": max(abs(lock[n]["ck_ps_per_mv"]) for n in RATIOS),
        "st_path_ps_per_mv": ST_PATH_PS_PER_MV,
        "st_cal_error_pct": ST_CAL_ERROR_PCT,
        "ip2_a": ip2,
    }
    path = os.path.join(bench.corner.run, "params.json")
    with open(path, "w") as fh:
        json.dump(params, fh, indent=2)
        fh.write("\n")

    # the same figures under the real-number model's own keys (model/macro.sv, +macro_params=); its clamp at
    # the regulator's knee (the vco bench's window top) under N = 16's band, or at the DC table's top where the
    # gain has not fallen to one half there, its floor at the table's bottom, and the window below vmid as far
    # as the knee lies above
    steps = np.log(f_mid[:-1] / f_mid[1:])
    grid = np.arange(vmid, float(vc_tab[-1]) + 1e-6, 0.01)
    try:
        vclamp = vco.knee(grid, [vreg_of(lock[16]["band"], x) for x in grid])
    except ValueError:
        vclamp = float(vc_tab[-1])
    macro = {"r_kohm": r / 1e3, "c1_pf": c1 * 1e12, "c2_pf": c2 * 1e12, "vmid": vmid,
             "vclamp": vclamp, "vfloor": float(vc_tab[0]), "window_low": 2 * vmid - vclamp,
             "preset_step_mv": 1e3 * (vmid_hi - vmid), "reset_ps": t_reset * 1e12,
             "kvco_per_v": lock[16]["kvco"] / (16 * FREF), "band0_mhz": f_mid[0] / 1e6,
             "band_step_pct": 100 * (math.exp(float(np.mean(steps))) - 1)}
    macro.update({f"icp_code{k}_ua": icp_n16[k] * 1e6 for k in range(ICP_CODES)})
    macro.update({f"ip2_code{k}_ma": ip2[k] * 1e3 for k in range(IST_CODES)})
    with open(os.path.join(bench.corner.run, "macro.params"), "w") as fh:
        fh.write(f"# generated by benches/model.py at corner {bench.corner.name}, schematic\n")
        fh.writelines(f"{k} = {x:.6g}\n" for k, x in macro.items())
        fh.writelines(f"{line}\n" for line in accuracy.supply_lines(params))

    # block figures
    bench.corner.seen(v)
    print(f"vmid_v = {vmid:.4f}")
    print(f"vmid_hi_v = {vmid_hi:.4f}")
    print(f"preset_step_mv = {1e3 * (vmid_hi - vmid):.2f}")
    print(f"preset_step_read_mv = {1e3 * ctrl['step']:.1f}")
    print(f"vst_v = {vst:.4f}")
    print(f"macro_vclamp_v = {vclamp:.4f}")
    print(f"lf_r_kohm = {r / 1e3:.4f}")
    print(f"lf_c1_pf = {c1 * 1e12:.3f}")
    print(f"lf_c2_pf = {c2 * 1e12:.4f}")
    for k in range(ICP_CODES):
        print(f"icp_up_ua_code{k} = {icp[k]['up'] * 1e6:.3f}")
        print(f"icp_dn_ua_code{k} = {icp[k]['dn'] * 1e6:.3f}")
        print(f"icp_law_error_pct_code{k} = {100 * (icp_n16[k] / (7e-6 / 6 * (7 + k)) - 1):.2f}")
    print(f"cp_reset_ps = {t_reset * 1e12:.1f}")
    for k in range(IST_CODES):
        print(f"ip2_ma_ist{k} = {ip2[k] * 1e3:.4f}")
        print(f"ip2_law_error_pct_ist{k} = {100 * (ip2[k] / ((0.55 + 0.15 * k) * 1e-3) - 1):.2f}")
    for name, value in ip2_range.items():
        print(f"{name[:-2]}_ma = {value * 1e3:.4f}")
    for b in range(BANDS):
        print(f"band{b}_mhz_at_vmid = {f_mid[b] / 1e6:.2f}")
    for n in RATIOS:
        L = lock[n]
        print(f"band_n{n} = {L['band']}")
        print(f"vctrl_lock_v_n{n} = {L['vc']:.4f}")
        print(f"vreg_lock_v_n{n} = {L['vr']:.4f}")
        print(f"kvco_mhz_per_v_n{n} = {L['kvco'] / 1e6:.1f}")
        print(f"kvco_f_per_v_n{n} = {L['kvco'] / (n * FREF):.4f}")
        print(f"kvco_read_mhz_per_v_n{n} = {L['kread'] / 1e6:.1f}")
        print(f"ring_ma_n{n} = {L['iring'] * 1e3:.4f}")
        print(f"reg_pole_mhz_n{n} = {L['f_reg'] / 1e6:.2f}")
        print(f"reg_f3db_mhz_n{n} = {L['f3db_reg'] / 1e6:.2f}")
        print(f"reg_dc_gain_n{n} = {L['reg_gain']:.4f}")
        print(f"reg_phase_deg_2mhz_n{n} = {L['reg_phase']:.2f}")
        print(f"reg_vdd_to_vreg_db_10mhz_n{n} = {L['vreg_db10']:.2f}")
        print(f"ring_direct_mhz_per_v_n{n} = {L['f_direct'] / 1e6:.2f}")
        for f in SUPPLY_FREQS:
            print(f"supply_sens_per_v_{f / 1e6:g}mhz_n{n}".replace(".", "p") + f" = {L['sens'][f]:.4f}")
        print(f"ck_path_delay_mod_period_ps_n{n} = {L['ck_delay'] * 1e12:.1f}")
        print(f"ck_path_ps_per_mv_n{n} = {L['ck_ps_per_mv']:.4f}")
        print(f"reg_noise_nv_rthz_n{n} = {L['reg_noise'] * 1e9:.3f}")
    print(f"cp_noise_pa_rthz = {cp_noise * 1e12:.4f}")
    print(f"ring_pn_1mhz_dbc_hz = {l_1m:.2f}")
    print(f"ring_flicker_corner_khz = {f_corner / 1e3:.2f}")
    print(f"ring_isf_kicks = {len(kick['h'])}")
    print(f"ring_isf_rms_rad_per_fc = {float(np.sqrt(np.mean(kick['h'] ** 2))) * 1e-15:.5f}")
    print(f"ring_isf_mean_rad_per_fc = {float(np.mean(kick['h'])) * 1e-15:.5f}")
    print(f"ring_noise_white_pa2_per_hz_mean = {float(np.mean(white)) * 1e24:.4f}")
    print(f"ring_fit_resid_pct = {100 * fit_resid:.3f}")

    # the budget on this run's parameter file
    r_budget = subprocess.run([sys.executable, os.path.join(bench.corner.root, "model", "budget.py"), path],
                              capture_output=True, text=True)
    if r_budget.returncode != 0:
        sys.stderr.write(r_budget.stderr)
        bench.fail("budget.py failed on this run's parameter file")
    print(budget_lines(r_budget.stdout))
    print("note: ref_jitter_ps, div_jitter_ps and st_path_ps_per_mv in params.json are estimates, not measured "
          "by this bench")

    # the self-test's accuracy by the real-number model on this run's macro.params
    try:
        print(selftest_accuracy(bench.corner.run, os.path.join(bench.corner.run, "accuracy")))
    except accuracy.AccuracyError as err:
        bench.fail(f"self-test accuracy: {err}")

    total = sum(bench.steps.values())
    print(f"ngspice_transient_runs = {len(bench.steps)}")
    print(f"steps = {total}")
    print(f"step_budget = {STEP_BUDGET}")
    print(f"wall_minutes = {(time.monotonic() - t_start) / 60:.2f}")
    if total > STEP_BUDGET:
        bench.fail(f"{total} time points, over the budget of {STEP_BUDGET}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as err:
        sys.exit(f"model: {err}")

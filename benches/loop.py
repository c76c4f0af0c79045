"""Bench `loop`: the whole transistor PLL at one corner, from the release of the control-voltage preset.

Signoff runs it once per corner with SIGNOFF_HEADER (the corner's models), SIGNOFF_NETLIST (every block's
transistor netlist and the kit cells they use), SIGNOFF_DIR (the run folder) and SIGNOFF_VDD. Steps:
  1. vmid: the bias block and the filter's preset follower from a supply ramp; the preset voltage that the
     filter holds is the search point (vmid) and the Kvco point (vmid_hi).
  2. bands: regulator and ring with vctrl at vmid and at vmid_hi, every band, ck frequency from edge times.
     As the band search will: for each ratio the slowest band that still runs at or above N x fref at vmid;
     Kvco of that band from the two points, and the icp code (4 + icp)/8 = Kvco_target/Kvco.
  3. lock: the whole deck (circuits/pll.sp with every block) at N = 16 and N = 13 in parallel, preset
     released at T_REL; phase error at the PFD inputs each reference cycle; lock_us to the last edge
     outside +-50 ps with at least 2 us held after it; power_mw, the supply's average power over the last
     1 us (locked, self-test off, clk_out into 200 fF); steps, the accepted time points, against the step
     budget (design review DR10). The span is fixed by the CI budget (docs/speed.md): a lock later than
     T_SPAN - 2 us after the release is printed as 1000 us (not locked in the span) and fails the row.
Prints name = value lines; exits non-zero when a simulation fails.
"""
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pllwave  # noqa: E402

FREF = 62.5e6
RATIOS = (16, 13)
KVCO_TARGET = 1.6e9  # Hz/V: plan's Kvco at 1 GHz; Icp x Kvco is held to its nominal by the icp code
T_REL = 0.1e-6       # preset released, PFD enabled
T_SPAN = 3.2e-6      # simulated after the release (CI budget, docs/speed.md): lock measurable up to 1.2 us
MAXSTEP = 20e-12     # 50 steps a cycle at 1 GHz
STEP_BUDGET = 190000  # accepted time points per lock run: 52 a ns measured (docs/speed.md) over 3.3 us, +10 % (DR10)
IST_CODE = 3         # self-test off; CP2 range code only sets an idle mirror
TRIM_CODE = 16       # balanced pump

sys.stdout.reconfigure(line_buffering=True)  # figures reach the run's log as they are made
root = os.getcwd()
run = os.environ.get("SIGNOFF_DIR") or os.path.join(root, "build", "loop")
vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
header = os.environ.get("SIGNOFF_HEADER")
netlist = os.environ.get("SIGNOFF_NETLIST")
if not header or not netlist:
    sys.exit("loop: SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run through signoff)")
os.makedirs(run, exist_ok=True)
# each deck's folder gets the corner header and the blocks' netlist with the top (circuits/pll.sp) after it
HEADER_TEXT = open(header).read()
CELLS_TEXT = open(netlist).read() + "\n" + open(os.path.join(root, "circuits", "pll.sp")).read()


KIT_OSDI = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\n" + "".join(
    f"osdi {os.path.join(KIT_OSDI, m)}\n" for m in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"))


def ngspice(name, text):
    """Runs one deck in its own folder (one thread, the kit's compiled models); returns (folder, values)."""
    d = os.path.join(run, name)
    os.makedirs(d, exist_ok=True)
    with open(os.path.join(d, ".spiceinit"), "w") as f:
        f.write(SPICEINIT)
    for f, body in (("header.spice", HEADER_TEXT), ("cells.spice", CELLS_TEXT)):
        with open(os.path.join(d, f), "w") as fh:
            fh.write(body)
    with open(os.path.join(d, "deck.sp"), "w") as f:
        f.write(text)
    r = subprocess.run(["ngspice", "-b", "deck.sp", "-o", "run.log"], cwd=d,
                       stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    log = open(os.path.join(d, "run.log"), errors="replace").read()
    if r.returncode != 0 or re.search(r"^\s*(Error|error):", log, re.M) or "simulation(s) aborted" in log:
        sys.stderr.write(log[-1500:])
        sys.exit(f"loop: ngspice failed in {d}")
    vals = {}
    for m in re.finditer(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)", log, re.M):
        vals[m.group(1).lower()] = float(m.group(2))
    return d, vals


def bits(name, code, width):
    """Static control bits, each driven as pll_ctrl drives it: a kit inverter from an inverted level."""
    return "\n".join(drive(f"{name}{i}", vdd if (code >> i) & 1 else 0) for i in range(width))


def drive(node, level):
    """One control input through a kit inverter (an ideal source on a latch input stalls the time step)."""
    src = f"{vdd - level}" if isinstance(level, (int, float)) else level
    return f"v{node} {node}_b vss {src}\nxd{node} {node} {node}_b vdd vss sg13g2_inv_1"


# ---- 1. vmid and vmid_hi as the preset follower holds them -------------------------------------------
deck_vmid = f"""* loop step 1: preset voltages (vmid, vmid_hi) held by the filter, from a supply ramp
.include header.spice
.include cells.spice
vvdd vdd 0 pwl(0 0 50n {vdd})
vvss vss 0 0
ven en vss pwl(0 0 60n 0 61n {vdd})
vpre preset vss {vdd}
vhi preset_hi vss pwl(0 0 1.5u 0 1.501u {vdd})
xbias en ib_cp ib_st ib_reg vmid vmid_hi vst vdd vss bias
xlf vctrl vc1 vmid vmid_hi preset preset_hi vdd vss lf
rcp ib_cp vss 40k
rst ib_st vss 40k
rreg ib_reg vss 40k
.tran 1n 3u
.meas tran vpre_mid avg v(vctrl) from=1.3u to=1.45u
.meas tran vpre_hi avg v(vctrl) from=2.8u to=2.95u
.meas tran vc1_mid avg v(vc1) from=1.3u to=1.45u
.meas tran vst_v avg v(vst) from=1.3u to=1.45u
.end
"""
_, v1 = ngspice("vmid", deck_vmid)
for k in ("vpre_mid", "vpre_hi", "vst_v"):
    if k not in v1:
        sys.exit(f"loop: step 1 did not measure {k}")
vmid, vmid_hi = v1["vpre_mid"], v1["vpre_hi"]
print(f"vmid_v = {vmid:.4f}")
print(f"vmid_hi_v = {vmid_hi:.4f}")
vst_v = v1["vst_v"]
print(f"vst_v = {vst_v:.4f}")

# ---- 2. band frequencies at vmid and vmid_hi ---------------------------------------------------------
def band_deck(code, vc):
    return f"""* loop step 2: ck frequency of band {code} with vctrl at {vc:.4f} V (bias, regulator and ring)
.include header.spice
.include cells.spice
vvdd vdd 0 {vdd}
vvss vss 0 0
ven en vss {vdd}
vctl vctrl vss {vc}
{bits("band", code, 4)}
xbias en ib_cp ib_st ib_reg vmid vmid_hi vst vdd vss bias
xreg vctrl vreg en ib_reg vdd vss reg
xring vreg band0 band1 band2 band3 ck vdd vss ring
rcp ib_cp vss 40k
rst ib_st vss 40k
cck ck vss 25f
.ic v(xring.p1)=0
.tran {MAXSTEP} 60n 0 {MAXSTEP}
.meas tran ta when v(ck)={vdd / 2} rise=5
.meas tran tb when v(ck)={vdd / 2} rise=25
.meas tran f_ck param='20/(tb-ta)'
.end
"""


def band_freq(job):
    code, vc, tag = job
    _, vals = ngspice(f"band{code}_{tag}", band_deck(code, vc))
    if "f_ck" not in vals:
        sys.exit(f"loop: band {code} at {vc:.4f} V gave no frequency")
    return vals["f_ck"]


jobs = [(b, vmid, "mid") for b in range(16)] + [(b, vmid_hi, "hi") for b in range(16)]
with ThreadPoolExecutor(max_workers=4) as ex:
    freqs = list(ex.map(band_freq, jobs))
f_mid, f_hi = np.array(freqs[:16]), np.array(freqs[16:])
for b in range(16):
    print(f"band{b}_mhz = {f_mid[b] / 1e6:.2f}")

choice = {}
for n in RATIOS:
    target = n * FREF
    ok = [b for b in range(16) if f_mid[b] >= target]
    if not ok:
        sys.exit(f"loop: no band reaches {target / 1e6:.1f} MHz at vmid")
    b = max(ok, key=lambda k: (-f_mid[k], k))  # the slowest band still at or above the target
    kvco = (f_hi[b] - f_mid[b]) / (vmid_hi - vmid)
    icp = int(min(7, max(0, round(8 * KVCO_TARGET / kvco - 4))))
    choice[n] = (b, kvco, icp)
    print(f"band_n{n} = {b}")
    print(f"search_error_pct_n{n} = {100 * (f_mid[b] / target - 1):.2f}")
    print(f"kvco_mhz_per_v_n{n} = {kvco / 1e6:.1f}")
    print(f"icp_code_n{n} = {icp}")


# ---- 3. whole loop from the preset release ----------------------------------------------------------
def lock_deck(n):
    b, _, icp = choice[n]
    nc = n - 13
    t_stop = T_REL + T_SPAN
    return f"""* loop step 3: whole transistor PLL at N = {n}, band {b}, icp {icp}: lock from the preset release
.include header.spice
.include cells.spice
vvdd vdd 0 {vdd}
vvss vss 0 0
vref ref vss pulse(0 {vdd} 5n 50p 50p 7.95n 16n)
{drive("bias_en", vdd)}
{drive("reg_en", vdd)}
{drive("preset", f"pwl(0 0 {T_REL} 0 {T_REL + 1e-9} {vdd})")}
{drive("preset_hi", 0)}
{drive("pfd_en", f"pwl(0 {vdd} {T_REL} {vdd} {T_REL + 1e-9} 0)")}
{drive("st_arm", 0)}
{drive("st_cal", 0)}
{drive("st_zero", 0)}
{drive("cal2", 0)}
{drive("div_rst", 0)}
{drive("obuf_en", vdd)}
{bits("band", b, 4)}
{bits("n", nc, 2)}
{bits("trim", TRIM_CODE, 5)}
{bits("icp", icp, 3)}
{bits("ist", IST_CODE, 3)}
xpll ref clk_out bias_en reg_en preset preset_hi pfd_en st_arm st_cal st_zero cal2
+ band0 band1 band2 band3 n0 n1 trim0 trim1 trim2 trim3 trim4 icp0 icp1 icp2 ist0 ist1 ist2
+ div_rst obuf_en vdd vss pll
cload clk_out vss 200f
ikick vss xpll.xring.p1 pulse(0 100u 1n 10p 10p 200p 1)
.ic v(xpll.vctrl)={vmid} v(xpll.vc1)={vmid}
.option klu
.control
set filetype=binary
* operating point: the usual iteration, gmin and source stepping, and if those fail (fast corner) a
* 30 ns transient from which the run starts
optran 1 1 1 20p 30n 0
tran {MAXSTEP} {t_stop} 0 {MAXSTEP}
let npts = length(time)
echo "steps = $&npts"
write loop.raw v(ref) v(xpll.fb) v(xpll.vctrl) v(xpll.vst) i(vvdd)
.endc
.end
"""


def lock_run(n):
    t0 = time.monotonic()
    d, vals = ngspice(f"lock_n{n}", lock_deck(n))
    wall = time.monotonic() - t0
    w = pllwave.read_raw(os.path.join(d, "loop.raw"))
    t = w["time"]
    vst = float(np.median(w["v(xpll.vst)"][t > T_REL]))
    t_ref = pllwave.rising_edges(t, w["v(ref)"], vdd / 2)
    t_fb = pllwave.rising_edges(t, w["v(xpll.fb)"], vst / 2)
    if t_fb.size < 10:
        sys.exit(f"loop: N = {n}: fewer than 10 fb edges")
    te, err = pllwave.phase_error(t_ref, t_fb)
    lk = pllwave.lock_time(te, err, T_REL)
    win = t > t[-1] - 1e-6
    p = -np.trapezoid(w["i(vvdd)"][win], t[win]) / (t[win][-1] - t[win][0]) * vdd
    settled = err[te > te[-1] - 1e-6]
    return dict(n=n, lock=lk, power=p, steps=vals.get("steps"), wall=wall, d=d, te=te, err=err,
                spe=float(np.mean(settled)), vctrl_end=float(w["v(xpll.vctrl)"][-1]))


with ThreadPoolExecutor(max_workers=len(RATIOS)) as ex:
    res = list(ex.map(lock_run, RATIOS))

worst = 0.0
for r in res:
    n = r["n"]
    if r["lock"] is None:
        print(f"lock_us_n{n} = 1000")  # not locked within the simulated span: printed as 1000 us
        worst = 1000.0
    else:
        print(f"lock_us_n{n} = {r['lock'] * 1e6:.3f}")
        worst = max(worst, r["lock"] * 1e6)
    print(f"power_mw_n{n} = {r['power'] * 1e3:.3f}")
    if r["steps"] is None:
        sys.exit(f"loop: N = {n}: the run printed no step count")
    print(f"steps_n{n} = {int(r['steps'])}")
    print(f"steps_per_s_n{n} = {r['steps'] / r['wall']:.0f}")
    print(f"vctrl_locked_v_n{n} = {r['vctrl_end']:.4f}")
    print(f"phase_offset_ps_n{n} = {r['spe'] * 1e12:.2f}")
    if r["steps"] > STEP_BUDGET:
        sys.exit(f"loop: N = {n} took {r['steps']} steps, over the budget of {STEP_BUDGET}")
print(f"step_budget = {STEP_BUDGET}")
print(f"lock_us = {worst:.3f}")
print(f"power_mw = {res[0]['power'] * 1e3:.3f}")

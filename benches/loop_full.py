"""The whole transistor deck's lock from the preset release at N = 16 and 13 (`make loop-full`).

Band and icp code come from the loop bench's own preparation, run first at the same corner. Over an hour a
corner at 30-50 steps/s, so it is a make target, not a sign-off bench; its results are recorded in the
datasheet with their commit.
"""
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loop  # noqa: E402
import pllwave  # noqa: E402

RATIOS = (16, 13)
T_REL = loop.T_REL
T_SPAN = 3.2e-6
MAXSTEP = 20e-12
STEP_BUDGET = 190000
vdd = loop.vdd
corner = loop.corner


def lock_deck(n):
    b, icp = loop.choice[n], loop.code[n]
    return f"""* whole transistor PLL at N = {n}, band {b}, icp {icp}: lock from the preset release
.include header.spice
.include cells.spice
vvdd vdd 0 {vdd}
vvss vss 0 0
{loop.ref_source(5e-9)}
{loop.controls(n, loop.PRESET_RELEASE, loop.PFD_ENABLE, whole=True)}
{loop.PLL_LOADED}
ikick vss xpll.xring.p1 pulse(0 100u 1n 10p 10p 200p 1)
.option klu rshunt=1e12
.control
set filetype=binary
tran {MAXSTEP} {T_REL + T_SPAN} 0 {MAXSTEP}
let npts = length(time)
echo "steps = $&npts"
write loop.raw v(ref) v(xpll.fb) v(xpll.vctrl) v(xpll.vst) i(vvdd)
.endc
.end
"""


def lock_run(n):
    t0 = time.monotonic()
    d, vals = corner.ngspice(f"lock_n{n}", lock_deck(n))
    wall = time.monotonic() - t0
    w = pllwave.read_raw(os.path.join(d, "loop.raw"))
    t = w["time"]
    vst = float(np.median(w["v(xpll.vst)"][t > T_REL]))
    t_fb = pllwave.rising_edges(t, w["v(xpll.fb)"], vst / 2)
    if t_fb.size < 10:
        loop.fail(f"whole deck N = {n}: fewer than 10 fb edges")
    te, err = pllwave.phase_error(pllwave.rising_edges(t, w["v(ref)"], vdd / 2), t_fb)
    i_rel = np.searchsorted(t, T_REL)
    return dict(n=n, lock=pllwave.lock_time(te, err, T_REL, hold=1e-6), steps=vals.get("steps"), wall=wall,
                spe=float(np.mean(err[te > te[-1] - 1e-6])), vctrl_rel=float(w["v(xpll.vctrl)"][i_rel]))


with ThreadPoolExecutor(max_workers=len(RATIOS)) as ex:
    res = list(ex.map(lock_run, RATIOS))
for r in res:
    n = r["n"]
    print(f"full_vctrl_at_release_v_n{n} = {r['vctrl_rel']:.4f}")
    print(f"full_lock_us_n{n} = {1000.0 if r['lock'] is None else r['lock'] * 1e6:.3f}")
    print(f"full_phase_error_settled_ps_n{n} = {r['spe'] * 1e12:.2f}")
    if r["steps"] is None:
        loop.fail(f"whole deck N = {n} printed no step count")
    print(f"full_steps_n{n} = {int(r['steps'])}")
    print(f"full_steps_per_s_n{n} = {r['steps'] / r['wall']:.0f}")
print(f"full_step_budget = {STEP_BUDGET}")

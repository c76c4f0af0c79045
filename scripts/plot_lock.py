"""Plots the lock transient of one loop run: vctrl and the PFD phase error against time.

Usage: python3 scripts/plot_lock.py RUNDIR OUT.png T_REL_US   (RUNDIR holds loop.raw from benches/loop.py;
T_REL_US is the preset release, the bench's T_REL in us)
Generates docs/lock_typ.png (committed) from the typical corner's N = 16 run of `make`.
"""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import pllwave  # noqa: E402

rundir, out, t_rel_us = sys.argv[1], sys.argv[2], float(sys.argv[3])
w = pllwave.read_raw(os.path.join(rundir, "loop.raw"))
t = w["time"]
vdd = float(np.max(w["v(ref)"]))
vst = float(np.median(w["v(xpll.vst)"][t > t[-1] / 2]))
t_ref = pllwave.rising_edges(t, w["v(ref)"], vdd / 2)
t_fb = pllwave.rising_edges(t, w["v(xpll.fb)"], vst / 2)
te, err = pllwave.phase_error(t_ref, t_fb)
fig, (a1, a2) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5), dpi=100)
a1.plot(t * 1e6, w["v(xpll.vctrl)"], lw=0.6)
a1.set_ylabel("vctrl (V)")
a1.grid(alpha=0.3)
a2.plot(te * 1e6, err * 1e12, ".", ms=2)
a2.axhline(50, color="r", lw=0.6)
a2.axhline(-50, color="r", lw=0.6)
a2.set_ylim(-2000, 2000)
a2.set_ylabel("phase error at PFD (ps)")
a2.set_xlabel(f"time (us); preset released at {t_rel_us:g} us")
for ax in (a1, a2):
    ax.axvline(t_rel_us, color="k", lw=0.5, ls=":")
a2.grid(alpha=0.3)
fig.suptitle(f"{os.path.basename(os.path.dirname(os.path.abspath(rundir)))} corner, "
             f"{os.path.basename(os.path.abspath(rundir))}: lock transient")
fig.tight_layout()
fig.savefig(out)
print(f"plot: {out}")

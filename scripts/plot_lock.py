"""Plots the settling run of the loop bench: vctrl and the phase error at the PFD against time.

Usage: python3 scripts/plot_lock.py CORNERDIR N OUT.png. CORNERDIR is the loop bench's folder for one corner
(its command.log gives the release time, settle_nN/settle.raw the waveform). `make plot` writes
doc/lock_typ.png, which is committed, from the typical corner's N = 16 run.
"""
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import pllwave  # noqa: E402

folder, n, out = sys.argv[1], int(sys.argv[2]), sys.argv[3]
log = open(os.path.join(folder, "command.log")).read()
m = re.search(r"^release_us = ([0-9.eE+-]+)", log, re.M)
lk = re.search(rf"^lock_us_n{n} = ([0-9.eE+-]+)", log, re.M)
end = re.search(rf"^settle_end_us_n{n} = ([0-9.eE+-]+)", log, re.M)
if not m or not lk or not end:
    sys.exit(f"plot_lock: {folder}/command.log has no release_us, lock_us_n{n} or settle_end_us_n{n}")
t_rel = float(m.group(1))
w = pllwave.read_raw(os.path.join(folder, f"settle_n{n}", "settle.raw"))
# the run goes on past its lock stop with the reference phase step, which the plot leaves out
keep = w["time"] <= float(end.group(1)) * 1e-6
w = {k: v[keep] for k, v in w.items()}
t = w["time"]
vdd = float(np.max(w["v(ref)"]))
vst = float(np.median(w["v(vst)"][t > t[-1] / 2]))
te, err = pllwave.phase_error(pllwave.rising_edges(t, w["v(ref)"], vdd / 2),
                              pllwave.rising_edges(t, w["v(fb)"], vst / 2))
fig, (a1, a2) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5), dpi=90)
a1.plot(t * 1e6, w["v(vctrl)"], lw=0.6, label="vctrl")
a1.plot(t * 1e6, w["v(vc1)"], lw=0.8, label="vc1")
a1.set_ylabel("V")
a1.legend(loc="upper right", fontsize=8)
a2.plot(te * 1e6, err * 1e12, ".", ms=2)
for y in (50, -50):
    a2.axhline(y, color="r", lw=0.6)
a2.set_ylim(-2500, 2500)
a2.set_ylabel("phase error at PFD (ps)")
a2.set_xlabel(f"time (us); preset released at {t_rel:g} us, lock {float(lk.group(1)):.2f} us after it")
for ax in (a1, a2):
    ax.axvline(t_rel, color="k", lw=0.5, ls=":")
    ax.grid(alpha=0.3)
corner = os.path.basename(os.path.abspath(folder))
fig.suptitle(f"loop bench settling run, {corner} corner, N = {n} (schematic)")
fig.tight_layout()
fig.savefig(out)
print(f"plot: {out}")

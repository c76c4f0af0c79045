"""Runs the behavioural loop (benches/behavioural.sp) at N = 16 and N = 13 and prints lock_us for each.

Usage: python3 benches/behavioural.py [RUNDIR]   (default build/behavioural)
"""
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pllwave  # noqa: E402

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
rundir = os.path.abspath(sys.argv[1] if len(sys.argv) > 1 else os.path.join(root, "build", "behavioural"))
deck = open(os.path.join(root, "benches", "behavioural.sp")).read()
worst = 0.0
for n in (16, 13):
    d = os.path.join(rundir, f"n{n}")
    os.makedirs(d, exist_ok=True)
    with open(os.path.join(d, "deck.sp"), "w") as f:
        f.write(deck.replace(".param nratio=16", f".param nratio={n}"))
    r = subprocess.run(["ngspice", "-b", "deck.sp", "-o", "run.log"], cwd=d, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    if r.returncode != 0:
        sys.exit(f"behavioural: ngspice failed at N = {n}, see {d}/run.log")
    w = pllwave.read_raw(os.path.join(d, "behavioural.raw"))
    t_ref = pllwave.rising_edges(w["time"], w["v(ref)"], 0.6)
    t_fb = pllwave.rising_edges(w["time"], w["v(fb)"], 0.6)
    te, err = pllwave.phase_error(t_ref, t_fb)
    lk = pllwave.lock_time(te, err, 0.0)
    if lk is None:
        print(f"behavioural_lock_us_n{n} = 1000  (not locked within the run)")
        worst = 1000
    else:
        print(f"behavioural_lock_us_n{n} = {lk * 1e6:.3f}")
        worst = max(worst, lk * 1e6)
    print(f"behavioural_vctrl_end_n{n} = {w['v(vctrl)'][-1]:.4f}")
print(f"behavioural_lock_us = {worst:.3f}")

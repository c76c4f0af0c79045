"""Plots every band's ck frequency against vctrl from one corner's run of the vco bench, with the control
window and the specification's 812.5 and 1000 MHz lines.

Usage: python3 scripts/plot_tuning.py TUNING_CSV OUT.png. TUNING_CSV is tuning.csv in the vco bench's folder
for one corner; doc/tuning_typ.png, which is committed, comes from the typical corner's run.
"""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

F_LOW_MHZ = 812.5
F_HIGH_MHZ = 1000.0


def read(path):
    head = {}
    rows = []
    with open(path) as fh:
        for line in fh:
            line = line.strip()
            if line.startswith("# corner="):
                head = dict(item.split("=", 1) for item in line[2:].split())
            elif line and not line.startswith("#") and not line.startswith("band,"):
                band, vc, f = line.split(",")
                rows.append((int(band), float(vc), float(f)))
    keys = ("corner", "vmid_v", "window_bottom_v", "window_top_v", "f_max_mhz", "vctrl_max_v")
    missing = [k for k in keys if k not in head]
    if missing or not rows:
        sys.exit(f"plot_tuning: {path} lacks {', '.join(missing) or 'tuning rows'}")
    return head, np.array(rows)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_tuning.py TUNING_CSV OUT.png")
    head, rows = read(sys.argv[1])
    bottom, top = float(head["window_bottom_v"]), float(head["window_top_v"])
    bands = sorted(set(rows[:, 0].astype(int)))
    colours = plt.cm.viridis(np.linspace(0, 0.9, len(bands)))

    fig, ax = plt.subplots(figsize=(6.6, 4.3), dpi=90)
    ax.axvspan(bottom, top, color="0.92", zorder=0, label="control window")
    ax.axvline(float(head["vmid_v"]), color="0.6", lw=0.8, ls=":", label="vmid")
    for y in (F_LOW_MHZ, F_HIGH_MHZ):
        ax.axhline(y, color="tab:red", lw=0.9, ls="--")
    for b, c in zip(bands, colours):
        k = rows[:, 0] == b
        order = np.argsort(rows[k, 1])
        vc, f = rows[k, 1][order], rows[k, 2][order]
        ax.plot(vc, f, "-o", ms=2.5, lw=1, color=c)
        ax.annotate(str(b), (vc[-1], f[-1]), xytext=(3, 0), textcoords="offset points", fontsize=6,
                    va="center", color=c)
    ax.text(bottom, F_HIGH_MHZ, " 1000 MHz", fontsize=7, va="bottom", color="tab:red")
    ax.text(bottom, F_LOW_MHZ, " 812.5 MHz", fontsize=7, va="bottom", color="tab:red")
    ax.text(0.99, 0.02, f"band 0 at vctrl = {float(head['vctrl_max_v']):.2f} V: {float(head['f_max_mhz']):.0f} MHz",
            transform=ax.transAxes, ha="right", fontsize=7)
    ax.set_xlim(bottom - 0.015, top + 0.025)
    ax.set_xlabel("vctrl (V)")
    ax.set_ylabel("ck (MHz)")
    ax.set_title(f"Tuning curves by band, {head['corner']} corner (schematic)", fontsize=10)
    ax.grid(alpha=0.3)
    ax.legend(loc="upper left", fontsize=7)
    fig.tight_layout()
    fig.savefig(sys.argv[2], pil_kwargs={"optimize": True})


if __name__ == "__main__":
    main()

"""Bench `bias`: the bias block's start-up from en, then the filter's preset onto vmid and vmid_hi.

en rises through a kit inverter, as pll_ctrl drives it. Each output feeds a copy of its consumer's input
stage (the pumps' and the regulator's diodes with the gate load of their mirrors; the ladder feeds the
filter's preset amplifier; vst feeds the stand-in for the self-test path and the divider's retiming flop,
clocked at 62.5 MHz). startup_ns runs from en to the moment after which ib_cp, ib_st, ib_reg, vmid and vst
all stay within 1 % of their final values, taken as the mean over the last 0.4 us before the preset. vst
is judged on its mean over each reference period, because the load's edges dip it by more than 1 %.
Once the bias has settled, preset rises with vc1 and vctrl at 0 V, as pll_ctrl runs it after the
regulator, and preset_hi follows. Prints name = value lines; exits non-zero when a simulation fails or
the bias does not start.
"""
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pllwave  # noqa: E402

T_EN = 0.1e-6            # en rises
T_PRESET = 2.5e-6        # preset rises with vc1 and vctrl at 0 V
T_HI = 4.0e-6            # preset_hi rises
T_END = 5.0e-6
FINAL_SPAN = 0.4e-6      # the bias's final values: the mean over this span before the preset
HELD_SPAN = 0.2e-6       # held preset levels: the mean over this span before the next change
START_TOL = 0.01         # of the final value
PRESET_TOL = 5e-3        # V from vmid
T_REF = 16e-9
MAX_STEP = 1e-9
STEP_BUDGET = 30000      # time points: 20,000 to 22,000 at typ, slow and fast, and a margin
MIN_CURRENT = 5e-6       # a bias output below this at the end has not started
MIN_VST = 0.7


# measurement
def check_wave(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 3:
        raise ValueError("time and value arrays must be one-dimensional, equal and longer than 2")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time does not increase")
    return t, v


def mean_over(t, v, start, stop):
    """Time average of v over [start, stop]."""
    t, v = check_wave(t, v)
    k = (t >= start) & (t <= stop)
    if np.count_nonzero(k) < 2:
        raise ValueError(f"fewer than 2 points in {start * 1e9:.1f}-{stop * 1e9:.1f} ns")
    return float(np.trapezoid(v[k], t[k]) / (t[k][-1] - t[k][0]))


def period_mean(t, v, period):
    """v averaged over the period that ends at each time point (the first period is left as it is)."""
    t, v = check_wave(t, v)
    if not period > 0:
        raise ValueError("period must be positive")
    area = np.concatenate(([0.0], np.cumsum(np.diff(t) * (v[1:] + v[:-1]) / 2)))
    back = np.interp(t - period, t, area)
    out = v.copy()
    k = t - period >= t[0]
    out[k] = (area[k] - back[k]) / period
    return out


def first_rise(t, v, level):
    """Time at which v first rises through level."""
    t, v = check_wave(t, v)
    above = v >= level
    i = np.nonzero(above[1:] & ~above[:-1])[0]
    if i.size == 0:
        raise ValueError(f"never rises through {level}")
    i = i[0]
    return float(t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))


def settle_time(t, v, target, tol, start, stop):
    """Seconds from start until v stays within tol of target up to stop. Fails if v is outside at stop."""
    t, v = check_wave(t, v)
    if not tol > 0 or not stop > start:
        raise ValueError("settle_time: tolerance and span must be positive")
    k = (t >= start) & (t <= stop)
    if np.count_nonzero(k) < 2:
        raise ValueError(f"fewer than 2 points in {start * 1e9:.1f}-{stop * 1e9:.1f} ns")
    tk, out = t[k], np.abs(v[k] - target) > tol
    if out[-1]:
        raise ValueError(f"still {abs(v[k][-1] - target):.4g} from {target:.4g} at {stop * 1e9:.1f} ns")
    if not out.any():
        return 0.0
    j = np.nonzero(out)[0][-1]
    return float(tk[j + 1] - start)


def startup(t, waves, t_en, final_start, final_stop, tol=START_TOL):
    """Final values (means over [final_start, final_stop]) and the time from t_en after which every wave
    stays within tol of its own final value. waves: {name: array}."""
    if not waves:
        raise ValueError("startup: no waves")
    final, times = {}, {}
    for name, v in waves.items():
        final[name] = mean_over(t, v, final_start, final_stop)
        if final[name] == 0:
            raise ValueError(f"startup: {name} ends at zero")
        try:
            times[name] = settle_time(t, v, final[name], tol * abs(final[name]), t_en, final_stop)
        except ValueError as err:
            raise ValueError(f"startup: {name} {err}") from None
    return max(times.values()), final, times


def main():
    from spicerun import Corner

    sys.stdout.reconfigure(line_buffering=True)
    corner = Corner("bias")
    vdd = corner.vdd
    stdcells = corner.kit_cells()

    en = f"pwl(0 {vdd} {T_EN:.4e} {vdd} {T_EN + 20e-9:.4e} 0)"
    preset = f"pwl(0 {vdd} {T_PRESET:.4e} {vdd} {T_PRESET + 20e-9:.4e} 0)"
    preset_hi = f"pwl(0 {vdd} {T_HI:.4e} {vdd} {T_HI + 20e-9:.4e} 0)"
    saved = "v(en) v(preset) i(vacp) i(vast) i(varg) v(vmid) v(vmid_hi) v(vst) v(vc1) v(vctrl)"
    deck = f"""* bias: start-up from en with each output loaded by its consumer, then the filter's preset
.include header.spice
.include cells.spice
{stdcells}vvdd vdd 0 {vdd}
vvss vss 0 0
{corner.drive("en", en)}
{corner.drive("preset", preset)}
{corner.drive("preset_hi", preset_hi)}
xbias en ib_cp ib_st ib_reg vmid vmid_hi vst vdd vss bias
xlf vctrl vc1 vmid vmid_hi preset preset_hi vdd vss lf
.ic v(vc1)=0 v(vctrl)=0

* pump inputs (pfdcp): 16 A units as the diode, 32 more as mirror gates; 2 B units, 64 as mirror gates
vacp ib_cp lcp 0
xlcp lcp lcp vss vss sg13_lv_nmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=16
xlcpm vdd lcp vss vss sg13_lv_nmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=32
vast ib_st lst 0
xlst lst lst vss vss sg13_lv_nmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u m=2
xlstm vdd lst vss vss sg13_lv_nmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u m=64

* regulator input (reg): two-diode stack, 47 units as mirror gates on its lower node
varg ib_reg lrg 0
xlrgt lrg lrg lnb vss sg13_lv_nmos w=20u l=0.5u ad=6.8p as=6.8p pd=40.68u ps=40.68u
xlrgb lnb lnb vss vss sg13_lv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xlrgm vdd lnb vss vss sg13_lv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u m=47

* vst load: three toggling flip-flops and a six-buffer chain, clocked by ref through a buffer on vst
vrefs refs vss pulse(0 {vdd} 0 50p 50p 7.95n 16n)
xlref ck refs vst vss sg13g2_inv_1
vrel rel vss {vdd}
xlrn reln rel vst vss sg13g2_inv_1
xlrh relh reln vst vss sg13g2_inv_1
xlf1 q1 qn1 ck qn1 relh vst vss sg13g2_dfrbp_1
xlf2 q2 qn2 ck qn2 relh vst vss sg13g2_dfrbp_1
xlf3 q3 qn3 ck qn3 relh vst vss sg13g2_dfrbp_1
xlb1 b1 ck vst vss sg13g2_buf_2
xlb2 b2 b1 vst vss sg13g2_buf_2
xlb3 b3 b2 vst vss sg13g2_buf_2
xlb4 b4 b3 vst vss sg13g2_buf_2
xlb5 b5 b4 vst vss sg13g2_buf_2
xlb6 b6 b5 vst vss sg13g2_buf_2
cq1 q1 vss 10f
cq2 q2 vss 10f
cq3 q3 vss 10f
cb6 b6 vss 20f

btemp temp_c vss v=temper
* Gear: with trap the currents into the diode loads ring from point to point by +-1.6 %, which the
* 1 % test would read as a bias that never settles.
.option method=gear
.tran 0.1n {T_END:.4e} 0 {MAX_STEP:.1e}
.control
set filetype=binary
run
rusage tranpoints
meas tran sim_temp_c avg v(temp_c) from=1u to=2u
meas tran sim_vdd_v avg v(vdd) from=1u to=2u
write bias.raw {saved}
.endc
.end
"""
    d, vals = corner.ngspice("startup", deck)
    corner.seen(vals)
    log = open(os.path.join(d, "run.log"), errors="replace").read()
    m = re.search(r"Transient timepoints\s*=\s*(\d+)", log)
    if m is None:
        sys.exit("bias: the run reported no time points")
    steps = int(m.group(1))

    try:
        w = pllwave.read_raw(os.path.join(d, "bias.raw"))
        t = w["time"]
        for k in saved.split():
            if k.lower() not in w:
                raise ValueError(f"the raw file lacks {k}")
        t_en = first_rise(t, w["v(en)"], vdd / 2)
        t_preset = first_rise(t, w["v(preset)"], vdd / 2)
        waves = {"ib_cp": w["i(vacp)"], "ib_st": w["i(vast)"], "ib_reg": w["i(varg)"], "vmid": w["v(vmid)"],
                 "vst": period_mean(t, w["v(vst)"], T_REF)}
        for name in ("ib_cp", "ib_st", "ib_reg"):
            end = mean_over(t, waves[name], T_PRESET - FINAL_SPAN, T_PRESET)
            if end < MIN_CURRENT:
                raise ValueError(f"{name} ends at {end * 1e6:.3g} uA: the bias did not start")
        vst = mean_over(t, w["v(vst)"], T_PRESET - FINAL_SPAN, T_PRESET)
        if vst < MIN_VST:
            raise ValueError(f"vst ends at {vst:.3f} V: the bias did not start")
        last, final, times = startup(t, waves, t_en, T_PRESET - FINAL_SPAN, T_PRESET)
        vmid_hi = mean_over(t, w["v(vmid_hi)"], T_PRESET - FINAL_SPAN, T_PRESET)
    except ValueError as err:
        sys.exit(f"bias: {err}")

    print(f"startup_ns = {last * 1e9:.1f}")
    for name in ("ib_cp", "ib_st", "ib_reg", "vmid", "vst"):
        print(f"startup_{name}_ns = {times[name] * 1e9:.1f}")
    for name in ("ib_cp", "ib_st", "ib_reg"):
        print(f"{name}_ua = {final[name] * 1e6:.3f}")
    print(f"vmid_v = {final['vmid']:.4f}")
    print(f"vmid_hi_v = {vmid_hi:.4f}")
    print(f"vst_v = {vst:.4f}")

    # preset: held levels against the ladder over the same spans
    try:
        lo = (T_HI - HELD_SPAN, T_HI)
        hi = (T_END - HELD_SPAN, T_END)
        ref_lo = mean_over(t, w["v(vmid)"], *lo)
        ref_hi = mean_over(t, w["v(vmid_hi)"], *hi)
        held = {(n, s): mean_over(t, w[f"v({n})"], *span) for n in ("vc1", "vctrl")
                for s, span in (("lo", lo), ("hi", hi))}
        settle = max(settle_time(t, w[f"v({n})"], ref_lo, PRESET_TOL, t_preset, T_HI) for n in ("vc1", "vctrl"))
    except ValueError as err:
        sys.exit(f"bias: preset: {err}")
    error = max(abs(held[(n, "lo")] - ref_lo) for n in ("vc1", "vctrl"))
    error = max([error] + [abs(held[(n, "hi")] - ref_hi) for n in ("vc1", "vctrl")])
    step = held[("vctrl", "hi")] - held[("vctrl", "lo")]
    ladder = ref_hi - ref_lo
    print(f"preset_settle_ns = {settle * 1e9:.1f}")
    print(f"preset_error_mv = {error * 1e3:.3f}")
    print(f"preset_step_mv = {step * 1e3:.3f}")
    print(f"ladder_step_mv = {ladder * 1e3:.3f}")
    print(f"preset_step_error_pct = {100 * abs(step - ladder) / ladder:.3f}")

    print(f"steps = {steps}")
    if steps > STEP_BUDGET:
        sys.exit(f"bias: {steps} time points, over the budget of {STEP_BUDGET}")


if __name__ == "__main__":
    main()

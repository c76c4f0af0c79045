"""Loop and noise budget of the PLL at one corner, from the block figures in one parameter file."""
import argparse
import json
import math
import sys
from collections import namedtuple

import numpy as np

K_B = 1.380649e-23
COUNT = 16384                  # reference cycles a self-test count (TC = COUNT x Tref)
KRES_WINDOW = (1.3e-12, 1.8e-12)
KRES_AIM = 1.55e-12
RIPPLE_PP = 0.040              # V on vdd
RIPPLE_F = 10e6
RJ_BAND = (10e3, 31e6)
SCAN = (1e3, 1e10)
READINGS = 512                 # self-test readings an rms figure
WAIT_MAX = 1023                # pseudo-random wait before a reading, reference cycles
REQUALIFY = 166                # reference cycles to settle and qualify lock again after a reading
NOISE_TONES = 256              # random supply noise as this many tones of random phase
ST_CASES = {"ripple_1mhz": ([(RIPPLE_PP, 1e6)], [], None),
            "ripple_10mhz": ([(RIPPLE_PP, 10e6)], [], None),
            "ripple_7p8125mhz": ([(RIPPLE_PP, 7.8125e6)], [], None),
            "refmod_10mhz": ([], [(20e-12, 10e6)], None)}

Loop = namedtuple("Loop", "n icp kvco r c1 c2 tref f_reg")


class ParameterError(Exception):
    pass


# loop filter and open loop

def fz(lp):
    return 1 / (2 * math.pi * lp.r * lp.c1)


def fp(lp):
    return (lp.c1 + lp.c2) / (2 * math.pi * lp.r * lp.c1 * lp.c2)


def z_filter(s, lp):
    cs = lp.c1 * lp.c2 / (lp.c1 + lp.c2)
    return (1 + s * lp.r * lp.c1) / (s * (lp.c1 + lp.c2) * (1 + s * lp.r * cs))


def p_reg(s, lp):
    return 1 / (1 + s / (2 * math.pi * lp.f_reg))


def open_loop(f, lp):
    s = 2j * math.pi * np.asarray(f, dtype=float)
    return lp.icp * lp.kvco * z_filter(s, lp) * p_reg(s, lp) * np.exp(-s * lp.tref / 2) / (lp.n * s)


def closed_loop(f, lp):
    g = open_loop(f, lp)
    return g / (1 + g)


def error_transfer(f, lp):
    return 1 / (1 + open_loop(f, lp))


def kvco_f(lp):
    return lp.kvco * lp.tref / lp.n


# crossover, phase margin, -3 dB

def bisect(fn, lo, hi, steps=100):
    if fn(lo) * fn(hi) > 0:
        raise ValueError("no sign change")
    for _ in range(steps):
        mid = math.sqrt(lo * hi)
        if fn(lo) * fn(mid) <= 0:
            hi = mid
        else:
            lo = mid
    return math.sqrt(lo * hi)


def crossover(lp):
    try:
        return bisect(lambda f: abs(open_loop(f, lp)) - 1, *SCAN)
    except ValueError:
        raise ParameterError(f"N = {lp.n}: open-loop gain does not cross unity within "
                             f"{SCAN[0]:g}-{SCAN[1]:g} Hz")


def phase_margin(lp):
    fc = crossover(lp)
    pm = (math.atan(fc / fz(lp)) - math.atan(fc / fp(lp)) - math.pi * fc * lp.tref
          - math.atan(fc / lp.f_reg))
    return math.degrees(pm)


def f_3db(lp):
    f = np.geomspace(*SCAN, 7001)
    above = np.nonzero(abs(closed_loop(f, lp)) >= 1 / math.sqrt(2))[0]
    if above.size == 0 or above[-1] == f.size - 1:
        raise ParameterError(f"N = {lp.n}: closed-loop -3 dB frequency outside {SCAN[0]:g}-{SCAN[1]:g} Hz")
    i = above[-1]
    return bisect(lambda x: abs(closed_loop(x, lp)) - 1 / math.sqrt(2), f[i], f[i + 1])


# output time-jitter densities (s^2/Hz, one-sided), each source through its transfer

def r_thermal(r, temp_k):
    return math.sqrt(4 * K_B * temp_k * r)


def psd_r(f, lp, temp_k):
    s = 2j * math.pi * f
    cs = lp.c1 * lp.c2 / (lp.c1 + lp.c2)
    to_vctrl = lp.c1 / (lp.c1 + lp.c2) / (1 + s * lp.r * cs)
    v = r_thermal(lp.r, temp_k) * abs(to_vctrl * p_reg(s, lp))
    return (kvco_f(lp) * v * abs(error_transfer(f, lp)) / (2 * math.pi * f)) ** 2


def psd_reg(f, lp, v_reg):
    """v_reg: a white density, or [frequency, density] points taken log-log and held flat beyond them."""
    if isinstance(v_reg, list):
        fs, vs = zip(*sorted(v_reg))
        v_reg = np.exp(np.interp(np.log(f), np.log(fs), np.log(vs)))
    v = v_reg * abs(p_reg(2j * math.pi * f, lp))
    return (kvco_f(lp) * v * abs(error_transfer(f, lp)) / (2 * math.pi * f)) ** 2


def psd_ring(f, lp, l_1mhz, f_corner, f_carrier):
    s_phi = 2 * 10 ** (l_1mhz / 10) * (1e6 / f) ** 2 * (1 + f_corner / f)
    return s_phi / (2 * math.pi * f_carrier) ** 2 * abs(error_transfer(f, lp)) ** 2


def psd_cp(f, lp, i_n):
    return (i_n * lp.tref / lp.icp) ** 2 * abs(closed_loop(f, lp)) ** 2


def psd_edge(f, lp, sigma):
    white = np.where(f <= 1 / (2 * lp.tref), 2 * sigma ** 2 * lp.tref, 0.0)
    return white * abs(closed_loop(f, lp)) ** 2


def rms(f, psd):
    return math.sqrt(np.trapezoid(psd, f))


# supply

def supply_pp(lp, sens, ck_s_per_v, pp=RIPPLE_PP, f=RIPPLE_F):
    shaped = sens * pp / (2 * math.pi * f) * abs(error_transfer(f, lp))
    return shaped + ck_s_per_v * pp


def sens_at(ratio, f):
    """(df/f)/dV of reg and ring at f: log-log between measured points, held flat beyond them; the 10 MHz
    figure alone where no points are given."""
    points = ratio.get("supply_sens_points")
    if not points:
        return ratio["supply_sens_per_v"]
    fs, ss = zip(*sorted(points))
    return float(np.exp(np.interp(math.log(f), np.log(fs), np.log(np.maximum(ss, 1e-12)))))


# disturbances: supply tones (p-p V at Hz), reference phase modulation (peak s at Hz), random supply noise

Disturbance = namedtuple("Disturbance", "ripple refmod noise")


def noise_tones(noise):
    """Random supply noise (rms V, bandwidth Hz, seed) as tones of random phase, equal power up to the band edge."""
    rms_v, bw, seed = noise
    rng = np.random.default_rng(seed)
    f = bw * (np.arange(NOISE_TONES) + rng.uniform(0, 1, NOISE_TONES)) / NOISE_TONES
    return [(2 * rms_v * math.sqrt(2 / NOISE_TONES), fk, ph)
            for fk, ph in zip(f, rng.uniform(0, 2 * math.pi, NOISE_TONES))]


def supply_tones(dist, seed):
    rng = np.random.default_rng(seed + 1)
    tones = [(pp, f, rng.uniform(0, 2 * math.pi)) for pp, f in dist.ripple]
    return tones + (noise_tones(dist.noise) if dist.noise else [])


def disturbance_pp(lp, ratio, ck_s_per_v, dist, seed):
    """Output jitter p-p: one tone exactly; several, the sum of their p-p; with random noise, the p-p of a
    record of 2^16 points an eighth of a reference period apart."""
    tones = supply_tones(dist, seed)
    per_tone = [(supply_pp(lp, sens_at(ratio, f), ck_s_per_v, pp, f), f, ph) for pp, f, ph in tones]
    refs = [(2 * pk * abs(error_transfer(f, lp)), f, 0.0) for pk, f in dist.refmod]
    if not dist.noise:
        return sum(x[0] for x in per_tone + refs)
    t = np.arange(2 ** 16) * lp.tref / 8
    x = np.zeros_like(t)
    for pp, f, ph in per_tone + refs:
        x += pp / 2 * np.sin(2 * math.pi * f * t + ph)
    return float(x.max() - x.min())


def selftest_error(lp, ratio, k_res, k_path, cal_error, dist, seed, readings=READINGS):
    """Error of the self-test's rms reading against the truth, sigma of fb - ref at the PFD inputs, in
    per cent. Each reading samples the error at one reference edge after a random wait, adds the sampling
    path's supply term in phase with the truth (worst case) and the held oscillator's count error over the
    count's window, and is counted in whole kRES; the calibration's error scales the result both ways."""
    rng = np.random.default_rng(seed)
    waits = rng.integers(0, WAIT_MAX + 1, readings)
    start = np.cumsum(COUNT + REQUALIFY + waits) * lp.tref
    window = COUNT * lp.tref
    truth_var = 0.0
    sampled = np.zeros(readings)
    error = np.zeros(readings)
    for pp, f, ph in supply_tones(dist, seed):
        a = sens_at(ratio, f) * pp / 2 / (2 * math.pi * f) * abs(error_transfer(f, lp))
        w = 2 * math.pi * f
        held = sens_at(ratio, f) * COUNT * k_res * pp / 2
        mean_in_window = (np.cos(w * start + ph) - np.cos(w * (start + window) + ph)) / (w * window)
        truth_var += a ** 2 / 2
        sampled += a * np.sin(w * start + ph)
        error += k_path * pp / 2 * np.sin(w * start + ph) + held * mean_in_window
    for pk, f in dist.refmod:
        a = pk * abs(error_transfer(f, lp))
        truth_var += a ** 2 / 2
        sampled += a * np.sin(2 * math.pi * f * start)
    if truth_var <= 0:
        raise ParameterError("the self-test case has no disturbance")
    counts = np.floor((sampled + error) / k_res + rng.uniform(0, 1, readings))
    read = np.std(counts * k_res)
    truth = math.sqrt(truth_var)
    return 100 * max(abs(read * (1 + s * cal_error) - truth) for s in (-1, 1)) / truth


# self-test

def kres(c, kf, ip2):
    return c / (kf * ip2 * COUNT)


def ist_code(kres_by_code):
    inside = [c for c, k in enumerate(kres_by_code) if KRES_WINDOW[0] <= k <= KRES_WINDOW[1]]
    if inside:
        return min(inside, key=lambda c: abs(kres_by_code[c] - KRES_AIM))
    return min(range(len(kres_by_code)), key=lambda c: abs(math.log(kres_by_code[c] / KRES_AIM)))


def held_error(sens, k, count=COUNT):
    return sens * count * k


# CP1 range code, as the Kvco reading chooses it

def kvco_read(kvco, step_held, step_read):
    return kvco * step_held / step_read


def icp_wanted_n16(fc_target, r, kvco):
    return 2 * math.pi * fc_target * 16 / (r * kvco)


def icp_code(wanted, icp_n16):
    return int(np.argmin([abs(math.log(i / wanted)) for i in icp_n16]))


# parameter file

TOP = {"temp_c": "temp", "fref_hz": "pos", "r_ohm": "pos", "c1_f": "pos", "c2_f": "pos",
       "f_reg_hz": "pos", "gain_spread": "fraction", "ring_pn_1mhz_dbc_hz": "dbc",
       "ring_pn_carrier_hz": "pos", "ring_flicker_corner_hz": "nonneg", "reg_noise_v_rthz": "nonneg",
       "cp_noise_a_rthz": "nonneg", "ref_jitter_ps": "nonneg", "div_jitter_ps": "nonneg",
       "ck_path_ps_per_mv": "nonneg", "st_path_ps_per_mv": "nonneg", "st_cal_error_pct": "nonneg",
       "ip2_a": "poslist", "ratios": "list"}
LAW = {"icp_n16_a": "poslist", "fc_target_hz": "pos", "preset_step_held_v": "pos",
       "preset_step_read_v": "pos"}
TEXT = {"corner", "note"}
RATIO = {"n": "ratio", "kvco_hz_per_v": "pos", "supply_sens_per_v": "nonneg",
         "supply_sens_dc_per_v": "nonneg"}
RATIO_ENDS = {"kvco_ends_hz_per_v": "poslist", "supply_sens_points": "points"}


def number(x):
    return isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)


def integer(x):
    return isinstance(x, int) and not isinstance(x, bool)


KINDS = {
    "pos": (lambda x: number(x) and x > 0, "a positive number"),
    "nonneg": (lambda x: number(x) and x >= 0, "a number >= 0"),
    "fraction": (lambda x: number(x) and 0 <= x < 1, "a fraction from 0 to below 1"),
    "temp": (lambda x: number(x) and x > -273.15, "a temperature in C"),
    "dbc": (lambda x: number(x) and x <= 0, "a level in dBc/Hz"),
    "ratio": (lambda x: integer(x) and x > 0, "a positive integer"),
    "code": (lambda x: integer(x) and x >= 0, "an integer >= 0"),
    "poslist": (lambda x: isinstance(x, list) and len(x) > 0 and all(number(v) and v > 0 for v in x),
                "a list of positive numbers"),
    "list": (lambda x: isinstance(x, list) and len(x) > 0, "a list of ratio entries"),
    "points": (lambda x: isinstance(x, list) and len(x) > 0
               and all(isinstance(p, list) and len(p) == 2 and all(number(v) and v > 0 for v in p) for p in x)
               and len({p[0] for p in x}) == len(x), "a list of [frequency, value] pairs, positive, no frequency twice"),
    "text": (lambda x: isinstance(x, str), "text"),
}


def check_keys(where, got, required, optional):
    if not isinstance(got, dict):
        raise ParameterError(f"{where} is not an object")
    for key in required:
        if key not in got:
            raise ParameterError(f"{where}: missing key {key}")
    for key, value in got.items():
        kind = required.get(key, optional.get(key))
        if kind is None:
            raise ParameterError(f"{where}: unknown key {key}")
        test, text = KINDS[kind]
        if not test(value):
            raise ParameterError(f"{where}: {key} = {json.dumps(value)} is not {text}")


def check(p):
    has_law = isinstance(p, dict) and "icp_n16_a" in p
    check_keys("parameters", p, {**TOP, **(LAW if has_law else {})},
               {**{key: "text" for key in TEXT}, "reg_noise_points": "points"})
    codes = len(p["icp_n16_a"]) if has_law else 0
    seen = set()
    for i, ratio in enumerate(p["ratios"]):
        where = f"ratios[{i}]"
        if has_law:
            check_keys(where, ratio, RATIO, {**RATIO_ENDS, "icp_code": "code"})
            if ratio.get("icp_code", 0) >= codes:
                raise ParameterError(f"{where}: icp_code = {ratio['icp_code']} is not a code of icp_n16_a")
        else:
            check_keys(where, ratio, {**RATIO, "icp_a": "pos"}, RATIO_ENDS)
        if ratio["n"] in seen:
            raise ParameterError(f"{where}: N = {ratio['n']} given twice")
        seen.add(ratio["n"])


def load(path):
    try:
        with open(path, encoding="utf-8") as fh:
            p = json.load(fh)
    except OSError as err:
        raise ParameterError(f"cannot read the file ({err.strerror})")
    except (json.JSONDecodeError, UnicodeDecodeError) as err:
        raise ParameterError(f"not JSON ({err})")
    check(p)
    return p


# the budget at one corner

def budget(p, dist=None, seed=1):
    temp_k = p["temp_c"] + 273.15
    tref = 1 / p["fref_hz"]
    c = p["c1_f"] + p["c2_f"]
    spread = sorted({1 - p["gain_spread"], 1.0, 1 + p["gain_spread"]})
    f = np.geomspace(*RJ_BAND, 4001)
    out, rows = {}, []
    supply_case = dist or Disturbance([(RIPPLE_PP, RIPPLE_F)], [], None)
    st_cases = {"custom": dist} if dist else {k: Disturbance(*v) for k, v in ST_CASES.items()}

    for ratio in sorted(p["ratios"], key=lambda x: x["n"]):
        n, kvco = ratio["n"], ratio["kvco_hz_per_v"]
        row = {"n": n}
        if "icp_n16_a" in p:
            law = p["icp_n16_a"]
            if "icp_code" in ratio:
                code = ratio["icp_code"]
            else:
                kr = kvco_read(kvco, p["preset_step_held_v"], p["preset_step_read_v"])
                code = icp_code(icp_wanted_n16(p["fc_target_hz"], p["r_ohm"], kr), law)
                row["kvco_read"] = kr
            row["icp_code"] = code
            row["icp_at_end"] = int(code in (0, len(law) - 1))
            icp = law[code] * n / 16
        else:
            icp = ratio["icp_a"]
        row["icp"] = icp

        def loop(gain, k=kvco):
            return Loop(n, icp * gain, k, p["r_ohm"], p["c1_f"], p["c2_f"], tref, p["f_reg_hz"])

        cases = [loop(g, k) for g in spread for k in [kvco] + ratio.get("kvco_ends_hz_per_v", [])]
        row["fc"] = min(crossover(lp) for lp in cases)
        row["f3db"] = max(f_3db(lp) for lp in cases)
        row["pm"] = min(phase_margin(lp) for lp in cases)

        lp = loop(1.0)
        row["supply_pp"] = disturbance_pp(lp, ratio, p["ck_path_ps_per_mv"] * 1e-9, supply_case, seed)
        row["rj"] = {
            "r": rms(f, psd_r(f, lp, temp_k)),
            "reg": rms(f, psd_reg(f, lp, p.get("reg_noise_points", p["reg_noise_v_rthz"]))),
            "ring": rms(f, psd_ring(f, lp, p["ring_pn_1mhz_dbc_hz"], p["ring_flicker_corner_hz"],
                                    p["ring_pn_carrier_hz"])),
            "cp": rms(f, psd_cp(f, lp, p["cp_noise_a_rthz"])),
            "ref": rms(f, psd_edge(f, lp, p["ref_jitter_ps"] * 1e-12)),
            "div": rms(f, psd_edge(f, lp, p["div_jitter_ps"] * 1e-12)),
        }
        row["rj_total"] = math.sqrt(sum(v ** 2 for v in row["rj"].values()))

        kres_by_code = [kres(c, kvco_f(lp), ip2) for ip2 in p["ip2_a"]]
        row["ist_code"] = ist_code(kres_by_code)
        row["kres"] = kres_by_code[row["ist_code"]]
        row["kres_in_window"] = int(KRES_WINDOW[0] <= row["kres"] <= KRES_WINDOW[1])
        row["held"] = held_error(ratio["supply_sens_dc_per_v"], row["kres"])
        row["held_noreg"] = held_error(kvco_f(lp), row["kres"])
        row["st"] = {name: selftest_error(lp, ratio, row["kres"], p["st_path_ps_per_mv"] * 1e-9,
                                          p["st_cal_error_pct"] / 100, case, seed)
                     for name, case in st_cases.items()}
        rows.append(row)

    worst_rj = max(rows, key=lambda x: x["rj_total"])
    out["pm_min_deg"] = min(x["pm"] for x in rows)
    out["bw_min_mhz"] = min(x["fc"] for x in rows) / 1e6
    out["bw_max_mhz"] = max(x["f3db"] for x in rows) / 1e6
    out["supply_jitter_pp_ps"] = max(x["supply_pp"] for x in rows) * 1e12
    out["rj_rms_ps"] = worst_rj["rj_total"] * 1e12
    out["rj_ratio"] = worst_rj["n"]
    for source, value in worst_rj["rj"].items():
        out[f"rj_{source}_ps"] = value * 1e12
    out["st_error_pct"] = max(max(x["st"].values()) for x in rows)
    for name in st_cases:
        out[f"st_error_pct_{name}"] = max(x["st"][name] for x in rows)
    out["st_kres_ps"] = max(x["kres"] for x in rows) * 1e12
    out["held_error_ps_per_mv"] = max(x["held"] for x in rows) * 1e9
    out["held_error_noreg_ps_per_mv"] = max(x["held_noreg"] for x in rows) * 1e9
    out["st_kres_in_window"] = min(x["kres_in_window"] for x in rows)
    if "icp_n16_a" in p:
        out["icp_at_end_any"] = max(x["icp_at_end"] for x in rows)
    out["r_noise_nv_rthz"] = r_thermal(p["r_ohm"], temp_k) * 1e9

    for x in rows:
        n = x["n"]
        if "icp_code" in x:
            out[f"icp_code_n{n}"] = x["icp_code"]
            out[f"icp_at_end_n{n}"] = x["icp_at_end"]
        if "kvco_read" in x:
            out[f"kvco_read_mhz_per_v_n{n}"] = x["kvco_read"] / 1e6
        out[f"icp_ua_n{n}"] = x["icp"] * 1e6
        out[f"fc_mhz_n{n}"] = x["fc"] / 1e6
        out[f"f3db_mhz_n{n}"] = x["f3db"] / 1e6
        out[f"pm_deg_n{n}"] = x["pm"]
        out[f"supply_jitter_pp_ps_n{n}"] = x["supply_pp"] * 1e12
        out[f"rj_rms_ps_n{n}"] = x["rj_total"] * 1e12
        out[f"ist_code_n{n}"] = x["ist_code"]
        out[f"kres_ps_n{n}"] = x["kres"] * 1e12
        out[f"kres_in_window_n{n}"] = x["kres_in_window"]
        out[f"st_error_pct_n{n}"] = max(x["st"].values())
    return out


def tone_arg(text, what):
    try:
        value, freq = (float(x) for x in text.split("@"))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{what} {text!r} is not VALUE@HZ")
    if not (value > 0 and freq > 0 and math.isfinite(value) and math.isfinite(freq)):
        raise argparse.ArgumentTypeError(f"{what} {text!r}: value and frequency must be positive")
    return value, freq


def main(argv):
    parser = argparse.ArgumentParser(prog="budget.py", description="Loop and noise budget at one corner.")
    parser.add_argument("params", metavar="PARAMS.json")
    parser.add_argument("--ripple", action="append", default=[], metavar="PP@HZ",
                        type=lambda x: tone_arg(x, "ripple"), help="supply tone, V peak-to-peak at Hz")
    parser.add_argument("--refmod", action="append", default=[], metavar="PK@HZ",
                        type=lambda x: tone_arg(x, "refmod"), help="reference phase modulation, s peak at Hz")
    parser.add_argument("--supply-noise", metavar="RMS@HZ", type=lambda x: tone_arg(x, "supply noise"),
                        help="random supply noise, V rms, flat up to a bandwidth in Hz")
    parser.add_argument("--seed", type=int, default=1, help="seed of the noise, the waits and the counter phase")
    args = parser.parse_args(argv[1:])
    dist = None
    if args.ripple or args.refmod or args.supply_noise:
        noise = (*args.supply_noise, args.seed) if args.supply_noise else None
        dist = Disturbance(args.ripple, args.refmod, noise)
    try:
        out = budget(load(args.params), dist, args.seed)
    except ParameterError as err:
        print(f"budget: {args.params}: {err}", file=sys.stderr)
        return 2
    for name, value in out.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

"""The self-test's accuracy read by the real-number model: pll_ctrl closed around model/macro.sv under a
disturbance, the run's sums turned into the rms reading as software computes it (kRES x sigma(N)), and
that reading set against the model's true jitter at the PFD inputs."""
import argparse
import json
import math
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FREF = 62.5e6
RIPPLE_PP = 0.040
REFMOD_PK = 20e-12

# the specification's cases: (supply tones V p-p at Hz, reference modulation s peak at Hz)
CASES = {"ripple_1mhz": ([(RIPPLE_PP, 1e6)], []),
         "ripple_10mhz": ([(RIPPLE_PP, 10e6)], []),
         "ripple_7p8125mhz": ([(RIPPLE_PP, 7.8125e6)], []),
         "refmod_10mhz": ([], [(REFMOD_PK, 10e6)])}

# run length by count: 24 rounds of 2048-cycle readings (144 readings in all, about 0.4 M reference cycles)
READINGS = 24
LENGTH = 2048
TRUTH_CYCLES = 8192      # closed-loop reference cycles over which the true jitter is taken
SETTLE_CYCLES = 1024     # after the disturbance starts
DISTURBANCE_FROM_US = 250.0
RATIO = 16
CASE_SECONDS = 1800     # a guard against a hung simulator only; the run itself is limited by count

SUPPLY_KEYS = ("ck_path_ps_per_mv", "st_path_ps_per_mv")


class AccuracyError(Exception):
    pass


def tone(text, what):
    """VALUE@HZ, both positive."""
    try:
        value, hz = (float(x) for x in text.split("@"))
    except ValueError:
        raise AccuracyError(f"{what} {text!r} is not VALUE@HZ")
    if not (value > 0 and hz > 0 and math.isfinite(value) and math.isfinite(hz)):
        raise AccuracyError(f"{what} {text!r}: value and frequency must be positive")
    return value, hz


def supply_lines(params):
    """The budget parameter file's supply figures under macro.sv's keys: the ck and DL1 paths' ps/mV and
    each ratio's sensitivity points (its 10 MHz figure alone where it gives no points)."""
    lines = [f"{key} = {params[key]:.6g}" for key in SUPPLY_KEYS]
    for ratio in sorted(params["ratios"], key=lambda r: r["n"]):
        points = ratio.get("supply_sens_points") or [[10e6, ratio["supply_sens_per_v"]]]
        lines += [f"supply_sens_n{ratio['n']} = {max(s, 1e-9):.6g} {f:.6g}" for f, s in sorted(points)]
    return lines


def disturbance_lines(ripple=(), refmod=(), noise=None, seed=1):
    lines = [f"ripple = {pp:.6g} {hz:.8g}" for pp, hz in ripple]
    lines += [f"refmod = {pk:.6g} {hz:.8g}" for pk, hz in refmod]
    if noise:
        lines.append(f"supply_noise = {noise[0]:.6g} {noise[1]:.8g}")
    lines.append(f"seed = {seed}")
    return lines


def parameter_file(folder):
    """macro.params of a model bench run, completed with the supply figures of the same run's params.json
    where the run wrote none (runs before the disturbance keys)."""
    folder = Path(folder)
    try:
        text = (folder / "macro.params").read_text()
        params = json.loads((folder / "params.json").read_text())
    except OSError as err:
        raise AccuracyError(f"{folder}: {err.strerror}: {err.filename}")
    except json.JSONDecodeError as err:
        raise AccuracyError(f"{folder}/params.json: not JSON ({err})")
    lines = text.rstrip("\n").split("\n")
    keys = {line.split("=")[0].strip() for line in lines if "=" in line and not line.startswith("#")}
    if not keys & {"supply_sens_n13", "supply_sens_n16", *SUPPLY_KEYS}:
        try:
            lines += ["# supply figures from params.json of the same run"] + supply_lines(params)
        except (KeyError, TypeError) as err:
            raise AccuracyError(f"{folder}/params.json: no supply figure {err}")
    return lines


def sources():
    packages = sorted((ROOT / "rtl").glob("*_pkg.sv"))
    rtl = packages + sorted(set((ROOT / "rtl").glob("*.sv")) - set(packages))
    return rtl + [ROOT / "model" / "macro.sv", ROOT / "model" / "accuracy_tb.sv"]


def compile_bench(work):
    iverilog = shutil.which("iverilog")
    if iverilog is None:
        raise AccuracyError("iverilog is not on PATH")
    image = Path(work).resolve() / "accuracy_tb.vvp"
    done = subprocess.run([iverilog, "-g2012", "-o", str(image)] + [str(s) for s in sources()],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise AccuracyError("the accuracy bench does not compile:\n" + done.stdout + done.stderr)
    return image


def figures(text):
    """name = number lines of the bench's output."""
    return {m.group(1): float(m.group(2))
            for m in re.finditer(r"^(\w+) = (-?[0-9.]+(?:e[-+]?\d+)?)$", text, re.M)}


NEEDED = ("truth_sigma_ps", "truth_mean_ps", "run_done", "run_errors", "readings_taken", "sum_1", "sum_2",
          "sum_n", "squares_n")


def reading(got, ratio, readings):
    """The rms reading as software takes it from the sums: kRES = Tref x R / (N (SUM_2 - SUM_1)), sigma(N)
    from SUM_N and SQUARES_N over the R readings, and the error against the truth in per cent. A run that
    did not end with all its readings gives no reading."""
    for key in ("locked_through_truth", "model_violations"):
        if key not in got:
            raise AccuracyError(f"the bench printed no {key}")
    if got["locked_through_truth"] != 1:
        return {"no_reading": "pll_ctrl lost lock under the disturbance (lock is judged on the +-50 ps window)",
                "model_violations": got["model_violations"]}
    missing = [k for k in NEEDED if k not in got]
    if missing:
        raise AccuracyError(f"the bench printed no {', '.join(missing)}")
    out = {k: got[k] for k in NEEDED + ("model_violations", "ready_us", "ist") if k in got}
    whole = got["run_done"] == 1 and got["run_errors"] == 0 and got["readings_taken"] == 6 * readings
    if not whole:
        out["no_reading"] = (f"the run ended with done {int(got['run_done'])}, errors "
                             f"{int(got['run_errors']):05b}, {int(got['readings_taken'])} of {6 * readings} readings")
        return out
    calibration = got["sum_2"] - got["sum_1"]
    if calibration <= 0:
        out["no_reading"] = "SUM_2 is not above SUM_1"
        return out
    kres = 1 / FREF / ratio * readings / calibration
    mean = got["sum_n"] / readings
    variance = max(got["squares_n"] / readings - mean ** 2, 0.0)
    out["kres_ps"] = kres * 1e12
    out["sigma_counts"] = math.sqrt(variance)
    out["reading_ps"] = kres * math.sqrt(variance) * 1e12
    if not got["truth_sigma_ps"] > 0:
        raise AccuracyError("the model's true jitter is zero: no disturbance reached the loop")
    out["st_error_pct"] = 100 * abs(out["reading_ps"] - got["truth_sigma_ps"]) / got["truth_sigma_ps"]
    return out


def run_case(folder, work, ripple=(), refmod=(), noise=None, seed=1, ratio=RATIO, readings=READINGS,
             length=LENGTH, image=None, st_seed=None):
    """One disturbance: returns the bench's figures and the reading (st_error_pct, or no_reading)."""
    if not (ripple or refmod or noise):
        raise AccuracyError("no disturbance given")
    if ratio not in (13, 14, 15, 16):
        raise AccuracyError(f"ratio {ratio} is not 13 to 16")
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    lines = parameter_file(folder) + disturbance_lines(ripple, refmod, noise, seed)
    lines.append(f"disturbance_from_us = {DISTURBANCE_FROM_US}")
    params = work / "case.params"
    params.write_text("\n".join(lines) + "\n")
    image = image or compile_bench(work)
    vvp = shutil.which("vvp")
    if vvp is None:
        raise AccuracyError("vvp is not on PATH")
    command = [vvp, "-n", str(image), f"+macro_params={params}", f"+ratio={ratio}", f"+readings={readings}",
               f"+length={length}", f"+truth_cycles={TRUTH_CYCLES}", f"+settle_cycles={SETTLE_CYCLES}"]
    if st_seed is not None:
        command.append(f"+st_seed={st_seed}")
    try:
        done = subprocess.run(command, cwd=work, capture_output=True, text=True, timeout=CASE_SECONDS)
    except subprocess.TimeoutExpired:
        raise AccuracyError(f"the case ran beyond {CASE_SECONDS} s")
    text = done.stdout + done.stderr
    (work / "run.log").write_text(text)
    if "accuracy: not ready" in text:
        raise AccuracyError(f"pll_ctrl not ready in the quiet model before {DISTURBANCE_FROM_US} us")
    if done.returncode != 0 or "$finish called" not in text:
        raise AccuracyError(f"vvp failed (see {work / 'run.log'})")
    return reading(figures(text), ratio, readings)


def run_cases(folder, work, ratio=RATIO, readings=READINGS, length=LENGTH, seed=1, workers=2):
    """The specification's four cases, side by side."""
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    image = compile_bench(work)

    def one(name):
        ripple, refmod = CASES[name]
        return name, run_case(folder, work / name, ripple, refmod, None, seed, ratio, readings, length, image)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return dict(pool.map(one, CASES))


def report(results, prefix="st_"):
    """Lines name = value for the cases; the worst error only when every case gave a reading."""
    lines, notes = [], []
    for name, got in results.items():
        if "st_error_pct" in got:
            lines.append(f"{prefix}error_pct_{name} = {got['st_error_pct']:.2f}")
            lines.append(f"{prefix}reading_ps_{name} = {got['reading_ps']:.2f}")
        else:
            notes.append(f"note: {name} gave no reading: {got['no_reading']}")
        if "truth_sigma_ps" in got:
            lines.append(f"{prefix}truth_ps_{name} = {got['truth_sigma_ps']:.2f}")
    if results and all("st_error_pct" in got for got in results.values()):
        lines.insert(0, f"{prefix}error_pct = {max(got['st_error_pct'] for got in results.values()):.2f}")
    lines.append(f"{prefix}cases_unread = {sum('st_error_pct' not in got for got in results.values())}")
    return lines, notes


def main(argv):
    parser = argparse.ArgumentParser(prog="accuracy.py", description=__doc__.split("\n\n")[0])
    parser.add_argument("folder", help="a model bench run's folder (macro.params and params.json)")
    parser.add_argument("--ripple", action="append", default=[], metavar="PP@HZ", help="supply tone, V p-p")
    parser.add_argument("--refmod", action="append", default=[], metavar="PK@HZ",
                        help="reference phase modulation, s peak")
    parser.add_argument("--supply-noise", metavar="RMS@HZ", help="random supply noise, V rms, flat to a bandwidth")
    parser.add_argument("--seed", type=int, default=1, help="seed of the supply noise")
    parser.add_argument("--st-seed", type=int, help="ST_SEED, the wait LFSR's seed (pll_ctrl's reset value if not given)")
    parser.add_argument("--cases", action="store_true", help="the specification's four cases")
    parser.add_argument("--ratio", type=int, default=RATIO)
    parser.add_argument("--readings", type=int, default=READINGS, help="ST_READINGS, rounds")
    parser.add_argument("--length", type=int, default=LENGTH, help="ST_LENGTH, reference cycles")
    parser.add_argument("--work", default=str(ROOT / "build" / "accuracy"), help="folder for the runs")
    args = parser.parse_args(argv[1:])
    try:
        if args.cases:
            results = run_cases(args.folder, args.work, args.ratio, args.readings, args.length, args.seed)
        else:
            ripple = [tone(x, "ripple") for x in args.ripple]
            refmod = [tone(x, "refmod") for x in args.refmod]
            noise = tone(args.supply_noise, "supply noise") if args.supply_noise else None
            results = {"custom": run_case(args.folder, args.work, ripple, refmod, noise, args.seed, args.ratio,
                                          args.readings, args.length, st_seed=args.st_seed)}
    except AccuracyError as err:
        print(f"accuracy: {err}", file=sys.stderr)
        return 2
    for name, got in results.items():
        for key, value in got.items():
            print(f"{name}.{key} = {value}")
    lines, notes = report(results)
    print("\n".join(lines + notes))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

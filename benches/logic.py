#!/usr/bin/env python3
"""Logic bench: pll_ctrl closed around the real-number macro model in Icarus, case by case.

Prints each case's failures and `failures = N` (logic.failures). Exits non-zero only when the
bench cannot run: a missing tool or a compile error. A case that crashes or prints no result
counts as one failure.
"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# packages first: Icarus needs them compiled before the modules that import them
PACKAGES = sorted((ROOT / "rtl").glob("*_pkg.sv"))
RTL = PACKAGES + sorted(set((ROOT / "rtl").glob("*.sv")) - set(PACKAGES))
SOURCES = RTL + [ROOT / "model" / "macro.sv", ROOT / "tests" / "logic" / "pll_ctrl_tb.sv"]

# case name, plusargs for the model
CASES = [
    ("reset", []),
    ("start_n13", []),
    ("start_n14", []),
    ("start_n15", []),
    ("start_n16", []),
    ("divider_limit", ["+band0_mhz=1954", "+div_fmax_mhz=1212"]),
    ("kvco_out", ["+kvco_per_v=1.5"]),
    ("band_above_vmid", ["+band0_mhz=950"]),
    ("band_out", ["+band0_mhz=800"]),
    ("kres_out", ["+ip2_scale=0.25"]),
    ("reference_stop", []),
    ("self_test", ["+pump_mismatch_pct=-5.7"]),
]

CASE_SECONDS = 240


def need(tool):
    path = shutil.which(tool)
    if path is None:
        sys.exit(f"logic: {tool} is not on PATH")
    return path


def compile_bench(work):
    """pll_ctrl's testbench with the model, compiled into work; returns the image's path."""
    iverilog = need("iverilog")
    for source in SOURCES:
        if not source.is_file():
            sys.exit(f"logic: {source} is missing")
    image = Path(work) / "pll_ctrl_tb.vvp"
    compiled = subprocess.run([iverilog, "-g2012", "-o", str(image)] + [str(s) for s in SOURCES],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        sys.stderr.write(compiled.stdout + compiled.stderr)
        sys.exit("logic: the bench does not compile")
    return str(image)


def main():
    vvp, yosys = need("vvp"), need("yosys")
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "bench"))
    work.mkdir(parents=True, exist_ok=True)
    image = compile_bench(work)

    failures = 0
    for name, plusargs in CASES:
        log = work / f"{name}.log"
        try:
            run = subprocess.run([vvp, "-n", image, f"+case={name}"] + plusargs, cwd=work,
                                 capture_output=True, text=True, timeout=CASE_SECONDS)
            text = run.stdout + run.stderr
        except subprocess.TimeoutExpired as expired:
            text = (expired.stdout or b"").decode() if isinstance(expired.stdout, bytes) else (expired.stdout or "")
            text += f"\nlogic: case {name} timed out after {CASE_SECONDS} s\n"
        log.write_text(text)
        for line in text.splitlines():
            if line.startswith(("FAIL", "macro:")) or re.match(r"^(start-up|ratio write|divider limit|band above vmid|self-test|ref stop|transfer)", line):
                print(f"  {line}")
        found = re.search(rf"^case {re.escape(name)} failures = (\d+)$", text, re.M)
        if found is None:
            print(f"case {name}: no result (crash or time-out), counted as one failure")
            failures += 1
        else:
            print(f"case {name}: {found.group(1)} failures")
            failures += int(found.group(1))

    # the RTL must synthesise as it is written
    synth_log = work / "synth.log"
    synth = subprocess.run([yosys, "-q", "-l", str(synth_log), "-p",
                            "read_slang " + " ".join(str(s) for s in RTL)
                            + "; synth -top pll_ctrl; stat"],
                           capture_output=True, text=True)
    if synth.returncode != 0:
        print("case synthesis: yosys failed, counted as one failure")
        sys.stdout.write(synth.stdout + synth.stderr)
        failures += 1
    else:
        print("case synthesis: 0 failures")

    print(f"failures = {failures}")


if __name__ == "__main__":
    main()

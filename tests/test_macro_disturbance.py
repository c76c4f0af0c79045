import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import accuracy  # noqa: E402

SENSITIVITY = "".join(f"supply_sens_n{n} = 0.5 1e6\nsupply_sens_n{n} = 0.4 1e7\n" for n in (13, 14, 15, 16))


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed")
    return accuracy.compile_bench(tmp_path_factory.mktemp("macro"))


def start(image, tmp_path, text, *plusargs):
    path = tmp_path / "case.params"
    path.write_text(text)
    return subprocess.run(["vvp", "-n", str(image), f"+macro_params={path}", "+truth_cycles=64", "+readings=1",
                           "+length=64", *plusargs], capture_output=True, text=True, timeout=300)


def test_plusarg_lists_and_file_lines_are_applied(image, tmp_path):
    run = start(image, tmp_path, SENSITIVITY + "ripple = 0.001 2e6\ndisturbance_from_us = 250\n",
                "+ripple=0.002@1e7,0.0003@3e6", "+refmod=5e-12@2e6", "+supply_noise=0.0002@2e7", "+noise_tones=4",
                "+seed=3")
    shown = [line for line in run.stdout.splitlines() if line.startswith("disturbance:")]
    assert shown == ["disturbance: supply tone 0.001 V p-p at 2e+06 Hz",
                     "disturbance: supply tone 0.002 V p-p at 1e+07 Hz",
                     "disturbance: supply tone 0.0003 V p-p at 3e+06 Hz",
                     "disturbance: reference modulation 5e-12 s peak at 2e+06 Hz",
                     "disturbance: supply noise 0.0002 V rms to 2e+07 Hz, 4 tones, seed 3"]
    got = accuracy.figures(run.stdout)
    assert got["locked_through_truth"] == 1 and got["truth_sigma_ps"] > 0


def test_supply_tone_without_sensitivity_stops(image, tmp_path):
    run = start(image, tmp_path, "supply_sens_n16 = 0.5 1e6\n", "+ripple=0.02@1e7")
    assert "no supply_sens_n13 points" in run.stdout + run.stderr and "ready_us" not in run.stdout


@pytest.mark.parametrize("plusarg", ["+ripple=0.02x1e7", "+refmod=5e-12", "+supply_noise=@1e6"])
def test_malformed_plusarg_stops(image, tmp_path, plusarg):
    run = start(image, tmp_path, SENSITIVITY, plusarg)
    assert "is not VALUE@HZ" in run.stdout + run.stderr and "ready_us" not in run.stdout


@pytest.mark.parametrize("line, message", [("ripple = 0.02 0\n", "needs a frequency above zero"),
                                           ("supply_sens_n16 = 0.4 1e7\n", "given twice"),
                                           ("sway = 0.02 1e6\n", "unknown key sway")])
def test_bad_file_line_stops(image, tmp_path, line, message):
    run = start(image, tmp_path, SENSITIVITY + line)
    assert message in run.stdout + run.stderr and "ready_us" not in run.stdout

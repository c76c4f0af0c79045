import os
import subprocess
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def setup(**env):
    t0 = time.monotonic()
    run = subprocess.run(["bash", "scripts/setup.sh"], cwd=ROOT, capture_output=True, text=True,
                         env={**os.environ, "SETUP_NO_INSTALL": "1", **env}, timeout=60)
    return run, time.monotonic() - t0


def test_both_commands_set_up_first():
    for target in ("all", "test"):
        env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS")}
        plan = subprocess.run(["make", "-n", "--no-print-directory", target], cwd=ROOT, capture_output=True,
                              text=True, check=True, env=env)
        first = next(line for line in plan.stdout.splitlines() if line.strip() and not line.startswith("make"))
        assert "scripts/setup.sh" in first, f"make {target} starts with {first!r}"


def test_this_machine_is_set_up():
    run, _ = setup()
    assert run.returncode == 0, run.stderr


def test_missing_module_stops_within_seconds():
    run, seconds = setup(SETUP_MODULES="numpy nomodule_for_setup")
    assert run.returncode != 0
    assert "lacks the Python modules: nomodule_for_setup (" in run.stderr
    assert seconds < 10


def test_missing_tool_is_named():
    run, _ = setup(SETUP_TOOLS="ngspice notool_for_setup")
    assert run.returncode != 0
    assert "notool_for_setup is not on PATH" in run.stderr

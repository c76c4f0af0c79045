import json
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import accuracy  # noqa: E402

TYPICAL = ROOT / "model" / "params_typical.json"


def params():
    return json.loads(TYPICAL.read_text())


def run_folder(tmp_path, extra=""):
    (tmp_path / "params.json").write_text(TYPICAL.read_text())
    (tmp_path / "macro.params").write_text("# a run\nr_kohm = 4.7\nvmid = 0.82\n" + extra)
    return tmp_path


# disturbance arguments

def test_tone_reads_value_at_frequency():
    assert accuracy.tone("0.04@1e6", "ripple") == (0.04, 1e6)
    assert accuracy.tone("20e-12@7.8125e6", "refmod") == (20e-12, 7.8125e6)


@pytest.mark.parametrize("text", ["0.04", "0.04@", "@1e6", "a@1e6", "0.04@1e6@2", "-0.04@1e6", "0.04@0",
                                  "nan@1e6", "0.04@inf"])
def test_tone_refuses_bad_text(text):
    with pytest.raises(accuracy.AccuracyError):
        accuracy.tone(text, "ripple")


def test_disturbance_lines_one_line_a_tone():
    lines = accuracy.disturbance_lines([(0.04, 1e6), (0.02, 7.8125e6)], [(20e-12, 10e6)], (0.005, 20e6), 7)
    assert lines == ["ripple = 0.04 1000000", "ripple = 0.02 7812500", "refmod = 2e-11 10000000",
                     "supply_noise = 0.005 20000000", "seed = 7"]


# supply figures under macro.sv's keys

def test_supply_lines_take_points_in_rising_frequency():
    p = params()
    p["ratios"][3]["supply_sens_points"] = [[10e6, 0.5], [1e3, 0.7], [1e6, 0.6]]
    lines = accuracy.supply_lines(p)
    assert lines[:2] == ["ck_path_ps_per_mv = 0.34", "st_path_ps_per_mv = 0.04"]
    assert [x for x in lines if x.startswith("supply_sens_n16")] == [
        "supply_sens_n16 = 0.7 1000", "supply_sens_n16 = 0.6 1e+06", "supply_sens_n16 = 0.5 1e+07"]


def test_supply_lines_fall_back_to_the_10mhz_figure():
    lines = accuracy.supply_lines(params())
    assert "supply_sens_n13 = 0.18 1e+07" in lines
    assert sum(x.startswith("supply_sens_n") for x in lines) == 4


def test_parameter_file_completes_an_older_run(tmp_path):
    lines = accuracy.parameter_file(run_folder(tmp_path))
    assert lines[:3] == ["# a run", "r_kohm = 4.7", "vmid = 0.82"]
    assert "ck_path_ps_per_mv = 0.34" in lines
    assert sum(x.startswith("supply_sens_n") for x in lines) == 4


def test_parameter_file_keeps_a_run_that_wrote_its_supply_keys(tmp_path):
    lines = accuracy.parameter_file(run_folder(tmp_path, "ck_path_ps_per_mv = 1.1\nsupply_sens_n16 = 0.5 1e+07\n"))
    assert lines.count("ck_path_ps_per_mv = 1.1") == 1
    assert not any(x.startswith("ck_path_ps_per_mv = 0.34") for x in lines)


def test_parameter_file_missing_file(tmp_path):
    (tmp_path / "params.json").write_text(TYPICAL.read_text())
    with pytest.raises(accuracy.AccuracyError, match="macro.params"):
        accuracy.parameter_file(tmp_path)


def test_parameter_file_bad_json(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "params.json").write_text("{")
    with pytest.raises(accuracy.AccuracyError, match="not JSON"):
        accuracy.parameter_file(folder)


# the bench's output and the reading

BENCH = """ready_us = 154.550
band = 6
truth_edges = 8192
truth_mean_ps = -2.1760
truth_sigma_ps = 20.0000
locked_through_truth = 1
run_done = 1
run_errors = 0
lol = 0
readings_taken = 24
ist = 3
sum_1 = 8000
sum_2 = 8400
sum_n = 8000
squares_n = 16000400
model_violations = 0
"""


def test_figures_reads_name_value_lines():
    got = accuracy.figures(BENCH + "macro: assertion at 1.0 us: text\nnoise = x\n")
    assert got["truth_mean_ps"] == -2.176 and got["sum_2"] == 8400 and "noise" not in got


def test_reading_as_software_computes_it():
    out = accuracy.reading(accuracy.figures(BENCH), 16, 4)
    kres = 16e-9 / 16 * 4 / 400
    assert math.isclose(out["kres_ps"], kres * 1e12)
    sigma = math.sqrt(16000400 / 4 - 2000 ** 2)
    assert math.isclose(out["sigma_counts"], sigma)
    assert math.isclose(out["reading_ps"], kres * sigma * 1e12)
    assert math.isclose(out["st_error_pct"], 100 * abs(kres * sigma * 1e12 - 20) / 20)


def test_reading_absent_when_the_run_is_short():
    out = accuracy.reading(accuracy.figures(BENCH.replace("readings_taken = 24", "readings_taken = 20")), 16, 4)
    assert "st_error_pct" not in out and "20 of 24" in out["no_reading"]


def test_reading_absent_when_lock_is_lost():
    out = accuracy.reading(accuracy.figures(BENCH.replace("locked_through_truth = 1", "locked_through_truth = 0")),
                           16, 4)
    assert "st_error_pct" not in out and "lost lock" in out["no_reading"]


def test_reading_refuses_a_missing_figure():
    with pytest.raises(accuracy.AccuracyError, match="sum_2"):
        accuracy.reading(accuracy.figures(BENCH.replace("sum_2 = 8400\n", "")), 16, 4)


def test_report_worst_only_when_every_case_read():
    read = {"st_error_pct": 5.0, "reading_ps": 21.0, "truth_sigma_ps": 20.0}
    lines, notes = accuracy.report({"a": read, "b": dict(read, st_error_pct=7.5)})
    assert lines[0] == "st_error_pct = 7.50" and "st_cases_unread = 0" in lines and not notes
    lines, notes = accuracy.report({"a": read, "b": {"no_reading": "lost lock"}})
    assert not any(x.startswith("st_error_pct = ") for x in lines)
    assert "st_cases_unread = 1" in lines and notes == ["note: b gave no reading: lost lock"]


def test_run_case_needs_a_disturbance(tmp_path):
    with pytest.raises(accuracy.AccuracyError, match="no disturbance"):
        accuracy.run_case(run_folder(tmp_path), tmp_path / "work")


def test_budget_lines_rename_the_linear_estimate():
    import model as bench
    text = bench.budget_lines("pm_min_deg = 41\nst_error_pct = 4.4\nst_error_pct_ripple_1mhz = 4.4\nst_kres_ps = 1.7")
    assert text.split("\n") == ["pm_min_deg = 41", "budget_st_error_pct = 4.4",
                                "budget_st_error_pct_ripple_1mhz = 4.4", "st_kres_ps = 1.7"]

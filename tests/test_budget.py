import copy
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import budget  # noqa: E402

SCRIPT = ROOT / "model" / "budget.py"
TYPICAL = ROOT / "model" / "params_typical.json"
CASES = ROOT / "tests" / "cases"
BAND = np.geomspace(10e3, 31e6, 4001)


def close(value, expected, rel=0.01):
    return abs(value - expected) <= rel * abs(expected)


def params(path=TYPICAL):
    return json.loads(Path(path).read_text())


def run(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)


def figures(stdout):
    out = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        out[name] = float(value)
    return out


# a loop too weak to act anywhere in the band, so 1 - H = 1 there, and a C2 too small to divide R's noise
def open_loop_ring(tref=16e-9, f_reg=math.inf):
    return budget.Loop(16, 1e-15, 3.7e9, 4700, 80e-12, 1e-18, tref, f_reg)


# second-order loop: G = a (1 + s b) / s^2, a = Icp Kvco / (N C1) = 2.5e13 /s^2, b = R C1 = 0.5 us.
# |G| = 1 gives wc^2 = (a^2 b^2 + sqrt(a^4 b^4 + 4 a^2)) / 2, so fc = 2.0141 MHz and PM = atan(wc b) = 81.02 deg.
# closed loop: wn = sqrt(a) = 5e6 /s, zeta = a b / (2 wn) = 1.25,
# f3db = fn sqrt(1 + 2 zeta^2 + sqrt((1 + 2 zeta^2)^2 + 1)) = 2.3022 MHz.
# a C2 of 1 aF puts fp far above the crossover.
def second_order(tref=0.0, f_reg=math.inf):
    return budget.Loop(16, 10e-6, 4e9, 5e3, 100e-12, 1e-18, tref, f_reg)


def test_second_order_crossover_and_margin():
    lp = second_order()
    assert close(budget.crossover(lp), 2.0141e6)
    assert close(budget.phase_margin(lp), 81.02)
    assert close(budget.f_3db(lp), 2.3022e6)


def test_sampling_delay_costs_its_phase_only():
    lp = second_order(tref=16e-9)
    assert close(budget.crossover(lp), 2.0141e6)
    # 360 deg x fc x Tref / 2 = 5.80 deg
    assert close(budget.phase_margin(lp), 81.02 - 5.80)


@pytest.mark.parametrize("lp", [second_order(16e-9, 20e6),
                                budget.Loop(16, 11e-6, 3.7e9, 4700, 80e-12, 2e-12, 16e-9, 60e6)])
def test_margin_equation_matches_open_loop_phase(lp):
    fc = budget.crossover(lp)
    assert abs(abs(budget.open_loop(fc, lp)) - 1) < 1e-9
    assert abs(budget.phase_margin(lp) - (180 + math.degrees(np.angle(budget.open_loop(fc, lp))))) < 1e-6


def test_regulator_pole_lowers_margin():
    assert budget.phase_margin(second_order(16e-9, 20e6)) < budget.phase_margin(second_order(16e-9)) - 5


def test_r_thermal_noise_at_398_k():
    # sqrt(4 k T R), 4.7 kOhm at 398 K
    assert close(budget.r_thermal(4700, 398), 10.164e-9)


def test_r_noise_above_the_loop():
    # far above fc and below fp: (Kvco/f) sqrt(4kTR) / (2 pi f), 3.7 /V, 4.7 kOhm, 300 K, 1 MHz
    lp = open_loop_ring()
    f = np.array([1e6])
    assert close(math.sqrt(budget.psd_r(f, lp, 300)[0]), 5.1964e-15)


def test_ring_noise_integrated():
    # 1/f^2 only, -100 dBc/Hz at 1 MHz on 1 GHz: 2 L (1 MHz)^2 (1/f1 - 1/f2) / (2 pi f0)^2 = (22.50 ps)^2
    lp = open_loop_ring()
    assert close(budget.rms(BAND, budget.psd_ring(BAND, lp, -100, 0, 1e9)), 22.504e-12)


def test_regulator_noise_integrated():
    # 10 nV/rtHz white at vreg, Kvco/f 3.7 /V: (Kvco/f v)^2 (1/f1 - 1/f2) / (4 pi^2) = (58.88 ps)^2
    lp = open_loop_ring()
    assert close(budget.kvco_f(lp), 3.7)
    assert close(budget.rms(BAND, budget.psd_reg(BAND, lp, 10e-9)), 58.878e-12)


def test_flicker_corner_adds_noise():
    lp = open_loop_ring()
    white = budget.rms(BAND, budget.psd_ring(BAND, lp, -100, 0, 1e9))
    assert budget.rms(BAND, budget.psd_ring(BAND, lp, -100, 1e6, 1e9)) > 1.5 * white


def test_pump_and_edge_noise_inside_the_loop():
    # at 10 kHz H = 1: the pump's i_n Tref / Icp, and white edge jitter as 2 sigma^2 Tref up to fref/2
    lp = budget.Loop(16, 10e-6, 3.7e9, 4700, 80e-12, 2e-12, 16e-9, 60e6)
    f = np.array([10e3, 40e6])
    assert close(math.sqrt(budget.psd_cp(f, lp, 1e-12)[0]), 1.6e-15)
    edge = budget.psd_edge(f, lp, 1e-12)
    assert close(math.sqrt(edge[0]), 1.7889e-16)
    assert edge[1] == 0


def test_supply_jitter_through_an_open_loop():
    # 0.035 /V x 40 mV / (2 pi 10 MHz) = 22.28 ps p-p, plus 0.1 ps/mV x 40 mV
    assert close(budget.supply_pp(open_loop_ring(), 0.035, 0.1e-9), 26.28e-12)


def test_kres_worked_examples():
    assert close(budget.kres(82e-12, 3.7, 0.90e-3), 1.503e-12)
    # design review DR3: 82 pF, 1.4 GHz/V at 1 GHz, 2 mA
    assert close(budget.kres(82e-12, 1.4, 2e-3), 1.787e-12)


def test_held_error_worked_example():
    # the original's example: 1 mV, 200 MHz/V at 1.25 GHz, 200 us at 78.125 MHz, 1 ps per count
    assert close(budget.held_error(200e6 / 1.25e9, 1e-12, count=15625) * 1e-3, 2.5e-12)


def test_ist_code_is_the_nearest_aim_within_the_window():
    assert budget.ist_code([2.4e-12, 1.75e-12, 1.45e-12]) == 2
    assert budget.ist_code([1.45e-12, 1.75e-12, 2.4e-12]) == 0
    # none inside: the nearest, and the window flag shows the miss
    assert budget.ist_code([2.6e-12, 2.4e-12, 2.2e-12]) == 2
    assert budget.ist_code([0.8e-12, 0.9e-12]) == 1
    assert budget.ist_code([0.5e-12, 2.1e-12]) == 1


def test_icp_code_is_the_nearest_current_in_ratio():
    assert budget.icp_code(14e-6, [10e-6, 13e-6, 16e-6]) == 1
    assert budget.icp_code(14e-6, [16e-6, 13e-6, 10e-6]) == 1
    assert budget.icp_code(30e-6, [10e-6, 13e-6, 16e-6]) == 2
    # above the geometric mean of 8 and 16 uA (11.31 uA), though nearer 8 uA in difference
    assert budget.icp_code(11.5e-6, [8e-6, 16e-6]) == 1


def two_ratios(order):
    p = params()
    by_n = {r["n"]: r for r in p["ratios"]}
    low, high = copy.deepcopy(by_n[13]), copy.deepcopy(by_n[16])
    low.update(kvco_hz_per_v=2.6e9, supply_sens_per_v=0.30)
    high.update(kvco_hz_per_v=4.6e9, supply_sens_per_v=0.10)
    p["ratios"] = [low, high] if order else [high, low]
    return p


def test_worst_over_ratios_in_both_orders():
    a, b = budget.budget(two_ratios(True)), budget.budget(two_ratios(False))
    assert a == b
    pm = (a["pm_deg_n13"], a["pm_deg_n16"])
    assert pm[0] != pm[1] and a["pm_min_deg"] == min(pm)
    assert a["bw_min_mhz"] == min(a["fc_mhz_n13"], a["fc_mhz_n16"])
    assert a["bw_max_mhz"] == max(a["f3db_mhz_n13"], a["f3db_mhz_n16"])
    sj = (a["supply_jitter_pp_ps_n13"], a["supply_jitter_pp_ps_n16"])
    assert sj[0] > sj[1] and a["supply_jitter_pp_ps"] == sj[0]
    rj = (a["rj_rms_ps_n13"], a["rj_rms_ps_n16"])
    assert rj[0] != rj[1] and a["rj_rms_ps"] == max(rj)
    kr = (a["kres_ps_n13"], a["kres_ps_n16"])
    assert kr[0] != kr[1] and a["st_kres_ps"] == max(kr)


def test_gain_spread_widens_both_ends():
    p = params()
    p["gain_spread"] = 0
    nominal = budget.budget(p)
    p["gain_spread"] = 0.2
    spread = budget.budget(p)
    assert spread["bw_min_mhz"] < 0.85 * nominal["bw_min_mhz"]
    assert spread["bw_max_mhz"] > 1.15 * nominal["bw_max_mhz"]


@pytest.mark.parametrize("ends", [[2.9e9, 4.4e9], [4.4e9, 2.9e9]])
def test_window_ends_widen_both_ends(ends):
    p = params()
    nominal = budget.budget(p)
    for ratio in p["ratios"]:
        ratio["kvco_ends_hz_per_v"] = ends
    wide = budget.budget(p)
    assert wide["bw_min_mhz"] < 0.95 * nominal["bw_min_mhz"]
    assert wide["bw_max_mhz"] > 1.05 * nominal["bw_max_mhz"]
    assert wide["rj_rms_ps"] == nominal["rj_rms_ps"]


def test_case_dr2_fails_margin_and_bandwidth():
    # this kept case is a loop that must fail, so phase_margin and bandwidth_high beyond their
    # limits are the expected answer. The review gives 4.60 MHz and 52.8 deg, and this budget
    # gives 4.58 MHz and 52.4 deg with the plan's 60 MHz regulator pole.
    result = run(CASES / "dr2_no_icp_code.json")
    assert result.returncode == 0, result.stderr
    out = figures(result.stdout)
    assert close(out["fc_mhz_n13"], 4.60)
    assert abs(out["pm_min_deg"] - 52.8) < 1.0
    assert out["pm_min_deg"] < 55
    assert out["bw_max_mhz"] > 4
    assert "icp_code_n13" not in out


def test_case_dr18_reads_kvco_low_and_fails_bandwidth():
    # this kept case is a loop that must fail, so an icp code two steps high and bandwidth_high
    # beyond its limit with the plan's +-20 % spread are the expected answer.
    result = run(CASES / "dr18_ladder_step.json")
    assert result.returncode == 0, result.stderr
    out = figures(result.stdout)
    assert out["icp_code_n13"] == 7
    assert out["icp_at_end_n13"] == 1
    assert close(out["bw_max_mhz"], 4.9, rel=0.02)
    assert out["bw_max_mhz"] > 4

    p = params(CASES / "dr18_ladder_step.json")
    p["preset_step_read_v"] = p["preset_step_held_v"]
    held = budget.budget(p)
    assert held["icp_code_n13"] == 5
    assert held["bw_max_mhz"] < 4


def test_typical_example_runs():
    result = run(TYPICAL)
    assert result.returncode == 0, result.stderr
    out = figures(result.stdout)
    for name in ("pm_min_deg", "bw_min_mhz", "bw_max_mhz", "supply_jitter_pp_ps", "rj_rms_ps",
                 "st_kres_ps", "held_error_ps_per_mv", "icp_code_n13", "icp_at_end_n16"):
        assert name in out


def write(tmp_path, text):
    path = tmp_path / "params.json"
    path.write_text(text)
    return path


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.json")
    assert result.returncode == 2
    assert "cannot read" in result.stderr
    assert result.stdout == ""


def test_garbled_file_fails(tmp_path):
    result = run(write(tmp_path, TYPICAL.read_text()[:300]))
    assert result.returncode == 2
    assert "not JSON" in result.stderr


def test_missing_key_fails(tmp_path):
    p = params()
    del p["r_ohm"]
    result = run(write(tmp_path, json.dumps(p)))
    assert result.returncode == 2
    assert "missing key r_ohm" in result.stderr


@pytest.mark.parametrize("key, value", [("r_ohm", -4700), ("c1_f", "80p"), ("gain_spread", 1.5),
                                        ("ip2_a", []), ("temp_c", None)])
def test_bad_value_fails(tmp_path, key, value):
    p = params()
    p[key] = value
    result = run(write(tmp_path, json.dumps(p)))
    assert result.returncode == 2
    assert key in result.stderr


def test_bad_ratio_entries_fail(tmp_path):
    p = params()
    p["ratios"][1]["n"] = 13
    assert "given twice" in run(write(tmp_path, json.dumps(p))).stderr
    p = params()
    p["ratios"][0]["icp_code"] = 8
    assert "icp_code" in run(write(tmp_path, json.dumps(p))).stderr
    p = params()
    p["ratios"][0]["kvco"] = 3e9
    result = run(write(tmp_path, json.dumps(p)))
    assert result.returncode == 2 and "unknown key kvco" in result.stderr


def test_no_argument_fails():
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "usage" in result.stderr


def test_loop_without_crossover_fails(tmp_path):
    p = params()
    p["ratios"][0]["kvco_hz_per_v"] = 1.0
    result = run(write(tmp_path, json.dumps(p)))
    assert result.returncode == 2
    assert "does not cross unity" in result.stderr


# disturbances and the self-test's reading

def sens_ratio(points=None, s10=0.5):
    ratio = {"n": 16, "kvco_hz_per_v": 3.7e9, "supply_sens_per_v": s10, "supply_sens_dc_per_v": s10}
    if points is not None:
        ratio["supply_sens_points"] = points
    return ratio


def test_sensitivity_between_points_is_log_log():
    points = [[1e6, 0.1], [1e7, 1.0]]
    for order in (points, points[::-1]):
        ratio = sens_ratio(order)
        assert close(budget.sens_at(ratio, 10 ** 6.5), 10 ** -0.5)
        assert close(budget.sens_at(ratio, 1e3), 0.1)
        assert close(budget.sens_at(ratio, 1e9), 1.0)
    assert budget.sens_at(sens_ratio(), 1e6) == 0.5


def test_noise_tones_carry_the_rms():
    tones = budget.noise_tones((0.01, 20e6, 7))
    assert len(tones) == budget.NOISE_TONES
    assert close(math.sqrt(sum((pp / 2) ** 2 / 2 for pp, _, _ in tones)), 0.01)
    assert all(0 < f <= 20e6 for _, f, _ in tones)
    assert tones == budget.noise_tones((0.01, 20e6, 7))
    assert tones != budget.noise_tones((0.01, 20e6, 8))


def test_one_tone_gives_the_supply_formula():
    lp = open_loop_ring()
    dist = budget.Disturbance([(0.04, 10e6)], [], None)
    assert close(budget.disturbance_pp(lp, sens_ratio(s10=0.035), 0.1e-9, dist, 1), 26.28e-12)
    two = budget.Disturbance([(0.04, 10e6), (0.02, 5e6)], [], None)
    # 0.035 x 20 mV / (2 pi 5 MHz) + 0.1 ps/mV x 20 mV = 24.28 ps more
    assert close(budget.disturbance_pp(lp, sens_ratio(s10=0.035), 0.1e-9, two, 1), 50.56e-12)


def test_selftest_reads_reference_modulation_within_its_statistics():
    lp = second_order(16e-9)
    dist = budget.Disturbance([], [(20e-12, 10e6)], None)
    err = [budget.selftest_error(lp, sens_ratio(), 0.05e-12, 0, 0, dist, seed) for seed in range(8)]
    # 512 readings: the rms is known to about 1/sqrt(2 x 512) = 3.1 %
    assert max(err) < 10
    assert np.mean(err) < 5


def test_selftest_path_term_in_phase_doubles_the_reading():
    lp = open_loop_ring()
    ratio = sens_ratio(s10=0.5)
    # truth amplitude 0.5 x 20 mV / (2 pi 10 MHz) = 159.2 ps; a path of 7.958 ps/mV adds as much again
    dist = budget.Disturbance([(0.04, 10e6)], [], None)
    plain = budget.selftest_error(lp, ratio, 0.05e-12, 0, 0, dist, 3)
    doubled = budget.selftest_error(lp, ratio, 0.05e-12, 7.958e-9, 0, dist, 3)
    assert plain < 10
    assert 90 < doubled < 110


def test_selftest_calibration_error_adds_both_ways():
    lp = second_order(16e-9)
    dist = budget.Disturbance([], [(20e-12, 10e6)], None)
    base = budget.selftest_error(lp, sens_ratio(), 0.05e-12, 0, 0, dist, 2)
    with_cal = budget.selftest_error(lp, sens_ratio(), 0.05e-12, 0, 0.05, dist, 2)
    assert 4 < with_cal - base <= 5.3


def test_selftest_without_disturbance_fails():
    with pytest.raises(budget.ParameterError):
        budget.selftest_error(second_order(), sens_ratio(), 1e-12, 0, 0, budget.Disturbance([], [], None), 1)


def test_default_cases_are_printed():
    out = figures(run(TYPICAL).stdout)
    for name in ("st_error_pct", "st_error_pct_ripple_1mhz", "st_error_pct_ripple_10mhz",
                 "st_error_pct_ripple_7p8125mhz", "st_error_pct_refmod_10mhz"):
        assert name in out
    assert out["st_error_pct"] == max(out[k] for k in out if k.startswith("st_error_pct_r"))


def test_ripple_argument_repeats_the_default_case():
    default = figures(run(TYPICAL).stdout)
    result = subprocess.run([sys.executable, str(SCRIPT), str(TYPICAL), "--ripple", "0.04@10e6"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    out = figures(result.stdout)
    assert out["supply_jitter_pp_ps"] == default["supply_jitter_pp_ps"]
    assert "st_error_pct_custom" in out and "st_error_pct_ripple_1mhz" not in out


def test_supply_noise_is_seeded():
    def noisy(seed):
        result = subprocess.run([sys.executable, str(SCRIPT), str(TYPICAL), "--supply-noise", "0.01@20e6",
                                 "--seed", str(seed)], capture_output=True, text=True)
        assert result.returncode == 0, result.stderr
        return figures(result.stdout)["supply_jitter_pp_ps"]
    assert noisy(4) == noisy(4)
    assert noisy(4) != noisy(5)


@pytest.mark.parametrize("args", [["--ripple", "0.04"], ["--ripple", "x@10e6"], ["--refmod", "-2e-11@1e7"],
                                  ["--supply-noise", "0.01@0"]])
def test_garbled_disturbance_fails(args):
    result = subprocess.run([sys.executable, str(SCRIPT), str(TYPICAL)] + args, capture_output=True, text=True)
    assert result.returncode == 2
    assert result.stdout == ""


def test_bad_sensitivity_points_fail(tmp_path):
    p = params()
    p["ratios"][0]["supply_sens_points"] = [[1e6, 0.2], [1e6, 0.3]]
    result = run(write(tmp_path, json.dumps(p)))
    assert result.returncode == 2 and "supply_sens_points" in result.stderr


def test_regulator_noise_points_match_a_white_density():
    lp = open_loop_ring()
    white = budget.rms(BAND, budget.psd_reg(BAND, lp, 10e-9))
    assert close(budget.rms(BAND, budget.psd_reg(BAND, lp, [[1e3, 10e-9], [1e8, 10e-9]])), white)
    # density falling as 1/sqrt(f) from 20 nV at 10 kHz: (Kvco/f)^2 (20 nV)^2 1e4 (1/f1^2 - 1/f2^2)/2 / (4 pi^2)
    falling = [[1e4, 20e-9], [1e8, 20e-9 / 100]]
    expected = 3.7 * 20e-9 * math.sqrt(1e4 * (1 / 1e4 ** 2 - 1 / 31e6 ** 2) / 2) / (2 * math.pi)
    assert close(budget.rms(BAND, budget.psd_reg(BAND, lp, falling)), expected)


# the model bench's measurements (benches/model.py), on signals with known answers

sys.path.insert(0, str(ROOT / "benches"))
import model as bench  # noqa: E402


def test_filter_from_its_two_port():
    w = 2 * math.pi * 1e6
    r, c1, c2 = 4700, 80e-12, 2e-12
    got = bench.filter_from_admittance(1e6, complex(1 / r, w * c2), complex(1 / r, w * c1), complex(-1 / r, 0))
    assert close(got[0], r) and close(got[1], c1) and close(got[2], c2)
    with pytest.raises(ValueError):
        bench.filter_from_admittance(1e6, complex(1 / r, w * c2), complex(1 / r, w * c1), complex(1 / r, 0))


def test_equivalent_pole_of_a_single_pole():
    assert close(bench.equivalent_pole(2e6, 1 / (1 + 2j / 35)), 35e6)
    with pytest.raises(ValueError):
        bench.equivalent_pole(2e6, 1 + 0.1j)


def test_search_takes_the_slowest_band_above_the_target():
    f = [1300e6, 1100e6, 1040e6, 990e6, 900e6]
    assert bench.search_band(f, 1000e6) == 2
    assert bench.search_band(f[::-1], 1000e6) == 2
    # a count of exactly the window is not above it
    assert bench.search_band([1000e6, 1010e6], 1000e6) == 1
    with pytest.raises(ValueError):
        bench.search_band(f, 1400e6)
    # none at vmid: band 0, kept where its count at vmid_hi reaches the Kvco window less one
    assert bench.search_band(f, 1400e6, f0_hi=1500e6) == 0
    assert bench.search_band(f, 1400e6, f0_hi=1400e6 * 1023 / 1024) == 0
    with pytest.raises(ValueError):
        bench.search_band(f, 1400e6, f0_hi=1400e6 * 1022 / 1024 - 1)


def test_kvco_reading_and_code():
    # 1 GHz at N = 16 and 3.7 GHz/V over a 42 mV step: counts 1024 and 1183 (1183.1 floored)
    kread = bench.kvco_from_counts(1000e6, 1000e6 + 3.7e9 * 0.042, 16, 0.042)
    assert abs(kread / 3.7e9 - 1) < 0.002
    edges = tuple(m * 1e6 for m in (1950, 2260, 2440, 2650, 2900, 3210, 3580, 4060, 5250))
    assert bench.icp_code_from_kvco(kread, edges) == 1
    assert bench.icp_code_from_kvco(2.1e9, edges) == 7
    assert bench.icp_code_from_kvco(2.5e9, edges) == 5
    assert bench.icp_code_from_kvco(5.0e9, edges) == 0
    assert bench.icp_code_from_kvco(1.9e9, edges) is None and bench.icp_code_from_kvco(6.0e9, edges) is None


def test_lock_point_on_a_line():
    assert close(bench.lock_vctrl(lambda v: 1e9 + 3.7e9 * (v - 0.8), 0.95e9, 0.7, 0.85), 0.8 - 0.05 / 3.7)
    with pytest.raises(ValueError):
        bench.lock_vctrl(lambda v: 1e9 + 3.7e9 * (v - 0.8), 1.5e9, 0.7, 0.85)


def test_kick_shifts_signed_and_separated():
    period = 1e-9
    quiet = np.arange(200) * period
    kicks = [10.3e-9, 40.6e-9, 70.1e-9]
    late = [1e-12, -2e-12, 0.5e-12]
    kicked = quiet.copy()
    for tk, d in zip(kicks, late):
        kicked[quiet > tk] += d
    shifts = bench.phase_shifts(kicked, quiet, kicks, period)
    assert np.allclose(shifts, [-2 * math.pi * d / period for d in late], rtol=1e-9, atol=1e-12)


def test_phase_noise_of_a_flat_sensitivity():
    # h 1e12 rad/C and 1e-24 A^2/Hz white on 3 nodes: S_theta(1 MHz) = 3e-24 x 1e24 / (2 pi 1e6)^2
    phases = np.linspace(0, 2 * math.pi, 8, endpoint=False)
    l_1m, corner, _ = bench.phase_noise(phases, np.full(8, 1e12), phases, np.full(8, 1e-24),
                                        np.full(8, 1e-22), 3, 1e9)
    assert abs(l_1m - 10 * math.log10(3 / (2 * math.pi * 1e6) ** 2 / 2)) < 1e-6
    # flicker 100 times the white at 1 kHz and h without a zero mean: corner at 100 kHz
    assert close(corner, 1e5)
    # an odd sensitivity does not turn flicker into phase noise
    _, odd, _ = bench.phase_noise(phases, 1e12 * np.sin(phases), phases, np.full(8, 1e-24), np.full(8, 1e-22), 3, 1e9)
    assert odd < 1e-6 * corner


def test_pump_noise_average_white_and_flicker():
    f = np.geomspace(1e3, 1e8, 26)
    white = np.full(f.size, 1e-23)
    assert close(bench.pump_noise_average(f, white, 0.04, 2e6), math.sqrt(0.04 * 1e-23))
    # a 1 MHz flicker corner, gated by the duty squared: 0.04^2 x 1e-17 x ln(200) / 1.99 MHz more power
    flicker = 1e-23 + 1e-23 * 1e6 / f
    assert close(bench.pump_noise_average(f, flicker, 0.04, 2e6), math.sqrt(4e-25 + 4.26e-26))
    with pytest.raises(ValueError):
        bench.pump_noise_average(f, white, 0, 2e6)


def test_circular_mean_across_the_wrap():
    period = 1e-9
    # edges 20 ps either side of the wrap average to the wrap, not to half a period
    wrapped = bench.circular_mean([0.98e-9, 0.99e-9, 0.01e-9, 0.02e-9], period)
    assert min(wrapped, period - wrapped) < 1e-15
    assert close(bench.circular_mean([0.30e-9, 0.32e-9], period), 0.31e-9)
    with pytest.raises(ValueError):
        bench.circular_mean([0.0, 0.5e-9], period)


def test_rtl_settings_read_and_garbled(tmp_path):
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl" / "pll_ctrl_pkg.sv").write_text(
        "localparam logic [3:0] SEARCH_LOG2_RESET = 4'd8;\nlocalparam logic [3:0] KVCO_LOG2_RESET = 4'd10;\n"
        "localparam logic [7:0] STEP_MV_RESET = 8'd42;\n")
    edges = ", ".join(f"13'd{m}" for m in (5250, 4750, 4300, 3900, 3530, 3200, 2900, 2630, 2380))
    (tmp_path / "rtl" / "sequencer.sv").write_text(f"parameter logic [9*13-1:0] KVCO_EDGES_MHZ = {{{edges}}},\n")
    got = bench.rtl_settings(tmp_path)
    assert got["search"] == 256 and got["kvco"] == 1024 and close(got["step"], 0.042)
    assert got["edges"][0] == 2.38e9 and got["edges"][-1] == 5.25e9
    (tmp_path / "rtl" / "sequencer.sv").write_text("parameter logic [9*13-1:0] KVCO_EDGES_MHZ = {13'd2380},\n")
    with pytest.raises(ValueError):
        bench.rtl_settings(tmp_path)


def test_self_test_settings_read_and_missing(tmp_path):
    (tmp_path / "rtl").mkdir()
    start = "localparam logic [2:0]  IST_START_RESET    = 3'd3;\n"
    (tmp_path / "rtl" / "pll_ctrl_pkg.sv").write_text("localparam logic [15:0] TRIM_STEP_FS_RESET = 16'd5350;\n" + start)
    (tmp_path / "rtl" / "self_test.sv").write_text(
        "  parameter int IST_BASE      = 17,\n  parameter int IST_STEP      = 4,\n"
        "  parameter int KRES_MIN_FS   = 1300,\n  parameter int KRES_AIM_FS   = 1550,\n"
        "  parameter int KRES_MAX_FS   = 1800,\n")
    got = bench.self_test_settings(tmp_path)
    assert got["start"] == 3 and got["base"] == 17 and got["step"] == 4
    assert close(got["kres"][0], 1.30e-12) and close(got["kres"][2], 1.80e-12)
    assert close(got["trim_step"], 5.35e-12)
    (tmp_path / "rtl" / "pll_ctrl_pkg.sv").write_text(start)
    with pytest.raises(ValueError):
        bench.self_test_settings(tmp_path)
    (tmp_path / "rtl" / "self_test.sv").write_text("  parameter int IST_BASE      = 17,\n")
    with pytest.raises(ValueError):
        bench.self_test_settings(tmp_path)
    # the repository's own RTL parses
    assert bench.self_test_settings(ROOT)["kres"][0] < bench.self_test_settings(ROOT)["kres"][2]

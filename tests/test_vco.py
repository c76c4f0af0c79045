import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import vco  # noqa: E402


def clock(edges, t_stop, points_per_ns=60, high=1.2, width=0.3e-9, ramp=100e-12):
    """A clock that rises at each given time and falls `width` later, with linear ramps."""
    t = np.linspace(0, t_stop, int(t_stop * 1e9 * points_per_ns) + 1)
    v = np.zeros_like(t)
    for e in edges:
        up = np.clip((t - e) / ramp + 0.5, 0, 1)
        down = np.clip((t - e - width) / ramp + 0.5, 0, 1)
        v += high * (up - down)
    return t, v


# frequency from edges
def test_frequency_of_a_known_clock():
    t, v = clock(np.arange(1, 20) * 1e-9, 21e-9)
    assert vco.frequency(t, v, 0.6, 0, 21e-9) == pytest.approx(1e9, rel=1e-5)
    t, v = clock(np.arange(1, 20) * 2e-9, 41e-9)
    assert vco.frequency(t, v, 0.6, 0, 41e-9) == pytest.approx(0.5e9, rel=1e-5)


def test_frequency_reads_rising_edges_only():
    # rising edges every 1 ns; the falling edges sit 0.3 ns later
    t, v = clock(np.arange(1, 12) * 1e-9, 13e-9, width=0.3e-9)
    assert vco.frequency(t, v, 0.6, 0, 13e-9) == pytest.approx(1e9, rel=1e-5)
    assert vco.frequency(t, 1.2 - v, 0.6, 0, 13e-9) == pytest.approx(1e9, rel=1e-5)
    # with 0.5 ns wide pulses, an edge counted on the wrong side would double the answer
    t, v = clock(np.arange(1, 12) * 1e-9, 13e-9, width=0.5e-9)
    assert vco.frequency(t, v, 0.6, 0, 13e-9) == pytest.approx(1e9, rel=1e-5)


def test_frequency_skips_the_first_edges_and_keeps_to_the_window():
    edges = np.concatenate([[1e-9, 3e-9, 5e-9], 6e-9 + np.arange(10) * 1e-9])
    t, v = clock(edges, 17e-9)
    assert vco.frequency(t, v, 0.6, 0, 17e-9, skip=3) == pytest.approx(1e9, rel=1e-5)
    assert vco.frequency(t, v, 0.6, 0, 17e-9) < 0.9e9
    assert vco.frequency(t, v, 0.6, 5.5e-9, 17e-9) == pytest.approx(1e9, rel=1e-5)


def test_frequency_fails_on_missing_or_garbled_input():
    t, v = clock(np.arange(1, 4) * 1e-9, 5e-9)
    with pytest.raises(ValueError):
        vco.frequency(t, v, 0.6, 0, 5e-9)
    t, v = clock(np.arange(1, 12) * 1e-9, 13e-9)
    with pytest.raises(ValueError):
        vco.frequency(t, np.zeros_like(v), 0.6, 0, 13e-9)
    bad = v.copy()
    bad[100] = np.nan
    with pytest.raises(ValueError):
        vco.frequency(t, bad, 0.6, 0, 13e-9)
    with pytest.raises(ValueError):
        vco.frequency(t[::-1], v, 0.6, 0, 13e-9)
    with pytest.raises(ValueError):
        vco.frequency(t[:-1], v, 0.6, 0, 13e-9)


def test_window_drift():
    edges = np.concatenate([np.arange(1, 8) * 1e-9, 7e-9 + np.arange(1, 4) * 1.01e-9])
    t, v = clock(edges, 11e-9)
    assert vco.window_drift(t, v, 0.6, 0, 11e-9) == pytest.approx(0.01 / 1.01, rel=1e-3)
    t, v = clock(np.arange(1, 10) * 1e-9, 11e-9)
    assert vco.window_drift(t, v, 0.6, 0, 11e-9) == pytest.approx(0, abs=1e-6)
    with pytest.raises(ValueError):
        vco.window_drift(t, v, 0.6, 0, 11e-9, skip=7)


def test_steps_per_cycle():
    t = np.linspace(0, 10e-9, 1001)
    assert vco.steps_per_cycle(t, 0, 10e-9, 1e9) == pytest.approx(100.1)
    assert vco.steps_per_cycle(t, 0, 10e-9, 2e9) == pytest.approx(50.05)


def test_mean_over():
    t = np.linspace(0, 10e-9, 1001)
    v = np.where(t < 5e-9, 0.8, 0.9)
    assert vco.mean_over(t, v, 6e-9, 9e-9) == pytest.approx(0.9)
    assert vco.mean_over(t, v, 1e-9, 4e-9) == pytest.approx(0.8)
    with pytest.raises(ValueError):
        vco.mean_over(t, v, 20e-9, 30e-9)


# the window's top: the regulator's knee
def soft_min(x, clamp, n_ut=0.04):
    return -n_ut * np.log(np.exp(-x / n_ut) + np.exp(-clamp / n_ut))


def test_knee_of_a_soft_clamp():
    # d(vreg)/d(vctrl) = 1 / (1 + exp((x - clamp) / nUT)): one half at the clamp, one quarter nUT ln 3 above
    levels = 0.78 + 0.03 * np.arange(7)
    assert vco.knee(levels, soft_min(levels, 0.90)) == pytest.approx(0.90, abs=3e-3)
    assert vco.knee(levels, soft_min(levels, 0.86)) == pytest.approx(0.86, abs=3e-3)
    assert vco.knee(levels, soft_min(levels, 0.90), gain=0.25) == pytest.approx(0.90 + 0.04 * np.log(3), abs=5e-3)


def test_knee_takes_the_first_fall():
    levels = np.array([0.80, 0.83, 0.86, 0.89, 0.92, 0.95])
    gains = np.array([0.9, 0.4, 0.8, 0.3, 0.2])
    vreg = np.concatenate([[0.8], 0.8 + np.cumsum(gains * 0.03)])
    assert vco.knee(levels, vreg) == pytest.approx(0.815 + 0.03 * 0.8, abs=1e-9)


def test_knee_fails_when_undecided_or_garbled():
    levels = 0.78 + 0.03 * np.arange(7)
    with pytest.raises(ValueError):
        vco.knee(levels, levels)                      # never clamps
    with pytest.raises(ValueError):
        vco.knee(levels, np.full(7, 0.9))             # clamped from the start
    with pytest.raises(ValueError):
        vco.knee(levels[::-1], soft_min(levels, 0.9)[::-1])
    vreg = soft_min(levels, 0.9)
    vreg[3] = np.nan
    with pytest.raises(ValueError):
        vco.knee(levels, vreg)
    with pytest.raises(ValueError):
        vco.knee(levels[:2], soft_min(levels[:2], 0.9))


def test_window_mirrors_the_top_about_vmid():
    assert vco.window(0.82, 0.94) == pytest.approx((0.70, 0.94))
    assert vco.window(0.745, 0.81) == pytest.approx((0.68, 0.81))
    with pytest.raises(ValueError):
        vco.window(0.82, 0.80)
    with pytest.raises(ValueError):
        vco.window(float("nan"), 0.9)


# spans, overlap and the range ends
def test_spans_in_either_level_order():
    f = np.array([[900e6, 1000e6, 1100e6], [700e6, 760e6, 820e6]])
    low, high = vco.spans(f)
    assert low == pytest.approx([900e6, 700e6])
    assert high == pytest.approx([1100e6, 820e6])
    low2, high2 = vco.spans(f[:, ::-1])
    assert low2 == pytest.approx(low) and high2 == pytest.approx(high)
    with pytest.raises(ValueError):
        vco.spans(np.array([[900e6, np.nan], [700e6, 800e6]]))
    with pytest.raises(ValueError):
        vco.spans(np.array([[900e6, 0], [700e6, 800e6]]))
    with pytest.raises(ValueError):
        vco.spans(np.array([900e6, 1000e6]))


def test_overlap_of_known_spans():
    low = np.array([900e6, 850e6, 700e6, 400e6, 300e6])
    high = np.array([1100e6, 950e6, 800e6, 500e6, 450e6])
    judged = vco.overlaps(low, high)
    assert sorted(judged) == [0, 1]                   # bands 2-3 and 3-4 stay below 812.5 MHz
    assert judged[0] == pytest.approx(100 * 50 / 925)
    assert judged[1] == pytest.approx(-100 * 50 / 825)  # a gap is negative


def test_overlap_worst_in_either_order():
    low = np.array([980e6, 900e6, 860e6, 790e6])
    high = np.array([1300e6, 1020e6, 990e6, 905e6])
    forward = vco.overlaps(low, high)
    backward = vco.overlaps(low[::-1], high[::-1])
    assert min(forward.values()) == pytest.approx(min(backward.values()))
    assert min(forward, key=forward.get) == 0
    assert min(backward, key=backward.get) == 2
    assert min(forward.values()) == pytest.approx(100 * 40 / 1000)


def test_overlap_judges_a_pair_touching_the_range_edge():
    assert 0 in vco.overlaps(np.array([1000e6, 1050e6]), np.array([1200e6, 1300e6]))
    with pytest.raises(ValueError):
        vco.overlaps(np.array([1000.1e6, 1050e6]), np.array([1200e6, 1300e6]))
    assert 0 in vco.overlaps(np.array([600e6, 700e6]), np.array([800e6, 812.5e6]))


def test_overlap_fails_on_garbled_spans():
    with pytest.raises(ValueError):
        vco.overlaps(np.array([900e6, 800e6]), np.array([850e6, 900e6]))
    with pytest.raises(ValueError):
        vco.overlaps(np.array([900e6]), np.array([1000e6]))
    with pytest.raises(ValueError):
        vco.overlaps(np.array([900e6, 800e6, 700e6]), np.array([1000e6, 900e6]))


def test_range_ends_in_either_order():
    low = np.array([1200e6, 700e6, 500e6])
    high = np.array([1800e6, 1100e6, 760e6])
    assert vco.range_ends(low, high) == pytest.approx((500e6, 1800e6))
    assert vco.range_ends(low[::-1], high[::-1]) == pytest.approx((500e6, 1800e6))
    with pytest.raises(ValueError):
        vco.range_ends(np.array([]), np.array([]))
    with pytest.raises(ValueError):
        vco.range_ends(np.array([np.nan, 1e9]), np.array([1e9, 2e9]))


def test_band_schedule():
    sched = vco.band_schedule(1e9)
    assert [b for b, _, _ in sched] == list(range(16)) + [0]
    assert sched[0][1] == pytest.approx(vco.GUARD)
    for (_, _, stop), (_, start, _) in zip(sched, sched[1:]):
        assert start == pytest.approx(stop)
    assert sched[15][2] - sched[15][1] == pytest.approx(vco.BAND_CYCLES * 2.5e-9)


# supply run
def test_tone_fit_of_a_known_tone_on_a_drift():
    t = np.sort(np.random.default_rng(1).uniform(0, 100e-9, 400))
    y = 1.0e9 + 4e6 * np.sin(2 * np.pi * 10e6 * t + 0.7) + 2e13 * t
    mean, amp = vco.tone_fit(t, y, 10e6)
    assert amp == pytest.approx(4e6, rel=1e-6)
    assert mean == pytest.approx(np.mean(1.0e9 + 2e13 * t), rel=1e-6)
    _, amp2 = vco.tone_fit(t, 2 * (y - 1e9), 10e6)
    assert amp2 == pytest.approx(8e6, rel=1e-6)


def test_tone_fit_fails_on_short_or_garbled_input():
    t = np.linspace(0, 50e-9, 100)
    with pytest.raises(ValueError):
        vco.tone_fit(t, np.sin(2 * np.pi * 10e6 * t), 10e6)
    t = np.linspace(0, 100e-9, 100)
    y = np.sin(2 * np.pi * 10e6 * t)
    y[5] = np.inf
    with pytest.raises(ValueError):
        vco.tone_fit(t, y, 10e6)
    with pytest.raises(ValueError):
        vco.tone_fit(t[:5], y[:5], 10e6)


def test_lock_band_takes_the_slowest_band_above_the_target():
    f_mid = np.array([1300, 1240, 1170, 1110, 1055, 1007, 960, 919, 875, 841]) * 1e6
    assert vco.lock_band(f_mid, 1000e6) == 5
    assert vco.lock_band(f_mid, 875e6) == 8
    assert vco.lock_band(f_mid[::-1], 1000e6) == 4
    with pytest.raises(ValueError):
        vco.lock_band(f_mid, 1400e6)


def test_edge_delays():
    t_from = np.arange(10) * 1e-9
    t_to = t_from + 60e-12
    te, delay = vco.edge_delays(t_from, t_to)
    assert delay == pytest.approx(np.full(10, 60e-12))
    te, delay = vco.edge_delays(t_from[1:], t_to)
    assert te.size == 9 and delay == pytest.approx(np.full(9, 60e-12))

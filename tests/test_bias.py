import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import bias  # noqa: E402


def exponential(t, t0, tau, final, start=0.0):
    return np.where(t < t0, start, final + (start - final) * np.exp(-(t - t0) / tau))


# time averages
def test_mean_over_a_ramp_and_a_window():
    t = np.linspace(0, 1e-6, 1001)
    assert bias.mean_over(t, 2 * t / 1e-6, 0, 1e-6) == pytest.approx(1.0, rel=1e-9)
    assert bias.mean_over(t, 2 * t / 1e-6, 0.5e-6, 1e-6) == pytest.approx(1.5, rel=1e-9)


def test_period_mean_removes_a_square_ripple():
    t = np.linspace(0, 160e-9, 16001)
    ripple = np.where((t % 16e-9) < 4e-9, 0.9, 1.0)   # dips a quarter of each period
    m = bias.period_mean(t, ripple, 16e-9)
    k = t > 20e-9
    assert m[k].min() == pytest.approx(0.975, abs=1e-3)
    assert m[k].max() == pytest.approx(0.975, abs=1e-3)


# edges and settling
def test_first_rise_finds_the_edge_not_the_fall():
    t = np.linspace(0, 100e-9, 1001)
    v = np.clip((t - 40e-9) / 10e-9, 0, 1) - np.clip((t - 70e-9) / 10e-9, 0, 1)
    assert bias.first_rise(t, v, 0.5) == pytest.approx(45e-9, abs=1e-12)
    with pytest.raises(ValueError):
        bias.first_rise(t, 1 - np.clip((t - 40e-9) / 10e-9, 0, 1), 0.5)


def test_settle_time_of_an_exponential():
    t = np.linspace(0, 5e-6, 500001)
    v = exponential(t, 0.1e-6, 0.2e-6, 1.0)
    # 1 % of 1.0 is reached after tau ln(100) = 0.921 us
    assert bias.settle_time(t, v, 1.0, 0.01, 0.1e-6, 5e-6) == pytest.approx(0.2e-6 * np.log(100), rel=1e-3)
    # a tolerance twice as wide is reached tau ln 2 sooner
    assert bias.settle_time(t, v, 1.0, 0.02, 0.1e-6, 5e-6) == pytest.approx(0.2e-6 * np.log(50), rel=1e-3)


def test_settle_time_counts_an_overshoot_and_fails_when_still_outside():
    t = np.linspace(0, 3e-6, 30001)
    v = 1.0 + 0.05 * np.exp(-t / 0.3e-6) * np.cos(2 * np.pi * t / 1e-6)
    s = bias.settle_time(t, v, 1.0, 0.01, 0, 3e-6)
    assert np.all(np.abs(v[t > s] - 1.0) <= 0.01)
    assert np.abs(v[np.searchsorted(t, s) - 2] - 1.0) > 0.01
    with pytest.raises(ValueError):
        bias.settle_time(t, exponential(t, 0, 2e-6, 1.0), 1.0, 0.01, 0, 3e-6)


def test_startup_takes_the_slowest_wave_in_either_order():
    t = np.linspace(0, 3e-6, 30001)
    fast = exponential(t, 0.1e-6, 0.1e-6, 10e-6)
    slow = exponential(t, 0.1e-6, 0.3e-6, 0.9)
    for waves in ({"a": fast, "b": slow}, {"b": slow, "a": fast}):
        last, final, times = bias.startup(t, waves, 0.1e-6, 2.6e-6, 3e-6)
        assert last == pytest.approx(0.3e-6 * np.log(100), rel=5e-3)
        assert times["a"] == pytest.approx(0.1e-6 * np.log(100), rel=5e-3)
        assert final["a"] == pytest.approx(10e-6, rel=1e-4)
        assert final["b"] == pytest.approx(0.9, rel=1e-3)


# missing or garbled input
def test_a_dead_or_garbled_wave_fails():
    t = np.linspace(0, 3e-6, 3001)
    with pytest.raises(ValueError):
        bias.startup(t, {"ib_cp": np.zeros_like(t)}, 0.1e-6, 2.6e-6, 3e-6)
    with pytest.raises(ValueError):
        bias.startup(t, {}, 0.1e-6, 2.6e-6, 3e-6)
    bad = np.ones_like(t)
    bad[100] = np.nan
    with pytest.raises(ValueError):
        bias.mean_over(t, bad, 0, 3e-6)
    with pytest.raises(ValueError):
        bias.mean_over(t[::-1], np.ones_like(t), 0, 3e-6)
    with pytest.raises(ValueError):
        bias.settle_time(t, np.ones(10), 1.0, 0.01, 0, 3e-6)
    with pytest.raises(ValueError):
        bias.mean_over(t, np.ones_like(t), 4e-6, 5e-6)

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import pllwave  # noqa: E402

FREF = 62.5e6


def square(t, period, delay, high=1.0):
    return high * (((t - delay) % period) < period / 2)


def test_rising_edges_interpolated():
    t = np.linspace(0, 100e-9, 100001)
    v = np.clip((t - 10e-9) / 1e-9, 0, 1)
    e = pllwave.rising_edges(t, v, 0.5)
    assert e.size == 1
    assert e[0] == pytest.approx(10.5e-9, abs=1e-13)


def test_rising_edges_ignores_falling():
    t = np.linspace(0, 40e-9, 40001)
    v = square(t, 16e-9, 3e-9)
    e = pllwave.rising_edges(t, v, 0.5)
    assert np.allclose(e, [3e-9, 19e-9, 35e-9], atol=2e-12)


def test_phase_error_sign_and_size():
    t_ref = np.arange(20) / FREF
    t_fb = t_ref + 30e-12
    te, err = pllwave.phase_error(t_ref, t_fb)
    assert np.allclose(err, 30e-12)
    te, err = pllwave.phase_error(t_ref[1:], t_ref - 45e-12)
    assert np.allclose(err, -45e-12)


def test_lock_time_hold_and_tolerance():
    t_ref = np.arange(200) / FREF
    err = np.where(t_ref < 1e-6, 200e-12, 10e-12)
    lk = pllwave.lock_time(t_ref, err, 0.0, hold=1e-6)
    assert lk == pytest.approx(t_ref[t_ref < 1e-6][-1])
    assert pllwave.lock_time(t_ref, err, 0.0, hold=3e-6) is None
    assert pllwave.lock_time(t_ref, -err, 0.0, hold=1e-6) == pytest.approx(lk)


def test_periods_between_counts():
    t_ck = np.arange(200) * 1e-9 + 0.3e-9
    t_fb = np.array([0.5, 16.5, 32.5, 45.5]) * 1e-9
    assert pllwave.periods_between(t_ck, t_fb).tolist() == [16, 16, 13]


def test_tone_amplitude():
    t = np.linspace(0, 64 / FREF, 20001)
    v = 0.8 + 3e-3 * np.sin(2 * np.pi * FREF * t + 0.4) + 1e-3 * np.sin(2 * np.pi * 2 * FREF * t)
    assert pllwave.tone(t, v, FREF) == pytest.approx(3e-3, rel=1e-3)
    assert pllwave.tone(t, v, 2 * FREF) == pytest.approx(1e-3, rel=1e-3)
    with pytest.raises(ValueError):
        pllwave.tone(t[:10], v[:10], FREF)


def test_tone_on_a_large_mean_over_a_part_period():
    # 190 ps steps: a window cut on the last sample, not on a whole period, leaked the mean into the tone
    t = np.arange(0, 31.3 / FREF, 190e-12)
    v = 0.8 + 20e-6 * np.sin(2 * np.pi * FREF * t)
    assert pllwave.tone(t, v, FREF) == pytest.approx(20e-6, rel=0.02)


def test_spur_dbc_known_modulation():
    f0 = 1e9
    k = np.arange(640)
    t0 = k / f0
    beta = 0.05
    dev = beta / (2 * np.pi * f0) * np.sin(2 * np.pi * FREF * t0)
    assert pllwave.spur_dbc(t0 + dev, FREF) == pytest.approx(20 * np.log10(beta / 2), abs=0.1)
    assert pllwave.spur_dbc(t0 + dev / 2, FREF) == pytest.approx(20 * np.log10(beta / 4), abs=0.1)
    assert pllwave.spur_dbc(t0 + 1e-12 * k ** 2 / 640, FREF) < -60
    with pytest.raises(ValueError):
        pllwave.spur_dbc(t0[:5], FREF)


def test_spur_from_ripple():
    assert pllwave.spur_from_ripple(1e-3, 3.7e9, FREF) == pytest.approx(20 * np.log10(3.7e6 / FREF / 2))


def test_read_raw_garbled(tmp_path):
    p = tmp_path / "bad.raw"
    p.write_bytes(b"Title: x\nNo. Variables: 2\nNo. Points: 10\nVariables:\n\t0\ttime\ttime\nBinary:\n" + b"\0" * 16)
    with pytest.raises(ValueError):
        pllwave.read_raw(str(p))
    with pytest.raises(FileNotFoundError):
        pllwave.read_raw(str(tmp_path / "missing.raw"))


def test_rise_time_of_ramp():
    t = np.linspace(0, 40e-9, 400001)
    v = 0.9 * np.clip(((t % 16e-9) - 2e-9) / 200e-12, 0, 1) * ((t % 16e-9) < 8e-9)
    assert pllwave.rise_time(t, v, 0.9) == pytest.approx(160e-12, rel=1e-3)
    assert pllwave.rise_time(t, 2 * v, 1.8) == pytest.approx(160e-12, rel=1e-3)
    with pytest.raises(ValueError):
        pllwave.rise_time(t, np.zeros_like(t), 0.9)


def test_trim_code_steps_round_and_clamp():
    step = 3.1e-12
    assert pllwave.trim_code(10e-12, step, 16) == 19
    assert pllwave.trim_code(-10e-12, step, 16) == 13
    assert pllwave.trim_code(1.51 * step, step, 16) == 18
    assert pllwave.trim_code(-1.51 * step, step, 16) == 14
    assert pllwave.trim_code(1.49 * step, step, 16) == 17
    assert pllwave.trim_code(200e-12, step, 16) == 31
    assert pllwave.trim_code(-200e-12, step, 16) == 0
    with pytest.raises(ValueError):
        pllwave.trim_code(float("nan"), step, 16)
    with pytest.raises(ValueError):
        pllwave.trim_code(1e-12, 0.0, 16)


def test_nearest_error_keeps_end_edges():
    t_ref = 5e-9 + np.arange(4) / FREF
    early = pllwave.nearest_error(t_ref, t_ref - 80e-12)
    assert np.allclose(early, -80e-12)
    late = pllwave.nearest_error(t_ref, t_ref + 60e-12)
    assert np.allclose(late, 60e-12)
    one = pllwave.nearest_error(t_ref[:1], np.array([t_ref[0] + 5e-12]))
    assert np.allclose(one, 5e-12)


def test_edge_delay_from_integer_crossings():
    rng = np.random.default_rng(1)
    t = np.sort(np.concatenate([[0, 100e-9], rng.uniform(0, 100e-9, 700)]))
    theta = (FREF + 2e5) * t + 0.3
    t_cross = (np.arange(1, 7) - 0.3) / (FREF + 2e5)
    t_edges = np.concatenate([[0.5e-9], t_cross + 230e-12 + 5e-12 * np.arange(6)])
    te, d = pllwave.edge_delay(t, theta, t_edges)
    assert te.size == 6
    assert np.allclose(d, 230e-12 + 5e-12 * np.arange(6), atol=1e-15)

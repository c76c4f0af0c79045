"""Waveform arithmetic shared by the loop benches: ngspice raw files, edge times, PFD phase error, lock time.

Phase error at the PFD: for each rising edge of ref, t_fb - t_ref to the nearest rising edge of fb.
Lock time: from the preset release to the last ref edge whose |phase error| exceeds the tolerance,
provided at least `hold` seconds of in-tolerance edges follow it; otherwise the loop did not lock.
"""
import numpy as np


def read_raw(path):
    """Read an ngspice binary raw file (one real plot). Returns {name: array}."""
    with open(path, "rb") as f:
        data = f.read()
    head_end = data.index(b"Binary:\n") + len(b"Binary:\n")
    header = data[:head_end].decode("latin-1").splitlines()
    nvar = npts = None
    names = []
    in_vars = False
    for line in header:
        if line.startswith("No. Variables:"):
            nvar = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            npts = int(line.split(":")[1])
        elif line.startswith("Flags:") and "complex" in line:
            raise ValueError(f"{path}: complex plot, expected a transient")
        elif line.startswith("Variables:"):
            in_vars = True
        elif line.startswith("Binary:"):
            in_vars = False
        elif in_vars and line.strip():
            names.append(line.split()[1].lower())
    if nvar is None or npts is None or len(names) != nvar:
        raise ValueError(f"{path}: unreadable raw header")
    arr = np.frombuffer(data, dtype="<f8", count=nvar * npts, offset=head_end)
    if arr.size != nvar * npts:
        raise ValueError(f"{path}: raw file cut short ({arr.size} of {nvar * npts} values)")
    arr = arr.reshape(npts, nvar)
    return {n: arr[:, i] for i, n in enumerate(names)}


def rising_edges(t, v, threshold):
    """Times where v crosses threshold upwards, linearly interpolated between steps."""
    below = v[:-1] < threshold
    above = v[1:] >= threshold
    i = np.nonzero(below & above)[0]
    frac = (threshold - v[i]) / (v[i + 1] - v[i])
    return t[i] + frac * (t[i + 1] - t[i])


def phase_error(t_ref, t_fb):
    """For each ref edge (with fb edges on both sides), t_fb - t_ref to the nearest fb edge."""
    t_ref = t_ref[(t_ref > t_fb[0]) & (t_ref < t_fb[-1])]
    j = np.searchsorted(t_fb, t_ref)
    before = t_fb[j - 1] - t_ref
    after = t_fb[j] - t_ref
    err = np.where(np.abs(before) < np.abs(after), before, after)
    return t_ref, err


def lock_time(t_ref, err, t_release, tol=50e-12, hold=2e-6):
    """Seconds from release to the last edge outside +-tol, or None if less than `hold` follows it."""
    keep = t_ref >= t_release
    t_ref, err = t_ref[keep], err[keep]
    if t_ref.size == 0:
        return None
    out = np.nonzero(np.abs(err) > tol)[0]
    t_last = t_ref[out[-1]] if out.size else t_release
    if t_ref[-1] - t_last < hold:
        return None
    return t_last - t_release


def periods_between(t_ck, t_fb):
    """Number of ck rising edges in each interval between consecutive fb rising edges."""
    return np.diff(np.searchsorted(t_ck, t_fb))


def tone(t, v, f):
    """Amplitude of the component of v at frequency f, over the whole periods of f that t spans."""
    span = np.floor((t[-1] - t[0]) * f) / f
    if span <= 0:
        raise ValueError("tone: the waveform is shorter than one period")
    # the window ends exactly on a whole period, or the mean leaks into the tone
    t_end = t[0] + span
    k = t < t_end
    t, v = np.append(t[k], t_end), np.append(v[k], np.interp(t_end, t, v))
    v = v - np.trapezoid(v, t) / span
    c = np.trapezoid(v * np.cos(2 * np.pi * f * t), t) * 2 / span
    s = np.trapezoid(v * np.sin(2 * np.pi * f * t), t) * 2 / span
    return float(np.hypot(c, s))


def spur_dbc(t_edges, fref):
    """Reference spur of a clock from its rising-edge times: the edge-time deviation from a quadratic fit,
    its component at fref as a phase modulation of index beta, and the sideband 20 log10(beta / 2)."""
    if t_edges.size < 8:
        raise ValueError("spur_dbc: fewer than 8 edges")
    k = np.arange(t_edges.size)
    dev = t_edges - np.polyval(np.polyfit(k, t_edges, 2), k)
    f0 = (t_edges.size - 1) / (t_edges[-1] - t_edges[0])
    span = np.floor((t_edges[-1] - t_edges[0]) * fref) / fref
    use = t_edges <= t_edges[0] + span + 0.5 / f0
    a = 2 * np.mean(dev[use] * np.exp(-2j * np.pi * fref * t_edges[use]))
    beta = 2 * np.pi * f0 * abs(a)
    return float(20 * np.log10(max(beta, 1e-12) / 2))


def spur_from_ripple(amplitude_v, kvco, fref):
    """Reference spur from a sinusoidal control ripple of the given amplitude at fref: beta = Kvco A / fref."""
    beta = kvco * amplitude_v / fref
    return float(20 * np.log10(max(beta, 1e-12) / 2))


def rise_time(t, v, swing):
    """Median 10-90 % rise time of the rising edges of v, a signal from 0 to swing."""
    lo = rising_edges(t, v, 0.1 * swing)
    hi = rising_edges(t, v, 0.9 * swing)
    if lo.size == 0 or hi.size == 0:
        raise ValueError("rise_time: no rising edge")
    j = np.searchsorted(hi, lo)
    ok = j < hi.size
    return float(np.median(hi[j[ok]] - lo[ok]))


def trim_code(reading, step, start):
    """The code pll_ctrl loads from one self-test result: the reading (s, fb late positive) over the step,
    rounded half away from zero, at most 31 steps, and the code held inside 0..31."""
    if not (np.isfinite(reading) and step > 0):
        raise ValueError("trim_code: reading must be finite and the step positive")
    delta = min(int(np.floor(abs(reading) / step + 0.5)), 31)
    return max(0, start - delta) if reading < 0 else min(31, start + delta)


def nearest_error(t_ref, t_fb):
    """For each ref edge, t_fb - t_ref to the nearest fb edge, which may lie on either side only."""
    if t_fb.size == 0:
        raise ValueError("nearest_error: no fb edges")
    j = np.clip(np.searchsorted(t_fb, t_ref), 1, max(t_fb.size - 1, 1))
    before = t_fb[j - 1] - t_ref
    after = t_fb[np.minimum(j, t_fb.size - 1)] - t_ref
    return np.where(np.abs(before) < np.abs(after), before, after)


def edge_delay(t, theta, t_edges):
    """For each edge, its delay from the last time before it at which theta (cycles) crossed an integer
    upwards; theta is interpolated linearly between steps. Edges before the first crossing are dropped.
    Returns (edge times, delays)."""
    k = np.floor(theta)
    i = np.nonzero(np.diff(k) > 0)[0]
    t_cross = t[i] + (k[i + 1] - theta[i]) / (theta[i + 1] - theta[i]) * (t[i + 1] - t[i])
    j = np.searchsorted(t_cross, t_edges) - 1
    keep = j >= 0
    return t_edges[keep], t_edges[keep] - t_cross[j[keep]]

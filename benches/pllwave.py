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

# ==============================================================================
# term.py   Termination resistance from DC sweeps
# ==============================================================================

import numpy as np


def _sweep(v, i):
    """The sweep in rising voltage order; current into the pad is positive."""
    v = np.asarray(v, dtype=float)
    i = np.asarray(i, dtype=float)
    if v.ndim != 1 or v.size < 2 or i.shape != v.shape:
        raise ValueError("voltage and current must be 1-D arrays of one length")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(i))):
        raise ValueError("the sweep holds values that are not finite")
    steps = np.diff(v)
    if np.all(steps < 0):
        v, i = v[::-1], i[::-1]
    elif not np.all(steps > 0):
        raise ValueError("the voltage sweep is not monotonic")
    return v, i


def _inside(v, point):
    if not v[0] <= point <= v[-1]:
        raise ValueError(f"{point:.4g} V lies outside the sweep {v[0]:.4g} to {v[-1]:.4g} V")


def incremental_ohm(v, i, at):
    """dV/dI at v = at."""
    v, i = _sweep(v, i)
    _inside(v, at)
    slope = np.interp(at, v, np.gradient(i, v))
    if slope == 0:
        raise ValueError(f"the current does not change at {at:.4g} V")
    return float(1 / slope)


def chord_ohm(v, i, v0, v1):
    """(v1 - v0) / (i(v1) - i(v0))."""
    v, i = _sweep(v, i)
    _inside(v, v0)
    _inside(v, v1)
    if v0 == v1:
        raise ValueError("a chord needs two different voltages")
    change = np.interp(v1, v, i) - np.interp(v0, v, i)
    if change == 0:
        raise ValueError(f"the current does not change from {v0:.4g} to {v1:.4g} V")
    return float((v1 - v0) / change)

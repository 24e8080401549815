# ==============================================================================
# retloss.py   Return loss and pad capacitance from AC runs
# ==============================================================================

import numpy as np


def _sweep(freq, z):
    freq = np.asarray(freq, dtype=float)
    z = np.asarray(z)
    if freq.ndim != 1 or freq.size < 2 or z.shape != freq.shape:
        raise ValueError("frequency and impedance must be 1-D arrays of one length")
    if not np.iscomplexobj(z):
        raise ValueError("the impedance must be complex")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(z))):
        raise ValueError("the sweep holds values that are not finite")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ValueError("frequency must be positive and rising")
    return freq, z


def return_loss_db(freq, z, z0=50.0, fmax=2e9):
    """Smallest return loss up to fmax, as (dB, frequency)."""
    freq, z = _sweep(freq, z)
    if not (np.isfinite(z0) and z0 > 0):
        raise ValueError("z0 must be a positive resistance")
    if freq[-1] < fmax * (1 - 1e-9):
        raise ValueError(f"the sweep stops at {freq[-1]:.4g} Hz, short of {fmax:.4g} Hz")

    band = freq <= fmax * (1 + 1e-9)
    reflection = np.abs((z[band] - z0) / (z[band] + z0))
    worst = int(np.argmax(reflection))
    if reflection[worst] == 0:
        return float("inf"), float(freq[band][worst])
    return float(-20 * np.log10(reflection[worst])), float(freq[band][worst])


def shunt_capacitance(freq, z, at):
    """Capacitance Im(1/z) / (2 pi f), interpolated at frequency at."""
    freq, z = _sweep(freq, z)
    if np.any(z == 0):
        raise ValueError("an impedance of zero has no admittance")
    if not freq[0] <= at <= freq[-1]:
        raise ValueError(f"{at:.4g} Hz lies outside the sweep")
    capacitance = (1 / z).imag / (2 * np.pi * freq)
    return float(np.interp(at, freq, capacitance))

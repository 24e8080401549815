# ==============================================================================
# eye.py   Eye height and width of a sampled bit stream
# ==============================================================================

from dataclasses import dataclass

import numpy as np

from dqsim import waves

STEPS_PER_UI = 50


@dataclass
class Eye:
    height: float          # V, negative when the eye is closed
    width_ui: float
    delay: float           # s, best sampling instant after start
    threshold: float       # V
    opening: np.ndarray    # V, over delays
    delays: np.ndarray     # s


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

def _grid(delays, ui):
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size < 2 or not np.all(np.isfinite(delays)):
        raise ValueError("delays must be a 1-D grid of finite values")
    steps = np.diff(delays)
    step = steps.mean()
    if step <= 0 or np.any(np.abs(steps - step) > 1e-6 * step):
        raise ValueError("delays must be a rising uniform grid")
    if step > ui / STEPS_PER_UI * (1 + 1e-9):
        raise ValueError(f"delay step {step:.3g} s is coarser than ui/{STEPS_PER_UI}")
    if delays[-1] - delays[0] < ui * (1 - 1e-9):
        raise ValueError("the delay grid spans less than one UI")
    return delays


def _pattern(bits):
    bits = np.asarray(list(bits))
    if bits.ndim != 1 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be a flat list of 0 and 1")
    if bits.all() or not bits.any():
        raise ValueError("the pattern needs both ones and zeros")
    return bits.astype(bool)


def _edge(delays, margin, inside, outside):
    """Delay where the margin reaches zero between an open and a closed point."""
    fraction = margin[inside] / (margin[inside] - margin[outside])
    return delays[inside] + fraction * (delays[outside] - delays[inside])


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def measure(t, v, start, ui, bits, delays):
    """Eye of bit k sampled at start + delay + k*ui over a grid of delays."""
    if not ui > 0:
        raise ValueError("ui must be positive")
    ones = _pattern(bits)
    delays = _grid(delays, ui)
    t, v = waves._trace(t, v)

    # samples, one row per delay
    instants = start + delays[:, None] + ui * np.arange(ones.size)[None, :]
    values = waves.sample(t, v, instants)
    low_one = values[:, ones].min(axis=1)
    high_zero = values[:, ~ones].max(axis=1)
    opening = low_one - high_zero

    # Take the middle of a flat maximum, since a clean record gives a plateau
    # and its first point would sit at the edge of the eye.
    height = opening.max()
    tolerance = 1e-9 * max(np.ptp(v), abs(height), 1e-12)
    best = int(np.argmax(opening))
    last = best
    while last + 1 < opening.size and opening[last + 1] >= height - tolerance:
        last += 1
    best = (best + last) // 2
    threshold = 0.5 * (low_one[best] + high_zero[best])

    # open span around the best delay
    margin = np.minimum(low_one - threshold, threshold - high_zero)
    if margin[best] <= 0:
        width = 0.0
    else:
        left = best
        while left > 0 and margin[left - 1] > 0:
            left -= 1
        right = best
        while right + 1 < margin.size and margin[right + 1] > 0:
            right += 1
        if left == 0 or right == margin.size - 1:
            raise ValueError("the eye is open at an end of the delay grid, so widen it")
        width = (_edge(delays, margin, right, right + 1)
                 - _edge(delays, margin, left, left - 1)) / ui

    return Eye(height=float(height), width_ui=float(width), delay=float(delays[best]),
               threshold=float(threshold), opening=opening, delays=delays)


# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------

def plot(path, t, v, start, ui, result, title):
    """Traces folded two UI wide, the best sample at the middle."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import LineCollection

    t, v = waves._trace(t, v)
    origin = start + result.delay - ui
    count = int(np.floor((t[-1] - origin) / ui)) - 1
    segments = []
    for k in range(max(count, 0)):
        begin = origin + k * ui
        if begin < t[0]:
            continue
        end = begin + 2 * ui
        inside = (t > begin) & (t < end)
        times = np.concatenate(([begin], t[inside], [end]))
        segments.append(np.column_stack(((times - begin) * 1e12, np.interp(times, t, v))))
    if not segments:
        raise ValueError("the record is shorter than two UI after the start")

    figure, axes = plt.subplots(figsize=(5, 3.5), dpi=80)
    axes.add_collection(LineCollection(segments, linewidths=0.5, colors="tab:blue",
                                       alpha=0.3))
    axes.axhline(result.threshold, color="tab:red", linewidth=0.8)
    if result.height > 0:
        axes.plot([ui * 1e12] * 2,
                  [result.threshold - result.height / 2, result.threshold + result.height / 2],
                  color="black", linewidth=1.5)
    axes.set_xlim(0, 2 * ui * 1e12)
    axes.set_ylim(v.min() - 0.05 * np.ptp(v), v.max() + 0.05 * np.ptp(v))
    axes.set_xlabel("time (ps)")
    axes.set_ylabel("voltage (V)")
    axes.set_title(f"{title}\nheight {result.height * 1e3:.0f} mV, "
                   f"width {result.width_ui:.2f} UI", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)

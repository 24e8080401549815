# ==============================================================================
# lanemodel.py   Readings of the lane model's runs
# ==============================================================================

import re

import numpy as np

VREF_CODES  = 32
DELAY_CODES = 64


# ------------------------------------------------------------------------------
# Bench output
# ------------------------------------------------------------------------------

def figures(text, names):
    """Integer figures printed as 'tb: name = value', each exactly once."""
    found = {}
    for name, value in re.findall(r"(?m)^tb: (\w+) = (\S+)\s*$", text):
        if name in found:
            raise ValueError(f"the run printed {name} twice")
        try:
            found[name] = int(value)
        except ValueError:
            raise ValueError(f"{name} = {value} is not an integer") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError("the run printed no " + ", ".join(missing))
    return {name: found[name] for name in names}


# ------------------------------------------------------------------------------
# Training trace
# ------------------------------------------------------------------------------

def read_trace(path):
    """Samples and errors by (vref_code, delay_code), summed over visits."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"cannot read {path}: {error}") from error
    points = {}
    for number, line in enumerate(lines, start=1):
        line = line.split("#")[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != 4 or not all(field.isdigit() for field in fields):
            raise ValueError(f"{path} line {number}: expected four counts, got {line!r}")
        vref, delay, samples, errors = (int(field) for field in fields)
        if vref >= VREF_CODES or delay >= DELAY_CODES or errors > samples:
            raise ValueError(f"{path} line {number}: {line!r} is out of range")
        total = points.get((vref, delay), (0, 0))
        points[(vref, delay)] = (total[0] + samples, total[1] + errors)
    if not points:
        raise ValueError(f"{path} holds no points")
    return points


def pass_map(points):
    """1 where every sample was right, 0 where one was wrong, -1 where none was taken."""
    grid = -np.ones((VREF_CODES, DELAY_CODES), dtype=int)
    for (vref, delay), (samples, errors) in points.items():
        if samples:
            grid[vref, delay] = int(errors == 0)
    return grid


def plot_training(path, points, chosen, title):
    """Pass map of Vref against delay code, with the trained point."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.colors import ListedColormap

    grid = pass_map(points)
    vref, delay = chosen
    if not (0 <= vref < VREF_CODES and 0 <= delay < DELAY_CODES):
        raise ValueError(f"the trained point {chosen} lies outside the map")
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=80)
    colours = ListedColormap(["white", "tab:red", "tab:green"])
    axes.imshow(grid + 1, cmap=colours, vmin=0, vmax=2, origin="lower", aspect="auto",
                interpolation="nearest", extent=(-0.5, DELAY_CODES - 0.5, -0.5, VREF_CODES - 0.5))
    axes.plot([delay], [vref], marker="o", markersize=7, markerfacecolor="none",
              markeredgecolor="black", markeredgewidth=1.5)
    axes.set_xlabel("delay code")
    axes.set_ylabel("Vref code")
    axes.set_title(f"{title}\ngreen: no error, red: errors, trained point circled", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Pulse and mode comparison
# ------------------------------------------------------------------------------

def peak_above(t, v, level):
    """Highest excursion above level of a record that starts below it."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape or t.size < 2:
        raise ValueError("a pulse record needs matching 1-D time and voltage of two points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))) or np.any(np.diff(t) <= 0):
        raise ValueError("a pulse record needs finite values and rising time")
    if not v[0] < level:
        raise ValueError("the pulse record does not start below the level")
    peak = float(v.max() - level)
    if peak <= 0:
        raise ValueError("the pulse never rises above the level")
    return peak


def _within(t, v, begin, end):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise ValueError("a pulse record needs matching 1-D time and voltage")
    inside = (t >= begin) & (t <= end)
    return t[inside], v[inside]


def pulse_error_pct(model, transistors, level):
    """Peak error of the model's pulse as a share of the transistors' peak, in %.

    Each record is (t, v) on one time axis, and only the time both cover is
    compared. The peak of each is its highest point above level, and each must
    start below level, as a lone 1 after zeros does.
    """
    begin = max(np.min(model[0]), np.min(transistors[0]))
    end = min(np.max(model[0]), np.max(transistors[0]))
    if not end > begin:
        raise ValueError("the two pulse records share no time")
    reference = peak_above(*_within(*transistors, begin, end), level)
    return 100.0 * abs(peak_above(*_within(*model, begin, end), level) - reference) / reference


def preset_gain_pct(preset, main_only):
    """Eye height gained by the preset over main-only, in %."""
    if not main_only > 0:
        raise ValueError(f"the main-only eye is closed ({main_only:.4g}), so no gain can be given")
    return 100.0 * (preset / main_only - 1.0)


def agreement_pct(model, transistors):
    """Difference of the model's eye height from the transistors', as a share of theirs, in %.

    A closed transistor eye (negative height) still gives a share of its size,
    so the figure grows as the two part.
    """
    if not (np.isfinite(model) and np.isfinite(transistors)):
        raise ValueError("eye heights must be finite")
    if transistors == 0:
        raise ValueError("the transistor eye height is zero, so no share can be given")
    return 100.0 * abs(model - transistors) / abs(transistors)

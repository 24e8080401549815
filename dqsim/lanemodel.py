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


def trace_period(grid, shortest=2, bounds=(30, 60)):
    """Delay codes in one UI from a pass map, or None where no row shows it.

    A pass run and the fail run beside it span one UI where both are bounded by
    runs within the row. Each of the four runs must be at least shortest codes
    long, so that a blip of one code is no edge. The median over every such
    pair in range is taken.
    """
    spans = []
    for row in np.asarray(grid):
        runs, start = [], 0
        for code in range(1, len(row) + 1):
            if code == len(row) or row[code] != row[start]:
                runs.append((int(row[start]), code - start))
                start = code
        # the runs at the ends of the row, and any run next to an unvisited code, are open
        for index in range(1, len(runs) - 2):
            before, left, right, after = runs[index - 1:index + 3]
            values = {before[0], left[0], right[0], after[0]}
            if values == {0, 1} and min(before[1], left[1], right[1], after[1]) >= shortest:
                span = left[1] + right[1]
                if bounds[0] <= span <= bounds[1]:
                    spans.append(span)
    return int(round(float(np.median(spans)))) if spans else None


def plot_training(path, points, chosen, title):
    """Pass map of Vref against delay code, with the trained point.

    Where the map shows how many codes make one UI, the codes past 63 repeat
    the codes one UI earlier, so an eye that lies across both ends of the
    delay range is drawn whole, as the training joins it.
    """
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.colors import ListedColormap

    grid = pass_map(points)
    vref, delay = chosen
    if not (0 <= vref < VREF_CODES and 0 <= delay < DELAY_CODES):
        raise ValueError(f"the trained point {chosen} lies outside the map")
    period = trace_period(grid)
    shown = grid if period is None else np.hstack([grid, grid[:, DELAY_CODES - period:]])

    figure, axes = plt.subplots(figsize=(5 if period is None else 7, 3.2), dpi=80)
    colours = ListedColormap(["white", "tab:red", "tab:green"])
    axes.imshow(shown + 1, cmap=colours, vmin=0, vmax=2, origin="lower", aspect="auto",
                interpolation="nearest", extent=(-0.5, shown.shape[1] - 0.5, -0.5, VREF_CODES - 0.5))
    axes.plot([delay], [vref], marker="o", markersize=7, markerfacecolor="none",
              markeredgecolor="black", markeredgewidth=1.5)
    if period is None:
        axes.set_xlabel("delay code")
        note = "green: no error, red: errors, trained point circled"
    else:
        axes.axvline(DELAY_CODES - 0.5, color="black", linewidth=1, linestyle="--")
        axes.set_xlabel(f"delay code, and past 63 the code {period} below (one UI later)")
        note = f"one UI is {period} codes; green: no error, red: errors, trained point circled"
    axes.set_ylabel("Vref code")
    axes.set_title(f"{title}\n{note}", fontsize=9)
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

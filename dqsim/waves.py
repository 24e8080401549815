# ==============================================================================
# waves.py   Reading and sampling ngspice waveforms
# ==============================================================================

import numpy as np

EDGES = ("rise", "fall")


# ------------------------------------------------------------------------------
# wrdata files
# ------------------------------------------------------------------------------

def _plain(name):
    return "".join(str(name).split()).lower()


def _table(path, scale, names, width, either_way=False):
    names = list(names)
    if not names:
        raise ValueError("no vector names given")
    if len({_plain(name) for name in names}) != len(names):
        raise ValueError(f"vector names repeat: {names}")
    try:
        with open(path) as handle:
            lines = [line for line in handle.read().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"cannot read {path}: {error}") from error
    if not lines:
        raise ValueError(f"{path} is empty")

    # ngspice writes each vector name once per column
    header = [word.lower() for word in lines[0].split()]
    expected = [scale] + [_plain(name) for name in names for _ in range(width)]
    if header != expected:
        raise ValueError(f"{path}: header {header} differs from {expected} "
                         "(write it with wr_singlescale and wr_vecnames)")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(expected):
            raise ValueError(f"{path} line {number}: {len(fields)} columns, "
                             f"{len(expected)} expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path} line {number}: not a number") from None
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two rows")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: values that are not finite")
    steps = np.diff(table[:, 0])
    if not (np.all(steps > 0) or (either_way and np.all(steps < 0))):
        raise ValueError(f"{path}: {scale} does not move one way on every row")
    return table


def read_wrdata(path, names):
    """Transient vectors by the names given to wrdata, plus 't'."""
    names = list(names)
    if any(_plain(name) == "t" for name in names):
        raise ValueError("'t' is kept for the time axis")
    table = _table(path, "time", names, 1)
    result = {"t": table[:, 0]}
    for column, name in enumerate(names, start=1):
        result[name] = table[:, column]
    return result


def read_wrdata_dc(path, names):
    """DC vectors of a voltage-source sweep, up or down, plus 'v'."""
    names = list(names)
    if any(_plain(name) == "v" for name in names):
        raise ValueError("'v' is kept for the sweep axis")
    table = _table(path, "v-sweep", names, 1, either_way=True)
    result = {"v": table[:, 0]}
    for column, name in enumerate(names, start=1):
        result[name] = table[:, column]
    return result


def read_wrdata_ac(path, names):
    """Complex AC vectors by the names given to wrdata, plus 'f'."""
    names = list(names)
    if any(_plain(name) == "f" for name in names):
        raise ValueError("'f' is kept for the frequency axis")
    table = _table(path, "frequency", names, 2)
    result = {"f": table[:, 0]}
    for index, name in enumerate(names):
        result[name] = table[:, 1 + 2 * index] + 1j * table[:, 2 + 2 * index]
    return result


# ------------------------------------------------------------------------------
# Edges and samples
# ------------------------------------------------------------------------------

def _trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise ValueError("time and value must be 1-D arrays of one length")
    if t.size < 2:
        raise ValueError("a trace needs at least two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("the trace holds values that are not finite")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time does not rise")
    return t, v


def crossings(t, v, level, edge):
    """Times where v passes level in the given direction, interpolated."""
    if edge not in EDGES:
        raise ValueError(f"edge must be one of {EDGES}, not {edge!r}")
    t, v = _trace(t, v)
    if not np.isfinite(level):
        raise ValueError("the level must be finite")

    before, after = v[:-1], v[1:]
    if edge == "rise":
        index = np.nonzero((before < level) & (after >= level))[0]
    else:
        index = np.nonzero((before >= level) & (after < level))[0]

    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def sample(t, v, times):
    """Values at the given times by linear interpolation."""
    t, v = _trace(t, v)
    times = np.asarray(times, dtype=float)
    if not np.all(np.isfinite(times)):
        raise ValueError("sample times must be finite")
    if np.any(times < t[0]) or np.any(times > t[-1]):
        raise ValueError(f"a sample time lies outside {t[0]:.4g} to {t[-1]:.4g} s")
    return np.interp(times, t, v)


def bits(t, v, times, threshold):
    """Bits sampled at the given times, 1 where v lies above threshold."""
    values = np.atleast_1d(sample(t, v, times))
    return [int(value > threshold) for value in values]

# ==============================================================================
# ber.py   Statistical eye and bathtub of the lane model
# ==============================================================================

import numpy as np
from scipy.special import log_ndtr, logsumexp

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

PRESET       = (1, 1, 1)      # tap_enable of the programmed preset: A0, A2, A3
RESOLUTION   = 0.1e-3         # V, bin of the ISI distribution
PHASE_STEP   = 5.0            # ps, grid of the bathtub
FINE_STEP    = 1.0            # ps, grid near the target crossings and the trained phases
PHASE_SPAN   = (-0.25, 1.25)  # UI, bathtub grid around the model's bit window
JITTER_SPAN  = 12.0           # sigmas each side of the phase average
JITTER_STEPS = 241
TARGET       = -12.0          # log10 BER of the bathtub width
LN10         = np.log(10.0)

# Below 1e-40 the Gaussian tails of the stated noise and jitter say nothing
# about the lane, so an estimate is printed at the floor and flagged.
LOG10_FLOOR  = -40.0


# ------------------------------------------------------------------------------
# Model equations
# ------------------------------------------------------------------------------

def _number(params, name):
    if name not in params:
        raise ValueError(f"the parameters hold no {name}")
    value = params[name]
    if not np.isscalar(value) or not np.isfinite(value):
        raise ValueError(f"{name} = {value!r} is not a finite number")
    return float(value)


def _list(params, name, count=None):
    if name not in params:
        raise ValueError(f"the parameters hold no {name}")
    values = np.asarray(params[name], dtype=float)
    if values.ndim != 1 or values.size < 2 or (count and values.size != count):
        raise ValueError(f"{name} holds {values.size} values")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds values that are not finite")
    return values


def step(params, t):
    """Unit step response at t ps after a change, interpolated as the model does."""
    table = _list(params, "step")
    dt = _number(params, "step_dt_ps")
    if dt <= 0:
        raise ValueError("step_dt_ps must be positive")
    t = np.asarray(t, dtype=float)
    grid = dt * np.arange(table.size)
    return np.where(t <= 0, 0.0, np.interp(t, grid, table))


def pulse(params, t):
    """Response to a one-UI unit pulse, t ps after its start."""
    ui = _number(params, "ui_ps")
    return step(params, t) - step(params, np.asarray(t, dtype=float) - ui)


def arrival(params):
    """Half-swing point of the step table, the flight time of a bit (ps)."""
    table = _list(params, "step")
    dt = _number(params, "step_dt_ps")
    half = 0.5 * table[-1]
    for k in range(1, table.size):
        if table[k] >= half:
            return dt * (k - 1 + (half - table[k - 1]) / (table[k] - table[k - 1]))
    raise ValueError("the step table never reaches half its final value")


def source_levels(params, taps=PRESET):
    """Equivalent source level by [following][present][previous][earlier] bit.

    A1 always fires, A0 before a change, A2 after one and A3 two bits after
    one, as the model's leg count.
    """
    up = _list(params, "drv_up_v", 6)
    down = _list(params, "drv_dn_v", 6)
    table = np.zeros((2, 2, 2, 2))
    for following in (0, 1):
        for present in (0, 1):
            for previous in (0, 1):
                for earlier in (0, 1):
                    legs = (taps[0] and present != following) * 1 + (taps[1] and present != previous) * 3 \
                        + (taps[2] and present != earlier) * 1
                    table[following, present, previous, earlier] = (up if present else down)[legs]
    return table


def far_pad(params, bits, times, first, taps=PRESET):
    """Far-pad voltage of the model for serial bits launched from first ps on, zeros after."""
    ui = _number(params, "ui_ps")
    vtt = _number(params, "vtt")
    table = source_levels(params, taps)
    bits = [int(bit) for bit in bits]
    if not bits or any(bit not in (0, 1) for bit in bits):
        raise ValueError("bits must be a list of 0 and 1")
    padded = [0, 0] + bits + [0, 0, 0, 0]
    times = np.asarray(times, dtype=float)
    v = np.full(times.shape, vtt)
    level = vtt
    for n in range(len(bits) + 3):
        earlier, previous, present, following = padded[n:n + 4]
        now = table[following, present, previous, earlier]
        if now != level:
            v += (now - level) * step(params, times - first - n * ui)
            level = now
    return v


def strobe_wave(params, times, taps=PRESET):
    """Far-pad DQS in steady 1010, time 0 at the launch of a 1 (ps)."""
    ui = _number(params, "ui_ps")
    vtt = _number(params, "vtt")
    table = source_levels(params, taps)
    high, low = table[0, 1, 0, 1], table[1, 0, 1, 0]
    times = np.asarray(times, dtype=float)
    span = _number(params, "step_dt_ps") * (len(_list(params, "step")) - 1)
    reach = int(np.ceil(span / ui)) + 2
    v = np.full(times.shape, vtt)
    for n in range(int(np.floor(times.min() / ui)) - reach, int(np.ceil(times.max() / ui)) + 1):
        v += ((high if n % 2 == 0 else low) - vtt) * pulse(params, times - n * ui)
    return v


def _one_crossing(t, v, level, rising):
    above = v > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = [k for k in index if above[k + 1] == rising]
    if len(index) != 1:
        raise ValueError(f"the strobe crosses {len(index)} times in one direction within a UI")
    k = index[0]
    return float(t[k] + (t[k + 1] - t[k]) * (level - v[k]) / (v[k + 1] - v[k]))


def strobe_crossings(params, taps=PRESET):
    """DQS crossings of VTT after the launch of its rising and of its falling bit (ps)."""
    ui = _number(params, "ui_ps")
    vtt = _number(params, "vtt")
    flight = arrival(params)
    rise_t = np.arange(flight - ui / 2, flight + ui / 2, 0.1)
    fall_t = rise_t + ui
    rise = _one_crossing(rise_t, strobe_wave(params, rise_t, taps), vtt, True)
    fall = _one_crossing(fall_t, strobe_wave(params, fall_t, taps), vtt, False) - ui
    return rise, fall


def sampling_phases(params, delay_code, taps=PRESET):
    """Sampling instant of each slicer within the model's bit window (ps from its start).

    The even slicer follows the DQS rising crossing and the odd one the falling
    crossing, each through strobe_path_ps and the aperture. The model counts a
    sample against the bit whose window, one arrival after its launch, holds it.
    """
    ui = _number(params, "ui_ps")
    paths = _list(params, "strobe_path_ps", 64)
    if not 0 <= delay_code < 64:
        raise ValueError(f"delay code {delay_code} lies outside 0 to 63")
    after = paths[delay_code] + _number(params, "aperture_ps") - arrival(params)
    rise, fall = strobe_crossings(params, taps)
    return {"even": float((rise + after) % ui), "odd": float((fall + after) % ui)}


def cursors(params, tau):
    """Pulse weights of bits first, first + 1, ... for a sample tau ps after bit 0's launch."""
    ui = _number(params, "ui_ps")
    span = _number(params, "step_dt_ps") * (len(_list(params, "step")) - 1)
    last = max(int(np.floor(tau / ui)), 0)
    first = min(int(np.floor((tau - span) / ui)) - 1, 0)
    weights = pulse(params, tau - ui * np.arange(first, last + 1))
    return first, weights


# ------------------------------------------------------------------------------
# Statistical eye
# ------------------------------------------------------------------------------

def _shift_add(target, source, low, high, shift, weight):
    """Adds weight * source[low:high] moved by shift bins, split between two neighbours."""
    whole = int(np.floor(shift))
    part = shift - whole
    target[low + whole:high + whole] += (1.0 - part) * weight * source[low:high]
    if part > 0:
        target[low + whole + 1:high + whole + 1] += part * weight * source[low:high]


def isi_distribution(weights, first, table, vtt, bit, resolution=RESOLUTION):
    """Distribution of v - vtt at the sample, given bit 0, every other bit equiprobable.

    Bit n adds (level - vtt) * weights[n - first], where its level depends on
    bits n+1 to n-2, so the sum is built over a trellis of the last three bits.
    Each term is split between its two nearest bins, which keeps the mean and
    widens the distribution by at most resolution / 2 per term in quadrature.
    Returns the bin values (V) and their probabilities.
    """
    weights = np.asarray(weights, dtype=float)
    table = np.asarray(table, dtype=float)
    if weights.ndim != 1 or weights.size == 0 or not np.all(np.isfinite(weights)):
        raise ValueError("the pulse needs at least one finite weight")
    if not first <= 0 < first + weights.size:
        raise ValueError("the pulse weights do not hold bit 0")
    if table.shape != (2, 2, 2, 2) or not np.all(np.isfinite(table)):
        raise ValueError("the level table needs 16 finite levels")
    if bit not in (0, 1):
        raise ValueError("bit 0 must be 0 or 1")
    if not resolution > 0:
        raise ValueError("the resolution must be positive")

    # bounds of the sum, in bins, each step taken from zero
    terms = ((table - vtt)[None, ...] * weights[:, None, None, None, None]).reshape(weights.size, -1)
    lowest = np.minimum(np.floor(terms.min(axis=1) / resolution), 0).astype(int)
    highest = np.maximum(np.floor(terms.max(axis=1) / resolution) + 1, 0).astype(int)
    origin = int(lowest.sum()) - 2
    size = int(highest.sum()) - origin + 3
    states = np.zeros((8, size))
    moved = np.zeros((8, size))
    start = -origin
    low, high = start, start + 1

    # state: bits n, n-1, n-2 as 4, 2, 1
    for state in range(8):
        if first == 0 and (state >> 2) != bit:
            continue
        states[state, start] = 1.0
    states /= states.sum()

    for index, weight in enumerate(weights):
        n = first + index
        following = [bit] if n + 1 == 0 else [0, 1]
        chance = 1.0 / len(following)
        shifts = [(state, bit_next, (table[bit_next, state >> 2, (state >> 1) & 1, state & 1] - vtt)
                   * weight / resolution)
                  for state in range(8) for bit_next in following if states[state, low:high].any()]
        reach = (min(int(np.floor(shift)) for _, _, shift in shifts),
                 max(int(np.floor(shift)) + 1 for _, _, shift in shifts))
        moved[:, low + reach[0]:high + reach[1]] = 0.0
        for state, bit_next, shift in shifts:
            present, previous = state >> 2, (state >> 1) & 1
            _shift_add(moved[bit_next * 4 + present * 2 + previous], states[state], low, high, shift, chance)
        states, moved = moved, states
        low, high = low + reach[0], high + reach[1]

    probability = states[:, low:high].sum(axis=0)
    values = (np.arange(low, high) + origin) * resolution
    kept = probability > 0
    return values[kept], probability[kept]


def error_log10(weights, first, table, vtt, threshold, noise, resolution=RESOLUTION):
    """log10 of the mean of P(1 read as 0) and P(0 read as 1), Gaussian slicer noise of sigma noise."""
    if not (np.isfinite(noise) and noise > 0):
        raise ValueError(f"the noise sigma {noise!r} must be positive and finite")
    if not np.isfinite(threshold):
        raise ValueError("the threshold must be finite")
    logs = []
    for bit in (0, 1):
        values, probability = isi_distribution(weights, first, table, vtt, bit, resolution)
        margin = (vtt + values - threshold) / noise
        if bit:
            margin = -margin
        logs.append(logsumexp(np.log(probability) + log_ndtr(margin)))
    return float((np.logaddexp(*logs) - np.log(2.0)) / LN10)


def jittered(phases, log10_ber, jitter, at):
    """log10 BER averaged over a Gaussian sampling phase of sigma jitter (ps).

    log10_ber is given on a rising grid of phases and is interpolated linearly
    between its points.
    """
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(log10_ber, dtype=float)
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if phases.ndim != 1 or phases.size < 2 or values.shape != phases.shape or np.any(np.diff(phases) <= 0):
        raise ValueError("the BER curve needs a rising grid of phases and one value each")
    if not (np.all(np.isfinite(values)) and np.all(np.isfinite(at))):
        raise ValueError("the BER curve and phases must be finite")
    if not (np.isfinite(jitter) and jitter >= 0):
        raise ValueError(f"the jitter sigma {jitter!r} must be finite and not negative")
    if jitter == 0:
        offsets, logw = np.zeros(1), np.zeros(1)
    else:
        offsets = np.linspace(-JITTER_SPAN, JITTER_SPAN, JITTER_STEPS) * jitter
        logw = -0.5 * (offsets / jitter) ** 2
        logw -= logsumexp(logw)
    points = at[:, None] + offsets[None, :]
    if points.min() < phases[0] or points.max() > phases[-1]:
        raise ValueError("the phase average runs off the BER curve, so widen its grid")
    logs = np.interp(points, phases, values) * LN10
    return logsumexp(logs + logw[None, :], axis=1) / LN10


def width(phases, log10_ber, target=TARGET):
    """Span of phases around the lowest BER where log10 BER stays at or below target.

    The edges are interpolated linearly in log10 BER. The width is 0 when the
    curve never reaches the target.
    """
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(log10_ber, dtype=float)
    if phases.ndim != 1 or values.shape != phases.shape or phases.size < 3:
        raise ValueError("the BER curve needs a grid of at least three phases")
    best = int(np.argmin(values))
    if values[best] > target:
        return 0.0
    left, right = best, best
    while left > 0 and values[left - 1] <= target:
        left -= 1
    while right < values.size - 1 and values[right + 1] <= target:
        right += 1
    if left == 0 or right == values.size - 1:
        raise ValueError("the bathtub stays below the target at an end of its grid, so widen it")

    def edge(inside, outside):
        return phases[inside] + (target - values[inside]) / (values[outside] - values[inside]) \
            * (phases[outside] - phases[inside])

    return float(edge(right, right + 1) - edge(left, left - 1))


def worse(results):
    """Name of the result with the higher log10 BER, the first one on a tie."""
    if not results:
        raise ValueError("no results to compare")
    for name, result in results.items():
        if not np.isfinite(result["log10_ber"]):
            raise ValueError(f"{name}: log10 BER is not finite")
    judged = None
    for name, result in results.items():
        if judged is None or result["log10_ber"] > results[judged]["log10_ber"]:
            judged = name
    return judged


# ------------------------------------------------------------------------------
# Estimate at the trained codes
# ------------------------------------------------------------------------------

def estimate(params, vref_code, delay_code, jitters, taps=PRESET):
    """Statistical eye of the model at the trained Vref and delay code, for both slicers.

    jitters gives the strobe path's Gaussian sigma (ps) of each slicer clock,
    by "even" and "odd". The slicer noise and offset come from the parameters.
    """
    ui = _number(params, "ui_ps")
    vtt = _number(params, "vtt")
    noise = _number(params, "slicer_noise_mv") * 1e-3
    vref = _list(params, "vref_v", 32)
    if not 0 <= vref_code < 32:
        raise ValueError(f"vref code {vref_code} lies outside 0 to 31")
    threshold = vref[vref_code] + _number(params, "slicer_offset_mv") * 1e-3
    table = source_levels(params, taps)
    flight = arrival(params)
    trained = sampling_phases(params, delay_code, taps)
    if sorted(jitters) != sorted(trained):
        raise ValueError(f"jitter is given for {sorted(jitters)}, not for {sorted(trained)}")

    known = {}

    def evaluate(points):
        for phase in np.round(points, 6):
            if phase not in known:
                first, weights = cursors(params, flight + phase)
                known[phase] = error_log10(weights, first, table, vtt, threshold, noise)
        phases = np.array(sorted(known))
        return phases, np.array([known[phase] for phase in phases])

    # The coarse grid is refined where the bathtub crosses the target and
    # around each trained phase, where the width and estimate are read.
    phases, curve = evaluate(np.arange(PHASE_SPAN[0] * ui, PHASE_SPAN[1] * ui + PHASE_STEP / 2, PHASE_STEP))
    above = curve > TARGET
    fine = []
    for k in np.nonzero(above[1:] != above[:-1])[0]:
        fine.append(np.arange(phases[k] - PHASE_STEP, phases[k + 1] + PHASE_STEP + FINE_STEP / 2, FINE_STEP))
    for name, phase in trained.items():
        reach = JITTER_SPAN * float(jitters[name]) + 2 * FINE_STEP
        fine.append(phase + np.arange(-reach, reach + FINE_STEP / 2, FINE_STEP))
    if fine:
        phases, curve = evaluate(np.concatenate(fine))

    results = {}
    for name, phase in trained.items():
        sigma = float(jitters[name])
        inner = phases[(phases >= phases[0] + JITTER_SPAN * sigma) & (phases <= phases[-1] - JITTER_SPAN * sigma)]
        smeared = jittered(phases, curve, sigma, inner)
        results[name] = {"phase_ps": phase, "jitter_ps": sigma,
                         "log10_ber": float(jittered(phases, curve, sigma, phase)[0]),
                         "width_ui": width(inner, smeared) / ui, "phases_ps": inner, "curve": smeared}
    return {"noise_mv": noise * 1e3, "threshold_v": threshold, "phases_ps": phases, "curve": curve,
            "slicers": results, "judged": worse(results)}


def floored(log10_ber):
    """The printed estimate and whether it was floored."""
    if not np.isfinite(log10_ber):
        raise ValueError("log10 BER is not finite")
    if log10_ber < LOG10_FLOOR:
        return LOG10_FLOOR, 1
    return float(log10_ber), 0


# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------

def plot_bathtub(path, result, ui, title):
    """log10 BER against sampling phase for each slicer, the trained phases marked."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    phases = np.asarray(result["phases_ps"]) / ui
    figure, axes = plt.subplots(figsize=(5, 3.5), dpi=80)
    for (name, slicer), color in zip(sorted(result["slicers"].items()), ("tab:blue", "tab:orange")):
        axes.plot(np.asarray(slicer["phases_ps"]) / ui, np.maximum(slicer["curve"], LOG10_FLOOR), color=color,
                  linewidth=1.2,
                  label=f"{name} slicer, jitter {slicer['jitter_ps']:.2f} ps")
        axes.axvline(slicer["phase_ps"] / ui, color=color, linewidth=0.8, linestyle="--")
    axes.axhline(TARGET, color="tab:red", linewidth=0.8)
    axes.set_xlim(phases[0], phases[-1])
    axes.set_ylim(LOG10_FLOOR - 1, 0.5)
    axes.set_xlabel("sampling phase in the bit window (UI)")
    axes.set_ylabel(f"log10 BER (floored at {LOG10_FLOOR:.0f})")
    axes.legend(fontsize=7, loc="lower left")
    judged = result["slicers"][result["judged"]]
    axes.set_title(f"{title}\nnoise {result['noise_mv']:.2f} mV, {result['judged']} slicer "
                   f"{judged['width_ui']:.2f} UI wide at 1e-12", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)

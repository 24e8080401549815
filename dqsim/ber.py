# ==============================================================================
# ber.py   Statistical eye and bathtub of the lane model
# ==============================================================================

import numpy as np
from scipy.optimize import brentq
from scipy.special import log_ndtr, logsumexp, ndtri_exp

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
LOG10_LEAST  = -1e4           # below any share of BER that can matter, in place of log(0)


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

    The even slicer follows the DQS rising crossing through strobe_path_ps and
    the odd one the falling crossing through strobe_fall_ps, each then through
    the aperture. The model counts a sample against the bit whose window, one
    arrival after its launch, holds it.
    """
    ui = _number(params, "ui_ps")
    paths = strobe_paths(params, delay_code)
    after = _number(params, "aperture_ps") - arrival(params)
    rise, fall = strobe_crossings(params, taps)
    return {"even": float((rise + paths["even"] + after) % ui), "odd": float((fall + paths["odd"] + after) % ui)}


def strobe_paths(params, delay_code):
    """Strobe path delay (ps) at the delay code of each slicer's DQS edge, rising for even and falling for odd."""
    if not 0 <= delay_code < 64:
        raise ValueError(f"delay code {delay_code} lies outside 0 to 63")
    return {"even": float(_list(params, "strobe_path_ps", 64)[delay_code]),
            "odd": float(_list(params, "strobe_fall_ps", 64)[delay_code])}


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
        alive = np.nonzero(states[:, low:high].any(axis=1))[0]
        shifts = [(state, bit_next, (table[bit_next, state >> 2, (state >> 1) & 1, state & 1] - vtt)
                   * weight / resolution)
                  for state in alive for bit_next in following]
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
    between its points on the Q scale (the Gaussian argument that gives each
    BER), on which an edge that noise or jitter blurs is a straight line.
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
    scale = -ndtri_exp(values * LN10)
    logs = log_ndtr(-np.interp(points, phases, scale))
    return logsumexp(logs + logw[None, :], axis=1) / LN10


def edges(phases, log10_ber, target=TARGET, exact=None):
    """Early and late edge of the span around the lowest BER where log10 BER stays at or below target.

    The edges are interpolated linearly in log10 BER, or found by root search
    on exact (a function of the phase) between the two grid points that
    bracket each. None when the curve never reaches the target.
    """
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(log10_ber, dtype=float)
    if phases.ndim != 1 or values.shape != phases.shape or phases.size < 3:
        raise ValueError("the BER curve needs a grid of at least three phases")
    if not np.all(np.isfinite(values)) or np.any(np.diff(phases) <= 0):
        raise ValueError("the BER curve needs a rising grid of phases and finite values")
    best = int(np.argmin(values))
    if values[best] > target:
        return None
    left, right = best, best
    while left > 0 and values[left - 1] <= target:
        left -= 1
    while right < values.size - 1 and values[right + 1] <= target:
        right += 1
    if left == 0 or right == values.size - 1:
        raise ValueError("the bathtub stays below the target at an end of its grid, so widen it")

    def edge(inside, outside):
        if exact is not None:
            return brentq(lambda phase: exact(phase) - target, *sorted((phases[inside], phases[outside])),
                          xtol=1e-6)
        return phases[inside] + (target - values[inside]) / (values[outside] - values[inside]) \
            * (phases[outside] - phases[inside])

    return float(edge(left, left - 1)), float(edge(right, right + 1))


def width(phases, log10_ber, target=TARGET):
    """Span of phases around the lowest BER where log10 BER stays at or below target, 0 when it never does."""
    found = edges(phases, log10_ber, target)
    return 0.0 if found is None else found[1] - found[0]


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
# Margin terms
# ------------------------------------------------------------------------------

# Stated budgets, not simulated. Transmit jitter is DQ against DQS at the
# sender's pads, Gaussian, and 5 ps rms is the budget with which the margin
# aim of 0.25 UI was set; the sender's clock is common to both and cancels.
# Supply noise is the peak excursion about the corner's DC supply, the same on
# VDD and VDDS of one slice (one rail on the die, apart on the benches only
# for the energy figures) and independent between the two slices. It is taken
# as slower than the strobe path's 1.1 to 2.8 ns, so a DC shift of the supply
# in the benches stands for it.
TX_JITTER_PS = 5.0
SUPPLY_NOISE = 0.02

# Mismatch is held at three sigma, the multiple of the slicer offset row.
# Both slicers share the swept Vref and the delay code, so training centres
# the mean of their offsets and of their two edges' instants, and each slicer
# keeps half the difference of the pair.
MISMATCH_SIGMAS = 3.0

# Recorded figures by corner, each from the run named. The vref bench reads
# its output 25 to 40 ns after a one-code step, which still holds part of the
# step's settling, so the load's offset is taken either way at its size.
#   vref_load_mv      Vref output at code 16 with two slicers clocked, less its DC tap (vref bench, run MG-V)
#   kick_mv           peak excursion of that output about its mean (vref bench, run MG-V)
#   offset_sigma_mv   slicer offset sigma over 16 mismatch samples (slicer bench, run MG-O)
#   dcd_sigma_ps      sigma over 8 mismatch samples of the falling less the rising delay of
#                     rx_strobe and rx_delay at codes 0 and 63, linear in between within 0.5 ps
#                     (strobe bench, runs MG-DM)
#   delay_per_supply  largest relative change of the delay of rx_strobe and rx_delay, either edge
#                     and any code, over the relative change of VDD, at VDD +-2 % (strobe bench,
#                     runs MG-S)
RECORDED_KEYS = ("vref_load_mv", "kick_mv", "offset_sigma_mv", "dcd_sigma_ps", "delay_per_supply")
RECORDED = {
    #              vref_load_mv   kick_mv  offset_sigma_mv  dcd_sigma_ps    delay_per_supply
    "tt":      (   -6.03,         2.36,    6.47,            ( 8.03, 14.12), 1.822),
    "ss":      (   -8.01,         1.97,    6.26,            (11.77, 21.36), 1.902),
    "ss_cold": (  -14.84,         1.85,    6.13,            (11.53, 20.75), 2.385),
    "ff":      (   -3.17,         2.73,    6.96,            ( 6.32,  9.87), 1.518),
}

MARGINS       = ("early_ui", "late_ui", "high_mv", "low_mv")
VOLTAGE_TERMS = ("vref_load", "kick", "offsets", "supply")
TIMING_TERMS  = {"even": ("supply", "dcd_spread"), "odd": ("supply", "dcd_spread")}


def recorded(corner):
    """The recorded figures of a corner by name; a corner without them raises."""
    if corner not in RECORDED:
        raise ValueError(f"no recorded margin figures for corner {corner!r}")
    return dict(zip(RECORDED_KEYS, RECORDED[corner]))


def margin_terms(params, corner, vref_code, delay_code, taps=PRESET):
    """Deterministic and stated terms of the margins at the trained codes.

    Voltage bounds (mV) and timing bounds (ps, by slicer) each move the
    threshold or the sampling instant either way. Supply noise moves every
    level with its own supply in proportion: the sender's source levels, and
    the receiver's VTT and Vref taps. The whole strobe path and the aperture
    take the relative delay change that the strobe bench recorded for the
    receiver and the delay line.
    """
    figures = recorded(corner)
    vtt = _number(params, "vtt")
    vref = _list(params, "vref_v", 32)
    paths = strobe_paths(params, delay_code)
    if not 0 <= vref_code < 32:
        raise ValueError(f"vref code {vref_code} lies outside 0 to 31")
    table = source_levels(params, taps)
    gain = _list(params, "step")[-1]
    sender = gain * np.max(np.abs(table))
    receiver = abs(vtt * (1.0 - gain) - vref[vref_code])
    aperture = _number(params, "aperture_ps")
    spread_ps = MISMATCH_SIGMAS * np.interp(delay_code, (0, 63), figures["dcd_sigma_ps"]) / 2
    return {
        "voltage_mv": {"vref_load": abs(figures["vref_load_mv"]), "kick": figures["kick_mv"],
                       "offsets": MISMATCH_SIGMAS * figures["offset_sigma_mv"] / np.sqrt(2.0),
                       "supply": SUPPLY_NOISE * (sender + receiver) * 1e3},
        "timing_ps": {slicer: {"supply": figures["delay_per_supply"] * SUPPLY_NOISE * (delay + aperture),
                               "dcd_spread": spread_ps} for slicer, delay in paths.items()},
        "tx_jitter_ps": TX_JITTER_PS,
    }


def _checked_terms(terms, slicers):
    try:
        voltage = {name: float(value) for name, value in terms["voltage_mv"].items()}
        timing = {slicer: {name: float(value) for name, value in terms["timing_ps"][slicer].items()}
                  for slicer in slicers}
        tx = float(terms["tx_jitter_ps"])
    except (KeyError, TypeError, AttributeError, ValueError) as error:
        raise ValueError(f"the margin terms are incomplete or garbled: {error!r}") from None
    if sorted(voltage) != sorted(VOLTAGE_TERMS):
        raise ValueError(f"the voltage terms are {sorted(voltage)}, not {sorted(VOLTAGE_TERMS)}")
    for slicer, parts in timing.items():
        if sorted(parts) != sorted(TIMING_TERMS.get(slicer, ())):
            raise ValueError(f"the {slicer} slicer's timing terms are {sorted(parts)}, "
                             f"not {sorted(TIMING_TERMS.get(slicer, ()))}")
    bounds = list(voltage.values()) + [value for parts in timing.values() for value in parts.values()] + [tx]
    if not all(np.isfinite(value) and value >= 0 for value in bounds):
        raise ValueError("every margin term must be finite and not negative")
    return voltage, timing, tx


# ------------------------------------------------------------------------------
# Statistical eye at the trained codes
# ------------------------------------------------------------------------------

class StatisticalEye:
    """ISI distributions of the far pad by sampling phase in the bit window, each built once."""

    def __init__(self, params, noise, taps=PRESET):
        if not (np.isfinite(noise) and noise > 0):
            raise ValueError(f"the noise sigma {noise!r} must be positive and finite")
        self.params = params
        self.noise = noise
        self.vtt = _number(params, "vtt")
        self.table = source_levels(params, taps)
        self.flight = arrival(params)
        self.known = {}

    def distributions(self, phase):
        """Pad voltages and their log probabilities for a sent 0 and a sent 1."""
        key = round(float(phase), 6)
        if key not in self.known:
            first, weights = cursors(self.params, self.flight + key)
            self.known[key] = tuple((self.vtt + values, np.log(probability)) for values, probability in
                                    (isi_distribution(weights, first, self.table, self.vtt, bit) for bit in (0, 1)))
        return self.known[key]

    def side(self, phases, threshold, bit):
        """log10 of half the chance that bit is read wrong, by phase (its share of the BER).

        Bins more than 40 sigma beyond the threshold are left out, which
        changes no result above 1e-300.
        """
        logs = []
        for phase in phases:
            values, logp = self.distributions(phase)[bit]
            if bit:
                kept = slice(0, np.searchsorted(values, threshold + 40 * self.noise))
                margin = (values[kept] - threshold) / self.noise
            else:
                kept = slice(np.searchsorted(values, threshold - 40 * self.noise), values.size)
                margin = (threshold - values[kept]) / self.noise
            if margin.size:
                weighted = logp[kept] + log_ndtr(-margin)
                top = weighted.max()
                logs.append(top + np.log(np.exp(weighted - top).sum()))
            else:
                logs.append(-np.inf)
        return np.maximum((np.array(logs) - np.log(2.0)) / LN10, LOG10_LEAST)

    def ber(self, phases, threshold):
        """log10 BER by phase, both bits equiprobable."""
        return np.logaddexp(*(self.side(phases, threshold, bit) * LN10 for bit in (0, 1))) / LN10


def _window(phases, centre, reach):
    """Grid phases covering centre +- reach, one more each side."""
    low = max(int(np.searchsorted(phases, centre - reach)) - 1, 0)
    high = min(int(np.searchsorted(phases, centre + reach, side="right")) + 1, phases.size)
    if phases[low] > centre - reach or phases[high - 1] < centre + reach:
        raise ValueError("the phase average runs off the BER curve, so widen its grid")
    return phases[low:high]


def _level(eye, phases, instant, sigma, bit):
    """Threshold at which the jitter-averaged share of BER of bit reaches the target."""
    window = _window(phases, instant, JITTER_SPAN * sigma)
    found = [eye.distributions(phase)[bit][0] for phase in window]
    lowest = min(values[0] for values in found) - 12 * eye.noise
    highest = max(values[-1] for values in found) + 12 * eye.noise

    def excess(threshold):
        return jittered(window, eye.side(window, threshold, bit), sigma, instant)[0] - TARGET

    if (excess(lowest) < 0) != bool(bit) or (excess(highest) > 0) != bool(bit):
        raise ValueError("the threshold search does not bracket the target")
    return brentq(excess, lowest, highest, xtol=1e-6)


def slicer_margins(eye, phases, instant, sigma, timing, threshold, voltage, ui):
    """Margins of one slicer at 1e-12 about its trained instant and threshold.

    timing and voltage are the sums of the deterministic bounds (ps and V),
    which move the instant and the threshold either way, and sigma the
    Gaussian jitter (ps). Each margin is the least over the bounds' ends. The
    timing margins are read from the jitter-averaged bathtub at each end of
    the threshold's range and the voltage margins from the jitter-averaged
    contours of the ones and zeros at each end of the instant's range. A
    closed bathtub gives both edges at its lowest point, so one margin at
    least is negative. Returns the margins, the log10 BER at the worst ends
    and the bathtubs by threshold end.
    """
    inner = phases[(phases >= phases[0] + JITTER_SPAN * sigma) & (phases <= phases[-1] - JITTER_SPAN * sigma)]
    thresholds = (threshold - voltage, threshold + voltage)
    instants = (instant - timing, instant + timing)
    early, late, worst, curves = np.inf, np.inf, -np.inf, []
    for level in thresholds:
        raw = eye.ber(phases, level)

        def exact(phase, raw=raw):
            return jittered(phases, raw, sigma, phase)[0]

        smeared = jittered(phases, raw, sigma, inner)
        found = edges(inner, smeared, TARGET, exact)
        if found is None:
            lowest = float(inner[int(np.argmin(smeared))])
            found = (lowest, lowest)
        early = min(early, instants[0] - found[0])
        late = min(late, found[1] - instants[1])
        worst = max(worst, float(np.max(jittered(phases, raw, sigma, instants))))
        curves.append(smeared)
    top = min(_level(eye, phases, moment, sigma, 1) for moment in instants)
    bottom = max(_level(eye, phases, moment, sigma, 0) for moment in instants)
    margins = {"early_ui": early / ui, "late_ui": late / ui,
               "high_mv": (top - thresholds[1]) * 1e3, "low_mv": (thresholds[0] - bottom) * 1e3}
    return margins, worst, inner, np.maximum(*curves)


def least_margins(slicers):
    """Each margin at the slicer where it is least, and that slicer's name (the first one on a tie)."""
    if not slicers:
        raise ValueError("no slicers to compare")
    least = {}
    for margin in MARGINS:
        judged = None
        for name, result in slicers.items():
            value = result["margins"][margin]
            if not np.isfinite(value):
                raise ValueError(f"{name}: margin {margin} is not finite")
            if judged is None or value < slicers[judged]["margins"][margin]:
                judged = name
        least[margin] = (slicers[judged]["margins"][margin], judged)
    return least


def estimate(params, vref_code, delay_code, jitters, terms, taps=PRESET):
    """Error rate and margins of the model at the trained Vref and delay code, for both slicers.

    jitters gives the strobe path's Gaussian sigma (ps) of each slicer clock,
    by "even" and "odd", and terms those of margin_terms. The slicer noise
    and offset come from the parameters.
    """
    ui = _number(params, "ui_ps")
    noise = _number(params, "slicer_noise_mv") * 1e-3
    vref = _list(params, "vref_v", 32)
    if not 0 <= vref_code < 32:
        raise ValueError(f"vref code {vref_code} lies outside 0 to 31")
    trained = sampling_phases(params, delay_code, taps)
    if sorted(jitters) != sorted(trained):
        raise ValueError(f"jitter is given for {sorted(jitters)}, not for {sorted(trained)}")
    voltage, timing, tx = _checked_terms(terms, trained)
    for name in trained:
        if not (np.isfinite(jitters[name]) and jitters[name] >= 0):
            raise ValueError(f"the {name} slicer's jitter {jitters[name]!r} must be finite and not negative")
    threshold = vref[vref_code] + _number(params, "slicer_offset_mv") * 1e-3
    spread = sum(voltage.values()) * 1e-3
    sigmas = {name: float(np.hypot(jitters[name], tx)) for name in trained}

    # The grid is no coarser than the least jitter, which the phase average
    # interpolates across in log10 BER.
    step = float(np.clip(min(sigmas.values()), FINE_STEP, PHASE_STEP))
    phases = np.arange(np.ceil(PHASE_SPAN[0] * ui / step), np.floor(PHASE_SPAN[1] * ui / step) + 1) * step
    eye = StatisticalEye(params, noise, taps)

    results = {}
    centred = eye.ber(phases, threshold)
    for name, phase in trained.items():
        sigma = sigmas[name]
        bound = sum(timing[name].values())
        margins, worst, inner, curve = slicer_margins(eye, phases, phase, sigma, bound, threshold, spread, ui)
        nominal = jittered(phases, centred, sigma, inner)
        results[name] = {"phase_ps": phase, "jitter_ps": float(jitters[name]), "sigma_ps": sigma,
                         "timing_ps": bound, "log10_ber": worst, "width_ui": width(inner, nominal) / ui,
                         "margins": margins, "phases_ps": inner, "curve": curve}
    return {"noise_mv": noise * 1e3, "threshold_v": threshold, "voltage_mv": spread * 1e3,
            "slicers": results, "judged": worse(results), "least": least_margins(results)}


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
    """Jitter-averaged log10 BER against sampling phase for each slicer, at the worse end of the
    threshold's range, with the trained instant and its deterministic range marked."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5, 3.5), dpi=80)
    lows, highs = [], []
    styles = (("tab:blue", "-"), ("tab:orange", "--"))
    for (name, slicer), (color, style) in zip(sorted(result["slicers"].items()), styles):
        phases = np.asarray(slicer["phases_ps"]) / ui
        lows.append(phases[0])
        highs.append(phases[-1])
        axes.plot(phases, np.maximum(slicer["curve"], LOG10_FLOOR), color=color, linestyle=style, linewidth=1.2,
                  label=f"{name} slicer, jitter {slicer['sigma_ps']:.2f} ps rms")
        instant = slicer["phase_ps"] / ui
        reach = slicer["timing_ps"] / ui
        axes.axvspan(instant - reach, instant + reach, color=color, alpha=0.15, linewidth=0)
        axes.axvline(instant, color=color, linewidth=0.8, linestyle=":")
    axes.axhline(TARGET, color="tab:red", linewidth=0.8)
    axes.set_xlim(min(lows), max(highs))
    axes.set_ylim(LOG10_FLOOR - 1, 0.5)
    axes.set_xlabel("sampling phase in the bit window (UI)")
    axes.set_ylabel(f"log10 BER (floored at {LOG10_FLOOR:.0f})")
    axes.legend(fontsize=7, loc="lower left")
    least = result["least"]
    axes.set_title(f"{title}\nmargins at 1e-12: early {least['early_ui'][0]:.3f} UI, late {least['late_ui'][0]:.3f} UI, "
                   f"high {least['high_mv'][0]:.0f} mV, low {least['low_mv'][0]:.0f} mV", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)

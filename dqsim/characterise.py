# ==============================================================================
# characterise.py   Block characterisation for the real-number model
# ==============================================================================

import re
from pathlib import Path

import numpy as np

from dqsim import spice, stim, term, waves

ROOT = Path(__file__).resolve().parents[1]
LEVELS = [ROOT / "circuits" / "dq_tx.spice", ROOT / "circuits" / "dq_slice.spice"]
CHANNEL = ROOT / "channel" / "dq_channel.spice"
SimulationError = spice.SimulationError


class OutOfRange(ValueError):
    """A swept decision that never flips inside its sweep."""


# ------------------------------------------------------------------------------
# Bench constants
# ------------------------------------------------------------------------------

UI             = 500e-12
TERM_OHM       = 50.0
STEP_OHMS      = (55.0, 45.0) # outer step tables, the calibrated termination's range
ZQ_OHM         = 200.0
STEP_DT        = 5e-12
STEP_MAX       = 10e-12       # largest time step of the step run, table still on STEP_DT
STEP_LENGTH    = 15e-9
STEP_START     = 0.2e-9
SOURCE_EDGE    = 50e-12       # equivalent source, 0 to 100 %
STROBE_SWING   = 0.35         # DQS at the far pad, about VTT
STROBE_EDGE    = 150e-12
ENDS_STOP      = 4.5e-9       # pulse at code 63, its falling edge at rx_ck_b by 3.7 ns at ss
LAST_STAGE     = 32           # the code loads rx_delay's stages n1 to n32 alone
VREF_STOP      = 300e-9       # Vref step run, past 63 % at ss_cold (112 ns)
VREF_STEP      = 2e-9         # its largest time step
STROBE_OHM     = 25.0         # channel and far termination in parallel
APERTURE_STEP  = 5e-12        # aperture sweep, per clock cycle
APERTURE_SWING = 0.1          # input step of the aperture run, each side of Vref
TERM_STEP      = 0.1          # rx_term sweep, with VTT and VTT +- 0.3 V on its grid
DRIVER_STEP    = 0.025        # tx_driver sweep, and a coarse sweep run again
LOAD_POINTS    = 18           # channel load sweep, steps from 0 to VDD

# Checks of the coarse sweeps: the Richardson estimate of the relative error
# of rx_term's slope at VTT, and the largest error of the load current between
# its points (1 uA moves a level by about 0.05 mV). A sweep that misses its
# check is run again on DRIVER_STEP.
TERM_ERROR     = 1e-3
LOAD_ERROR     = 1e-6

# Largest time step of the strobe sweep. At 20 ps the composed tables of
# both edges missed the every-code sweep by up to 11 ps at ff and a check by
# 7.9 ps, so the sweep fell back to every code and cost nearly twice as much
# as at 10 ps, where every check lay within 2.1 ps at tt, ss and ff.
STROBE_STEP    = 10e-12

# Offset search span about the tap, bisection steps and first aperture step
# time of the slicer run, and the count of aperture steps. The narrow sweep
# comes first, and a flip outside it sends the run to the wide sweep. Both
# close their bracket to 0.1 mV. Step times are from the nominal clock edge,
# whose mid-rail crossing comes about 50 ps later, so the narrow sweep spans
# about -10 to 65 ps.
SLICER_SWEEPS  = {"narrow": (6.4e-3, 7, 40e-12, 16), "wide": (25.6e-3, 9, -40e-12, 48)}

# Each offset trial runs from the operating point, one cycle that sets the
# decision and then the trial, the first clock edge 0.3 ns in. Ten setting
# cycles in place of one moved the offset by 0.02 mV at tt, 0.003 mV at
# ss_cold and 0.05 mV at ff, while a first edge at 1 ns with one setting cycle
# left it 0.2 mV off at tt, because the pair's drains and tail recharge from
# their operating point only through the cross pair.
SEARCH_FIRST   = 0.3e-9
SEARCH_CYCLES  = 2
SEARCH_READ    = 0.6e-9       # decision read, and the trial level set, after its clock edge

# The calibration comparator is searched to 0.1 mV, once with cal_swap low
# and once high, at the logic's calibration timing (a decision every 22 word
# clocks, cal_clk high for two of them). Without mismatch its offset lies
# near zero, so the narrow search comes first, and the wide one follows a
# flip outside it.
CAL_SWEEPS     = {"narrow": (3.2e-3, 6), "wide": (25.6e-3, 9)}

# The first decision after the operating point took 6.4 mV below the
# mid-point for a 1 at ss_cold, so every search sets its decisions from
# 51.2 mV away.
CAL_FORCE      = 51.2e-3
CAL_PERIOD     = 176e-9
CAL_HIGH       = 16e-9
CAL_READ       = 24e-9        # after cal_clk rising, as the logic's synchroniser reads it
CAL_STEP       = 5e-9         # largest time step, which read the levels of 2 ns at tt in 60 % of the CPU

# Sigma of the calibration comparator's offset over mismatch samples (mV), by
# corner, from the termcal bench with samples and its fixed seeds, and the run
# that made it. Thirty samples hold a sigma within 13 % (one sigma of the
# estimate), and within a factor of 1.34 at 95 % confidence.
CAL_SIGMA_MV = {
    "tt":              (13.77, "termcal, 30 samples, run termcal_sigma_tt"),
    "ss":              (17.40, "termcal, 30 samples, run termcal_sigma_ss"),
    "ss_cold":         (12.53, "termcal, 30 samples, run termcal_sigma_ss_cold"),
    "ff":              (13.75, "termcal, 30 samples, run termcal_sigma_ff"),
    "ss_passives_low": (12.53, "termcal, 30 samples, run termcal_sigma_ss_passives_low"),
}

# Leg groups of tx_driver that fire together, by number of legs: A1 alone,
# then A0, A3 and A2 added as the A-FFE rule allows.
LEG_GROUPS = {5: (1,), 6: (1, 0), 7: (1, 0, 3), 8: (1, 2), 9: (1, 2, 0), 10: (1, 2, 0, 3)}

# Names and counts of the parameter file, in the order written; 0 is any
# count of two or more, and every table of that count has one length.
PARAMETERS = [
    ("corner", 1), ("vdd", 1), ("vtt", 1), ("ui_ps", 1), ("drv_ohm", 1),
    ("drv_up_v", 6), ("drv_dn_v", 6), ("step_dt_ps", 1), ("step", 0),
    ("step_codes", 3), ("step_lower", 0), ("step_upper", 0),
    ("term_ohm", 64), ("rep_ohm", 64), ("cal_offset_mv", 1), ("cal_sigma_mv", 1),
    ("vref_v", 32), ("vref_tau_ps", 1),
    ("slicer_offset_mv", 1), ("slicer_noise_mv", 1), ("aperture_ps", 1),
    ("strobe_path_ps", 64), ("strobe_fall_ps", 64), ("tx_latency_ps", 1),
]

# KLU as in the lane, and bypass: a device whose terminals have not moved is
# not evaluated again, which cut the strobe run by 40 % and moved no delay by
# more than 0.1 ps. Tolerances of 100 uV and 1 nA then took it from 104 to 80 s
# with every rx_ck crossing within 0.61 ps.
TRAN_OPTIONS = "option klu bypass=1 vntol=100u abstol=1n"

# Every control block; wrdata keeps numdgt digits, and six would merge the
# close time points that a transient takes at a breakpoint.
CONTROL = ["set num_threads=1", "set numdgt=12", "set wr_singlescale", "set wr_vecnames"]


# ------------------------------------------------------------------------------
# Deck helpers
# ------------------------------------------------------------------------------

def _bits(code, width):
    return [(code >> k) & 1 for k in range(width)]


def _level(bit, vdd):
    return f"{vdd if bit else 0.0:.4g}"


def _pins(code, width):
    return " ".join("hi" if bit else "0" for bit in _bits(code, width))


def _head(corner, title, channel=False):
    includes = list(LEVELS) + ([CHANNEL] if channel else [])
    return corner.head(title, includes)


def _echoes(out, tag, count, fields, deck):
    """Rows printed as 'tag index value...' by a control loop, one per index."""
    pattern = re.compile(rf"(?m)^{tag} (\d+)((?: \S+){{{fields}}})\s*$")
    rows = {}
    for index, values in pattern.findall(out):
        try:
            rows[int(index)] = [float(value) for value in values.split()]
        except ValueError:
            raise SimulationError(f"{deck}: unparsed {tag} row {index}: {values.strip()}") from None
    if sorted(rows) != list(range(count)):
        raise SimulationError(f"{deck}: {len(rows)} of {count} {tag} rows")
    if not np.all(np.isfinite([rows[k] for k in rows])):
        raise SimulationError(f"{deck}: {tag} rows that are not finite")
    return rows


def read_tran(path, names):
    """Transient vectors of a wrdata file, plus 't'.

    ngspice can write one time point twice at a breakpoint; a row that repeats
    the time before it is dropped, and time that runs back is an error.
    """
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"cannot read {path}: {error}") from error
    expected = ["time"] + ["".join(name.split()).lower() for name in names]
    if not lines or lines[0].lower().split() != expected:
        raise ValueError(f"{path}: header differs from {expected}")
    try:
        table = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError:
        raise ValueError(f"{path}: a row that is not a list of numbers") from None
    if table.ndim != 2 or table.shape[1] != len(expected) or len(table) < 2:
        raise ValueError(f"{path}: rows of {len(expected)} numbers expected")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: values that are not finite")
    steps = np.diff(table[:, 0])
    if np.any(steps < 0):
        raise ValueError(f"{path}: time runs back")
    table = table[np.concatenate([steps > 0, [True]])]
    return {"t": table[:, 0], **{name: table[:, 1 + k] for k, name in enumerate(names)}}


def read_sweeps(path, names, count):
    """A wrdata file of count DC sweeps written one after another, as count dicts with 'v'."""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"cannot read {path}: {error}") from error
    if not lines:
        raise ValueError(f"{path} is empty")
    header = lines[0].lower().split()
    expected = ["v-sweep"] + ["".join(name.split()).lower() for name in names]
    if header != expected:
        raise ValueError(f"{path}: header {header} differs from {expected}")
    try:
        table = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError:
        raise ValueError(f"{path}: a row that is not a list of numbers") from None
    if table.ndim != 2 or table.shape[1] != len(expected) or len(table) % count or len(table) < 2 * count:
        raise ValueError(f"{path}: {len(lines) - 1} rows do not split into {count} sweeps of {len(expected)} columns")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: values that are not finite")
    sweeps = []
    for part in np.split(table, count):
        if np.any(np.diff(part[:, 0]) <= 0):
            raise ValueError(f"{path}: a sweep whose voltage does not rise")
        sweeps.append({"v": part[:, 0], **{name: part[:, 1 + k] for k, name in enumerate(names)}})
    return sweeps


def read_code_rows(path, names, count, high):
    """Rows of a DC run whose two swept code bits step from 0 to high; bit 0 is the inner sweep."""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"cannot read {path}: {error}") from error
    expected = ["v-sweep"] + ["".join(name.split()).lower() for name in names]
    if not lines or lines[0].lower().split() != expected:
        raise ValueError(f"{path}: header differs from {expected}")
    try:
        table = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError:
        raise ValueError(f"{path}: a row that is not a list of numbers") from None
    if table.shape != (count, len(expected)) or not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: {len(lines) - 1} rows, {count} of {len(expected)} numbers expected")
    inner = [0.0, high] * (count // 2)
    if not np.allclose(table[:, 0], inner, atol=1e-6):
        raise ValueError(f"{path}: the inner code bit steps {list(table[:, 0])}, not {inner}")
    return [list(row[1:]) for row in table]


# ------------------------------------------------------------------------------
# Extraction
# ------------------------------------------------------------------------------

def slope_error(v, i, at, step):
    """Richardson estimate of the relative error of dV/dI at a grid point, from one step each side.

    The central difference over two steps each side errs four times as much.
    """
    return abs(term.chord_ohm(v, i, at - 2 * step, at + 2 * step) / term.incremental_ohm(v, i, at) - 1) / 3


def interpolation_error(values):
    """Largest error of linear interpolation between evenly spaced samples, from their second differences."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 3:
        raise ValueError("the estimate needs at least three samples")
    return float(np.max(np.abs(np.diff(values, 2))) / 8)


def crossing_level(v, i_one, i_other):
    """Pad voltage where two currents against pad voltage meet, interpolated."""
    v = np.asarray(v, dtype=float)
    difference = np.asarray(i_other, dtype=float) - np.asarray(i_one, dtype=float)
    signs = np.sign(difference)
    changes = np.nonzero(signs[:-1] * signs[1:] <= 0)[0]
    if len(changes) != 1:
        raise ValueError(f"the curves meet {len(changes)} times inside {v[0]:.3g} to {v[-1]:.3g} V")
    k = changes[0]
    if difference[k] == difference[k + 1]:
        return float(v[k])
    return float(v[k] + (v[k + 1] - v[k]) * difference[k] / (difference[k] - difference[k + 1]))


def equivalent_level(v, i_driver, i_load, r_source):
    """Level behind r_source that gives the driver's DC pad voltage on this load.

    i_driver is the current the driver sends out of its pad and i_load the current
    the load takes in, both against the rising pad voltage v. Returns the level,
    the pad voltage and the pad current.
    """
    v = np.asarray(v, dtype=float)
    i_driver = np.asarray(i_driver, dtype=float)
    i_load = np.asarray(i_load, dtype=float)
    if v.ndim != 1 or v.size < 2 or i_driver.shape != v.shape or i_load.shape != v.shape:
        raise ValueError("driver and load currents need one sweep of at least two points")
    if not (np.all(np.isfinite(i_driver)) and np.all(np.isfinite(i_load))):
        raise ValueError("the currents hold values that are not finite")
    if np.any(np.diff(v) <= 0):
        raise ValueError("the pad voltage does not rise")
    pad = crossing_level(v, i_load, i_driver)
    current = float(np.interp(pad, v, i_driver))
    return pad + current * r_source, pad, current


def rail_ohm(v, i_out, at, rail):
    """Resistance from a driver's rail to its pad at the given voltage: (rail - at) / current out."""
    v = np.asarray(v, dtype=float)
    i_out = np.asarray(i_out, dtype=float)
    if v.ndim != 1 or v.size < 2 or i_out.shape != v.shape or np.any(np.diff(v) <= 0):
        raise ValueError("the driver sweep needs a rising voltage and one current a point")
    if not v[0] <= at <= v[-1]:
        raise ValueError(f"{at:.4g} V lies outside the sweep")
    current = float(np.interp(at, v, i_out))
    if current == 0 or np.sign(current) != np.sign(rail - at):
        raise ValueError(f"the driver sends {current:.3g} A at {at:.4g} V, not toward the pad from {rail:.4g} V")
    return (rail - at) / current


def step_table(t, v, start, dt, length, swing):
    """Samples of (v - v(start)) / swing every dt from the step's start."""
    t = np.asarray(t, dtype=float)
    if swing == 0:
        raise ValueError("the step has no swing")
    times = start + np.arange(int(round(length / dt)) + 1) * dt
    values = waves.sample(t, v, times)
    return (values - values[0]) / swing


def pulse_peak(step, samples_per_ui):
    """Peak of a one-bit pulse built from a unit step table."""
    step = np.asarray(step, dtype=float)
    if samples_per_ui < 1 or len(step) <= samples_per_ui:
        raise ValueError("the step table is shorter than a bit")
    pulse = step[samples_per_ui:] - step[:-samples_per_ui]
    pulse = np.concatenate([step[:samples_per_ui], pulse])
    index = int(np.argmax(np.abs(pulse)))
    return float(pulse[index]), index


def bisection_flips(levels, decisions, threshold):
    """Flip levels of a decision from below and from above, from the cycles of a bisection.

    The cycles come in fours: a level well below the flip, a trial from
    below, a level well above it, a trial from above. levels holds the input
    of each cycle and decisions the output after it. Each flip is the middle
    of its trials' tightest bracket. Returns the mean of the two flips and
    their difference (hysteresis).
    """
    levels = np.asarray(levels, dtype=float)
    decided = np.asarray(decisions, dtype=float) > threshold
    if levels.shape != decided.shape or levels.size < 8 or levels.size % 4:
        raise ValueError("levels and decisions need one length, a multiple of four cycles")
    if decided[0::4].any() or not decided[2::4].all():
        raise OutOfRange("a level outside the search does not set its decision")
    flips = []
    for phase, side in ((1, "below"), (3, "above")):
        trials, ones = levels[phase::4], decided[phase::4]
        if ones.all() or not ones.any():
            raise OutOfRange(f"every trial from {side} decides alike, so the flip lies outside the search")
        low, high = trials[~ones].max(), trials[ones].min()
        if low >= high:
            raise ValueError(f"the trials from {side} do not rise from 0 to 1 with the level")
        flips.append((low + high) / 2)
    return (flips[0] + flips[1]) / 2, flips[0] - flips[1]


def bisection_control(source, node, probe, center, span, steps, edges, read, threshold, tran, passes=((), ),
                      reference=None, force=None):
    """Control lines that bisect a flip level, pass after pass, one short transient a trial.

    Each transient starts from the operating point and clocks a cycle at
    each of edges: a level well beyond the flip on one side, which sets the
    decision, on every edge but the last, then a trial from that side. The
    trials from below and from above take turns, so the cycles come in the
    fours that bisection_flips reads (the first and the trial of each
    transient). The trial level is set at the edge before it plus read,
    where that decision is read, and source (a PWL source driving node)
    carries it. The level at node, less the reference node's level there or
    else less center, and the decision at probe of both cycles are echoed
    as "bisect_cycle N level decision". Each pass begins with its own alter
    lines, and tran holds the print and largest time steps and the stop time.
    The setting levels lie force from center, by default twice the span.
    """
    if len(edges) < 2 or any(later <= earlier + read for earlier, later in zip(edges, edges[1:])):
        raise ValueError("two or more clock edges, each after the decision before it, are needed")
    force = 2 * span if force is None else force
    if force <= span:
        raise ValueError("the setting levels must lie beyond the search")
    change = edges[-2] + read
    lines = [f"let center = {center:.9g}", f"let span = {span:.6g}", f"let force = {force:.6g}",
             "let trial = 0", f"while trial < {2 * steps * len(passes)}", "  setplot const"]
    for number, settings in enumerate(passes):
        lines += [f"  if trial = {2 * steps * number}", *(f"    {line}" for line in settings),
                  "    let below_low = center - span", "    let below_high = center + span",
                  "    let above_low = center - span", "    let above_high = center + span", "  end"]
    lines += ["  let above = trial - 2 * floor(trial / 2)",
              "  let outside = center - force + 2 * force * above",
              "  let level = (below_low + below_high) / 2 * (1 - above) + (above_low + above_high) / 2 * above",
              "  let wave = vector(6)", "  let wave[0] = 0", "  let wave[1] = outside",
              f"  let wave[2] = {change:.9g}", "  let wave[3] = outside",
              f"  let wave[4] = {change + 10e-12:.9g}", "  let wave[5] = level",
              f"  alter @{source}[pwl] = wave", f"  tran {tran[0]:.6g} {tran[2]:.6g} 0 {tran[1]:.6g}"]
    # The level is echoed in uV, because echo keeps five digits.
    for cycle, edge in enumerate((edges[0], edges[-1])):
        lines += [f"  meas tran level{cycle} find {node} at={edge:.9g}",
                  f"  meas tran decided{cycle} find {probe} at={edge + read:.9g}",
                  f"  let number = 2 * trial + {cycle}"]
        if reference:
            lines += [f"  meas tran against{cycle} find {reference} at={edge:.9g}"]
        lines += [f"  let micro{cycle} = (level{cycle} - {f'against{cycle}' if reference else 'center'}) * 1e6",
                  f'  echo "bisect_cycle $&number $&micro{cycle} $&decided{cycle}"']
    lines += ['  set decided = "$&decided1"', "  setplot const", "  destroy all",
              f"  let one = $decided gt {threshold:.6g}",
              "  if above", "    if one", "      let above_high = level", "    else", "      let above_low = level",
              "    end", "  else", "    if one", "      let below_high = level", "    else", "      let below_low = level",
              "    end", "  end",
              "  let trial = trial + 1", "end"]
    return lines


def bisection_cycles(out, count, deck):
    """Levels (V from the centre) and decisions of the cycles that bisection_control echoed."""
    rows = _echoes(out, "bisect_cycle", count, 2, deck)
    return np.array([rows[k][0] * 1e-6 for k in range(count)]), np.array([rows[k][1] for k in range(count)])


def aperture_time(offsets, decisions, threshold):
    """Step time after the clock edge at which the decision flips.

    Each entry is one cycle whose input stepped up at offsets[k] after the clock
    edge; a step before the sampling instant gives 1, after it 0.
    """
    offsets = np.asarray(offsets, dtype=float)
    decided = np.asarray(decisions, dtype=float) > threshold
    if offsets.shape != decided.shape or offsets.size < 2:
        raise ValueError("offsets and decisions need one length of at least two")
    order = np.argsort(offsets)
    offsets, decided = offsets[order], decided[order]
    if decided.all() or not decided.any():
        raise OutOfRange("the decision does not flip inside the sweep of step times")
    flips = np.nonzero(decided[:-1] != decided[1:])[0]
    if len(flips) != 1 or not decided[0] or decided[-1]:
        raise ValueError("the decision does not flip exactly once from 1 to 0 as the step moves later")
    k = flips[0]
    return float((offsets[k] + offsets[k + 1]) / 2)


def window_sigma(freq, density, window):
    """RMS of an input noise density (V/sqrt(Hz)) seen through a window of the given length.

    The slicer integrates its input for about the window, whose power response
    is sinc^2(pi f T); white noise of density S gives S^2 / (2 T).
    """
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.shape != density.shape or freq.size < 2:
        raise ValueError("frequency and density need one length of at least two")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise ValueError("frequencies must be positive and rise")
    if not (np.all(np.isfinite(density)) and np.all(density >= 0)):
        raise ValueError("the noise density must be finite and not negative")
    if window <= 0:
        raise ValueError("the window must be positive")
    power = density ** 2 * np.sinc(freq * window) ** 2
    return float(np.sqrt(np.trapezoid(power, freq)))


def strobe_pairs(t, pad, clock, level, clock_level, windows, rising=True, stop=None):
    """Delay from each window's pad crossing to the clock's first rising edge after it.

    windows holds (start, end) times, and each must contain exactly one pad
    crossing in the direction given. The clock edge of a window may come
    after the window closes, but exactly one must come between its crossing
    and the next window's, or stop after the last.
    """
    pads = waves.crossings(t, pad, level, "rise" if rising else "fall")
    clock_rise = waves.crossings(t, clock, clock_level, "rise")
    found = []
    for number, (start, end) in enumerate(windows):
        edges = pads[(pads >= start) & (pads < end)]
        if len(edges) != 1:
            raise ValueError(f"window {number}: {len(edges)} {'rising' if rising else 'falling'} pad crossings")
        found.append(edges[0])
    limits = found[1:] + [t[-1] if stop is None else stop]
    delays = []
    for number, (crossing, limit) in enumerate(zip(found, limits)):
        after = clock_rise[(clock_rise > crossing) & (clock_rise < limit)]
        if len(after) != 1:
            raise ValueError(f"window {number}: {len(after)} clock edges before the next crossing")
        delays.append(after[0] - crossing)
    return np.array(delays)


# ------------------------------------------------------------------------------
# Termination by code
# ------------------------------------------------------------------------------

def termination(corner, step=TERM_STEP):
    """{code: (ohm at VTT, chord to VTT - 0.3 V, chord to VTT + 0.3 V)} of rx_term.

    A sweep whose slope at VTT may be off by more than TERM_ERROR is run
    again on DRIVER_STEP.
    """
    vdd = corner.vdd
    vtt = vdd / 2
    lines = _head(corner, "rx_term DC sweep by code")
    lines += [f"vtt vtt 0 {vtt}", f"vdd vdd 0 {vdd}", f"von odt_en 0 {vdd}", f"vpad pad 0 {vtt}"]
    name = "term" if step == TERM_STEP else "term_fine"
    lines += [f"vt{k} t{k} 0 0" for k in range(6)]
    lines += ["xterm pad vtt odt_en t0 t1 t2 t3 t4 t5 vdd 0 rx_term",
              ".control", *CONTROL, TRAN_OPTIONS]
    # Each analysis start costs more than its points, so the lowest code bit is
    # the outer sweep and one run covers two codes.
    for pair in range(32):
        lines += [f"alter vt{k} dc={_level(bit, vdd)}" for k, bit in enumerate(_bits(2 * pair, 6)) if k]
        lines += [f"dc vpad {vtt - 0.3 - step:.4f} {vtt + 0.3 + step:.4f} {step:.4g} vt0 0 {vdd} {vdd}",
                  "let ipad = -i(vpad)",
                  f"wrdata {name}_{pair:02d}.txt ipad"]
    lines += [".endc"]
    corner.run(name, lines)

    table, worst = {}, 0.0
    for pair in range(32):
        try:
            sweeps = read_sweeps(corner.folder / f"{name}_{pair:02d}.txt", ["ipad"], 2)
            for bit, data in enumerate(sweeps):
                volts, amps = data["v"], data["ipad"]
                worst = max(worst, slope_error(volts, amps, vtt, step))
                table[2 * pair + bit] = (term.incremental_ohm(volts, amps, vtt),
                                         term.chord_ohm(volts, amps, vtt - 0.3, vtt),
                                         term.chord_ohm(volts, amps, vtt, vtt + 0.3))
        except ValueError as error:
            raise SimulationError(f"term codes {2 * pair} and {2 * pair + 1}: {error}") from None
    if worst > TERM_ERROR and step > DRIVER_STEP:
        return termination(corner, DRIVER_STEP)
    return table


def nearest(values, target):
    """Key whose value (or first value) lies nearest target; the lower key on a tie."""
    def distance(key):
        value = values[key]
        value = value[0] if isinstance(value, (tuple, list)) else value
        return (abs(value - target), key)
    return min(values, key=distance)


# ------------------------------------------------------------------------------
# Vref taps and replica by code
# ------------------------------------------------------------------------------

def taps_and_replica(corner):
    """rx_vref tap by code, and rx_termcal's replica resistance at its balance drop by code."""
    vdd = corner.vdd
    vtt = vdd / 2
    balance = vtt + (vdd - vtt) / 2
    # Two decks: solved together, every point fell back to gmin stepping and
    # cost four times as much.
    lines = _head(corner, "rx_vref taps by code")
    lines += [f"vdd vdd 0 {vdd}"] + [f"vv{k} v{k} 0 0" for k in range(5)]
    lines += ["xvref vref vref_mid v0 v1 v2 v3 v4 vdd 0 rx_vref", ".control", *CONTROL, TRAN_OPTIONS]
    # The two lowest code bits are swept, four codes a run.
    for group in range(8):
        lines += [f"alter vv{k} dc={_level(bit, vdd)}" for k, bit in enumerate(_bits(4 * group, 5)) if k > 1]
        lines += [f"dc vv0 0 {vdd} {vdd} vv1 0 {vdd} {vdd}", f"wrdata vref_{group}.txt v(vref) v(vref_mid)"]
    lines += [".endc"]
    corner.run("vref", lines)

    lines = _head(corner, "rx_termcal replica by code")
    lines += [f"vdd vdd 0 {vdd}", f"vtt vtt 0 {vtt}", f"vzq zq 0 {balance:.6g}"]
    lines += [f"vt{k} t{k} 0 0" for k in range(6)]
    # comparator clock low: the replica alone draws current from ZQ
    lines += ["xcal zq vtt t0 t1 t2 t3 t4 t5 0 0 cal_out vdd 0 rx_termcal", ".control", *CONTROL, TRAN_OPTIONS]
    for group in range(16):
        lines += [f"alter vt{k} dc={_level(bit, vdd)}" for k, bit in enumerate(_bits(4 * group, 6)) if k > 1]
        lines += [f"dc vt0 0 {vdd} {vdd} vt1 0 {vdd} {vdd}", "let izq = -i(vzq)", f"wrdata replica_{group:02d}.txt izq"]
    lines += [".endc"]
    corner.run("replica", lines)

    taps, replica, middle = {}, {}, []
    try:
        for group in range(8):
            rows = read_code_rows(corner.folder / f"vref_{group}.txt", ["v(vref)", "v(vref_mid)"], 4, vdd)
            for offset, (tap, mid) in enumerate(rows):
                taps[4 * group + offset] = tap
                middle.append(mid)
        for group in range(16):
            rows = read_code_rows(corner.folder / f"replica_{group:02d}.txt", ["izq"], 4, vdd)
            for offset, (amps,) in enumerate(rows):
                code = 4 * group + offset
                if amps <= 0:
                    raise ValueError(f"replica code {code} draws {amps:.3g} A from ZQ at the balance point")
                replica[code] = (balance - vtt) / amps
    except ValueError as error:
        raise SimulationError(f"vref or replica: {error}") from None
    return taps, float(np.mean(middle)), replica


def settling_tau(t, v, start, final):
    """Time from a change at start until the settling toward final has covered 1 - 1/e of it."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape or t.size < 3 or np.any(np.diff(t) <= 0):
        raise ValueError("the settling needs rising times and one value a time")
    if not t[0] <= start < t[-1]:
        raise ValueError("the change lies outside the record")
    initial = float(np.interp(start, t, v))
    change = final - initial
    if change == 0:
        raise ValueError("the settling has no change")
    later = t >= start
    found = waves.crossings(t[later], v[later], initial + (1 - np.exp(-1)) * change, "rise" if change > 0 else "fall")
    if not len(found):
        raise ValueError("the settling never covers 1 - 1/e of its change")
    return float(found[0] - start)


def vref_tau(corner, vref_code, taps):
    """Time constant of rx_vref's output after a one-code step near VTT, with both slicers on it.

    The step changes code bit 0 alone, so no other tap is passed on the
    way. The slicers' clocks are held low, so they load the output with
    their input capacitance, and their kickback, whose mean shifts the
    output, is left to the Vref error under load. The output covers the
    first half of a step faster than a single pole and the rest slower (at
    tt from code 16, 63 % in 22.7 ns, then 32.4 ns from 63 to 86 %), and the
    model takes the time to 63 %.
    """
    vdd = corner.vdd
    vtt = vdd / 2
    low = vref_code - vref_code % 2
    start = 1e-9
    lines = _head(corner, "rx_vref settling after a one-code step")
    lines += [f"vdd vdd 0 {vdd}", f"vtt vtt 0 {vtt}"]
    lines += [f"vv{k} v{k} 0 {_level(bit, vdd)}" for k, bit in enumerate(_bits(low, 5)) if k]
    lines += [f"vv0 v0 0 pwl(0 0 {start:.4g} 0 {start + 50e-12:.4g} {vdd})",
              "xvref vref vref_mid v0 v1 v2 v3 v4 vdd 0 rx_vref",
              "xse vtt vref 0 qe qeb vdd 0 rx_slicer", "xso vtt vref 0 qo qob vdd 0 rx_slicer",
              "cqe qe 0 6f", "cqeb qeb 0 6f", "cqo qo 0 6f", "cqob qob 0 6f",
              ".control", *CONTROL, TRAN_OPTIONS, "save v(vref)",
              f"tran 10p {VREF_STOP:.4g} 0 {VREF_STEP:.4g}", "wrdata vref_step.txt v(vref)", ".endc"]
    corner.run("vref_step", lines)
    try:
        data = read_tran(corner.folder / "vref_step.txt", ["v(vref)"])
        return settling_tau(data["t"], data["v(vref)"], start, taps[low + 1])
    except ValueError as error:
        raise SimulationError(f"vref_step: {error}") from None


# ------------------------------------------------------------------------------
# Driver levels against the channel's DC load
# ------------------------------------------------------------------------------

def _predrv_sources(vdd):
    return [f"vin_{name} in_{name} 0 0" for name in ("up0", "dn0", "up1", "dn1", "up2", "dn2", "up3", "dn3")] + \
           [f"ven tx_en 0 {vdd}"]


def _near_loads(pad, suffix=""):
    """The writer's own pad blocks: dq_pad and the idle read half on DQ."""
    return [f"xnear_pad{suffix} {pad} vdd 0 dq_pad",
            f"xnear_term{suffix} {pad} vtt 0 0 0 0 0 0 0 vdd 0 rx_term",
            f"xnear_se{suffix} {pad} vtt 0 nse{suffix} nseb{suffix} vdd 0 rx_slicer",
            f"xnear_so{suffix} {pad} vtt 0 nso{suffix} nsob{suffix} vdd 0 rx_slicer"]


def _far_loads(pad, code, suffix=""):
    """The reader's pad blocks: dq_pad, rx_term, both slicers and the idle write half.

    The slicer clocks are held low, so the step carries no kickback.
    """
    gates = " ".join(f"f{kind}{k}{suffix}" for k in range(4) for kind in ("pg", "ng"))
    return [f"xfar_pad{suffix} {pad} vdd 0 dq_pad",
            f"xfar_term{suffix} {pad} vtt hi {_pins(code, 6)} vdd 0 rx_term",
            f"xfar_se{suffix} {pad} vtt 0 fse{suffix} fseb{suffix} vdd 0 rx_slicer",
            f"xfar_so{suffix} {pad} vtt 0 fso{suffix} fsob{suffix} vdd 0 rx_slicer",
            f"xfar_pre{suffix} 0 0 0 0 0 0 0 0 0 {gates} vdd 0 tx_predrv",
            f"xfar_drv{suffix} {pad} {gates} vdd 0 tx_driver"]


def load_curve(corner, term_code, points):
    """Current into the channel's DC load at the near pad, points + 1 of them from 0 to VDD."""
    vdd = corner.vdd
    vtt = vdd / 2
    name = "load" if points == LOAD_POINTS else "load_fine"
    lines = _head(corner, "channel DC load at the near pad", channel=True)
    lines += [f"vdd vdd 0 {vdd}", f"vtt vtt 0 {vtt}", f"vhi hi 0 {vdd}", f"vlpad lpad 0 {vtt}"]
    lines += _near_loads("lpad") + ["xch lpad fpad dq_channel"] + _far_loads("fpad", term_code)
    lines += [".control", *CONTROL, TRAN_OPTIONS,
              f"dc vlpad 0 {vdd} {vdd / points:.6g}", "let iload = -i(vlpad)", f"wrdata {name}.txt iload", ".endc"]
    corner.run(name, lines)
    try:
        data = waves.read_wrdata_dc(corner.folder / f"{name}.txt", ["iload"])
    except ValueError as error:
        raise SimulationError(f"load: {error}") from None
    if len(data["v"]) != points + 1 or abs(data["v"][-1] - vdd) > 1e-6:
        raise SimulationError(f"load: {len(data['v'])} points up to {data['v'][-1]:.4g} V, "
                              f"{points + 1} up to {vdd:.4g} V expected")
    return data["v"], data["iload"]


def driver_levels(corner, term_code):
    """drv_ohm and the equivalent levels for 5 to 10 legs pulling up and down.

    The load is swept coarsely and interpolated onto the driver's grid, and
    swept again on DRIVER_STEP where it could miss by more than LOAD_ERROR.
    """
    vdd = corner.vdd
    vtt = vdd / 2
    # Each side is swept over its own half alone, which holds its pad level
    # and VTT, on the grid points of a whole sweep from 0.
    middle = int(vtt / DRIVER_STEP + 1e-6)
    spans = {"up": (middle * DRIVER_STEP, vdd), "dn": (0.0, (middle + 1) * DRIVER_STEP)}

    # Driver and load run apart: in one deck every point of a sweep would
    # solve both, which cost four times as much.
    lines = _head(corner, "tx_driver legs by group, pad forced")
    lines += [f"vdd vdd 0 {vdd}"] + _predrv_sources(vdd)
    lines += [f"rin_{name} in_{name} {name} 50" for name in ("up0", "dn0", "up1", "dn1", "up2", "dn2", "up3", "dn3")]
    lines += ["xpre up0 dn0 up1 dn1 up2 dn2 up3 dn3 tx_en pg0 ng0 pg1 ng1 pg2 ng2 pg3 ng3 vdd 0 tx_predrv",
              "xdrv dpad pg0 ng0 pg1 ng1 pg2 ng2 pg3 ng3 vdd 0 tx_driver",
              f"vdpad dpad 0 {vtt}",
              ".control", *CONTROL, TRAN_OPTIONS]
    for legs, groups in LEG_GROUPS.items():
        for side, (low, high) in spans.items():
            lines += [f"alter vin_{side}{group} dc={vdd}" for group in groups]
            lines += [f"dc vdpad {low:.4f} {high:.4f} {DRIVER_STEP}", "let idrv = i(vdpad)",
                      f"wrdata drv_{side}{legs}.txt idrv"]
            lines += [f"alter vin_{side}{group} dc=0" for group in groups]
    lines += [".endc"]
    corner.run("driver", lines)

    volts, load = load_curve(corner, term_code, LOAD_POINTS)
    if interpolation_error(load) > LOAD_ERROR:
        volts, load = load_curve(corner, term_code, int(round(vdd / DRIVER_STEP)))

    sweeps = {}
    try:
        for side in spans:
            for legs in LEG_GROUPS:
                data = waves.read_wrdata_dc(corner.folder / f"drv_{side}{legs}.txt", ["idrv"])
                sweeps[(side, legs)] = data["v"], data["idrv"]
        for (side, legs), (grid, _) in sweeps.items():
            if grid[0] < volts[0] - 1e-9 or grid[-1] > volts[-1] + 1e-9:
                raise ValueError(f"the {side} sweep of {legs} legs runs outside the load's sweep")
    except ValueError as error:
        raise SimulationError(f"driver: {error}") from None

    try:
        # A1's resistance is taken from its rail to a pad at VTT, as the legs were sized
        r_up = rail_ohm(*sweeps[("up", 5)], vtt, vdd)
        r_down = rail_ohm(*sweeps[("dn", 5)], vtt, 0.0)
        ohm = (r_up + r_down) / 2
        levels = {}
        for (side, legs), (grid, current) in sweeps.items():
            levels[(side, legs)] = equivalent_level(grid, current, np.interp(grid, volts, load), ohm)
    except ValueError as error:
        raise SimulationError(f"driver: {error}") from None
    return ohm, r_up, r_down, levels


# ------------------------------------------------------------------------------
# Step response of the equivalent source through the channel
# ------------------------------------------------------------------------------

def step_responses(corner, drv_ohm, codes):
    """Far-pad step tables for a 1 V step behind drv_ohm, from the step's start, at each termination code.

    One deck holds a copy of the source, channel and pad blocks for each
    code, so all share one set of time points.
    """
    vdd = corner.vdd
    vtt = vdd / 2
    low, high = vtt - 0.5, vtt + 0.5
    stop = STEP_START + STEP_LENGTH + 0.1e-9
    lines = _head(corner, "equivalent source step through the channel", channel=True)
    lines += [f"vdd vdd 0 {vdd}", f"vtt vtt 0 {vtt}", f"vhi hi 0 {vdd}",
              f"vsrc src 0 pwl(0 {low:.6g} {STEP_START:.6g} {low:.6g} {STEP_START + SOURCE_EDGE:.6g} {high:.6g})"]
    probes = []
    for code in codes:
        lines += [f"rsrc{code} src npad{code} {drv_ohm:.6g}", *_near_loads(f"npad{code}", code),
                  f"xch{code} npad{code} fpad{code} dq_channel", *_far_loads(f"fpad{code}", code, code)]
        probes.append(f"v(fpad{code})")
    lines += [".control", *CONTROL,
              "save " + " ".join(probes), TRAN_OPTIONS,
              f"tran {STEP_DT:.3g} {stop:.4g} 0 {STEP_MAX:.3g}",
              "linearize " + " ".join(probes),
              "wrdata step.txt " + " ".join(probes), ".endc"]
    corner.run("step", lines)

    try:
        data = read_tran(corner.folder / "step.txt", probes)
        return {code: step_table(data["t"], data[probe], STEP_START, STEP_DT, STEP_LENGTH, high - low)
                for code, probe in zip(codes, probes)}
    except ValueError as error:
        raise SimulationError(f"step: {error}") from None


def step_codes(table):
    """Codes of the step tables: nearest 55, 50 and 45 ohm, each apart from the middle one."""
    middle = nearest(table, TERM_OHM)
    lower = min(nearest(table, STEP_OHMS[0]), middle - 1)
    upper = max(nearest(table, STEP_OHMS[1]), middle + 1)
    if lower < 0 or upper > 63:
        raise SimulationError(f"the code nearest {TERM_OHM:g} ohm is {middle}, at the end of the trim")
    return lower, middle, upper


def step_check(tables, codes, term_ohm):
    """Largest miss of the middle table interpolated from the outer two, as a share of its final value.

    The model interpolates between the middle table and one outer one, over
    half this span, so this bounds its own error.
    """
    lower, middle, upper = codes
    conductance = [1 / term_ohm[code] for code in codes]
    weight = (conductance[1] - conductance[0]) / (conductance[2] - conductance[0])
    outer = np.asarray(tables[lower], dtype=float)
    guess = outer + weight * (np.asarray(tables[upper], dtype=float) - outer)
    final = float(tables[middle][-1])
    if final == 0:
        raise ValueError("the middle step table ends at zero")
    return float(np.max(np.abs(guess - np.asarray(tables[middle], dtype=float)))) / abs(final)


# ------------------------------------------------------------------------------
# Slicer and calibration comparator
# ------------------------------------------------------------------------------

def aperture_wave(edges, offsets, center, swing, edge=30e-12, back=0.6e-9):
    """Input stepping from center - swing to center + swing at each offset after its clock edge."""
    points = [(0.0, center - swing)]
    for at, offset in zip(edges, offsets):
        start = at + offset - edge / 2
        points += [(start, center - swing), (start + edge, center + swing),
                   (at + back, center + swing), (at + back + edge, center - swing)]
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def slicer(corner, vref_code, tap):
    """Slicer offset and aperture delay, from the narrow sweep where both flips lie inside it."""
    try:
        return slicer_sweep(corner, vref_code, tap, "narrow")
    except OutOfRange:
        return slicer_sweep(corner, vref_code, tap, "wide")


def slicer_sweep(corner, vref_code, tap, sweep):
    """Slicer offset and aperture delay of two slicers on one reference.

    One transient sweeps the aperture slicer's input step across its clock
    edge, and short transients from the operating point bisect the offset of
    the other slicer, so that no trial carries kickback left on the ladder by
    the trials before. The offset is the source level at the flip less the
    reference input just before the clock edge, which leaves out both the
    ladder's loaded shift and the kick of the edge itself. A flip outside a
    narrow sweep raises OutOfRange, and any other fault SimulationError.
    """
    vdd = corner.vdd
    span, steps, first, count = SLICER_SWEEPS[sweep]
    name = "slicer" if sweep == "narrow" else f"slicer_{sweep}"
    t0, period = 1e-9, 1e-9
    read = SEARCH_READ

    # aperture: the input steps once a cycle from the second clock edge
    offsets = [first + k * APERTURE_STEP for k in range(count)]
    edges = [t0 + (k + 1) * period for k in range(count)]
    searched = [SEARCH_FIRST + k * period for k in range(SEARCH_CYCLES)]

    lines = _head(corner, "rx_slicer offset and aperture")
    lines += [f"vdd vdd 0 {vdd}"]
    lines += [f"vv{k} v{k} 0 {_level(bit, vdd)}" for k, bit in enumerate(_bits(vref_code, 5))]
    lines += ["xvref vref vref_mid v0 v1 v2 v3 v4 vdd 0 rx_vref",
              f"vck sck 0 {stim.pwl_clock(searched[0], period, len(searched), 0.0, vdd)}", "rck sck ck 50",
              f"vin sin 0 pwl(0 {tap:.9g} 1 {tap:.9g})", "rin sin inp 50",
              f"vcka scka 0 {stim.pwl_clock(t0, period, count + 2, 0.0, vdd)}", "rcka scka cka 50",
              f"vap sap 0 {aperture_wave(edges, offsets, tap, APERTURE_SWING)}", "rap sap ap 50"]
    # slicers, loaded by a demux latch input and its wiring
    lines += ["xs inp vref ck q qb vdd 0 rx_slicer", "cq q 0 6f", "cqb qb 0 6f",
              "xa ap vref cka qa qab vdd 0 rx_slicer", "cqa qa 0 6f", "cqab qab 0 6f"]
    probes = ["v(cka)", "v(ap)", "v(qa)"]
    lines += [".control", *CONTROL, TRAN_OPTIONS, "save " + " ".join(probes),
              f"tran 2p {edges[-1] + 1e-9:.6g} 0 20p", f"wrdata {name}.txt " + " ".join(probes),
              "alter @vcka[pwl] = [ 0 0 1 0 ]", f"alter @vap[pwl] = [ 0 {tap:.9g} 1 {tap:.9g} ]", "destroy all",
              "save v(sin) v(q) v(vref)"]
    lines += bisection_control("vin", "v(sin)", "v(q)", tap, span, steps, searched, read, vdd / 2,
                               (2e-12, 20e-12, searched[-1] + read + 50e-12), reference="v(vref)")
    lines += [".endc"]
    out = corner.run(name, lines)

    try:
        levels, decisions = bisection_cycles(out, 4 * steps, name)
        offset, hysteresis = bisection_flips(levels, decisions, vdd / 2)

        data = read_tran(corner.folder / f"{name}.txt", probes)
        t = data["t"]
        clock = waves.crossings(t, data["v(cka)"], vdd / 2, "rise")
        sampled = clock[(clock > edges[0] - 0.5e-9)][:len(offsets)]
        steps_at = waves.crossings(t, data["v(ap)"], tap, "rise")
        steps_at = steps_at[steps_at > edges[0] - 0.5e-9][:len(offsets)]
        if len(sampled) != len(offsets) or len(steps_at) != len(offsets):
            raise ValueError(f"{len(sampled)} clock edges and {len(steps_at)} input steps "
                             f"in the aperture sweep, {len(offsets)} expected")
        aperture = aperture_time(steps_at - sampled, waves.sample(t, data["v(qa)"], sampled + 0.9e-9), vdd / 2)
    except OutOfRange as error:
        if sweep == "narrow":
            raise
        raise SimulationError(f"{name}: {error}") from None
    except ValueError as error:
        raise SimulationError(f"{name}: {error}") from None
    return {"offset": offset, "hysteresis": hysteresis, "aperture": aperture, "narrow": int(sweep == "narrow")}


NOISE_CLOCKS = (0.30, 0.34, 0.38, 0.42, 0.46, 0.50)    # clock levels tried, fractions of VDD


def noise_bias(levels, outputs, vdd, held=0.9, split=1e-3):
    """Highest clock level whose outputs both stay above held * vdd and within split of each other.

    At such a level the precharge devices hold the outputs, so the pair
    integrates without regeneration, as at the start of a decision.
    """
    best = None
    for level, (outp, outn) in sorted(zip(levels, outputs)):
        if min(outp, outn) >= held * vdd and abs(outp - outn) <= split:
            best = level
    if best is None:
        raise ValueError("no clock level holds the outputs without regeneration")
    return best


def slicer_noise(corner, vref_code, window):
    """Input-referred noise sigma of the slicer over its integration window.

    A StrongARM has no DC operating point that looks like a decision, so the
    clock is held at a DC level that turns the tail on while the precharge
    devices still hold both outputs. The pair then sees its integration bias,
    and the .noise run refers its noise to the input.
    """
    vdd = corner.vdd
    lines = _head(corner, "rx_slicer input noise")
    lines += [f"vdd vdd 0 {vdd}"]
    lines += [f"vv{k} v{k} 0 {_level(bit, vdd)}" for k, bit in enumerate(_bits(vref_code, 5))]
    lines += ["xvref vref vref_mid v0 v1 v2 v3 v4 vdd 0 rx_vref",
              f"vck ck 0 {NOISE_CLOCKS[0] * vdd:.4g}",
              "vdiff inp vref dc 0 ac 1",
              "xs inp vref ck q qb vdd 0 rx_slicer", "cq q 0 6f", "cqb qb 0 6f",
              ".control", *CONTROL]
    for k, fraction in enumerate(NOISE_CLOCKS):
        lines += [f"alter vck dc={fraction * vdd:.4g}", "op",
                  "let outp = v(xs.outp)", "let outn = v(xs.outn)", f'echo "noise_bias {k} $&outp $&outn"',
                  "noise v(xs.outp, xs.outn) vdiff dec 10 1e6 1e11",
                  "setplot previous", f"wrdata noise_{k}.txt inoise_spectrum", "destroy all"]
    lines += [".endc"]
    out = corner.run("noise", lines)

    biases = _echoes(out, "noise_bias", len(NOISE_CLOCKS), 2, "noise")
    try:
        chosen = noise_bias(range(len(NOISE_CLOCKS)), [biases[k] for k in range(len(NOISE_CLOCKS))], vdd)
        table = waves._table(corner.folder / f"noise_{chosen}.txt", "frequency", ["inoise_spectrum"], 1)
        return window_sigma(table[:, 0], table[:, 1], window), NOISE_CLOCKS[chosen]
    except ValueError as error:
        raise SimulationError(f"noise: {error}") from None


def comparator_offset(corner, code):
    """Offset and reference error of the calibration comparator, each pass bisected at ZQ.

    ZQ is forced through a source that mirrors the searched level about the
    mid-point of VDD and VTT while cal_swap is high, so both passes search
    the comparator's own input difference. The replica holds code. Returns
    the comparator's offset (the mean of the two passes, which the swap
    cancels), the reference's error (half their difference, which it does
    not) and the worse hysteresis, all in V.
    """
    try:
        return comparator_sweep(corner, code, "narrow")
    except OutOfRange:
        try:
            return comparator_sweep(corner, code, "wide")
        except OutOfRange as error:
            raise SimulationError(f"comparator_wide: {error}") from None


def comparator_sweep(corner, code, sweep):
    """One search of comparator_offset; a flip outside it raises OutOfRange."""
    vdd = corner.vdd
    vtt = vdd / 2
    middle = (vdd + vtt) / 2
    span, steps = CAL_SWEEPS[sweep]
    name = "comparator" if sweep == "narrow" else f"comparator_{sweep}"
    first = 20e-9
    edges = [first, first + CAL_PERIOD]
    clock = stim.pwl_clock(first, CAL_PERIOD, 2, 0.0, vdd, duty=CAL_HIGH / CAL_PERIOD)
    lines = _head(corner, "rx_termcal comparator offset")
    lines += [f"vdd vdd 0 {vdd}", f"vtt vtt 0 {vtt}", "vswap cal_swap 0 0",
              f"vlevel level 0 pwl(0 {middle:.6g} 1 {middle:.6g})",
              f"bzq zq 0 v = {middle:.9g} + (v(level) - {middle:.9g}) * (1 - 2 * v(cal_swap) / {vdd})",
              f"vck sck 0 {clock}", "rck sck cal_clk 50"]
    lines += _code_sources(code, vdd)
    lines += ["xcal zq vtt c0 c1 c2 c3 c4 c5 cal_clk cal_swap cal_out vdd 0 rx_termcal",
              ".control", *CONTROL, TRAN_OPTIONS, "save v(level) v(cal_out)"]
    passes = (("alter vswap dc=0",), (f"alter vswap dc={vdd}",))
    lines += bisection_control("vlevel", "v(level)", "v(cal_out)", middle, span, steps, edges, CAL_READ,
                               vdd / 2, (0.1e-9, CAL_STEP, edges[1] + CAL_READ + 1e-9), passes, force=CAL_FORCE)
    lines += [".endc"]
    out = corner.run(name, lines)

    count = 4 * steps
    levels, decisions = bisection_cycles(out, 2 * count, name)
    try:
        low, low_hysteresis = bisection_flips(levels[:count], decisions[:count], vdd / 2)
        high, high_hysteresis = bisection_flips(levels[count:], decisions[count:], vdd / 2)
    except OutOfRange:
        raise
    except ValueError as error:
        raise SimulationError(f"{name}: {error}") from None
    worse = max(low_hysteresis, high_hysteresis, key=abs)
    return (low + high) / 2, (low - high) / 2, worse


# ------------------------------------------------------------------------------
# Strobe path delay by code
# ------------------------------------------------------------------------------

def _strobe_bench(corner, vref_code):
    vdd = corner.vdd
    vtt = vdd / 2
    lines = [f"vdd vdd 0 {vdd}", f"vtt vtt 0 {vtt}", f"vgate gate 0 {vdd}", f"vreset reset 0 {vdd}",
             f"vclin clin 0 {vtt + 0.1:.4g}"]
    lines += [f"vv{k} v{k} 0 {_level(bit, vdd)}" for k, bit in enumerate(_bits(vref_code, 5))]
    lines += [f"rsrc src pad {STROBE_OHM}",
              "xvref vref vref_mid v0 v1 v2 v3 v4 vdd 0 rx_vref",
              "xpad pad vdd 0 dq_pad",
              "xstrobe pad vref_mid gate strobe vdd 0 rx_strobe",
              "xdelay strobe delayed c0 c1 c2 c3 c4 c5 vdd 0 rx_delay",
              # The divider is held in reset, so only its clock buffers switch;
              # their load on the line and on rx_ck is the same as when it runs.
              "xdivider delayed reset rx_ck rx_ck_b ck500i ck500q ck250i ck250q vdd 0 rx_divider",
              "xse clin vref rx_ck qe qeb vdd 0 rx_slicer",
              "xso clin vref rx_ck_b qo qob vdd 0 rx_slicer"]
    return lines


def strobe_ends(t, pad, rx_ck, rx_ck_b, line_end, level, clock_level):
    """Rising delay, falling delay and hold of one DQS pulse of a single code.

    The rising delay runs from the pad's rising crossing to rx_ck rising, the
    falling delay from its falling crossing to rx_ck_b rising, and the hold
    from the falling crossing to the last crossing of the line's last loaded
    stage, after which the code no longer acts on the edge.
    """
    rises = waves.crossings(t, pad, level, "rise")
    falls = waves.crossings(t, pad, level, "fall")
    if len(rises) != 1 or len(falls) != 1 or falls[0] <= rises[0]:
        raise ValueError(f"{len(rises)} rising and {len(falls)} falling pad crossings, one of each in turn expected")
    even = waves.crossings(t, rx_ck, clock_level, "rise")
    odd = waves.crossings(t, rx_ck_b, clock_level, "rise")
    even, odd = even[even > rises[0]], odd[odd > falls[0]]
    stage = np.concatenate([waves.crossings(t, line_end, clock_level, edge) for edge in ("rise", "fall")])
    stage = stage[stage > falls[0]]
    if len(even) != 1 or len(odd) != 1 or not len(stage):
        raise ValueError(f"{len(even)} rx_ck and {len(odd)} rx_ck_b edges after the pulse, one of each expected, "
                         f"and {len(stage)} crossings of the last loaded stage after its falling edge")
    return float(even[0] - rises[0]), float(odd[0] - falls[0]), float(stage.max() - falls[0])


def _strobe_ends(corner, vref_code):
    """Delays and holds at codes 0 and 63 from single DQS pulses, to plan the code sweep.

    Returns {"rise": (code 0, code 63), "fall": (...), "hold": (...)}.
    """
    vdd = corner.vdd
    vtt = vdd / 2
    low, high = vtt - STROBE_SWING, vtt + STROBE_SWING
    edge_at = 0.1e-9
    fall_at = edge_at + UI
    probes = ["v(pad)", "v(rx_ck)", "v(rx_ck_b)", f"v(xdelay.n{LAST_STAGE})"]
    lines = _head(corner, "strobe path delay at codes 0 and 63")
    lines += _strobe_bench(corner, vref_code)
    lines += [f"vsrc src 0 pwl(0 {low:.4g} {edge_at:.4g} {low:.4g} {edge_at + STROBE_EDGE:.4g} {high:.4g} "
              f"{fall_at:.4g} {high:.4g} {fall_at + STROBE_EDGE:.4g} {low:.4g})"]
    lines += [f"vc{k} c{k} 0 {vdd}" for k in range(6)]
    lines += [".control", *CONTROL, TRAN_OPTIONS, "save " + " ".join(probes),
              f"tran 5p {ENDS_STOP:.4g} 0 20p", "wrdata strobe_end63.txt " + " ".join(probes),
              f"meas tran ck63 when v(rx_ck_b)={vdd / 2} rise=1",
              "let end0 = ck63 + 0.1n", 'set end0 = "$&end0"']
    lines += [f"alter vc{k} dc=0" for k in range(6)]
    lines += ["tran 5p $end0 0 20p", "wrdata strobe_end0.txt " + " ".join(probes), ".endc"]
    corner.run("strobe_ends", lines)

    found = {}
    try:
        for code in (0, 63):
            data = read_tran(corner.folder / f"strobe_end{code}.txt", probes)
            found[code] = strobe_ends(data["t"], *(data[probe] for probe in probes), vtt, vdd / 2)
    except ValueError as error:
        raise SimulationError(f"strobe_ends: code {code}: {error}") from None
    return {name: (found[0][k], found[63][k]) for k, name in enumerate(("rise", "fall", "hold"))}


def strobe_schedule(ends, codes, settle=150e-12, after=60e-12, start=0.3e-9):
    """Windows of the strobe sweep, one a code: (code start, DQS rising edge start, window end).

    DQS is high for one UI from the rising edge, as in 1010. Each window
    lasts until the falling edge is due to leave the line's last loaded
    stage, from a straight line between the holds at codes 0 and 63 with a
    tenth of their range to spare, and the next code is set then. The
    outputs of a window may reach rx_ck and rx_ck_b after it closes.

    Note that the time points follow the largest step from the last
    breakpoint, so a delay moves with the placement of the deck's
    breakpoints, and any change of the windows needs new committed
    parameter sets.
    """
    first, last = ends["hold"]
    if not 0 < first < last or not all(0 < value for pair in ends.values() for value in pair):
        raise ValueError("the delays and holds at codes 0 and 63 must be positive, and the holds rising")
    spare = 0.1 * (last - first) + after
    windows = []
    code_at = 0.0
    for number, code in enumerate(codes):
        rise = max(code_at + settle, start) if number == 0 else code_at + settle
        end = rise + UI + STROBE_EDGE / 2 + first + (last - first) * code / 63 + spare
        windows.append((code_at, rise, end))
        code_at = end
    return windows


# Codes whose delays are simulated: the binary part alone, both ends and the
# middle of every thermometer segment, and a check code in each segment.
STROBE_BINARY    = list(range(16))
STROBE_SEGMENTS  = [16, 24, 31, 32, 40, 47, 48, 56, 63]
STROBE_CHECKS    = [20, 36, 52]
STROBE_TOLERANCE = 5e-12


def compose_delays(measured):
    """Delay of every code from the binary codes and each segment's ends and middle.

    A load slows the edge that the next loads see, so the binary steps grow
    with the segment's load and bow across it. Each segment takes segment 0's
    binary delays scaled to its own span, plus a bow b(15 - b) fitted to its middle.
    """
    missing = [code for code in STROBE_BINARY + STROBE_SEGMENTS if code not in measured]
    if missing:
        raise ValueError(f"delays of codes {missing} are missing")
    span = measured[15] - measured[0]
    if span <= 0:
        raise ValueError("the binary codes add no delay")

    def straight(code):
        base, binary = 16 * (code // 16), code % 16
        return measured[base] + (measured[binary] - measured[0]) * (measured[base + 15] - measured[base]) / span

    delays = {}
    for code in range(64):
        base, binary = 16 * (code // 16), code % 16
        bow = (measured[base + 8] - straight(base + 8)) / 56 if base else 0.0
        delays[code] = straight(code) + bow * binary * (15 - binary)
    return delays


def strobe_sweep(corner, vref_code, codes, ends, name="strobe"):
    """Delays of each code in turn, from the DQS crossings of VTT at the pad.

    Returns {"rise": {code: delay to rx_ck rising}, "fall": {code: delay to
    rx_ck_b rising}}.
    """
    vdd = corner.vdd
    vtt = vdd / 2
    low, high = vtt - STROBE_SWING, vtt + STROBE_SWING
    windows = strobe_schedule(ends, codes)
    _, rise, end = windows[-1]
    stop = rise + UI + STROBE_EDGE / 2 + max(ends["fall"]) + 0.1 * (max(ends["fall"]) - min(ends["fall"])) + 0.1e-9

    # DQS high for one UI in each window
    points = [(0.0, low)]
    for _, rise, end in windows:
        points += [(rise, low), (rise + STROBE_EDGE, high), (rise + UI, high), (rise + UI + STROBE_EDGE, low)]
    dqs = "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"

    lines = _head(corner, "strobe path delay by code")
    lines += _strobe_bench(corner, vref_code) + [f"vsrc src 0 {dqs}"]
    for k in range(6):
        points = [(0.0, vdd * (codes[0] >> k & 1))]
        for number in range(1, len(codes)):
            before, now = codes[number - 1] >> k & 1, codes[number] >> k & 1
            if before != now:
                at = windows[number][0]
                points += [(at, vdd * before), (at + 50e-12, vdd * now)]
        lines.append(f"vc{k} c{k} 0 pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")")
    probes = ["v(pad)", "v(rx_ck)", "v(rx_ck_b)"]
    lines += [".control", *CONTROL, TRAN_OPTIONS, "save " + " ".join(probes),
              f"tran 5p {stop:.4g} 0 {STROBE_STEP:.3g}",
              f"wrdata {name}.txt " + " ".join(probes), "rusage all", ".endc"]
    corner.run(name, lines)

    try:
        data = read_tran(corner.folder / f"{name}.txt", probes)
        spans = [(rise - 1e-12, end) for _, rise, end in windows]
        found = {edge: strobe_pairs(data["t"], data["v(pad)"], data[clock], vtt, vdd / 2, spans, edge == "rise")
                 for edge, clock in (("rise", "v(rx_ck)"), ("fall", "v(rx_ck_b)"))}
    except ValueError as error:
        raise SimulationError(f"{name}: {error}") from None
    return {edge: {code: float(delay) for code, delay in zip(codes, delays)} for edge, delays in found.items()}


def composed_or_simulated(measured, simulate):
    """Composed delays of every code and both edges where they meet their checks, else every code simulated.

    measured holds {"rise": {code: delay}, "fall": {...}} of the swept codes,
    and simulate(codes) returns the same of the codes given. Returns the
    delays, whether they were composed, and the worst miss of the composed
    tables at their check codes.
    """
    composed, worst = {}, 0.0
    for edge in ("rise", "fall"):
        try:
            composed[edge] = compose_delays(measured[edge])
        except (KeyError, ValueError) as error:
            raise SimulationError(f"strobe: {edge}: {error}") from None
        missing = [code for code in STROBE_CHECKS if code not in measured[edge]]
        if missing:
            raise SimulationError(f"strobe: {edge}: check codes {missing} were not simulated")
        worst = max([worst] + [abs(composed[edge][code] - measured[edge][code]) for code in STROBE_CHECKS])
    if worst <= STROBE_TOLERANCE:
        return composed, True, worst
    delays = simulate(list(range(64)))
    if any(sorted(delays.get(edge, {})) != list(range(64)) for edge in ("rise", "fall")):
        raise SimulationError("strobe: the sweep of every code left codes out")
    return delays, False, worst


def strobe_delays(corner, vref_code, every_code=False):
    """DQS crossing of VTT at the pad to rx_ck rising (rising edge) and rx_ck_b rising (falling edge), by code.

    The binary codes and the ends and middle of every thermometer segment are
    simulated, and the other codes are composed from them and checked against
    one more code in each segment. every_code simulates all 64.
    """
    ends = _strobe_ends(corner, vref_code)

    def every(codes):
        return strobe_sweep(corner, vref_code, codes, ends, "strobe_every")

    if every_code:
        return every(list(range(64))), {"ends": ends, "composed": False, "worst_check": 0.0}

    # Where a composed table misses a check code by more than the
    # tolerance, every code is simulated, so the bench never stops here.
    measured = strobe_sweep(corner, vref_code, STROBE_BINARY + STROBE_SEGMENTS + STROBE_CHECKS, ends)
    delays, composed, worst = composed_or_simulated(measured, every)
    return delays, {"ends": ends, "composed": composed, "worst_check": worst}


# ------------------------------------------------------------------------------
# Strobe path jitter
# ------------------------------------------------------------------------------

# Stages of the strobe path from the DQS pad to each slicer clock: block,
# input node, output node, whether it inverts, the measured stage whose
# input-referred noise density it takes, and the gate width (n + p, um) of
# that stage over its own. At one length and ratio the input-referred density
# scales as one over the square root of the width.
LINE_UNIT    = 0.84 + 1.93
DIVIDER_UNIT = 1.0 + 2.0
RECEIVER_STAGES = [
    ("strobe", "pad",             "xstrobe.amp",  False, "pair", 1.0),
    ("strobe", "xstrobe.amp",     "xstrobe.ampb", True,  "line", LINE_UNIT / (0.42 + 1.58)),
    ("strobe", "xstrobe.ampb",    "strobe",       True,  "line", LINE_UNIT / (0.84 + 3.36)),
]
LINE_STAGES = [("delay", "strobe", "xdelay.n0", True, "line", 1.0)] + \
    [("delay", f"xdelay.n{k}", f"xdelay.n{k + 1}", True, "line", 1.0) for k in range(33)] + \
    [("delay", "xdelay.n33", "xdelay.n34", True, "line", LINE_UNIT / (0.84 + 2.10)),
     ("delay", "xdelay.n34", "delayed",    True, "line", LINE_UNIT / (1.68 + 4.20))]
# The pass gate in front of rx_ck has no gain, so it is given no noise.
STROBE_PATHS = {
    "even": RECEIVER_STAGES + LINE_STAGES + [
        ("divider", "delayed",       "xdivider.n1", True,  "divider", 1.0),
        ("divider", "xdivider.n1",   "xdivider.n2", False, None,      0.0),
        ("divider", "xdivider.n2",   "rx_ck",       True,  "divider", DIVIDER_UNIT / (3.0 + 6.0))],
    "odd": RECEIVER_STAGES + LINE_STAGES + [
        ("divider", "delayed",       "xdivider.n1", True,  "divider", 1.0),
        ("divider", "xdivider.n1",   "xdivider.n3", True,  "divider", 1.0),
        ("divider", "xdivider.n3",   "rx_ck_b",     True,  "divider", DIVIDER_UNIT / (3.0 + 6.0))],
}
STROBE_BLOCKS = ("strobe", "delay", "divider")
JITTER_NOISE  = "dec 10 1e6 1e11"
JITTER_SLOPE  = 1e-12          # half span of the slope estimate at a crossing
JITTER_STEP   = 10e-12         # largest time step of the edge run
JITTER_WAVE   = 0.2e-3         # largest error of the thinned DQS wave (V)
TRIP_MATCH    = 10e-3          # largest input-output difference of a biased inverter
TRIP_STEPS    = 2              # secant steps after the first two points


def edge_slope(t, v, at, half=JITTER_SLOPE):
    """|dv/dt| at the instant at, from the linear trace half each side."""
    t, v = waves._trace(t, v)
    if not (t[0] <= at - half and at + half <= t[-1]):
        raise ValueError(f"the slope at {at:.4g} s needs the trace around it")
    before, after = np.interp([at - half, at + half], t, v)
    return abs(after - before) / (2 * half)


def stage_jitter(freq, density, window, slope):
    """Crossing-time sigma of one stage (s).

    The stage turns its input's noise into timing while it switches, so the
    input-referred density is taken through a window of the stage's own delay
    (sinc^2 power response, as window_sigma) and divided by the input slope at
    the crossing.
    """
    if not (np.isfinite(slope) and slope > 0):
        raise ValueError(f"the input slope {slope!r} must be positive")
    return window_sigma(freq, density, window) / slope


def stage_edges(t, nodes, stages, levels, start, rising):
    """(delay, input slope) of each stage along a path, from the pad edge after start.

    nodes maps node names to traces and levels maps them to crossing levels.
    Each output must cross in the expected direction after its input did.
    """
    name = stages[0][1]
    edge = "rise" if rising else "fall"
    found = waves.crossings(t, nodes[name], levels[name], edge)
    found = found[found > start]
    if not len(found):
        raise ValueError(f"{name} has no {edge} crossing after {start:.4g} s")
    at = found[0]
    rows = []
    for _, source, target, inverts, _, _ in stages:
        if source != name:
            raise ValueError(f"the path breaks between {name} and {source}")
        slope = edge_slope(t, nodes[source], at)
        if inverts:
            rising = not rising
        edge = "rise" if rising else "fall"
        later = waves.crossings(t, nodes[target], levels[target], edge)
        later = later[later > at]
        if not len(later):
            raise ValueError(f"{target} has no {edge} crossing after {source}'s at {at:.4g} s")
        rows.append((later[0] - at, slope))
        name, at = target, later[0]
    return rows


def thin_wave(times, volts, tolerance):
    """Indices of the points kept where linear interpolation stays within tolerance of the dropped ones."""
    times = np.asarray(times, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if times.ndim != 1 or volts.shape != times.shape or times.size < 2 or np.any(np.diff(times) <= 0):
        raise ValueError("the wave needs rising times and one value a time")
    kept, anchor = [0], 0
    for end in range(2, times.size):
        inner = slice(anchor + 1, end)
        line = np.interp(times[inner], times[[anchor, end]], volts[[anchor, end]])
        if np.max(np.abs(volts[inner] - line)) > tolerance:
            anchor = end - 1
            kept.append(anchor)
    kept.append(times.size - 1)
    return np.array(kept)


def _code_sources(code, vdd):
    return [f"vc{k} c{k} 0 {_level(bit, vdd)}" for k, bit in enumerate(_bits(code, 6))]


def strobe_noise(corner, vref_code, delay_code):
    """Input-referred noise densities of the strobe path's measured stages.

    The receiver's pair is biased with the pad at the mid tap, and the input
    inverters of rx_delay and rx_divider at their own trip points. Returns
    the frequencies, the densities by stage ("pair", "line", "divider"), and
    the mid tap and the balanced pair's output level.
    """
    vdd = corner.vdd
    vtt = vdd / 2
    lines = _head(corner, "strobe path input noise")
    lines += [f"vdd vdd 0 {vdd}", f"vgate gate 0 {vdd}", f"vreset reset 0 {vdd}"]
    lines += [f"vv{k} v{k} 0 {_level(bit, vdd)}" for k, bit in enumerate(_bits(vref_code, 5))]
    lines += _code_sources(delay_code, vdd)
    lines += ["xvref vref vref_mid v0 v1 v2 v3 v4 vdd 0 rx_vref",
              f"vpad pad 0 dc {vtt:.4g} ac 1", "xstrobe pad vref_mid gate strobe vdd 0 rx_strobe",
              f"vline lin 0 dc {vtt:.4g} ac 1", "xline lin lout c0 c1 c2 c3 c4 c5 vdd 0 rx_delay",
              f"vdiv din 0 dc {vtt:.4g} ac 1",
              "xdiv din reset dck dckb d500i d500q d250i d250q vdd 0 rx_divider"]
    # The inverters' trip points come from secant steps on output minus input,
    # which is near linear there. A DC sweep of the line cost ten times as much.
    lines += [".control", *CONTROL,
              "op", "let mid = v(vref_mid)", 'set mid = "$&mid"', "alter vpad dc=$mid"]
    inverters = (("line", "vline", "v(xline.n0) - v(lin)"), ("divider", "vdiv", "v(xdiv.n1) - v(din)"))
    for stage, _, _ in inverters:
        lines += [f'set {stage}_x0 = "{0.5 * vdd:.4g}"', f'set {stage}_x1 = "{0.5 * vdd - 0.02:.4g}"']
    for k in range(TRIP_STEPS + 2):
        lines += [f"alter {source} dc=${stage}_x{k}" for stage, source, _ in inverters] + ["op"]
        for stage, _, difference in inverters:
            lines += [f"let {stage}_f = {difference}", f'set {stage}_f{k} = "$&{stage}_f"']
            if k:
                lines += [f"let {stage}_x = ${stage}_x{k} - ${stage}_f{k} * (${stage}_x{k} - (${stage}_x{k - 1}))"
                          f" / (${stage}_f{k} - (${stage}_f{k - 1}))",
                          f'set {stage}_x{k + 1} = "$&{stage}_x"']
    lines += [f"alter {source} dc=${stage}_x{TRIP_STEPS + 2}" for stage, source, _ in inverters]
    lines += ["op",
              "let pad = v(pad)", "let amp = v(xstrobe.amp)", "let lin = v(lin)", "let lout = v(xline.n0)",
              "let din = v(din)", "let dout = v(xdiv.n1)",
              'echo "jitter_pair 0 $&pad $&amp"', 'echo "jitter_line 0 $&lin $&lout"',
              'echo "jitter_divider 0 $&din $&dout"']
    for stage, output, source in (("pair", "xstrobe.amp", "vpad"), ("line", "xline.n0", "vline"),
                                  ("divider", "xdiv.n1", "vdiv")):
        lines += [f"noise v({output}) {source} {JITTER_NOISE}", "setplot previous",
                  f"wrdata jitter_{stage}.txt inoise_spectrum", "destroy all"]
    lines += [".endc"]
    out = corner.run("jitter_noise", lines)

    pair = _echoes(out, "jitter_pair", 1, 2, "jitter_noise")[0]
    for stage in ("line", "divider"):
        into, outof = _echoes(out, f"jitter_{stage}", 1, 2, "jitter_noise")[0]
        if abs(outof - into) > TRIP_MATCH:
            raise SimulationError(f"jitter_noise: the {stage} input inverter sits {outof - into:+.3g} V "
                                  "off its trip point")
    try:
        tables = {stage: waves._table(corner.folder / f"jitter_{stage}.txt", "frequency", ["inoise_spectrum"], 1)
                  for stage in ("pair", "line", "divider")}
    except ValueError as error:
        raise SimulationError(f"jitter_noise: {error}") from None
    freq = tables["pair"][:, 0]
    if any(not np.array_equal(table[:, 0], freq) for table in tables.values()):
        raise SimulationError("jitter_noise: the noise runs differ in frequency")
    return freq, {stage: table[:, 1] for stage, table in tables.items()}, pair[0], pair[1]


def strobe_jitter(corner, vref_code, delay_code, dqs, settle):
    """Gaussian sigma (s) of each slicer clock's edge from the strobe path's noise.

    dqs holds (times, volts) of the far-pad DQS that drives the pad, with a
    rising and then a falling crossing of VTT, and the run goes on for settle
    after its last point. The even slicer follows the rising edge and the odd
    slicer the falling one. The stages' variances add.
    Returns {"even": {block: sigma, ..., "total": sigma}, "odd": {...}} and
    the rows of every stage.
    """
    vdd = corner.vdd
    vtt = vdd / 2
    freq, densities, mid, amp = strobe_noise(corner, vref_code, delay_code)

    times, volts = (np.asarray(values, dtype=float) for values in dqs)
    rises = waves.crossings(times, volts, vtt, "rise")
    if not len(rises):
        raise SimulationError("strobe_edges: the DQS wave never rises through VTT")
    stop = times[-1] + settle
    # Each PWL point is a breakpoint, after which the step restarts small, so
    # points that a straight line between their neighbours reproduces are dropped.
    kept = thin_wave(times, volts, JITTER_WAVE)
    dqs_wave = "pwl(" + " ".join(f"{times[k]:.6g} {volts[k]:.6g}" for k in kept) + ")"
    names = sorted({node for path in STROBE_PATHS.values() for stage in path for node in stage[1:3]})
    probes = [f"v({name})" for name in names]
    lines = _head(corner, "strobe path edges at the trained delay code")
    lines += _strobe_bench(corner, vref_code)
    # The pad is forced to the model's DQS, which already holds the pad loads.
    # src carries the same wave, so rsrc carries no current.
    lines += [f"vsrc src 0 {dqs_wave}", f"vforce pad 0 {dqs_wave}"] + _code_sources(delay_code, vdd)
    lines += [".control", *CONTROL, TRAN_OPTIONS, "save " + " ".join(probes),
              f"tran 5p {stop:.4g} 0 {JITTER_STEP:.3g}",
              "wrdata strobe_edges.txt " + " ".join(probes), "rusage all", ".endc"]
    corner.run("strobe_edges", lines)

    try:
        data = read_tran(corner.folder / "strobe_edges.txt", probes)
        nodes = {name: data[f"v({name})"] for name in names}
        levels = {name: vdd / 2 for name in names}
        levels["pad"], levels["xstrobe.amp"] = mid, amp
        result, rows = {}, []
        for slicer, rising in (("even", True), ("odd", False)):
            stages = STROBE_PATHS[slicer]
            edges = stage_edges(data["t"], nodes, stages, levels, rises[0] - STROBE_EDGE, rising)
            variance = dict.fromkeys(STROBE_BLOCKS, 0.0)
            for (block, source, target, _, measured, ratio), (delay, slope) in zip(stages, edges):
                sigma = 0.0 if measured is None else stage_jitter(freq, densities[measured] * np.sqrt(ratio),
                                                                  delay, slope)
                variance[block] += sigma ** 2
                rows.append((slicer, block, source, target, delay, slope, sigma))
            result[slicer] = {block: float(np.sqrt(value)) for block, value in variance.items()}
            result[slicer]["total"] = float(np.sqrt(sum(variance.values())))
    except ValueError as error:
        raise SimulationError(f"strobe_edges: {error}") from None
    return result, rows


# ------------------------------------------------------------------------------
# Transmit path: isolated bit and latency
# ------------------------------------------------------------------------------

T0          = 1.0e-9        # first rising edge of every bench clock
ARRIVAL     = 1.0e-9        # streams change this long after CK250 rising
WORD        = 4e-9
PULSE_WORDS = [[0] * 8, [1] + [0] * 7, [0] * 8, [0] * 8, [0] * 8]
PULSE_WORD  = 1             # word that carries the isolated 1, as its first bit
# The far pad falls back through VTT by 8.6 ns after the launching edge at
# every corner. A run cut short keeps the points of a longer one up to its
# stop, so the latency and the pulse do not move with the span.
PULSE_SPAN  = 9e-9          # run after the launching edge, whole pulse at the far pad
LONG_SPAN   = 14e-9         # the same, where the pulse outlasts PULSE_SPAN
LAUNCH_SPAN = 7e-9          # run after the launching edge, first bit at the near pad


def _transmit_run(corner, term_code, span):
    """dq_tx in the programmed preset sending one isolated 1, into the channel.

    The run lasts span after the launching edge. LAUNCH_SPAN ends once the
    bit has left the near pad, which is all that the latency needs.
    """
    cached = getattr(corner, "_transmit_run", None)
    if cached is not None and cached[0] == term_code and cached[1] >= span:
        return cached[2]
    vdd = corner.vdd
    vtt = vdd / 2
    serial = [bit for word in PULSE_WORDS for bit in word]
    stop = T0 + PULSE_WORD * WORD + span
    deck = "transmit" if span <= PULSE_SPAN else "transmit_long"
    lines = _head(corner, "transmit path, isolated bit", channel=True)
    lines += [f"vdd vdd 0 {vdd}", f"vtt vtt 0 {vtt}", f"vhi hi 0 {vdd}"]
    clocks = {"ck1g": (1e-9, 0.0), "ck1g_b": (1e-9, 0.5e-9), "ck500": (2e-9, 0.0), "ck250": (4e-9, 0.0)}
    for name, (period, shift) in clocks.items():
        count = int(stop / period) + 2
        lines += [f"vs_{name} s_{name} 0 {stim.pwl_clock(T0 + shift, period, count, 0.0, vdd)}",
                  f"rs_{name} s_{name} {name} 50"]
    for k, stream in enumerate(stim.streams(serial)):
        lines += [f"vs_d{k} s_d{k} 0 {stim.pwl_bits(stream, T0 + ARRIVAL, WORD, 0.0, vdd)}",
                  f"rs_d{k} s_d{k} d{k} 50"]
    lines += ["xtx ck1g ck1g_b ck500 ck250 d0 d1 d2 d3 d4 d5 d6 d7 hi hi hi hi npad vdd 0 dq_tx"]
    lines += _near_loads("npad") + ["xch npad fpad dq_channel"] + _far_loads("fpad", term_code)
    lines += [".control", *CONTROL,
              "save v(npad) v(fpad) v(ck250)", TRAN_OPTIONS,
              f"tran 10p {stop:.4g} 0 20p",
              f"wrdata {deck}.txt v(npad) v(fpad) v(ck250)", ".endc"]
    corner.run(deck, lines)
    try:
        data = read_tran(corner.folder / f"{deck}.txt", ["v(npad)", "v(fpad)", "v(ck250)"])
    except ValueError as error:
        raise SimulationError(f"{deck}: {error}") from None
    corner._transmit_run = (term_code, span, data)
    return data


def launch_latency(t, pad, clock, level, clock_level, word):
    """Time from the CK250 rising edge that launches a word to the pad's one rising crossing after it."""
    edges = waves.crossings(t, clock, clock_level, "rise")
    if len(edges) <= word:
        raise ValueError(f"{len(edges)} CK250 edges, word {word} needs {word + 1}")
    launch = edges[word]
    rises = waves.crossings(t, pad, level, "rise")
    rises = rises[rises > launch]
    if len(rises) != 1:
        raise ValueError(f"the pad rises {len(rises)} times after the launching edge, once expected")
    return float(rises[0] - launch), float(launch)


def tx_latency(corner, term_code, pulse=True):
    """Time from the CK250 rising edge after which the streams carry a word to its first bit at the near pad.

    The first bit is the isolated 1, timed at its VTT crossing. A short run
    that ends before the bit has left is followed by the whole pulse run.
    """
    vdd = corner.vdd
    data = _transmit_run(corner, term_code, PULSE_SPAN if pulse else LAUNCH_SPAN)
    try:
        latency, _ = launch_latency(data["t"], data["v(npad)"], data["v(ck250)"], vdd / 2, vdd / 2, PULSE_WORD)
    except ValueError as error:
        if pulse:
            raise SimulationError(f"transmit: {error}") from None
        return tx_latency(corner, term_code, True)
    return latency


def pulse_ended(t, npad, fpad, clock, level):
    """Whether the far pad has risen through level after the 1 left the near pad, and fallen again."""
    try:
        latency, launch = launch_latency(t, npad, clock, level, level, PULSE_WORD)
    except ValueError:
        return False
    rises = waves.crossings(t, fpad, level, "rise")
    rises = rises[rises > launch + latency]
    return bool(len(rises)) and bool(np.any(waves.crossings(t, fpad, level, "fall") > rises[0]))


def driver_pulse(corner, term_code=None):
    """Far-pad voltage for 0001000 at 2 Gb/s in the programmed preset, on transistors.

    Time runs from the CK250 rising edge that launches the word whose first bit
    is the 1, the reference of tx_latency_ps. A pulse that has not ended
    inside PULSE_SPAN is run again for LONG_SPAN.
    """
    if term_code is None:
        term_code = nearest(termination(corner), TERM_OHM)
    vdd = corner.vdd
    for span in (PULSE_SPAN, LONG_SPAN):
        data = _transmit_run(corner, term_code, span)
        if pulse_ended(data["t"], data["v(npad)"], data["v(fpad)"], data["v(ck250)"], vdd / 2):
            break
    else:
        raise SimulationError(f"transmit: the pulse has not passed the far pad {LONG_SPAN * 1e9:.3g} ns "
                              "after the launching edge")
    edges = waves.crossings(data["t"], data["v(ck250)"], vdd / 2, "rise")
    if len(edges) <= PULSE_WORD:
        raise SimulationError("transmit: too few CK250 edges")
    return data["t"] - edges[PULSE_WORD], data["v(fpad)"]


# ------------------------------------------------------------------------------
# Whole characterisation
# ------------------------------------------------------------------------------

def cal_sigma(name):
    """Recorded sigma of the comparator's offset at the corner (mV), and whether the corner has its own.

    A corner without its own record takes the largest recorded sigma.
    """
    if name in CAL_SIGMA_MV:
        return CAL_SIGMA_MV[name][0], True
    if not CAL_SIGMA_MV:
        raise SimulationError("no sigma of the comparator's offset is recorded")
    return max(sigma for sigma, _ in CAL_SIGMA_MV.values()), False


def characterise(corner, pulse=True):
    """Every model parameter of the corner, from block simulations.

    pulse runs the transmit path long enough for the far-pad pulse that
    driver_pulse returns, which only the model bench compares.
    """
    vdd = corner.vdd
    vtt = vdd / 2

    table = termination(corner)
    codes = step_codes(table)
    term_code = codes[1]
    taps, vref_mid, replica = taps_and_replica(corner)
    vref_code = nearest(taps, vtt)
    rep_code = nearest(replica, ZQ_OHM)
    term_ohm = [table[code][0] for code in range(64)]

    ohm, r_up, r_down, levels = driver_levels(corner, term_code)
    steps = step_responses(corner, ohm, codes)
    try:
        interpolated = step_check(steps, codes, term_ohm)
    except ValueError as error:
        raise SimulationError(f"step: {error}") from None
    slicing = slicer(corner, vref_code, taps[vref_code])
    noise, noise_clock = slicer_noise(corner, vref_code, slicing["aperture"])
    offset, reference, hysteresis = comparator_offset(corner, rep_code)
    sigma, recorded = cal_sigma(corner.name)
    tau = vref_tau(corner, vref_code, taps)
    delays, strobe_check = strobe_delays(corner, vref_code)
    latency = tx_latency(corner, term_code, pulse)

    params = {
        "corner": corner.name, "vdd": vdd, "vtt": vtt, "ui_ps": UI * 1e12, "drv_ohm": ohm,
        "drv_up_v": [levels[("up", legs)][0] for legs in sorted(LEG_GROUPS)],
        "drv_dn_v": [levels[("dn", legs)][0] for legs in sorted(LEG_GROUPS)],
        "step_dt_ps": STEP_DT * 1e12, "step": [float(value) for value in steps[codes[1]]],
        "step_codes": list(codes),
        "step_lower": [float(value) for value in steps[codes[0]]],
        "step_upper": [float(value) for value in steps[codes[2]]],
        "term_ohm": term_ohm,
        "rep_ohm": [replica[code] for code in range(64)],
        "cal_offset_mv": offset * 1e3,
        "cal_sigma_mv": sigma,
        "vref_v": [taps[code] for code in range(32)],
        "vref_tau_ps": tau * 1e12,
        "slicer_offset_mv": slicing["offset"] * 1e3,
        "slicer_noise_mv": noise * 1e3,
        "aperture_ps": slicing["aperture"] * 1e12,
        "strobe_path_ps": [delays["rise"][code] * 1e12 for code in range(64)],
        "strobe_fall_ps": [delays["fall"][code] * 1e12 for code in range(64)],
        "tx_latency_ps": latency * 1e12,
        "term_table": table,
    }
    params["details"] = {
        "term_code": term_code, "vref_code": vref_code, "rep_code": rep_code, "vref_mid": vref_mid,
        "drv_up_ohm": r_up, "drv_dn_ohm": r_down,
        "pads": {key: value[1] for key, value in levels.items()},
        "step_check_pct": interpolated * 100,
        "slicer_hysteresis_mv": slicing["hysteresis"] * 1e3, "noise_clock_fraction": noise_clock,
        "slicer_narrow": slicing["narrow"],
        "cal_reference_mv": reference * 1e3, "cal_hysteresis_mv": hysteresis * 1e3,
        "cal_sigma_recorded": int(recorded),
        "strobe_ends_ps": {edge: tuple(value * 1e12 for value in pair) for edge, pair in strobe_check["ends"].items()},
        "strobe_check_ps": strobe_check["worst_check"] * 1e12,
        "strobe_composed": int(strobe_check["composed"]),
        "strobe_dcd_ps": max(abs(delays["fall"][code] - delays["rise"][code]) for code in range(64)) * 1e12,
    }
    return params


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def write_params(path, params):
    """One parameter a line, in the order of PARAMETERS."""
    lines = [f"# model parameters at {params['corner']}"]
    for name, count in PARAMETERS:
        value = params[name]
        if name == "corner":
            if not re.fullmatch(r"\w+", str(value)):
                raise ValueError(f"corner {value!r} is not a word")
            lines.append(f"{name:<17} {value}")
            continue
        values = list(value) if isinstance(value, (list, tuple, np.ndarray)) else [value]
        if (count and len(values) != count) or (not count and len(values) < 2):
            raise ValueError(f"{name} holds {len(values)} values")
        if not np.all(np.isfinite(np.asarray(values, dtype=float))):
            raise ValueError(f"{name} holds values that are not finite")
        lines.append(f"{name:<17} " + " ".join(f"{float(item):.7g}" for item in values))
    _check_tables({name: params[name] for name, _ in PARAMETERS}, path)
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    """The parameter file as a dict, read by key.

    A missing, repeated, unknown, miscounted or unparsed parameter raises.
    """
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"cannot read {path}: {error}") from error
    counts = dict(PARAMETERS)
    params = {}
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        name, *fields = line.split()
        if name not in counts:
            raise ValueError(f"{path} line {number}: unknown parameter {name}")
        if name in params:
            raise ValueError(f"{path} line {number}: {name} given twice")
        count = counts[name]
        if (count and len(fields) != count) or (not count and len(fields) < 2):
            raise ValueError(f"{path} line {number}: {name} holds {len(fields)} values")
        if name == "corner":
            if not re.fullmatch(r"\w+", fields[0]):
                raise ValueError(f"{path} line {number}: corner {fields[0]!r} is not a word")
            params[name] = fields[0]
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path} line {number}: {name} holds a value that is not a number") from None
        if not np.all(np.isfinite(values)):
            raise ValueError(f"{path} line {number}: {name} holds values that are not finite")
        params[name] = values[0] if count == 1 else values
    missing = [name for name in counts if name not in params]
    if missing:
        raise ValueError(f"{path}: parameters {missing} are missing")
    _check_tables(params, path)
    return params


def _check_tables(params, path):
    """The step tables share one length, and their codes rise inside the trim."""
    lengths = {len(params[name]) for name in ("step", "step_lower", "step_upper")}
    if len(lengths) != 1:
        raise ValueError(f"{path}: the step tables differ in length")
    codes = list(params["step_codes"])
    if not all(float(code).is_integer() and 0 <= code <= 63 for code in codes) or not codes[0] < codes[1] < codes[2]:
        raise ValueError(f"{path}: step_codes {codes} are not three rising trim codes")


# ------------------------------------------------------------------------------
# Step table at a termination code
# ------------------------------------------------------------------------------

def step_at(params, code):
    """Far-pad step table at a termination code, as the model takes it.

    The tables at the three step codes are interpolated linearly in the
    termination's conductance, between the middle code and the nearer one
    (extrapolated beyond the outer codes).
    """
    if not (float(code).is_integer() and 0 <= code <= 63):
        raise ValueError(f"termination code {code!r} lies outside the trim")
    lower, middle, upper = (int(value) for value in params["step_codes"])
    conductance = [1 / params["term_ohm"][index] for index in (lower, middle, upper, int(code))]
    if code <= middle:
        first, second, g_first, g_second = params["step_lower"], params["step"], conductance[0], conductance[1]
    else:
        first, second, g_first, g_second = params["step"], params["step_upper"], conductance[1], conductance[2]
    if g_second == g_first:
        raise ValueError("two step codes have one termination")
    weight = (conductance[3] - g_first) / (g_second - g_first)
    first = np.asarray(first, dtype=float)
    return first + weight * (np.asarray(second, dtype=float) - first)


def with_step_at(params, code):
    """A copy of params whose step is the table at the termination code."""
    return {**params, "step": [float(value) for value in step_at(params, code)]}

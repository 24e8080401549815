# ==============================================================================
# test_ber.py   Tests of the statistical eye and bathtub
# ==============================================================================

import itertools
import pathlib
import sys

import numpy as np
import pytest
from scipy.optimize import brentq
from scipy.special import log_ndtr, ndtr, ndtri

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dqsim import ber                        # noqa: E402
from dqsim import characterise as ch         # noqa: E402
from test_model import Folder, bench         # noqa: E402,F401

PARAMS = ROOT / "tests" / "cases" / "params_test.txt"
RAMP   = [0.0, 0.25, 0.5, 0.75, 1.0]        # step that settles in 20 ps


def q(x):
    return ndtr(-x)


def nrz(high, low):
    """Level table that depends on the present bit alone."""
    table = np.full((2, 2, 2, 2), low, dtype=float)
    table[:, 1] = high
    return table


def params(**changes):
    values = ch.read_params(PARAMS)
    values["step"] = list(RAMP)
    values.update(changes)
    return values


def terms(voltage=(0.0, 0.0, 0.0, 0.0), even=(0.0, 0.0), odd=(0.0, 0.0), tx=0.0):
    """Margin terms: voltage bounds (mV), each slicer's timing bounds (ps) and transmit jitter (ps)."""
    return {"voltage_mv": dict(zip(ber.VOLTAGE_TERMS, voltage)),
            "timing_ps": {"even": dict(zip(ber.TIMING_TERMS["even"], even)),
                          "odd": dict(zip(ber.TIMING_TERMS["odd"], odd))},
            "tx_jitter_ps": tx}


NONE = terms()


# ------------------------------------------------------------------------------
# Statistical eye at one instant
# ------------------------------------------------------------------------------

def test_gaussian_without_isi():
    a, sigma = 0.2, 0.02
    found = ber.error_log10([1.0], 0, nrz(a, 0.0), 0.0, a / 2, sigma)
    assert 10 ** found == pytest.approx(q(a / (2 * sigma)), rel=1e-3)
    assert 10 ** found != pytest.approx(q(a / sigma), rel=0.5)


def test_threshold_offset_sides():
    a, sigma, shift = 0.2, 0.02, 0.015
    found = ber.error_log10([1.0], 0, nrz(a, 0.0), 0.0, a / 2 + shift, sigma)
    expected = 0.5 * (q((a / 2 - shift) / sigma) + q((a / 2 + shift) / sigma))
    assert 10 ** found == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("weights, first", [([0.3, 1.0], -1), ([1.0, 0.3], 0), ([-0.3, 1.0], -1)])
def test_one_isi_cursor(weights, first):
    h, sigma = 0.3, 0.15
    found = ber.error_log10(weights, first, nrz(1.0, -1.0), 0.0, 0.0, sigma)
    expected = 0.5 * (q((1 + h) / sigma) + q((1 - h) / sigma))
    assert 10 ** found == pytest.approx(expected, rel=1e-3)


def test_trellis_against_every_pattern():
    rng = np.random.default_rng(7)
    table = 0.9 + rng.uniform(-1.2, 1.2, size=(2, 2, 2, 2))
    weights, first = np.array([0.05, -0.08, 0.6, 0.2, 0.03]), -2
    threshold, sigma = 0.93, 0.12

    # bits first-2 to first+len, the last one the level of the newest weighted bit
    total = {0: [], 1: []}
    count = len(weights) + 3
    for bits in itertools.product((0, 1), repeat=count):
        value = 0.9
        for index, weight in enumerate(weights):
            k = index + 2
            value += (table[bits[k + 1], bits[k], bits[k - 1], bits[k - 2]] - 0.9) * weight
        sent = bits[2 - first]
        margin = (value - threshold) if sent else (threshold - value)
        total[sent].append(q(margin / sigma))
    expected = 0.5 * (np.mean(total[0]) + np.mean(total[1]))
    found = ber.error_log10(weights, first, table, 0.9, threshold, sigma, resolution=1e-5)
    assert 10 ** found == pytest.approx(expected, rel=1e-3)


def test_deep_tail_has_no_underflow():
    found = ber.error_log10([1.0], 0, nrz(0.7, 0.0), 0.0, 0.35, 5e-3)
    assert found == pytest.approx(log_ndtr(-70.0) / np.log(10.0), rel=1e-6)
    assert found < -1000


@pytest.mark.parametrize("weights, first, sigma", [
    ([], 0, 0.01), ([0.5], -2, 0.01), ([np.nan], 0, 0.01),
    ([1.0], 0, -0.01), ([1.0], 0, np.nan), ([1.0], 0, 0.0),
])
def test_garbled_eye_inputs_raise(weights, first, sigma):
    with pytest.raises(ValueError):
        ber.error_log10(weights, first, nrz(0.2, 0.0), 0.0, 0.1, sigma)


def test_level_table_shape_checked():
    with pytest.raises(ValueError):
        ber.isi_distribution([1.0], 0, np.zeros((2, 2, 2)), 0.0, 1)


# ------------------------------------------------------------------------------
# Jitter and bathtub
# ------------------------------------------------------------------------------

def test_jitter_on_a_linear_edge():
    w0, slope, sigma, jitter = 0.1, 0.005, 0.02, 4.0        # V, V/ps, V, ps
    phases = np.arange(-120.0, 120.5, 0.5)
    curve = [ber.error_log10([w0 + slope * phase], 0, nrz(1.0, -1.0), 0.0, 0.0, sigma) for phase in phases]
    found = ber.jittered(phases, curve, jitter, 0.0)[0]
    assert 10 ** found == pytest.approx(q(w0 / np.hypot(sigma, slope * jitter)), rel=0.02)
    assert 10 ** ber.jittered(phases, curve, 0.0, 0.0)[0] == pytest.approx(q(w0 / sigma), rel=1e-3)
    assert 10 ** ber.jittered(phases, curve, 2 * jitter, 0.0)[0] > 10 * q(w0 / np.hypot(sigma, slope * jitter))


@pytest.mark.parametrize("jitter", [-1.0, np.nan])
def test_garbled_jitter_raises(jitter):
    phases = np.arange(-10.0, 11.0)
    with pytest.raises(ValueError):
        ber.jittered(phases, -5 * np.ones(phases.size), jitter, 0.0)


def test_jitter_beyond_the_curve_raises():
    phases = np.arange(-10.0, 11.0)
    with pytest.raises(ValueError):
        ber.jittered(phases, -5 * np.ones(phases.size), 2.0, 0.0)


def test_bathtub_width():
    phases = np.arange(0.0, 101.0)
    curve = -40.0 + np.abs(phases - 50.0)
    assert ber.width(phases, curve) == pytest.approx(56.0)
    assert ber.width(phases, curve + 30.0) == 0.0
    with pytest.raises(ValueError):
        ber.width(phases, curve - 40.0)


@pytest.mark.parametrize("first, second", [(-20.0, -15.0), (-15.0, -20.0)])
def test_worse_slicer_in_both_orders(first, second):
    results = {"even": {"log10_ber": first}, "odd": {"log10_ber": second}}
    assert ber.worse(results) == ("odd" if second > first else "even")
    swapped = {"odd": results["odd"], "even": results["even"]}
    assert ber.worse(swapped) == ber.worse(results)


def test_floor():
    assert ber.floored(-12.5) == (-12.5, 0)
    assert ber.floored(-700.0) == (ber.LOG10_FLOOR, 1)
    with pytest.raises(ValueError):
        ber.floored(np.nan)


# ------------------------------------------------------------------------------
# Model equations
# ------------------------------------------------------------------------------

def test_leg_rule():
    values = params()
    table = ber.source_levels(values)
    up, down = values["drv_up_v"], values["drv_dn_v"]
    assert table[1, 1, 1, 1] == up[0]
    assert table[0, 1, 0, 1] == up[4]
    assert table[0, 1, 1, 0] == up[2]
    assert table[1, 0, 1, 0] == down[4]
    assert np.all(ber.source_levels(values, (0, 0, 0))[:, 1] == up[0])


def test_far_pad_of_one_bit():
    values = params()
    times = np.array([0.0, 10.0, 20.0, 510.0, 520.0])
    v = ber.far_pad(values, [0, 1, 0, 0], times, -500.0, (0, 0, 0))
    low, high = values["drv_dn_v"][0], values["drv_up_v"][0]
    # the line starts at VTT and takes the low level at -500 ps
    assert v == pytest.approx([low, low + 0.5 * (high - low), high, high - 0.5 * (high - low), low])


@pytest.mark.parametrize("up, down, rise, fall", [(2.2, -0.4, 10.0, 10.0), (2.1, 0.3, 20 / 3, 40 / 3)])
def test_strobe_crossings(up, down, rise, fall):
    values = params(drv_up_v=[up] * 6, drv_dn_v=[down] * 6)
    assert ber.arrival(values) == pytest.approx(10.0)
    assert ber.strobe_crossings(values) == pytest.approx((rise, fall), abs=0.01)
    phases = ber.sampling_phases(values, 2)
    after = values["aperture_ps"] - 10.0
    assert phases["even"] == pytest.approx((rise + values["strobe_path_ps"][2] + after) % 500, abs=0.01)
    assert phases["odd"] == pytest.approx((fall + values["strobe_fall_ps"][2] + after) % 500, abs=0.01)
    assert values["strobe_fall_ps"][2] - values["strobe_path_ps"][2] == pytest.approx(20.0)


def test_estimate_of_a_settled_pulse():
    values = params(slicer_noise_mv=500.0)
    table = ber.source_levels(values)
    threshold = values["vref_v"][16] + values["slicer_offset_mv"] * 1e-3
    sigma = 0.5
    ones = [q((level - threshold) / sigma) for level in table[:, 1].ravel()]
    zeros = [q((threshold - level) / sigma) for level in table[:, 0].ravel()]
    result = ber.estimate(values, 16, 3, {"even": 0.0, "odd": 1.0}, NONE)
    for slicer in result["slicers"].values():
        assert 10 ** slicer["log10_ber"] == pytest.approx(0.5 * (np.mean(ones) + np.mean(zeros)), rel=1e-3)
        assert slicer["width_ui"] == 0.0


@pytest.mark.parametrize("name", ["step", "slicer_noise_mv", "vref_v", "strobe_path_ps"])
def test_missing_parameter_raises(name):
    values = params()
    del values[name]
    with pytest.raises(ValueError):
        ber.estimate(values, 16, 3, {"even": 0.5, "odd": 0.5}, NONE)


def test_codes_and_jitter_checked():
    values = params()
    with pytest.raises(ValueError):
        ber.estimate(values, 32, 3, {"even": 0.5, "odd": 0.5}, NONE)
    with pytest.raises(ValueError):
        ber.estimate(values, 16, 64, {"even": 0.5, "odd": 0.5}, NONE)
    with pytest.raises(ValueError):
        ber.estimate(values, 16, 3, {"even": 0.5}, NONE)
    with pytest.raises(ValueError):
        ber.estimate(values, 16, 3, {"even": 0.5, "odd": np.nan}, NONE)


def test_bathtub_plot(tmp_path):
    values = params(slicer_noise_mv=60.0)
    result = ber.estimate(values, 16, 3, {"even": 0.5, "odd": 1.0}, terms(tx=5.0))
    path = tmp_path / "bathtub.png"
    ber.plot_bathtub(path, result, 500.0, "test bathtub")
    assert 0 < path.stat().st_size < 100_000


# ------------------------------------------------------------------------------
# Margins at the trained point
# ------------------------------------------------------------------------------

MAIN    = (0, 0, 0)
LINEAR  = list(np.linspace(0.0, 1.0, 41))    # step that rises linearly over 200 ps
ONE     = 1.2
ZERO    = 0.6


def linear_lane(offset_mv, even, odd):
    """Main-only lane with a 200 ps linear step, levels 1.2 and 0.6 V, and each slicer's instant at delay code 3."""
    values = params(step=list(LINEAR), drv_up_v=[ONE] * 6, drv_dn_v=[ZERO] * 6, slicer_offset_mv=offset_mv,
                    slicer_noise_mv=5.0)
    for name, instant in (("strobe_path_ps", even), ("strobe_fall_ps", odd)):
        paths = list(values[name])
        paths[3] = 1000.0 + (instant - values["aperture_ps"]) % 500
        values[name] = paths
    return values


def isf(share):
    return -ndtri(share)


def linear_edges(threshold, sigma):
    """Early and late edge of the linear lane's bathtub at 1e-12 for Gaussian timing sigma (ps)."""
    span = ONE - ZERO
    rising = 200 * (threshold - ZERO) / span - 100
    falling = 200 * (ONE - threshold) / span - 100

    def early(phase):
        return np.log10(0.25 * (q((phase - rising) / sigma) + q((phase - falling) / sigma))) + 12

    def late(phase):
        return np.log10(0.25 * (q((rising + 500 - phase) / sigma) + q((falling + 500 - phase) / sigma))) + 12

    return brentq(early, -100, 100), brentq(late, 400, 600)


@pytest.mark.parametrize("offset_mv", [30.0, -30.0])
def test_margins_of_linear_edges(offset_mv):
    jitter, tx, bound_v, bounds = 3.0, 4.0, 10.0, {"even": (4.0, 3.0), "odd": (4.0, 8.0)}
    instants = {"even": 230.0, "odd": 250.0}
    values = linear_lane(offset_mv, instants["even"], instants["odd"])
    result = ber.estimate(values, 16, 3, {"even": jitter, "odd": jitter},
                          terms((bound_v, 0.0, 0.0, 0.0), bounds["even"], bounds["odd"], tx), MAIN)
    threshold = values["vref_v"][16] + offset_mv * 1e-3
    sigma = np.sqrt(jitter ** 2 + tx ** 2 + (5e-3 / ((ONE - ZERO) / 200)) ** 2)
    ends = [linear_edges(threshold + side * bound_v * 1e-3, sigma) for side in (-1, 1)]
    for name, instant in instants.items():
        slicer = result["slicers"][name]
        assert slicer["phase_ps"] == pytest.approx(instant, abs=0.01)
        bound = sum(bounds[name])
        early = min(instant - bound - edge for edge, _ in ends) / 500
        late = min(edge - instant - bound for _, edge in ends) / 500
        assert slicer["margins"]["early_ui"] == pytest.approx(early, abs=5e-4)
        assert slicer["margins"]["late_ui"] == pytest.approx(late, abs=5e-4)

    # the threshold's end farther from the centre sets both edges
    farther = 1 if offset_mv > 0 else 0
    nearer = linear_edges(threshold + (1 - 2 * farther) * bound_v * 1e-3, sigma)
    assert result["slicers"]["even"]["margins"]["early_ui"] < (230.0 - 7.0 - nearer[0]) / 500 - 0.004
    assert result["least"]["early_ui"] == (result["slicers"]["even"]["margins"]["early_ui"], "even")
    assert result["least"]["late_ui"] == (result["slicers"]["odd"]["margins"]["late_ui"], "odd")


@pytest.mark.parametrize("offset_mv", [30.0, -30.0])
def test_margins_of_a_flat_eye(offset_mv):
    noise, bound_v = 5e-3, (4.0, 3.0, 2.0, 1.0)
    values = linear_lane(offset_mv, 250.0, 240.0)
    result = ber.estimate(values, 16, 3, {"even": 3.0, "odd": 3.0}, terms(bound_v, (4.0, 3.0), (4.0, 8.0), 4.0),
                          MAIN)
    threshold = values["vref_v"][16] + offset_mv * 1e-3
    reach = sum(bound_v) * 1e-3
    high = (ONE - noise * isf(2e-12) - threshold - reach) * 1e3
    low = (threshold - reach - ZERO - noise * isf(2e-12)) * 1e3
    for slicer in result["slicers"].values():
        assert slicer["margins"]["high_mv"] == pytest.approx(high, abs=0.05)
        assert slicer["margins"]["low_mv"] == pytest.approx(low, abs=0.05)
    assert result["least"]["high_mv"][0] == pytest.approx(high, abs=0.05)
    assert np.sign(low - high) == np.sign(offset_mv) and abs(high - low) > 30


def test_bounds_count_once():
    values = linear_lane(0.0, 230.0, 230.0)
    single = ber.estimate(values, 16, 3, {"even": 3.0, "odd": 3.0},
                          terms((5.0, 0.0, 0.0, 0.0), (4.0, 0.0), (4.0, 0.0)), MAIN)
    double = ber.estimate(values, 16, 3, {"even": 3.0, "odd": 3.0},
                          terms((5.0, 5.0, 0.0, 0.0), (4.0, 0.0), (4.0, 4.0)), MAIN)
    even, odd = single["slicers"]["even"]["margins"], double["slicers"]["odd"]["margins"]
    assert even["high_mv"] - odd["high_mv"] == pytest.approx(5.0, abs=0.05)
    assert even["low_mv"] - odd["low_mv"] == pytest.approx(5.0, abs=0.05)
    late = single["slicers"]["even"]["margins"]["late_ui"] - double["slicers"]["even"]["margins"]["late_ui"]
    assert late > 0
    assert even["late_ui"] - odd["late_ui"] > late + 4.0 / 500 - 1e-3


class Tilted(ber.StatisticalEye):
    """An eye open from phase 0 to 500 whose one and zero levels move linearly with phase."""

    def __init__(self, tilt_one, tilt_zero, noise=5e-3):
        self.noise = noise
        self.tilt = (tilt_zero, tilt_one)

    def level(self, phase, bit):
        if not 0 <= phase <= 500:
            return ZERO
        return (ZERO, ONE)[bit] + self.tilt[bit] * (phase - 250)

    def distributions(self, phase):
        return tuple((np.array([self.level(phase, bit)]), np.zeros(1)) for bit in (0, 1))


@pytest.mark.parametrize("tilt_one, tilt_zero", [(1e-3, 0.5e-3), (-1e-3, -0.5e-3)])
def test_voltage_margins_take_the_worse_instant(tilt_one, tilt_zero):
    eye = Tilted(tilt_one, tilt_zero)
    phases = np.arange(-125.0, 626.0)
    threshold, reach, instant, timing = 0.9, 0.01, 250.0, 20.0
    margins = ber.slicer_margins(eye, phases, instant, 0.0, timing, threshold, reach, 500.0)[0]
    ones = [eye.level(moment, 1) for moment in (instant - timing, instant + timing)]
    zeros = [eye.level(moment, 0) for moment in (instant - timing, instant + timing)]
    spread = 5e-3 * isf(2e-12)
    assert margins["high_mv"] == pytest.approx((min(ones) - spread - threshold - reach) * 1e3, abs=0.01)
    assert margins["low_mv"] == pytest.approx((threshold - reach - max(zeros) - spread) * 1e3, abs=0.01)
    assert max(ones) - min(ones) == pytest.approx(0.04)


def test_closed_eye_gives_negative_margins():
    values = params(slicer_noise_mv=500.0)
    result = ber.estimate(values, 16, 3, {"even": 0.0, "odd": 1.0}, NONE)
    for slicer in result["slicers"].values():
        margins = slicer["margins"]
        assert margins["early_ui"] + margins["late_ui"] == pytest.approx(0.0, abs=1e-9)
        assert margins["high_mv"] < 0 and margins["low_mv"] < 0


@pytest.mark.parametrize("first, second", [(0.30, 0.20), (0.20, 0.30)])
def test_least_margins_in_both_orders(first, second):
    slicers = {"even": {"margins": {"early_ui": first, "late_ui": second, "high_mv": 150.0, "low_mv": 120.0}},
               "odd": {"margins": {"early_ui": second, "late_ui": first, "high_mv": 140.0, "low_mv": 130.0}}}
    for order in (slicers, dict(reversed(slicers.items()))):
        least = ber.least_margins(order)
        assert least["early_ui"] == (0.20, "odd" if second < first else "even")
        assert least["late_ui"] == (0.20, "even" if second < first else "odd")
        assert least["high_mv"] == (140.0, "odd")
        assert least["low_mv"] == (120.0, "even")


def test_least_margins_refuse_garbled_input():
    with pytest.raises(ValueError):
        ber.least_margins({})
    with pytest.raises(ValueError):
        ber.least_margins({"even": {"margins": {"early_ui": np.nan, "late_ui": 0.3, "high_mv": 1.0, "low_mv": 1.0}}})
    with pytest.raises(KeyError):
        ber.least_margins({"even": {"margins": {"early_ui": 0.3}}})


@pytest.mark.parametrize("broken", [
    {"tx_jitter_ps": np.nan}, {"tx_jitter_ps": -1.0}, {"tx_jitter_ps": "five"},
    {"voltage_mv": {"vref_load": 1.0, "kick": 1.0, "offsets": 1.0}},
    {"voltage_mv": {"vref_load": 1.0, "kick": -1.0, "offsets": 1.0, "supply": 1.0}},
    {"timing_ps": {"even": {"supply": 1.0, "dcd_spread": 1.0}}},
    {"timing_ps": {"even": {"supply": 1.0, "dcd_spread": 1.0}, "odd": {"supply": 1.0}}},
    {"timing_ps": {"even": {"supply": 1.0, "dcd_spread": 1.0}, "odd": {"supply": 1.0, "dcd_spread": 1.0,
                                                                       "dcd": 1.0}}},
    {"timing_ps": {"even": {"supply": np.inf, "dcd_spread": 1.0}, "odd": {"supply": 1.0, "dcd_spread": 1.0}}},
    {"voltage_mv": None},
])
def test_garbled_terms_raise(broken):
    changed = {**NONE, **broken}
    with pytest.raises(ValueError):
        ber.estimate(params(), 16, 3, {"even": 0.5, "odd": 0.5}, changed)
    missing = dict(NONE)
    del missing[next(iter(broken))]
    with pytest.raises(ValueError):
        ber.estimate(params(), 16, 3, {"even": 0.5, "odd": 0.5}, missing)


def test_margin_terms_of_a_corner():
    values = ch.read_params(PARAMS)
    figures = ber.recorded("ss")
    found = ber.margin_terms(values, "ss", 16, 3)
    gain, vtt = values["step"][-1], values["vtt"]
    sender = gain * max(max(np.abs(values["drv_up_v"])), max(np.abs(values["drv_dn_v"])))
    receiver = abs(vtt * (1 - gain) - values["vref_v"][16])
    assert found["voltage_mv"] == pytest.approx({
        "vref_load": abs(figures["vref_load_mv"]), "kick": figures["kick_mv"],
        "offsets": 3 * figures["offset_sigma_mv"] / np.sqrt(2), "supply": 20 * (sender + receiver)})
    rising = figures["delay_per_supply"] * 0.02 * (values["strobe_path_ps"][3] + values["aperture_ps"])
    falling = figures["delay_per_supply"] * 0.02 * (values["strobe_fall_ps"][3] + values["aperture_ps"])
    first, last = figures["dcd_sigma_ps"]
    spread = 1.5 * (first + (last - first) * 3 / 63)
    assert found["timing_ps"]["even"] == pytest.approx({"supply": rising, "dcd_spread": spread})
    assert found["timing_ps"]["odd"] == pytest.approx({"supply": falling, "dcd_spread": spread})
    assert falling > rising
    assert ber.margin_terms(values, "ss", 16, 63)["timing_ps"]["even"]["dcd_spread"] == pytest.approx(1.5 * last)
    assert found["tx_jitter_ps"] == 5.0
    assert found["voltage_mv"]["vref_load"] > 0 > figures["vref_load_mv"]


@pytest.mark.parametrize("corner, vref_code, delay_code", [("test", 16, 3), ("tt", 32, 3), ("tt", 16, 64)])
def test_margin_terms_refuse_an_unknown_point(corner, vref_code, delay_code):
    with pytest.raises(ValueError):
        ber.margin_terms(ch.read_params(PARAMS), corner, vref_code, delay_code)


# ------------------------------------------------------------------------------
# Model bench figures
# ------------------------------------------------------------------------------

def test_model_bench_prints_the_least_margins():
    sys.path.insert(0, str(ROOT / "benches"))
    import model
    values = linear_lane(0.0, 230.0, 240.0)
    found = terms((1.0, 2.0, 3.0, 4.0), (5.0, 1.0), (5.0, 6.0), 4.0)
    result = ber.estimate(values, 16, 3, {"even": 3.0, "odd": 2.0}, found, MAIN)
    jitter = {name: {"strobe": 1e-12, "delay": 2e-12, "divider": 3e-12, "total": 4e-12} for name in ("even", "odd")}
    figures = dict(model.ber_figures(result, jitter, 0.001, found))
    for margin in ber.MARGINS:
        assert figures[f"margin_{margin}"] == result["least"][margin][0]
        assert figures[f"margin_{margin}"] == min(figures[f"margin_{margin.replace('_', '_even_')}"],
                                                  figures[f"margin_{margin.replace('_', '_odd_')}"])
    assert figures["margin_early_ui"] == result["slicers"]["even"]["margins"]["early_ui"]
    assert figures["margin_late_ui"] == result["slicers"]["odd"]["margins"]["late_ui"]
    assert figures["margin_supply_mv"] == 4.0 and figures["margin_dcd_spread_odd_ps"] == 6.0
    assert figures["ber_tx_jitter_ps"] == 4.0 and figures["jitter_delay_ps"] == pytest.approx(2.0)
    assert model.ber_figures(None, None, None, None) == []


@pytest.mark.parametrize("status", [0b000100, 0b101000, 0b100000])
def test_no_estimate_without_finished_training(bench, status):
    model, corner, calls, trained = bench
    trained["status"] = status
    names = [name for name, _ in model.run_model(corner)["figures"]]
    assert ("estimate",) not in calls
    assert not [name for name in names if name.startswith(("log10_ber", "margin_"))]


def test_no_estimate_where_no_terms_are_recorded(tmp_path, monkeypatch):
    sys.path.insert(0, str(ROOT / "benches"))
    import model
    crossed = Folder(tmp_path)
    crossed.name = "ss_passives_low"
    assert model.ber_estimate(crossed, None, None, None) == (None, None, None, None)
    monkeypatch.setattr(model, "committed_set", lambda corner: None)
    assert model.ber_estimate(Folder(tmp_path), None, None, None) == (None, None, None, None)

# ==============================================================================
# test_ber.py   Tests of the statistical eye and bathtub
# ==============================================================================

import itertools
import pathlib
import sys

import numpy as np
import pytest
from scipy.special import log_ndtr, ndtr

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dqsim import ber                        # noqa: E402
from dqsim import characterise as ch         # noqa: E402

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
    after = values["strobe_path_ps"][2] + values["aperture_ps"] - 10.0
    assert phases["even"] == pytest.approx((rise + after) % 500, abs=0.01)
    assert phases["odd"] == pytest.approx((fall + after) % 500, abs=0.01)


def test_estimate_of_a_settled_pulse():
    values = params(slicer_noise_mv=500.0)
    table = ber.source_levels(values)
    threshold = values["vref_v"][16] + values["slicer_offset_mv"] * 1e-3
    sigma = 0.5
    ones = [q((level - threshold) / sigma) for level in table[:, 1].ravel()]
    zeros = [q((threshold - level) / sigma) for level in table[:, 0].ravel()]
    result = ber.estimate(values, 16, 3, {"even": 0.0, "odd": 1.0})
    for slicer in result["slicers"].values():
        assert 10 ** slicer["log10_ber"] == pytest.approx(0.5 * (np.mean(ones) + np.mean(zeros)), rel=1e-3)
        assert slicer["width_ui"] == 0.0


@pytest.mark.parametrize("name", ["step", "slicer_noise_mv", "vref_v", "strobe_path_ps"])
def test_missing_parameter_raises(name):
    values = params()
    del values[name]
    with pytest.raises(ValueError):
        ber.estimate(values, 16, 3, {"even": 0.5, "odd": 0.5})


def test_codes_and_jitter_checked():
    values = params()
    with pytest.raises(ValueError):
        ber.estimate(values, 32, 3, {"even": 0.5, "odd": 0.5})
    with pytest.raises(ValueError):
        ber.estimate(values, 16, 64, {"even": 0.5, "odd": 0.5})
    with pytest.raises(ValueError):
        ber.estimate(values, 16, 3, {"even": 0.5})


def test_bathtub_plot(tmp_path):
    values = params(slicer_noise_mv=60.0)
    result = ber.estimate(values, 16, 3, {"even": 0.5, "odd": 1.0})
    path = tmp_path / "bathtub.png"
    ber.plot_bathtub(path, result, 500.0, "test bathtub")
    assert 0 < path.stat().st_size < 100_000

# ==============================================================================
# test_eye.py   Tests of the eye measurement and plot
# ==============================================================================

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dqsim import eye
from dqsim.prbs import prbs7

UI = 500e-12
START = 1e-9
SLOPE = 0.4 / 30e-12       # V/s, every edge alike
JITTER = np.array([1.0, -1.0, 0.3, -0.6, 0.0, 0.8])


# ------------------------------------------------------------------------------
# Records with a known eye
# ------------------------------------------------------------------------------

def record(bits, swing, isi, jitter_pp, middle=0.9):
    """NRZ around middle with levels swing*s[k] + isi*s[k-1] and jittered edges.

    Every edge is a ramp of one slope through the middle at its edge time, so
    the eye is exactly 2*(swing - isi) high and UI - jitter_pp wide.
    """
    signs = 2 * np.asarray(bits) - 1
    levels = swing * signs + isi * np.concatenate(([signs[0]], signs[:-1]))
    points = [(0.0, levels[0])]
    edge = 0
    for k in range(1, len(bits)):
        if levels[k] == levels[k - 1]:
            continue
        centre = START + k * UI
        if signs[k] != signs[k - 1]:
            centre += 0.5 * jitter_pp * JITTER[edge % JITTER.size]
            edge += 1
            before, after = levels[k - 1], levels[k]
            points += [(centre - abs(before) / SLOPE, before),
                       (centre + abs(after) / SLOPE, after)]
        else:
            points += [(centre - 10e-12, levels[k - 1]), (centre + 10e-12, levels[k])]
    points.append((START + (len(bits) + 2) * UI, levels[-1]))
    t, v = np.array(points).T
    return t, v + middle


BITS = prbs7(127)
GRID = np.arange(-0.5 * UI, 1.5 * UI, UI / 100)


def test_height_width_and_threshold():
    t, v = record(BITS, 0.30, 0.05, 80e-12)
    result = eye.measure(t, v, START, UI, BITS, GRID)
    assert result.height == pytest.approx(2 * (0.30 - 0.05), rel=2e-3)
    assert result.width_ui == pytest.approx(1 - 80e-12 / UI, rel=2e-3)
    assert result.threshold == pytest.approx(0.9, abs=1e-3)
    assert 0.1 * UI < result.delay < 0.9 * UI
    assert result.opening.shape == GRID.shape


def test_jitter_and_isi_scale():
    t, v = record(BITS, 0.20, 0.08, 150e-12, middle=0.5)
    result = eye.measure(t, v, START, UI, BITS, GRID)
    assert result.height == pytest.approx(0.24, rel=2e-3)
    assert result.width_ui == pytest.approx(0.70, rel=2e-3)
    assert result.threshold == pytest.approx(0.5, abs=1e-3)


def test_inverted_record_is_closed():
    t, v = record(BITS, 0.30, 0.05, 80e-12)
    result = eye.measure(t, 1.8 - v, START, UI, BITS, GRID)
    assert result.height == pytest.approx(-2 * (0.30 + 0.05), rel=2e-3)
    assert result.width_ui == 0


def test_sampling_one_bit_late_is_closed():
    t, v = record(BITS, 0.30, 0.05, 80e-12)
    grid = np.linspace(0, UI, 51)
    result = eye.measure(t, v, START - UI, UI, BITS, grid)
    assert result.height < 0
    assert result.width_ui == 0


# ------------------------------------------------------------------------------
# Worst bit in either place
# ------------------------------------------------------------------------------

def steps(levels):
    """Flat levels of one UI each, 10 ps ramps between them."""
    t, v = [0.0], [levels[0]]
    for k in range(1, len(levels)):
        t += [START + k * UI - 10e-12, START + k * UI + 10e-12]
        v += [levels[k - 1], levels[k]]
    t.append(START + (len(levels) + 2) * UI)
    v.append(levels[-1])
    return np.array(t), np.array(v)


@pytest.mark.parametrize("levels, height, threshold", [
    ([1.0, 0.0, 1.4, 0.0, 1.4, 0.0], 1.0, 0.5),
    ([1.4, 0.0, 1.4, 0.0, 1.0, 0.0], 1.0, 0.5),
    ([1.4, 0.3, 1.4, 0.0, 1.4, 0.0], 1.1, 0.85),
    ([1.4, 0.0, 1.4, 0.0, 1.4, 0.3], 1.1, 0.85),
])
def test_worst_bit_found_first_or_last(levels, height, threshold):
    t, v = steps(levels)
    result = eye.measure(t, v, START, UI, [1, 0, 1, 0, 1, 0], GRID)
    assert result.height == pytest.approx(height, rel=1e-6)
    assert result.threshold == pytest.approx(threshold, rel=1e-6)


# ------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("delays", [
    np.arange(0, 0.9 * UI, UI / 100),
    np.arange(-0.5 * UI, 1.5 * UI, UI / 40),
    np.concatenate((np.arange(-0.5 * UI, 0.5 * UI, UI / 100),
                    np.arange(0.5 * UI, 1.5 * UI, UI / 60))),
    GRID[::-1],
    [0.0],
])
def test_bad_grid_raises(delays):
    t, v = record(BITS, 0.30, 0.05, 80e-12)
    with pytest.raises(ValueError):
        eye.measure(t, v, START, UI, BITS, delays)


def test_eye_open_at_grid_end_raises():
    t, v = record(BITS, 0.30, 0.05, 80e-12)
    with pytest.raises(ValueError):
        eye.measure(t, v, START, UI, BITS, np.arange(0.3 * UI, 1.4 * UI, UI / 100))


@pytest.mark.parametrize("bits", [[1] * 127, [0] * 127, [2] + BITS[1:]])
def test_bad_bits_raise(bits):
    t, v = record(BITS, 0.30, 0.05, 80e-12)
    with pytest.raises(ValueError):
        eye.measure(t, v, START, UI, bits, GRID)


def test_record_too_short_raises():
    t, v = record(BITS, 0.30, 0.05, 80e-12)
    with pytest.raises(ValueError):
        eye.measure(t, v, START, UI, BITS + BITS[:8], GRID)


# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------

def test_plot_writes_small_png(tmp_path):
    t, v = record(BITS, 0.30, 0.05, 80e-12)
    result = eye.measure(t, v, START, UI, BITS, GRID)
    path = tmp_path / "eye.png"
    eye.plot(path, t, v, START, UI, result, "PRBS7 test record")
    data = path.read_bytes()
    assert data.startswith(b"\x89PNG")
    assert 1000 < len(data) < 100_000

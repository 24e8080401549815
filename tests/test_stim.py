# ==============================================================================
# test_stim.py   Tests of the piecewise-linear bench sources
# ==============================================================================

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

from dqsim import stim, waves    # noqa: E402
from logic_waves import points    # noqa: E402

PERIOD = 500e-12
T0 = 1e-9


# ------------------------------------------------------------------------------
# Data
# ------------------------------------------------------------------------------

def test_bits_hold_at_mid_bit():
    bits = [0, 1, 1, 0, 1, 0, 0, 0, 1]
    t, v = points(stim.pwl_bits(bits, T0, PERIOD, 0.0, 1.8))
    middle = T0 + (np.arange(len(bits)) + 0.5) * PERIOD
    assert waves.sample(t, v, middle) == pytest.approx(1.8 * np.array(bits))
    assert waves.sample(t, v, [0.5 * T0]) == pytest.approx([0.0])


def test_bits_ramp_timing():
    t, v = points(stim.pwl_bits([1, 0, 1], T0, PERIOD, 0.2, 1.6))
    fall = T0 + PERIOD
    rise = T0 + 2 * PERIOD
    low, high = 0.2 + 0.2 * 1.4, 0.2 + 0.8 * 1.4
    assert waves.crossings(t, v, high, "fall") == pytest.approx([fall + 20e-12])
    assert waves.crossings(t, v, low, "fall") == pytest.approx([fall + 80e-12])
    assert waves.crossings(t, v, low, "rise") == pytest.approx([rise + 20e-12])
    assert waves.crossings(t, v, high, "rise") == pytest.approx([rise + 80e-12])
    assert waves.sample(t, v, [fall, rise + stim.EDGE]) == pytest.approx([1.6, 1.6])


@pytest.mark.parametrize("bits, edge", [([], stim.EDGE), ([0, 1], PERIOD), ([0, 1], 0.0)])
def test_bad_bits_raise(bits, edge):
    with pytest.raises(ValueError):
        stim.pwl_bits(bits, T0, PERIOD, 0.0, 1.8, edge=edge)


# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

def test_clock_edges():
    t, v = points(stim.pwl_clock(T0, 1e-9, 3, 0.0, 1.8))
    assert waves.crossings(t, v, 0.9, "rise") == pytest.approx(T0 + 50e-12 + 1e-9 * np.arange(3))
    assert waves.crossings(t, v, 0.9, "fall") == pytest.approx(T0 + 550e-12 + 1e-9 * np.arange(3))
    assert waves.sample(t, v, [0.5 * T0, T0 + 0.25e-9, T0 + 0.75e-9]) == pytest.approx(
        [0.0, 1.8, 0.0])


def test_clock_duty():
    t, v = points(stim.pwl_clock(T0, 4e-9, 2, 0.0, 1.8, duty=0.25))
    assert waves.crossings(t, v, 0.9, "fall") - waves.crossings(t, v, 0.9, "rise") == \
        pytest.approx([1e-9, 1e-9])


def test_clock_at_zero_raises():
    with pytest.raises(ValueError):
        stim.pwl_clock(0.0, 1e-9, 3, 0.0, 1.8)


# ------------------------------------------------------------------------------
# Streams
# ------------------------------------------------------------------------------

def test_streams_split_words():
    serial = list(range(24))
    split = stim.streams(serial)
    assert len(split) == 8
    assert split[0] == [0, 8, 16]
    assert split[7] == [7, 15, 23]


def test_streams_partial_word_raises():
    with pytest.raises(ValueError):
        stim.streams([0] * 12)

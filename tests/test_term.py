# ==============================================================================
# test_term.py   Tests of termination resistance from DC sweeps
# ==============================================================================

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dqsim import term, waves

VTT = 0.9
SWEEP = np.linspace(0.0, 1.8, 181)


def resistor(ohm, offset=0.0, v=SWEEP):
    return (v - VTT) / ohm + offset


def cubic(v=SWEEP):
    """1/48 S at VTT, conductance rising away from it."""
    return (v - VTT) / 48.0 + 0.01 * (v - VTT) ** 3


# ------------------------------------------------------------------------------
# Known resistors
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("at", [0.0, 0.45, 0.9, 1.234, 1.8])
def test_resistor_with_offset(at):
    current = resistor(48.0, offset=2e-3)
    assert term.incremental_ohm(SWEEP, current, at) == pytest.approx(48.0, rel=1e-9)
    assert term.chord_ohm(SWEEP, current, 0.6, 1.2) == pytest.approx(48.0, rel=1e-9)


def test_simulated_resistor():
    sweep = waves.read_wrdata_dc(ROOT / "tests" / "cases" / "r48_dc.txt", ["ipad"])
    assert term.incremental_ohm(sweep["v"], sweep["ipad"], VTT) == pytest.approx(48.0, rel=1e-6)
    assert term.chord_ohm(sweep["v"], sweep["ipad"], VTT - 0.3, VTT) == pytest.approx(
        48.0, rel=1e-6)


def test_descending_sweep():
    v = SWEEP[::-1]
    assert term.incremental_ohm(v, resistor(52.0, v=v), 0.9) == pytest.approx(52.0, rel=1e-9)
    assert term.chord_ohm(v, resistor(52.0, v=v), 1.2, 0.6) == pytest.approx(52.0, rel=1e-9)


def test_nonlinear_termination():
    current = cubic()
    assert term.incremental_ohm(SWEEP, current, 0.9) == pytest.approx(48.0, rel=1e-3)
    slope = 1 / 48.0 + 0.03 * 0.5 ** 2
    assert term.incremental_ohm(SWEEP, current, 1.4) == pytest.approx(1 / slope, rel=1e-3)

    # chord from 0.4 to 1.4 V
    change = 1.0 / 48.0 + 0.01 * (0.5 ** 3 - (-0.5) ** 3)
    assert term.chord_ohm(SWEEP, current, 0.4, 1.4) == pytest.approx(1.0 / change, rel=1e-3)
    assert term.chord_ohm(SWEEP, current, 0.4, 1.4) > term.incremental_ohm(SWEEP, current, 1.4)


def test_current_out_of_pad_gives_negative():
    current = -resistor(50.0)
    assert term.incremental_ohm(SWEEP, current, 0.9) == pytest.approx(-50.0, rel=1e-9)
    assert term.chord_ohm(SWEEP, current, 0.6, 1.2) == pytest.approx(-50.0, rel=1e-9)


# ------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("at", [-0.01, 1.81, np.nan])
def test_outside_sweep_raises(at):
    with pytest.raises(ValueError):
        term.incremental_ohm(SWEEP, resistor(50.0), at)
    with pytest.raises(ValueError):
        term.chord_ohm(SWEEP, resistor(50.0), 0.9, at)


def test_not_monotonic_raises():
    v = np.concatenate((SWEEP, SWEEP[::-1]))
    with pytest.raises(ValueError):
        term.incremental_ohm(v, resistor(50.0, v=v), 0.9)
    v = SWEEP.copy()
    v[50] = v[49]
    with pytest.raises(ValueError):
        term.chord_ohm(v, resistor(50.0, v=v), 0.6, 1.2)


def test_flat_current_raises():
    flat = np.full(SWEEP.shape, 1e-3)
    with pytest.raises(ValueError):
        term.incremental_ohm(SWEEP, flat, 0.9)
    with pytest.raises(ValueError):
        term.chord_ohm(SWEEP, flat, 0.6, 1.2)


def test_same_chord_ends_raise():
    with pytest.raises(ValueError):
        term.chord_ohm(SWEEP, resistor(50.0), 0.9, 0.9)


@pytest.mark.parametrize("v, i", [
    ([0.9], [0.0]),
    ([0.0, 1.8], [0.0]),
    ([0.0, 1.8], [0.0, np.inf]),
])
def test_garbled_sweep_raises(v, i):
    with pytest.raises(ValueError):
        term.incremental_ohm(v, i, 0.9)

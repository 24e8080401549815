# ==============================================================================
# test_retloss.py   Tests of return loss and shunt capacitance
# ==============================================================================

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dqsim import retloss

FREQ = np.linspace(10e6, 3e9, 300)


def shunt(resistance, capacitance, freq=FREQ):
    return 1 / (1 / resistance + 2j * np.pi * freq * capacitance)


def closed_form_db(resistance, capacitance, freq, z0=50.0):
    admittance = 1 / resistance + 2j * np.pi * freq * capacitance
    return -20 * np.log10(abs((1 / z0 - admittance) / (1 / z0 + admittance)))


# ------------------------------------------------------------------------------
# Return loss
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("resistance", [50.0, 55.0])
def test_pad_capacitance_worst_at_band_edge(resistance):
    loss, where = retloss.return_loss_db(FREQ, shunt(resistance, 0.45e-12))
    assert where == pytest.approx(2e9, rel=0.01)
    assert loss == pytest.approx(closed_form_db(resistance, 0.45e-12, where), rel=1e-9)


def test_known_values():
    freq = np.array([1e9, 2e9])
    loss, _ = retloss.return_loss_db(freq, shunt(50.0, 0.45e-12, freq))
    assert loss == pytest.approx(17.08, abs=0.01)
    loss, _ = retloss.return_loss_db(freq, shunt(55.0, 0.5e-12, freq))
    assert loss == pytest.approx(15.44, abs=0.01)


def test_band_stops_at_fmax():
    freq = np.array([1e9, 2e9, 3e9])
    z = np.array([50.0, 52.0, 80.0]) + 0j
    loss, where = retloss.return_loss_db(freq, z)
    assert where == 2e9
    assert loss == pytest.approx(-20 * np.log10(2 / 102))


@pytest.mark.parametrize("z, worst", [
    ([70.0, 52.0], 1e9),
    ([52.0, 70.0], 2e9),
    ([40.0, 58.0], 1e9),
    ([58.0, 40.0], 2e9),
])
def test_worst_point_either_order(z, worst):
    z = np.array(z) + 0j
    loss, where = retloss.return_loss_db([1e9, 2e9], z)
    index = [1e9, 2e9].index(worst)
    assert where == worst
    assert loss == pytest.approx(-20 * np.log10(abs((z[index] - 50) / (z[index] + 50))))


def test_matched_load_is_infinite():
    loss, _ = retloss.return_loss_db([1e9, 2e9], np.array([50.0, 50.0]) + 0j)
    assert loss == float("inf")


@pytest.mark.parametrize("freq, z", [
    ([1e9, 1.9e9], [50 + 0j, 50 + 0j]),
    ([2e9, 1e9], [50 + 0j, 50 + 0j]),
    ([1e9, 1e9, 2e9], [50 + 0j] * 3),
    ([1e9, 2e9], [50.0, 50.0]),
    ([1e9, 2e9], [50 + 0j, complex(np.nan, 0)]),
    ([1e9, 2e9], [50 + 0j]),
    ([0.0, 2e9], [50 + 0j, 50 + 0j]),
])
def test_bad_sweep_raises(freq, z):
    with pytest.raises(ValueError):
        retloss.return_loss_db(np.array(freq), np.array(z))


def test_bad_reference_raises():
    with pytest.raises(ValueError):
        retloss.return_loss_db(FREQ, shunt(50.0, 0.45e-12), z0=0.0)


# ------------------------------------------------------------------------------
# Shunt capacitance
# ------------------------------------------------------------------------------

def test_capacitance_recovered():
    assert retloss.shunt_capacitance(FREQ, shunt(48.0, 0.45e-12), 2e9) == pytest.approx(
        0.45e-12, rel=1e-9)


def test_capacitance_interpolated():
    freq = np.array([1e9, 3e9])
    z = np.array([shunt(50.0, 0.4e-12, 1e9), shunt(50.0, 0.6e-12, 3e9)])
    assert retloss.shunt_capacitance(freq, z, 2e9) == pytest.approx(0.5e-12, rel=1e-9)


def test_inductance_gives_negative_capacitance():
    z = 2j * np.pi * FREQ * 1e-9
    assert retloss.shunt_capacitance(FREQ, z, 1e9) < 0


@pytest.mark.parametrize("at", [5e6, 3.1e9])
def test_capacitance_outside_sweep_raises(at):
    with pytest.raises(ValueError):
        retloss.shunt_capacitance(FREQ, shunt(50.0, 0.45e-12), at)


def test_capacitance_of_short_raises():
    z = shunt(50.0, 0.45e-12)
    z[3] = 0
    with pytest.raises(ValueError):
        retloss.shunt_capacitance(FREQ, z, 1e9)

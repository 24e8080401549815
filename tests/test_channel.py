# ==============================================================================
# test_channel.py   Tests of the DQ channel generator and ladder
# ==============================================================================

import pathlib
import sys

import numpy as np
import pytest
from scipy.special import ellipk

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "channel"))

import make_channel as channel

NETLIST = ROOT / "channel" / "dq_channel.spice"


@pytest.fixture(scope="module")
def generated():
    roughness = channel.tune_roughness()
    return roughness, channel.netlist_text(roughness)


@pytest.fixture(scope="module")
def elements():
    return channel.load_subcircuit(NETLIST)[1]


# ------------------------------------------------------------------------------
# Loss at 1 GHz
# ------------------------------------------------------------------------------

def test_spice_loss_with_pads_on_target(elements, tmp_path):
    spice = channel.ngspice_loss(NETLIST, tmp_path)
    ladder = channel.loss_db(channel.with_pads(channel.network_of(elements, [1e9])))
    assert spice == pytest.approx(6.0, abs=0.3)
    assert spice == pytest.approx(ladder, abs=0.02)


def test_ladder_follows_physical_channel(generated, elements):
    roughness, _ = generated
    f = np.array([0.5e9, 1e9, 2e9])
    ladder = channel.with_pads(channel.network_of(elements, f))
    physical = channel.physical_channel(channel.frequency(f), roughness, pads=True)
    assert channel.loss_db(physical) == pytest.approx(6.0, abs=0.05)
    assert ladder.s_db[:, 1, 0] == pytest.approx(physical.s_db[:, 1, 0], abs=0.3)


def test_pads_add_loss(generated, elements):
    roughness, _ = generated
    axis = channel.frequency([2e9])
    bare = channel.loss_db(channel.physical_channel(axis, roughness), 2e9)
    padded = channel.loss_db(channel.physical_channel(axis, roughness, pads=True), 2e9)
    assert 0.0 < padded - bare < 1.0


# ------------------------------------------------------------------------------
# Pulse response
# ------------------------------------------------------------------------------

def test_spice_pulse_matches_inverse_fft(elements, tmp_path):
    # Both waves share the source time axis, and the T line delay is inside
    # the S21, so no shift is fitted between them.
    s21 = channel.network_of(elements, channel.fft_axis()).s[:, 1, 0]
    t, reference = channel.received(s21)
    t_spice, v_spice = channel.ngspice_pulse(NETLIST, tmp_path)
    assert channel.pulse_error(t_spice, v_spice, t, reference) < 0.02
    assert np.max(reference) > 0.2


def test_pulse_of_pure_delay_is_half_the_source_late():
    delay = 1.5e-9
    s21 = np.exp(-2j * np.pi * channel.fft_axis() * delay)
    t, far = channel.received(s21)
    assert np.max(far) == pytest.approx(0.5, abs=0.01)
    crossing = t[np.argmax(far > 0.25)]
    assert crossing == pytest.approx(channel.PULSE_T0 + delay + channel.PULSE_EDGE / 2, abs=3e-12)
    assert channel.flight_time(s21) == pytest.approx(delay, abs=3e-12)


def test_flight_time_near_plan(generated):
    roughness, _ = generated
    axis = channel.frequency(channel.fft_axis())
    s21 = channel.physical_channel(axis, roughness, pads=True).s[:, 1, 0]
    assert 2.2e-9 < channel.flight_time(s21) < 2.45e-9


def test_pulse_error_takes_worst_of_either_sign():
    t = np.linspace(0, 10e-9, 1001)
    reference = np.where((t > 2e-9) & (t < 3e-9), 0.4, 0.0)
    above = reference + np.where(np.abs(t - 5e-9) < 1e-12, 0.02, 0.0) - np.where(np.abs(t - 6e-9) < 1e-12, 0.01, 0.0)
    below = reference + np.where(np.abs(t - 5e-9) < 1e-12, 0.01, 0.0) - np.where(np.abs(t - 6e-9) < 1e-12, 0.02, 0.0)
    assert channel.pulse_error(t, above, t, reference) == pytest.approx(0.05)
    assert channel.pulse_error(t, below, t, reference) == pytest.approx(0.05)
    assert channel.pulse_error(t, reference, t, reference) == 0.0


# ------------------------------------------------------------------------------
# Committed netlist
# ------------------------------------------------------------------------------

def test_committed_netlist_is_current(generated):
    _, text = generated
    assert NETLIST.read_text() == text


def test_netlist_stays_small(elements):
    assert channel.node_count(elements) < 60
    assert sum(e.name[0] == "t" for e in elements) == 1
    names = {n for e in elements for n in e.nodes}
    assert "eq" not in names


# ------------------------------------------------------------------------------
# Nodal analysis and physics, known answers
# ------------------------------------------------------------------------------

def element(name, a, b, value, extra=0.0):
    return channel.Element(name, (a, b), value, extra)


def test_series_resistor():
    s = channel.s_parameters([element("r1", "a", "b", 50.0)], [0.0, 1e9])
    assert s[:, 1, 0] == pytest.approx([2 / 3, 2 / 3])
    assert s[:, 0, 0] == pytest.approx([1 / 3, 1 / 3])


def test_shunt_capacitor():
    f = 2e9
    s = channel.s_parameters([element("c1", "a", "0", 1e-12), element("r1", "a", "b", 1e-6)], [f])
    expected = 2 / (2 + 2j * np.pi * f * 1e-12 * 50)
    assert s[0, 1, 0] == pytest.approx(expected, rel=1e-4)


def test_matched_line_is_a_pure_delay():
    f = np.array([0.0, 0.3e9, 1e9, 4e9])
    s = channel.s_parameters([element("t1", "a", "b", 50.0, 1e-9)], f)
    assert s[:, 1, 0] == pytest.approx(np.exp(-2j * np.pi * f * 1e-9))
    assert np.abs(s[:, 0, 0]) == pytest.approx(np.zeros(4), abs=1e-12)


def test_inductor_against_scikit_rf():
    f = np.array([1e8, 1e9, 3e9])
    mine = channel.s_parameters([element("l1", "a", "b", 2e-9)], f)
    media = channel.DefinedGammaZ0(channel.frequency(f), z0_port=50)
    assert mine == pytest.approx(media.inductor(2e-9).s)


def test_wheeler_against_exact_thin_strip():
    for ratio in (0.2, 0.5, 1.0):
        k = 1 / np.cosh(np.pi * ratio / 2)
        exact = 30 * np.pi * ellipk(k ** 2) / ellipk(1 - k ** 2)
        assert channel.z0_air_symmetric(ratio, 1e-9, 1.0) == pytest.approx(exact, rel=0.005)


def test_permittivity_at_reference():
    assert channel.permittivity([1e9], 4.2, 0.02)[0] == pytest.approx(4.2 * (1 - 0.02j))
    assert channel.permittivity([1e7], 4.2, 0.02)[0].real > 4.2 > channel.permittivity([1e10], 4.2, 0.02)[0].real


def test_roughness_branches_follow_hammerstad():
    line = channel.board_line(2e-6)
    omega = 2 * np.pi * np.array([0.1e9, 1e9, 5e9])
    fitted = sum(r * (1j * omega / (2 * np.pi * p) / (1 + 1j * omega / (2 * np.pi * p))).real
                 for r, p in channel.roughness_branches(line))
    assert fitted == pytest.approx(channel.excess_resistance(line, omega), rel=0.02)


# ------------------------------------------------------------------------------
# Reader, garbled and missing input
# ------------------------------------------------------------------------------

def test_spice_numbers():
    assert channel.spice_number("1.5meg") == pytest.approx(1.5e6)
    assert channel.spice_number("1.5m") == pytest.approx(1.5e-3)
    assert channel.spice_number("2.0114ns") == pytest.approx(2.0114e-9)
    assert channel.spice_number("250f") == pytest.approx(250e-15)


@pytest.mark.parametrize("text", ["", "abc", "1.2.3", "n5", "--1"])
def test_garbled_number_raises(text):
    with pytest.raises(ValueError):
        channel.spice_number(text)


GOOD = ".subckt dq_channel a b\nr1 a b 10\n.ends dq_channel\n"


@pytest.mark.parametrize("text", [
    "",
    "r1 a b 10\n",
    ".subckt dq_channel a b\nr1 a b 10\n",
    ".subckt dq_channel a b c\nr1 a b 10\n.ends\n",
    ".subckt other a b\nr1 a b 10\n.ends\n",
    ".subckt dq_channel a b\nr1 a b ten\n.ends\n",
    ".subckt dq_channel a b\nr1 a b\n.ends\n",
    ".subckt dq_channel a b\nr1 a b -5\n.ends\n",
    ".subckt dq_channel a b\nq1 a b 0 npn\n.ends\n",
    ".subckt dq_channel a b\nt1 a 0 b 0 z0=50\n.ends\n",
    ".subckt dq_channel a b\nt1 a 0 b 0 td=1n\n.ends\n",
])
def test_garbled_netlist_raises(text):
    with pytest.raises(ValueError):
        channel.read_subcircuit(text)


def test_good_netlist_reads():
    ports, body = channel.read_subcircuit(GOOD)
    assert ports == ("a", "b")
    assert body[0].value == 10.0


def test_missing_netlist_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        channel.load_subcircuit(tmp_path / "absent.spice")

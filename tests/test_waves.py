# ==============================================================================
# test_waves.py   Tests of the wrdata reader and trace sampling
# ==============================================================================

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dqsim import waves

CASES = ROOT / "tests" / "cases"
TRAN = CASES / "rc_tran.txt"
AC = CASES / "rc_ac.txt"
DC = CASES / "r48_dc.txt"


def write(path, text):
    path.write_text(text)
    return path


# ------------------------------------------------------------------------------
# Transient files
# ------------------------------------------------------------------------------

def test_reads_real_transient_file():
    wave = waves.read_wrdata(TRAN, ["v(in)", "v(out)"])
    assert set(wave) == {"t", "v(in)", "v(out)"}
    assert wave["t"].size == wave["v(out)"].size == 65
    assert wave["t"][0] == 0 and wave["t"][-1] == pytest.approx(1e-9)

    # 1 k and 0.5 pF behind a 0.1 ns ramp centred at 0.15 ns
    assert waves.crossings(wave["t"], wave["v(in)"], 0.9, "rise") == pytest.approx([0.15e-9])
    settle = 0.15e-9 + 0.5e-9 * np.log(2)
    assert waves.crossings(wave["t"], wave["v(out)"], 0.9, "rise")[0] == pytest.approx(
        settle, abs=5e-12)
    assert wave["v(out)"][-1] == pytest.approx(1.8 * (1 - np.exp(-0.85 / 0.5)), rel=5e-3)


def test_names_ignore_case():
    wave = waves.read_wrdata(TRAN, ["V(IN)", "v(Out)"])
    assert wave["V(IN)"][-1] == pytest.approx(1.8)


@pytest.mark.parametrize("names", [
    ["v(out)", "v(in)"],
    ["v(in)"],
    ["v(in)", "v(out)", "v(x)"],
    ["v(in)", "v(in)"],
    [],
])
def test_wrong_names_raise(names):
    with pytest.raises(ValueError):
        waves.read_wrdata(TRAN, names)


def test_missing_file_raises(tmp_path):
    with pytest.raises(ValueError):
        waves.read_wrdata(tmp_path / "none.txt", ["v(a)"])


@pytest.mark.parametrize("text", [
    "",
    " time v(a)\n",
    " time v(a)\n 0 1\n",
    " time v(a)\n 0 1\n 1e-9\n",
    " time v(a)\n 0 1\n 1e-9 1 2\n",
    " time v(a)\n 0 1 2\n 1e-9 1 2\n",
    " time v(a)\n 0 1\n 1e-9 x\n",
    " time v(a)\n 0 1\n 1e-9 nan\n",
    " time v(a)\n 0 1\n 2e-9 1\n 1e-9 1\n",
    " time v(a)\n 0 1\n 0 1\n",
    " v(a)\n 0\n 1\n",
])
def test_garbled_file_raises(tmp_path, text):
    path = write(tmp_path / "wave.txt", text)
    with pytest.raises(ValueError):
        waves.read_wrdata(path, ["v(a)"])


# ------------------------------------------------------------------------------
# DC files
# ------------------------------------------------------------------------------

def test_reads_real_dc_file():
    sweep = waves.read_wrdata_dc(DC, ["ipad"])
    assert sweep["v"][[0, -1]] == pytest.approx([0.55, 1.25])
    assert sweep["ipad"] == pytest.approx((sweep["v"] - 0.9) / 48, abs=1e-9)


def test_dc_sweep_may_fall(tmp_path):
    path = write(tmp_path / "dc.txt", " v-sweep ipad\n 1.0 2e-3\n 0.9 0\n 0.8 -2e-3\n")
    assert waves.read_wrdata_dc(path, ["ipad"])["v"] == pytest.approx([1.0, 0.9, 0.8])


@pytest.mark.parametrize("text", [
    " v-sweep ipad\n 0.8 0\n 1.0 0\n 0.9 0\n",
    " v-sweep ipad\n 0.8 0\n 0.8 0\n",
    " i-sweep ipad\n 0.8 0\n 0.9 0\n",
    " time ipad\n 0.8 0\n 0.9 0\n",
])
def test_garbled_dc_file_raises(tmp_path, text):
    path = write(tmp_path / "dc.txt", text)
    with pytest.raises(ValueError):
        waves.read_wrdata_dc(path, ["ipad"])


def test_transient_sweep_must_rise(tmp_path):
    path = write(tmp_path / "wave.txt", " time v(a)\n 2e-9 0\n 1e-9 0\n")
    with pytest.raises(ValueError):
        waves.read_wrdata(path, ["v(a)"])


# ------------------------------------------------------------------------------
# AC files
# ------------------------------------------------------------------------------

def test_reads_real_ac_file():
    sweep = waves.read_wrdata_ac(AC, ["v(pad)"])
    assert sweep["f"][[0, -1]] == pytest.approx([0.5e9, 2e9])

    # 1 A into 50 ohm parallel with 0.45 pF
    expected = 1 / (1 / 50 + 2j * np.pi * sweep["f"] * 0.45e-12)
    assert sweep["v(pad)"] == pytest.approx(expected, rel=1e-6)


def test_ac_file_read_as_transient_raises():
    with pytest.raises(ValueError):
        waves.read_wrdata(AC, ["v(pad)"])


# ------------------------------------------------------------------------------
# Crossings and samples
# ------------------------------------------------------------------------------

TRIANGLE_T = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
TRIANGLE_V = np.array([0.0, 1.0, 0.0, 2.0, 0.0])


def test_crossings_by_edge():
    assert waves.crossings(TRIANGLE_T, TRIANGLE_V, 0.5, "rise") == pytest.approx([0.5, 2.25])
    assert waves.crossings(TRIANGLE_T, TRIANGLE_V, 0.5, "fall") == pytest.approx([1.5, 3.75])
    assert waves.crossings(TRIANGLE_T, TRIANGLE_V, 1.5, "rise") == pytest.approx([2.75])
    assert waves.crossings(TRIANGLE_T, TRIANGLE_V, 3.0, "rise").size == 0


@pytest.mark.parametrize("edge", ["both", "RISE", "", None])
def test_crossings_bad_edge_raises(edge):
    with pytest.raises(ValueError):
        waves.crossings(TRIANGLE_T, TRIANGLE_V, 0.5, edge)


def test_crossings_bad_trace_raises():
    with pytest.raises(ValueError):
        waves.crossings(TRIANGLE_T[::-1], TRIANGLE_V, 0.5, "rise")
    with pytest.raises(ValueError):
        waves.crossings(TRIANGLE_T, TRIANGLE_V[:-1], 0.5, "rise")


def test_sample_interpolates():
    assert waves.sample(TRIANGLE_T, TRIANGLE_V, [0.25, 2.5, 4.0]) == pytest.approx(
        [0.25, 1.0, 0.0])


@pytest.mark.parametrize("times", [[-0.1], [1.0, 4.01], [np.nan]])
def test_sample_outside_raises(times):
    with pytest.raises(ValueError):
        waves.sample(TRIANGLE_T, TRIANGLE_V, times)


def test_bits():
    assert waves.bits(TRIANGLE_T, TRIANGLE_V, [0.2, 1.0, 2.0, 3.0, 3.9], 0.5) == [0, 1, 0, 1, 0]

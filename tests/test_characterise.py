# ==============================================================================
# test_characterise.py   Tests of the model characterisation code
# ==============================================================================

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dqsim import characterise as ch

CASES = ROOT / "tests" / "cases"
PARAMS = CASES / "params_test.txt"
VTT = 0.9


def edited(tmp_path, change):
    lines = PARAMS.read_text().splitlines()
    path = tmp_path / "params.txt"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def test_read_case():
    params = ch.read_params(PARAMS)
    assert params["corner"] == "test"
    assert params["drv_ohm"] == 48.0
    assert params["drv_up_v"][-1] == 2.25 and params["drv_dn_v"][0] == -0.25
    assert params["step"] == [0, 0.1, 0.3, 0.45, 0.48]
    assert len(params["term_ohm"]) == 64 and params["term_ohm"][1] == 62.25
    assert len(params["vref_v"]) == 32
    assert params["slicer_offset_mv"] == -1.5
    assert params["strobe_path_ps"][63] == 990 + 13 * 63
    assert params["strobe_fall_ps"][63] == 1010 + 13 * 63
    assert params["step_codes"] == [27, 28, 29] and params["step_upper"][-1] == 0.44
    assert params["cal_sigma_mv"] == 4.5 and params["vref_tau_ps"] == 18000


def test_read_in_any_order(tmp_path):
    params = ch.read_params(edited(tmp_path, lambda lines: [lines[0]] + lines[:0:-1]))
    assert params == ch.read_params(PARAMS)


def test_round_trip(tmp_path):
    params = ch.read_params(PARAMS)
    params["drv_ohm"] = 47.99077028719835
    for name in ("step", "step_lower", "step_upper"):
        params[name] = list(np.linspace(0, 0.5, 300))
    path = tmp_path / "again.txt"
    ch.write_params(path, params)
    again = ch.read_params(path)
    assert again["drv_ohm"] == pytest.approx(47.99077028719835, rel=1e-6)
    assert again["step"] == pytest.approx(params["step"], abs=1e-7)
    assert again["corner"] == "test"


@pytest.mark.parametrize("change", [
    lambda lines: [line for line in lines if not line.startswith("aperture_ps")],
    lambda lines: lines + ["aperture_ps 30"],
    lambda lines: [line.replace("drv_up_v          1.9 ", "drv_up_v          ") for line in lines],
    lambda lines: [line + " 0.6" if line.startswith("vref_v") else line for line in lines],
    lambda lines: [line.replace("27.5", "27.5x") for line in lines],
    lambda lines: [line.replace("-1.5", "nan") for line in lines],
    lambda lines: [line.replace("step              0 0.1 0.3 0.45 0.48", "step 0") for line in lines],
    lambda lines: lines + [lines[2]],
    lambda lines: lines + ["spare_ohm 50"],
    lambda lines: [line for line in lines if not line.startswith("strobe_fall_ps")],
    lambda lines: [line + " 0.5" if line.startswith("step_lower") else line for line in lines],
    lambda lines: [line.replace("27 28 29", "28 27 29") for line in lines],
    lambda lines: [line.replace("27 28 29", "27 28.5 29") for line in lines],
    lambda lines: [line.replace("corner            test", "corner  tt ss") for line in lines],
])
def test_garbled_files_raise(tmp_path, change):
    with pytest.raises(ValueError):
        ch.read_params(edited(tmp_path, change))


def test_missing_file_raises(tmp_path):
    with pytest.raises(ValueError):
        ch.read_params(tmp_path / "none.txt")


def test_write_refuses_wrong_count(tmp_path):
    params = ch.read_params(PARAMS)
    params["drv_up_v"] = params["drv_up_v"][:5]
    with pytest.raises(ValueError):
        ch.write_params(tmp_path / "bad.txt", params)


# ------------------------------------------------------------------------------
# Simulator output files
# ------------------------------------------------------------------------------

def test_repeated_time_point_dropped():
    data = ch.read_tran(CASES / "tran_repeat.txt", ["v(a)", "v(b)"])
    assert list(data["t"]) == [0.0, 1e-12, 2e-12, 3e-12]
    assert list(data["v(b)"]) == [1.8, 1.8, 1.7, 1.6]


def test_time_running_back_raises(tmp_path):
    text = (CASES / "tran_repeat.txt").read_text().replace("2.000000000000e-12", "0.500000000000e-12")
    path = tmp_path / "back.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        ch.read_tran(path, ["v(a)", "v(b)"])


def test_tran_header_must_match():
    with pytest.raises(ValueError):
        ch.read_tran(CASES / "tran_repeat.txt", ["v(b)", "v(a)"])


def test_two_sweeps():
    first, second = ch.read_sweeps(CASES / "sweeps_two.txt", ["ipad"], 2)
    assert np.gradient(first["v"], first["ipad"])[3] == pytest.approx(50.0, rel=1e-6)
    assert np.gradient(second["v"], second["ipad"])[3] == pytest.approx(25.0, rel=1e-6)
    with pytest.raises(ValueError):
        ch.read_sweeps(CASES / "sweeps_two.txt", ["ipad"], 3)


def test_code_rows():
    rows = ch.read_code_rows(CASES / "code_rows.txt", ["v(vref)", "v(vref_mid)"], 4, 1.8)
    assert [row[0] for row in rows] == [0.5, 0.6, 0.7, 0.8]
    with pytest.raises(ValueError):
        ch.read_code_rows(CASES / "code_rows.txt", ["v(vref)", "v(vref_mid)"], 4, 1.71)
    with pytest.raises(ValueError):
        ch.read_code_rows(CASES / "missing.txt", ["v(vref)"], 4, 1.8)


def test_echoed_rows():
    out = "vref_tap 1 0.6 0.9\nvref_tap 0 0.5 0.9\n"
    assert ch._echoes(out, "vref_tap", 2, 2, "deck") == {0: [0.5, 0.9], 1: [0.6, 0.9]}
    with pytest.raises(ch.SimulationError):
        ch._echoes(out, "vref_tap", 3, 2, "deck")
    with pytest.raises(ch.SimulationError):
        ch._echoes("vref_tap 0 0.5 nan\n", "vref_tap", 1, 2, "deck")


# ------------------------------------------------------------------------------
# Driver levels
# ------------------------------------------------------------------------------

V = np.linspace(0.0, 1.8, 73)


def driver(rail, ohm):
    return (rail - V) / ohm


def load(ohm):
    return (V - VTT) / ohm


@pytest.mark.parametrize("rail", [1.8, 0.0])
def test_level_of_a_resistor_driver_is_its_rail(rail):
    level, pad, current = ch.equivalent_level(V, driver(rail, 24.0), load(54.0), 24.0)
    assert pad == pytest.approx(VTT + (rail - VTT) * 54 / 78, abs=1e-9)
    assert current == pytest.approx((pad - VTT) / 54, rel=1e-9)
    assert level == pytest.approx(rail, abs=1e-9)


def test_level_behind_another_resistance():
    # 24 ohm legs from 1.8 V seen behind 48 ohm: the pad must come out the same
    level, pad, _ = ch.equivalent_level(V, driver(1.8, 24.0), load(54.0), 48.0)
    assert VTT + (level - VTT) * 54 / (54 + 48) == pytest.approx(pad, abs=1e-9)
    assert level == pytest.approx(0.9 + 0.9 * 54 / 78 * 102 / 54, abs=1e-9)


def test_level_needs_a_crossing():
    with pytest.raises(ValueError):
        ch.equivalent_level(V, driver(1.8, 24.0) + 1.0, load(54.0), 48.0)


@pytest.mark.parametrize("rail", [1.8, 0.0])
def test_rail_resistance(rail):
    assert ch.rail_ohm(V, driver(rail, 48.0), VTT, rail) == pytest.approx(48.0, rel=1e-9)


def test_rail_resistance_wrong_way_raises():
    with pytest.raises(ValueError):
        ch.rail_ohm(V, driver(0.0, 48.0), VTT, 1.8)


# ------------------------------------------------------------------------------
# Coarse DC sweeps
# ------------------------------------------------------------------------------

def test_slope_error_of_a_cubic():
    volts = np.linspace(0.5, 1.3, 9)
    amps = (volts - VTT) / 50 + 0.02 * (volts - VTT) ** 3
    actual = abs(ch.term.incremental_ohm(volts, amps, VTT) / 50 - 1)
    assert ch.slope_error(volts, amps, VTT, 0.1) == pytest.approx(actual, rel=0.05)
    assert ch.slope_error(volts, (volts - VTT) / 50, VTT, 0.1) == pytest.approx(0.0, abs=1e-12)


def test_interpolation_error_of_a_parabola():
    grid = np.linspace(0.0, 1.8, 19)
    values = 3e-3 * grid ** 2
    fine = np.linspace(0.0, 1.8, 721)
    actual = np.max(np.abs(np.interp(fine, grid, values) - 3e-3 * fine ** 2))
    assert ch.interpolation_error(values) == pytest.approx(actual, rel=1e-6)
    assert ch.interpolation_error(grid / 55) == pytest.approx(0.0, abs=1e-15)
    with pytest.raises(ValueError):
        ch.interpolation_error([1.0, 2.0])


# ------------------------------------------------------------------------------
# Step response
# ------------------------------------------------------------------------------

TAU = 100e-12


def rc(t, start, swing):
    return np.where(t < start, 0.0, swing * (1 - np.exp(-(t - start) / TAU)))


def test_step_table_of_an_rc():
    t = np.linspace(0, 3e-9, 30001)
    table = ch.step_table(t, 0.3 + rc(t, 0.2e-9, 2.0), 0.2e-9, 5e-12, 2e-9, 2.0)
    assert len(table) == 401
    assert table[20] == pytest.approx(1 - np.exp(-1), abs=1e-4)
    assert table[-1] == pytest.approx(1.0, abs=1e-4)


def test_pulse_peak_of_an_rc():
    samples = np.arange(401) * 5e-12
    step = 1 - np.exp(-samples / TAU)
    peak, index = ch.pulse_peak(step, 100)
    assert peak == pytest.approx(1 - np.exp(-5), abs=1e-6)
    assert index == 100
    peak, _ = ch.pulse_peak(-step, 100)
    assert peak == pytest.approx(-(1 - np.exp(-5)), abs=1e-6)


# ------------------------------------------------------------------------------
# Offsets and aperture
# ------------------------------------------------------------------------------

def bisection(flip, hysteresis=0.0, span=6.4e-3, steps=7):
    """Levels and decisions of a bisection of a slicer that flips at flip.

    A trial from below flips at flip + hysteresis / 2 and one from above at
    flip - hysteresis / 2.
    """
    levels, decisions = [], []
    brackets = {"below": [-span, span], "above": [-span, span]}
    for _ in range(steps):
        for side, outside, flip_at in (("below", -2 * span, flip + hysteresis / 2),
                                       ("above", 2 * span, flip - hysteresis / 2)):
            low, high = brackets[side]
            trial = (low + high) / 2
            one = trial > flip_at
            levels += [outside, trial]
            decisions += [1.8 * (outside > 0), 1.8 * one]
            brackets[side] = [low, trial] if one else [trial, high]
    return np.array(levels), np.array(decisions)


@pytest.mark.parametrize("offset", [2.23e-3, -2.23e-3])
def test_bisection_finds_the_offset_of_either_sign(offset):
    found, hysteresis = ch.bisection_flips(*bisection(offset), 0.9)
    assert found == pytest.approx(offset, abs=0.05e-3)
    assert hysteresis == pytest.approx(0.0, abs=0.1e-3)


@pytest.mark.parametrize("offset", [1.0377e-3, -0.0123e-3, 5.9e-3])
def test_bisection_closes_to_a_tenth_of_a_millivolt(offset):
    assert ch.bisection_flips(*bisection(offset), 0.9)[0] == pytest.approx(offset, abs=0.05e-3)


@pytest.mark.parametrize("hysteresis", [0.8e-3, -0.8e-3])
def test_bisection_splits_hysteresis_by_side(hysteresis):
    found, measured = ch.bisection_flips(*bisection(-1.3e-3, hysteresis), 0.9)
    assert found == pytest.approx(-1.3e-3, abs=0.05e-3)
    assert measured == pytest.approx(hysteresis, abs=0.1e-3)


@pytest.mark.parametrize("offset", [7e-3, -7e-3])
def test_bisection_flip_outside_the_search_is_out_of_range(offset):
    with pytest.raises(ch.OutOfRange):
        ch.bisection_flips(*bisection(offset), 0.9)


def test_bisection_setting_level_that_does_not_set_is_out_of_range():
    levels, decisions = bisection(0.5e-3)
    decisions[0] = 1.8
    with pytest.raises(ch.OutOfRange):
        ch.bisection_flips(levels, decisions, 0.9)


def test_bisection_decisions_against_the_level_fail():
    levels, decisions = bisection(0.5e-3)
    trials = decisions[1::4].copy()
    decisions[1::4] = 1.8 - trials
    with pytest.raises(ValueError) as raised:
        ch.bisection_flips(levels, decisions, 0.9)
    assert not isinstance(raised.value, ch.OutOfRange)
    with pytest.raises(ValueError):
        ch.bisection_flips(levels[:-2], decisions[:-2], 0.9)


def test_bisection_cycles_read_and_garbled():
    out = "bisect_cycle 1 -1250 1.8\nbisect_cycle 0 -12800 0.01\n"
    levels, decisions = ch.bisection_cycles(out, 2, "deck")
    assert list(levels) == pytest.approx([-12.8e-3, -1.25e-3])
    assert list(decisions) == [0.01, 1.8]
    with pytest.raises(ch.SimulationError):
        ch.bisection_cycles(out, 3, "deck")
    with pytest.raises(ch.SimulationError):
        ch.bisection_cycles(out.replace("1.8", "x"), 2, "deck")


def test_bisection_control_needs_ordered_edges():
    lines = ch.bisection_control("vin", "v(sin)", "v(q)", 0.9, 6.4e-3, 7, [0.3e-9, 1.3e-9], 0.6e-9, 0.9,
                                 (2e-12, 20e-12, 2e-9))
    assert "  alter @vin[pwl] = wave" in lines
    assert sum(line.strip().startswith("tran ") for line in lines) == 1
    with pytest.raises(ValueError):
        ch.bisection_control("vin", "v(sin)", "v(q)", 0.9, 6.4e-3, 7, [0.3e-9, 0.8e-9], 0.6e-9, 0.9,
                             (2e-12, 20e-12, 2e-9))


def test_aperture_in_both_orders():
    offsets = np.arange(-40, 160, 5) * 1e-12
    decisions = np.where(offsets < 27.5e-12, 1.8, 0.0)
    assert ch.aperture_time(offsets, decisions, 0.9) == pytest.approx(27.5e-12, abs=1e-15)
    assert ch.aperture_time(offsets[::-1], decisions[::-1], 0.9) == pytest.approx(27.5e-12, abs=1e-15)


def test_aperture_swapped_edge_raises():
    offsets = np.arange(-40, 160, 5) * 1e-12
    with pytest.raises(ValueError):
        ch.aperture_time(offsets, np.where(offsets < 27.5e-12, 0.0, 1.8), 0.9)
    with pytest.raises(ch.OutOfRange):
        ch.aperture_time(offsets, np.full(offsets.shape, 1.8), 0.9)
    with pytest.raises(ch.OutOfRange):
        ch.aperture_time(offsets, np.zeros(offsets.shape), 0.9)


def test_aperture_two_flips_is_not_out_of_range():
    offsets = np.arange(-40, 160, 5) * 1e-12
    decisions = np.where((offsets < 27.5e-12) | (offsets > 100e-12), 1.8, 0.0)
    with pytest.raises(ValueError) as raised:
        ch.aperture_time(offsets, decisions, 0.9)
    assert not isinstance(raised.value, ch.OutOfRange)


def sweeps_called(monkeypatch, narrow):
    """Slicer sweeps requested, with the narrow one raising narrow if given."""
    called = []

    def sweep(corner, vref_code, tap, name):
        called.append(name)
        if name == "narrow" and narrow is not None:
            raise narrow
        return {"offset": 0.0, "hysteresis": 0.0, "aperture": 20e-12, "narrow": int(name == "narrow")}

    monkeypatch.setattr(ch, "slicer_sweep", sweep)
    return called


def test_slicer_keeps_the_narrow_sweep(monkeypatch):
    called = sweeps_called(monkeypatch, None)
    assert ch.slicer(None, 14, 0.9)["narrow"] == 1
    assert called == ["narrow"]


def test_slicer_flip_outside_the_narrow_sweep_runs_the_wide_one(monkeypatch):
    called = sweeps_called(monkeypatch, ch.OutOfRange("no flip"))
    assert ch.slicer(None, 14, 0.9)["narrow"] == 0
    assert called == ["narrow", "wide"]


def comparator_sweeps(monkeypatch, outcomes):
    """Comparator sweeps requested, each raising its outcome if it is an exception."""
    called = []

    def sweep(corner, code, name):
        called.append(name)
        if isinstance(outcomes[name], Exception):
            raise outcomes[name]
        return outcomes[name]

    monkeypatch.setattr(ch, "comparator_sweep", sweep)
    return called


def test_comparator_keeps_the_narrow_search(monkeypatch):
    called = comparator_sweeps(monkeypatch, {"narrow": (0.1e-3, -0.8e-3, 0.0), "wide": (9.0, 9.0, 9.0)})
    assert ch.comparator_offset(None, 32) == (0.1e-3, -0.8e-3, 0.0)
    assert called == ["narrow"]


def test_comparator_flip_outside_the_narrow_search_runs_the_wide_one(monkeypatch):
    called = comparator_sweeps(monkeypatch, {"narrow": ch.OutOfRange("no flip"), "wide": (-11e-3, 0.5e-3, 0.0)})
    assert ch.comparator_offset(None, 32) == (-11e-3, 0.5e-3, 0.0)
    assert called == ["narrow", "wide"]
    comparator_sweeps(monkeypatch, {"narrow": ch.OutOfRange("no flip"), "wide": ch.OutOfRange("no flip")})
    with pytest.raises(ch.SimulationError):
        ch.comparator_offset(None, 32)


def test_slicer_fault_in_the_narrow_sweep_fails(monkeypatch):
    called = sweeps_called(monkeypatch, ch.SimulationError("slicer: unparsed row"))
    with pytest.raises(ch.SimulationError):
        ch.slicer(None, 14, 0.9)
    assert called == ["narrow"]


def test_slicer_sweeps_close_to_a_tenth_and_share_their_grids():
    # the aperture step times of both sweeps lie on one grid
    for span, steps, _, _ in ch.SLICER_SWEEPS.values():
        assert 2 * span / 2 ** steps <= 0.1e-3
    (narrow_span, _, narrow_first, _), (wide_span, _, wide_first, _) = \
        ch.SLICER_SWEEPS["narrow"], ch.SLICER_SWEEPS["wide"]
    assert narrow_span < wide_span
    assert ((narrow_first - wide_first) / ch.APERTURE_STEP) == pytest.approx(round((narrow_first - wide_first)
                                                                                    / ch.APERTURE_STEP))
    for span, steps in ch.CAL_SWEEPS.values():
        assert 2 * span / 2 ** steps <= 0.1e-3 + 1e-12


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def test_white_noise_through_a_window():
    freq = np.logspace(6, 13, 2000)
    density = np.full(freq.shape, 10e-9)
    sigma = ch.window_sigma(freq, density, 50e-12)
    assert sigma == pytest.approx(10e-9 / np.sqrt(2 * 50e-12), rel=0.03)
    assert ch.window_sigma(freq, density, 100e-12) == pytest.approx(sigma / np.sqrt(2), rel=0.03)


def test_noise_input_checks():
    freq = np.logspace(6, 11, 10)
    with pytest.raises(ValueError):
        ch.window_sigma(freq[::-1], np.ones(10), 50e-12)
    with pytest.raises(ValueError):
        ch.window_sigma(freq, np.full(10, np.nan), 50e-12)


def test_noise_bias_picks_highest_held_level():
    levels = [0.30, 0.34, 0.38, 0.42]
    outputs = [(1.79, 1.79), (1.78, 1.78), (1.60, 1.60), (1.45, 1.45)]
    assert ch.noise_bias(levels, outputs, 1.8) == 0.34
    assert ch.noise_bias(levels[::-1], outputs[::-1], 1.8) == 0.34
    assert ch.noise_bias(levels, [(1.79, 1.79), (1.78, 0.05)] + outputs[2:], 1.8) == 0.30
    with pytest.raises(ValueError):
        ch.noise_bias(levels, [(1.0, 1.0)] * 4, 1.8)


# ------------------------------------------------------------------------------
# Strobe path jitter
# ------------------------------------------------------------------------------

def test_thinned_wave_stays_within_its_tolerance():
    times = np.arange(0, 1000e-12, 5e-12)
    volts = 0.9 + 0.35 * np.tanh((times - 400e-12) / 60e-12)
    kept = ch.thin_wave(times, volts, 0.2e-3)
    assert kept[0] == 0 and kept[-1] == len(times) - 1
    assert len(kept) < len(times) / 2
    assert np.max(np.abs(np.interp(times, times[kept], volts[kept]) - volts)) <= 0.2e-3
    assert list(ch.thin_wave([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 2.0, 3.0], 1e-9)) == [0, 3]
    assert list(ch.thin_wave([0.0, 1.0, 2.0, 3.0, 4.0], [0.0, 1.0, 2.0, 1.0, 0.0], 1e-9)) == [0, 2, 4]


def test_stage_jitter_of_white_noise():
    freq = np.logspace(6, 13, 2000)
    density = np.full(freq.shape, 10e-9)
    # 10 nV/sqrt(Hz) over 50 ps is 1 mV, and at 5 V/ns that is 0.2 ps
    assert ch.stage_jitter(freq, density, 50e-12, 5e9) == pytest.approx(0.2e-12, rel=0.03)
    assert ch.stage_jitter(freq, density, 50e-12, 10e9) == pytest.approx(0.1e-12, rel=0.03)
    assert ch.stage_jitter(freq, 2 * density, 50e-12, 5e9) == pytest.approx(0.4e-12, rel=0.03)
    for slope in (0.0, -5e9, np.nan):
        with pytest.raises(ValueError):
            ch.stage_jitter(freq, density, 50e-12, slope)


def edge(t, at, slope, low=0.0, high=1.8):
    return np.clip((low + high) / 2 + slope * (t - at), low, high)


def test_edge_slope():
    t = np.arange(0, 1e-9, 1e-12)
    assert ch.edge_slope(t, edge(t, 0.5e-9, 20e9), 0.5e-9) == pytest.approx(20e9, rel=1e-6)
    assert ch.edge_slope(t, edge(t, 0.5e-9, -20e9), 0.5e-9) == pytest.approx(20e9, rel=1e-6)
    with pytest.raises(ValueError):
        ch.edge_slope(t, edge(t, 0.5e-9, 20e9), 1e-9)


STAGES = [("strobe", "pad", "a", True, "line", 1.0), ("delay", "a", "b", False, "line", 1.0)]


def test_stage_edges_along_a_path():
    t = np.arange(0, 2e-9, 0.5e-12)
    nodes = {"pad": edge(t, 0.4e-9, 3e9, 0.55, 1.25), "a": edge(t, 0.45e-9, -30e9), "b": edge(t, 0.48e-9, -40e9)}
    levels = {"pad": 0.9, "a": 0.9, "b": 0.9}
    rows = ch.stage_edges(t, nodes, STAGES, levels, 0.2e-9, True)
    assert [delay for delay, _ in rows] == pytest.approx([50e-12, 30e-12], abs=0.1e-12)
    assert [slope for _, slope in rows] == pytest.approx([3e9, 30e9], rel=1e-6)


def test_stage_edges_wrong_direction_or_broken_path():
    t = np.arange(0, 2e-9, 0.5e-12)
    levels = {"pad": 0.9, "a": 0.9, "b": 0.9, "c": 0.9}
    nodes = {"pad": edge(t, 0.4e-9, 3e9, 0.55, 1.25), "a": edge(t, 0.45e-9, 30e9), "b": edge(t, 0.48e-9, 40e9),
             "c": edge(t, 0.5e-9, 40e9)}
    with pytest.raises(ValueError):
        ch.stage_edges(t, nodes, STAGES, levels, 0.2e-9, True)
    with pytest.raises(ValueError):
        ch.stage_edges(t, nodes, [STAGES[0], ("delay", "b", "c", False, "line", 1.0)], levels, 0.2e-9, False)
    with pytest.raises(ValueError):
        ch.stage_edges(t, nodes, STAGES, levels, 1.0e-9, True)


def test_strobe_paths_are_chains():
    for stages in ch.STROBE_PATHS.values():
        assert stages[0][1] == "pad"
        assert all(before[2] == after[1] for before, after in zip(stages, stages[1:]))
        assert {stage[0] for stage in stages} == set(ch.STROBE_BLOCKS)
    assert ch.STROBE_PATHS["even"][-1][2] == "rx_ck" and ch.STROBE_PATHS["odd"][-1][2] == "rx_ck_b"


# ------------------------------------------------------------------------------
# Strobe path
# ------------------------------------------------------------------------------

def square_pair(delays, falls=None, period=2e-9, high=0.5e-9, dt=1e-12):
    """DQS pulses a period apart, each high for high, and clocks following their edges.

    rx_ck rises delays[k] after pulse k rises and rx_ck_b falls[k] after it
    falls; either clock stays high for a quarter of the period.
    """
    falls = delays if falls is None else falls
    t = np.arange(0, period * len(delays) + 3e-9, dt)
    pad, even, odd = (np.zeros(t.shape) for _ in range(3))
    for k, (delay, fall) in enumerate(zip(delays, falls)):
        rise = 0.3e-9 + k * period
        pad[(t >= rise) & (t < rise + high)] = 1.0
        even[(t >= rise + delay) & (t < rise + delay + period / 4)] = 1.0
        odd[(t >= rise + high + fall) & (t < rise + high + fall + period / 4)] = 1.0
    return t, pad, even, odd


WINDOWS = [(0.2e-9 + k * 2e-9, 0.2e-9 + k * 2e-9 + 1.2e-9) for k in range(3)]


def test_strobe_pairs_known_delays_of_both_edges():
    # the second window's edges reach the clocks after it closes
    rises, falls = [1.0e-9, 1.8e-9, 0.9e-9], [1.05e-9, 1.86e-9, 0.93e-9]
    t, pad, even, odd = square_pair(rises, falls)
    assert ch.strobe_pairs(t, pad, even, 0.5, 0.5, WINDOWS) == pytest.approx(rises, abs=2e-12)
    assert ch.strobe_pairs(t, pad, odd, 0.5, 0.5, WINDOWS, rising=False) == pytest.approx(falls, abs=2e-12)
    # the clock that follows the other edge gives the other delays, so swapped edges show
    assert ch.strobe_pairs(t, pad, odd, 0.5, 0.5, WINDOWS[:1], stop=2.3e-9) == \
        pytest.approx([0.5e-9 + 1.05e-9], abs=2e-12)


def test_strobe_pairs_clock_past_the_next_crossing_raises():
    t, pad, even, _ = square_pair([1.0e-9, 3.9e-9, 0.9e-9])
    with pytest.raises(ValueError):
        ch.strobe_pairs(t, pad, even, 0.5, 0.5, WINDOWS)
    with pytest.raises(ValueError):
        ch.strobe_pairs(t, pad, even, 0.5, 0.5, WINDOWS[:2] + [(5.0e-9, 6.0e-9)])


def test_strobe_ends_of_one_pulse():
    t = np.arange(0, 4e-9, 1e-12)
    pad = ((t >= 0.2e-9) & (t < 0.7e-9)) * 1.0
    even = (t >= 2.0e-9) * 1.0
    odd = (t >= 2.55e-9) * 1.0
    # the last loaded stage inverts, and the rising edge reaches it after DQS has fallen
    stage = 1.0 - ((t >= 1.6e-9) & (t < 2.12e-9))
    rise, fall, hold = ch.strobe_ends(t, pad, even, odd, stage, 0.5, 0.5)
    assert (rise, fall, hold) == pytest.approx((1.8e-9, 1.85e-9, 1.42e-9), abs=2e-12)
    assert ch.strobe_ends(t, pad, odd, even, stage, 0.5, 0.5)[:2] == pytest.approx((2.35e-9, 1.3e-9), abs=2e-12)
    with pytest.raises(ValueError):
        ch.strobe_ends(t, 1.0 - pad, even, odd, stage, 0.5, 0.5)
    with pytest.raises(ValueError):
        ch.strobe_ends(t, pad, even, np.zeros(t.shape), stage, 0.5, 0.5)


def test_composed_delays_exact_for_a_quadratic():
    truth = {code: 1000e-12 + 10e-12 * code + 0.05e-12 * code ** 2 for code in range(64)}
    measured = {code: truth[code] for code in ch.STROBE_BINARY + ch.STROBE_SEGMENTS}
    delays = ch.compose_delays(measured)
    assert max(abs(delays[code] - truth[code]) for code in range(64)) < 1e-18
    del measured[40]
    with pytest.raises(ValueError):
        ch.compose_delays(measured)


def test_composed_delays_keep_segment_steps():
    # a segment adding twice the binary span doubles its binary steps
    measured = {code: 1e-9 + 10e-12 * (code % 16) for code in ch.STROBE_BINARY}
    for base in (16, 32, 48):
        for binary in (0, 8, 15):
            measured[base + binary] = 1e-9 + base * 20e-12 + 20e-12 * binary
    delays = ch.compose_delays(measured)
    assert delays[37] - delays[36] == pytest.approx(20e-12, abs=1e-18)
    assert delays[5] - delays[4] == pytest.approx(10e-12, abs=1e-18)


def bowed(code):
    """Delay of a line whose loads slow the edge that later loads see."""
    return 1000e-12 + 10e-12 * code + 0.05e-12 * code ** 2


def sweep_of(truth):
    simulated = []

    def simulate(codes):
        simulated.append(list(codes))
        return {code: truth(code) for code in codes}

    return simulate, simulated


def both(truth, shift=20e-12):
    """Rising delays of truth and falling ones shift later."""
    return {"rise": {code: truth(code) for code in ch.STROBE_BINARY + ch.STROBE_SEGMENTS + ch.STROBE_CHECKS},
            "fall": {code: truth(code) + shift for code in ch.STROBE_BINARY + ch.STROBE_SEGMENTS + ch.STROBE_CHECKS}}


def sweep_of(truth, shift=20e-12):
    simulated = []

    def simulate(codes):
        simulated.append(list(codes))
        return {"rise": {code: truth(code) for code in codes}, "fall": {code: truth(code) + shift for code in codes}}

    return simulate, simulated


def test_composed_table_that_meets_its_checks_is_kept():
    simulate, simulated = sweep_of(bowed)
    delays, composed, worst = ch.composed_or_simulated(both(bowed), simulate)
    assert composed and simulated == []
    assert worst < 1e-15
    assert delays["rise"][45] == pytest.approx(bowed(45), abs=1e-15)
    assert delays["fall"][45] == pytest.approx(bowed(45) + 20e-12, abs=1e-15)


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("check", ch.STROBE_CHECKS)
@pytest.mark.parametrize("miss", [7.6e-12, -7.6e-12])
def test_composed_table_that_misses_a_check_falls_back_to_every_code(edge, check, miss):
    def truth(code):
        return bowed(code) + (miss if code == check else 0.0)

    simulate, simulated = sweep_of(truth)
    measured = both(bowed)
    measured[edge][check] += miss
    delays, composed, worst = ch.composed_or_simulated(measured, simulate)
    assert not composed
    assert simulated == [list(range(64))]
    assert worst == pytest.approx(abs(miss), abs=1e-15)
    assert delays["rise"][check] == pytest.approx(bowed(check) + miss, abs=1e-15)
    assert delays["fall"][check + 1] == pytest.approx(bowed(check + 1) + 20e-12, abs=1e-15)


def test_composed_table_within_tolerance_is_kept():
    simulate, simulated = sweep_of(bowed)
    measured = both(bowed)
    measured["fall"][36] += 0.8 * ch.STROBE_TOLERANCE
    assert ch.composed_or_simulated(measured, simulate)[1]
    assert simulated == []


def test_fallback_that_misses_codes_or_an_edge_fails():
    measured = both(bowed)
    measured["rise"][52] += 9e-12
    with pytest.raises(ch.SimulationError):
        ch.composed_or_simulated(measured, lambda codes: sweep_of(bowed)[0](codes[:-1]))
    with pytest.raises(ch.SimulationError):
        ch.composed_or_simulated(measured, lambda codes: {"rise": {code: bowed(code) for code in codes}})
    del measured["fall"][36]
    with pytest.raises(ch.SimulationError):
        ch.composed_or_simulated(measured, sweep_of(bowed)[0])


ENDS = {"rise": (bowed(0), bowed(63)), "fall": (bowed(0) + 20e-12, bowed(63) + 20e-12),
        "hold": (bowed(0) - 0.2e-9, bowed(63) - 0.2e-9)}


def test_strobe_delays_report_the_fallback(monkeypatch):
    sweeps = []

    def sweep(corner, vref_code, codes, ends, name="strobe"):
        sweeps.append((name, len(codes)))
        return {"rise": {code: bowed(code) for code in codes},
                "fall": {code: bowed(code) + (7.6e-12 if code == 20 and len(codes) < 64 else 0.0) for code in codes}}

    monkeypatch.setattr(ch, "_strobe_ends", lambda corner, vref_code: ENDS)
    monkeypatch.setattr(ch, "strobe_sweep", sweep)
    delays, check = ch.strobe_delays(None, 14)
    assert sweeps == [("strobe", 28), ("strobe_every", 64)]
    assert check["composed"] is False
    assert check["worst_check"] == pytest.approx(7.6e-12, abs=1e-15)
    assert sorted(delays["rise"]) == list(range(64)) and sorted(delays["fall"]) == list(range(64))


def test_schedule_windows_hold_each_code_until_its_falling_edge_leaves_the_line():
    ends = {"rise": (1.2e-9, 2.0e-9), "fall": (1.25e-9, 2.06e-9), "hold": (1.0e-9, 1.8e-9)}
    windows = ch.strobe_schedule(ends, [0, 63])
    assert windows[0][1] >= 0.3e-9
    # DQS falls one UI after it rises, and the hold runs from the falling edge
    assert windows[0][2] - windows[0][1] > ch.UI + 1.0e-9
    assert windows[1][2] - windows[1][1] > ch.UI + 1.8e-9
    assert windows[1][2] - windows[1][1] < ch.UI + 2.0e-9 + ch.STROBE_EDGE
    assert windows[1][0] == windows[0][2]
    with pytest.raises(ValueError):
        ch.strobe_schedule({**ends, "hold": (1.8e-9, 1.0e-9)}, [0, 63])
    with pytest.raises(ValueError):
        ch.strobe_schedule({**ends, "fall": (0.0, 2.06e-9)}, [0, 63])


# ------------------------------------------------------------------------------
# Transmit latency
# ------------------------------------------------------------------------------

def test_launch_latency():
    t = np.arange(0, 20e-9, 1e-12)
    clock = ((t % 4e-9) >= 1e-9) & ((t % 4e-9) < 3e-9)
    pad = np.where((t > 10.6e-9) & (t < 11.1e-9), 1.5, 0.3)
    latency, launch = ch.launch_latency(t, pad, clock * 1.8, 0.9, 0.9, 1)
    assert launch == pytest.approx(5e-9, abs=2e-12)
    assert latency == pytest.approx(5.6e-9, abs=2e-12)
    with pytest.raises(ValueError):
        ch.launch_latency(t, pad, clock * 1.8, 0.9, 0.9, 9)


def transmit_runs(monkeypatch, short_stop, arrival=2.5e-9):
    """Transmit runs requested, by span; the short one ends at short_stop.

    The far pad takes the near pad's pulse arrival later.
    """
    runs = []
    t = np.arange(0, 21e-9, 1e-12)
    clock = (((t % 4e-9) >= 1e-9) & ((t % 4e-9) < 3e-9)) * 1.8
    pad = np.where((t > 10.6e-9) & (t < 11.1e-9), 1.5, 0.3)
    far = np.where((t > 10.6e-9 + arrival) & (t < 11.1e-9 + arrival), 1.5, 0.3)

    def run(corner, term_code, span):
        runs.append(span)
        kept = t <= (5e-9 + span if span > ch.LAUNCH_SPAN else short_stop)
        return {"t": t[kept], "v(npad)": pad[kept], "v(fpad)": far[kept], "v(ck250)": clock[kept]}

    monkeypatch.setattr(ch, "_transmit_run", run)
    return runs


class Rails:
    vdd = 1.8


def test_latency_from_the_short_run(monkeypatch):
    runs = transmit_runs(monkeypatch, 12e-9)
    assert ch.tx_latency(Rails(), 28, False) == pytest.approx(5.6e-9, abs=2e-12)
    assert runs == [ch.LAUNCH_SPAN]


def test_latency_past_the_short_run_takes_the_whole_run(monkeypatch):
    runs = transmit_runs(monkeypatch, 10e-9)
    assert ch.tx_latency(Rails(), 28, False) == pytest.approx(5.6e-9, abs=2e-12)
    assert runs == [ch.LAUNCH_SPAN, ch.PULSE_SPAN]


def test_pulse_from_the_pulse_run(monkeypatch):
    runs = transmit_runs(monkeypatch, 12e-9)
    t, far = ch.driver_pulse(Rails(), 28)
    assert t[-1] == pytest.approx(ch.PULSE_SPAN, abs=2e-12)
    assert np.max(far) == pytest.approx(1.5)
    assert runs == [ch.PULSE_SPAN]


def test_pulse_past_the_pulse_run_takes_the_long_run(monkeypatch):
    runs = transmit_runs(monkeypatch, 12e-9, arrival=ch.PULSE_SPAN - 5.3e-9)
    t, _ = ch.driver_pulse(Rails(), 28)
    assert t[-1] == pytest.approx(ch.LONG_SPAN, abs=2e-12)
    assert runs == [ch.PULSE_SPAN, ch.LONG_SPAN]


def test_pulse_past_the_long_run_fails(monkeypatch):
    transmit_runs(monkeypatch, 12e-9, arrival=ch.LONG_SPAN)
    with pytest.raises(ch.SimulationError):
        ch.driver_pulse(Rails(), 28)


def test_launch_latency_needs_one_bit():
    t = np.arange(0, 20e-9, 1e-12)
    clock = ((t % 4e-9) >= 1e-9) & ((t % 4e-9) < 3e-9)
    pad = np.where(((t > 10.6e-9) & (t < 11.1e-9)) | ((t > 12.6e-9) & (t < 13.1e-9)), 1.5, 0.3)
    with pytest.raises(ValueError):
        ch.launch_latency(t, pad, clock * 1.8, 0.9, 0.9, 1)


# ------------------------------------------------------------------------------
# Step tables by termination code
# ------------------------------------------------------------------------------

def test_step_at_the_table_codes_and_between():
    params = ch.read_params(PARAMS)
    assert list(ch.step_at(params, 27)) == pytest.approx(params["step_lower"], abs=1e-12)
    assert list(ch.step_at(params, 28)) == pytest.approx(params["step"], abs=1e-12)
    assert list(ch.step_at(params, 29)) == pytest.approx(params["step_upper"], abs=1e-12)


def test_step_at_follows_the_conductance():
    params = {"step_codes": [10, 20, 40], "term_ohm": [70.0 - 0.5 * code for code in range(64)],
              "step_lower": [0.0, 0.45], "step": [0.0, 0.5], "step_upper": [0.0, 0.6]}
    # 55 ohm at code 30 lies 5/11 of the conductance from 60 to 50 ohm
    assert ch.step_at(params, 30)[-1] == pytest.approx(0.5 + 0.1 * 5 / 11, rel=1e-12)
    # below the middle code the lower pair serves, and beyond the outer codes it extrapolates
    assert ch.step_at(params, 15)[-1] == pytest.approx(0.45 + 0.05 * (1 / 62.5 - 1 / 65) / (1 / 60 - 1 / 65))
    assert ch.step_at(params, 50)[-1] == pytest.approx(0.5 + 0.1 * (1 / 45 - 1 / 60) / (1 / 50 - 1 / 60))
    assert ch.with_step_at(params, 30)["step"][-1] == pytest.approx(ch.step_at(params, 30)[-1])
    with pytest.raises(ValueError):
        ch.step_at(params, 64)


def test_step_codes_straddle_the_code_nearest_50_ohm():
    table = {code: (62.5 - 0.35 * code,) for code in range(64)}
    assert ch.step_codes(table) == (21, 36, 50)
    with pytest.raises(ch.SimulationError):
        ch.step_codes({code: (50.0 - 0.3 * code,) for code in range(64)})


def test_step_check_of_curved_and_straight_tables():
    term_ohm = [70.0 - 0.5 * code for code in range(64)]
    codes = (20, 30, 40)
    straight = {20: [0.0, 0.5], 30: [0.0, 0.5 + 0.1 * 5 / 11], 40: [0.0, 0.6]}
    assert ch.step_check(straight, codes, term_ohm) == pytest.approx(0.0, abs=1e-12)
    curved = {**straight, 30: [0.0, 0.56]}
    assert ch.step_check(curved, codes, term_ohm) == pytest.approx((0.56 - 0.5 - 0.1 * 5 / 11) / 0.56)


# ------------------------------------------------------------------------------
# Vref settling and the comparator's sigma
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_settling_time_constant_of_either_direction(sign):
    t = np.linspace(0, 200e-9, 20001)
    v = 0.9 + sign * np.where(t < 5e-9, 0.0, 0.0232 * (1 - np.exp(-(t - 5e-9) / 18e-9)))
    assert ch.settling_tau(t, v, 5e-9, 0.9 + sign * 0.0232) == pytest.approx(18e-9, rel=1e-3)
    # a step twice as fast reads half the time
    v = 0.9 + sign * np.where(t < 5e-9, 0.0, 0.0232 * (1 - np.exp(-(t - 5e-9) / 9e-9)))
    assert ch.settling_tau(t, v, 5e-9, 0.9 + sign * 0.0232) == pytest.approx(9e-9, rel=1e-3)


def test_settling_that_never_arrives_or_has_no_change_fails():
    t = np.linspace(0, 20e-9, 2001)
    v = 0.9 + 0.0232 * (1 - np.exp(-t / 100e-9))
    with pytest.raises(ValueError):
        ch.settling_tau(t, v, 0.0, 0.9232)
    with pytest.raises(ValueError):
        ch.settling_tau(t, v, 0.0, 0.9)
    with pytest.raises(ValueError):
        ch.settling_tau(t, v, 30e-9, 0.9232)


def test_cal_sigma_by_corner_and_the_largest_elsewhere(monkeypatch):
    monkeypatch.setattr(ch, "CAL_SIGMA_MV", {"tt": (9.0, "run A"), "ss": (12.5, "run B")})
    assert ch.cal_sigma("tt") == (9.0, True)
    assert ch.cal_sigma("ff_hot") == (12.5, False)


def test_bisection_control_setting_levels_lie_beyond_the_search():
    lines = ch.bisection_control("vlevel", "v(level)", "v(cal_out)", 1.35, 3.2e-3, 6, [20e-9, 196e-9], 24e-9, 0.9,
                                 (0.1e-9, 5e-9, 221e-9), force=51.2e-3)
    assert "let force = 0.0512" in lines
    assert "let force = 0.0128" in ch.bisection_control("vin", "v(sin)", "v(q)", 0.9, 6.4e-3, 7, [0.3e-9, 1.3e-9],
                                                         0.6e-9, 0.9, (2e-12, 20e-12, 2e-9))
    with pytest.raises(ValueError):
        ch.bisection_control("vlevel", "v(level)", "v(cal_out)", 1.35, 3.2e-3, 6, [20e-9, 196e-9], 24e-9, 0.9,
                             (0.1e-9, 5e-9, 221e-9), force=3.2e-3)

# ==============================================================================
# test_model.py   Tests of the lane model's readings
# ==============================================================================

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dqsim import lanemodel

CASES = ROOT / "tests" / "cases"
VTT = 0.9


# ------------------------------------------------------------------------------
# Printed figures
# ------------------------------------------------------------------------------

RUN = """- V e r i l a t i o n
tb: status = 1
tb: train_clocks = 43631
tb: term_code = 41
- tb_model.sv:126: Verilog $finish
"""


def test_figures_read():
    found = lanemodel.figures(RUN, ["train_clocks", "term_code", "status"])
    assert found == {"train_clocks": 43631, "term_code": 41, "status": 1}


@pytest.mark.parametrize("text", [
    RUN.replace("tb: term_code = 41\n", ""),
    RUN + "tb: term_code = 40\n",
    RUN.replace("= 41", "= 4l"),
    "",
])
def test_figures_missing_twice_or_garbled_raise(text):
    with pytest.raises(ValueError):
        lanemodel.figures(text, ["train_clocks", "term_code"])


# ------------------------------------------------------------------------------
# Training trace
# ------------------------------------------------------------------------------

def test_trace_sums_visits_and_maps_passes():
    points = lanemodel.read_trace(CASES / "training_trace.txt")
    assert points[(15, 16)] == (480, 0)
    assert points[(15, 17)] == (320, 4)
    grid = lanemodel.pass_map(points)
    assert grid.shape == (32, 64)
    assert grid[15, 16] == 1 and grid[15, 17] == 0 and grid[31, 63] == 0
    assert grid[0, 0] == -1 and grid[16, 15] == -1
    assert (grid == -1).sum() == 32 * 64 - 3


@pytest.mark.parametrize("text", [
    "15 16 320\n",
    "15 16 320 0 1\n",
    "15 16 320 x\n",
    "32 0 10 0\n",
    "0 64 10 0\n",
    "0 0 10 11\n",
    "-1 0 10 0\n",
    "# header only\n",
])
def test_bad_trace_raises(tmp_path, text):
    path = tmp_path / "trace.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        lanemodel.read_trace(path)


def test_missing_trace_raises(tmp_path):
    with pytest.raises(ValueError):
        lanemodel.read_trace(tmp_path / "none.txt")


def test_plot_writes_small_png(tmp_path):
    points = lanemodel.read_trace(CASES / "training_trace.txt")
    path = tmp_path / "training.png"
    lanemodel.plot_training(path, points, (15, 16), "test map")
    data = path.read_bytes()
    assert data.startswith(b"\x89PNG")
    assert 1000 < len(data) < 100_000


@pytest.mark.parametrize("chosen", [(32, 0), (0, 64), (-1, 5)])
def test_plot_point_off_the_map_raises(tmp_path, chosen):
    points = lanemodel.read_trace(CASES / "training_trace.txt")
    with pytest.raises(ValueError):
        lanemodel.plot_training(tmp_path / "training.png", points, chosen, "test map")


# ------------------------------------------------------------------------------
# Preset gain
# ------------------------------------------------------------------------------

def test_preset_gain_both_orders():
    assert lanemodel.preset_gain_pct(0.600, 0.500) == pytest.approx(20.0)
    assert lanemodel.preset_gain_pct(0.500, 0.600) == pytest.approx(-100.0 / 6)
    assert lanemodel.preset_gain_pct(1.000, 0.500) == pytest.approx(100.0)


@pytest.mark.parametrize("main_only", [0.0, -0.05, float("nan")])
def test_preset_gain_closed_main_only_raises(main_only):
    with pytest.raises(ValueError):
        lanemodel.preset_gain_pct(0.3, main_only)


# ------------------------------------------------------------------------------
# Pulse error
# ------------------------------------------------------------------------------

def pulse(peak, centre, low=-0.44, width=0.2e-9, start=0.0, stop=10e-9):
    """Gaussian bit of the given peak above VTT on a low level, 5 ps grid."""
    t = np.arange(start, stop, 5e-12)
    return t, VTT + low + (peak - low) * np.exp(-((t - centre) / width) ** 2)


def test_pulse_error_known_and_both_orders():
    high, low = pulse(0.50, 5e-9), pulse(0.40, 5e-9)
    assert lanemodel.pulse_error_pct(high, low, VTT) == pytest.approx(25.0, rel=1e-3)
    assert lanemodel.pulse_error_pct(low, high, VTT) == pytest.approx(20.0, rel=1e-3)
    assert lanemodel.pulse_error_pct(pulse(0.80, 5e-9), low, VTT) == pytest.approx(100.0, rel=1e-3)


def test_pulse_error_ignores_time_shift_and_low_level():
    shifted = pulse(0.40, 5.2e-9)
    assert lanemodel.pulse_error_pct(shifted, pulse(0.40, 5e-9), VTT) == pytest.approx(0.0, abs=0.1)
    inverted = (shifted[0], 2 * VTT - shifted[1])
    assert lanemodel.pulse_error_pct(pulse(0.40, 5e-9, low=-0.7), pulse(0.40, 5e-9), VTT) == \
        pytest.approx(0.0, abs=0.1)
    with pytest.raises(ValueError):
        lanemodel.pulse_error_pct(inverted, pulse(0.40, 5e-9), VTT)


def test_pulse_error_compares_only_shared_time():
    t, v = pulse(0.40, 5e-9, stop=20e-9)
    v = np.where(t > 15e-9, VTT + 1.0, v)
    reference = pulse(0.40, 5e-9, stop=12e-9)
    assert lanemodel.pulse_error_pct((t, v), reference, VTT) == pytest.approx(0.0, abs=0.1)


@pytest.mark.parametrize("model", [
    pulse(0.40, 5e-9, start=11e-9, stop=20e-9),
    (np.array([0.0]), np.array([1.2])),
    (np.linspace(0, 10e-9, 100), np.full(99, 1.2)),
    (np.linspace(0, 10e-9, 100), np.full(100, np.nan)),
    (np.linspace(10e-9, 0, 100), np.full(100, 1.2)),
    (np.linspace(0, 10e-9, 100), np.full(100, 0.5)),
])
def test_bad_pulse_raises(model):
    with pytest.raises(ValueError):
        lanemodel.pulse_error_pct(model, pulse(0.40, 5e-9), VTT)


# ------------------------------------------------------------------------------
# Agreement on eye height
# ------------------------------------------------------------------------------

def test_agreement_known_and_both_orders():
    assert lanemodel.agreement_pct(700.0, 800.0) == pytest.approx(12.5)
    assert lanemodel.agreement_pct(800.0, 700.0) == pytest.approx(100.0 / 7)
    assert lanemodel.agreement_pct(1600.0, 800.0) == pytest.approx(100.0)
    assert lanemodel.agreement_pct(781.03, 776.0) == pytest.approx(0.648, abs=1e-3)


def test_agreement_with_a_closed_transistor_eye_is_large():
    assert lanemodel.agreement_pct(700.0, -100.0) == pytest.approx(800.0)


@pytest.mark.parametrize("model, transistors", [(700.0, 0.0), (float("nan"), 700.0), (700.0, float("inf"))])
def test_agreement_without_a_share_raises(model, transistors):
    with pytest.raises(ValueError):
        lanemodel.agreement_pct(model, transistors)


# ------------------------------------------------------------------------------
# Lane and model bench runs
# ------------------------------------------------------------------------------

class Opening:
    height = 0.7
    width_ui = 0.9


class Folder:
    name = "tt"

    def __init__(self, path):
        self.folder = path


@pytest.fixture
def bench(tmp_path, monkeypatch):
    """benches/model.py with every simulation replaced, and the calls it made."""
    sys.path.insert(0, str(ROOT / "benches"))
    import model
    calls = []
    details = {"term_code": 28, "strobe_composed": 0, "strobe_check_ps": 7.6, "slicer_narrow": 1}

    def characterise(corner, pulse=True):
        calls.append(("characterise", pulse))
        return {"term_table": {28: (50.0, 49.0, 51.0)}, "details": details}

    def main_only(*args):
        calls.append(("eye", args[2]))
        return None, None, None, Opening()

    monkeypatch.setattr(model.characterise, "characterise", characterise)
    monkeypatch.setattr(model.characterise, "write_params", lambda path, params: None)
    monkeypatch.setattr(model.LaneModel, "build", lambda self: calls.append(("build",)))
    monkeypatch.setattr(model.LaneModel, "train", lambda self, trace: {
        "status": 1, "train_clocks": 44343, "term_code": 28, "vref_code": 14, "delay_code": 17})
    monkeypatch.setattr(model.lanemodel, "read_trace", lambda path: {(14, 17): (1, 0)})
    monkeypatch.setattr(model.lanemodel, "plot_training", lambda *args: None)
    monkeypatch.setattr(model.eye, "plot", lambda *args: None)
    monkeypatch.setattr(model, "eye_run", main_only)
    monkeypatch.setattr(model, "pulse_error", lambda *args: calls.append(("pulse",)) or 1.0)
    monkeypatch.setattr(model, "ber_estimate", lambda *args: calls.append(("estimate",)) or (None, None, None))
    monkeypatch.setattr(model, "ber_figures", lambda *args: [("log10_ber", -40.0)])
    return model, Folder(tmp_path), calls


def test_lane_run_leaves_out_what_only_the_model_bench_prints(bench):
    model, corner, calls = bench
    result = model.run_model(corner, estimate=False)
    names = [name for name, _ in result["figures"]]
    assert calls == [("characterise", False), ("build",), ("eye", False)]
    assert result["done"] and result["codes"] == {"term": 28, "vref": 14, "delay": 17}
    assert result["eye_height_mv"] == pytest.approx(700.0)
    for name in ("eye_height_main_mv", "preset_gain_pct", "pulse_error_pct", "log10_ber", "cpu_ber_s"):
        assert name not in names
    assert dict(result["figures"])["strobe_composed"] == 0


def test_model_bench_prints_every_figure(bench):
    model, corner, calls = bench
    result = model.run_model(corner)
    names = [name for name, _ in result["figures"]]
    assert calls == [("characterise", True), ("build",), ("eye", False), ("eye", True), ("pulse",), ("estimate",)]
    for name in ("train_clocks", "term_ohm", "eye_height_mv", "eye_height_main_mv", "preset_gain_pct",
                 "pulse_error_pct", "log10_ber", "strobe_composed", "strobe_check_ps", "cpu_ber_s"):
        assert name in names
    assert dict(result["figures"])["strobe_check_ps"] == pytest.approx(7.6)


# ------------------------------------------------------------------------------
# Committed parameter sets
# ------------------------------------------------------------------------------

LIMITS_TEXT = """
[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.80
temp    = 27
"""


class Point:
    name = "tt"
    vdd = 1.8

    def __init__(self, process="tt", temp=27.0, vdd=1.8, name="tt"):
        self.process, self.temp, self.vdd, self.name = process, temp, vdd, name


@pytest.fixture
def limits(tmp_path):
    path = tmp_path / "dq.limits.toml"
    path.write_text(LIMITS_TEXT)
    return path


def test_committed_set_at_its_corner(bench, limits, tmp_path):
    model = bench[0]
    assert model.committed_set(Point(), limits, tmp_path) == tmp_path / "tt.txt"


@pytest.mark.parametrize("point", [Point(temp=105.0), Point(vdd=1.89), Point(process="ff"), Point(temp=None),
                                   Point(process=None), Point(name="nokit")])
def test_no_committed_set_off_the_corner(bench, limits, tmp_path, point):
    model = bench[0]
    assert model.committed_set(point, limits, tmp_path) is None


@pytest.mark.parametrize("text", ["[[corner]\nname = 'tt'", "", "corner = 3"])
def test_garbled_limits_fail(bench, tmp_path, text):
    model = bench[0]
    path = tmp_path / "dq.limits.toml"
    path.write_text(text)
    if text == "":
        assert model.committed_set(Point(), path, tmp_path) is None
    else:
        with pytest.raises(model.SimulationError):
            model.committed_set(Point(), path, tmp_path)


def test_missing_limits_fail(bench, tmp_path):
    model = bench[0]
    with pytest.raises(model.SimulationError):
        model.committed_set(Point(), tmp_path / "absent.toml", tmp_path)


def parameter_set():
    return {"corner": "tt", "vdd": 1.8, "vtt": 0.9, "ui_ps": 500.0, "drv_ohm": 64.0,
            "drv_up_v": [2.0] * 6, "drv_dn_v": [-0.3] * 6, "step_dt_ps": 5.0, "step": [0.0, 0.1, 0.4],
            "term_ohm": [50.0] * 64, "rep_ohm": [200.0] * 64, "cal_offset_mv": 0.0, "vref_v": [0.9] * 32,
            "slicer_offset_mv": 0.3, "slicer_noise_mv": 0.5, "aperture_ps": 20.0,
            "strobe_path_ps": [1000.0 + 15 * code for code in range(64)], "tx_latency_ps": 3000.0}


def test_drift_of_equal_sets_is_zero(bench):
    model = bench[0]
    assert model.params_drift(parameter_set(), parameter_set())[0] == 0.0


def test_drift_known_answers(bench):
    model = bench[0]
    fresh = parameter_set()
    fresh["strobe_path_ps"][40] += 2.0
    assert model.params_drift(fresh, parameter_set()) == (pytest.approx(2.0), "strobe_path_ps")
    fresh = parameter_set()
    fresh["term_ohm"][7] *= 1.004
    assert model.params_drift(fresh, parameter_set()) == (pytest.approx(2.0), "term_ohm")
    fresh = parameter_set()
    fresh["step"][2] -= 3e-3
    assert model.params_drift(fresh, parameter_set()) == (pytest.approx(3.0), "step")


@pytest.mark.parametrize("strobe, term, worst", [(1.5, 3.0, "term_ohm"), (3.0, 1.5, "strobe_path_ps")])
def test_drift_takes_the_worst_in_either_order(bench, strobe, term, worst):
    model = bench[0]
    fresh = parameter_set()
    fresh["strobe_path_ps"][3] -= strobe
    fresh["term_ohm"][60] *= 1 + term * 2e-3
    drift, name = model.params_drift(fresh, parameter_set())
    assert name == worst and drift == pytest.approx(max(strobe, term))
    drift, name = model.params_drift(parameter_set(), fresh)
    assert name == worst and drift == pytest.approx(max(strobe, term), rel=1e-2)


def test_drift_of_a_resized_table_is_infinite(bench):
    model = bench[0]
    fresh = parameter_set()
    fresh["step"] = fresh["step"] + [0.5]
    assert model.params_drift(fresh, parameter_set()) == (float("inf"), "step")


def test_drift_against_another_corner_fails(bench):
    model = bench[0]
    other = parameter_set()
    other["corner"] = "ff"
    with pytest.raises(ValueError):
        model.params_drift(parameter_set(), other)


@pytest.fixture
def committed(bench, tmp_path, monkeypatch):
    """The bench with a committed set at its corner, and the sets it read."""
    model, corner, calls = bench
    path = tmp_path / "tt.txt"
    monkeypatch.setattr(model, "committed_set", lambda corner: path)
    monkeypatch.setattr(model.characterise, "read_params", lambda file: calls.append(("read", file)) or
                        {**parameter_set(), "strobe_path_ps": [1001.5 + 15 * code for code in range(64)]})
    monkeypatch.setattr(model.characterise, "termination",
                        lambda corner: calls.append(("termination",)) or {28: (50.0, 49.0, 51.0)})
    return model, corner, calls, path


def test_lane_trains_on_the_committed_set(committed):
    model, corner, calls, path = committed
    result = model.run_model(corner, estimate=False)
    figures = dict(result["figures"])
    assert calls == [("read", path), ("termination",), ("build",), ("eye", False)]
    assert result["term_table"] == {28: (50.0, 49.0, 51.0)}
    assert figures["params_committed"] == 1
    assert "params_drift" not in figures and "strobe_composed" not in figures


def test_model_bench_measures_the_drift_of_the_committed_set(committed, monkeypatch):
    model, corner, calls, path = committed
    monkeypatch.setattr(model.characterise, "characterise",
                        lambda corner, pulse=True: calls.append(("characterise", pulse)) or {
                            **parameter_set(), "term_table": {28: (50.0, 49.0, 51.0)},
                            "details": {"term_code": 28, "strobe_composed": 1, "strobe_check_ps": 1.0,
                                        "slicer_narrow": 1}})
    result = model.run_model(corner)
    figures = dict(result["figures"])
    assert calls[:2] == [("characterise", True), ("read", path)]
    assert figures["params_drift"] == pytest.approx(1.5)
    assert figures["params_committed"] == 0

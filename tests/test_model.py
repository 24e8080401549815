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


def parameter_set():
    return {"corner": "tt", "vdd": 1.8, "vtt": 0.9, "ui_ps": 500.0, "drv_ohm": 64.0,
            "drv_up_v": [2.0] * 6, "drv_dn_v": [-0.3] * 6, "step_dt_ps": 5.0, "step": [0.0, 0.1, 0.4],
            "step_codes": [20, 28, 36], "step_lower": [0.0, 0.1, 0.38], "step_upper": [0.0, 0.1, 0.42],
            "term_ohm": [50.0 + 0.4 * (28 - code) for code in range(64)], "rep_ohm": [200.0] * 64,
            "cal_offset_mv": 0.0, "cal_sigma_mv": 9.0, "vref_v": [0.9] * 32, "vref_tau_ps": 18000.0,
            "slicer_offset_mv": 0.3, "slicer_noise_mv": 0.5, "aperture_ps": 20.0,
            "strobe_path_ps": [1000.0 + 15 * code for code in range(64)],
            "strobe_fall_ps": [1020.0 + 15 * code for code in range(64)], "tx_latency_ps": 3000.0}


DETAILS = {"term_code": 28, "strobe_composed": 0, "strobe_check_ps": 7.6, "strobe_dcd_ps": 20.0, "slicer_narrow": 1,
           "slicer_hysteresis_mv": -0.5, "step_check_pct": 0.4, "cal_reference_mv": -0.85,
           "cal_hysteresis_mv": 0.0, "cal_sigma_recorded": 1}


@pytest.fixture
def bench(tmp_path, monkeypatch):
    """benches/model.py with every simulation replaced, the calls it made and the status training gives."""
    sys.path.insert(0, str(ROOT / "benches"))
    import model
    calls = []
    trained = {"status": 1, "train_clocks": 44343, "term_code": 28, "vref_code": 14, "delay_code": 17}

    def characterise(corner, pulse=True):
        calls.append(("characterise", pulse))
        return {**parameter_set(), "term_table": {28: (50.0, 49.0, 51.0), 32: (48.4, 47.5, 49.3)},
                "details": DETAILS}

    def eye_run(model_, params, main_only, name, term_code):
        calls.append(("eye", main_only, term_code, params["step"][-1]))
        return None, None, None, Opening()

    monkeypatch.setattr(model.characterise, "characterise", characterise)
    monkeypatch.setattr(model.characterise, "write_params", lambda path, params: None)
    monkeypatch.setattr(model.LaneModel, "build", lambda self: calls.append(("build",)))
    monkeypatch.setattr(model.LaneModel, "train", lambda self, trace: dict(trained))
    monkeypatch.setattr(model.lanemodel, "read_trace", lambda path: {(14, 17): (1, 0)})
    monkeypatch.setattr(model.lanemodel, "plot_training", lambda *args: None)
    monkeypatch.setattr(model.eye, "plot", lambda *args: None)
    monkeypatch.setattr(model, "eye_run", eye_run)
    monkeypatch.setattr(model, "pulse_error", lambda *args: calls.append(("pulse", args[3])) or 1.0)
    monkeypatch.setattr(model, "ber_estimate", lambda *args: calls.append(("estimate",)) or (None, None, None))
    monkeypatch.setattr(model, "ber_figures", lambda *args: [("log10_ber", -40.0)])
    # no corner of these limits is the bench's, so nothing committed is read
    empty = tmp_path / "none.toml"
    empty.write_text("")
    monkeypatch.setattr(model, "LIMITS", empty)
    monkeypatch.setattr(model, "CROSSED", empty)
    return model, Folder(tmp_path), calls, trained


def test_lane_run_leaves_out_what_only_the_model_bench_prints(bench):
    model, corner, calls, _ = bench
    result = model.run_model(corner, estimate=False)
    names = [name for name, _ in result["figures"]]
    assert calls == [("characterise", False), ("build",), ("eye", False, 28, 0.4)]
    assert result["done"] and result["codes"] == {"term": 28, "vref": 14, "delay": 17}
    assert result["eye_height_mv"] == pytest.approx(700.0)
    for name in ("eye_height_main_mv", "preset_gain_pct", "pulse_error_pct", "log10_ber", "cpu_ber_s"):
        assert name not in names
    assert dict(result["figures"])["strobe_composed"] == 0


def test_model_bench_prints_every_figure(bench):
    model, corner, calls, _ = bench
    result = model.run_model(corner)
    names = [name for name, _ in result["figures"]]
    assert calls == [("characterise", True), ("build",), ("eye", False, 28, 0.4), ("eye", True, 28, 0.4),
                     ("pulse", 28), ("estimate",)]
    for name in ("train_clocks", "term_ohm", "eye_height_mv", "eye_height_main_mv", "preset_gain_pct",
                 "pulse_error_pct", "log10_ber", "strobe_composed", "strobe_check_ps", "strobe_dcd_ps",
                 "step_check_pct", "cal_offset_mv", "cal_sigma_mv", "cal_reference_mv", "vref_tau_ps",
                 "slicer_offset_mv", "cpu_ber_s"):
        assert name in names
    assert dict(result["figures"])["strobe_check_ps"] == pytest.approx(7.6)


def test_eyes_take_the_step_at_the_calibrated_code(bench):
    model, corner, calls, trained = bench
    trained["term_code"] = 32
    figures = dict(model.run_model(corner)["figures"])
    # 48.4 ohm at code 32 lies part of the way in conductance from code 28 to code 36
    share = (1 / 48.4 - 1 / 50.0) / (1 / 46.8 - 1 / 50.0)
    eyes = [call for call in calls if call[0] == "eye"]
    assert [call[2] for call in eyes] == [32, 32]
    assert eyes[0][3] == pytest.approx(0.4 + 0.02 * share)
    assert ("pulse", 28) in calls
    assert figures["term_ohm"] == pytest.approx(48.4)


@pytest.mark.parametrize("status", [0b000010, 0b010010, 0b010000])
def test_model_bench_without_a_finished_calibration_prints_nothing_at_its_code(bench, status):
    model, corner, calls, trained = bench
    trained["status"] = status
    figures = dict(model.run_model(corner)["figures"])
    for name in ("train_clocks", "term_ohm", "eye_height_mv", "eye_width_ui", "eye_height_main_mv",
                 "preset_gain_pct"):
        assert name not in figures
    assert figures["train_status"] == status and figures["term_code"] == 28


@pytest.mark.parametrize("status, finished", [
    (0b000001, True), (0b000100, True), (0b001000, True), (0b100000, True), (0b110000, True),
    (0b000010, False), (0b010000, False), (0b000000, False), (0b100010, False), (0b000011, False),
])
def test_calibration_finished(bench, status, finished):
    assert bench[0].calibration_finished(status) is finished


# ------------------------------------------------------------------------------
# Committed parameter sets
# ------------------------------------------------------------------------------

LIMITS_TEXT = """
[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.80
temp    = 27

[[corner]]
name    = "ss"
process = "ss"
vdd     = 1.71
temp    = 105
res     = "high"
cap     = "high"
"""

HEADER = """* corner
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_{process}.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_{res}.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_{cap}.spice
"""


class Point:
    def __init__(self, folder, name="tt", process="tt", vdd=1.8, temp=27.0, res="nom", cap="nom"):
        self.name, self.process, self.vdd, self.temp = name, process, vdd, temp
        self.folder = folder
        self.header = folder / f"header_{name}_{res}_{cap}.spice"
        self.header.write_text(HEADER.format(process=process, res=res, cap=cap))


def hot(folder, **change):
    return Point(folder, **{**dict(name="ss", process="ss", vdd=1.71, temp=105.0, res="high", cap="high"), **change})


@pytest.fixture
def limits(tmp_path):
    path = tmp_path / "dq.limits.toml"
    path.write_text(LIMITS_TEXT)
    for corner in ("tt", "ss"):
        (tmp_path / f"{corner}.txt").write_text(f"corner {corner}\n")
    return path


def test_committed_set_at_its_corner(bench, limits, tmp_path):
    model = bench[0]
    assert model.committed_set(Point(tmp_path), [limits], tmp_path) == tmp_path / "tt.txt"
    assert model.committed_set(hot(tmp_path), [limits], tmp_path) == tmp_path / "ss.txt"


@pytest.mark.parametrize("change", [dict(temp=0.0), dict(vdd=1.89), dict(process="ff"), dict(temp=None),
                                   dict(process=None), dict(name="nokit"), dict(res="low"), dict(cap="low"),
                                   dict(res="nom", cap="nom")])
def test_no_committed_set_off_the_corner(bench, limits, tmp_path, change):
    model = bench[0]
    assert model.committed_set(hot(tmp_path, **change), [limits], tmp_path) is None


def test_missing_committed_file_gives_no_set(bench, limits, tmp_path):
    model = bench[0]
    (tmp_path / "tt.txt").unlink()
    assert model.committed_set(Point(tmp_path), [limits], tmp_path) is None


def test_passives_read_from_the_header(bench, tmp_path):
    model = bench[0]
    assert model.passives(hot(tmp_path, res="low").header) == ("low", "high")
    header = tmp_path / "plain.spice"
    header.write_text("* no kit models\n")
    assert model.passives(header) == (None, None)
    with pytest.raises(model.SimulationError):
        model.passives(tmp_path / "absent.spice")


@pytest.mark.parametrize("text", ["[[corner]\nname = 'tt'", "corner = 3"])
def test_garbled_limits_fail(bench, tmp_path, text):
    model = bench[0]
    path = tmp_path / "dq.limits.toml"
    path.write_text(text)
    with pytest.raises(model.SimulationError):
        model.committed_set(Point(tmp_path), [path], tmp_path)


def test_empty_limits_give_no_set(bench, tmp_path):
    model = bench[0]
    path = tmp_path / "dq.limits.toml"
    path.write_text("")
    assert model.committed_set(Point(tmp_path), [path], tmp_path) is None


def test_missing_limits_fail(bench, tmp_path):
    model = bench[0]
    with pytest.raises(model.SimulationError):
        model.committed_set(Point(tmp_path), [tmp_path / "absent.toml"], tmp_path)


def test_drift_of_equal_sets_is_zero(bench):
    model = bench[0]
    assert model.params_drift(parameter_set(), parameter_set())[0] == 0.0


def test_drift_known_answers(bench):
    model = bench[0]
    fresh = parameter_set()
    fresh["strobe_path_ps"][40] += 2.0
    assert model.params_drift(fresh, parameter_set()) == (pytest.approx(2.0), "strobe_path_ps")
    fresh = parameter_set()
    fresh["strobe_fall_ps"][40] -= 3.0
    assert model.params_drift(fresh, parameter_set()) == (pytest.approx(3.0), "strobe_fall_ps")
    fresh = parameter_set()
    fresh["term_ohm"][7] *= 1.004
    assert model.params_drift(fresh, parameter_set()) == (pytest.approx(2.0), "term_ohm")
    fresh = parameter_set()
    fresh["step"][2] -= 3e-3
    assert model.params_drift(fresh, parameter_set()) == (pytest.approx(3.0), "step")
    fresh = parameter_set()
    fresh["step_upper"][2] += 2e-3
    assert model.params_drift(fresh, parameter_set()) == (pytest.approx(2.0), "step_upper")
    fresh = parameter_set()
    fresh["vref_tau_ps"] *= 1.06
    assert model.params_drift(fresh, parameter_set()) == (pytest.approx(3.0), "vref_tau_ps")
    fresh = parameter_set()
    fresh["cal_offset_mv"] = 1.0
    assert model.params_drift(fresh, parameter_set()) == (pytest.approx(2.0), "cal_offset_mv")
    fresh = parameter_set()
    fresh["cal_sigma_mv"] += 0.3
    assert model.params_drift(fresh, parameter_set()) == (pytest.approx(3.0), "cal_sigma_mv")
    fresh = parameter_set()
    fresh["step_codes"] = [20, 29, 36]
    assert model.params_drift(fresh, parameter_set()) == (pytest.approx(2.0), "step_codes")


def test_drift_covers_every_parameter_but_the_corner(bench):
    model = bench[0]
    from dqsim import characterise
    assert sorted(model.AGREE) == sorted(name for name, _ in characterise.PARAMETERS if name != "corner")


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
    model, corner, calls, _ = bench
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
    assert calls == [("read", path), ("termination",), ("build",), ("eye", False, 28, 0.4)]
    assert result["term_table"] == {28: (50.0, 49.0, 51.0)}
    assert figures["params_committed"] == 1
    assert "params_drift" not in figures and "strobe_composed" not in figures


def test_model_bench_measures_the_drift_of_the_committed_set(committed):
    model, corner, calls, path = committed
    result = model.run_model(corner)
    figures = dict(result["figures"])
    assert calls[:2] == [("characterise", True), ("read", path)]
    assert figures["params_drift"] == pytest.approx(1.5)
    assert figures["params_committed"] == 0


def test_a_corner_moved_only_in_its_resistors_trains_on_fresh_parameters(bench, limits, tmp_path, monkeypatch):
    model, _, calls, _ = bench
    monkeypatch.setattr(model, "LIMITS", limits)
    monkeypatch.setattr(model, "PARAMS_DIR", tmp_path)
    monkeypatch.setattr(model.characterise, "read_params", lambda file: calls.append(("read", file)) or
                        parameter_set())
    monkeypatch.setattr(model.characterise, "termination", lambda corner: {28: (50.0, 49.0, 51.0)})
    for moved, committed in ((hot(tmp_path, res="low"), False), (hot(tmp_path), True)):
        calls.clear()
        figures = dict(model.run_model(moved, estimate=False)["figures"])
        assert figures["params_committed"] == int(committed)
        assert (("characterise", False) in calls) is not committed


def test_unreadable_committed_set_leaves_only_the_drift_unprinted(committed, monkeypatch):
    model, corner, calls, path = committed

    def unreadable(file):
        raise ValueError(f"{file}: parameters ['strobe_fall_ps'] are missing")

    monkeypatch.setattr(model.characterise, "read_params", unreadable)
    figures = dict(model.run_model(corner)["figures"])
    assert "params_drift" not in figures
    assert "train_clocks" in figures and "eye_height_mv" in figures

# ==============================================================================
# test_model_params.py   Tests of the committed parameter sets' generator
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model_params    # noqa: E402

CASES = ROOT / "tests" / "cases"

MET = """model case: train_status=1, train_clocks=44343
row training, met on the schematic: 44343 clocks (at most 100000) at case
row step_interpolation, met on the schematic: 0.344 % (at most 1) at case
row params_current, not measured: 1 of 1 runs gave no value: at case, the command of bench model printed no params_drift
Not a sign-off.
"""


def run(tmp_path, log, corner="case"):
    (tmp_path / "run.log").write_text(log)
    target = tmp_path / "set.txt"
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "model_params.py"), corner, str(tmp_path / "run.log"),
                           str(CASES / "model_params.txt"), str(target), "make model-params", "signoff/dq.toml"],
                          capture_output=True, text=True)
    return done, target


MARGIN = MET.replace("row params_current,", "row margin_early, missed on the schematic: 0.21 UI (at least 0.25) at "
                     "case\nrow ber, missed on the schematic: -9.5 log10 (at most -12) at case\n"
                     "row params_current,")

PENDING = """# open items
review_b2             the comparator's offset
dq:spec:margin_early  missed at every corner under the supply budget
dq:spec:ber:*         missed at ss
"""


LIMITS = """kind = "models"

[[spec]]
name   = "margin_early"
figure = "model.margin_early_ui"
min    = 0.25

[[spec]]
name    = "ber"
figure  = "model.log10_ber"
max     = -12
"""


def write(tmp_path, log, pending, config="dq", limits=LIMITS):
    (tmp_path / "run.log").write_text(log)
    (tmp_path / "pending").write_text(pending)
    (tmp_path / "limits.toml").write_text(limits)
    model_params.write_set("case", tmp_path / "run.log", CASES / "model_params.txt", tmp_path / "set.txt",
                           "make model-params", config, tmp_path / "pending", tmp_path / "limits.toml")
    return tmp_path / "set.txt"


def test_stretch_rows_are_excused(tmp_path):
    stretch = LIMITS.replace("max     = -12", "max     = -12\nstretch = true")
    assert model_params.stretch_rows(ROOT / "signoff" / "dq.limits.toml") == ["strobe_energy", "preset_gain", "ber"]
    assert write(tmp_path, MARGIN, "dq:spec:margin_early\n", limits=stretch).exists()
    (tmp_path / "set.txt").unlink()
    with pytest.raises(ValueError):
        write(tmp_path, MARGIN, "dq:spec:ber\n", limits=stretch)
    assert not (tmp_path / "set.txt").exists()


def test_garbled_limits_fail(tmp_path):
    with pytest.raises(ValueError):
        write(tmp_path, MARGIN, "dq:spec:margin_early\n", limits="[[spec]\nname = ")


def test_rows_held_open_are_excused(tmp_path):
    assert model_params.open_rows(_pending(tmp_path, PENDING), "dq") == ["margin_early", "ber"]
    assert write(tmp_path, MARGIN, PENDING).exists()
    # the crossed configuration includes the project's rows and takes their open items
    assert write(tmp_path, MARGIN, PENDING, "crossed").exists()
    assert write(tmp_path, MARGIN, "dq:spec  every row\n").exists()
    assert write(tmp_path, MARGIN, "d*:spec:margin_*\nd*:spec:b?r\n").exists()


@pytest.mark.parametrize("pending", [
    "",
    "dq:spec:margin_early  only one of the two\n",
    "dq:spec:margin_late   another row\ndq:spec:ber\n",
    "uart:spec:margin_early\ndq:spec:ber\n",
    "dq:goals:margin_early\ndq:spec:ber\n",
    "margin_early          a project row without a key\ndq:spec:ber\n",
])
def test_rows_not_held_open_stop_the_set(tmp_path, pending):
    with pytest.raises(ValueError):
        write(tmp_path, MARGIN, pending)
    assert not (tmp_path / "set.txt").exists()


def _pending(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_missing_pending_list_fails(tmp_path):
    (tmp_path / "run.log").write_text(MET)
    with pytest.raises(OSError):
        model_params.write_set("case", tmp_path / "run.log", CASES / "model_params.txt", tmp_path / "set.txt",
                               "x", "dq", tmp_path / "absent")


def test_rows_read_and_the_replaced_set_excused():
    assert model_params.rows(MET) == {"training": "met on the schematic",
                                      "step_interpolation": "met on the schematic",
                                      "params_current": "not measured"}
    assert model_params.unmet(MET) == []


@pytest.mark.parametrize("change", [
    ("row training, met on the schematic: 44343 clocks", "row training, not measured: no value"),
    ("row step_interpolation, met on the schematic: 0.344 %", "row step_interpolation, missed on the schematic: 1.3 %"),
])
def test_a_row_not_met_stops_the_target_and_writes_no_set(tmp_path, change):
    log = MET.replace(*change)
    assert model_params.unmet(log)
    done, target = run(tmp_path, log)
    assert done.returncode != 0 and not target.exists()
    assert "not met" in done.stderr


def test_a_met_run_writes_its_set_with_the_header(tmp_path):
    done, target = run(tmp_path, MET)
    assert done.returncode == 0, done.stderr
    lines = target.read_text().splitlines()
    assert lines[0] == "# Generated by benches/model.py at case (make model-params); do not edit."
    assert lines[1:] == (CASES / "model_params.txt").read_text().splitlines()


@pytest.mark.parametrize("log", ["Not a sign-off.\n", MET + "row training, met on the schematic: 1 clocks\n"])
def test_a_log_without_rows_or_with_a_row_twice_fails(tmp_path, log):
    done, target = run(tmp_path, log)
    assert done.returncode != 0 and not target.exists()


def test_a_set_of_another_corner_or_a_missing_set_fails(tmp_path):
    done, target = run(tmp_path, MET, corner="tt")
    assert done.returncode != 0 and not target.exists()
    (tmp_path / "run.log").write_text(MET)
    with pytest.raises(ValueError):
        model_params.write_set("case", tmp_path / "run.log", tmp_path / "absent.txt", tmp_path / "set.txt", "x")

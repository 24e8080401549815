# ==============================================================================
# test_cpu_table.py   Tests of the CPU table of a sign-off run
# ==============================================================================

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "cpu_table"

loader = importlib.util.spec_from_file_location("cpu_table", ROOT / "doc" / "cpu_table.py")
cpu_table = importlib.util.module_from_spec(loader)
loader.loader.exec_module(cpu_table)


def test_every_run_with_its_figure():
    rows, missing, untimed = cpu_table.table([CASES / "dq"])
    assert missing == [] and untimed == []
    assert sorted(rows) == [
        ("dq", "lane", "ss", 640.25),
        ("dq", "lane", "tt", 512.5),
        ("dq", "model", "tt", 300.5),
        ("dq", "strobe", "ss.3", 60.0),
        ("dq fault logic", "logic_silent", "tt", 60.25),
        ("dq fault replica", "calibration", "ff", 30.0),
        ("dq fault replica", "calibration", "tt", 20.0),
    ]


def test_last_cpu_line_wins_in_both_orders(tmp_path):
    first = tmp_path / "first.log"
    second = tmp_path / "second.log"
    first.write_text("cpu_s = 100\ncpu_s = 640.25\n")
    second.write_text("cpu_s = 640.25\ncpu_s = 100\n")
    assert cpu_table.cpu_of(first) == 640.25
    assert cpu_table.cpu_of(second) == 100.0


def test_other_cpu_figures_are_not_taken():
    assert cpu_table.cpu_of(CASES / "dq" / "spec" / "lane" / "tt" / "run.log") == 512.5


def test_sum_printed(capsys):
    assert cpu_table.main([str(CASES / "dq")]) == 0
    out = capsys.readouterr().out
    assert "Sum of the benches' CPU seconds: 1624" in out
    assert "lane           all                 1152.8" in out


def test_log_without_figure_fails(capsys):
    assert cpu_table.main([str(CASES / "dq"), str(CASES / "bad")]) == 1
    assert "no cpu_s line" in capsys.readouterr().err


def test_garbled_figure_fails():
    with pytest.raises(cpu_table.InputError, match="not a number"):
        cpu_table.cpu_of(CASES / "garbled" / "spec" / "slicer" / "tt" / "run.log")


def test_missing_folder_fails(tmp_path):
    assert cpu_table.main([str(tmp_path / "none")]) == 1


def test_folder_without_runs_fails(tmp_path):
    assert cpu_table.main([str(tmp_path)]) == 1


def test_stopped_fault_run_is_listed_not_failed(tmp_path, capsys):
    log = tmp_path / "dq" / "faults" / "broken" / "run" / "spec" / "model" / "tt" / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text("model failed: training never started\n")
    assert cpu_table.main([str(tmp_path / "dq")]) == 0
    assert "not timed" in capsys.readouterr().out

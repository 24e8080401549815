# ==============================================================================
# test_spec_table.py   Tests of the specification table generator
# ==============================================================================

import importlib.util
import json
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "spec_table"
SCRIPT = ROOT / "doc" / "spec_table.py"

loader = importlib.util.spec_from_file_location("spec_table", SCRIPT)
spec_table = importlib.util.module_from_spec(loader)
loader.loader.exec_module(spec_table)

LIMITS = ["--limits", str(CASES / "demo.limits.toml"), "--limits", str(CASES / "drv.limits.toml")]


def generate(tmp_path, reports=None, values=None, extra=()):
    reports = reports or [CASES / "demo_report.json", CASES / "drv_report.json"]
    values = values or [CASES / "demo_values.csv", CASES / "drv_values.csv"]
    out = tmp_path / "rows.rst"
    arguments = ["--run", "T-1", *LIMITS, "--out", str(out), *map(str, reports), *extra]
    for table in values:
        arguments += ["--values", str(table)]
    status = spec_table.main(arguments)
    return status, out.read_text() if status == 0 else None


def parse(text):
    """Cells of the simple table by row name and column title."""
    lines = text.splitlines()
    rules = [k for k, line in enumerate(lines) if line.startswith("=")]
    spans, start = [], 0
    for piece in lines[rules[0]].split("  "):
        if piece:
            begin = lines[rules[0]].index(piece, start)
            spans.append((begin, begin + len(piece)))
            start = begin + len(piece)
    cut = lambda line: [line[a:b].strip() if b < len(line) else line[a:].strip() for a, b in spans]
    header = cut(lines[rules[0] + 1])
    return {cells[0]: dict(zip(header, cells)) for cells in map(cut, lines[rules[1] + 1:rules[2]])}


def reversed_values(tmp_path, name):
    lines = (CASES / name).read_text().splitlines()
    path = tmp_path / name
    path.write_text("\n".join([lines[0]] + lines[:0:-1]) + "\n")
    return path


# ------------------------------------------------------------------------------
# Figures by corner
# ------------------------------------------------------------------------------

def test_figures_land_at_their_corner(tmp_path):
    status, text = generate(tmp_path)
    assert status == 0
    rows = parse(text)
    assert rows["eye"]["tt"] == "700.5"
    assert rows["eye"]["ss"] == "590.2"
    assert rows["termination"]["tt"] == "50.3"
    assert rows["termination"]["ss"] == "48.7"
    assert rows["hiz"]["tt"] == "123.3"
    assert rows["hiz"]["ss"] == "129.3"


def test_both_orders_give_one_table(tmp_path):
    _, forward = generate(tmp_path)
    _, backward = generate(tmp_path, values=[reversed_values(tmp_path, "demo_values.csv"),
                                             reversed_values(tmp_path, "drv_values.csv")])
    assert parse(forward) == parse(backward)


def test_statistic_and_limits(tmp_path):
    rows = parse(generate(tmp_path)[1])
    assert rows["offset"]["tt"] == "-18.3 to 20.2 (3sigma, 4 samples)"
    assert rows["offset"]["ss"] == "n/a"
    assert rows["termination"]["Limit"] == "45 to 55 ohm"
    assert rows["eye"]["Limit"] == "at least 100 mV"
    assert rows["training"]["Limit"] == "at most 100,000 clocks"
    assert rows["training"]["tt"] == "44,341"


# ------------------------------------------------------------------------------
# Status
# ------------------------------------------------------------------------------

def test_missing_rows_are_not_run(tmp_path):
    rows = parse(generate(tmp_path)[1])
    assert rows["range"]["ss"] == "not run"
    assert rows["range"]["tt"] == "n/a"
    assert rows["range"]["Status"] == "not run"
    assert rows["ber"]["Status"] == "stretch, not run"
    assert rows["ber"]["tt"] == rows["ber"]["ss"] == "not run"
    assert rows["setup_slack"]["Status"] == "open"
    assert rows["setup_slack"]["tt"] == "not run"
    assert rows["eye"]["Status"] == "met"
    assert rows["gain"]["Status"] == "stretch, met"


def test_configuration_without_report(tmp_path):
    status, text = generate(tmp_path, reports=[CASES / "demo_report.json"], values=[CASES / "demo_values.csv"])
    assert status == 0
    rows = parse(text)
    assert rows["hiz"]["Status"] == "not run"
    assert rows["hiz"]["tt"] == rows["hiz"]["ss"] == "not run"
    assert "No report of drv was read" in " ".join(text.split())


# ------------------------------------------------------------------------------
# Source labels
# ------------------------------------------------------------------------------

def test_label_of_each_kind(tmp_path):
    rows = parse(generate(tmp_path)[1])
    assert rows["eye"]["Source"] == "schematic, extracted driver"
    assert rows["range"]["Source"] == "schematic"
    assert rows["offset"]["Source"] == "schematic"
    assert rows["training"]["Source"] == "model"
    assert rows["logic_bench"]["Source"] == "logic"
    assert rows["setup_slack"]["Source"] == "routed"
    assert rows["hiz"]["Source"] == "extracted"


def test_lane_without_extracted_driver_is_schematic(tmp_path):
    values = tmp_path / "demo_values.csv"
    values.write_text("".join(line for line in (CASES / "demo_values.csv").open()
                              if not line.startswith("extracted_driver")))
    report = json.loads((CASES / "demo_report.json").read_text())
    report["checks"]["spec"]["items"] = [item for item in report["checks"]["spec"]["items"]
                                         if item["name"] != "extracted_driver"]
    del report["figures"]["spec.extracted_driver"]
    path = tmp_path / "demo_report.json"
    path.write_text(json.dumps(report))
    rows = parse(generate(tmp_path, reports=[path, CASES / "drv_report.json"],
                          values=[values, CASES / "drv_values.csv"])[1])
    assert rows["eye"]["Source"] == "schematic"


def test_unknown_bench_fails(tmp_path):
    limits = tmp_path / "drv.limits.toml"
    limits.write_text((CASES / "drv.limits.toml").read_text()
                      + '\n[[spec]]\nname = "other"\nfigure = "nobench.x"\nmax = 1\n')
    arguments = ["--run", "T-1", "--limits", str(CASES / "demo.limits.toml"), "--limits", str(limits),
                 "--out", str(tmp_path / "rows.rst"), str(CASES / "demo_report.json"), str(CASES / "drv_report.json"),
                 "--values", str(CASES / "demo_values.csv"), "--values", str(CASES / "drv_values.csv")]
    assert spec_table.main(arguments) != 0


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True)


def test_garbled_report_fails(tmp_path):
    result = run_script("--run", "T-1", *LIMITS, "--out", str(tmp_path / "rows.rst"),
                        str(CASES / "garbled_report.json"), "--values", str(CASES / "demo_values.csv"))
    assert result.returncode != 0
    assert "garbled_report.json" in result.stderr
    assert not (tmp_path / "rows.rst").exists()


def test_report_without_spec_check_fails(tmp_path):
    report = json.loads((CASES / "demo_report.json").read_text())
    del report["checks"]["spec"]
    path = tmp_path / "demo_report.json"
    path.write_text(json.dumps(report))
    assert generate(tmp_path, reports=[path, CASES / "drv_report.json"])[0] != 0


def test_missing_values_table_fails(tmp_path):
    result = run_script("--run", "T-1", *LIMITS, "--out", str(tmp_path / "rows.rst"),
                        str(CASES / "demo_report.json"))
    assert result.returncode != 0
    assert "values.csv" in result.stderr


@pytest.mark.parametrize("old, new", [("eye,ss,590.25", "eye,ss,600.0"),
                                      ("eye,ss,590.25", "eye,ss,lots"),
                                      ("termination,tt,50.3,ohm,schematic\n", "")])
def test_values_of_another_run_fail(tmp_path, old, new):
    values = tmp_path / "demo_values.csv"
    values.write_text((CASES / "demo_values.csv").read_text().replace(old, new))
    assert generate(tmp_path, values=[values, CASES / "drv_values.csv"])[0] != 0


# ------------------------------------------------------------------------------
# Header line
# ------------------------------------------------------------------------------

def test_first_line_names_generator_and_reports(tmp_path):
    first = generate(tmp_path)[1].splitlines()[0]
    assert first.startswith(".. Generated by doc/spec_table.py")
    assert "--run T-1" in first
    assert str(CASES / "demo_report.json") in first
    assert "verdict OPEN" in first and "verdict PASS" in first

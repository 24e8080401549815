# ==============================================================================
# test_flow.py   Tests of the flow bench's report parsing
# ==============================================================================

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import flow    # noqa: E402

CASES = ROOT / "tests" / "cases"
RULE  = "=" * 74 + "\n"


def corner_report():
    return (CASES / "flow_corner_slack.rpt").read_text()


def fast_first(text):
    """The same report with the fast corner's sections ahead of the slow ones."""
    head, *parts = text.split(RULE)
    slow = [part for part in parts if "-corner slow" in part.splitlines()[0]]
    fast = [part for part in parts if "-corner fast" in part.splitlines()[0]]
    rest = [part for part in parts if part not in slow + fast]
    return RULE.join([head] + fast + slow + rest)


# ------------------------------------------------------------------------------
# Corner slack
# ------------------------------------------------------------------------------

def test_corner_slacks_known_values():
    slacks = flow.corner_slacks(corner_report())
    assert slacks == {
        ("slow", "max"): pytest.approx(-0.4210, abs=1e-9),
        ("slow", "min"): pytest.approx(0.0812, abs=1e-9),
        ("fast", "max"): pytest.approx(1.5832, abs=1e-9),
        ("fast", "min"): pytest.approx(0.0467, abs=1e-9),
    }


@pytest.mark.parametrize("order", [lambda text: text, fast_first], ids=["slow_first", "fast_first"])
def test_worst_over_corners_in_either_order(order):
    text = order(corner_report())
    slacks = flow.corner_slacks(text)
    assert flow.worst(slacks, "max") == (pytest.approx(-0.4210), "slow")
    assert flow.worst(slacks, "min") == (pytest.approx(0.0467), "fast")


def test_reordering_really_moves_the_sections():
    text = fast_first(corner_report())
    assert text.index("-corner fast") < text.index("-corner slow")


def test_negative_slack_keeps_its_sign():
    value, _ = flow.worst(flow.corner_slacks(corner_report()), "max")
    assert value < 0
    assert value == pytest.approx(-0.4210)


def test_worst_path_of_a_section_is_taken():
    # the slow setup section holds 0.2450 first and -0.4210 second
    assert flow.corner_slacks(corner_report())["slow", "max"] != pytest.approx(0.2450)


def test_missing_section_fails():
    text = corner_report()
    start = text.index(RULE + "finish report_checks -path_delay min -corner fast")
    end = text.index(RULE + "finish check_setup")
    with pytest.raises(flow.FlowError, match="no section"):
        flow.corner_slacks(text[:start] + text[end:])


def test_section_without_paths_fails():
    text = corner_report()
    start = text.index("Startpoint: u_gearbox.dqs_data[4]")
    end = text.index(RULE + "finish report_checks -path_delay min -corner fast")
    with pytest.raises(flow.FlowError, match="no slack line"):
        flow.corner_slacks(text[:start] + "No paths found.\n\n" + text[end:])


@pytest.mark.parametrize("good, bad", [
    ("-0.4210   slack (VIOLATED)", "-0.42I0   slack (VIOLATED)"),
    ("0.0467   slack (MET)", "0.04.67   slack (MET)"),
    ("0.0812   slack (MET)", "nan   slack (MET)"),
])
def test_garbled_slack_fails(good, bad):
    text = corner_report()
    assert good in text
    with pytest.raises(flow.FlowError, match="not a number"):
        flow.corner_slacks(text.replace(good, bad))


def test_lost_sign_fails():
    text = corner_report().replace("-0.4210   slack (VIOLATED)", "0.4210   slack (VIOLATED)")
    with pytest.raises(flow.FlowError, match="marked VIOLATED"):
        flow.corner_slacks(text)


def test_path_of_another_corner_fails():
    text = corner_report()
    fast_section = text.index("finish report_checks -path_delay max -corner fast")
    swapped = text[:fast_section] + text[fast_section:].replace("Corner: fast", "Corner: slow", 1)
    with pytest.raises(flow.FlowError, match="paths of corner"):
        flow.corner_slacks(swapped)


# ------------------------------------------------------------------------------
# Violation counts
# ------------------------------------------------------------------------------

def test_route_violations_counted():
    assert flow.route_violations((CASES / "flow_route_drc.rpt").read_text()) == 3
    assert flow.route_violations("") == 0


def test_route_metrics_counts():
    found = flow.metrics((CASES / "flow_route.json").read_text(), "route")
    assert flow.count(found, "detailedroute__route__drc_errors", "route") == 3
    assert flow.count(found, "detailedroute__antenna__violating__nets", "route") == 2


@pytest.mark.parametrize("text, key, error", [
    ('{"detailedroute__route__drc_errors": 3}', "detailedroute__antenna__violating__nets", "no metric"),
    ('{"detailedroute__route__drc_errors": "3x"}', "detailedroute__route__drc_errors", "is '3x'"),
    ('{"detailedroute__route__drc_errors": -1}', "detailedroute__route__drc_errors", "not a count"),
    ('{"detailedroute__route__drc_errors": 2.5}', "detailedroute__route__drc_errors", "not a count"),
])
def test_bad_metric_fails(text, key, error):
    with pytest.raises(flow.FlowError, match=error):
        flow.count(flow.metrics(text, "route"), key, "route")


def test_garbled_metrics_file_fails():
    with pytest.raises(flow.FlowError, match="route"):
        flow.metrics('{"detailedroute__route__drc_errors": 3', "route")


def test_klayout_drc_items_counted():
    assert flow.drc_count((CASES / "flow_drc.lyrdb").read_text()) == 2


@pytest.mark.parametrize("cut, error", [
    (lambda text: text[: text.index("</items>")], "DRC report"),
    (lambda text: text.replace("<items>", "").replace("</items>", ""), "no item list"),
])
def test_broken_klayout_drc_report_fails(cut, error):
    text = (CASES / "flow_drc.lyrdb").read_text()
    with pytest.raises(flow.FlowError, match=error):
        flow.drc_count(cut(text))


# ------------------------------------------------------------------------------
# Tools and allocator
# ------------------------------------------------------------------------------

@pytest.fixture
def installed(tmp_path, monkeypatch):
    (tmp_path / "Makefile").write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(flow.shutil, "which", lambda tool: f"/usr/bin/{tool}")
    monkeypatch.setattr(flow.ctypes.util, "find_library", lambda name: f"lib{name}.so.2")
    return tmp_path


def test_allocator_found(installed):
    assert flow.check_tools(installed) == "libjemalloc.so.2"


def test_missing_allocator_fails(installed, monkeypatch):
    monkeypatch.setattr(flow.ctypes.util, "find_library", lambda name: None)
    with pytest.raises(flow.FlowError, match="not installed: libjemalloc"):
        flow.check_tools(installed)


@pytest.mark.parametrize("earlier, expected", [
    (None, "libjemalloc.so.2"),
    ("libother.so", "libjemalloc.so.2 libother.so"),
])
def test_flow_runs_with_allocator_preloaded(tmp_path, monkeypatch, earlier, expected):
    seen = {}

    def run(command, cwd, env, stdout, stderr):
        seen.update(command=command, env=env)
        return flow.subprocess.CompletedProcess(command, 0)

    if earlier:
        monkeypatch.setenv("LD_PRELOAD", earlier)
    else:
        monkeypatch.delenv("LD_PRELOAD", raising=False)
    monkeypatch.setattr(flow.subprocess, "run", run)
    flow.run_flow(tmp_path, tmp_path, tmp_path / "config.mk", "libjemalloc.so.2")
    assert seen["env"]["LD_PRELOAD"] == expected
    assert f"NUM_CORES={flow.CORES}" in seen["command"]


# ------------------------------------------------------------------------------
# Flow settings
# ------------------------------------------------------------------------------

def test_detailed_route_keeps_seed_and_iteration_limit():
    text = (ROOT / "flow" / "config.mk").read_text().replace("\\\n", " ")
    found = re.search(r"^export DETAILED_ROUTE_ARGS\s*=(.*)$", text, re.MULTILINE)
    arguments = found.group(1).split()
    assert arguments[arguments.index("-or_seed") + 1] == "$(OR_SEED)"
    assert arguments[arguments.index("-droute_end_iter") + 1] == "64"
    assert "-no_pin_access" in arguments


def test_every_design_file_is_copied():
    text = (ROOT / "flow" / "config.mk").read_text()
    named = set(re.findall(r"\$\(DESIGN_DIR\)/(\w+\.\w+)", text))
    for script in (ROOT / "flow").glob("*.tcl"):
        named |= set(re.findall(r"\$::env\(DESIGN_DIR\)/(\w+\.\w+)", script.read_text()))
    assert named and named <= set(flow.FLOW_FILES)

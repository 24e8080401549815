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
# Recovery and removal
# ------------------------------------------------------------------------------

def reset_section(text, delay, corner, clock):
    """Start and end of one reset section's body."""
    title = f"finish report_checks -path_group asynchronous -path_delay {delay} -corner {corner} -to {clock}\n"
    start = text.index("\n", text.index(title) + len(title)) + 1
    return start, text.index(RULE, start)


def test_reset_slacks_known_values():
    slacks = flow.reset_slacks(corner_report())
    assert slacks == {
        ("slow", "clk", "max"): pytest.approx(3.1520, abs=1e-9),
        ("slow", "clk", "min"): pytest.approx(0.3121, abs=1e-9),
        ("slow", "ck250", "max"): pytest.approx(1.8034, abs=1e-9),
        ("slow", "ck250", "min"): pytest.approx(0.0815, abs=1e-9),
        ("slow", "rx_ck250", "max"): pytest.approx(1.2174, abs=1e-9),
        ("slow", "rx_ck250", "min"): pytest.approx(0.1002, abs=1e-9),
        ("fast", "clk", "max"): pytest.approx(4.6012, abs=1e-9),
        ("fast", "clk", "min"): pytest.approx(0.2210, abs=1e-9),
        ("fast", "ck250", "max"): pytest.approx(2.7003, abs=1e-9),
        ("fast", "ck250", "min"): pytest.approx(0.0561, abs=1e-9),
        ("fast", "rx_ck250", "max"): pytest.approx(2.9120, abs=1e-9),
        ("fast", "rx_ck250", "min"): pytest.approx(0.1370, abs=1e-9),
    }


@pytest.mark.parametrize("order", [lambda text: text, fast_first], ids=["slow_first", "fast_first"])
def test_worst_reset_slack_over_corners_and_domains(order):
    slacks = flow.reset_slacks(order(corner_report()))
    assert flow.worst_reset(slacks, "max") == pytest.approx(1.2174)
    assert flow.worst_reset(slacks, "min") == pytest.approx(0.0561)
    assert flow.worst_reset(slacks, "max", corner="fast") == pytest.approx(2.7003)
    assert flow.worst_reset(slacks, "min", corner="slow") == pytest.approx(0.0815)
    assert flow.worst_reset(slacks, "max", clock="clk") == pytest.approx(3.1520)
    assert flow.worst_reset(slacks, "min", clock="rx_ck250") == pytest.approx(0.1002)


def test_worst_reset_path_of_a_section_in_either_order():
    text = corner_report()
    start, end = reset_section(text, "max", "slow", "ck250")
    first, second = text[start:end].split("\n\nStartpoint:")
    swapped = text[:start] + "Startpoint:" + second.rstrip("\n") + "\n\n" + first + "\n\n" + text[end:]
    for version in (text, swapped):
        assert flow.reset_slacks(version)["slow", "ck250", "max"] == pytest.approx(1.8034)
    assert swapped.index("1.8034   slack") < swapped.index("2.5000   slack")


def test_negative_recovery_keeps_its_sign():
    text = corner_report().replace("1.2174   slack (MET)", "-1.2174   slack (VIOLATED)")
    assert flow.worst_reset(flow.reset_slacks(text), "max") == pytest.approx(-1.2174)


def test_missing_reset_section_fails():
    text = corner_report()
    start, end = reset_section(text, "min", "fast", "rx_ck250")
    title_start = text.rindex(RULE, 0, start)
    with pytest.raises(flow.FlowError, match="no section"):
        flow.reset_slacks(text[:title_start] + text[end:])


def test_reset_section_without_paths_fails():
    text = corner_report()
    start, end = reset_section(text, "max", "fast", "clk")
    with pytest.raises(flow.FlowError, match="no slack line"):
        flow.reset_slacks(text[:start] + "No paths found.\n\n" + text[end:])


@pytest.mark.parametrize("section, good, bad", [
    (("min", "fast", "ck250"), "(removal check against rising-edge clock ck250)",
     "(recovery check against rising-edge clock ck250)"),
    (("max", "slow", "clk"), "(recovery check against rising-edge clock clk)",
     "(setup check against rising-edge clock clk)"),
    (("max", "slow", "rx_ck250"), "(recovery check against rising-edge clock rx_ck250)",
     "(recovery check against rising-edge clock clk)"),
    (("max", "slow", "ck250"), "(recovery check against rising-edge clock ck250)",
     "(recovery check against rising-edge clock rx_ck250)"),
])
def test_path_of_another_check_or_domain_fails(section, good, bad):
    text = corner_report()
    start, end = reset_section(text, *section)
    assert good in text[start:end]
    body = text[start:end].replace(good, bad, 1)
    with pytest.raises(flow.FlowError, match="where"):
        flow.reset_slacks(text[:start] + body + text[end:])


def test_reset_path_of_another_corner_fails():
    text = corner_report()
    start, end = reset_section(text, "min", "slow", "clk")
    swapped = text[:start] + text[start:end].replace("Corner: slow", "Corner: fast") + text[end:]
    with pytest.raises(flow.FlowError, match="paths of corner"):
        flow.reset_slacks(swapped)


# ------------------------------------------------------------------------------
# Unconstrained pins
# ------------------------------------------------------------------------------

def test_unconstrained_pins_listed():
    text = corner_report()
    assert flow.unconstrained(text, "endpoints") == ["u_rx_reset.domain_rst_n$_DFF_PN0_/RESET_B",
                                                     "u_rx_reset.meta$_DFF_PN0_/RESET_B"]
    assert flow.unconstrained(text, "startpoints") == []


@pytest.mark.parametrize("kind, good, bad, error", [
    ("endpoints", "unconstrained 2\n", "unconstrained 3\n", "3 unconstrained, 2 pins listed"),
    ("startpoints", "unconstrained 0\n", "unconstrained 1\n", "1 unconstrained, 0 pins listed"),
    ("endpoints", "unconstrained 2\n", "unconstrained two\n", "no checked and unconstrained counts"),
    ("startpoints", "checked 880\n", "", "no checked and unconstrained counts"),
    ("endpoints", "checked 1731\n", "checked 0\n", "no pin checked"),
    ("endpoints", "  u_rx_reset.meta$_DFF_PN0_/RESET_B\n", "  u_rx_reset.meta $_DFF_PN0_/RESET_B\n", "pins listed"),
])
def test_garbled_unconstrained_list_fails(kind, good, bad, error):
    text = corner_report()
    assert text.count(good) == 1
    with pytest.raises(flow.FlowError, match=error):
        flow.unconstrained(text.replace(good, bad), kind)


def test_missing_unconstrained_section_fails():
    text = corner_report().replace("finish unconstrained startpoints", "finish unconstrained start")
    with pytest.raises(flow.FlowError, match="no section"):
        flow.unconstrained(text, "startpoints")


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

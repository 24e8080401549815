#!/usr/bin/env python3
# ==============================================================================
# flow.py   DQ slice logic through the stock OpenROAD flow
# ==============================================================================

import argparse
import ctypes.util
import json
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

DESIGN      = "dq_logic"
PLATFORM    = "sky130hd"
CORNERS     = ["slow", "fast"]
CLOCKS      = ["clk", "ck250", "rx_ck250"]
CORES       = 2
TARGETS     = ["finish", "drc"]
FLOW_FILES  = ["config.mk", "constraint.sdc", "corner_slack.tcl", "tie_padding.tcl", "fastroute.tcl",
               "pin_access.tcl", "antenna_reroute.tcl"]
TOOLS       = ["make", "yosys", "openroad", "klayout"]
ALLOCATOR   = "jemalloc"
PNG_WIDTH   = 640          # px
PNG_LIMIT   = 150_000      # bytes
METALS      = {"68/20", "69/20", "70/20", "71/20", "72/20"}    # met1 to met5, drawing
SLACK_AGREE = 0.0015       # ns, corner reports against the flow's metrics


class FlowError(Exception):
    pass


# ------------------------------------------------------------------------------
# Report parsing
# ------------------------------------------------------------------------------

TITLE = re.compile(r"^=+\n(?P<title>[^\n]+)\n-+$", re.MULTILINE)
SLACK = re.compile(r"^\s*(?P<value>\S+)\s+slack \((?P<state>MET|VIOLATED)\)\s*$", re.MULTILINE)


def number(text, what):
    if not re.fullmatch(r"-?\d+(\.\d+)?", text):
        raise FlowError(f"{what}: {text!r} is not a number")
    return float(text)


def sections(text):
    """Body of every titled section of an ORFS report, by title."""
    found = {}
    marks = list(TITLE.finditer(text))
    for mark, following in zip(marks, marks[1:] + [None]):
        end = following.start() if following else len(text)
        found[mark.group("title").strip()] = text[mark.end():end]
    return found


def path_slack(body, corner, delay, what):
    """Worst slack of the paths in one report_checks section of one corner."""
    corners = set(re.findall(r"^Corner: (\S+)$", body, re.MULTILINE))
    types = set(re.findall(r"^Path Type: (\S+)$", body, re.MULTILINE))
    slacks = list(SLACK.finditer(body))
    if not slacks:
        raise FlowError(f"{what}: no slack line")
    if corners != {corner} or types != {delay}:
        raise FlowError(f"{what}: paths of corner {sorted(corners)} and type {sorted(types)}")
    values = []
    for found in slacks:
        value = number(found.group("value"), what)
        if found.group("value").startswith("-") != (found.group("state") == "VIOLATED"):
            raise FlowError(f"{what}: slack {value} marked {found.group('state')}")
        values.append(value)
    return min(values)


def corner_slacks(text, corners=CORNERS):
    """Worst setup (max) and hold (min) slack of each corner, in ns."""
    found = sections(text)
    slacks = {}
    for corner in corners:
        for delay in ("max", "min"):
            title = f"finish report_checks -path_delay {delay} -corner {corner}"
            if title not in found:
                raise FlowError(f"corner report: no section '{title}'")
            slacks[corner, delay] = path_slack(found[title], corner, delay, title)
    return slacks


def worst(slacks, delay):
    """Worst slack of one kind over the corners, and its corner."""
    corner = min((corner for corner, kind in slacks if kind == delay), key=lambda name: slacks[name, delay])
    return slacks[corner, delay], corner


ENDPOINT = re.compile(r"^Endpoint: \S+\s+\((?P<check>\w+) check against \w+-edge clock (?P<clock>\S+)\)",
                      re.MULTILINE)
RESET_CHECK = {"max": "recovery", "min": "removal"}


def reset_slacks(text, corners=CORNERS, clocks=CLOCKS):
    """Worst recovery (max) and removal (min) slack of each corner and domain, in ns."""
    found = sections(text)
    slacks = {}
    for corner in corners:
        for clock in clocks:
            for delay, check in RESET_CHECK.items():
                title = f"finish report_checks -path_group asynchronous -path_delay {delay} -corner {corner} -to {clock}"
                if title not in found:
                    raise FlowError(f"corner report: no section '{title}'")
                body = found[title]
                slacks[corner, clock, delay] = path_slack(body, corner, delay, title)
                ends = [(match.group("check"), match.group("clock")) for match in ENDPOINT.finditer(body)]
                if len(ends) != len(SLACK.findall(body)) or set(ends) != {(check, clock)}:
                    raise FlowError(f"{title}: checks {sorted(set(ends))} where {check} on {clock} is expected")
    return slacks


def worst_reset(slacks, delay, corner=None, clock=None):
    """Worst recovery or removal slack, over every corner and domain unless one is named."""
    values = [value for (at, domain, kind), value in slacks.items()
              if kind == delay and corner in (None, at) and clock in (None, domain)]
    if not values:
        raise FlowError(f"no {RESET_CHECK[delay]} slack of corner {corner} and clock {clock}")
    return min(values)


def unconstrained(text, kind):
    """Pins that no max check reaches, from the corner report's list of one kind."""
    title = f"finish unconstrained {kind}"
    found = sections(text)
    if title not in found:
        raise FlowError(f"corner report: no section '{title}'")
    lines = [line for line in found[title].splitlines() if line.strip()]
    checked = re.fullmatch(r"checked (\d+)", lines[0]) if lines else None
    listed = re.fullmatch(r"unconstrained (\d+)", lines[1]) if len(lines) > 1 else None
    if not checked or not listed:
        raise FlowError(f"{title}: no checked and unconstrained counts")
    names = [line.strip() for line in lines[2:]]
    if int(checked.group(1)) == 0:
        raise FlowError(f"{title}: no pin checked")
    if int(listed.group(1)) != len(names) or any(not re.fullmatch(r"  \S+", line) for line in lines[2:]):
        raise FlowError(f"{title}: {listed.group(1)} unconstrained, {len(names)} pins listed")
    return names


def route_violations(text):
    """Violations left by the detailed router, from its final DRC report."""
    return len(re.findall(r"^violation type: ", text, re.MULTILINE))


def drc_count(text):
    """Items of a KLayout DRC report database."""
    try:
        tree = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"DRC report: {error}") from None
    if tree.tag != "report-database" or tree.find("items") is None:
        raise FlowError("DRC report: no item list")
    return len(tree.findall("items/item"))


def metrics(text, what):
    """Metrics of one flow step, from its JSON record."""
    try:
        found = json.loads(text)
    except ValueError as error:
        raise FlowError(f"{what}: {error}") from None
    if not isinstance(found, dict):
        raise FlowError(f"{what}: no metrics")
    return found


def metric(found, key, what):
    if key not in found:
        raise FlowError(f"{what}: no metric {key}")
    value = found[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{what}: metric {key} is {value!r}")
    return value


def count(found, key, what):
    value = metric(found, key, what)
    if value != int(value) or value < 0:
        raise FlowError(f"{what}: metric {key} is {value!r}, not a count")
    return int(value)


# ------------------------------------------------------------------------------
# Run folder and flow
# ------------------------------------------------------------------------------

def check_tools(flow_home):
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if not (flow_home / "Makefile").is_file():
        missing.append(f"ORFS Makefile in {flow_home}")
    if not os.environ.get("PDK_ROOT"):
        missing.append("PDK_ROOT")
    allocator = ctypes.util.find_library(ALLOCATOR)
    if allocator is None:
        missing.append(f"lib{ALLOCATOR}")
    if missing:
        raise FlowError("not installed: " + ", ".join(missing))
    return allocator


def prepare(folder):
    """Fresh design copy in the run folder, nothing left of an earlier run."""
    for name in ("design", "results", "logs", "reports", "objects"):
        shutil.rmtree(folder / name, ignore_errors=True)
    design = folder / "design"
    (design / "rtl").mkdir(parents=True)
    for name in FLOW_FILES:
        shutil.copy(ROOT / "flow" / name, design / name)
    for source in sorted((ROOT / "rtl").glob("*.sv")):
        shutil.copy(source, design / "rtl" / source.name)
    return design / "config.mk"


def run_flow(folder, flow_home, config, allocator):
    # OpenROAD's pin access spends some 40 % of its time in glibc's malloc and
    # free, and took 262 CPU s instead of 381 with jemalloc preloaded.
    preload = " ".join(filter(None, [allocator, os.environ.get("LD_PRELOAD")]))
    environment = dict(os.environ, TMPDIR="/tmp", FLOW_HOME=str(flow_home), LD_PRELOAD=preload)
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={config}",
               f"WORK_HOME={folder}", f"NUM_CORES={CORES}"] + TARGETS
    with open(folder / "flow.log", "w") as log:
        done = subprocess.run(command, cwd=folder, env=environment, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        tail = (folder / "flow.log").read_text(errors="replace").splitlines()[-15:]
        raise FlowError(f"flow exit {done.returncode}, see {folder / 'flow.log'}:\n" + "\n".join(tail))


def read(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


def figures(folder):
    """Every printed figure, from the flow's own reports and metrics."""
    step = f"{PLATFORM}/{DESIGN}/base"
    reports, logs = folder / "reports" / step, folder / "logs" / step
    route = metrics(read(logs / "5_2_route.json"), "route metrics")
    final = metrics(read(logs / "6_report.json"), "final metrics")

    report = read(reports / "6_corner_slack.rpt")
    slacks = corner_slacks(report)
    resets = reset_slacks(report)
    endpoints = unconstrained(report, "endpoints")
    startpoints = unconstrained(report, "startpoints")
    for kind, names in (("endpoint", endpoints), ("startpoint", startpoints)):
        for name in names:
            print(f"unconstrained {kind}: {name}", file=sys.stderr)
    setup, _ = worst(slacks, "max")
    hold, _ = worst(slacks, "min")
    for value, key in ((setup, "finish__timing__setup__ws"), (hold, "finish__timing__hold__ws")):
        if abs(value - metric(final, key, "final metrics")) > SLACK_AGREE:
            raise FlowError(f"corner report gives {value} ns where {key} is {final[key]}")

    route_drc = route_violations(read(reports / "5_route_drc.rpt"))
    counted = count(route, "detailedroute__route__drc_errors", "route metrics")
    if route_drc != counted:
        raise FlowError(f"router's report lists {route_drc} violations, its metrics {counted}")
    antenna = count(route, "detailedroute__antenna__violating__nets", "route metrics")
    drc = drc_count(read(reports / "6_drc.lyrdb"))

    values = {
        "violations":          route_drc + antenna + drc,
        "route_drc":           route_drc,
        "antenna":             antenna,
        "klayout_drc":         drc,
        "setup_slack_ns":      setup,
        "hold_slack_ns":       hold,
    }
    for corner in CORNERS:
        values[f"setup_slack_{corner}_ns"] = slacks[corner, "max"]
        values[f"hold_slack_{corner}_ns"] = slacks[corner, "min"]
    for delay, check in RESET_CHECK.items():
        values[f"{check}_slack_ns"] = worst_reset(resets, delay)
        for corner in CORNERS:
            values[f"{check}_slack_{corner}_ns"] = worst_reset(resets, delay, corner=corner)
        for clock in CLOCKS:
            values[f"{check}_slack_{clock}_ns"] = worst_reset(resets, delay, clock=clock)
    values["unconstrained_endpoints"] = len(endpoints)
    values["unconstrained_startpoints"] = len(startpoints)
    values["cells"] = count(final, "finish__design__instance__count__stdcell", "final metrics")
    values["area_um2"] = metric(final, "finish__design__instance__area__stdcell", "final metrics")
    values["utilisation_pct"] = 100 * metric(final, "finish__design__instance__utilization", "final metrics")
    return values


# ------------------------------------------------------------------------------
# Picture
# ------------------------------------------------------------------------------

def draw(gds, png, layer_properties):
    """Picture of the routed block, metal 1 to metal 5 alone."""
    try:
        import klayout.lay as lay
    except ImportError as error:
        raise FlowError(f"no KLayout module for the picture: {error}") from None
    if not gds.is_file():
        raise FlowError(f"missing {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layer_properties))
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        node.visible = f"{node.source_layer}/{node.source_datatype}" in METALS
        layer.next()
    view.max_hier()
    box = view.active_cellview().cell.dbbox()
    height = round(PNG_WIDTH * box.height() / box.width())
    view.save_image_with_options(str(png), PNG_WIDTH, height, 0, 0, 0, box, False)
    if png.stat().st_size > PNG_LIMIT:
        raise FlowError(f"{png} is {png.stat().st_size} bytes, over {PNG_LIMIT}")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Take the DQ slice logic through the stock ORFS flow.")
    parser.add_argument("--plot", type=Path, help="also copy the routed block's picture here")
    args = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    allocator = check_tools(flow_home)

    start = time.time()
    run_flow(folder, flow_home, prepare(folder), allocator)
    wall = time.time() - start
    values = figures(folder)

    png = folder / f"flow_{DESIGN}.png"
    gds = folder / "results" / PLATFORM / DESIGN / "base" / "6_final.gds"
    draw(gds, png, flow_home / "platforms" / PLATFORM / f"{PLATFORM}.lyp")
    if args.plot:
        args.plot.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(png, args.plot)

    used = os.times()
    values["wall_s"] = wall
    values["cpu_s"] = used.user + used.system + used.children_user + used.children_system
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as error:
        print(f"flow failed: {error}".replace("\n", " | "), file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
# ==============================================================================
# spec_table.py   Specification rows of a sign-off run
# ==============================================================================

import argparse
import csv
import json
import math
import re
import shlex
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "doc" / "spec_rows.rst"

# Benches whose figures are not from transistor benches of schematic blocks
# must be named here, so that no figure takes the wrong label by default.
SOURCES = {
    "lane": "schematic",
    "strobe": "schematic",
    "slicer": "schematic",
    "model": "model",
    "logic": "logic",
    "flow": "routed",
    "driver_hiz": "extracted",
}

LEADING = ["Row", "Judges", "Limit"]
TRAILING = ["Status", "Source"]


class InputError(Exception):
    pass


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def read_limits(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise InputError(f"{path}: {error}") from error
    name = path.name.removesuffix(".toml").removesuffix(".limits")
    corners = [corner.get("name") for corner in data.get("corner", [])]
    typical = [corner.get("name") for corner in data.get("corner", []) if corner.get("process") == "tt"]
    rows = data.get("spec", [])
    if not corners or not all(isinstance(corner, str) for corner in corners):
        raise InputError(f"{path}: no named [[corner]]")
    if not rows:
        raise InputError(f"{path}: no [[spec]] row")
    for row in rows:
        if not isinstance(row.get("name"), str) or not isinstance(row.get("figure"), str):
            raise InputError(f"{path}: a [[spec]] row lacks its name or figure")
        if "." not in row["figure"]:
            raise InputError(f"{path}: figure {row['figure']!r} names no bench")
        for corner in row.get("corners", []):
            if corner not in corners:
                raise InputError(f"{path}: row {row['name']} names corner {corner!r}, which is not defined")
    return {"name": name, "path": path, "corners": corners, "typical": typical, "rows": rows}


def read_report(path):
    path = Path(path)
    try:
        report = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise InputError(f"{path}: {error}") from error
    if not isinstance(report, dict) or not isinstance(report.get("name"), str):
        raise InputError(f"{path}: not a signoff report (no name)")
    spec = report.get("checks", {}).get("spec") if isinstance(report.get("checks"), dict) else None
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
        raise InputError(f"{path}: the report has no spec check with items")
    if not isinstance(report.get("figures"), dict) or not isinstance(report.get("not_run", []), list):
        raise InputError(f"{path}: the report's figures or not_run are malformed")
    items = {}
    for item in spec["items"]:
        if not isinstance(item, dict) or not isinstance(item.get("name"), str) \
                or item.get("status") not in ("pass", "fail", "n/a"):
            raise InputError(f"{path}: unreadable spec item {item!r}")
        items[item["name"]] = item
    for key, value in report["figures"].items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise InputError(f"{path}: figure {key} is not a finite number")
    report["path"] = path
    report["items"] = items
    return report


def read_values(path):
    path = Path(path)
    values = {}
    try:
        with path.open(newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
                raise InputError(f"{path}: not signoff's values table (row, where, value, unit, netlist)")
            for line in reader:
                try:
                    number = float(line["value"])
                except (TypeError, ValueError) as error:
                    raise InputError(f"{path}: line {reader.line_num}: value {line['value']!r}") from error
                if not math.isfinite(number) or not line["row"] or not line["where"]:
                    raise InputError(f"{path}: line {reader.line_num} is incomplete or not finite")
                values.setdefault(line["row"], []).append((line["where"], number, line["netlist"]))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise InputError(f"{path}: {error}") from error
    return values


def check_pairing(report, values, path):
    """The values must be the same run's as the report."""
    for name, item in report["items"].items():
        figure = report["figures"].get(f"spec.{name}")
        if figure is None:
            continue
        held = [number for _, number, _ in values.get(name, [])]
        if not any(math.isclose(figure, number, rel_tol=1e-6, abs_tol=1e-9) for number in held):
            raise InputError(f"{path}: row {name} holds no value equal to the report's figure {figure:g}; "
                             "is it the values table of another run?")
        counted = re.search(r"(\d+) values from", item.get("text", ""))
        if counted and int(counted[1]) != len(held):
            raise InputError(f"{path}: row {name} holds {len(held)} values, the report counts {counted[1]}")


# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

def number(value):
    if value == int(value) and abs(value) < 1e7:
        return f"{int(value):,}"
    return f"{value:.4g}"


def limit_text(row):
    unit = row.get("unit", "")
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{number(low)} to {number(high)}"
    elif high is not None:
        text = f"at most {number(high)}"
    elif low is not None:
        text = f"at least {number(low)}"
    else:
        return "none"
    if unit == "log10":
        return f"{text} (log10)"
    return f"{text} {unit}".strip()


def judges_text(row):
    about = row.get("about") or row["name"]
    about = re.sub(r"\s*\([^)]*\)", "", about)
    return re.split(r"[,;]\s", about)[0].strip()


def margin(row, value):
    """Distance inside the limits, smallest at the worst value."""
    sides = []
    if row.get("min") is not None:
        sides.append(value - row["min"])
    if row.get("max") is not None:
        sides.append(row["max"] - value)
    return min(sides) if sides else None


def corner_of(where, corners):
    head = re.split(r"[ ,]", where, maxsplit=1)[0]
    if head not in corners:
        raise InputError(f"value at {where!r} names no corner of {corners}")
    return head


def cell(row, entries):
    numbers = [value for _, value, _ in entries]
    samples = row.get("samples")
    if samples and row.get("statistic"):
        low, high = min(numbers), max(numbers)
        return f"{number(low)} to {number(high)} ({row['statistic']}, {samples} samples)"
    if margin(row, numbers[0]) is None:
        low, high = min(numbers), max(numbers)
        text = number(low) if low == high else f"{number(low)} to {number(high)}"
    else:
        text = number(min(numbers, key=lambda value: margin(row, value)))
    if samples:
        text += f" (worst of {len(numbers)} samples)"
    return text


def within(row, numbers):
    return all(margin(row, value) >= 0 for value in numbers)


def source_label(row, entries, values):
    bench = row["figure"].split(".", 1)[0]
    if bench not in SOURCES:
        raise InputError(f"row {row['name']}: no source label for bench {bench!r}")
    label = SOURCES[bench]
    if label == "extracted" and entries and any(netlist != "layout" for _, _, netlist in entries):
        label = "schematic"
    if bench == "lane":
        flags = [value for _, value, _ in values.get("extracted_driver", [])]
        if flags and all(value >= 1 for value in flags):
            label = "schematic, extracted driver"
    return label


def status_text(row, report, entries):
    if row.get("stretch"):
        if not entries:
            return "stretch, not run"
        if margin(row, entries[0][1]) is None:
            return "stretch, reported"
        return "stretch, met" if within(row, [value for _, value, _ in entries]) else "stretch, missed"
    if report is None or row["name"] in not_run_names(report):
        return "not run"
    item = report["items"].get(row["name"])
    if item is None or item["status"] == "n/a":
        return "not run"
    if item["status"] == "pass":
        if not entries:
            raise InputError(f"row {row['name']} passed in the report but has no values")
        return "met"
    if item.get("pending"):
        return "open"
    return "missed" if entries else "failed, not run"


def not_run_names(report):
    names = set()
    for entry in report.get("not_run", []):
        name = entry.get("name") if isinstance(entry, dict) else entry
        if isinstance(name, str):
            names.add(name.rsplit(":", 1)[-1])
    return names


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def all_corners(limits_files):
    corners = []
    for limits in limits_files:
        corners += [corner for corner in limits["corners"] if corner not in corners]
    return corners


def table_rows(limits_files, reports, values, corners):
    lines = []
    for limits in limits_files:
        report = reports.get(limits["name"])
        held = values.get(limits["name"], {})
        for row in limits["rows"]:
            # mismatch samples are run at the typical corner unless the row names others
            if row.get("corners"):
                judged = row["corners"]
            elif row.get("samples"):
                judged = limits["typical"]
            else:
                judged = limits["corners"]
            entries = held.get(row["name"], []) if report is not None else []
            if report is not None and row["name"] in not_run_names(report):
                entries = []
            by_corner = {}
            for entry in entries:
                by_corner.setdefault(corner_of(entry[0], limits["corners"]), []).append(entry)
            cells = []
            for corner in corners:
                if corner in by_corner:
                    cells.append(cell(row, by_corner[corner]))
                elif corner in judged:
                    cells.append("not run")
                else:
                    cells.append("n/a")
            lines.append([row["name"], judges_text(row), limit_text(row)] + cells
                         + [status_text(row, report, entries), source_label(row, entries, held)])
    return lines


def simple_table(header, rows):
    widths = [max(len(line[k]) for line in [header] + rows) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(f"{name:<{width}}" for name, width in zip(header, widths)).rstrip(), rule]
    text += ["  ".join(f"{value:<{width}}" for value, width in zip(line, widths)).rstrip() for line in rows]
    return text + [rule]


def render(run, command, limits_files, reports, values):
    corners = all_corners(limits_files)
    rows = table_rows(limits_files, reports, values, corners)
    sources = ", ".join(f"{report['name']} ({report['path']}, signoff {report.get('version', '?')}, "
                        f"verdict {report.get('verdict', '?')})" for report in reports.values())
    missing = [limits["name"] for limits in limits_files if limits["name"] not in reports]
    text = [f".. Generated by doc/spec_table.py from the reports {sources}, with `{command}`. "
            "Regenerate it rather than edit it.", ""]
    sentence = (f"The following table gives every row of the locked limits in run {run}. A figure is the "
                "worst at its corner, n/a marks a corner at which the row is not judged, and the logic and "
                "flow benches, which run once with no corner, are listed under tt.")
    if missing:
        sentence += f" No report of {', '.join(missing)} was read, so its rows were not run."
    text += wrap(sentence) + [""] + simple_table(LEADING + corners + TRAILING, rows) + [""]
    return "\n".join(text)


def wrap(sentence, width=79):
    lines, line = [], ""
    for word in sentence.split():
        if line and len(line) + 1 + len(word) > width:
            lines.append(line)
            line = word
        else:
            line = f"{line} {word}" if line else word
    return lines + [line] if line else lines


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Writes the specification rows of a sign-off run.")
    parser.add_argument("reports", nargs="+", help="signoff report.json, one for each configuration")
    parser.add_argument("--run", required=True, help="label of the run, for example CI-9")
    parser.add_argument("--limits", action="append",
                        help="locked limits file (default: every signoff/*.limits.toml)")
    parser.add_argument("--values", action="append",
                        help="signoff's spec/values.csv of each report, in the reports' order "
                             "(default: spec/values.csv beside each report)")
    parser.add_argument("--out", default=str(OUTPUT))
    options = parser.parse_args(argv)

    try:
        limits_paths = options.limits or sorted((ROOT / "signoff").glob("*.limits.toml"))
        limits_files = [read_limits(path) for path in limits_paths]
        names = [limits["name"] for limits in limits_files]
        if len(set(names)) != len(names):
            raise InputError(f"two limits files of one configuration: {names}")

        if options.values and len(options.values) != len(options.reports):
            raise InputError(f"{len(options.values)} values tables for {len(options.reports)} reports")
        reports, values = {}, {}
        for index, path in enumerate(options.reports):
            report = read_report(path)
            name = report["name"]
            if name not in names:
                raise InputError(f"{path}: report {name} has no limits file among {names}")
            if name in reports:
                raise InputError(f"{path}: a second report of {name}")
            table = Path(options.values[index]) if options.values else Path(path).parent / "spec" / "values.csv"
            values[name] = read_values(table)
            check_pairing(report, values[name], table)
            reports[name] = report

        command = " ".join(["python3 doc/spec_table.py"] + [shlex.quote(arg) for arg in
                                                            (argv if argv is not None else sys.argv[1:])])
        text = render(options.run, command, limits_files, reports, values)
    except InputError as error:
        print(f"spec_table: {error}", file=sys.stderr)
        return 1

    Path(options.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

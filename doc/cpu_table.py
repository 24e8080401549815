#!/usr/bin/env python3
# ==============================================================================
# cpu_table.py   CPU seconds of every bench run of a sign-off
# ==============================================================================

import argparse
import math
import re
import sys
from pathlib import Path

CPU_LINE = re.compile(r"^\s*cpu_s\s*=\s*(\S+)\s*$", re.MULTILINE)


class InputError(Exception):
    pass


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def cpu_of(log):
    """The last cpu_s line of one bench run's log."""
    try:
        text = Path(log).read_text(errors="replace")
    except OSError as error:
        raise InputError(f"{log}: {error}") from error
    found = CPU_LINE.findall(text)
    if not found:
        raise InputError(f"{log}: no cpu_s line")
    try:
        seconds = float(found[-1])
    except ValueError as error:
        raise InputError(f"{log}: cpu_s {found[-1]!r} is not a number") from error
    if not math.isfinite(seconds) or seconds < 0:
        raise InputError(f"{log}: cpu_s {found[-1]!r} is not a CPU time")
    return seconds


def runs(folder):
    """(phase, bench, where, log) of every bench run under one configuration's folder.

    A deck's log is spec/BENCH/WHERE/run.log and a command bench's
    spec/BENCH/WHERE/command.log; a planted fault's reruns sit under
    faults/NAME/run/spec and are counted as that fault's.
    """
    folder = Path(folder)
    if not folder.is_dir():
        raise InputError(f"{folder}: no such sign-off folder")
    found = []
    logs = sorted(list(folder.rglob("run.log")) + list(folder.rglob("command.log")))
    for log in logs:
        parts = log.relative_to(folder).parts
        if len(parts) == 4 and parts[0] == "spec":
            found.append((folder.name, parts[1], parts[2], log))
        elif len(parts) == 7 and parts[0] == "faults" and parts[2:4] == ("run", "spec"):
            found.append((f"{folder.name} fault {parts[1]}", parts[4], parts[5], log))
    return found


def table(folders):
    """Rows of (phase, bench, where, seconds), and the logs that hold no figure.

    A planted fault may stop its bench before the bench prints its time, so a
    fault run without a figure is listed apart and does not fail the table.
    """
    rows, missing, untimed = [], [], []
    for folder in folders:
        for phase, bench, where, log in runs(folder):
            try:
                rows.append((phase, bench, where, cpu_of(log)))
            except InputError as error:
                (untimed if " fault " in phase else missing).append(str(error))
    if not rows and not missing and not untimed:
        raise InputError("no bench run was found under " + ", ".join(map(str, folders)))
    return rows, missing, untimed


# ------------------------------------------------------------------------------
# Printing
# ------------------------------------------------------------------------------

def report(rows):
    lines = [f"{'phase':<32} {'bench':<14} {'where':<16} {'cpu_s':>9}"]
    lines += [f"{phase:<32} {bench:<14} {where:<16} {seconds:9.1f}" for phase, bench, where, seconds in sorted(rows)]
    totals = {}
    for phase, bench, _, seconds in rows:
        totals[(phase, bench)] = totals.get((phase, bench), 0.0) + seconds
    lines.append("")
    lines += [f"{phase:<32} {bench:<14} {'all':<16} {seconds:9.1f}" for (phase, bench), seconds in sorted(totals.items())]
    lines.append(f"Sum of the benches' CPU seconds: {sum(seconds for *_, seconds in rows):.0f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU seconds of every bench run of a sign-off")
    parser.add_argument("folders", nargs="+", help="sign-off run folders, e.g. build/signoff/dq")
    arguments = parser.parse_args(argv)
    try:
        rows, missing, untimed = table(arguments.folders)
    except InputError as error:
        print(f"cpu_table: {error}", file=sys.stderr)
        return 1
    if rows:
        print(report(rows))
    for why in untimed:
        print(f"not timed, a fault's run that stopped early: {why}")
    for why in missing:
        print(f"cpu_table: {why}", file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())

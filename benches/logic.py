#!/usr/bin/env python3
# ==============================================================================
# logic.py   Reset test and self-checking logic bench
# ==============================================================================

import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# ------------------------------------------------------------------------------
# Sources and settings
# ------------------------------------------------------------------------------

RTL     = ["dq_sync", "dq_reset_sync", "dq_gearbox", "dq_rx_fifo", "dq_prbs", "dq_train", "dq_regs", "dq_logic"]
MODEL   = ["model/dq_model_pkg.sv", "model/dq_lane_model.sv", "model/dq_lane.sv"]
CORNERS = ["tt", "ss", "ss_cold", "ff"]
SEED    = 1
OFFSET_3SIGMA_MV = 22      # slicer offset, three sigma of the mismatch run

# Verilator's make compiles at -Os unless told otherwise. -O3 nearly halves
# the run time of every case, and it keeps IEEE arithmetic (no fast-math), so
# the figures do not move.
OPTIMISE = "OPT_FAST=-O3 OPT_GLOBAL=-O2"
ZQ_CASES = ["zq_missing", "zq_2k", "zq_20"]

# The bench replaces the product's synchroniser with its own, which models the
# flops' delays.
BENCH_RTL = [f"rtl/{name}.sv" for name in RTL if name != "dq_sync"] + ["tb/dq_sync.sv", "tb/tb_logic.sv"]
FIFO_RTL  = ["rtl/dq_reset_sync.sv", "rtl/dq_gearbox.sv", "rtl/dq_rx_fifo.sv", "tb/dq_sync.sv", "tb/tb_fifo.sv"]
RESET_RTL = [f"rtl/{name}.sv" for name in RTL] + ["tb/tb_reset.sv"]

# The FIFO sweep has its own top, because its processes, though idle, cost
# every lane case about a tenth of its run time.
FIFO_CASES = ["fifo_phase"]


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

def cases():
    """Name, corner and plusargs of every case.

    train_CORNER has no strobe shift, the reset delay code 0 and no slip, so it
    stands for those points of the strobe and alignment sweeps.
    """
    found = [(f"train_{corner}", corner, []) for corner in CORNERS]
    found += [
        ("zq_missing", "tt", ["+zq_ohm=0", "+expect=cal_timeout"]),
        ("zq_2k", "tt", ["+zq_ohm=2000", "+expect=cal_timeout"]),
        ("zq_20", "tt", ["+zq_ohm=20", "+expect=cal_timeout"]),
        ("no_passing_point", "tt", ["+slicer_offset_mv=-1500", "+expect=search_timeout"]),
    ]
    for corner in CORNERS:
        for shift, code in [(0.25, 16), (0.5, 32), (0.75, 48)]:
            found.append((f"strobe_{shift}_delay_{code}_{corner}", corner,
                          [f"+strobe_shift_ui={shift}", f"+reset_delay={code}"]))
    found.append(("rx_late", "tt", ["+rx_late_edges=4"]))
    found += [(f"slip_{bits}", "tt", [f"+rx_slip_bits={bits}"]) for bits in range(1, 16)]
    found += [
        ("turnaround", "tt", ["+traffic=turnaround"]),
        ("prbs15", "tt", ["+prbs15"]),
        ("main_only", "tt", ["+main_only"]),
        ("offset_plus", "tt", [f"+slicer_offset_mv={OFFSET_3SIGMA_MV}"]),
        ("offset_minus", "tt", [f"+slicer_offset_mv=-{OFFSET_3SIGMA_MV}"]),
        ("fifo_phase", "tt", []),
        ("silent_sender", "tt", ["+silent_until=-1", "+expect=search_timeout", "+traffic=none"]),
        ("late_sender", "tt", ["+silent_until=12000"]),
    ]
    return found


def select(names):
    """The cases named, in the bench's order, or every case if none is named."""
    every = cases()
    if not names:
        return every
    known = {case[0] for case in every}
    unknown = sorted(set(names) - known)
    if unknown:
        raise BenchError("no such case: " + ", ".join(unknown))
    if "late_sender" in names and "train_tt" not in names:
        raise BenchError("late_sender is judged against train_tt, which is not selected")
    return [case for case in every if case[0] in names]


# ------------------------------------------------------------------------------
# Output of the simulations
# ------------------------------------------------------------------------------

CASE_LINE = re.compile(r"^case (\S+) (pass|FAIL)((?: \w+=-?\d+)*)(?: ([^=]*))?$")


def parse_case(name, output):
    """The result line of one case: pass flag, its figures and the reason of a miss."""
    found = [match for match in map(CASE_LINE.match, output.splitlines()) if match]
    if len(found) != 1:
        raise BenchError(f"{name}: {len(found)} result lines where one is expected")
    match = found[0]
    if match.group(1) != name:
        raise BenchError(f"{name}: result line names {match.group(1)}")
    figures = {}
    for item in match.group(3).split():
        key, value = item.split("=")
        figures[key] = int(value)
    return match.group(2) == "pass", figures, (match.group(4) or "").strip()


def parse_reset(output):
    """The count of outputs left unknown after reset."""
    found = re.findall(r"^reset_unknowns = (\d+)$", output, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"reset test: {len(found)} reset_unknowns lines where one is expected")
    return int(found[0])


# ------------------------------------------------------------------------------
# Builds and runs
# ------------------------------------------------------------------------------

def run(command, folder, what):
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / f"{what}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        tail = "\n".join((done.stdout + done.stderr).splitlines()[-20:])
        raise BenchError(f"{what} failed (exit {done.returncode}):\n{tail}")
    return done.stdout


def tools():
    missing = [tool for tool in ("verilator", "iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        raise BenchError("not installed: " + ", ".join(missing))


def reset_test(folder):
    sources = [str(ROOT / path) for path in RESET_RTL]
    run(["iverilog", "-g2012", "-o", "reset.vvp"] + sources, folder, "reset_build")
    return parse_reset(run(["vvp", "-n", "reset.vvp"], folder, "reset_run"))


def build(folder, top, paths, reuse=False):
    sources = [str(ROOT / path) for path in paths]
    flags = OPTIMISE

    # Verilator's runtime objects depend on each top's makefile, so make would
    # compile them again for a second top. They are kept as they are (make -o),
    # because both tops are built with the same flags.
    if reuse:
        flags += "".join(f" -o {path.name}" for path in sorted((folder / "obj").glob("verilated*.o")))

    run(["verilator", "--binary", "--timing", "-j", "1", "-Wno-fatal", "--timescale", "1ps/1fs",
         "-MAKEFLAGS", flags, "--top-module", top, "-Mdir", "obj", "-o", top] + sources,
        folder, f"build_{top}")
    return folder / "obj" / top


def run_case(binary, folder, case):
    name, corner, plusargs = case
    params = ROOT / "model" / "params" / f"{corner}.txt"
    if not params.is_file():
        return name, False, {}, f"no parameter set {params.relative_to(ROOT)}"
    command = [str(binary), f"+params={params}", f"+case={name}", f"+seed={SEED}"] + plusargs
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        return name, False, {}, f"simulation exit {done.returncode}"
    try:
        passed, figures, why = parse_case(name, done.stdout)
    except BenchError as error:
        return name, False, {}, str(error)
    return name, passed, figures, why


# ------------------------------------------------------------------------------
# Judgement beyond one case
# ------------------------------------------------------------------------------

def late_sender_centred(results):
    """A sender that starts during the scan must leave the codes of a prompt one."""
    late, base = results.get("late_sender"), results.get("train_tt")
    if late and not base:
        return False, "no train_tt result to compare with"
    if not late or not late[0] or not base[0]:
        return True, ""
    moved = [key for key in ("vref", "delay") if abs(late[1][key] - base[1][key]) > 2]
    if moved:
        return False, "codes moved from train_tt: " + ", ".join(moved)
    return True, ""


# ------------------------------------------------------------------------------
# CPU time
# ------------------------------------------------------------------------------

def children_cpu():
    """User and system seconds of every finished child process so far."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(names):
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    tools()
    chosen = select(names)
    parts = {}

    # reset test, whole bench only
    start = children_cpu()
    unknowns = reset_test(folder) if not names else None
    parts["reset"] = children_cpu() - start

    # one build for the lane cases and one for the FIFO sweep
    start = children_cpu()
    lane = build(folder, "tb_logic", MODEL + BENCH_RTL)
    fifo = None
    if any(case[0] in FIFO_CASES for case in chosen):
        fifo = build(folder, "tb_fifo", FIFO_RTL, reuse=True)
    parts["build"] = children_cpu() - start

    # one case at a time, each on its own process
    start = children_cpu()
    outcomes = [run_case(fifo if case[0] in FIFO_CASES else lane, folder, case) for case in chosen]
    parts["cases"] = children_cpu() - start
    results = {name: [passed, figures, why] for name, passed, figures, why in outcomes}

    centred, why = late_sender_centred(results)
    if not centred:
        results["late_sender"][0] = False
        results["late_sender"][2] = why

    failures = 0
    for name, (passed, figures, why) in results.items():
        failures += not passed
        text = " ".join(f"{key}={value}" for key, value in figures.items())
        print(f"case {name:28s} {'pass' if passed else 'FAIL'} {text} {why}".rstrip())

    trained = [figures["train_clocks"] for passed, figures, _ in results.values()
               if passed and figures.get("status") == 1]

    print(f"failures = {failures}")
    if all(name in results for name in ZQ_CASES):
        print(f"timeouts_reported = {sum(results[name][0] for name in ZQ_CASES)}")
    if unknowns is not None:
        print(f"reset_unknowns = {unknowns}")
    if trained:
        print(f"train_clocks_max = {max(trained)}")
    print(f"cases = {len(results)}")
    for part, seconds in parts.items():
        print(f"cpu_{part}_s = {seconds:.1f}")
    print(f"cpu_s = {children_cpu():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except BenchError as error:
        print(f"logic failed: {error}", file=sys.stderr)
        sys.exit(1)

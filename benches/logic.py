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
sys.path.insert(0, str(ROOT))

from dqsim import characterise    # noqa: E402

# ------------------------------------------------------------------------------
# Sources and settings
# ------------------------------------------------------------------------------

RTL     = ["dq_sync", "dq_reset_sync", "dq_gearbox", "dq_rx_fifo", "dq_prbs", "dq_train", "dq_regs", "dq_logic"]
MODEL   = ["model/dq_model_pkg.sv", "model/dq_lane_model.sv", "model/dq_lane.sv"]
CORNERS = ["tt", "ss", "ss_cold", "ff"]
SEED    = 1
OFFSET_3SIGMA_MV = 22      # slicer offset, three sigma of the mismatch run

# Calibration with the comparator's offset moved by this many of its sigmas,
# at every corner and at the crossed corner whose nearest code is 6.
CAL_CORNERS = CORNERS + ["ss_passives_low"]
CAL_SIGMAS  = 3
ZQ_OHM      = 200.0

# The trained phase must lie this close to the centre of the passing phases.
CENTRE_UI = 0.05

# Checks that a run reports beside its own case, by run.
CHECKS = {
    "train_tt": ["refused_calibration", "refused_search", "refused_codes", "refused_alignment",
                 "prbs_none", "prbs_1", "prbs_5", "prbs_100", "errors_cleared"],
    "train_ss": ["cal_only_ss_cold"],
}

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
    stands for those points of the strobe and alignment sweeps. It and the
    strobe cases sweep the delay codes after training to check the centring.
    The cases about alignment and bursts (+trained) skip the search and take
    the codes that train_tt found, because a slip or a late divider does not
    change what the search sees.
    train_tt also checks the registers, and train_ss ends with a calibration
    alone on the termination tables of ss_cold. Symbolic plusargs (+cal_sigmas,
    +cal_only_params) are resolved against the parameter sets when a case runs.
    """
    found = [(f"train_{corner}", corner, ["+sweep"]) for corner in CORNERS]
    found[0][2].append("+registers")
    found[1][2].append("+cal_only_params=ss_cold")
    found += [
        ("zq_missing", "tt", ["+zq_ohm=0", "+expect=cal_timeout"]),
        ("zq_2k", "tt", ["+zq_ohm=2000", "+expect=cal_timeout"]),
        ("zq_20", "tt", ["+zq_ohm=20", "+expect=cal_timeout"]),
        ("no_passing_point", "tt", ["+slicer_offset_mv=-1500", "+expect=search_timeout"]),
        ("align_timeout", "tt", ["+silent_align", "+expect=align_timeout", "+traffic=none"]),
    ]
    for corner in CAL_CORNERS:
        for sign, word in [(1, "plus"), (-1, "minus")]:
            found.append((f"cal_offset_{word}_{corner}", corner,
                          ["+expect=calibrated", f"+cal_sigmas={sign * CAL_SIGMAS}"]))
    for corner in CORNERS:
        for shift, code in [(0.25, 16), (0.5, 32), (0.75, 48)]:
            found.append((f"strobe_{shift}_delay_{code}_{corner}", corner,
                          [f"+strobe_shift_ui={shift}", f"+reset_delay={code}", "+sweep"]))
    found.append(("rx_late", "tt", ["+rx_late_edges=4", "+trained=train_tt"]))
    found += [(f"slip_{bits}", "tt", [f"+rx_slip_bits={bits}", "+trained=train_tt"]) for bits in range(1, 16)]
    found += [
        ("turnaround", "tt", ["+traffic=turnaround", "+trained=train_tt"]),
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
    for name, _, plusargs in every:
        for arg in plusargs:
            if name in names and arg.startswith("+trained=") and arg.split("=")[1] not in names:
                raise BenchError(f"{name} takes the codes of {arg.split('=')[1]}, which is not selected")
    return [case for case in every if case[0] in names]


# ------------------------------------------------------------------------------
# Output of the simulations
# ------------------------------------------------------------------------------

CASE_LINE  = re.compile(r"^case (\S+) (pass|FAIL)((?: \w+=-?\d+)*)(?: ([^=]*))?$")
SWEEP_LINE = re.compile(r"^sweep (\S+)((?: \d+)*)\s*$")


def parse_checks(names, output):
    """The result line of each named check: pass flag, its figures and the reason of a miss.

    Every name must have exactly one line, and no line may name anything else.
    """
    found = {}
    for line in output.splitlines():
        if not line.startswith("case "):
            continue
        match = CASE_LINE.match(line)
        if not match:
            raise BenchError(f"{names[0]}: unparsed result line {line!r}")
        name = match.group(1)
        if name not in names:
            raise BenchError(f"{names[0]}: result line names {name}")
        if name in found:
            raise BenchError(f"{names[0]}: two result lines for {name}")
        figures = {}
        for item in match.group(3).split():
            key, value = item.split("=")
            figures[key] = int(value)
        found[name] = (match.group(2) == "pass", figures, (match.group(4) or "").strip())
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{names[0]}: no result line for " + ", ".join(missing))
    return found


def parse_case(name, output):
    """The result line of one case: pass flag, its figures and the reason of a miss."""
    return parse_checks([name], output)[name]


def parse_sweep(name, output):
    """Wrong bits counted at each of the 64 delay codes, from the case's sweep line."""
    found = [match for match in map(SWEEP_LINE.match, output.splitlines()) if match]
    if len(found) != 1:
        raise BenchError(f"{name}: {len(found)} sweep lines where one is expected")
    if found[0].group(1) != name:
        raise BenchError(f"{name}: sweep line names {found[0].group(1)}")
    counts = [int(field) for field in found[0].group(2).split()]
    if len(counts) != 64:
        raise BenchError(f"{name}: the sweep holds {len(counts)} codes where 64 are expected")
    return counts


# ------------------------------------------------------------------------------
# Parameter sets
# ------------------------------------------------------------------------------

def read_set(corner):
    """The committed parameter set of a corner, read and checked as the model bench reads it."""
    try:
        return characterise.read_params(params_path(corner))
    except ValueError as error:
        raise BenchError(str(error)) from None


def params_path(corner):
    return ROOT / "model" / "params" / f"{corner}.txt"


# ------------------------------------------------------------------------------
# Centring
# ------------------------------------------------------------------------------

def strobe_table(params):
    """Sampling delay by code, the mean of the rising edge's (even slicer) and the falling edge's (odd)."""
    rising, falling = params["strobe_path_ps"], params["strobe_fall_ps"]
    if len(rising) != 64 or len(falling) != 64:
        raise BenchError("a strobe delay table does not hold 64 codes")
    return [(up + down) / 2 for up, down in zip(rising, falling)]


def centring(errors, table, trained, ui_ps):
    """Trained phase, centre of the passing phases and their difference, in UI.

    Each code's phase is its sampling delay modulo one UI. The passing phases
    are the longest run of passing codes in phase order around the UI, so an
    eye that wraps at the ends of the delay range is taken whole. The
    difference is wrapped into half a UI either way.
    """
    if len(errors) != len(table) or not 0 <= trained < len(table):
        raise ValueError("the sweep, the table and the trained code do not match")
    if not ui_ps > 0:
        raise ValueError("the UI must be positive")
    phases = [delay % ui_ps for delay in table]
    order = sorted(range(len(table)), key=lambda code: phases[code])
    passing = [errors[code] == 0 for code in order]
    if not any(passing):
        raise ValueError("no delay code passes")
    if all(passing):
        raise ValueError("every delay code passes, so the eye has no edge")

    # start the walk just after a failing code, so no run is cut
    first = passing.index(False) + 1
    walk = order[first:] + order[:first]
    best, run = [], []
    for code in walk:
        if errors[code] == 0:
            run.append(code)
            if len(run) > len(best) or (len(run) == len(best) and run_span(run, phases, ui_ps) > run_span(best, phases, ui_ps)):
                best = list(run)
        else:
            run = []
    span = run_span(best, phases, ui_ps)
    centre = (phases[best[0]] + span / 2) % ui_ps
    offset = (phases[trained] - centre + ui_ps / 2) % ui_ps - ui_ps / 2
    return phases[trained] / ui_ps, centre / ui_ps, offset / ui_ps


def run_span(run, phases, ui_ps):
    """Phase from the first to the last code of a run, across the wrap."""
    return (phases[run[-1]] - phases[run[0]]) % ui_ps if run else -1.0


# ------------------------------------------------------------------------------
# Calibration reference
# ------------------------------------------------------------------------------

def calibration(rep_ohm, vdd, vtt, zq_ohm, offset_mv):
    """Code and clamp flag that the two calibration passes give, or None for a time-out.

    The comparator sees the ZQ node against the mid-point of VDD and VTT, its
    inputs swapped in the second pass and its offset kept, as the model has
    it. Each pass flips at the first code whose decision differs from code 0's,
    or is clamped at 0 or 64 past the end of the trim. The code is the mean of
    the flips, rounded up and held to 63.
    """
    if len(rep_ohm) != 64:
        raise ValueError("the replica table does not hold 64 codes")

    def decision(code, swap):
        node = vtt if zq_ohm == 0 else vtt + (vdd - vtt) * rep_ohm[code] / (rep_ohm[code] + zq_ohm)
        difference = node - 0.5 * (vdd + vtt)
        if swap:
            difference = -difference
        return difference - offset_mv * 1.0e-3 > 0.0

    flips, clamped = [], 0
    for swap in (False, True):
        first = decision(0, swap)
        changed = [code for code in range(64) if decision(code, swap) != first]
        if changed:
            flips.append(changed[0])
        else:
            flips.append(64 if first != swap else 0)
            clamped += 1
    if clamped == 2:
        return None
    return min(63, (flips[0] + flips[1] + 1) // 2), clamped == 1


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


def resolve(corner, plusargs, results):
    """Plusargs with the symbolic ones replaced from the parameter sets and earlier results."""
    resolved = []
    for arg in plusargs:
        key, _, value = arg.partition("=")
        if key == "+trained":
            earlier = results.get(value, [False, {}, ""])[1]
            if earlier.get("status", 0) & 0b1111 != 1 or "vref" not in earlier or "delay" not in earlier:
                raise BenchError(f"no trained codes from {value}")
            resolved += [f"+trained_vref={earlier['vref']}", f"+trained_delay={earlier['delay']}"]
        elif key == "+cal_sigmas":
            sigma = read_set(corner)["cal_sigma_mv"]
            resolved.append(f"+cal_extra_mv={int(value) * sigma:.4f}")
        elif key == "+cal_only_params":
            other = params_path(value)
            if not other.is_file():
                raise BenchError(f"no parameter set {other.relative_to(ROOT)}")
            resolved.append(f"+cal_only_params={other}")
        else:
            resolved.append(arg)
    return resolved


def run_case(binary, folder, case, results):
    """Outcomes of the case and of every check its run reports, each as name, pass, figures, reason."""
    name, corner, plusargs = case
    names = [name] + CHECKS.get(name, [])
    params = params_path(corner)

    def failed(why):
        return [(check, False, {}, why) for check in names]

    if not params.is_file():
        return failed(f"no parameter set {params.relative_to(ROOT)}")
    try:
        resolved = resolve(corner, plusargs, results)
    except BenchError as error:
        return failed(str(error))
    command = [str(binary), f"+params={params}", f"+case={name}", f"+seed={SEED}"] + resolved
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        return failed(f"simulation exit {done.returncode}")
    try:
        found = parse_checks(names, done.stdout)
    except BenchError as error:
        return failed(str(error))

    outcomes = []
    for check in names:
        passed, figures, why = found[check]
        if passed:
            try:
                passed, figures, why = judge(check, corner, resolved, figures, done.stdout)
            except (BenchError, ValueError) as error:
                passed, figures, why = False, {}, str(error)
        outcomes.append((check, passed, figures, why))
    return outcomes


# ------------------------------------------------------------------------------
# Judgement of one case
# ------------------------------------------------------------------------------

def extra_offset(plusargs):
    for arg in plusargs:
        if arg.startswith("+cal_extra_mv="):
            return float(arg.split("=", 1)[1])
    return 0.0


def judge(check, corner, plusargs, figures, output):
    """A passed check judged further against the parameter sets: centring, calibrated codes.

    A miss keeps the figures that show it, but the centring figures of a run
    whose sweep cannot be read are not printed.
    """
    figures = dict(figures)
    if "+sweep" in plusargs and check.split("_")[0] in ("train", "strobe"):
        params = read_set(corner)
        errors = parse_sweep(check, output)
        phase, centre, offset = centring(errors, strobe_table(params), figures["delay"], params["ui_ps"])
        figures.update(passing_codes=sum(count == 0 for count in errors),
                       phase_ui=round(phase, 3), centre_ui=round(centre, 3), offset_ui=round(offset, 3))
        if abs(offset) > CENTRE_UI:
            return False, figures, f"trained {offset:+.3f} UI from the centre of the passing phases"

    if "+expect=calibrated" in plusargs:
        extra = extra_offset(plusargs)
        params = read_set(corner)
        figures["offset_mv"] = round(params["cal_offset_mv"] + extra, 2)
        return judge_code(figures, params, params["rep_ohm"], extra, None)

    if check.startswith("cal_only_"):
        other = check[len("cal_only_"):]
        params = read_set(corner)
        return judge_code(figures, params, read_set(other)["rep_ohm"], 0.0, figures.get("old"))

    return True, figures, ""


def judge_code(figures, params, rep_ohm, extra_mv, old):
    """The calibrated code against the reference; a clamped pass is a miss of the trim's range."""
    expected = calibration(rep_ohm, params["vdd"], params["vtt"], ZQ_OHM, params["cal_offset_mv"] + extra_mv)
    if expected is None:
        return False, figures, "the tables give no flip in either pass"
    code, clamped = expected
    figures["expected"] = code
    if figures["term"] != code:
        return False, figures, f"calibrated to code {figures['term']} where the tables give {code}"
    if old is not None and old == code:
        return False, figures, f"both sets give code {code}, so the case shows nothing"
    if clamped or figures["clamped"]:
        return False, figures, "the trim ran out in one pass"
    return True, figures, ""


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


def centre_offsets(chosen, results):
    """Distance of the trained phase from the centre of every swept case, or none if one is unmeasured."""
    swept = [case[0] for case in chosen if "+sweep" in case[2]]
    offsets = [results[name][1].get("offset_ui") for name in swept]
    if not swept or any(offset is None for offset in offsets):
        return []
    return [abs(offset) for offset in offsets]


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
    results = {}
    for case in chosen:
        for name, passed, figures, why in run_case(fifo if case[0] in FIFO_CASES else lane, folder, case, results):
            results[name] = [passed, figures, why]
    parts["cases"] = children_cpu() - start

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
               if passed and "train_clocks" in figures and figures.get("status", 0) & 0b1111 == 1]

    print(f"failures = {failures}")
    offsets = centre_offsets(chosen, results)
    if offsets:
        print(f"centre_offset_ui = {max(offsets):.3f}")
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

#!/usr/bin/env python3
# ==============================================================================
# calibration.py   Termination calibration by the logic on the model
# ==============================================================================

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dqsim import characterise, lanemodel, spice    # noqa: E402

import model    # noqa: E402

COMMITTED  = ROOT / "model" / "params"
MAX_CLOCKS = 8192          # twice the logic's own calibration limit
SimulationError = spice.SimulationError

# Calibration lasts a few hundred word clocks, so the build is left
# unoptimised. It took 21 CPU s at tt, against 34 s for the model bench's.
UNOPTIMISED = "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0"

# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def calibration_params(committed, corner, vdd, table, taps, replica, offset_mv):
    """The corner's committed parameter set, with every table and figure this bench simulates in its place.

    The model's calibration reads vdd, vtt, rep_ohm and cal_offset_mv alone,
    and the rest only has to pass the model's own checks.
    """
    if committed.get("corner") != corner:
        raise ValueError(f"the committed parameter set is of corner {committed.get('corner')!r}, not {corner!r}")
    try:
        fresh = {
            "vdd":           vdd,
            "vtt":           vdd / 2,
            "term_ohm":      [table[code][0] for code in range(64)],
            "rep_ohm":       [replica[code] for code in range(64)],
            "cal_offset_mv": float(offset_mv),
            "vref_v":        [taps[code] for code in range(32)],
        }
    except (KeyError, IndexError, TypeError) as error:
        raise ValueError(f"a termination, replica or tap table is short or missing ({error})") from None
    return {**committed, **fresh}


def figures(found, table):
    """Figures of the run; those at the code the logic left only when calibration finished."""
    calibrated = model.calibration_finished(found["status"])
    code = found["term_code"]
    rows = [("calibrated", int(calibrated)), ("cal_status", found["status"]),
            ("calibration_clocks", found["calibration_clocks"])]
    if calibrated:
        if code not in table:
            raise SimulationError(f"calibration: term_code {code} lies outside the termination table")
        rows += [("term_code", code), ("term_ohm", table[code][0])]
    return rows


# ------------------------------------------------------------------------------
# Build and run of tb_model
# ------------------------------------------------------------------------------

def call(folder, name, command):
    log = folder / f"{name}.log"
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise SimulationError(f"{name}: cannot start {command[0]}: {error}") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SimulationError(f"{name} failed with exit code {done.returncode}; see {log}")
    return done.stdout


def build(folder):
    logic = sorted((ROOT / "rtl").glob("*.sv"))
    if not logic:
        raise SimulationError("no logic sources under rtl/")
    objects = folder / "obj_calibration"
    call(folder, "build", ["verilator", "--binary", "--timing", "-j", "1", "--top-module", "tb_model",
                           "-MAKEFLAGS", UNOPTIMISED, "-Mdir", str(objects)]
                          + [str(path) for path in model.SOURCES + logic])
    binary = objects / "Vtb_model"
    if not binary.exists():
        raise SimulationError(f"Verilator left no {binary}")
    return binary


def calibrate(folder, binary, params_path):
    out = call(folder, "calibrate", [str(binary), f"+params={params_path}", "+mode=calibrate",
                                     f"+max_clocks={MAX_CLOCKS}"])
    try:
        return lanemodel.figures(out, ["status", "calibration_clocks", "term_code"])
    except ValueError as error:
        raise SimulationError(f"calibration run: {error}; see {folder / 'calibrate.log'}") from None


# ------------------------------------------------------------------------------
# Whole run
# ------------------------------------------------------------------------------

def run_calibration(corner):
    folder = corner.folder
    begin = model.cpu_seconds()
    table = characterise.termination(corner)
    taps, _, replica = characterise.taps_and_replica(corner)
    offset, _, _ = characterise.comparator_offset(corner, characterise.nearest(replica, characterise.ZQ_OHM))

    committed_path = COMMITTED / f"{corner.name}.txt"
    params_path = folder / f"params_calibration_{corner.name}.txt"
    try:
        committed = characterise.read_params(committed_path)
        params = calibration_params(committed, corner.name, corner.vdd, table, taps, replica, offset * 1e3)
        characterise.write_params(params_path, params)
    except ValueError as error:
        raise SimulationError(f"parameter file: {error}") from None
    characterised = model.cpu_seconds()

    binary = build(folder)
    built = model.cpu_seconds()

    found = calibrate(folder, binary, params_path)
    finished = model.cpu_seconds()

    # A time-out is a result, as in the model bench, and leaves the figures
    # at the code the logic left unprinted, so their rows fail unmeasured.
    if not model.calibration_finished(found["status"]):
        print(f"calibration: status {found['status']:#08b} after {found['calibration_clocks']} word clocks, "
              f"so term_code and term_ohm are not printed; see {folder / 'calibrate.log'}", file=sys.stderr)

    return [
        *figures(found, table),
        ("cal_offset_mv",      offset * 1e3),
        ("cpu_characterise_s", characterised - begin),
        *((f"cpu_{name}_s", seconds) for name, seconds in corner.cpu.items()),
        ("cpu_build_s",        built - characterised),
        ("cpu_calibrate_s",    finished - built),
        ("cpu_s",              model.cpu_seconds()),
    ]


def main():
    for name, value in run_calibration(spice.Corner()):
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as error:
        print(f"calibration failed: {error}", file=sys.stderr)
        sys.exit(1)

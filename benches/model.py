#!/usr/bin/env python3
# ==============================================================================
# model.py   Lane model trained by the logic in Verilator
# ==============================================================================

import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dqsim import ber, characterise, eye, lanemodel, prbs, spice, waves    # noqa: E402

# ------------------------------------------------------------------------------
# Timing of tb_model
# ------------------------------------------------------------------------------

UI_PS      = 500.0
FIRST_PS   = 1000.0        # first CK250 rising edge, as in the transistor pulse run
WORD_PS    = 4000.0
LEAD       = [0] * 16      # driver on and low before the lane's record
PREAMBLE   = [1, 0] * 8
POSTAMBLE  = [1, 0] * 8 + [0]
PULSE      = [bit for word in characterise.PULSE_WORDS for bit in word]
PULSE_WORD = characterise.PULSE_WORD
PULSE_LEAD = 4             # words of zeros that settle the model's pad, which starts at VTT
MAX_CLOCKS = 200000
SEED       = 1
GRID_PS    = 2.0
CHECK_MV   = 0.1           # largest miss of the estimate's far pad against the model's record
DQS_GRID   = 5.0           # ps, DQS wave that drives the strobe path's edge run
DQS_SIDE   = 250.0         # ps of DQS kept before its rising and after its falling crossing
SETTLE_PS  = 100.0         # edge run beyond the strobe path's delay after the DQS wave ends

PARAMS_DIR = ROOT / "model" / "params"
LIMITS     = ROOT / "signoff" / "dq.limits.toml"
CROSSED    = ROOT / "benches" / "crossed.toml"

# Largest difference between a fresh and a committed parameter, absolute in
# the parameter's own unit or relative, within which the two sets agree.
AGREE = {
    "vdd": ("abs", 1e-3), "vtt": ("abs", 1e-3), "ui_ps": ("abs", 1e-3), "drv_ohm": ("rel", 2e-3),
    "drv_up_v": ("abs", 1e-3), "drv_dn_v": ("abs", 1e-3), "step_dt_ps": ("abs", 1e-3), "step": ("abs", 1e-3),
    "step_codes": ("abs", 0.5), "step_lower": ("abs", 1e-3), "step_upper": ("abs", 1e-3),
    "term_ohm": ("rel", 2e-3), "rep_ohm": ("rel", 2e-3), "cal_offset_mv": ("abs", 0.5),
    "cal_sigma_mv": ("abs", 0.1), "vref_v": ("abs", 1e-3), "vref_tau_ps": ("rel", 2e-2),
    "slicer_offset_mv": ("abs", 0.5), "slicer_noise_mv": ("abs", 0.1), "aperture_ps": ("abs", 1.0),
    "strobe_path_ps": ("abs", 1.0), "strobe_fall_ps": ("abs", 1.0), "tx_latency_ps": ("abs", 1.0),
}

# Characterisation checks and figures printed beside the parameters
DETAILS = ["strobe_composed", "strobe_check_ps", "strobe_dcd_ps", "slicer_narrow", "slicer_hysteresis_mv",
           "step_check_pct", "cal_reference_mv", "cal_hysteresis_mv", "cal_sigma_recorded"]

SOURCES = [ROOT / "model" / name for name in ("dq_model_pkg.sv", "dq_lane_model.sv", "dq_lane.sv", "tb_model.sv")]

# Verilator's default -Os doubled the training run against -O1, which also
# compiles a few seconds faster. The runtime library takes the same level.
OPTIMISE = "OPT_FAST=-O1 OPT_SLOW=-O1 OPT_GLOBAL=-O1"

SimulationError = spice.SimulationError


def cpu_seconds():
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def whole_words(bits):
    return list(bits) + [0] * (-len(bits) % 8)


# ------------------------------------------------------------------------------
# Build and runs
# ------------------------------------------------------------------------------

class LaneModel:
    """tb_model built in the run folder, with the corner's parameter file."""

    def __init__(self, folder, params_path):
        self.folder = Path(folder)
        self.params_path = Path(params_path)
        self.binary = self.folder / "obj_model" / "Vtb_model"

    def build(self):
        logic = sorted((ROOT / "rtl").glob("*.sv"))
        if not logic:
            raise SimulationError("no logic sources under rtl/")
        command = ["verilator", "--binary", "--timing", "-j", "1", "--top-module", "tb_model",
                   "-MAKEFLAGS", OPTIMISE,
                   "-Mdir", str(self.folder / "obj_model")] + [str(path) for path in SOURCES + logic]
        self._call("build", command, cwd=self.folder)
        if not self.binary.exists():
            raise SimulationError(f"Verilator left no {self.binary}")

    def run(self, name, plusargs):
        return self._call(name, [str(self.binary), f"+params={self.params_path}", f"+seed={SEED}"] + plusargs,
                          cwd=self.folder)

    def _call(self, name, command, cwd):
        log = self.folder / f"{name}.log"
        try:
            done = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
        except OSError as error:
            raise SimulationError(f"{name}: cannot start {command[0]}: {error}") from None
        log.write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise SimulationError(f"{name} failed with exit code {done.returncode}; see {log}")
        return done.stdout

    def train(self, trace):
        out = self.run("train", ["+mode=train", f"+max_clocks={MAX_CLOCKS}", f"+trace={trace}"])
        return lanemodel.figures(out, ["status", "train_clocks", "term_code", "vref_code", "delay_code"])

    def far_pad(self, name, serial, main_only, stop_ps, term_code):
        """Far DQ pad of the model for a serial record, word 0 on the first CK250 edge."""
        bits = self.folder / f"{name}_bits.txt"
        wave = self.folder / f"{name}.txt"
        bits.write_text("".join(str(bit) for bit in whole_words(serial)) + "\n")
        if wave.exists():
            wave.unlink()
        self.run(name, ["+mode=eye", f"+bits={bits}", f"+stop_ps={stop_ps:.1f}", f"+wave={wave}",
                        f"+term_code={term_code}"] + (["+main_only"] if main_only else []))
        try:
            data = waves.read_wrdata(wave, ["v(dq)"])
        except ValueError as error:
            raise SimulationError(f"{name}: {error}") from None
        return data["t"], data["v(dq)"]


def launch_ps(params, index):
    """Instant at which the model's equivalent source takes serial bit index."""
    return FIRST_PS + params["tx_latency_ps"] + index * UI_PS


def arrival_ps(params):
    """Half-swing point of the step table, the flight time of a bit."""
    step = params["step"]
    half = 0.5 * step[-1]
    for k in range(1, len(step)):
        if step[k] >= half:
            return params["step_dt_ps"] * (k - 1 + (half - step[k - 1]) / (step[k] - step[k - 1]))
    raise SimulationError("the step table never reaches half its final value")


# ------------------------------------------------------------------------------
# Committed parameter sets
# ------------------------------------------------------------------------------

def passives(header):
    """Resistor and capacitor corners of the kit models that a corner's header includes.

    Each is None where the header names none.
    """
    try:
        text = Path(header).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SimulationError(f"cannot read the corner's header {header}: {error}") from None
    found = []
    for kind in ("res", "cap"):
        names = set(re.findall(rf"parameters_{kind}_(\w+)\.spice", text))
        found.append(names.pop() if len(names) == 1 else None)
    return tuple(found)


def committed_set(corner, limits=None, folder=None):
    """The committed parameter file of the corner, or None where the run is off its point.

    A run moved off its corner (signoff sim --at, or passives other than the
    corner's) has no committed set, and neither has a run whose process,
    supply, temperature or passives are not known, or whose set is missing.
    """
    limits = (LIMITS, CROSSED) if limits is None else limits
    folder = PARAMS_DIR if folder is None else folder
    corners = {}
    for path in limits:
        try:
            corners.update({entry["name"]: entry for entry in tomllib.loads(Path(path).read_text()).get("corner", [])})
        except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
            raise SimulationError(f"cannot read the corners of {path}: {error}") from None
    point = corners.get(corner.name)
    process, temp = getattr(corner, "process", None), getattr(corner, "temp", None)
    if point is None or process is None or temp is None:
        return None
    res, cap = passives(corner.header)
    if (process != point.get("process") or not math.isclose(corner.vdd, point.get("vdd", math.nan))
            or not math.isclose(temp, point.get("temp", math.nan), abs_tol=1e-9)
            or res != point.get("res", "nom") or cap != point.get("cap", "nom")):
        return None
    path = Path(folder) / f"{corner.name}.txt"
    return path if path.is_file() else None


def params_drift(fresh, committed):
    """Largest difference of the fresh set from the committed one, in units of AGREE, and its parameter."""
    if fresh["corner"] != committed["corner"]:
        raise ValueError(f"the committed set is of corner {committed['corner']}, not {fresh['corner']}")
    worst, name = 0.0, None
    for parameter, (kind, allowed) in AGREE.items():
        new = np.atleast_1d(np.asarray(fresh[parameter], dtype=float))
        old = np.atleast_1d(np.asarray(committed[parameter], dtype=float))
        if new.shape != old.shape:
            return math.inf, parameter
        difference = np.abs(new - old)
        if kind == "rel":
            difference = difference / np.abs(old)
        ratio = float(np.max(difference)) / allowed
        if not math.isfinite(ratio):
            return math.inf, parameter
        if ratio > worst or name is None:
            worst, name = ratio, parameter
    return worst, name


# ------------------------------------------------------------------------------
# Eye of the lane's record
# ------------------------------------------------------------------------------

def eye_run(model, params, main_only, name, term_code):
    pattern = prbs.prbs7(127)
    serial = LEAD + PREAMBLE + pattern + POSTAMBLE
    first = len(LEAD) + len(PREAMBLE)
    flight = arrival_ps(params)
    start = launch_ps(params, first) * 1e-12
    delays = [(flight + k * GRID_PS - 0.5 * UI_PS) * 1e-12 for k in range(int(2 * UI_PS / GRID_PS) + 1)]
    stop = launch_ps(params, len(whole_words(serial))) + flight + 2 * UI_PS
    t, v = model.far_pad(name, serial, main_only, stop, term_code)
    try:
        return t, v, start, eye.measure(t, v, start, UI_PS * 1e-12, pattern, delays)
    except ValueError as error:
        raise SimulationError(f"{name}: {error}") from None


def pulse_error(model, params, corner, term_code):
    """Peak of the model's 0001000 against the transistors', as a share of theirs.

    The transistor run uses the termination code of the step table, so both
    see the same far-end load.
    """
    flight = arrival_ps(params)
    serial = [0] * (8 * PULSE_LEAD) + PULSE
    stop = launch_ps(params, len(serial)) + flight + 4 * UI_PS
    t, v = model.far_pad("pulse", serial, False, stop, term_code)
    t = t - (FIRST_PS + (PULSE_LEAD + PULSE_WORD) * WORD_PS) * 1e-12
    reference_t, reference_v = characterise.driver_pulse(corner, term_code)

    # both from the instant the 1 leaves, when the far pad still shows zeros
    leaves = params["tx_latency_ps"] * 1e-12
    model_kept = t >= leaves
    reference_kept = reference_t >= leaves
    try:
        return lanemodel.pulse_error_pct((t[model_kept], v[model_kept]),
                                         (reference_t[reference_kept], reference_v[reference_kept]),
                                         params["vtt"])
    except ValueError as error:
        raise SimulationError(f"pulse: {error}") from None


# ------------------------------------------------------------------------------
# Error rate estimate
# ------------------------------------------------------------------------------

def model_check(params, t, v):
    """Largest difference (mV) between the estimate's far pad and the model's preset record.

    The record opens on the model's first CK250 edge, which tb_model places
    one picosecond after FIRST_PS, so launches are timed from its first sample.
    """
    serial = whole_words(LEAD + PREAMBLE + prbs.prbs7(127) + POSTAMBLE)
    rebuilt = ber.far_pad(params, serial, t * 1e12, t[0] * 1e12 + params["tx_latency_ps"])
    return float(np.max(np.abs(rebuilt - v))) * 1e3


def ber_estimate(corner, params, codes, record):
    """Error rate and margins at the trained codes, with the strobe path's jitter from its noise.

    A run off a locked corner's point (signoff sim --at, or a crossed corner)
    has no recorded margin terms, so it estimates nothing and returns Nones.
    """
    folder = corner.folder
    if corner.name not in ber.RECORDED or committed_set(corner) is None:
        print(f"model: no margin terms are recorded at {corner.name} as run, so neither the error-rate estimate "
              "nor the margins are printed", file=sys.stderr)
        return None, None, None, None
    try:
        terms = ber.margin_terms(params, corner.name, codes["vref"], codes["delay"])
        check = model_check(params, *record)
    except ValueError as error:
        raise SimulationError(f"estimate: {error}") from None
    if check > CHECK_MV:
        raise SimulationError(f"estimate: the far pad rebuilt from the parameters misses the model's record "
                              f"by {check:.3g} mV")

    # model DQS around one rising and one falling edge
    try:
        rise, fall = ber.strobe_crossings(params)
    except ValueError as error:
        raise SimulationError(f"estimate: {error}") from None
    grid = np.arange(rise - DQS_SIDE, UI_PS + fall + DQS_SIDE, DQS_GRID)
    volts = ber.strobe_wave(params, grid)
    times = np.concatenate(([0.0], (grid - grid[0] + DQS_GRID) * 1e-12))
    volts = np.concatenate(([volts[0]], volts))
    settle = (max(params["strobe_path_ps"][codes["delay"]], params["strobe_fall_ps"][codes["delay"]])
              + SETTLE_PS) * 1e-12
    jitter, rows = characterise.strobe_jitter(corner, codes["vref"], codes["delay"], (times, volts), settle)
    lines = [f"{'slicer':<6} {'block':<8} {'from':<14} {'to':<14} {'delay_ps':>9} {'slope_v_ns':>11} {'sigma_fs':>9}"]
    lines += [f"{slicer:<6} {block:<8} {source:<14} {target:<14} {delay * 1e12:9.1f} {slope * 1e-9:11.2f} "
              f"{sigma * 1e15:9.1f}" for slicer, block, source, target, delay, slope, sigma in rows]
    (folder / "jitter_stages.txt").write_text("\n".join(lines) + "\n")

    try:
        result = ber.estimate(params, codes["vref"], codes["delay"],
                              {slicer: parts["total"] * 1e12 for slicer, parts in jitter.items()}, terms)
        ber.plot_bathtub(folder / "bathtub.png", result, UI_PS, f"Bathtub at {corner.name} (model estimate)")
    except ValueError as error:
        raise SimulationError(f"estimate: {error}") from None
    return result, jitter, check, terms


def ber_figures(result, jitter, check, terms):
    """Figures of the estimate and the margins, with every term; none for a run that estimated nothing."""
    if result is None:
        return []
    judged = result["judged"]
    slicer = result["slicers"][judged]
    printed, was_floored = ber.floored(slicer["log10_ber"])
    figures = [("log10_ber", printed), ("log10_ber_floored", was_floored)]
    figures += [(f"log10_ber_{name}", ber.floored(result["slicers"][name]["log10_ber"])[0])
                for name in sorted(result["slicers"])]
    figures += [("ber_noise_mv", result["noise_mv"]), ("ber_jitter_ps", slicer["jitter_ps"]),
                ("ber_tx_jitter_ps", terms["tx_jitter_ps"])]
    figures += [(f"jitter_{block}_ps", jitter[judged][block] * 1e12) for block in characterise.STROBE_BLOCKS]
    figures += [("ber_phase_ui", slicer["phase_ps"] / UI_PS), ("bathtub_width_ui", slicer["width_ui"]),
                ("ber_model_check_mv", check)]

    # deterministic terms
    figures += [(f"margin_{name}_mv", value) for name, value in terms["voltage_mv"].items()]
    figures += [(f"margin_{name}_{side}_ps", value) for side in sorted(terms["timing_ps"])
                for name, value in terms["timing_ps"][side].items()]

    # margins, least of the two slicers and each slicer's own
    for margin in ber.MARGINS:
        figures.append((f"margin_{margin}", result["least"][margin][0]))
    for name in sorted(result["slicers"]):
        for margin in ber.MARGINS:
            direction, unit = margin.split("_")
            figures.append((f"margin_{direction}_{name}_{unit}", result["slicers"][name]["margins"][margin]))
    return figures


# ------------------------------------------------------------------------------
# Whole run
# ------------------------------------------------------------------------------

def calibration_finished(status):
    """True when the status shows calibration finished with no time-out.

    Done, or a later phase or its time-out, follows a finished calibration.
    """
    return not status & 0b10 and (bool(status & 0b1101) or (status >> 4) & 0b11 >= 2)


def run_model(corner, estimate=True):
    """Characterise, build, train and measure the model at the corner.

    estimate adds the main-only eye, the pulse against the transistors and
    the error rate estimate at the trained codes, and compares the fresh
    parameters with the committed set. The lane runs without them, since it
    takes only the codes, the termination table and the preset eye, and it
    trains on the committed set where its corner has one, which the model
    bench holds to the fresh parameters.
    """
    folder = corner.folder
    begin = cpu_seconds()
    committed = committed_set(corner)
    checked = []
    if estimate or committed is None:
        params = characterise.characterise(corner, pulse=estimate)
        params_path = folder / f"params_{corner.name}.txt"
        characterise.write_params(params_path, params)
        # An unreadable committed set leaves params_drift unprinted, so its
        # row fails unmeasured while the other rows are judged.
        if estimate and committed is not None:
            try:
                drift, worst = params_drift(params, characterise.read_params(committed))
                print(f"model: the fresh parameters differ most from the committed set in {worst}", file=sys.stderr)
                checked = [("params_drift", drift)]
            except ValueError as error:
                print(f"model: no drift from the committed set, which cannot be read: {error}", file=sys.stderr)
    else:
        params = characterise.read_params(committed)
        params["term_table"] = characterise.termination(corner)
        params_path = committed
    characterised = cpu_seconds()

    model = LaneModel(folder, params_path)
    model.build()
    built = cpu_seconds()

    trace = folder / "training.txt"
    trained = model.train(trace)
    finished = cpu_seconds()

    # A time-out is a result, not a failed run: the training row stays
    # unmeasured and the codes the logic left are still judged. Figures at
    # the termination code need a finished calibration.
    status = trained["status"]
    done = bool(status & 1) and not status & 0b1110
    calibrated = calibration_finished(status)
    codes = {"term": trained["term_code"], "vref": trained["vref_code"], "delay": trained["delay_code"]}
    if done:
        try:
            points = lanemodel.read_trace(trace)
            lanemodel.plot_training(folder / "training.png", points, (codes["vref"], codes["delay"]),
                                    f"Training at {corner.name} (model)")
        except ValueError as error:
            raise SimulationError(f"training trace: {error}") from None
    else:
        print(f"model: training ended with status {status:#06b} after {trained['train_clocks']} word clocks, "
              f"so train_clocks is not printed; see {folder / 'train.log'}", file=sys.stderr)
    if not calibrated:
        print("model: calibration did not finish, so no figure at the termination code is printed", file=sys.stderr)

    # From here the far pad is terminated at the code that the logic left.
    params = characterise.with_step_at(params, codes["term"])
    t, v, start, preset = eye_run(model, params, False, "eye_preset", codes["term"])
    eye.plot(folder / "eye_model.png", t, v, start, UI_PS * 1e-12, preset,
             f"Far pad, {corner.name}, 127 PRBS7 bits (model)")
    compared = []
    if estimate:
        main = eye_run(model, params, True, "eye_main", codes["term"])[3]
        try:
            gain = lanemodel.preset_gain_pct(preset.height, main.height)
        except ValueError as error:
            raise SimulationError(f"preset gain: {error}") from None
        pulse = pulse_error(model, params, corner, params["details"]["term_code"])
        compared = [("eye_height_main_mv", main.height * 1e3), ("eye_width_main_ui", main.width_ui),
                    ("preset_gain_pct", gain)] if calibrated else []
        compared.append(("pulse_error_pct", pulse))

    # The estimate and the margins are taken at the trained codes, so a run
    # whose training did not finish prints neither and their rows fail.
    measured = cpu_seconds()
    estimated = []
    if estimate and done:
        estimated = ber_figures(*ber_estimate(corner, params, codes, (t, v)))
    elif estimate:
        print("model: training did not finish, so neither the error-rate estimate nor the margins are printed",
              file=sys.stderr)
    estimated_cpu = cpu_seconds() - measured

    figures = [("train_status", status)]
    if done:
        figures.append(("train_clocks", trained["train_clocks"]))
    figures += [("term_code", codes["term"]), ("vref_code", codes["vref"]), ("delay_code", codes["delay"])]
    if calibrated:
        figures += [("term_ohm", params["term_table"][codes["term"]][0]),
                    ("eye_height_mv", preset.height * 1e3), ("eye_width_ui", preset.width_ui)]
    figures += compared + checked
    figures.append(("params_committed", int(params_path == committed)))
    if "details" in params:
        details = params["details"]
        figures += [(name, details[name]) for name in DETAILS]
        figures += [(name, params[name]) for name in ("cal_offset_mv", "cal_sigma_mv", "slicer_offset_mv",
                                                      "vref_tau_ps")]
    figures += estimated
    figures += [
        ("cpu_characterise_s", characterised - begin), ("cpu_build_s", built - characterised),
        ("cpu_train_s", finished - built), ("cpu_measure_s", measured - finished),
    ]
    if estimate:
        figures.append(("cpu_ber_s", estimated_cpu))
    return {"done": done, "status": status, "codes": codes, "term_table": params["term_table"],
            "eye_height_mv": preset.height * 1e3, "figures": figures}


def main():
    corner = spice.Corner()
    result = run_model(corner)
    figures = result["figures"] + [(f"cpu_{name}_s", seconds) for name, seconds in corner.cpu.items()]
    figures.append(("cpu_s", cpu_seconds()))
    for name, value in figures:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
# ==============================================================================
# rx_capture.py   Slicers, demuxes and divider capturing PRBS7
# ==============================================================================

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dqsim import prbs, spice, stim, waves    # noqa: E402

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------

PERIOD      = 1e-9          # ckin and rx_ck
WORD        = 4e-9          # ck250i
UI          = 0.5e-9
FIRST_EDGE  = 4e-9          # first ckin ramp starts here, reset is released before it
RX_CK_DELAY = 150e-12       # ckin to rx_ck at tt, used to centre the data eye
READ_AFTER  = 0.95e-9       # slicer output read just before its next decision
PREAMBLE    = 16
COMPARED    = 127
TRAILER     = 40
STEP        = 10e-12        # print step, also the largest time step
OVERDRIVES  = [10, 300]     # mV about vref

NAMES    = ["rx_ck", "rx_ck_b", "ck250i", "q_even", "q_odd", "e0", "e1", "e2", "e3", "o0", "o1", "o2", "o3"]
OUTPUTS  = ["e0", "e1", "e2", "e3", "o0", "o1", "o2", "o3"]
SLICERS  = [("rx_ck", "q_even"), ("rx_ck_b", "q_odd")]

SimulationError = spice.SimulationError


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck(corner, bits, overdrive_mv, waves_name):
    vdd = corner.vdd
    vtt = vdd / 2
    swing = overdrive_mv / 1000
    centre = FIRST_EDGE + 50e-12 + RX_CK_DELAY
    data = stim.pwl_bits(bits, centre - UI / 2 - 50e-12, UI, vtt - swing, vtt + swing)
    cycles = int(len(bits) * UI / PERIOD) + 12
    clock = stim.pwl_clock(FIRST_EDGE, PERIOD, cycles, 0, vdd)
    stop = FIRST_EDGE + cycles * PERIOD
    probes = " ".join(f"v({name})" for name in NAMES)

    head = corner.head(f"rx_capture at {overdrive_mv} mV overdrive")
    return head[:1] + [
        "* " + "=" * 78,
        f"* rx_capture_{overdrive_mv}mv.sp   Slicers, demuxes and divider capture",
        "* " + "=" * 78,
        "",
    ] + head[1:] + [
        "",
        f"vdd    vdd     0 {vdd}",
        "vss    vss     0 0",
        "",
        "* bench clock and reset, each through 50 ohm",
        f"vck    ck_src  0 {clock}",
        "rck    ck_src  ckin 50",
        f"vrst   rst_src 0 pwl(0 {vdd} {FIRST_EDGE - 1e-9:.4g} {vdd} {FIRST_EDGE - 0.9e-9:.4g} 0)",
        "rrst   rst_src reset 50",
        "",
        "* vref tap of 5 kohm with its 2 pF, data through 50 ohm",
        f"vref   ref_src 0 {vtt}",
        "rref   ref_src vref 5k",
        "cref   vref    0 2p",
        f"vdata  data_src 0 {data}",
        "rdata  data_src pad 50",
        "",
        "xdiv   ckin reset rx_ck rx_ck_b ck500i ck500q ck250i ck250q vdd vss rx_divider",
        "xeven  pad vref rx_ck   q_even qb_even vdd vss rx_slicer",
        "xodd   pad vref rx_ck_b q_odd  qb_odd  vdd vss rx_slicer",
        "",
        "* The even slicer's output changes about 150 ps after rx_ck rises, so its",
        "* demux takes ck500q, whose edges fall midway between those changes, on its",
        "* first stage. The odd demux takes ck500i.",
        "xdeven q_even ck500q ck500i ck250i ck250q e0 e1 e2 e3 vdd vss rx_demux",
        "xdodd  q_odd  ck500i ck500q ck250i ck250q o0 o1 o2 o3 vdd vss rx_demux",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {STEP:.3g} {stop:.4g}",
        f"meas tran idd avg i(vdd) from={FIRST_EDGE + 8e-9:.4g} to={stop - 2e-9:.4g}",
        f"linearize {probes}",
        f"wrdata {waves_name} {probes}",
        ".endc",
    ]


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def supply_current(log):
    """Average supply current printed by the idd measure."""
    found = re.findall(r"(?m)^idd\s*=\s*(\S+)", log)
    if len(found) != 1:
        raise SimulationError("the idd measure is missing from the log")
    return float(found[0])


def changes(t, v, level):
    """Crossings of level in either direction, in time order."""
    return sorted(list(waves.crossings(t, v, level, "rise")) + list(waves.crossings(t, v, level, "fall")))


def decisions(t, wave, half):
    """Slicer bits in time order, each read just before the next edge of its own clock."""
    found = []
    for clock, output in SLICERS:
        edges = [edge for edge in waves.crossings(t, wave[clock], half, "rise") if edge + READ_AFTER < t[-1]]
        found += zip(edges, waves.bits(t, wave[output], [edge + READ_AFTER for edge in edges], half))
    if not found:
        raise ValueError("the slicer clocks never rose")
    return [bit for _, bit in sorted(found)]


def demux_errors(sent, t, wave, edges, half):
    """Errors of the demux words read at the given edges, interleaved either way round."""
    columns = {name: waves.bits(t, wave[name], edges, half) for name in OUTPUTS}
    best = None
    for first, second in (("o", "e"), ("e", "o")):
        serial = [columns[f"{side}{j}"][k] for k in range(len(edges)) for j in range(4) for side in (first, second)]
        errors = prbs.align(sent, serial, range(len(serial)))[0]
        best = errors if best is None else min(best, errors)
    return best


def window(changes, edges):
    """Least time from a change to the next edge, and from an edge to the next change."""
    changes = sorted(changes)
    setup, hold = None, None
    for edge in edges:
        before = [t for t in changes if t <= edge]
        after = [t for t in changes if t > edge]
        if before:
            setup = edge - before[-1] if setup is None else min(setup, edge - before[-1])
        if after:
            hold = after[0] - edge if hold is None else min(hold, after[0] - edge)
    return setup, hold


def output_window(t, wave, edges, half, start):
    """Least setup and hold of s0..s3 of both demuxes about the given edges."""
    setups, holds = [], []
    for name in OUTPUTS:
        setup, hold = window([x for x in changes(t, wave[name], half) if x > start - WORD], edges)
        if setup is not None:
            setups.append(setup)
        if hold is not None:
            holds.append(hold)
    if not setups or not holds:
        raise ValueError("no demux output changes on both sides of a ck250i edge")
    return min(setups), min(holds)


def clock_to_q(t, wave, half, start):
    """Slowest slicer output change after start, from the last rising edge of its clock."""
    delays = []
    for clock, output in SLICERS:
        edges = waves.crossings(t, wave[clock], half, "rise")
        for change in changes(t, wave[output], half):
            before = edges[edges < change]
            if len(before) and change > start:
                delays.append(change - before[-1])
    if not delays:
        raise ValueError("no slicer output changed after its clock")
    return max(delays)


# ------------------------------------------------------------------------------
# One run
# ------------------------------------------------------------------------------

def run(corner, overdrive_mv):
    bits = prbs.prbs7(PREAMBLE + COMPARED + TRAILER)
    sent = bits[PREAMBLE:PREAMBLE + COMPARED]
    name = f"rx_capture_{overdrive_mv}mv"
    path = corner.folder / f"{name}.txt"

    # Remove the dump before and after the run, to avoid reading a stale one and keeping waveforms.
    path.unlink(missing_ok=True)
    log = corner.run(name, deck(corner, bits, overdrive_mv, path.name))
    current = supply_current(log)
    data = waves.read_wrdata(path, [f"v({net})" for net in NAMES])
    path.unlink()

    t = data["t"]
    wave = {net: data[f"v({net})"] for net in NAMES}
    half = corner.vdd / 2
    start = FIRST_EDGE + 6e-9

    slicer_bits = decisions(t, wave, half)
    slicer_errors = prbs.align(sent, slicer_bits, range(len(slicer_bits)))[0]
    words = [edge for edge in waves.crossings(t, wave["ck250i"], half, "rise") if edge > start]
    setup, hold = output_window(t, wave, words, half, start)

    return {
        f"capture_errors_{overdrive_mv}mv": demux_errors(sent, t, wave, words, half),
        f"slicer_errors_{overdrive_mv}mv": slicer_errors,
        f"clk_to_q_{overdrive_mv}mv_ps": clock_to_q(t, wave, half, start) * 1e12,
        f"s_setup_{overdrive_mv}mv_ps": setup * 1e12,
        f"s_hold_{overdrive_mv}mv_ps": hold * 1e12,
        f"energy_{overdrive_mv}mv_pj": -current * corner.vdd * UI * 1e12,
    }


def main():
    try:
        corner = spice.Corner()
        figures = {}
        for overdrive in OVERDRIVES:
            figures.update(run(corner, overdrive))
    except (SimulationError, ValueError, OSError) as error:
        print(f"rx_capture: {error}", file=sys.stderr)
        return 1
    figures["bits"] = COMPARED
    times = os.times()
    figures["cpu_s"] = times.user + times.system + times.children_user + times.children_system
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

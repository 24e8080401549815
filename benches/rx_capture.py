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

PERIOD       = 1e-9          # ckin and rx_ck
WORD         = 4e-9          # ck250i
UI           = 0.5e-9
FIRST_EDGE   = 2e-9          # first ckin ramp starts here, reset is released before it
RX_CK_DELAY  = 150e-12       # ckin to rx_ck at tt, used to centre the data eye
READ_AFTER   = 0.95e-9       # slicer output read just before its next decision
PREAMBLE     = 8             # one word, so every demux position is set before the records
RECORD       = 127           # one PRBS7 period at each overdrive
TRAILER      = 16
FLUSH        = 2e-9          # after the last bit, so its word is read
STEP         = 10e-12        # print step

# Against a run at 2.5 ps this step keeps clock to q within 1.2 ps and the
# demux window within 0.6 ps at tt and ss. Steps of 20 and 30 ps missed clock
# to q by 2.6 and 8.5 ps at tt, with every decision the same.
LARGEST_STEP = 15e-12
ENERGY_SPAN  = 64e-9         # whole words from the first decision of a record
OVERDRIVES   = [10, 300]     # mV about vref, sent in this order in one run

# The PRBS7 is entered 8 bits in, so both records hold the same bits as with
# a 16-bit preamble and their figures can be compared across runs.
PATTERN_SKIP = 8

NAMES    = ["rx_ck", "rx_ck_b", "ck250i", "q_even", "q_odd", "e0", "e1", "e2", "e3", "o0", "o1", "o2", "o3"]
OUTPUTS  = ["e0", "e1", "e2", "e3", "o0", "o1", "o2", "o3"]
SLICERS  = [("rx_ck", "q_even"), ("rx_ck_b", "q_odd")]

SimulationError = spice.SimulationError


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def pattern():
    """Every bit sent: preamble, one record for each overdrive, trailer."""
    count = PREAMBLE + len(OVERDRIVES) * RECORD + TRAILER
    return prbs.prbs7(PATTERN_SKIP + count)[PATTERN_SKIP:]


def swings(overdrives):
    """Overdrive in volts of every bit sent: preamble, one record each, trailer."""
    volts = [mv / 1000 for mv in overdrives]
    return [volts[0]] * PREAMBLE + [v for v in volts for _ in range(RECORD)] + [volts[-1]] * TRAILER


def pwl_levels(levels, t0, period, edge=stim.EDGE):
    """Level k holds from t0 + k*period, its ramp starting at that instant."""
    levels = list(levels)
    if not levels:
        raise ValueError("no levels")
    if edge <= 0 or edge >= period:
        raise ValueError("the edge must be shorter than a bit")
    points = [(0.0, levels[0])]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            start = t0 + k * period
            points += [(start, levels[k - 1]), (start + edge, levels[k])]
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def centre():
    """Middle of the first bit's eye at the pad, where rx_ck samples it."""
    return FIRST_EDGE + 50e-12 + RX_CK_DELAY


def record_start(index):
    """Half a bit before the first decision of record index."""
    return centre() + (PREAMBLE + index * RECORD) * UI - UI / 2


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck(corner, bits, waves_name):
    vdd = corner.vdd
    vtt = vdd / 2
    levels = [vtt + swing if bit else vtt - swing for bit, swing in zip(bits, swings(OVERDRIVES))]
    data = pwl_levels(levels, centre() - UI / 2 - 50e-12, UI)
    stop = FIRST_EDGE + len(bits) * UI + FLUSH
    cycles = int((stop - FIRST_EDGE) / PERIOD) + 1
    clock = stim.pwl_clock(FIRST_EDGE, PERIOD, cycles, 0, vdd)
    probes = " ".join(f"v({name})" for name in NAMES)
    energy = [f"meas tran idd_{mv}mv avg i(vdd) from={record_start(k):.6g} to={record_start(k) + ENERGY_SPAN:.6g}"
              for k, mv in enumerate(OVERDRIVES)]

    head = corner.head("rx_capture at " + " and ".join(f"{mv} mV" for mv in OVERDRIVES) + " overdrive")
    return head[:1] + [
        "* " + "=" * 78,
        "* rx_capture.sp   Slicers, demuxes and divider capture",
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
        "",
        "* KLU may settle an idle latch to another state at time zero than the",
        "* default solver. The reset and the preamble set every latch before the",
        "* first record is judged.",
        "option klu bypass=1 vntol=100u abstol=1n",
        f"save {probes} i(vdd)",
        f"tran {STEP:.3g} {stop:.6g} 0 {LARGEST_STEP:.3g}",
        *energy,
        f"linearize {probes}",
        f"wrdata {waves_name} {probes}",
        ".endc",
    ]


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def supply_current(log, name):
    """Average supply current printed by the named measure."""
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log)
    if len(found) != 1:
        raise SimulationError(f"the {name} measure is missing from the log")
    return float(found[0])


def changes(t, v, level):
    """Crossings of level in either direction, in time order."""
    return sorted(list(waves.crossings(t, v, level, "rise")) + list(waves.crossings(t, v, level, "fall")))


def decisions(t, wave, half):
    """Slicer decisions as (clock edge, bit) in time order, each read just before its clock's next edge."""
    found = []
    for clock, output in SLICERS:
        edges = [edge for edge in waves.crossings(t, wave[clock], half, "rise") if edge + READ_AFTER < t[-1]]
        found += zip(edges, waves.bits(t, wave[output], [edge + READ_AFTER for edge in edges], half))
    if not found:
        raise ValueError("the slicer clocks never rose")
    return sorted(found)


def record_errors(sent, got, count):
    """Errors of each record of count bits in sent, at the one lag with fewest errors in all.

    Returns the errors of every record, their sum and the lag.
    """
    if len(sent) % count:
        raise ValueError(f"{len(sent)} bits sent are no whole number of {count}-bit records")
    total, lag, _ = prbs.align(sent, got, range(len(got)))
    errors = [sum(a != b for a, b in zip(sent[k:k + count], got[lag + k:lag + k + count]))
              for k in range(0, len(sent), count)]
    return errors, total, lag


def demux_errors(sent, t, wave, edges, half, count):
    """Errors of each record in the demux words read at the given edges, and the edges of its words.

    Both interleaves of the even and odd streams are tried and the one with fewer
    errors in all is kept.
    """
    columns = {name: waves.bits(t, wave[name], edges, half) for name in OUTPUTS}
    best = None
    for first, second in (("o", "e"), ("e", "o")):
        serial = [columns[f"{side}{j}"][k] for k in range(len(edges)) for j in range(4) for side in (first, second)]
        found = record_errors(sent, serial, count)
        if best is None or found[1] < best[1]:
            best = found
    errors, _, lag = best
    words = [list(edges[(lag + k) // 8:(lag + k + count - 1) // 8 + 1]) for k in range(0, len(sent), count)]
    return errors, words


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


def output_window(t, wave, edges, half):
    """Least setup and hold of s0..s3 of both demuxes about the given edges.

    Changes more than one word before the first edge or after the last are left out.
    """
    first, last = min(edges) - WORD, max(edges) + WORD
    setups, holds = [], []
    for name in OUTPUTS:
        setup, hold = window([x for x in changes(t, wave[name], half) if first < x < last], edges)
        if setup is not None:
            setups.append(setup)
        if hold is not None:
            holds.append(hold)
    if not setups or not holds:
        raise ValueError("no demux output changes on both sides of a ck250i edge")
    return min(setups), min(holds)


def clock_to_q(t, wave, half, first, last):
    """Slowest slicer output change after a rising edge of its clock between first and last."""
    delays = []
    for clock, output in SLICERS:
        edges = waves.crossings(t, wave[clock], half, "rise")
        for change in changes(t, wave[output], half):
            before = edges[edges < change]
            if len(before) and first <= before[-1] <= last:
                delays.append(change - before[-1])
    if not delays:
        raise ValueError("no slicer output changed after its clock")
    return max(delays)


# ------------------------------------------------------------------------------
# One run
# ------------------------------------------------------------------------------

def run(corner):
    records = len(OVERDRIVES)
    bits = pattern()
    sent = bits[PREAMBLE:PREAMBLE + records * RECORD]
    name = "rx_capture"
    path = corner.folder / f"{name}.txt"

    # Remove the dump before and after the run, to avoid reading a stale one and keeping waveforms.
    path.unlink(missing_ok=True)
    log = corner.run(name, deck(corner, bits, path.name))
    currents = [supply_current(log, f"idd_{mv}mv") for mv in OVERDRIVES]
    data = waves.read_wrdata(path, [f"v({net})" for net in NAMES])
    path.unlink()

    t = data["t"]
    wave = {net: data[f"v({net})"] for net in NAMES}
    half = corner.vdd / 2
    start = FIRST_EDGE + 6e-9

    slicer = decisions(t, wave, half)
    slicer_errors, _, lag = record_errors(sent, [bit for _, bit in slicer], RECORD)
    words = [edge for edge in waves.crossings(t, wave["ck250i"], half, "rise") if edge > start]
    capture_errors, record_words = demux_errors(sent, t, wave, words, half, RECORD)

    figures = {}
    for k, mv in enumerate(OVERDRIVES):
        edges = [edge for edge, _ in slicer[lag + k * RECORD:lag + (k + 1) * RECORD]]
        setup, hold = output_window(t, wave, record_words[k], half)
        figures.update({
            f"capture_errors_{mv}mv": capture_errors[k],
            f"slicer_errors_{mv}mv":  slicer_errors[k],
            f"clk_to_q_{mv}mv_ps":    clock_to_q(t, wave, half, edges[0], edges[-1]) * 1e12,
            f"s_setup_{mv}mv_ps":     setup * 1e12,
            f"s_hold_{mv}mv_ps":      hold * 1e12,
            f"energy_{mv}mv_pj":      -currents[k] * corner.vdd * UI * 1e12,
        })
    figures["cpu_spice_s"] = corner.cpu[name]
    return figures


def main():
    try:
        figures = run(spice.Corner())
    except (SimulationError, ValueError, OSError) as error:
        print(f"rx_capture: {error}", file=sys.stderr)
        return 1
    figures["bits"] = RECORD
    times = os.times()
    figures["cpu_s"] = times.user + times.system + times.children_user + times.children_system
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

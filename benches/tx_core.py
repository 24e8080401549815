#!/usr/bin/env python3
# ==============================================================================
# tx_core.py   Transmit core bench, shift registers to mux
# ==============================================================================

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dqsim import prbs, spice, stim, waves    # noqa: E402

# ------------------------------------------------------------------------------
# Bench timing
# ------------------------------------------------------------------------------

UI        = 500e-12
CYCLE     = 1e-9           # CK1G period
WORD      = 4e-9           # CK250 period, eight bits
T0        = 1e-9           # first rising edge of every bench clock
ARRIVAL   = 1e-9           # streams change this long after CK250 rising
SWEEP     = [round(0.3e-9 + k * 0.1e-9, 13) for k in range(20)]    # 0.3 to 2.2 ns
SAMPLE    = 350e-12        # mux outputs read this long after their select edge
SETTLED   = T0 + 2 * WORD  # lead word has reached the mux
MAX_STEP  = 20e-12         # transient's largest step
PAD_OHM   = 50.0           # far end to VTT
TAPS      = ("tap0", "tap2", "tap3")
OUTPUTS   = ["up0", "dn0", "up1", "dn1", "up2", "dn2", "up3", "dn3"]
EVEN_IN   = ["reu0", "red0", "reu1", "red1", "reu2", "red2", "reu3", "red3"]
ODD_IN    = ["rou0", "rod0", "rou1", "rod1", "rou2", "rod2", "rou3", "rod3"]

# KLU with bypass, and node and current tolerances of 100 uV and 1 nA, halve the
# transient and moved no mux margin by more than 0.6 ps at ss, ss_cold and ff.
# KLU may leave a latch in another state at time zero, so nothing is judged
# before the leading word has reached the mux. Against a 5 ps step, the 20 ps
# step moves the mux margins by up to 2.6 ps down at ss and 3.5 ps up at ff.
# A 25 ps step moved them by 3.6 ps at ss and 30 ps by 7.2 ps, so the step
# stays at 20 ps.
TRAN_OPTIONS = "option klu bypass=1 vntol=1e-4 abstol=1e-9"

SimulationError = spice.SimulationError


# ------------------------------------------------------------------------------
# Expected A-FFE enables
# ------------------------------------------------------------------------------

def enables(serial, n, taps):
    """Pull-up and pull-down enables of the eight mux outputs for bit n."""
    if not 2 <= n < len(serial) - 1:
        raise ValueError(f"bit {n} of {len(serial)} lacks the neighbours its taps compare")
    if any(serial[k] not in (0, 1) for k in range(n - 2, n + 2)):
        raise ValueError("bits must be 0 or 1")
    bit, after, before, before2 = serial[n], serial[n + 1], serial[n - 1], serial[n - 2]
    fire = {"0": bit != after, "2": bit != before, "3": bit != before2}
    out = []
    for tap in "0123":
        on = tap == "1" or (taps[f"tap{tap}"] and fire[tap])
        out += [int(on and bit == 1), int(on and bit == 0)]
    return out


def compare(serial, first, last, taps_of, ui, pad, times, skip):
    """Errors of bits first..last-1 at the mux outputs and at the pad.

    The lag is found on the main tap's pull-up, and only even lags are tried so
    that even bits must come out while CK1G is high. A bit counts once however
    many of its eight enables are wrong.
    """
    main = [bits[OUTPUTS.index("up1")] for bits in ui]
    sent = serial[first:last]
    lag = prbs.align(sent, main, range(0, len(main), 2))[1]
    errors, pad_errors, compared = 0, 0, 0
    for n in range(first, last):
        k = n - first + lag
        if skip(times[k]):
            continue
        compared += 1
        errors += ui[k] != enables(serial, n, taps_of(times[k]))
        pad_errors += pad[k] != serial[n]
    return errors, pad_errors, compared, lag


# ------------------------------------------------------------------------------
# Edges, windows and delays
# ------------------------------------------------------------------------------

def changes(t, v, level):
    """Crossings of level in either direction, in time order."""
    return sorted(list(waves.crossings(t, v, level, "rise")) + list(waves.crossings(t, v, level, "fall")))


def select_windows(rises, falls):
    """Even windows run from CK1G rising to falling, odd ones from falling to rising."""
    even = [(r, min(f for f in falls if f > r)) for r in rises if any(f > r for f in falls)]
    odd = [(f, min(r for r in rises if r > f)) for f in falls if any(r > f for r in rises)]
    return even, odd


def window_margin(windows, edges):
    """Least distance of any input edge outside its select windows, in seconds.

    An edge inside a window counts as the negative depth to its nearer end.
    """
    if not len(windows) or not len(edges):
        raise ValueError("a margin needs windows and edges")
    if any(start >= end for start, end in windows):
        raise ValueError("a select window ends before it starts")
    return min(min(max(start - edge, edge - end) for start, end in windows) for edge in edges)


def clock_skew(edges, others):
    """Largest distance from an edge to the nearest edge of the other clock."""
    if not len(edges) or not len(others):
        raise ValueError("a skew needs edges of both clocks")
    return max(min(abs(edge - other) for other in others) for edge in edges)


def median_delay(causes, effects):
    """Median time from each effect back to the latest cause before it.

    An even count gives the upper of the two middle values.
    """
    delays = sorted(effect - max(c for c in causes if c < effect)
                    for effect in effects if any(c < effect for c in causes))
    if not delays:
        raise ValueError("no effect follows a cause")
    return delays[len(delays) // 2]


# ------------------------------------------------------------------------------
# Reading the transient
# ------------------------------------------------------------------------------

def read_bits(data, first, vdd, settled=0.0):
    """Per UI from the first CK1G rising edge after first: mux outputs and pad.

    The pad is read later than the mux outputs by the median delay from the
    main tap's pull-up enable to the pad crossing VTT, over edges after settled.
    """
    t, half = data["t"], vdd / 2
    rises = [x for x in waves.crossings(t, data["v(ck1g)"], half, "rise") if x > first]
    if not rises:
        raise SimulationError("CK1G never rose")
    falls = [x for x in waves.crossings(t, data["v(ck1g)"], half, "fall") if x > rises[0]]
    # Start-up edges are left out, because their count decides which of the
    # rising and falling delays, some 10 ps apart, the median lands on.
    pad_edges = [x for x in changes(t, data["v(pad)"], half) if x > settled]
    if not pad_edges:
        raise SimulationError("the pad never crossed VTT")
    delay = median_delay([x for x in changes(t, data["v(up1)"], half) if x > settled], pad_edges)

    edges = [x for x in sorted(rises + falls) if x + SAMPLE + delay < t[-1]]
    at = [x + SAMPLE for x in edges]
    columns = {out: waves.bits(t, data[f"v({out})"], at, half) for out in OUTPUTS}
    ui = [[columns[out][k] for out in OUTPUTS] for k in range(len(at))]
    pad = waves.bits(t, data["v(pad)"], [x + delay for x in at], half)
    return ui, pad, at, delay


def margins(data, start, end, vdd):
    """Worst distance of the retimed enables from their select windows.

    Taps switching asynchronously are no part of it, so the span ends before the
    tap enables change.
    """
    t, half = data["t"], vdd / 2
    rises = [x for x in waves.crossings(t, data["v(ck1g)"], half, "rise") if start < x < end]
    falls = [x for x in waves.crossings(t, data["v(ck1g)"], half, "fall") if start < x < end]
    even, odd = select_windows(rises, falls)
    if not even or not odd:
        raise SimulationError("CK1G did not toggle inside the margin span")

    worst = {}
    for names, windows in ((EVEN_IN, even), (ODD_IN, odd)):
        for net in names:
            edges = [x for x in changes(t, data[f"v({net})"], half) if windows[0][0] - CYCLE / 2 < x < windows[-1][1]]
            if edges:
                worst[net] = window_margin(windows, edges)
    skew = clock_skew(sorted(rises + falls), changes(t, data["v(ck1g_b)"], half))
    return worst, skew


# ------------------------------------------------------------------------------
# Transient of the core
# ------------------------------------------------------------------------------

def level(bit, vdd):
    return f"{vdd if bit else 0.0:.4g}"


def core_deck(corner, name, serial, arrivals, tap_steps, stop, extra):
    """Deck of the transmit path fed through 50 ohm, its pad into 50 ohm to VTT."""
    vdd = corner.vdd
    head = corner.head(f"tx_core {name}")
    lines = head[:1] + ["* " + "=" * 78, f"* {name}.sp   Transmit core transient", "* " + "=" * 78, ""] + head[1:]
    lines += ["", f"vdd vdd 0 {vdd}", f"vdrv vdd_drv 0 {vdd}", f"vtt vtt 0 {vdd / 2}", f"ven tx_en 0 {vdd}"]

    # clocks through 50 ohm
    clocks = {"ck1g": (CYCLE, False), "ck1g_b": (CYCLE, True), "ck500": (2 * CYCLE, False), "ck250": (WORD, False)}
    for clock, (period, inverted) in clocks.items():
        count = int(stop / period) + 2
        low, high = (vdd, 0.0) if inverted else (0.0, vdd)
        lines += [f"vs_{clock} s_{clock} 0 {stim.pwl_clock(T0, period, count, low, high)}",
                  f"rs_{clock} s_{clock} {clock}_in 50"]

    # streams through 50 ohm, each word at its own arrival time
    for k, stream in enumerate(stim.streams(serial)):
        points = [(0.0, stream[0])]
        for w in range(1, len(stream)):
            if stream[w] != stream[w - 1]:
                begin = T0 + w * WORD + arrivals[w]
                points += [(begin, stream[w - 1]), (begin + stim.EDGE, stream[w])]
        pwl = " ".join(f"{t:.6g} {level(bit, vdd)}" for t, bit in points)
        lines += [f"vs_d{k} s_d{k} 0 pwl({pwl})", f"rs_d{k} s_d{k} d{k} 50"]

    # tap enables
    for tap in TAPS:
        points = [(0.0, tap_steps[0][1][tap])]
        for when, state in tap_steps[1:]:
            points += [(when, points[-1][1]), (when + stim.EDGE, state[tap])]
        pwl = " ".join(f"{t:.6g} {level(bit, vdd)}" for t, bit in points)
        lines.append(f"v{tap} {tap} 0 pwl({pwl})")

    # transmit core
    lines += [
        "xclk ck1g_in ck1g_b_in ck500_in ck250_in ck1g ck1g_b ck500 ck250 vdd 0 clk_buf",
        "xshift d0 d1 d2 d3 d4 d5 d6 d7 ck1g ck1g_b ck500 ck250",
        "+ e_next e_cur e_prev o_next o_cur o_prev vdd 0 tx_shift",
        "xdecode e_next e_cur e_prev o_next o_cur o_prev tap0 tap2 tap3",
        "+ eu0 ed0 eu1 ed1 eu2 ed2 eu3 ed3 ou0 od0 ou1 od1 ou2 od2 ou3 od3 vdd 0 tx_decode",
        "xretime eu0 ed0 eu1 ed1 eu2 ed2 eu3 ed3 ou0 od0 ou1 od1 ou2 od2 ou3 od3 ck1g ck1g_b",
        "+ " + " ".join(EVEN_IN + ODD_IN) + " vdd 0 tx_retime",
        "xmux " + " ".join(EVEN_IN + ODD_IN) + " ck1g ck1g_b " + " ".join(OUTPUTS) + " vdd 0 tx_mux"]

    # predrivers, driver and pad on their own supply
    lines += ["xpredrv " + " ".join(OUTPUTS) + " tx_en pg0 ng0 pg1 ng1 pg2 ng2 pg3 ng3 vdd_drv 0 tx_predrv",
              "xdriver pad pg0 ng0 pg1 ng1 pg2 ng2 pg3 ng3 vdd_drv 0 tx_driver",
              "xpad pad vdd_drv 0 dq_pad",
              f"rfar pad vtt {PAD_OHM}"]

    probes = ["v(ck1g)", "v(ck1g_b)"] + [f"v({net})" for net in EVEN_IN + ODD_IN + OUTPUTS] + ["v(pad)"]
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(probes) + " i(vdd) i(vs_ck1g)",
              TRAN_OPTIONS,
              f"tran {MAX_STEP:.6g} {stop:.6g} 0 {MAX_STEP:.6g}"] + extra
    lines += [f"wrdata {name}.txt " + " ".join(probes), ".endc"]
    return lines, probes


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def stimulus():
    """Serial bits, arrival of every word, the PRBS section as (first, last) and the tap switch's bit.

    The PRBS words arrive at the swept times, one time a word, and every other
    word at ARRIVAL. Two lead words settle the latches and keep the streams still
    through the clock load's window, which the earliest swept word would enter.
    """
    lead = prbs.prbs7(16, state=0x35)
    pattern = prbs.prbs7(8 * len(SWEEP))
    square = [1, 1, 0, 0] * 4
    tail = prbs.prbs7(16, state=0x4b)
    serial = lead + pattern + square + tail + [0] * 16
    words = len(serial) // 8
    arrivals = [ARRIVAL] * 2 + SWEEP + [ARRIVAL] * (words - 2 - len(SWEEP))
    return serial, arrivals, (len(lead), len(lead + pattern)), len(lead + pattern + square)


def core(corner):
    """PRBS7 at swept arrivals and 1100 with the preset taps, then PRBS7 main-only."""
    vdd = corner.vdd
    preset = {tap: 1 for tap in TAPS}
    off = {tap: 0 for tap in TAPS}
    serial, arrivals, (first, last), switch_bit = stimulus()
    words = len(serial) // 8
    switch_at = T0 + 4e-9 + switch_bit * UI
    stop = T0 + words * WORD
    check_start = SETTLED
    check_end = T0 + (1 + last // 8) * WORD
    extra = [f"meas tran iavg avg i(vdd) from={check_start:.6g} to={check_end:.6g}",
             f"meas tran qclk integ i(vs_ck1g) from={T0 + 4 * CYCLE:.6g} to={T0 + 4 * CYCLE + 400e-12:.6g}",
             'echo "figure iavg $&iavg"', 'echo "figure qclk $&qclk"']
    lines, probes = core_deck(corner, "tx_core", serial, arrivals,
                              [(0.0, preset), (switch_at, off)], stop, extra)
    out = corner.run("tx_core", lines)
    data = waves.read_wrdata(corner.folder / "tx_core.txt", probes)
    figures = dict(re.findall(r"(?m)^figure (\w+) (\S+)\s*$", out))
    if sorted(figures) != ["iavg", "qclk"]:
        raise SimulationError(f"tx_core measured only {sorted(figures)}")

    # bits of the whole run, then of the sweep alone
    ui, pad, times, delay = read_bits(data, T0, vdd, SETTLED)
    errors, pad_errors, compared, lag = compare(serial, first, len(serial) - 16,
                                                lambda t: preset if t < switch_at + 3e-9 else off, ui, pad,
                                                times, lambda t: switch_at - 1e-9 < t < switch_at + 4e-9)
    window_errors, window_pad_errors, window_bits, _ = compare(serial, first, last, lambda t: preset, ui, pad,
                                                               times, lambda t: False)

    worst, skew = margins(data, SETTLED, switch_at - CYCLE, vdd)
    if len(worst) != len(EVEN_IN + ODD_IN):
        raise SimulationError(f"only {len(worst)} mux inputs toggled")
    energy = -float(figures["iavg"]) * vdd * UI
    return {"tx_errors": errors, "pad_errors": pad_errors, "bits": compared,
            "window_errors": window_errors + window_pad_errors, "window_bits": window_bits,
            "mux_margin_ps": min(worst.values()) * 1e12,
            "mux_margin_even_ps": min(worst[n] for n in EVEN_IN) * 1e12,
            "mux_margin_odd_ps": min(worst[n] for n in ODD_IN) * 1e12,
            "ck_skew_ps": skew * 1e12,
            "energy_pj": energy * 1e12,
            "clk_cin_ff": abs(float(figures["qclk"])) / vdd * 1e15,
            "pad_delay_ps": delay * 1e12,
            "latency_ui": lag}


def main():
    if len(sys.argv) > 1:
        raise SystemExit("usage: tx_core.py")
    try:
        corner = spice.Corner()
        figures = core(corner)
    except (SimulationError, ValueError) as failure:
        print(f"tx_core.py: {failure}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_s = {sum(corner.cpu.values()):.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

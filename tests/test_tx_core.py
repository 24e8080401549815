# ==============================================================================
# test_tx_core.py   Tests of the transmit core bench measurements
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import tx_core    # noqa: E402
from logic_waves import points, steps, toggles    # noqa: E402

VDD    = 1.8
PRESET = {"tap0": 1, "tap2": 1, "tap3": 1}
OFF    = {"tap0": 0, "tap2": 0, "tap3": 0}
NS     = 1e-9
PS     = 1e-12

# ------------------------------------------------------------------------------
# Expected enables
# ------------------------------------------------------------------------------

def test_enables_of_a_lone_one():
    serial = [0, 0, 1, 0, 0]

    # bit 2 differs from both neighbours and from bit 0, so every tap pulls up
    assert tx_core.enables(serial, 2, PRESET) == [1, 0, 1, 0, 1, 0, 1, 0]

    # bit 3 follows a one, so only A2 joins the main tap pulling down
    assert tx_core.enables(serial, 3, PRESET) == [0, 0, 0, 1, 0, 1, 0, 0]
    assert tx_core.enables(serial, 2, OFF) == [0, 0, 1, 0, 0, 0, 0, 0]


def test_enables_tell_pre_and_postcursor_apart():
    # bit 2 equals its successor and its second predecessor but not its predecessor
    assert tx_core.enables([1, 0, 1, 1, 0], 2, PRESET) == [0, 0, 1, 0, 1, 0, 0, 0]
    assert tx_core.enables([1, 1, 1, 0, 0], 2, {"tap0": 1, "tap2": 0, "tap3": 0}) == [1, 0, 1, 0, 0, 0, 0, 0]


@pytest.mark.parametrize("serial, n", [([0, 1, 0, 1], 1), ([0, 1, 0, 1], 3), ([0, 2, 0, 1, 0], 2)])
def test_enables_reject_missing_neighbours_and_bad_bits(serial, n):
    with pytest.raises(ValueError):
        tx_core.enables(serial, n, PRESET)


def test_enables_need_every_tap_enable():
    with pytest.raises(KeyError):
        tx_core.enables([0, 0, 1, 0, 0], 2, {"tap0": 1, "tap2": 1})


# ------------------------------------------------------------------------------
# Bit comparison
# ------------------------------------------------------------------------------

def test_compare_finds_errors_and_lag():
    serial = [0, 1, 1, 0, 1, 0, 0, 1, 1, 1, 0, 0]
    ui = [[0] * 8, [0] * 8] + [tx_core.enables(serial, n, PRESET) for n in range(2, 10)]
    pad = [0, 0] + serial[2:10]
    times = list(range(len(ui)))
    ui[5] = list(ui[5])
    ui[5][0] ^= 1
    pad[6] ^= 1
    result = tx_core.compare(serial, 2, 10, lambda t: PRESET, ui, pad, times, lambda t: False)
    assert result == (1, 1, 8, 2)


def test_compare_skips_the_tap_switch():
    serial = [0, 1, 1, 0, 1, 0, 0, 1, 1, 1, 0, 0]
    ui = [tx_core.enables(serial, n, PRESET) for n in range(2, 10)]
    pad = serial[2:10]
    ui[3] = [1] * 8
    pad[3] ^= 1
    result = tx_core.compare(serial, 2, 10, lambda t: PRESET, ui, pad, list(range(8)), lambda t: t == 3)
    assert result == (0, 0, 7, 0)


def test_compare_rejects_a_short_record():
    with pytest.raises(ValueError):
        tx_core.compare([0, 1] * 8, 2, 14, lambda t: PRESET, [[0] * 8] * 4, [0] * 4, range(4), lambda t: False)


# ------------------------------------------------------------------------------
# Select windows and margins
# ------------------------------------------------------------------------------

def test_select_windows_follow_ck1g():
    even, odd = tx_core.select_windows([1.0, 2.0], [1.5, 2.5])
    assert even == [(1.0, 1.5), (2.0, 2.5)]
    assert odd == [(1.5, 2.0)]


def test_margin_outside_windows():
    windows = [(1.0, 1.5), (2.0, 2.5)]
    assert tx_core.window_margin(windows, [1.7]) == pytest.approx(0.2)
    assert tx_core.window_margin(windows, [1.9]) == pytest.approx(0.1)


def test_margin_picks_the_worst_in_either_order():
    windows = [(1.0, 1.5), (2.0, 2.5)]
    assert tx_core.window_margin(windows, [1.7, 1.95]) == pytest.approx(0.05)
    assert tx_core.window_margin(windows, [1.95, 1.7]) == pytest.approx(0.05)


def test_margin_inside_a_window_is_negative():
    assert tx_core.window_margin([(1.0, 1.5)], [1.1]) == pytest.approx(-0.1)
    assert tx_core.window_margin([(1.0, 1.5)], [1.45]) == pytest.approx(-0.05)


@pytest.mark.parametrize("windows, edges", [([], [1.0]), ([(1.0, 1.5)], []), ([(1.5, 1.0)], [2.0])])
def test_margin_rejects_missing_or_reversed_windows(windows, edges):
    with pytest.raises(ValueError):
        tx_core.window_margin(windows, edges)


def test_clock_skew_picks_the_worst_in_either_order():
    assert tx_core.clock_skew([1.0, 2.0], [1.01, 2.03]) == pytest.approx(0.03)
    assert tx_core.clock_skew([1.0, 2.0], [1.03, 2.01]) == pytest.approx(0.03)
    assert tx_core.clock_skew([1.0, 2.0], [0.98, 2.01]) == pytest.approx(0.02)


def test_clock_skew_needs_both_clocks():
    with pytest.raises(ValueError):
        tx_core.clock_skew([1.0], [])


def test_median_delay_uses_the_latest_cause():
    # delays 3, 2 and 5; the effect at 0.5 has no cause before it
    assert tx_core.median_delay([0.0, 10.0], [0.5, 3.0, 12.0, 15.0]) == pytest.approx(3.0)
    assert tx_core.median_delay([0.0, 10.0], [15.0, 12.0, 3.0]) == pytest.approx(3.0)

    # an even count takes the upper middle value
    assert tx_core.median_delay([0.0, 10.0, 20.0], [3.0, 12.0, 15.0, 27.0]) == pytest.approx(5.0)


def test_median_delay_needs_a_cause_first():
    with pytest.raises(ValueError):
        tx_core.median_delay([5.0], [1.0, 2.0])


# ------------------------------------------------------------------------------
# Whole waveforms
# ------------------------------------------------------------------------------

def mux_record(delay):
    """CK1G at 1 GHz from 1.1 ns, up1 and dn1 carrying a pattern, the pad following up1."""
    t = np.arange(0.0, 12.001 * NS, 1 * PS)
    edges = [1.1 * NS + k * 0.5 * NS for k in range(21)]
    pattern = [1, 1, 0, 1, 0, 0, 0, 1, 1, 0] * 2 + [0]
    data = {"t": t, "v(ck1g)": toggles(t, 0, edges)}
    for net in tx_core.OUTPUTS:
        data[f"v({net})"] = np.zeros_like(t)
    data["v(up1)"] = steps(t, 0, [(e + 100 * PS, bit) for e, bit in zip(edges, pattern)])
    data["v(dn1)"] = steps(t, 1, [(e + 100 * PS, 1 - bit) for e, bit in zip(edges, pattern)])
    data["v(pad)"] = steps(t, 0, [(e + 100 * PS + delay, bit) for e, bit in zip(edges, pattern)])
    return data, edges, pattern


def test_read_bits_of_a_known_pattern():
    data, edges, pattern = mux_record(300 * PS)
    ui, pad, at, delay = tx_core.read_bits(data, 1.0 * NS, VDD)

    assert delay == pytest.approx(300 * PS, abs=0.01 * PS)
    count = sum(e + 650 * PS < data["t"][-1] for e in edges)
    assert len(ui) == len(pad) == len(at) == count
    assert at[0] == pytest.approx(edges[0] + 350 * PS, abs=0.01 * PS)
    assert [row[2] for row in ui] == pattern[:count]
    assert [row[3] for row in ui] == [1 - bit for bit in pattern[:count]]
    assert all(row[k] == 0 for row in ui for k in (0, 1, 4, 5, 6, 7))
    assert pad == pattern[:count]


def test_read_bits_starts_after_first():
    data, edges, pattern = mux_record(300 * PS)
    ui, pad, at, _ = tx_core.read_bits(data, 1.2 * NS, VDD)
    assert at[0] == pytest.approx(edges[2] + 350 * PS, abs=0.01 * PS)
    assert [row[2] for row in ui] == pattern[2:2 + len(ui)]


def test_read_bits_leaves_out_start_up_edges():
    data, edges, pattern = mux_record(300 * PS)
    t = data["t"]

    # twenty start-up toggles reach the pad after 20 ps, outnumbering the data edges
    glitches = [(0.1 * NS + k * 40 * PS, 1 - k % 2) for k in range(20)]
    data["v(up1)"] = steps(t, 0, glitches + [(e + 100 * PS, bit) for e, bit in zip(edges, pattern)])
    data["v(pad)"] = steps(t, 0, [(when + 20 * PS, bit) for when, bit in glitches]
                           + [(e + 400 * PS, bit) for e, bit in zip(edges, pattern)])

    assert tx_core.read_bits(data, 1.0 * NS, VDD, 1.0 * NS)[3] == pytest.approx(300 * PS, abs=0.01 * PS)
    assert tx_core.read_bits(data, 1.0 * NS, VDD)[3] == pytest.approx(20 * PS, abs=0.01 * PS)


def test_read_bits_rejects_a_silent_pad_or_clock():
    data, _, _ = mux_record(300 * PS)
    data["v(pad)"] = np.zeros_like(data["t"])
    with pytest.raises(tx_core.SimulationError):
        tx_core.read_bits(data, 1.0 * NS, VDD)

    data, _, _ = mux_record(300 * PS)
    with pytest.raises(tx_core.SimulationError):
        tx_core.read_bits(data, 1.0 * NS, VDD, 12.0 * NS)

    data, _, _ = mux_record(300 * PS)
    data["v(ck1g)"] = np.zeros_like(data["t"])
    with pytest.raises(tx_core.SimulationError):
        tx_core.read_bits(data, 1.0 * NS, VDD)

    data, _, _ = mux_record(300 * PS)
    del data["v(up1)"]
    with pytest.raises(KeyError):
        tx_core.read_bits(data, 1.0 * NS, VDD)


def window_record():
    """Even inputs move 200 ps after CK1G falls, odd ones 100 ps after it rises."""
    t = np.arange(0.0, 12.001 * NS, 1 * PS)
    rises = [1.1 * NS + k * NS for k in range(10)]
    falls = [1.6 * NS + k * NS for k in range(10)]
    bar = [e + 10 * PS for e in sorted(rises + falls)]
    bar[9] += 15 * PS
    data = {"t": t, "v(ck1g)": toggles(t, 0, rises + falls), "v(ck1g_b)": toggles(t, 1, bar)}
    for net in tx_core.EVEN_IN:
        data[f"v({net})"] = toggles(t, 0, [f + 200 * PS for f in falls])
    for net in tx_core.ODD_IN:
        data[f"v({net})"] = toggles(t, 0, [r + 100 * PS for r in rises])
    return data, rises, falls


def test_margins_of_known_edges():
    data, _, _ = window_record()
    worst, skew = tx_core.margins(data, 2 * NS, 8 * NS, VDD)
    assert sorted(worst) == sorted(tx_core.EVEN_IN + tx_core.ODD_IN)
    assert all(worst[net] == pytest.approx(200 * PS, abs=0.01 * PS) for net in tx_core.EVEN_IN)
    assert all(worst[net] == pytest.approx(100 * PS, abs=0.01 * PS) for net in tx_core.ODD_IN)
    assert skew == pytest.approx(25 * PS, abs=0.01 * PS)


def test_margins_catch_an_edge_inside_its_window():
    data, rises, falls = window_record()
    t = data["t"]
    data["v(red2)"] = toggles(t, 0, [f + 200 * PS for f in falls] + [4.15 * NS, 4.2 * NS])
    data["v(rod1)"] = toggles(t, 0, [r + 100 * PS for r in rises] + [5.02 * NS, 5.04 * NS])
    worst, _ = tx_core.margins(data, 2 * NS, 8 * NS, VDD)
    assert worst["red2"] == pytest.approx(-100 * PS, abs=0.01 * PS)
    assert worst["rod1"] == pytest.approx(-80 * PS, abs=0.01 * PS)
    assert worst["reu0"] == pytest.approx(200 * PS, abs=0.01 * PS)


def test_margins_leave_out_a_quiet_input():
    data, _, _ = window_record()
    data["v(rou3)"] = np.zeros_like(data["t"])
    worst, _ = tx_core.margins(data, 2 * NS, 8 * NS, VDD)
    assert "rou3" not in worst and len(worst) == 15


def test_margins_need_ck1g_in_the_span():
    data, _, _ = window_record()
    with pytest.raises(tx_core.SimulationError):
        tx_core.margins(data, 2.7 * NS, 2.9 * NS, VDD)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

class DeckCorner:
    vdd = VDD

    def head(self, title):
        return [f"* {title}", '.include "header.spice"', '.include "cells.spice"']


def test_deck_solves_with_klu_and_a_20_ps_step():
    serial = [0, 1, 1, 0, 1, 0, 0, 1] * 4
    lines, _ = tx_core.core_deck(DeckCorner(), "tx_core", serial, [tx_core.ARRIVAL] * 4,
                                 [(0.0, PRESET)], 17 * NS, [])
    control = lines[lines.index(".control"):]
    tran = [line for line in control if line.startswith("tran ")]
    assert tran == ["tran 2e-11 1.7e-08 0 2e-11"]
    assert control.index("option klu bypass=1 vntol=1e-4 abstol=1e-9") < control.index(tran[0])
    assert control[1] == "set num_threads=1"


def stream_changes(lines, stream):
    """Times at which a stream source starts to move, from its PWL points."""
    source = next(line for line in lines if line.startswith(f"vs_d{stream} "))
    t, v = points(source.split(None, 3)[3])
    return [t[k] for k in range(len(v) - 1) if v[k] != v[k + 1]]


def test_deck_moves_each_word_at_its_arrival():
    word = [0, 1, 1, 0, 1, 0, 0, 1]
    serial = (word + [1 - bit for bit in word]) * 2
    arrivals = [1.0 * NS, 0.3 * NS, 2.2 * NS, 1.0 * NS]
    lines, _ = tx_core.core_deck(DeckCorner(), "tx_core", serial, arrivals, [(0.0, PRESET)], 17 * NS, [])
    for stream in range(8):
        changes = stream_changes(lines, stream)
        assert len(changes) == 3
        for when in changes:
            word = round((when - tx_core.T0) // tx_core.WORD)
            assert when - tx_core.T0 - word * tx_core.WORD == pytest.approx(arrivals[word], abs=1 * PS)


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def test_stimulus_sweeps_every_prbs_word():
    serial, arrivals, (first, last), switch_bit = tx_core.stimulus()
    assert len(serial) % 8 == 0 and len(arrivals) == len(serial) // 8
    assert (first, last) == (16, 176) and first % 8 == last % 8 == 0

    # one swept time a PRBS word, every other word at the bench's arrival
    assert arrivals[first // 8:last // 8] == tx_core.SWEEP
    assert len(set(tx_core.SWEEP)) == 20
    assert min(tx_core.SWEEP) == pytest.approx(0.3 * NS) and max(tx_core.SWEEP) == pytest.approx(2.2 * NS)
    assert tx_core.ARRIVAL in tx_core.SWEEP
    others = arrivals[:first // 8] + arrivals[last // 8:]
    assert others and all(arrival == tx_core.ARRIVAL for arrival in others)

    # the section holds the former core pattern and the former window pattern
    section = serial[first:last]
    assert section[:128] == tx_core.prbs.prbs7(128)
    assert section == tx_core.prbs.prbs7(160)

    # square, then the main-only tail and a flush of zeros
    assert switch_bit == last + 16
    assert serial[last:switch_bit] == [1, 1, 0, 0] * 4
    assert serial[-16:] == [0] * 16

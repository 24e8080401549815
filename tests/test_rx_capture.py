# ==============================================================================
# test_rx_capture.py   Tests of the receive capture bench measurements
# ==============================================================================

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import rx_capture    # noqa: E402
from logic_waves import points, steps, toggles    # noqa: E402
from dqsim import prbs, waves    # noqa: E402

VDD  = 1.8
HALF = VDD / 2
NS   = 1e-9
PS   = 1e-12


def clocks(t, count):
    """rx_ck rising at 1 ns and every 1 ns after, rx_ck_b its complement."""
    rises = [1.0 * NS + k * NS for k in range(count)]
    falls = [r + 0.5 * NS for r in rises]
    return {"rx_ck": toggles(t, 0, rises + falls), "rx_ck_b": toggles(t, 1, rises + falls)}, rises, falls


class Corner:
    vdd = VDD
    name = "tt"

    def head(self, title):
        return [f"* {title} at tt", '.include "header.spice"', '.include "cells.spice"']


# ------------------------------------------------------------------------------
# Stimulus and deck
# ------------------------------------------------------------------------------

def test_swings_follow_the_records_in_order():
    volts = rx_capture.swings([10, 300])
    preamble, record, trailer = rx_capture.PREAMBLE, rx_capture.RECORD, rx_capture.TRAILER
    assert len(volts) == preamble + 2 * record + trailer
    assert volts[:preamble + record] == pytest.approx([0.010] * (preamble + record))
    assert volts[preamble + record:] == pytest.approx([0.300] * (record + trailer))
    assert rx_capture.swings([300, 10])[preamble] == pytest.approx(0.300)


def test_pattern_holds_a_whole_prbs7_period_in_each_record():
    bits = rx_capture.pattern()
    preamble, record = rx_capture.PREAMBLE, rx_capture.RECORD
    assert len(bits) == preamble + 2 * record + rx_capture.TRAILER
    for k in range(2):
        first = preamble + k * record
        cycle = bits[first:first + record] * 2
        windows = {tuple(cycle[i:i + 7]) for i in range(record)}
        assert len(windows) == record and (0,) * 7 not in windows

    # the same PRBS7 bits as behind a 16-bit preamble
    assert bits[preamble:preamble + 2 * record] == prbs.prbs7(16 + 2 * record)[16:]


def test_levels_hold_at_mid_bit():
    levels = [0.89, 0.91, 0.91, 0.6, 1.2, 1.2, 0.6]
    t, v = points(rx_capture.pwl_levels(levels, 1 * NS, 500 * PS))
    middle = 1 * NS + (np.arange(len(levels)) + 0.5) * 500 * PS
    assert waves.sample(t, v, middle) == pytest.approx(levels)

    # ramps only where the level changes, each 100 ps long
    assert len(t) == 1 + 2 * 4 + 1
    assert t[2] - t[1] == pytest.approx(100 * PS)


@pytest.mark.parametrize("levels, edge", [([], 100 * PS), ([0.9, 1.0], 0.0), ([0.9, 1.0], 600 * PS)])
def test_levels_reject_an_empty_record_or_a_bad_edge(levels, edge):
    with pytest.raises(ValueError):
        rx_capture.pwl_levels(levels, 1 * NS, 500 * PS, edge)


def test_deck_sends_each_overdrive_in_its_record():
    bits = prbs.prbs7(rx_capture.PREAMBLE + 2 * rx_capture.RECORD + rx_capture.TRAILER)
    lines = rx_capture.deck(Corner(), bits, "waves.txt")
    source = next(line for line in lines if line.startswith("vdata"))
    t, v = points(source.split(None, 3)[3])

    # pad level at the middle of every bit, where rx_ck samples it
    middle = rx_capture.centre() + np.arange(len(bits)) * rx_capture.UI
    swing = np.array(rx_capture.swings(rx_capture.OVERDRIVES))
    expected = HALF + np.where(np.array(bits) == 1, swing, -swing)
    assert waves.sample(t, v, middle) == pytest.approx(expected, abs=1e-6)

    first = rx_capture.PREAMBLE
    assert abs(waves.sample(t, v, [middle[first]])[0] - HALF) == pytest.approx(0.010)
    assert abs(waves.sample(t, v, [middle[first + rx_capture.RECORD]])[0] - HALF) == pytest.approx(0.300)


def test_deck_measures_each_record_over_whole_words():
    bits = prbs.prbs7(rx_capture.PREAMBLE + 2 * rx_capture.RECORD + rx_capture.TRAILER)
    text = "\n".join(rx_capture.deck(Corner(), bits, "waves.txt"))
    windows = re.findall(r"meas tran idd_(\d+)mv avg i\(vdd\) from=(\S+) to=(\S+)", text)
    assert [int(mv) for mv, _, _ in windows] == rx_capture.OVERDRIVES
    for k, (_, begin, end) in enumerate(windows):
        assert float(begin) == pytest.approx(rx_capture.record_start(k), abs=1 * PS)
        assert float(end) - float(begin) == pytest.approx(16 * rx_capture.WORD, abs=1 * PS)
    assert rx_capture.record_start(1) - rx_capture.record_start(0) == pytest.approx(127 * 500 * PS)

    # the second record's window ends before the stop
    stop = float(re.search(r"(?m)^tran \S+ (\S+)", text).group(1))
    assert float(windows[-1][2]) < stop


def test_deck_saves_only_what_it_reads():
    lines = rx_capture.deck(Corner(), rx_capture.pattern(), "waves.txt")
    saves = [k for k, line in enumerate(lines) if line.startswith("save ")]
    tran = next(k for k, line in enumerate(lines) if line.startswith("tran "))
    assert len(saves) == 1 and saves[0] < tran
    assert sorted(lines[saves[0]].split()[1:]) == sorted([f"v({name})" for name in rx_capture.NAMES] + ["i(vdd)"])


# ------------------------------------------------------------------------------
# Supply current
# ------------------------------------------------------------------------------

def test_supply_current_from_the_named_measure():
    log = ("Initial Transient Solution\n\n"
           "idd_10mv            =  -6.355070e-04 from=  1.195000e-08 to=  7.595000e-08\n"
           "idd_300mv           =  -5.734144e-04 from=  7.545000e-08 to=  1.394500e-07\n")
    assert rx_capture.supply_current(log, "idd_10mv") == pytest.approx(-6.35507e-4)
    assert rx_capture.supply_current(log, "idd_300mv") == pytest.approx(-5.734144e-4)


@pytest.mark.parametrize("log, error", [
    ("No. of Data Rows : 1000\n", rx_capture.SimulationError),
    ("idd_300mv = -1e-3\n", rx_capture.SimulationError),
    ("idd_10mv = -1e-3\nidd_10mv = -2e-3\n", rx_capture.SimulationError),
    ("idd_10mv = failed\n", ValueError),
])
def test_supply_current_rejects_a_missing_or_garbled_measure(log, error):
    with pytest.raises(error):
        rx_capture.supply_current(log, "idd_10mv")


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("wrong", [3, 30])
def test_record_errors_fall_in_the_record_of_the_bit(wrong):
    sent = prbs.prbs7(40)
    got = [1, 0, 1] + list(sent) + [0, 0]
    got[3 + wrong] ^= 1
    errors, total, lag = rx_capture.record_errors(sent, got, 20)
    assert lag == 3 and total == 1
    assert errors == ([1, 0] if wrong < 20 else [0, 1])


def test_record_errors_need_whole_records_and_enough_bits():
    sent = prbs.prbs7(40)
    with pytest.raises(ValueError):
        rx_capture.record_errors(sent, sent + [0], 15)
    with pytest.raises(ValueError):
        rx_capture.record_errors(sent, sent[:39], 20)


# ------------------------------------------------------------------------------
# Slicer decisions and clock to q
# ------------------------------------------------------------------------------

def test_decisions_interleave_both_slicers():
    t = np.arange(0.0, 12.0 * NS, 1 * PS)
    wave, rises, falls = clocks(t, 11)
    sent = [1, 1, 0, 1, 0, 0, 0, 1, 1, 1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0]
    wave["q_even"] = steps(t, 0, [(r + 300 * PS, bit) for r, bit in zip(rises, sent[0::2])])
    wave["q_odd"] = steps(t, 0, [(f + 300 * PS, bit) for f, bit in zip(falls, sent[1::2])])
    found = rx_capture.decisions(t, wave, HALF)

    # the last odd decision would be read after the record ends
    assert [bit for _, bit in found] == sent[:21]
    assert [edge for edge, _ in found][:3] == pytest.approx([rises[0], falls[0], rises[1]], abs=1 * PS)


def test_decisions_read_late_in_the_cycle():
    t = np.arange(0.0, 12.0 * NS, 1 * PS)
    wave, rises, falls = clocks(t, 11)
    wave["q_even"] = steps(t, 0, [(r + 900 * PS, 1) for r in rises[:1]])
    wave["q_odd"] = np.zeros_like(t)
    assert [bit for _, bit in rx_capture.decisions(t, wave, HALF)][:3] == [1, 0, 1]


def test_decisions_need_a_clock():
    t = np.arange(0.0, 12.0 * NS, 1 * PS)
    wave = {name: np.zeros_like(t) for name in ("rx_ck", "rx_ck_b", "q_even", "q_odd")}
    with pytest.raises(ValueError):
        rx_capture.decisions(t, wave, HALF)

    wave, _, _ = clocks(t, 11)
    wave["q_even"] = np.zeros_like(t)
    with pytest.raises(KeyError):
        rx_capture.decisions(t, wave, HALF)


@pytest.mark.parametrize("slow", ["q_even", "q_odd"])
def test_clock_to_q_takes_the_slowest_in_either_slicer(slow):
    t = np.arange(0.0, 12.0 * NS, 1 * PS)
    wave, rises, falls = clocks(t, 11)
    even = [r + 300 * PS for r in rises]
    odd = [f + 350 * PS for f in falls]
    (even if slow == "q_even" else odd)[5] += 120 * PS
    wave["q_even"] = toggles(t, 0, even)
    wave["q_odd"] = toggles(t, 0, odd)
    assert rx_capture.clock_to_q(t, wave, HALF, 0.0, 12.0 * NS) == pytest.approx(
        420 * PS if slow == "q_even" else 470 * PS, abs=0.01 * PS)


def test_clock_to_q_keeps_to_the_edges_of_its_record():
    t = np.arange(0.0, 12.0 * NS, 1 * PS)
    wave, rises, falls = clocks(t, 11)
    even = [r + 300 * PS for r in rises]
    even[0] += 200 * PS
    even[8] += 100 * PS
    wave["q_even"] = toggles(t, 0, even)
    wave["q_odd"] = toggles(t, 0, [f + 250 * PS for f in falls])
    assert rx_capture.clock_to_q(t, wave, HALF, 0.0, 12.0 * NS) == pytest.approx(500 * PS, abs=0.01 * PS)
    assert rx_capture.clock_to_q(t, wave, HALF, rises[1], rises[7]) == pytest.approx(300 * PS, abs=0.01 * PS)
    assert rx_capture.clock_to_q(t, wave, HALF, rises[1], rises[8]) == pytest.approx(400 * PS, abs=0.01 * PS)


def test_clock_to_q_needs_an_output_change():
    t = np.arange(0.0, 12.0 * NS, 1 * PS)
    wave, _, _ = clocks(t, 11)
    wave["q_even"] = np.zeros_like(t)
    wave["q_odd"] = np.full_like(t, VDD)
    with pytest.raises(ValueError):
        rx_capture.clock_to_q(t, wave, HALF, 0.0, 12.0 * NS)


# ------------------------------------------------------------------------------
# Demux words
# ------------------------------------------------------------------------------

WORDS = [2.0 * NS + k * 4.0 * NS for k in range(7)]


def demux_outputs(t, serial, first):
    """Demux outputs holding word k from 2 ns before its edge to 2 ns after it."""
    second = "e" if first == "o" else "o"
    wave = {}
    for j in range(4):
        for offset, side in enumerate((first, second)):
            bits = [serial[8 * k + 2 * j + offset] for k in range(len(WORDS))]
            wave[f"{side}{j}"] = steps(t, bits[0], [(edge - 2.0 * NS, bit) for edge, bit in zip(WORDS, bits)])
    return wave


@pytest.mark.parametrize("first", ["e", "o"])
def test_demux_words_in_either_interleave(first):
    t = np.arange(0.0, 30.0 * NS, 2 * PS)
    serial = prbs.prbs7(8 * len(WORDS))
    wave = demux_outputs(t, serial, first)
    assert rx_capture.demux_errors(serial, t, wave, WORDS, HALF, 56)[0] == [0]
    assert rx_capture.demux_errors(serial[5:45], t, wave, WORDS, HALF, 20)[0] == [0, 0]

    wrong = list(serial)
    wrong[17] ^= 1
    assert rx_capture.demux_errors(wrong, t, wave, WORDS, HALF, 56)[0] == [1]


@pytest.mark.parametrize("wrong, errors", [(12, [1, 0]), (33, [0, 1])])
def test_demux_errors_and_words_of_each_record(wrong, errors):
    t = np.arange(0.0, 30.0 * NS, 2 * PS)
    serial = prbs.prbs7(8 * len(WORDS))
    wave = demux_outputs(t, serial, "o")
    sent = list(serial[5:45])
    sent[wrong] ^= 1
    found, words = rx_capture.demux_errors(sent, t, wave, WORDS, HALF, 20)
    assert found == errors

    # record 0 is serial bits 5 to 24 (words 0 to 3), record 1 bits 25 to 44 (words 3 to 5)
    assert words == [WORDS[0:4], WORDS[3:6]]


def test_demux_words_must_cover_what_was_sent():
    t = np.arange(0.0, 30.0 * NS, 2 * PS)
    serial = prbs.prbs7(8 * len(WORDS))
    wave = demux_outputs(t, serial, "e")
    with pytest.raises(ValueError):
        rx_capture.demux_errors(serial + [0], t, wave, WORDS, HALF, 57)
    with pytest.raises(ValueError):
        rx_capture.demux_errors(serial, t, wave, WORDS, HALF, 20)
    with pytest.raises(ValueError):
        rx_capture.demux_errors(serial, t, wave, [WORDS[0], 31.0 * NS], HALF, 56)


# ------------------------------------------------------------------------------
# Stable window of s0..s3
# ------------------------------------------------------------------------------

def test_window_of_known_changes():
    setup, hold = rx_capture.window([0.5, 4.3, 8.6], [2.0, 6.0])
    assert setup == pytest.approx(1.5) and hold == pytest.approx(2.3)


def test_window_picks_the_worst_in_either_order():
    assert rx_capture.window([0.5, 4.3, 8.6], [6.0, 2.0]) == pytest.approx((1.5, 2.3))
    assert rx_capture.window([8.6, 4.3, 0.5], [2.0, 6.0]) == pytest.approx((1.5, 2.3))
    assert rx_capture.window([0.8, 4.0, 8.6], [2.0, 6.0]) == pytest.approx((1.2, 2.0))


def test_window_without_changes_on_a_side():
    assert rx_capture.window([], [2.0]) == (None, None)
    assert rx_capture.window([1.0], [2.0]) == (pytest.approx(1.0), None)
    assert rx_capture.window([3.0], [2.0]) == (None, pytest.approx(1.0))


@pytest.mark.parametrize("late", ["e0", "o3"])
def test_output_window_takes_the_worst_output(late):
    t = np.arange(0.0, 30.0 * NS, 2 * PS)
    wave = {}
    for name in rx_capture.OUTPUTS:
        changes = [edge + 2.1 * NS for edge in WORDS]
        if name == late:
            changes[2] += 0.2 * NS
        wave[name] = toggles(t, 0, [x for x in changes if x < t[-1]])
    setup, hold = rx_capture.output_window(t, wave, WORDS[1:], HALF)
    assert setup == pytest.approx(1.7 * NS, abs=0.01 * PS)
    assert hold == pytest.approx(2.1 * NS, abs=0.01 * PS)


def test_output_window_leaves_out_changes_beyond_a_word():
    t = np.arange(0.0, 30.0 * NS, 2 * PS)
    wave = {name: toggles(t, 0, [1.0 * NS, 29.0 * NS]) for name in rx_capture.OUTPUTS}
    setup, hold = rx_capture.output_window(t, wave, [WORDS[0], WORDS[6]], HALF)
    assert setup == pytest.approx(1.0 * NS, abs=0.01 * PS)
    assert hold == pytest.approx(3.0 * NS, abs=0.01 * PS)
    with pytest.raises(ValueError):
        rx_capture.output_window(t, wave, WORDS[2:5], HALF)


def test_output_window_needs_changing_outputs():
    t = np.arange(0.0, 30.0 * NS, 2 * PS)
    wave = {name: np.zeros_like(t) for name in rx_capture.OUTPUTS}
    with pytest.raises(ValueError):
        rx_capture.output_window(t, wave, WORDS[1:], HALF)

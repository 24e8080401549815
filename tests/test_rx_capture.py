# ==============================================================================
# test_rx_capture.py   Tests of the receive capture bench measurements
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import rx_capture    # noqa: E402
from logic_waves import steps, toggles    # noqa: E402
from dqsim import prbs    # noqa: E402

VDD  = 1.8
HALF = VDD / 2
NS   = 1e-9
PS   = 1e-12

def clocks(t, count):
    """rx_ck rising at 1 ns and every 1 ns after, rx_ck_b its complement."""
    rises = [1.0 * NS + k * NS for k in range(count)]
    falls = [r + 0.5 * NS for r in rises]
    return {"rx_ck": toggles(t, 0, rises + falls), "rx_ck_b": toggles(t, 1, rises + falls)}, rises, falls


# ------------------------------------------------------------------------------
# Supply current
# ------------------------------------------------------------------------------

def test_supply_current_from_the_measure_line():
    log = "Initial Transient Solution\n\nidd                 =  -6.355070e-04 from=  1.200000e-08 to=  1.050010e-07\n"
    assert rx_capture.supply_current(log) == pytest.approx(-6.35507e-4)


@pytest.mark.parametrize("log, error", [
    ("No. of Data Rows : 1000\n", rx_capture.SimulationError),
    ("idd = -1e-3\nidd = -2e-3\n", rx_capture.SimulationError),
    ("idd = failed\n", ValueError),
])
def test_supply_current_rejects_a_missing_or_garbled_measure(log, error):
    with pytest.raises(error):
        rx_capture.supply_current(log)


# ------------------------------------------------------------------------------
# Slicer decisions and clock to q
# ------------------------------------------------------------------------------

def test_decisions_interleave_both_slicers():
    t = np.arange(0.0, 12.0 * NS, 1 * PS)
    wave, rises, falls = clocks(t, 11)
    sent = [1, 1, 0, 1, 0, 0, 0, 1, 1, 1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0]
    wave["q_even"] = steps(t, 0, [(r + 300 * PS, bit) for r, bit in zip(rises, sent[0::2])])
    wave["q_odd"] = steps(t, 0, [(f + 300 * PS, bit) for f, bit in zip(falls, sent[1::2])])

    # the last odd decision would be read after the record ends
    assert rx_capture.decisions(t, wave, HALF) == sent[:21]


def test_decisions_read_late_in_the_cycle():
    t = np.arange(0.0, 12.0 * NS, 1 * PS)
    wave, rises, falls = clocks(t, 11)
    wave["q_even"] = steps(t, 0, [(r + 900 * PS, 1) for r in rises[:1]])
    wave["q_odd"] = np.zeros_like(t)
    assert rx_capture.decisions(t, wave, HALF)[:3] == [1, 0, 1]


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
    assert rx_capture.clock_to_q(t, wave, HALF, 0.0) == pytest.approx(
        420 * PS if slow == "q_even" else 470 * PS, abs=0.01 * PS)


def test_clock_to_q_ignores_changes_before_start():
    t = np.arange(0.0, 12.0 * NS, 1 * PS)
    wave, rises, falls = clocks(t, 11)
    even = [r + 300 * PS for r in rises]
    even[0] += 200 * PS
    wave["q_even"] = toggles(t, 0, even)
    wave["q_odd"] = toggles(t, 0, [f + 250 * PS for f in falls])
    assert rx_capture.clock_to_q(t, wave, HALF, 0.0) == pytest.approx(500 * PS, abs=0.01 * PS)
    assert rx_capture.clock_to_q(t, wave, HALF, 2.0 * NS) == pytest.approx(300 * PS, abs=0.01 * PS)


def test_clock_to_q_needs_an_output_change():
    t = np.arange(0.0, 12.0 * NS, 1 * PS)
    wave, _, _ = clocks(t, 11)
    wave["q_even"] = np.zeros_like(t)
    wave["q_odd"] = np.full_like(t, VDD)
    with pytest.raises(ValueError):
        rx_capture.clock_to_q(t, wave, HALF, 0.0)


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
    assert rx_capture.demux_errors(serial, t, wave, WORDS, HALF) == 0
    assert rx_capture.demux_errors(serial[5:40], t, wave, WORDS, HALF) == 0

    wrong = list(serial)
    wrong[17] ^= 1
    assert rx_capture.demux_errors(wrong, t, wave, WORDS, HALF) == 1


def test_demux_words_must_cover_what_was_sent():
    t = np.arange(0.0, 30.0 * NS, 2 * PS)
    serial = prbs.prbs7(8 * len(WORDS))
    wave = demux_outputs(t, serial, "e")
    with pytest.raises(ValueError):
        rx_capture.demux_errors(serial + [0], t, wave, WORDS, HALF)
    with pytest.raises(ValueError):
        rx_capture.demux_errors(serial, t, wave, [WORDS[0], 31.0 * NS], HALF)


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
    setup, hold = rx_capture.output_window(t, wave, WORDS[1:], HALF, WORDS[0])
    assert setup == pytest.approx(1.7 * NS, abs=0.01 * PS)
    assert hold == pytest.approx(2.1 * NS, abs=0.01 * PS)


def test_output_window_needs_changing_outputs():
    t = np.arange(0.0, 30.0 * NS, 2 * PS)
    wave = {name: np.zeros_like(t) for name in rx_capture.OUTPUTS}
    with pytest.raises(ValueError):
        rx_capture.output_window(t, wave, WORDS[1:], HALF, WORDS[0])

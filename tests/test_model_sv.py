# ==============================================================================
# test_model_sv.py   Known answers of the real-number lane model
# ==============================================================================

import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dqsim import prbs, waves

CASES = ROOT / "tests" / "cases"
PARAMS = CASES / "model_params.txt"
SOURCES = [ROOT / "model" / "dq_model_pkg.sv", ROOT / "model" / "dq_lane_model.sv",
           CASES / "tb_model_case.sv"]

# Far-pad levels of the case parameters by legs, pulling up and down
UP = {5: 1.35, 6: 1.40, 7: 1.45, 8: 1.50, 9: 1.55, 10: 1.60}
DOWN = {5: 0.45, 6: 0.40, 7: 0.35, 8: 0.30, 9: 0.25, 10: 0.20}

# Word w leaves on the CK250 edge at 1000 + 4000 w ps and bit j of it 5000 +
# 500 j ps later, and the step reaches the far pad 1000 ps after that.
MID_BIT_PS = 1000 + 5000 + 1000 + 250
VTT = 0.9


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model_case")
    # Unoptimised C++ builds a third faster, and these runs are short.
    command = ["verilator", "--binary", "--timing", "-j", "1", "-CFLAGS", "-O0", "--top-module", "tb_model_case",
               "-Mdir", str(folder / "obj")] + [str(path) for path in SOURCES]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-3000:] + done.stderr[-3000:]
    return folder / "obj" / "Vtb_model_case"


def run(binary, folder, *plusargs, params=PARAMS):
    args = [str(binary)] + ([f"+params={params}"] if params else []) + list(plusargs)
    return subprocess.run(args, cwd=folder, capture_output=True, text=True)


def far_pad(binary, folder, serial, *plusargs):
    bits = folder / "bits.txt"
    wave = folder / "wave.txt"
    bits.write_text("".join(str(bit) for bit in serial) + "\n")
    done = run(binary, folder, "+case=far", f"+bits={bits}", f"+words={len(serial) // 8 + 2}",
               f"+wave={wave}", *plusargs)
    assert done.returncode == 0, done.stdout + done.stderr
    data = waves.read_wrdata(wave, ["v(dq)"])
    return data["t"], data["v(dq)"]


def mid_bits(t, v, count):
    return waves.sample(t, v, [(MID_BIT_PS + 500 * n) * 1e-12 for n in range(count)])


# ------------------------------------------------------------------------------
# Driver and channel
# ------------------------------------------------------------------------------

def test_each_tap_adds_its_legs(binary, tmp_path):
    serial = [0] * 8 + [0, 0, 1, 1, 0, 0, 0, 0] + [0, 0, 0, 1, 0, 0, 0, 0] + [0] * 8
    t, v = far_pad(binary, tmp_path, serial)
    expected = ([DOWN[5]] * 9 + [DOWN[6], UP[9], UP[7], DOWN[9], DOWN[6], DOWN[5], DOWN[5]]
                + [DOWN[5], DOWN[5], DOWN[6], UP[10], DOWN[8], DOWN[6], DOWN[5], DOWN[5]])
    assert mid_bits(t, v, 24) == pytest.approx(expected, abs=1e-6)


def test_main_only_fires_a1_alone(binary, tmp_path):
    serial = [0] * 8 + [0, 0, 1, 1, 0, 0, 0, 0] + [0, 0, 0, 1, 0, 0, 0, 0] + [0] * 8
    t, v = far_pad(binary, tmp_path, serial, "+main_only")
    expected = [UP[5] if bit else DOWN[5] for bit in serial[:24]]
    assert mid_bits(t, v, 24) == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("code, final", [(20, 0.55), (30, 0.55 + 0.05 * 5 / 11), (40, 0.6)])
def test_far_pad_follows_the_termination_code(binary, tmp_path, code, final):
    serial = [0] * 8 + [0, 0, 1, 1, 0, 0, 0, 0] + [0, 0, 0, 1, 0, 0, 0, 0] + [0] * 8
    nominal = mid_bits(*far_pad(binary, tmp_path, serial), 24)
    t, v = far_pad(binary, tmp_path, serial, f"+term_code={code}")
    # code 0 holds the 0.5 step; 55 ohm at code 30 lies 5/11 of the conductance from code 20 to 40
    assert mid_bits(t, v, 24) == pytest.approx([VTT + (level - VTT) * final / 0.5 for level in nominal], abs=1e-6)


def test_pad_rests_at_vtt_before_the_first_launch(binary, tmp_path):
    t, v = far_pad(binary, tmp_path, [0] * 8 + [1] * 8 + [0] * 8)
    assert waves.sample(t, v, [6.5e-9]) == pytest.approx([0.9], abs=1e-9)
    # the first bit reaches the far pad over 900 to 1000 ps of its step
    assert waves.sample(t, v, [(6000 + 950) * 1e-12, (6000 + 1000) * 1e-12]) == \
        pytest.approx([0.675, 0.45], abs=1e-6)


# ------------------------------------------------------------------------------
# Calibration comparator
# ------------------------------------------------------------------------------

def calibration(binary, folder, *plusargs, params=PARAMS):
    done = run(binary, folder, "+case=cal", *plusargs, params=params)
    assert done.returncode == 0, done.stdout + done.stderr
    rows = [line.split()[1:] for line in done.stdout.splitlines() if line.startswith("cal ")]
    table = {(int(swap), int(code)): int(out) for swap, code, out in rows}
    assert len(table) == 128
    return table


def test_calibration_flips_at_the_balance_code(binary, tmp_path):
    table = calibration(binary, tmp_path)
    # the replica is 200 ohm at code 40, and the 3 mV offset takes its sign from cal_swap
    assert [code for code in range(64) if table[(0, code)]] == list(range(40))
    assert [code for code in range(64) if table[(1, code)]] == list(range(41, 64))


@pytest.mark.parametrize("zq_ohm", ["0", "2000"])
def test_calibration_constant_without_zq(binary, tmp_path, zq_ohm):
    table = calibration(binary, tmp_path, f"+zq_ohm={zq_ohm}")
    for swap in (0, 1):
        assert len({table[(swap, code)] for code in range(64)}) == 1


# ------------------------------------------------------------------------------
# Strobe, slicers, divider and demux
# ------------------------------------------------------------------------------

def received(binary, folder, serial, *plusargs, params=PARAMS):
    bits = folder / "bits.txt"
    bits.write_text("".join(str(bit) for bit in serial) + "\n")
    done = run(binary, folder, "+case=rx", f"+bits={bits}", f"+words={len(serial) // 8}", *plusargs, params=params)
    assert done.returncode == 0, done.stdout + done.stderr
    # the DQS scan's skipped grid points must never miss their error bound
    assert "DQS estimate" not in done.stdout + done.stderr
    words = [line.split()[2] for line in done.stdout.splitlines() if line.startswith("rx ")]
    assert len(words) > 20
    # rx_data[0] is the first bit of a word
    return [int(word[7 - j]) for word in words[4:] for j in range(8)]


def received_words(binary, folder, serial, *plusargs, params=PARAMS):
    """(time in ps, word) of every received word."""
    bits = folder / "bits.txt"
    bits.write_text("".join(str(bit) for bit in serial) + "\n")
    done = run(binary, folder, "+case=rx", f"+bits={bits}", f"+words={len(serial) // 8}", *plusargs, params=params)
    assert done.returncode == 0, done.stdout + done.stderr
    return [(float(line.split()[3]), line.split()[2]) for line in done.stdout.splitlines() if line.startswith("rx ")]


def best_lag(sent, got):
    """Bits by which got trails sent, found from a window of 120 received bits."""
    window = got[8:128]
    for shift in range(len(sent) - len(window)):
        if sent[shift:shift + len(window)] == window:
            return 8 - shift
    return None


SERIAL = prbs.prbs7(127 * 3)[:376]


def test_receiver_returns_the_bits_in_order(binary, tmp_path):
    got = received(binary, tmp_path, SERIAL)
    lag = best_lag(SERIAL, got)
    assert lag is not None
    first = max(lag, 0)
    last = min(len(got), len(SERIAL) + lag) - 16
    assert last - first > 150
    assert got[first:last] == SERIAL[first - lag:last - lag]


def test_slip_moves_the_word_by_its_bits(binary, tmp_path):
    lag = best_lag(SERIAL, received(binary, tmp_path, SERIAL))
    slipped = best_lag(SERIAL, received(binary, tmp_path, SERIAL, "+rx_slip_bits=5"))
    assert lag is not None and slipped is not None
    assert slipped - lag == 5


def test_offset_past_the_swing_reads_zeros(binary, tmp_path):
    got = received(binary, tmp_path, SERIAL, "+slicer_offset_mv=1000")
    assert not any(got)


def test_odd_slicer_follows_the_falling_edge_table(binary, tmp_path):
    # Samples sit 1200 ps into each bit's far-pad window, and the falling
    # table 320 ps later moves each odd sample into the next bit, which the
    # next even sample also reads, while the even samples stay.
    nominal = received(binary, tmp_path, SERIAL)
    late = edited(tmp_path, lambda lines: [
        "strobe_fall_ps " + " ".join(str(1320 + 5 * code) for code in range(64)) if line.startswith("strobe_fall_ps")
        else line for line in lines])
    got = received(binary, tmp_path, SERIAL, params=late)
    assert len(got) == len(nominal)
    assert got[0::2] == nominal[0::2]
    assert got[1:-1:2] == nominal[2::2]
    assert got[1::2] != nominal[1::2]


def vref_jump(tmp_path, tau_ps):
    """Parameters whose code 31 lies above every level, settling with tau_ps."""
    return edited(tmp_path, lambda lines: [
        line.rsplit(" ", 1)[0] + " 2.0" if line.startswith("vref_v") else
        f"vref_tau_ps {tau_ps}" if line.startswith("vref_tau_ps") else line for line in lines])


# Reception starts at 65 ns, and a word arrives about 5 ns after its last sample.
JUMP_PS = 110000.0


def ones_between(words, start, stop):
    return sum(word.count("1") for at, word in words if start <= at < stop)


def test_vref_at_once_and_never(binary, tmp_path):
    nominal = received_words(binary, tmp_path, SERIAL)
    at_once = received_words(binary, tmp_path, SERIAL, f"+vref_at_ps={JUMP_PS}", params=vref_jump(tmp_path, 1))
    never = received_words(binary, tmp_path, SERIAL, f"+vref_at_ps={JUMP_PS}", params=vref_jump(tmp_path, 1e15))
    assert never == nominal
    assert ones_between(at_once, 0, JUMP_PS) > 30
    assert ones_between(at_once, JUMP_PS + 6000, 1e12) == 0


def test_vref_settles_with_its_time_constant(binary, tmp_path):
    # From 0.888 V toward 2.0 V with 20 ns, Vref passes the 1.35 V of the
    # weakest one 10.7 ns after the jump and the 1.6 V of the strongest 20.5 ns
    # after it, and with 40 ns twice as late.
    words = received_words(binary, tmp_path, SERIAL, f"+vref_at_ps={JUMP_PS}", params=vref_jump(tmp_path, 20000))
    assert ones_between(words, JUMP_PS + 10000, JUMP_PS + 20000) > 0
    assert ones_between(words, JUMP_PS + 30000, 1e12) == 0
    slow = received_words(binary, tmp_path, SERIAL, f"+vref_at_ps={JUMP_PS}", params=vref_jump(tmp_path, 40000))
    assert ones_between(slow, JUMP_PS + 30000, 1e12) > 0


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def edited(folder, change):
    lines = PARAMS.read_text().splitlines()
    path = folder / "params.txt"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


def repeat_line(lines):
    return lines + [line for line in lines if line.startswith("vtt")]


BAD_FILES = {
    "twice": repeat_line,
    "codes": lambda lines: [line.replace("0 20 40", "20 0 40") if line.startswith("step_codes") else line
                            for line in lines],
    "length": lambda lines: [line + " 0.6" if line.startswith("step_upper") else line for line in lines],
    "count": lambda lines: [line.rsplit(" ", 1)[0] if line.startswith("vref_v") else line for line in lines],
    "number": lambda lines: [line + "x" if line.startswith("aperture_ps") else line for line in lines],
    "missing": lambda lines: [line for line in lines if not line.startswith("tx_latency_ps")],
    "extra": lambda lines: lines + ["spare 1"],
    "empty": lambda lines: [],
}


@pytest.mark.parametrize("name", sorted(BAD_FILES))
def test_bad_parameter_file_stops_the_run(binary, tmp_path, name):
    path = edited(tmp_path, BAD_FILES[name])
    done = run(binary, tmp_path, "+case=cal", params=path)
    assert done.returncode != 0
    assert "cal " not in done.stdout


def test_parameters_in_any_order_run(binary, tmp_path):
    path = edited(tmp_path, lambda lines: lines[::-1])
    assert calibration(binary, tmp_path, params=path) == calibration(binary, tmp_path)


def test_missing_parameter_file_stops_the_run(binary, tmp_path):
    assert run(binary, tmp_path, "+case=cal", params=tmp_path / "none.txt").returncode != 0
    assert run(binary, tmp_path, "+case=cal", params=None).returncode != 0

# ==============================================================================
# test_prbs.py   Tests of the PRBS source and bit alignment
# ==============================================================================

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dqsim.prbs import align, prbs, prbs7


# ------------------------------------------------------------------------------
# Patterns
# ------------------------------------------------------------------------------

def test_prbs7_first_bits():
    assert "".join(map(str, prbs7(16))) == "1111111000000100"


def test_prbs7_period_and_balance():
    bits = prbs7(3 * 127)
    assert bits[:127] == bits[127:254] == bits[254:]
    assert sum(bits[:127]) == 64
    assert all(bits[:127] != bits[shift:shift + 127] for shift in range(1, 127))


def test_prbs7_longest_runs():
    text = "".join(map(str, prbs7(127) * 2))
    assert "1" * 7 in text and "1" * 8 not in text
    assert "0" * 6 in text and "0" * 7 not in text


def test_prbs15_period():
    bits = prbs(15, 32767 + 100)
    assert sum(bits[:32767]) == 16384
    assert bits[:100] == bits[32767:]


def test_prbs_state_sets_start():
    assert prbs7(20, state=0x7F) == prbs7(20)
    assert prbs7(20, state=0x01) != prbs7(20)


@pytest.mark.parametrize("order, state", [(9, None), (7, 0), (7, 0x80)])
def test_bad_prbs_raises(order, state):
    with pytest.raises(ValueError):
        prbs(order, 10, state)


# ------------------------------------------------------------------------------
# Alignment
# ------------------------------------------------------------------------------

SENT = prbs7(127)


def test_align_shifted_copy():
    got = [0, 1, 1] + SENT + [1, 0]
    assert align(SENT, got, range(6)) == (0, 3, 127)


def test_align_planted_errors():
    got = [1, 0] + SENT + [0]
    got[2 + 40] ^= 1
    got[2 + 99] ^= 1
    assert align(SENT, got, range(4)) == (2, 2, 127)


def test_align_fewest_errors_in_either_order():
    got = SENT + SENT[:10]
    assert align(SENT, got, [5, 0, 127 - 1]) == (0, 0, 127)
    assert align(SENT, got, [0, 5]) == (0, 0, 127)


def test_align_skips_lags_without_partner():
    got = [0] + SENT
    assert align(SENT, got, [-1, 1, 2]) == (0, 1, 127)


@pytest.mark.parametrize("sent, got, lags", [
    (SENT, SENT, [1, 2]),
    (SENT, SENT, []),
    ([], SENT, [0]),
    (SENT, [2] + SENT[1:], [0]),
])
def test_align_bad_inputs_raise(sent, got, lags):
    with pytest.raises(ValueError):
        align(sent, got, lags)

# ==============================================================================
# test_logic.py   Tests of the logic bench's parsing and selection
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import logic    # noqa: E402

CASES = ROOT / "tests" / "cases"


# ------------------------------------------------------------------------------
# Case lines
# ------------------------------------------------------------------------------

def test_case_line_from_a_simulation_log():
    passed, figures, why = logic.parse_case("train_tt", (CASES / "logic_train_tt.log").read_text())
    assert passed
    assert figures["train_clocks"] == 44345
    assert figures["status"] == 1
    assert (figures["term"], figures["vref"], figures["delay"]) == (28, 14, 21)
    assert figures["prbs_errors"] == 65535
    assert figures["sent"] == figures["received"] == 271
    assert why == ""


def test_failed_case_keeps_its_reason_and_signed_figures():
    output = "case zq_2k FAIL train_clocks=-1 status=8 no calibration time-out alone\n"
    passed, figures, why = logic.parse_case("zq_2k", output)
    assert not passed
    assert figures == {"train_clocks": -1, "status": 8}
    assert why == "no calibration time-out alone"


@pytest.mark.parametrize("output", [
    "",
    "- Verilator: $finish at 352us\n",
    "case train_tt pass train_clocks=43629\ncase train_tt pass train_clocks=43629\n",
    "case train_tt maybe train_clocks=43629\n",
    "case train_tt pass train_clocks=4x3629\n",
    "case slip_3 pass train_clocks=43629\n",
])
def test_missing_garbled_or_foreign_case_lines_fail(output):
    with pytest.raises(logic.BenchError):
        logic.parse_case("train_tt", output)


# ------------------------------------------------------------------------------
# Reset test
# ------------------------------------------------------------------------------

def test_reset_unknowns_counted():
    output = "unknown after reset: tx_data\nunknown after reset: odt_en\nreset_unknowns = 2\n$finish called\n"
    assert logic.parse_reset(output) == 2


@pytest.mark.parametrize("output", ["", "reset_unknowns = \n", "reset_unknowns = 0\nreset_unknowns = 0\n",
                                    "reset_unknowns = x\n"])
def test_reset_output_missing_or_garbled_fails(output):
    with pytest.raises(logic.BenchError):
        logic.parse_reset(output)


# ------------------------------------------------------------------------------
# Late sender
# ------------------------------------------------------------------------------

def results(late, base):
    return {"late_sender": [True, {"vref": late[0], "delay": late[1]}, ""],
            "train_tt": [True, {"vref": base[0], "delay": base[1]}, ""]}


@pytest.mark.parametrize("late, base", [((15, 36), (15, 33)), ((15, 30), (15, 33)),
                                        ((18, 33), (15, 33)), ((12, 33), (15, 33))])
def test_late_sender_moved_three_codes_fails_either_way(late, base):
    centred, why = logic.late_sender_centred(results(late, base))
    assert not centred and "train_tt" in why


@pytest.mark.parametrize("late, base", [((15, 35), (15, 33)), ((13, 31), (15, 33))])
def test_late_sender_within_two_codes_passes(late, base):
    assert logic.late_sender_centred(results(late, base)) == (True, "")


def test_late_sender_without_train_tt_fails():
    late_only = {"late_sender": [True, {"vref": 15, "delay": 33}, ""]}
    centred, why = logic.late_sender_centred(late_only)
    assert not centred and "train_tt" in why


# ------------------------------------------------------------------------------
# Case list and selection
# ------------------------------------------------------------------------------

def test_every_case_of_the_bench_is_listed_once():
    names = [name for name, _, _ in logic.cases()]
    assert len(names) == len(set(names)) == 44
    assert {f"train_{corner}" for corner in logic.CORNERS} <= set(names)
    assert sum(name.startswith("strobe_") for name in names) == 12
    assert {f"slip_{bits}" for bits in range(1, 16)} <= set(names)
    assert set(logic.ZQ_CASES) <= set(names)


def test_no_name_selects_every_case():
    assert logic.select([]) == logic.cases()


def test_selection_keeps_the_bench_order():
    chosen = logic.select(["silent_sender", "train_tt"])
    assert [name for name, _, _ in chosen] == ["train_tt", "silent_sender"]


@pytest.mark.parametrize("names", [["silent_senders"], ["late_sender"], ["train_tt", ""]])
def test_unknown_or_incomplete_selection_fails(names):
    with pytest.raises(logic.BenchError):
        logic.select(names)


# ------------------------------------------------------------------------------
# CPU reading
# ------------------------------------------------------------------------------

def test_child_cpu_counted_once():
    burn = "import time\nwhile time.process_time() < 0.3: pass\n"
    before = logic.children_cpu()
    subprocess.run([sys.executable, "-c", burn], check=True)
    assert 0.3 <= logic.children_cpu() - before < 0.55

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
    assert len(names) == len(set(names)) == 55
    assert {f"train_{corner}" for corner in logic.CORNERS} <= set(names)
    assert sum(name.startswith("strobe_") for name in names) == 12
    assert {f"slip_{bits}" for bits in range(1, 16)} <= set(names)
    assert set(logic.ZQ_CASES) <= set(names)
    assert sum(name.startswith("cal_offset_") for name in names) == 2 * len(logic.CAL_CORNERS) == 10


def test_checks_are_named_once_across_the_bench():
    checks = [check for names in logic.CHECKS.values() for check in names]
    names = [name for name, _, _ in logic.cases()]
    assert len(set(checks)) == len(checks)
    assert not set(checks) & set(names)
    assert set(logic.CHECKS) <= set(names)


def test_every_trained_corner_and_strobe_shift_is_swept():
    swept = {name for name, _, plusargs in logic.cases() if "+sweep" in plusargs}
    assert swept == {f"train_{corner}" for corner in logic.CORNERS} | \
        {name for name, _, _ in logic.cases() if name.startswith("strobe_")}


def test_no_name_selects_every_case():
    assert logic.select([]) == logic.cases()


def test_selection_keeps_the_bench_order():
    chosen = logic.select(["silent_sender", "train_tt"])
    assert [name for name, _, _ in chosen] == ["train_tt", "silent_sender"]


@pytest.mark.parametrize("names", [["silent_senders"], ["late_sender"], ["train_tt", ""], ["turnaround"]])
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


# ------------------------------------------------------------------------------
# Checks reported by one run
# ------------------------------------------------------------------------------

TRAIN_TT = ["train_tt", "refused_calibration", "refused_search", "refused_codes", "refused_alignment",
            "prbs_none", "prbs_1", "prbs_5", "prbs_100", "errors_cleared"]


def test_checks_of_a_run_from_its_log():
    found = logic.parse_checks(TRAIN_TT, (CASES / "logic_train_tt_checks.log").read_text())
    assert set(found) == set(TRAIN_TT)
    assert found["prbs_100"] == (True, {"errors": 100, "again": 100}, "")
    assert found["refused_codes"][1] == {"term_moved": 0, "delay_moved": 0, "status": 96}
    assert found["train_tt"][1]["delay"] == 61 and found["train_tt"][1]["status"] == 65


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("case prbs_5 pass errors=5 again=5\n", ""),
    lambda text: text + "case prbs_5 pass errors=5 again=5\n",
    lambda text: text + "case prbs_7 pass errors=7 again=7\n",
    lambda text: text.replace("errors=5 again=5", "errors=five again=5"),
])
def test_missing_doubled_foreign_or_garbled_check_fails(edit):
    text = edit((CASES / "logic_train_tt_checks.log").read_text())
    with pytest.raises(logic.BenchError):
        logic.parse_checks(TRAIN_TT, text)


def test_sweep_line_read_by_code():
    errors = logic.parse_sweep("train_tt", (CASES / "logic_train_tt_checks.log").read_text())
    assert len(errors) == 64
    assert errors[36] == 0 and errors[37:42] == [2, 50, 73, 56, 9] and errors[42] == 0


@pytest.mark.parametrize("text", [
    "",
    "sweep train_tt " + " ".join(["0"] * 63) + "\n",
    "sweep train_ff " + " ".join(["0"] * 64) + "\n",
    ("sweep train_tt " + " ".join(["0"] * 64) + "\n") * 2,
])
def test_short_foreign_doubled_or_missing_sweep_fails(text):
    with pytest.raises(logic.BenchError):
        logic.parse_sweep("train_tt", text)


# ------------------------------------------------------------------------------
# Parameter sets
# ------------------------------------------------------------------------------

PARAMS = CASES / "logic_params.txt"


def test_set_read_by_key(monkeypatch):
    monkeypatch.setattr(logic, "params_path", lambda corner: PARAMS)
    params = logic.read_set("test")
    assert params["vdd"] == 1.8 and params["cal_sigma_mv"] == 2.5
    assert len(params["rep_ohm"]) == 64 and params["rep_ohm"][50] == 201
    assert params["strobe_fall_ps"] == params["strobe_path_ps"]


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("cal_sigma_mv      2.5\n", ""),
    lambda text: text + "cal_sigma_mv 3.0\n",
    lambda text: text.replace("cal_sigma_mv      2.5", "cal_sigma_mv      2.5mV"),
    lambda text: text.replace("cal_sigma_mv      2.5", "cal_sigma_mv"),
    lambda text: text.replace("strobe_fall_ps", "strobe_falling_ps"),
])
def test_missing_doubled_or_garbled_key_fails(tmp_path, monkeypatch, edit):
    path = tmp_path / "params.txt"
    path.write_text(edit(PARAMS.read_text()))
    monkeypatch.setattr(logic, "params_path", lambda corner: path)
    with pytest.raises(logic.BenchError):
        logic.read_set("test")


def test_sigmas_resolved_from_the_set_and_missing_sigma_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "params_path", lambda corner: PARAMS)
    assert logic.resolve("test", ["+cal_sigmas=3", "+expect=calibrated"], {}) == \
        ["+cal_extra_mv=7.5000", "+expect=calibrated"]
    assert logic.resolve("test", ["+cal_sigmas=-3"], {}) == ["+cal_extra_mv=-7.5000"]
    path = tmp_path / "params.txt"
    path.write_text(PARAMS.read_text().replace("cal_sigma_mv      2.5\n", ""))
    monkeypatch.setattr(logic, "params_path", lambda corner: path)
    with pytest.raises(logic.BenchError):
        logic.resolve("test", ["+cal_sigmas=3"], {})


def test_trained_codes_taken_from_an_earlier_training():
    results = {"train_tt": [False, {"status": 65, "vref": 14, "delay": 62}, "trained off centre"]}
    assert logic.resolve("tt", ["+rx_slip_bits=3", "+trained=train_tt"], results) == \
        ["+rx_slip_bits=3", "+trained_vref=14", "+trained_delay=62"]


@pytest.mark.parametrize("results", [
    {},
    {"train_tt": [False, {"status": 2, "vref": 15, "delay": 0}, "no calibration"]},
    {"train_tt": [False, {}, "simulation exit 1"]},
])
def test_no_trained_codes_fails(results):
    with pytest.raises(logic.BenchError):
        logic.resolve("tt", ["+trained=train_tt"], results)


def test_case_taking_codes_needs_its_training_selected():
    with pytest.raises(logic.BenchError):
        logic.select(["slip_3"])
    assert [name for name, _, _ in logic.select(["slip_3", "train_tt"])] == ["train_tt", "slip_3"]


def test_strobe_table_is_the_mean_of_both_edges():
    rising = [1000.0 + 10 * code for code in range(64)]
    falling = [1020.0 + 10 * code for code in range(64)]
    assert logic.strobe_table({"strobe_path_ps": rising, "strobe_fall_ps": falling})[5] == 1060.0
    assert logic.strobe_table({"strobe_path_ps": falling, "strobe_fall_ps": rising})[5] == 1060.0
    with pytest.raises(logic.BenchError):
        logic.strobe_table({"strobe_path_ps": rising[:63], "strobe_fall_ps": falling})
    with pytest.raises(logic.BenchError):
        logic.strobe_table({"strobe_path_ps": rising, "strobe_fall_ps": falling[:63]})
    with pytest.raises(KeyError):
        logic.strobe_table({"strobe_path_ps": rising})


# ------------------------------------------------------------------------------
# Centring
# ------------------------------------------------------------------------------

# 10 ps a code from 1000 ps, so 50 codes make one UI and codes 50 to 63 repeat
# the phases of codes 0 to 13.
TABLE = [1000.0 + 10 * code for code in range(64)]


def failing(*codes):
    return [5 if code in codes else 0 for code in range(64)]


@pytest.mark.parametrize("trained, offset", [(47, 0.0), (44, -0.06), (50, 0.06), (0, 0.06)])
def test_eye_across_the_wrap_is_centred_whole(trained, offset):
    # failing phases 200 to 240 ps, so the eye runs from 250 ps to 190 ps a UI later
    phase, centre, found = logic.centring(failing(20, 21, 22, 23, 24), TABLE, trained, 500.0)
    assert centre == pytest.approx(0.94)
    assert found == pytest.approx(offset)
    assert phase == pytest.approx((10 * trained % 500) / 500)


@pytest.mark.parametrize("trained, offset", [(26, 0.0), (29, 0.06), (23, -0.06)])
def test_eye_inside_one_ui_is_centred(trained, offset):
    # failing phases 0 to 40 ps and 480 to 490 ps, passing 50 to 470 ps
    errors = failing(0, 1, 2, 3, 4, 48, 49, 50, 51, 52, 53, 54)
    _, centre, found = logic.centring(errors, TABLE, trained, 500.0)
    assert centre == pytest.approx(0.52)
    assert found == pytest.approx(offset)


@pytest.mark.parametrize("codes, centre", [
    ((10, 11, 12, 30, 31, 32, 60, 61, 62), 460.0),    # shorter run first in phase
    ((10, 11, 12, 20, 21, 22, 60, 61, 62), 410.0),    # longer run first
])
def test_longer_passing_run_is_taken_in_either_order(codes, centre):
    _, found, _ = logic.centring(failing(*codes), TABLE, 0, 500.0)
    assert found == pytest.approx(centre / 500.0)


@pytest.mark.parametrize("errors, table, trained", [
    ([0] * 64, TABLE, 10),
    ([3] * 64, TABLE, 10),
    (failing(20), TABLE[:63], 10),
    (failing(20), TABLE, 64),
])
def test_eye_without_edge_or_pass_or_with_mismatched_inputs_fails(errors, table, trained):
    with pytest.raises(ValueError):
        logic.centring(errors, table, trained, 500.0)


# ------------------------------------------------------------------------------
# Calibration reference
# ------------------------------------------------------------------------------

# The replica falls 2 ohm a code from 301 ohm, so it passes 200 ohm between
# codes 50 and 51.
REPLICA = [301.0 - 2 * code for code in range(64)]


@pytest.mark.parametrize("offset_mv, expected", [
    (0.0, (51, False)),
    (5.0, (51, False)),       # flips at 49 and 53
    (20.0, (51, False)),      # flips at 42 and 60
    (25.0, (51, False)),      # flips at 39 and 62
    (31.0, (50, True)),       # flips at 36, and past 63 clamped at 64
    (-32.0, (50, True)),      # clamped at 64, and flips at 36
])
def test_calibrated_code_and_clamp(offset_mv, expected):
    assert logic.calibration(REPLICA, 1.8, 0.9, 200.0, offset_mv) == expected


@pytest.mark.parametrize("zq_ohm, offset_mv", [(0.0, 0.0), (2000.0, 0.0), (20.0, 0.0), (200.0, 100.0)])
def test_no_flip_in_either_pass_is_a_time_out(zq_ohm, offset_mv):
    assert logic.calibration(REPLICA, 1.8, 0.9, zq_ohm, offset_mv) is None


# ------------------------------------------------------------------------------
# Judgement against the parameter sets
# ------------------------------------------------------------------------------

@pytest.fixture
def test_set(monkeypatch):
    monkeypatch.setattr(logic, "params_path", lambda corner: PARAMS)


def sweep_output(name, errors):
    return f"sweep {name} " + " ".join(str(count) for count in errors) + "\n"


@pytest.mark.parametrize("delay, passed", [(47, True), (45, True), (44, False), (50, False)])
def test_swept_case_judged_on_its_centre(test_set, delay, passed):
    output = sweep_output("train_test", failing(20, 21, 22, 23, 24))
    result, figures, why = logic.judge("train_test", "test", ["+sweep"], {"delay": delay}, output)
    assert result == passed
    assert figures["centre_ui"] == 0.94 and figures["passing_codes"] == 59
    assert passed or "from the centre" in why


@pytest.mark.parametrize("extra, term, clamped, expected, passed", [
    ("5.0", 51, 0, 51, True), ("5.0", 50, 0, 51, False), ("5.0", 51, 1, 51, False), ("31.0", 50, 0, 50, False),
])
def test_calibration_case_judged_on_the_reference(test_set, extra, term, clamped, expected, passed):
    result, figures, why = logic.judge("cal_offset_plus_test", "test",
                                       ["+expect=calibrated", f"+cal_extra_mv={extra}"],
                                       {"term": term, "clamped": clamped}, "")
    assert result == passed
    assert figures["expected"] == expected and figures["offset_mv"] == float(extra)
    assert passed or why


@pytest.mark.parametrize("old, term, passed", [(56, 51, True), (51, 51, False), (56, 50, False)])
def test_calibration_alone_must_move_to_the_new_tables_code(test_set, old, term, passed):
    result, _, _ = logic.judge("cal_only_test", "test", [], {"old": old, "term": term, "clamped": 0}, "")
    assert result == passed


def test_centre_figure_withheld_when_a_swept_case_is_unmeasured():
    chosen = [("train_a", "tt", ["+sweep"]), ("train_b", "tt", ["+sweep"]), ("zq", "tt", [])]
    results = {"train_a": [True, {"offset_ui": -0.03}, ""], "train_b": [True, {"offset_ui": 0.01}, ""],
               "zq": [True, {}, ""]}
    assert logic.centre_offsets(chosen, results) == [0.03, 0.01]
    results["train_b"] = [False, {}, "training did not end"]
    assert logic.centre_offsets(chosen, results) == []

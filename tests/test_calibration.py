# ==============================================================================
# test_calibration.py   Tests of the termination calibration bench
# ==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import calibration    # noqa: E402
from dqsim import characterise    # noqa: E402

CASES = ROOT / "tests" / "cases"
COMMITTED = CASES / "model_params.txt"
VDD = 1.7

# rx_term falls 0.5 ohm a code from 70 ohm, and the replica 2 ohm a code from
# 261 ohm, so code 31 is the first whose replica lies below the 200 ohm of ZQ.
TABLE   = {code: (70.0 - 0.5 * code, 0.0, 0.0) for code in range(64)}
REPLICA = {code: 261.0 - 2.0 * code for code in range(64)}
TAPS    = {code: 0.5 + 0.01 * code for code in range(32)}


def committed():
    return characterise.read_params(COMMITTED)


def written(folder, replica=REPLICA, offset_mv=0.0):
    params = calibration.calibration_params(committed(), "case", VDD, TABLE, TAPS, replica, offset_mv)
    path = folder / "params.txt"
    characterise.write_params(path, params)
    return path


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def test_simulated_tables_replace_the_committed_ones():
    params = calibration.calibration_params(committed(), "case", VDD, TABLE, TAPS, REPLICA, -1.25)
    assert params["vdd"] == VDD and params["vtt"] == pytest.approx(VDD / 2)
    assert params["term_ohm"][0] == 70.0 and params["term_ohm"][63] == pytest.approx(38.5)
    assert params["rep_ohm"][31] == 199.0
    assert params["vref_v"][31] == pytest.approx(0.81)
    assert params["cal_offset_mv"] == -1.25
    assert params["cal_sigma_mv"] == committed()["cal_sigma_mv"]
    assert params["tx_latency_ps"] == committed()["tx_latency_ps"]
    assert params["step"] == committed()["step"]


def test_parameter_file_reads_back(tmp_path):
    params = characterise.read_params(written(tmp_path))
    assert params["rep_ohm"][30] == pytest.approx(201.0)
    assert params["vdd"] == pytest.approx(VDD)


def test_committed_set_of_another_corner_fails():
    with pytest.raises(ValueError):
        calibration.calibration_params(committed(), "tt", VDD, TABLE, TAPS, REPLICA, 0.0)


@pytest.mark.parametrize("table, taps, replica", [
    ({code: TABLE[code] for code in range(63)}, TAPS, REPLICA),
    (TABLE, TAPS, {code: REPLICA[code] for code in range(1, 64)}),
    (TABLE, {code: TAPS[code] for code in range(31)}, REPLICA),
    (TABLE, TAPS, None),
])
def test_short_or_missing_table_fails(table, taps, replica):
    with pytest.raises(ValueError):
        calibration.calibration_params(committed(), "case", VDD, table, taps, replica, 0.0)


def test_missing_committed_set_fails(tmp_path):
    with pytest.raises(ValueError):
        characterise.read_params(tmp_path / "absent.txt")


# ------------------------------------------------------------------------------
# Status word
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("status, calibrated", [
    (0b100000, True),
    (0b010000, False),      # still calibrating
    (0b000010, False),      # calibration time-out
    (0b100010, False),
    (0b000000, False),
    (0b110000, True),       # alignment follows a finished calibration
])
def test_status_word(status, calibrated):
    assert calibration.model.calibration_finished(status) is calibrated


def test_figures_at_the_code_follow_a_finished_calibration():
    found = calibration.figures({"status": 0b100000, "calibration_clocks": 352, "term_code": 31}, TABLE)
    assert dict(found) == {"calibrated": 1, "cal_status": 0b100000, "calibration_clocks": 352,
                           "term_code": 31, "term_ohm": 54.5}


@pytest.mark.parametrize("status", [0b000010, 0b100010, 0b010000, 0b000000])
def test_calibration_time_out_prints_no_term_ohm(status):
    found = dict(calibration.figures({"status": status, "calibration_clocks": 4096, "term_code": 32}, TABLE))
    assert "term_ohm" not in found and "term_code" not in found
    assert found["calibrated"] == 0 and found["cal_status"] == status


def test_finished_calibration_outside_the_table_fails():
    with pytest.raises(calibration.SimulationError):
        calibration.figures({"status": 0b100000, "calibration_clocks": 352, "term_code": 64}, TABLE)


# ------------------------------------------------------------------------------
# Calibration run of the logic on the model
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    return calibration.build(tmp_path_factory.mktemp("calibration"))


def test_calibration_finds_the_first_code_below_zq(binary, tmp_path):
    found = calibration.calibrate(tmp_path, binary, written(tmp_path))
    assert calibration.model.calibration_finished(found["status"])
    assert found["term_code"] == 31


def test_swapped_pass_cancels_comparator_offset(binary, tmp_path):
    # 3 mV moves each pass's flip one code, in opposite directions
    found = calibration.calibrate(tmp_path, binary, written(tmp_path, offset_mv=3.0))
    assert calibration.model.calibration_finished(found["status"])
    assert found["term_code"] == 31


def test_replica_that_never_reaches_zq_times_out(binary, tmp_path):
    high = {code: 300.0 - code for code in range(64)}
    found = calibration.calibrate(tmp_path, binary, written(tmp_path, replica=high))
    assert not calibration.model.calibration_finished(found["status"])
    assert found["status"] & 0b10


def test_missing_parameter_file_fails(binary, tmp_path):
    with pytest.raises(calibration.SimulationError):
        calibration.calibrate(tmp_path, binary, tmp_path / "absent.txt")

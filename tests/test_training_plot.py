# ==============================================================================
# test_training_plot.py   Tests of the training map's one-UI period and plot
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dqsim import lanemodel    # noqa: E402


# ------------------------------------------------------------------------------
# Period from the map
# ------------------------------------------------------------------------------

def row(*runs):
    """A map row from (value, length) runs, 64 codes long."""
    cells = [value for value, length in runs for _ in range(length)]
    assert len(cells) == 64
    return cells


def test_period_from_a_pass_and_a_fail_run_between_edges():
    # pass 10, fail 8, pass 30, fail 8, pass 8: the inner pair spans 38 codes
    grid = [row((1, 10), (0, 8), (1, 30), (0, 8), (1, 8))] * 3
    assert lanemodel.trace_period(grid) == 38


def test_period_is_the_median_of_its_rows():
    grid = [row((1, 10), (0, 8), (1, 30), (0, 8), (1, 8)),
            row((1, 10), (0, 10), (1, 30), (0, 10), (1, 4)),
            row((1, 6), (0, 12), (1, 30), (0, 12), (1, 4))]
    assert lanemodel.trace_period(grid) == 40


@pytest.mark.parametrize("cells", [
    row((1, 30), (0, 8), (1, 26)),                      # both passing runs touch an end
    row((1, 10), (0, 1), (1, 37), (0, 8), (1, 8)),      # a one-code blip bounds no period
    row((-1, 10), (1, 30), (0, 8), (1, 16)),            # a run beside an unvisited code is open
    row((1, 4), (0, 4), (1, 12), (0, 8), (1, 36)),      # 20 codes is shorter than any UI
])
def test_no_period_from_open_runs_blips_or_short_spans(cells):
    assert lanemodel.trace_period([cells]) is None


# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------

def test_plot_with_the_eye_one_ui_on(tmp_path):
    points = {}
    for vref in range(8, 20):
        for delay, passed in enumerate(row((1, 10), (0, 8), (1, 30), (0, 8), (1, 8))):
            points[(vref, delay)] = (320, 0 if passed else 5)
    path = tmp_path / "training.png"
    lanemodel.plot_training(path, points, (14, 33), "test map")
    data = path.read_bytes()
    assert data.startswith(b"\x89PNG")
    assert 1000 < len(data) < 100_000

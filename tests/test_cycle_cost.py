import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import cycle_cost  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_run_totals_known_answer():
    totals = cycle_cost.run_totals((CASES / "cycle_cost_run.log").read_text())
    assert totals == {"time": 120.5, "points": 400, "iterations": 1600}


def test_run_totals_missing_line_fails():
    text = (CASES / "cycle_cost_run.log").read_text().replace("Transient timepoints = 400\n", "")
    with pytest.raises(SystemExit):
        cycle_cost.run_totals(text)


def test_cycle_points_split_at_boundaries():
    # a point on a boundary belongs to the cycle that ends there
    assert cycle_cost.cycle_points(CASES / "cycle_cost_time.txt") == [3, 2, 1, 1, 3]


def test_cycle_points_empty_table_fails(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("time v(clk)\n")
    with pytest.raises(SystemExit):
        cycle_cost.cycle_points(empty)


def test_device_count_known_answers():
    assert cycle_cost.device_count("bitcell8t") == 8
    assert cycle_cost.device_count("array16x16") == 2048


def test_device_count_unknown_cell_fails():
    with pytest.raises(SystemExit):
        cycle_cost.device_count("nokit_cell")

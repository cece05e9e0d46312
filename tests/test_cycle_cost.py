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


def test_device_count_counts_past_a_nested_subcircuit():
    # outer: two inverters of inner, the second on a continuation line, then one
    # more device after inner's .ends; top: two of outer, and a resistor that is
    # no transistor
    folder = CASES / "device_count"
    assert cycle_cost.device_count("inner", folder) == 2
    assert cycle_cost.device_count("outer", folder) == 5
    assert cycle_cost.device_count("top", folder) == 10


def test_device_count_of_the_project_blocks_with_nested_cells():
    # read_sense holds sense_inv and mux_nand2 inside it
    assert cycle_cost.device_count("read_sense") == 50


def test_device_count_stray_ends_fails(tmp_path):
    (tmp_path / "stray.spice").write_text(".subckt a x vss\nxn x x vss vss sg13_lv_nmos\n.ends a\n.ends b\n")
    with pytest.raises(SystemExit):
        cycle_cost.device_count("a", tmp_path)

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import plots  # noqa: E402

CASES = ROOT / "tests" / "cases"


def run_folder(base, bench, corner, cases=()):
    folder = base / bench / "spec" / bench / corner
    folder.mkdir(parents=True)
    for case, name in cases:
        (folder / name).write_text((CASES / case).read_text())
    return base / bench


# WAVES

def test_read_waves_known_answer():
    time, values = plots.read_waves(CASES / "plots_read.txt", plots.READ_VECTORS, 2e-9)
    assert time == [0.0, 1e-9, 2e-9]
    assert values["v(clk)"] == [0.0, 1.08, 1.08]
    assert values["v(q3)"] == [1.08, 1.08, 0.0]


def test_read_waves_truncated_row_fails():
    with pytest.raises(plots.PlotError, match="3 fields, expected 4"):
        plots.read_waves(CASES / "plots_read_truncated.txt", plots.READ_VECTORS, 0.0)


def test_read_waves_short_run_fails():
    with pytest.raises(plots.PlotError, match="ends at 2 ns"):
        plots.read_waves(CASES / "plots_read.txt", plots.READ_VECTORS, 80e-9)


# BUDGET

def test_read_leakage_known_answer():
    leakage, total = plots.read_leakage(CASES / "plots_budget.log")
    assert leakage == {"timing": 64.66, "array": 360.83}
    assert total == 425.49


def test_read_leakage_garbled_value_fails():
    with pytest.raises(plots.PlotError, match="is not a current"):
        plots.read_leakage(CASES / "plots_budget_garbled.log")


# RUN FOLDERS

def test_missing_table_fails_and_writes_no_plot(tmp_path):
    booster = run_folder(tmp_path, "booster", "ff_1p32V_85C")
    read = run_folder(tmp_path, "read", "ss_1p08V_m40C", [("plots_read.txt", "read.txt")])
    budget = run_folder(tmp_path, "budget", "ff_1p32V_85C", [("plots_budget.log", "command.log")])
    arguments = ["--booster", str(booster), str(booster), "--read", str(read),
                 "--budget", str(budget), "--doc", str(tmp_path)]
    with pytest.raises(SystemExit, match="no booster.txt in .*ff_1p32V_85C"):
        plots.main(arguments)
    assert not list(tmp_path.glob("*.png"))


def test_missing_run_fails(tmp_path):
    missing = str(tmp_path / "booster")
    with pytest.raises(SystemExit, match="no booster run in"):
        plots.main(["--booster", missing, missing, "--doc", str(tmp_path)])

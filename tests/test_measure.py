import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import fossa_measure as measure  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.2
PERIOD = 10e-9
STEP = 0.1e-9


def clock(time):
    # rising at 5 ns + 10 n, falling at 10 ns + 10 n
    phase = (time - 5e-9) % PERIOD
    return VDD if time >= 5e-9 and phase < 5e-9 else 0.0


def write_table(path, columns):
    names = list(columns)
    rows = zip(*(columns[name] for name in names))
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")


# HALF SELECT

def half_select_table(path, flips=(), misses=(), flip_at_edge=None):
    """Row 15 behaving as the half-select deck asks, with chosen faults.

    flips: (column, cycle) pairs, a half-selected cell that flips in that cycle.
    misses: (column, cycle) pairs, a written cell that keeps its old value.
    """
    end = 60e-9
    times = [index * STEP for index in range(int(end / STEP) + 1)]
    writes = measure.half_select_writes()
    cells = [[0.0] * len(times) for _ in range(16)]
    state = measure.half_select_initial()
    flip_cycles = dict(flips)
    miss_cycles = {(column, cycle) for column, cycle in misses}
    applied = set()
    for index, time in enumerate(times):
        cycle = int((time - 5e-9) // PERIOD) if time >= 5e-9 else -1
        in_cycle = time - (5e-9 + cycle * PERIOD)
        number = cycle - measure.HALF_SELECT_FIRST_CYCLE
        if 0 <= number < len(writes) and in_cycle >= 0.95e-9 and number not in applied:
            applied.add(number)
            group, word = writes[number]
            for bit in range(4):
                column = 4 * bit + group
                if (column, number) not in miss_cycles:
                    state[column] = (word >> bit) & 1
            for column, flip_number in flip_cycles.items():
                if flip_number == number and column % 4 != group:
                    state[column] ^= 1
        for column in range(16):
            cells[column][index] = VDD * state[column]
    columns = {"time": times, "v(clk)": [clock(time) for time in times]}
    for column in range(16):
        columns[f"v(xdut.xarray.xc15_{column}_q)"] = cells[column]
    write_table(path, columns)


def test_half_select_clean(tmp_path):
    half_select_table(tmp_path / "t.txt")
    columns, time_name = measure.read_table(str(tmp_path / "t.txt"))
    assert measure.half_select(columns, time_name, VDD)[:2] == (0, 0)


def test_half_select_counts_each_flip_once(tmp_path):
    # column 1 flips while group 0 is written; column 6 while group 3 is written
    half_select_table(tmp_path / "t.txt", flips=[(1, 0), (6, 3)])
    columns, time_name = measure.read_table(str(tmp_path / "t.txt"))
    assert measure.half_select(columns, time_name, VDD)[:2] == (2, 0)


def test_half_select_tells_miss_from_flip(tmp_path):
    half_select_table(tmp_path / "t.txt", misses=[(5, 1)])
    columns, time_name = measure.read_table(str(tmp_path / "t.txt"))
    assert measure.half_select(columns, time_name, VDD)[:2] == (0, 1)


def test_half_select_margin_of_a_clean_row_is_half_the_supply(tmp_path):
    half_select_table(tmp_path / "t.txt")
    columns, time_name = measure.read_table(str(tmp_path / "t.txt"))
    assert measure.half_select(columns, time_name, VDD)[2] == pytest.approx(VDD / 2)


def test_half_select_margin_takes_the_deepest_dip(tmp_path):
    half_select_table(tmp_path / "t.txt")
    columns, time_name = measure.read_table(str(tmp_path / "t.txt"))
    time = columns[time_name]
    # column 7 holds 1 and is half-selected in write 0: dip to 0.9 V;
    # column 10 holds 1 and is half-selected in write 1: dip to 0.8 V
    first = 5e-9 + measure.HALF_SELECT_FIRST_CYCLE * PERIOD
    for name, low, start in (("v(xdut.xarray.xc15_7_q)", 0.9, first + 3e-9),
                             ("v(xdut.xarray.xc15_10_q)", 0.8, first + PERIOD + 3e-9)):
        end = start + 1e-9
        columns[name] = [low if start <= moment <= end else value
                         for moment, value in zip(time, columns[name])]
    flips, misses, margin = measure.half_select(columns, time_name, VDD)
    assert (flips, misses) == (0, 0)
    assert margin == pytest.approx(0.8 - VDD / 2)


def test_half_select_margin_is_negative_after_a_flip(tmp_path):
    half_select_table(tmp_path / "t.txt", flips=[(1, 0)])
    columns, time_name = measure.read_table(str(tmp_path / "t.txt"))
    assert measure.half_select(columns, time_name, VDD)[2] < 0


def test_half_select_initial_state_known_answer():
    # group 0 gets 5 (0101), so columns 0, 4, 8 and 12 start at 0, 1, 0, 1
    initial = measure.half_select_initial()
    assert [initial[column] for column in (0, 4, 8, 12)] == [0, 1, 0, 1]
    # group 3 gets C (1100), so columns 3, 7, 11 and 15 start at 1, 1, 0, 0
    assert [initial[column] for column in (3, 7, 11, 15)] == [1, 1, 0, 0]


def test_half_select_rejects_a_row_that_did_not_start(tmp_path):
    half_select_table(tmp_path / "t.txt")
    columns, time_name = measure.read_table(str(tmp_path / "t.txt"))
    columns["v(xdut.xarray.xc15_7_q)"] = [VDD - value for value in columns["v(xdut.xarray.xc15_7_q)"]]
    with pytest.raises(measure.MeasureError):
        measure.half_select(columns, time_name, VDD)


def test_half_select_needs_enough_edges(tmp_path):
    half_select_table(tmp_path / "t.txt")
    columns, time_name = measure.read_table(str(tmp_path / "t.txt"))
    cut = len(columns[time_name]) // 2
    short = {name: values[:cut] for name, values in columns.items()}
    with pytest.raises(measure.MeasureError):
        measure.half_select(short, time_name, VDD)


# PRIMITIVES

def test_crossings_keep_direction():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 1.0, 0.0, 1.0, 0.0]
    assert measure.crossings(time, values, 0.5, rising=True) == [0.5, 2.5]
    assert measure.crossings(time, values, 0.5, rising=False) == [1.5, 3.5]


def test_sample_interpolates_and_refuses_outside():
    assert measure.sample([0.0, 2.0], [0.0, 1.2], 0.5) == pytest.approx(0.3)
    with pytest.raises(measure.MeasureError):
        measure.sample([0.0, 2.0], [0.0, 1.2], 3.0)


def test_logic_level_leaves_middle_undecided():
    assert measure.logic_level(1.0, VDD) == 1
    assert measure.logic_level(0.2, VDD) == 0
    assert measure.logic_level(0.6, VDD) is None


@pytest.mark.parametrize("name", ["garbled_table.txt", "short_row_table.txt", "absent.txt"])
def test_bad_tables_fail(name):
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(CASES / name))


def test_command_line_fails_on_garbled_input(capsys):
    assert measure.main(["halfselect", str(CASES / "garbled_table.txt"), "--vdd", "1.2"]) == 1

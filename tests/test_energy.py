import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import budget  # noqa: E402
import energy  # noqa: E402
import fossa_measure  # noqa: E402
import tables  # noqa: E402
import meter_macro  # noqa: E402
import write_energy  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.2
STEP = 0.1e-9


def write_table(path, columns):
    tables.write_table(path, columns, digits=9)


def times(stop):
    return [index * STEP for index in range(round(stop / STEP) + 1)]


# INTEGRALS

def test_integral_of_a_ramp_between_samples():
    time = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 1.0, 2.0, 3.0]
    assert energy.integral(time, values, 0.5, 2.5) == pytest.approx(3.0)


def test_integral_refuses_a_window_outside_the_run():
    with pytest.raises(energy.EnergyError):
        energy.integral([0.0, 1.0], [1.0, 1.0], 0.5, 1.5)
    with pytest.raises(energy.EnergyError):
        energy.integral([0.0, 1.0], [1.0, 1.0], 0.8, 0.2)


def test_write_energy_less_idle():
    # 1 uW idle, and 2 mW for 1 ns inside a 10 ns window: 2 pJ
    time = times(40e-9)
    power = [2e-3 + 1e-6 if 5e-9 <= moment < 6e-9 else 1e-6 for moment in time]
    found = energy.write_energy(time, power, (2e-9, 12e-9), (20e-9, 40e-9))
    assert found == pytest.approx(2e-12, rel=0.11)


def test_supply_power_sign():
    # ngspice gives a source that delivers current a negative branch current
    columns = {"v(vdd)": [1.2, 1.2], "i(vsupply)": [-1e-3, 2e-3]}
    assert energy.supply_power(columns, "v(vdd)", "i(vsupply)") == pytest.approx([1.2e-3, -2.4e-3])


# CHECKS

def flip_columns(levels_before, levels_after):
    time = [0.0, 1e-9, 2e-9, 3e-9]
    columns = {"time": time}
    for index, (before, after) in enumerate(zip(levels_before, levels_after)):
        columns[f"q{index}"] = [before, before, after, after]
    return columns


def test_word_flipped_passes_a_flip():
    columns = flip_columns([0.0, 0.05], [1.2, 1.15])
    energy.word_flipped(columns, "time", ["q0", "q1"], 0.5e-9, 2.5e-9, VDD)


@pytest.mark.parametrize("before, after", [
    ([0.0, 0.0], [1.2, 0.0]),
    ([0.0, 1.2], [1.2, 1.2]),
    ([0.0, 0.0], [1.2, 0.6]),
    ([1.2, 1.2], [0.0, 0.0]),
])
def test_word_flipped_refuses_a_word_that_did_not_flip(before, after):
    columns = flip_columns(before, after)
    with pytest.raises(energy.EnergyError):
        energy.word_flipped(columns, "time", ["q0", "q1"], 0.5e-9, 2.5e-9, VDD)


def test_word_flipped_needs_every_node():
    columns = flip_columns([0.0], [1.2])
    with pytest.raises(fossa_measure.MeasureError):
        energy.word_flipped(columns, "time", ["q0", "q1"], 0.5e-9, 2.5e-9, VDD)


# SHARES

def test_group_sums_moves_between_blocks():
    values = {"a": 5.0, "b": 3.0, "c": 1.0}
    totals = energy.group_sums(values, {"x": ["a"], "y": ["b"]}, [(["c"], "x", "y")])
    assert totals == {"x": 4.0, "y": 4.0}


def test_group_sums_refuses_a_missing_meter():
    with pytest.raises(energy.EnergyError):
        energy.group_sums({"a": 1.0}, {"x": ["a", "b"]})
    with pytest.raises(energy.EnergyError):
        energy.group_sums({"a": 1.0}, {"x": ["a"]}, [(["c"], "x", "x")])


@pytest.mark.parametrize("added", [100.2, 99.8])
def test_check_sum_fails_past_a_tenth_of_a_percent(added):
    with pytest.raises(energy.EnergyError):
        energy.check_sum({"x": added}, 100.0)


def test_check_sum_passes_within_tolerance():
    assert energy.check_sum({"x": 60.0, "y": 40.05}, 100.0) == pytest.approx(5e-4)


def test_check_sum_refuses_a_zero_total():
    with pytest.raises(energy.EnergyError):
        energy.check_sum({"x": 0.0}, 0.0)


# WRITE BENCH

def write_run(path, burst_joules, flip=True):
    """A write run drawing 1 uA at idle and a 1 ns burst after the data move."""
    time = times(write_energy.STOP)
    current, cells = [], []
    burst_amps = burst_joules / VDD / 1e-9
    for moment in time:
        amps = 1e-6 + (burst_amps if 36e-9 <= moment < 37e-9 else 0.0)
        current.append(-amps)
        cells.append(VDD if flip and moment >= 37e-9 else 0.0)
    columns = {"time": time, "v(vdd)": [VDD] * len(time), "i(vsupply)": current}
    for node in write_energy.WORD_NODES:
        columns[node] = cells
    write_table(path, columns)


@pytest.mark.parametrize("joules", [0.4e-12, 0.9e-12])
def test_measure_known_answer(tmp_path, joules):
    write_run(tmp_path / "write.txt", joules)
    assert write_energy.measure(tmp_path / "write.txt", VDD) == pytest.approx(joules, rel=0.05)


def test_measure_refuses_a_write_that_did_not_land(tmp_path):
    write_run(tmp_path / "write.txt", 0.5e-12, flip=False)
    with pytest.raises(energy.EnergyError):
        write_energy.measure(tmp_path / "write.txt", VDD)


def test_measure_refuses_a_missing_or_garbled_table(tmp_path):
    with pytest.raises(fossa_measure.MeasureError):
        write_energy.measure(tmp_path / "absent.txt", VDD)
    with pytest.raises(fossa_measure.MeasureError):
        write_energy.measure(CASES / "garbled_table.txt", VDD)


def test_measure_refuses_a_short_run(tmp_path):
    write_run(tmp_path / "write.txt", 0.5e-12)
    lines = (tmp_path / "write.txt").read_text().splitlines()
    (tmp_path / "write.txt").write_text("\n".join(lines[:500]) + "\n")
    with pytest.raises((energy.EnergyError, fossa_measure.MeasureError)):
        write_energy.measure(tmp_path / "write.txt", VDD)


def test_write_deck_sets_the_code_pins():
    deck = write_energy.write_deck("header.spice", "* cells", 0b10110, "top.spice")
    pins = {line.split()[0]: line.split()[1] for line in deck.splitlines() if line.startswith("xpw")}
    assert pins == {"xpw0": "ls", "xpw1": "hs", "xpw2": "hs", "xpw3": "ls", "xpw4": "hs"}


# METERED MACRO

def test_metered_macro_meters_every_supply_pin():
    text, meters = meter_macro.metered(meter_macro.macro_text())
    kinds = [kind for *_, kind in meters]
    assert kinds.count("vdd") == 77
    assert kinds.count("vwwl") == 16
    assert kinds.count("line") == 48
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("x"):
            assert "vdd" not in fields[1:-1], fields[0]
    assert ".subckt fossa_macro_metered " in text


def test_metered_macro_refuses_a_text_without_a_subckt():
    with pytest.raises(meter_macro.MeterError):
        meter_macro.metered("xa a vdd vss inv\n")
    with pytest.raises(meter_macro.MeterError):
        meter_macro.metered(".subckt top a vss\nxa a vss inv\n.ends top\n")


def test_budget_groups_every_meter():
    _, meters = meter_macro.metered(meter_macro.macro_text())
    grouped, moved = budget.groups(meters)
    assert set(grouped) == set(budget.BLOCKS.values())
    assert len(grouped["wwl_drivers"]) == 16 and len(grouped["array"]) == 1
    assert [len(names) for names, _, _ in moved] == [16, 48]
    assert len(budget.half_selected(meters)) == 36


def test_budget_groups_refuses_an_unknown_cell():
    meters = [("vmeter_xa", "xa", "mystery", "vdd")]
    with pytest.raises(energy.EnergyError):
        budget.groups(meters)


def test_budget_shares_add_up(tmp_path):
    meters = [("vmeter_xtiming", "xtiming", "timing", "vdd"),
              ("vmeter_xbooster", "xbooster", "booster", "vdd"),
              ("vrail_xwwl0", "xwwl0", "wwl_driver", "vwwl")]
    meters += [(f"vmeter_x{cell}", f"x{cell}", cell, "vdd") for cell in budget.BLOCKS
               if cell not in ("timing", "booster")]
    meters.append(("vline_wbl1", "xarray", "array16x16", "line"))
    time = times(budget.STOP)
    columns = {"time": time, "v(vdd)": [VDD] * len(time)}
    total = [0.0] * len(time)
    for number, (meter, *_) in enumerate(meters):
        amps = [(number + 1) * 1e-9 + (1e-4 if 36e-9 <= moment < 37e-9 else 0.0) for moment in time]
        columns[f"i(v.xdut.{meter})"] = amps
        if meter.startswith("vmeter"):
            total = [sum(pair) for pair in zip(total, amps)]
    columns["i(vsupply)"] = [-amps for amps in total]
    found = budget.shares(columns, "time", meters)
    energy.check_sum(found["write"], found["write_total"])
    energy.check_sum(found["leak"], found["leak_total"])
    # the rail meter (3 nA) leaves the booster (2 nA) for the word-line drivers
    driver = [meter for meter, *_ in meters].index("vmeter_xwwl_driver") + 1
    assert found["leak"]["booster"] == pytest.approx(-1e-9, abs=1e-12)
    assert found["leak"]["wwl_drivers"] == pytest.approx(3e-9 + driver * 1e-9, abs=1e-12)
    # the bit line (the last meter) leaves the precharge for the array
    names = [meter for meter, *_ in meters]
    array = names.index("vmeter_xarray16x16") + 1
    precharge = names.index("vmeter_xprecharge") + 1
    assert found["leak"]["array"] == pytest.approx((array + len(meters)) * 1e-9, abs=1e-12)
    assert found["leak"]["precharge"] == pytest.approx((precharge - len(meters)) * 1e-9, abs=1e-12)
    assert found["half_selected_lines"] == pytest.approx(1e-4 * 1e-9 * VDD, rel=0.05)

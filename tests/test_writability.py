import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
sys.path.insert(0, str(ROOT / "model"))

import critical_cell  # noqa: E402
import fossa_measure  # noqa: E402
import fossa_model  # noqa: E402
import tables  # noqa: E402
import writability as bench  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.2
Q = bench.SKEW_NODES[0]
WORD_LINE = bench.SKEW_NODES[1]


write_table = tables.write_table


def extracted_cut():
    return (CASES / "writability_cut_extracted.spice").read_text()


def schematic_cut():
    return "\n".join((CASES / name).read_text()
                     for name in ("writability_cell.spice", "writability_cut_schematic.spice"))


def cell_sizes():
    return critical_cell.device_sizes(extracted_cut())


# THE CRITICAL CELL

def test_device_sizes_of_the_extracted_cut():
    sizes = cell_sizes()
    assert sizes["pul"] == ("p", pytest.approx(0.15), pytest.approx(0.20))
    assert sizes["pur"] == ("p", pytest.approx(0.16), pytest.approx(0.22))
    assert sizes["pdl"] == ("n", pytest.approx(0.45), pytest.approx(0.13))
    assert sizes["pdr"] == ("n", pytest.approx(0.44), pytest.approx(0.14))
    assert sizes["pgl"] == ("n", pytest.approx(0.30), pytest.approx(0.13))
    assert sizes["pgr"] == ("n", pytest.approx(0.32), pytest.approx(0.15))
    assert set(sizes) == set(critical_cell.CELL_DEVICES)


def test_the_schematic_cut_gives_the_same_sizes():
    # the case cell has the sizes of the extracted case, device by device
    assert critical_cell.device_sizes(schematic_cut()) == cell_sizes()


def test_device_sizes_of_the_project_cut():
    text = "\n".join((ROOT / "cells" / name).read_text() for name in ("bitcell8t.spice", "array_cut.spice"))
    sizes = critical_cell.device_sizes(text)
    assert {name: polarity for name, (polarity, _, _) in sizes.items()} == {
        "pul": "p", "pur": "p", "pdl": "n", "pdr": "n", "pgl": "n", "pgr": "n"}
    assert sizes["pgl"][1:] == (pytest.approx(0.15), pytest.approx(0.13))


def test_the_schematic_cell_is_written_out_under_extracted_names():
    flat = critical_cell.flat_cut(schematic_cut())
    assert "xc15_15_pgl wbl15 wwl15 xc15_15_q vss sg13_lv_nmos w=0.30u l=0.13u" in flat
    assert "xc15_15_rd xc15_15_rmid xc15_15_qb vss vss" in flat
    assert "\nxc15_14 wwl15 wbl14 wblb14 rwl15 rbl14 vdd vss bitcell8t" in flat


@pytest.mark.parametrize("old, new", [
    # a core device missing
    ("X6 wblb15 wwl15 xc15_15_qb", "X6 wblb15 wwl15 xc15_15_qx"),
    # a seventh device on Q
    ("X9 xc15_14_q wwl15 wbl14", "X9 xc15_15_q wwl15 wbl14"),
    # a device of the wrong kind in a core place
    ("X3 vss xc15_15_qb xc15_15_q vss sg13_lv_nmos", "X3 vss xc15_15_qb xc15_15_q vss sg13_lv_pmos"),
    ("X1 vdd xc15_15_qb xc15_15_q vdd sg13_lv_pmos", "X1 vdd xc15_15_qb xc15_15_q vdd nokit_pmos"),
    # the access device's gate on the wrong line
    ("X5 xc15_15_q wwl15 wbl15", "X5 xc15_15_q wwl14 wbl15"),
    # two pull-downs in one place
    ("X4 xc15_15_qb xc15_15_q vss", "X4 xc15_15_q xc15_15_qb vss"),
    # sizes garbled or missing
    ("w=0.45u", "w=0.45x"),
    ("l=0.22u", "length=0.22u"),
    # no cut at all
    (".subckt array_cut", ".subckt array_half"),
])
def test_device_sizes_refuses_a_broken_cut(old, new):
    text = extracted_cut()
    assert old in text
    with pytest.raises(bench.BenchError):
        critical_cell.device_sizes(text.replace(old, new, 1))


def test_a_schematic_cut_with_a_broken_instance_is_refused():
    text = schematic_cut()
    with pytest.raises(bench.BenchError):
        critical_cell.device_sizes(text.replace("+ rwl15 rbl15 vdd vss bitcell8t", "+ rwl15 rbl15 vss bitcell8t"))
    with pytest.raises(bench.BenchError):
        critical_cell.device_sizes(text.replace(".subckt bitcell8t", ".subckt bitcell6t"))


# SIGMA AND OFFSETS

def test_sigma_of_each_polarity():
    assert fossa_model.sigma_volts("n", 0.30, 0.13) == pytest.approx(19.75e-3, rel=1e-3)
    assert fossa_model.sigma_volts("p", 0.15, 0.20) == pytest.approx(12.70e-3, rel=1e-3)


def test_gate_offsets_at_two_sigma():
    offsets = critical_cell.gate_offsets(cell_sizes(), "write1", 2.0)
    # weaker NMOS access: gate lowered by 2 sigma
    assert offsets["pgl"] == pytest.approx(-2 * 3.9e-3 / (0.30 * 0.13) ** 0.5, rel=1e-6)
    # stronger NMOS pull-down: gate raised
    assert offsets["pdl"] == pytest.approx(+2 * 3.9e-3 / (0.45 * 0.13) ** 0.5, rel=1e-6)
    # weaker PMOS pull-up: gate raised; stronger PMOS: gate lowered
    assert offsets["pul"] == pytest.approx(+2 * 2.2e-3 / (0.15 * 0.20) ** 0.5, rel=1e-6)
    assert offsets["pur"] == pytest.approx(-2 * 2.2e-3 / (0.16 * 0.22) ** 0.5, rel=1e-6)


def test_gate_offsets_scale_with_k():
    sizes = cell_sizes()
    two = critical_cell.gate_offsets(sizes, "half0", 2.0)
    four = critical_cell.gate_offsets(sizes, "half0", 4.0)
    assert all(four[name] == pytest.approx(2 * two[name]) for name in two)
    assert all(value == 0 for value in critical_cell.gate_offsets(sizes, "half0", 0.0).values())


def test_every_case_skews_all_six_devices():
    for case in bench.CASES:
        assert set(fossa_model.DIRECTIONS[case]) == set(critical_cell.CELL_DEVICES)
        assert set(fossa_model.DIRECTIONS[case].values()) <= {-1, +1}


def test_mirror_cases():
    write0 = fossa_model.DIRECTIONS["write0"]
    assert (write0["pgl"], write0["pgr"], write0["pdl"], write0["pdr"], write0["pul"], write0["pur"]) == \
        (-1, -1, -1, +1, +1, -1)
    half0 = fossa_model.DIRECTIONS["half0"]
    assert (half0["pgl"], half0["pgr"], half0["pdl"], half0["pdr"], half0["pul"], half0["pur"]) == \
        (-1, +1, +1, -1, -1, +1)
    for name, partner in fossa_model.MIRROR.items():
        assert fossa_model.DIRECTIONS["write0"][partner] == fossa_model.DIRECTIONS["write1"][name]
        assert fossa_model.DIRECTIONS["half0"][partner] == fossa_model.DIRECTIONS["half1"][name]


def test_write_and_half_select_pull_the_access_device_opposite_ways():
    assert fossa_model.DIRECTIONS["write1"]["pgl"] == -1
    assert fossa_model.DIRECTIONS["half1"]["pgl"] == +1


def test_mirror_offsets_swap_sides():
    sizes = {"pul": ("p", 0.15, 0.2), "pur": ("p", 0.15, 0.2), "pdl": ("n", 0.45, 0.13),
             "pdr": ("n", 0.45, 0.13), "pgl": ("n", 0.3, 0.13), "pgr": ("n", 0.3, 0.13)}
    write1 = critical_cell.gate_offsets(sizes, "write1", 3.0)
    write0 = critical_cell.gate_offsets(sizes, "write0", 3.0)
    assert write0["pur"] == pytest.approx(write1["pul"])
    assert write0["pdr"] == pytest.approx(write1["pdl"])
    assert write0["pdr"] > 0 > write0["pdl"]


# SEARCH

class Threshold:
    """Trials that pass up to a known k for each case, recording what was asked."""

    def __init__(self, limits):
        self.limits = limits
        self.asked = []

    def __call__(self, case, k):
        self.asked.append((case, k))
        return k <= self.limits[case]


def run_search(thresholds, guess=None):
    """The trial loop of skew_limits against known limits, with the cell state it implies."""
    search = bench.SmallestLimit(thresholds, guess=guess)
    trial = Threshold(thresholds)
    state, cycles = 0, 0
    while (step := bench.next_trial(search, state)) is not None:
        case, k, counted = step
        passed = trial(case, k) if counted else True
        if counted:
            search.record(case, k, passed)
        after = bench.CASES[case]["after"]
        stored = bench.CASES[case]["stored"]
        if passed:
            state = after
        else:
            state = stored if case.startswith("write") else 1 - stored
        cycles += 1
        assert cycles < bench.MAX_CYCLES
    return search.limits(), trial.asked, cycles


@pytest.mark.parametrize("limit, expected", [
    (4.23, 4.2), (3.5, 3.5), (4.95, 4.9), (3.05, 3.0), (1.37, 1.3), (5.55, 5.5), (9.0, 9.0),
])
def test_one_case_finds_a_known_threshold(limit, expected):
    limits, asked, _ = run_search({"write1": limit})
    assert limits["write1"] == pytest.approx(expected, abs=1e-9)
    assert asked[0] == ("write1", bench.K_HIGH)
    # 12.8 and seven halvings of it down to 0.1
    assert len(asked) == 8


def test_a_case_that_fails_everywhere_reads_the_low_end():
    limits, asked, _ = run_search({"write1": -1.0})
    assert limits["write1"] == bench.K_LOW
    assert min(k for _, k in asked) == pytest.approx(0.1)


def test_the_top_widens_while_every_case_passes():
    # 8.79 under a fixed top of 12.8 would have read 12.8; 30 needs two widenings
    limits, asked, _ = run_search({"write1": 30.04, "write0": 40.0})
    assert limits["write1"] == pytest.approx(30.0, abs=1e-9)
    tops = [k for _, k in asked[:5]]
    assert tops == [bench.K_HIGH, bench.K_HIGH, 2 * bench.K_HIGH, 2 * bench.K_HIGH, 4 * bench.K_HIGH]
    # write0 passed at 29.9, just under write1's failure at 30.1, and reads no lower
    assert 30.0 <= limits["write0"] <= 40.0


def test_a_case_that_never_fails_is_an_error():
    with pytest.raises(bench.BenchError):
        run_search({"write1": 1000.0})


def test_an_inverted_trial_is_an_error_not_a_figure():
    # a trial with its sign swapped passes only at large k and never fails above
    search = bench.SmallestLimit({"write1": None})
    with pytest.raises(bench.BenchError):
        while not search.done:
            k = search.next_k("write1")
            search.record("write1", k, k > 3.0)


def test_search_refuses_a_trial_it_did_not_ask_for():
    search = bench.SmallestLimit(bench.CASES)
    with pytest.raises(bench.BenchError):
        search.record("write1", 3.2, True)


def test_unfinished_search_has_no_limits():
    with pytest.raises(bench.BenchError):
        bench.SmallestLimit(bench.CASES).limits()


def test_writability_is_the_smallest_limit_in_either_order():
    limits = {"write1": 4.2, "write0": 3.9, "half1": 6.0, "half0": 5.1}
    assert bench.writability(limits) == (3.9, "write0")
    assert bench.writability(dict(reversed(list(limits.items())))) == (3.9, "write0")
    limits = {"write1": 4.2, "write0": 4.4, "half1": 3.0, "half0": 5.1}
    assert bench.writability(limits) == (3.0, "half1")
    assert bench.writability(dict(reversed(list(limits.items())))) == (3.0, "half1")


@pytest.mark.parametrize("thresholds, figure, case", [
    ({"write1": 6.3, "write0": 4.23, "half1": 9.0, "half0": 4.5}, 4.2, "write0"),
    ({"write1": 6.3, "write0": 4.53, "half1": 9.0, "half0": 4.25}, 4.2, "half0"),
    ({"write1": 1.37, "write0": 6.0, "half1": 7.0, "half0": 8.0}, 1.3, "write1"),
    ({"write1": 17.6, "write0": 17.6, "half1": 12.8, "half0": 12.5}, 12.5, "half0"),
    ({"write1": 8.8, "write0": 9.0, "half1": 14.4, "half0": 12.8}, 8.8, "write1"),
    # equal limits: either case may set the figure
    ({"write1": 13.8, "write0": 14.0, "half1": 14.1, "half0": 13.8}, 13.8, None),
])
def test_smallest_case_is_resolved_in_either_order(thresholds, figure, case):
    for order in (thresholds, dict(reversed(list(thresholds.items())))):
        limits, _, cycles = run_search(order)
        value, _ = bench.writability(limits)
        assert value == pytest.approx(figure, abs=1e-9)
        if case is not None:
            assert limits[case] == pytest.approx(figure, abs=1e-9)
        # every other case reads a floor of its own limit, no lower than the figure
        for name, threshold in order.items():
            assert figure - 1e-9 <= limits[name] <= threshold + 1e-9
        assert cycles <= 30


def test_the_bench_order_spares_a_write_limit_above_the_half_limit():
    # tt on the extracted cut: write1 fails just below the top, the half cases bind
    limits = {"half1": 8.34, "half0": 9.1, "write1": 12.75, "write0": 13.5}
    ordered = {case: limits[case] for case in bench.CASES}
    found, _, cycles = run_search(ordered)
    assert min(found.values()) == pytest.approx(8.3) and cycles <= 17
    # write cases first, the same figure takes 20 cycles
    found, _, cycles = run_search({case: limits[case] for case in ("write1", "write0", "half1", "half0")})
    assert min(found.values()) == pytest.approx(8.3) and cycles == 20
    # the model's figure as the guess
    found, _, cycles = run_search(ordered, guess=8.3)
    assert min(found.values()) == pytest.approx(8.3) and cycles == 10


def test_next_trial_follows_the_stored_value():
    search = bench.SmallestLimit(bench.CASES)
    # the half cases go first
    assert bench.next_trial(search, 0) == ("half1", bench.K_HIGH, True)
    assert bench.next_trial(search, 1) == ("half0", bench.K_HIGH, True)
    search.record("half1", bench.K_HIGH, True)
    assert bench.next_trial(search, 0) == ("write1", bench.K_HIGH, True)
    search.record("write1", bench.K_HIGH, True)
    # both cases that start from 0 wait at the top until the others are tried
    assert bench.next_trial(search, 0) == ("write1", 0.0, False)
    search.record("half0", bench.K_HIGH, True)
    search.record("write0", bench.K_HIGH, False)
    # write0 failed lowest and is bisected; the rest passed above its failure
    assert bench.next_trial(search, 1) == ("write0", 6.4, True)
    assert bench.next_trial(search, 0) == ("write1", 0.0, False)


def test_other_cases_are_tried_just_below_the_smallest_failure():
    search = bench.SmallestLimit(bench.CASES)
    search.record("write1", bench.K_HIGH, True)
    search.record("write0", bench.K_HIGH, False)
    # half1 has not failed, so it is tried once just below write0's failure
    assert search.next_k("half1") == pytest.approx(12.7)
    search.record("half1", 12.7, True)
    assert search.next_k("half1") is None
    search.record("half0", 12.7, False)
    # both failed cases are bisected, each under its own failure
    assert search.next_k("half0") == pytest.approx(6.3)
    assert search.next_k("write0") == pytest.approx(6.3)
    for k, passed in ((6.3, True), (9.5, True), (11.1, True), (11.9, True), (12.3, False), (12.1, True),
                      (12.2, False)):
        search.record("half0", k, passed)
    # half0 settled at 12.1, so write0 is tried once just below its failure
    assert search.next_k("write0") == pytest.approx(12.1)
    search.record("write0", 12.1, True)
    assert search.done
    assert bench.writability(search.limits()) == (12.1, "half0")


# CYCLE JUDGING

def skew_table(path, cycles, fall_after=1.8e-9, undecided=False, idle_pulse=False):
    """Q of the critical cell and its word line, a write pulse in cycles 1 to cycles."""
    step = 0.02e-9
    end = bench.stop_time(cycles)
    times = [index * step for index in range(int(end / step) + 1)]
    pulses = [(bench.rising_edge(cycle) + 0.7e-9, bench.rising_edge(cycle) + fall_after)
              for cycle in range(1, cycles + 1)]
    if idle_pulse:
        pulses.append((bench.rising_edge(0) + 0.7e-9, bench.rising_edge(0) + 1.8e-9))
    word_line = [1.3 if any(rise <= time < fall for rise, fall in pulses) else 0.0 for time in times]
    flip = bench.rising_edge(1) + 1.0e-9
    cell = [VDD if time >= flip else 0.0 for time in times]
    if undecided:
        cell = [VDD / 2 if time >= flip else 0.0 for time in times]
    write_table(path, {"time": times, Q: cell, WORD_LINE: word_line})
    return fossa_measure.read_table(str(path))


def test_cycle_level_reads_each_cycle(tmp_path):
    columns, time_name = skew_table(tmp_path / "skew.txt", 2)
    assert bench.cycle_level(columns, time_name, 0, VDD, write=False) == 0
    assert bench.cycle_level(columns, time_name, 1, VDD, write=True) == 1
    assert bench.cycle_level(columns, time_name, 2, VDD, write=True) == 1


@pytest.mark.parametrize("table, cycle, write", [
    ({"fall_after": 4.7e-9}, 1, True),      # word line still high near the falling edge
    ({}, 0, True),                          # no pulse in the cycle that should write
    ({"idle_pulse": True}, 0, False),       # a pulse in the idle cycle
    ({"undecided": True}, 1, True),         # cell left between the thresholds
    ({}, 2, True),                          # run ends before the judging time
], ids=["late_word_line", "missing_pulse", "pulse_in_idle_cycle", "undecided_cell", "run_too_short"])
def test_cycle_level_refuses(tmp_path, table, cycle, write):
    columns, time_name = skew_table(tmp_path / "skew.txt", 1, **table)
    with pytest.raises(bench.BenchError):
        bench.cycle_level(columns, time_name, cycle, VDD, write=write)


def ramp_table(path, glitch_at):
    """Cycle 0 writes a 1, with a 0.3 V word-line glitch at glitch_at."""
    step = 0.02e-9
    times = [index * step for index in range(int(bench.stop_time(0) / step) + 1)]
    rise = bench.rising_edge(0) + 0.7e-9
    fall = bench.rising_edge(0) + 1.8e-9
    word_line = [1.3 if rise <= time < fall else 0.3 if glitch_at <= time < glitch_at + 0.5e-9 else 0.0
                 for time in times]
    cell = [VDD if time >= rise + 0.3e-9 else 0.0 for time in times]
    write_table(path, {"time": times, Q: cell, WORD_LINE: word_line})
    return fossa_measure.read_table(str(path))


def test_cycle_0_ignores_the_supply_ramp(tmp_path):
    columns, time_name = ramp_table(tmp_path / "skew.txt", glitch_at=4e-9)
    assert bench.cycle_level(columns, time_name, 0, VDD, write=True) == 1


def test_cycle_0_refuses_a_glitch_after_the_ramp(tmp_path):
    columns, time_name = ramp_table(tmp_path / "skew.txt", glitch_at=bench.stop_time(-1) + 1e-9)
    with pytest.raises(bench.BenchError):
        bench.cycle_level(columns, time_name, 0, VDD, write=True)


def test_garbled_skew_table_fails():
    with pytest.raises(fossa_measure.MeasureError):
        fossa_measure.read_table(str(CASES / "writability_garbled_skew.txt"))


def test_skew_table_without_the_word_line_fails(tmp_path):
    write_table(tmp_path / "skew.txt", {"time": [0.0, 1e-9, 2e-9], Q: [0.0, 0.0, 0.0]})
    columns, time_name = fossa_measure.read_table(str(tmp_path / "skew.txt"))
    with pytest.raises(fossa_measure.MeasureError):
        bench.cycle_level(columns, time_name, 0, VDD, write=False)


# SEARCH RESULT

def search_table(path, code, fail, ready_at=270e-9, end=bench.SEARCH_STOP, bit_level=None):
    step = 1e-9
    times = [index * step for index in range(int(round(end / step)) + 1)]
    columns = {"time": times}
    columns["v(ready)"] = [VDD if time >= ready_at else 0.0 for time in times]
    columns["v(fail)"] = [VDD * fail if time >= ready_at else 0.0 for time in times]
    for bit in range(5):
        level = VDD * ((code >> bit) & 1)
        if bit_level is not None and bit == 2:
            level = bit_level
        columns[f"v(code{bit})"] = [level if time >= ready_at else 0.0 for time in times]
    write_table(path, columns)
    return path


def test_search_result_reads_code_and_fail(tmp_path):
    # 22 read with its bits reversed would be 13
    assert bench.search_result(search_table(tmp_path / "s.txt", 22, 0), VDD) == (22, 0)
    assert bench.search_result(search_table(tmp_path / "s.txt", 31, 1), VDD) == (31, 1)
    assert bench.search_result(search_table(tmp_path / "s.txt", 1, 0), VDD) == (1, 0)


def test_search_without_ready_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.search_result(search_table(tmp_path / "s.txt", 5, 0, ready_at=1.0), VDD)


def test_search_that_ends_early_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.search_result(search_table(tmp_path / "s.txt", 5, 0, ready_at=200e-9, end=250e-9), VDD)


def test_search_with_an_undecided_code_bit_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.search_result(search_table(tmp_path / "s.txt", 5, 0, bit_level=VDD / 2), VDD)


def test_missing_search_table_fails(tmp_path):
    with pytest.raises(fossa_measure.MeasureError):
        bench.search_result(tmp_path / "none.txt", VDD)


# DECKS

def test_skew_deck_gates_each_core_device_through_its_own_source():
    deck = bench.skew_deck("header.spice", extracted_cut(), 3, cell_sizes(), VDD)
    lines = deck.splitlines()
    for role, device, gate in (("pul", "X1", "xc15_15_qb"), ("pur", "X2", "xc15_15_q"),
                               ("pdl", "X3", "xc15_15_qb"), ("pdr", "X4", "xc15_15_q"),
                               ("pgl", "X5", "wwl15"), ("pgr", "X6", "wwl15")):
        assert f"vskew{role} skew_{role} {gate} 0" in lines
        assert [line for line in lines if line.startswith(f"{device} ")][0].split()[2] == f"skew_{role}"
    assert len([line for line in lines if line.startswith("vskew")]) == 6
    # the read stack, the other cell and the wiring are left as they were
    for line in extracted_cut().splitlines():
        if line.startswith(("X0 ", "X7 ", "X8 ", "X9 ", "C")):
            assert line in lines
    # the supply ramps, and cycle 0 sets the cell, so nothing starts from .ic
    assert not [line for line in lines if line.startswith(".ic ")]
    assert "vsupply vsup 0 pwl(0 0 5n {vdd})" in deck


def test_skew_deck_of_the_project_cut():
    text = "\n".join((ROOT / "cells" / name).read_text() for name in ("bitcell8t.spice", "array_cut.spice"))
    deck = bench.skew_deck("header.spice", text, 3, critical_cell.device_sizes(text), VDD)
    assert "xc15_15_pgr wblb15 skew_pgr xc15_15_qb vss sg13_lv_nmos w=0.15u l=0.13u" in deck
    assert "\nxc15_15 " not in deck
    assert "\nxc15_14 wwl15 wbl14 wblb14 rwl15 rbl14 vdd vss bitcell8t" in deck


def test_pins_follow_the_code():
    lines = bench.input_sources(0b10110, VDD)
    assert "xpw0 ls pw0 vdrv bench_drive" in lines
    assert "xpw1 hs pw1 vdrv bench_drive" in lines
    assert "xpw4 hs pw4 vdrv bench_drive" in lines


def test_trial_settings_set_word_group_and_offsets():
    sizes = cell_sizes()
    lines = bench.trial_settings("half0", 2.0, sizes, VDD)
    assert "alter va0 dc = 0" in lines and "alter va1 dc = 0" in lines
    # word 0xA: bits 1 and 3 high
    assert "alter vd0 dc = 0" in lines and "alter vd1 dc = 1.2" in lines
    assert "alter vd3 dc = 1.2" in lines and "alter vd2 dc = 0" in lines
    offset = critical_cell.gate_offsets(sizes, "half0", 2.0)["pgr"]
    assert offset > 0
    assert f"alter v.xdut.xarray.vskewpgr dc = {offset:.6f}" in lines


def test_search_deck_names_the_vvp_from_the_run_folder():
    deck = bench.search_deck("header.spice", "", pathlib.Path("/work/Run_TT/fossa_cosim.vvp"))
    assert 'sim_args=["fossa_cosim.vvp"]' in deck
    assert "Run_TT" not in deck


# NGSPICE

def test_fatal_lines():
    assert critical_cell.fatal_line("ok\nError: no such device or model name v.x\n").startswith("Error")
    assert critical_cell.fatal_line("doAnalyses: TRAN:  Timestep too small; time = 1e-9")
    assert critical_cell.fatal_line("doAnalyses: pause requested\nsimulation interrupted\n") is None
    warning = "OSDI(debug) n.x1: WARNING: V(i1,c) voltage is greater than specified by vmax"
    assert not critical_cell.fatal_line(warning)


def test_session_runs_and_stops_on_an_error(tmp_path):
    deck = "* divider\nv1 in 0 1\nr1 in out 1k\nr2 out 0 1k\n.end\n"
    session = critical_cell.Session(tmp_path, "divider", deck)
    try:
        output = session.command("op", "print v(out)")
        assert any("5.000000e-01" in line for line in output)
        with pytest.raises(bench.BenchError):
            session.command("alter vnone dc = 1")
    finally:
        session.close()
    assert (tmp_path / "divider.log").is_file()


# COMMAND LINE

@pytest.mark.parametrize("argv", [["--code", "32"], ["--code", "-1"], ["--code", "three"]])
def test_code_outside_the_range_is_refused(argv):
    with pytest.raises(SystemExit):
        bench.main(argv)


# HALF CASES

def test_each_half_case_writes_the_driver_data_that_loads_its_disturbing_line():
    # column 15 is bit 3 of group 3: a half case writes another group, and its D3
    # is the data that joins the driver's inner node to the line on the stored 0's side
    for case in ("half1", "half0"):
        setup = bench.CASES[case]
        assert setup["group"] != 3
        assert (setup["word"] >> 3) & 1 == fossa_model.CASES[case]["data"]
    assert fossa_model.CASES["half1"]["data"] == 0 and fossa_model.DISTURBING["half1"] == "pgl"
    assert fossa_model.CASES["half0"]["data"] == 1 and fossa_model.DISTURBING["half0"] == "pgr"
    for case in ("write1", "write0"):
        setup = bench.CASES[case]
        assert setup["group"] == 3
        assert (setup["word"] >> 3) & 1 == fossa_model.CASES[case]["data"] == setup["after"]


# MODEL GUESS

FOUR = {"half1": 7.63, "half0": 8.62, "write1": 15.7, "write0": 15.7}


@pytest.mark.parametrize("guess", [7.64, 7.3, 8.0, 4.0, 11.0, 0.1, 30.0])
def test_a_guess_finds_the_same_limit_as_the_plain_search(guess):
    plain, plain_asked, _ = run_search(FOUR)
    guessed, asked, _ = run_search(FOUR, guess=guess)
    assert guessed["half1"] == plain["half1"] == pytest.approx(7.6)
    for case in ("half0", "write1", "write0"):
        assert guessed[case] >= 7.6
    if abs(guess - 7.63) < 0.5:
        assert len(asked) < len(plain_asked)


def test_a_guess_near_the_limit_tries_both_ends_of_its_window_first():
    _, asked, _ = run_search(FOUR, guess=7.64)
    assert asked[0] == ("half1", 8.1)
    assert ("half1", 7.1) in asked[:6]
    assert ("half1", 7.1) == next(step for step in asked if step[0] == "half1" and step[1] < 8.1)

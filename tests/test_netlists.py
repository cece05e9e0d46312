import collections
import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "cells"))

import gen_netlists  # noqa: E402


def line_loads(text):
    """Cell copies on each array line: a whole cell counts once on each of its lines, a load device m times."""
    loads = collections.Counter()
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0].startswith("x"):
            continue
        if fields[-1] == "bitcell8t":
            for net in fields[1:6]:
                loads[net, "cell"] += 1
            continue
        match = re.search(r"\bm=(\d+)\b", line)
        copies = int(match.group(1)) if match else 1
        kind = fields[0][1:3]
        drain, gate = fields[1], fields[2]
        loads[drain, kind] += copies
        loads[gate, kind] += copies
    return loads


def whole_cells(text):
    return {tuple(map(int, name.split("_"))) for name in re.findall(r"^xc(\d+_\d+) ", text, re.M)}


@pytest.mark.parametrize("build, read_stack", [(gen_netlists.cut_array, True), (gen_netlists.row_array, False)])
def test_every_line_carries_sixteen_cells(build, read_stack):
    loads = line_loads(build())
    for index in range(16):
        for line, kinds in (("wbl", ("cell", "pg")), ("wblb", ("cell", "pg")), ("wwl", ("cell",))):
            total = sum(loads[f"{line}{index}", kind] for kind in kinds)
            if line == "wwl":
                # a word line gates both access devices of a load cell
                total += loads[f"{line}{index}", "pg"] // 2
            assert total == 16, (line, index, total)
        if read_stack:
            assert loads[f"rbl{index}", "cell"] + loads[f"rbl{index}", "ra"] == 16
            assert loads[f"rwl{index}", "cell"] + loads[f"rwl{index}", "ra"] == 16


def test_cut_keeps_the_critical_row_and_column_whole():
    cells = whole_cells(gen_netlists.cut_array())
    assert len(cells) == 31
    assert (15, 15) in cells and (15, 0) in cells and (0, 15) in cells and (0, 0) not in cells


def test_row_keeps_the_critical_row_whole():
    cells = whole_cells(gen_netlists.row_array())
    assert cells == {(15, column) for column in range(16)}


def test_lumped_loads_are_kit_devices_only():
    # m= goes on the kit's device, never on a subcircuit of the project's own
    for text in (gen_netlists.cut_array(), gen_netlists.row_array()):
        for line in text.splitlines():
            if "m=" in line:
                assert line.split()[5] == "sg13_lv_nmos", line


def test_timing_loads_hold_the_periphery_alone():
    text = gen_netlists.macro_top("timing_loads", None)
    header = text.splitlines()[2].split()
    assert header[2:-6] == gen_netlists.TIMING_OUTPUTS.split()
    assert header[-6:] == ["q0", "q1", "q2", "q3", "vdd", "vss"]
    instances = {line.split()[-1] for line in text.splitlines() if line.startswith("x")}
    assert "timing" not in instances and "wireload16" in instances
    assert not any(line.startswith("xarray") for line in text.splitlines())

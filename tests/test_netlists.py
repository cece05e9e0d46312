import collections
import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "cells"))

import gen_netlists  # noqa: E402


def line_loads(text):
    """Cell copies on each array line: a whole cell counts once on each of its lines, a load device once."""
    loads = collections.Counter()
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0].startswith("x"):
            continue
        if fields[-1] == "bitcell8t":
            for net in fields[1:6]:
                loads[net, "cell"] += 1
            continue
        kind = fields[0][1:3]
        drain, gate = fields[1], fields[2]
        loads[drain, kind] += 1
        loads[gate, kind] += 1
    return loads


def whole_cells(text):
    return {tuple(map(int, name.split("_"))) for name in re.findall(r"^xc(\d+_\d+) ", text, re.M)}


@pytest.mark.parametrize("build", [gen_netlists.cut_array, gen_netlists.row_array])
def test_every_line_carries_sixteen_cells(build):
    loads = line_loads(build())
    for index in range(16):
        for line, kinds in (("wbl", ("cell", "pg")), ("wblb", ("cell", "pg")), ("wwl", ("cell",))):
            total = sum(loads[f"{line}{index}", kind] for kind in kinds)
            if line == "wwl":
                # a word line gates both access devices of a load cell
                total += loads[f"{line}{index}", "pg"] // 2
            assert total == 16, (line, index, total)
        assert loads[f"rbl{index}", "cell"] + loads[f"rbl{index}", "ra"] == 16
        assert loads[f"rwl{index}", "cell"] + loads[f"rwl{index}", "ra"] == 16


def test_cut_keeps_the_critical_row_and_column_whole():
    cells = whole_cells(gen_netlists.cut_array())
    assert len(cells) == 31
    assert (15, 15) in cells and (15, 0) in cells and (0, 15) in cells and (0, 0) not in cells


def test_row_keeps_the_critical_row_whole():
    cells = whole_cells(gen_netlists.row_array())
    assert cells == {(15, column) for column in range(16)}


@pytest.mark.parametrize("build, places", [(gen_netlists.cut_array, 225), (gen_netlists.row_array, 240)])
def test_load_cells_are_three_kit_devices_on_their_own_lines(build, places):
    # as drawn: Q on VSS, QB on VDD, the read access device's source on VSS, no m=
    text = build()
    loads = [line.split() for line in text.splitlines() if line.startswith(("xpg", "xra"))]
    assert len(loads) == 3 * places
    for fields in loads:
        assert fields[5] == "sg13_lv_nmos" and not any(f.startswith("m=") for f in fields)
        row, column = fields[0][4 if fields[0].startswith("xpg") else 3:].split("_")
        kind = fields[0][:4]
        expected = {"xpgl": [f"wbl{column}", f"wwl{row}", "vss", "vss"],
                    "xpgr": [f"wblb{column}", f"wwl{row}", "vdd", "vss"],
                    "xra": [f"rbl{column}", f"rwl{row}", "vss", "vss"]}[kind.rstrip("_0123456789")]
        assert fields[1:5] == expected, fields


def test_wire_loads_are_line_resistance_and_the_rail():
    # the extracted array carries every drawn line's capacitance; the rail and the
    # drivers' n-well on it are not drawn
    text = gen_netlists.wire_loads()
    elements = [line.split() for line in text.splitlines() if line[:1] in ("r", "c")]
    resistors = [fields for fields in elements if fields[0].startswith("r")]
    capacitors = [fields for fields in elements if fields[0].startswith("c")]
    assert len(resistors) == 5 * 16
    assert [fields[:4] for fields in capacitors] == [["cvwwl", "vwwl", "vss", "10.0f"],
                                                      ["cnwell", "vwwl", "vss", "48.0f"]]
    values = {fields[0]: float(fields[3]) for fields in resistors}
    # 69.58 um of Metal3 and 26 um of Metal2 at 0.515 ohm a um
    assert values["rwwl15"] == pytest.approx(35.8) and values["rrwl0"] == pytest.approx(35.8)
    assert values["rwbl15"] == pytest.approx(13.4) and values["rrbl3"] == pytest.approx(13.4)


def test_timing_loads_hold_the_periphery_alone():
    text = gen_netlists.macro_top("timing_loads", None)
    header = text.splitlines()[2].split()
    assert header[2:-6] == gen_netlists.TIMING_OUTPUTS.split()
    assert header[-6:] == ["q0", "q1", "q2", "q3", "vdd", "vss"]
    instances = {line.split()[-1] for line in text.splitlines() if line.startswith("x")}
    assert "timing" not in instances and "wireload16" in instances
    assert not any(line.startswith("xarray") for line in text.splitlines())

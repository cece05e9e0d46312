import json
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "layout"))

from rules import LAYERS, RuleError, latchup, main, read_layers, wide_spacing  # noqa: E402


def case(group, name=None):
    shapes = json.loads((CASES / f"rules_{group}.json").read_text())
    return shapes[name] if name else shapes


def write_gds(path, shapes):
    # The shapes are placed in a child cell to exercise flattening.
    library = gdstk.Library()
    body = library.new_cell("body")
    for layer, boxes in shapes.items():
        number, datatype = LAYERS[layer]
        for x0, y0, x1, y1 in boxes:
            body.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    library.new_cell("top").add(gdstk.Reference(body, (100, 40)))
    library.write_gds(str(path))
    return path


def layers(tmp_path, group, name):
    return read_layers(write_gds(tmp_path / f"{name}.gds", case(group, name)), "top")


# LATCH-UP

@pytest.mark.parametrize("name, distance, violations", [
    ("tie_at_15", 15.0, 0),
    ("corner_at_15", 15.0, 0),
    ("tie_at_20", 20.0, 0),
    ("tie_at_25", 25.0, 1),
    ("areas_12_18", 18.0, 0),
    ("areas_18_12", 18.0, 0),
    ("tie_in_nwell", 15.0, 0),
    ("nplus_in_nwell", 15.0, 0),
])
def test_tie_distance(tmp_path, name, distance, violations):
    found = latchup(layers(tmp_path, "latchup", name))
    assert found[0] == pytest.approx(distance, abs=0.01)
    assert found[1] == violations


def test_nplus_without_tie_fails(tmp_path):
    with pytest.raises(RuleError, match="no substrate tie"):
        latchup(layers(tmp_path, "latchup", "no_tie"))


def test_layout_without_activ_fails(tmp_path):
    with pytest.raises(RuleError, match="no Activ"):
        latchup(layers(tmp_path, "latchup", "no_activ"))


# WIDE-METAL SPACING

@pytest.mark.parametrize("name, violations, smallest", [
    ("metal1_021", 1, {"Metal1": 0.21}),
    ("metal1_022", 0, {"Metal1": 0.22}),
    ("metal1_narrow", 0, {}),
    ("metal1_short_run", 0, {"Metal1": 0.5}),
    ("metal2_023", 1, {"Metal2": 0.23}),
    ("metal2_024", 0, {"Metal2": 0.24}),
    ("metal2_ring", 4, {"Metal2": 0.23}),
    ("metal3_wide_059", 1, {"Metal3": 0.59}),
    ("metal3_wide_060", 0, {"Metal3": 0.6}),
    ("metal3_wide_020", 1, {"Metal3": 0.2}),
    ("metal3_wide_short_run", 0, {"Metal3": 0.5}),
    ("metal4_spaces_03_05", 0, {"Metal4": 0.3}),
    ("metal4_spaces_05_03", 0, {"Metal4": 0.3}),
    ("metal5_two_wide", 1, {"Metal5": 0.2}),
    ("topmetal2_49", 1, {"TopMetal2": 4.9}),
    ("topmetal2_50", 0, {"TopMetal2": 5.0}),
    ("topmetal2_short_run", 0, {}),
])
def test_wide_spacing(tmp_path, name, violations, smallest):
    found, gaps = wide_spacing(layers(tmp_path, "spacing", name))
    assert found == violations
    assert gaps == pytest.approx(smallest, abs=0.01)


# COMMAND LINE

def test_command_prints_figures(tmp_path, capsys):
    gds = write_gds(tmp_path / "layout.gds", case("layout"))
    assert main([str(gds), "top"]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "lu_b_distance_um = 15.0",
        "lu_b_violations = 0",
        "wide_space_violations = 1",
        "wide_space_min_um_metal1 = 0.21",
        "wide_space_min_um_metal2 = 0.24",
    ]


def test_missing_file_fails(tmp_path, capsys):
    assert main([str(tmp_path / "missing.gds"), "top"]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_garbled_file_fails(capsys):
    assert main([str(CASES / "rules_garbled.txt"), "top"]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_truncated_gds_fails(tmp_path, capsys):
    gds = write_gds(tmp_path / "layout.gds", case("layout"))
    gds.write_bytes(gds.read_bytes()[:200])
    assert main([str(gds), "top"]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_missing_cell_fails(tmp_path, capsys):
    gds = write_gds(tmp_path / "layout.gds", case("layout"))
    assert main([str(gds), "array16x16"]) == 1
    assert "no cell array16x16" in capsys.readouterr().err


@pytest.mark.parametrize("name, message", [("no_tie", "no substrate tie"), ("no_activ", "no Activ")])
def test_command_refuses_layout(tmp_path, capsys, name, message):
    gds = write_gds(tmp_path / "layout.gds", case("latchup", name))
    assert main([str(gds), "top"]) == 1
    assert message in capsys.readouterr().err


def test_check_refuses_far_tie(tmp_path, capsys):
    gds = write_gds(tmp_path / "layout.gds", case("latchup", "tie_at_25"))
    assert main([str(gds), "top"]) == 0
    assert main([str(gds), "top", "--check"]) == 1
    assert "LU.b: 1 N+ areas reach beyond 20 um" in capsys.readouterr().err


def test_check_refuses_close_wide_line(tmp_path, capsys):
    gds = write_gds(tmp_path / "layout.gds", case("layout"))
    assert main([str(gds), "top"]) == 0
    assert main([str(gds), "top", "--check"]) == 1
    error = capsys.readouterr().err
    assert "wide-line space: 1 places" in error
    assert "LU.b" not in error


def test_check_passes_clean_layout(tmp_path, capsys):
    gds = write_gds(tmp_path / "layout.gds", case("latchup", "tie_at_20"))
    assert main([str(gds), "top", "--check"]) == 0
    assert capsys.readouterr().err == ""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import window_report as report  # noqa: E402

FIGURES = {"model_c_min": 0, "model_code": 3, "model_t_wl_ps": 495.9, "model_sigma": 9.02,
           "t_crit_write1_ps": 114.1, "t_crit_write0_ps": 112.6, "peak_half1_v": 0.1846,
           "peak_half0_v": 0.1771}


def write_run(base, corner, figures=FIGURES, codes=32, cases=report.CASES):
    folder = base / corner / "spec" / "window_curves" / corner
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))
    rows = ["source,case,k,code,t_ps,level_v"]
    rows += [f"model,t_wl,,{code},{316.1 + 59.9 * code:.1f},1.30" for code in range(codes)]
    rows += [f"model,{case},0,,{114.1 if case.startswith('write') else 'inf'}," for case in cases]
    (folder / "window_curves.csv").write_text("\n".join(rows) + "\n")
    return folder


def test_the_codes_header_gives_each_corner_its_c_min(tmp_path):
    runs = {}
    for index, corner in enumerate(report.CORNERS):
        figures = dict(FIGURES, model_c_min=[0, 2, -1, 1, 0][index])
        folder = write_run(tmp_path, corner, figures)
        runs[corner] = {"figures": report.figures(folder), "rows": report.curve_rows(folder)}
    text = report.codes_header(runs)
    assert "    1: return 2;" in text and "    2: return 32;" in text and "    3: return 1;" in text
    assert '    4: return "fs_1p08V_85C";' in text


def test_a_missing_corner_or_figure_fails(tmp_path):
    with pytest.raises(report.ReportError, match="no run folder"):
        report.run_folder(tmp_path, "tt_1p20V_25C")
    folder = write_run(tmp_path, "tt_1p20V_25C", {"model_c_min": 0})
    with pytest.raises(report.ReportError, match="no model_code"):
        report.figures(folder)


def test_short_or_garbled_curves_fail(tmp_path):
    with pytest.raises(report.ReportError, match="31 codes"):
        report.curve_rows(write_run(tmp_path / "a", "tt_1p20V_25C", codes=31))
    with pytest.raises(report.ReportError, match="no model curve for half0"):
        report.curve_rows(write_run(tmp_path / "b", "tt_1p20V_25C", cases=("write1", "write0", "half1")))
    folder = write_run(tmp_path / "c", "tt_1p20V_25C")
    (folder / "window_curves.csv").write_text("source,case,k,code,t_ps,level_v\nmodel,t_wl,,0,fast,1.3\n")
    with pytest.raises(report.ReportError, match="not a number"):
        report.curve_rows(folder)

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FAULT = ROOT / "tests" / "faults" / "ctrl_early_compare.patch"


def run_bench(project, work):
    env = dict(os.environ, SIGNOFF_DIR=str(work))
    result = subprocess.run(
        ["make", "-s", "logic-bench"], cwd=project, env=env,
        capture_output=True, text=True, timeout=300,
    )
    assert result.returncode == 0, result.stderr
    figures = dict(re.findall(r"^(\w+) = (\d+)$", result.stdout, re.MULTILINE))
    assert set(figures) == {"failures", "reset_unknowns"}, result.stdout
    assert len(result.stdout.splitlines()) == 2, result.stdout
    return {name: int(value) for name, value in figures.items()}


def copy_project(target):
    for folder in ("rtl", "tb", "model"):
        shutil.copytree(ROOT / folder, target / folder)
    shutil.copy(ROOT / "Makefile", target / "Makefile")


def test_clean_bench_passes(tmp_path):
    figures = run_bench(ROOT, tmp_path)
    assert figures["failures"] == 0
    assert figures["reset_unknowns"] == 0


def test_early_compare_is_caught(tmp_path):
    project = tmp_path / "project"
    copy_project(project)
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(FAULT)], cwd=project, check=True)
    assert (project / "rtl" / "fossa_search.sv").read_text() != (ROOT / "rtl" / "fossa_search.sv").read_text()

    figures = run_bench(project, tmp_path / "work")
    assert figures["failures"] > 0


def test_broken_rtl_stops_the_bench(tmp_path):
    project = tmp_path / "project"
    copy_project(project)
    (project / "rtl" / "fossa_search.sv").write_text("module fossa_search(\n")

    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "work"))
    result = subprocess.run(["make", "-s", "logic-bench"], cwd=project, env=env,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode != 0
    assert "failures" not in result.stdout

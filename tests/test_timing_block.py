import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "timing_block.sp"
TOY = ROOT / "tests" / "cases" / "timing_bisection_toy.sp"
CLOCK_EDGE = 15.05e-9


def bisection_text():
    """The setup and hold bisection of the timing block bench, as the deck has it."""
    text = DECK.read_text()
    start = text.index("* SETUP AND HOLD AGAINST THE RISING EDGE AT 15 NS")
    end = text.index(".endc", start)
    return text[start:end]


def run_toy(tmp_path, open_after, closed=1.32):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    toy = TOY.read_text().replace("OPEN_AT", f"{CLOCK_EDGE + open_after:.4e}") \
        .replace("OPEN_END", f"{CLOCK_EDGE + open_after + 1e-12:.4e}").replace("CLOSED", f"{closed:g}")
    deck = tmp_path / "toy.sp"
    deck.write_text(toy + ".tran 10p 19.6n\n.control\n" + bisection_text() + ".endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    figures = dict(re.findall(r"^(\w+_ps) = (\S+)", result.stdout, re.M))
    return result, {name: float(value) for name, value in figures.items()}


@pytest.mark.parametrize("open_after", [0.0, 100e-12, -60e-12])
def test_the_bisection_finds_a_known_sampling_point(tmp_path, open_after):
    # a1 may rise until the switch opens, so setup is minus the opening's delay after
    # the clock edge, and a2 must stay up until then, so hold is plus that delay
    result, figures = run_toy(tmp_path, open_after)
    assert result.returncode == 0, result.stdout[-2000:]
    assert figures["setup_ps"] == pytest.approx(-open_after * 1e12, abs=4)
    assert figures["hold_ps"] == pytest.approx(open_after * 1e12, abs=4)
    assert figures["setup_unrepeated_ps"] == 0 and figures["hold_unrepeated_ps"] == 0


def test_a_latch_that_never_passes_fails_the_deck(tmp_path):
    result, _ = run_toy(tmp_path, 0.0, closed=0.0)
    assert result.returncode != 0
    assert "no setup and hold pair passed again" in result.stdout

import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))

from flow_figures import ReportError, main, route_violations, worst_slack  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# ROUTE

def test_clean_route_has_no_violations():
    assert route_violations(case("flow_route_clean.json"), case("flow_drc_clean.rpt")) == 0


def test_route_counts_drc_and_antenna_violations():
    assert route_violations(case("flow_route_violations.json"), case("flow_drc_violations.rpt")) == 4


def test_drc_report_must_agree_with_the_metrics():
    with pytest.raises(ReportError, match="lists 3"):
        route_violations(case("flow_route_clean.json"), case("flow_drc_violations.rpt"))
    with pytest.raises(ReportError, match="lists 0"):
        route_violations(case("flow_route_violations.json"), case("flow_drc_clean.rpt"))


@pytest.mark.parametrize("key", ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"])
def test_missing_route_count_fails(key):
    metrics = json.loads(case("flow_route_clean.json"))
    del metrics[key]
    with pytest.raises(ReportError, match="no count"):
        route_violations(json.dumps(metrics), "")
    metrics[key] = "0"
    with pytest.raises(ReportError, match="no count"):
        route_violations(json.dumps(metrics), "")


def test_garbled_route_reports_fail():
    with pytest.raises(ReportError, match="not JSON"):
        route_violations(case("flow_route_clean.json")[:40], "")
    with pytest.raises(ReportError, match="unreadable line"):
        route_violations(case("flow_route_violations.json"),
                         case("flow_drc_violations.rpt").replace("\tsrcs:", "srcs", 1))


# TIMING

def test_slow_corner_takes_setup_when_it_is_worse():
    assert worst_slack(case("flow_timing_slow.log"), "slow") == pytest.approx(0.0829, abs=1e-6)


def test_fast_corner_takes_hold_when_it_is_worse():
    assert worst_slack(case("flow_timing_fast.log"), "fast") == pytest.approx(0.1274, abs=1e-6)


def test_worst_is_taken_in_either_order():
    text = case("flow_timing_slow.log")
    swapped = text.replace("worst slack max 0.0829", "worst slack max 0.3766")
    swapped = swapped.replace("worst slack min 0.3766", "worst slack min 0.0829")
    assert worst_slack(swapped, "slow") == pytest.approx(0.0829, abs=1e-6)
    lower = text.replace("worst slack min 0.3766", "worst slack min 0.0415")
    assert worst_slack(lower, "slow") == pytest.approx(0.0415, abs=1e-6)


def test_negative_slack_keeps_its_sign():
    text = case("flow_timing_fast.log").replace("worst slack min 0.1274", "worst slack min -0.1274")
    assert worst_slack(text, "fast") == pytest.approx(-0.1274, abs=1e-6)


def test_report_of_the_other_corner_fails():
    with pytest.raises(ReportError, match="not for corner fast"):
        worst_slack(case("flow_timing_slow.log"), "fast")


@pytest.mark.parametrize("line, replacement", [
    ("worst slack max 0.0829\n", ""),
    ("worst slack min 0.3766\n", ""),
    ("worst slack max 0.0829", "worst slack max INF"),
    ("worst slack min 0.3766", "worst slack min 0.37.66"),
    ("worst slack max 0.0829", "worst slack max 0.0829\nworst slack max 0.5000"),
])
def test_missing_or_garbled_slack_fails(line, replacement):
    text = case("flow_timing_slow.log")
    assert line in text
    with pytest.raises(ReportError, match="worst slack"):
        worst_slack(text.replace(line, replacement), "slow")


def test_timing_session_warning_fails():
    text = case("flow_timing_slow.log").replace(
        "corner = slow", "[WARNING STA-0366] port 'u_we' not found.\ncorner = slow")
    with pytest.raises(ReportError, match="complained"):
        worst_slack(text, "slow")


def test_check_setup_finding_fails():
    text = case("flow_timing_slow.log")
    with pytest.raises(ReportError, match="check_setup found"):
        worst_slack(text.replace("END check_setup", "  search.done$_DFF_NN0_/CLK\nEND check_setup"), "slow")
    with pytest.raises(ReportError, match="no check_setup"):
        worst_slack(text.replace("END check_setup\n", ""), "slow")


def test_net_without_parasitics_fails():
    text = case("flow_timing_slow.log")
    with pytest.raises(ReportError, match="without parasitics"):
        worst_slack(text.replace(" clkload5/Y", " _282_/Y"), "slow")
    with pytest.raises(ReportError, match="without parasitics"):
        worst_slack(text.replace("Found 0 partially", "Found 2 partially"), "slow")
    with pytest.raises(ReportError, match="no parasitic annotation"):
        worst_slack(text.replace("Found 6 unannotated drivers.", ""), "slow")


# COMMAND

def figure_arguments(**changes):
    files = {"metrics": "flow_route_clean.json", "drc": "flow_drc_clean.rpt",
             "slow": "flow_timing_slow.log", "fast": "flow_timing_fast.log"} | changes
    return [part for key, name in files.items() for part in (f"--{key}", str(CASES / name))]


def test_command_prints_exactly_the_three_figures(capsys):
    assert main(figure_arguments()) == 0
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 0",
        "slack_slow_ns = 0.0829",
        "slack_fast_ns = 0.1274",
    ]


def test_command_fails_on_a_missing_report(capsys):
    assert main(figure_arguments(fast="flow_timing_none.log")) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "cannot read" in captured.err


def test_command_fails_on_swapped_corners(capsys):
    arguments = figure_arguments(slow="flow_timing_fast.log", fast="flow_timing_slow.log")
    assert main(arguments) == 1
    assert capsys.readouterr().out == ""


def test_bench_fails_without_the_flow(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), FLOW_HOME=str(tmp_path / "noflow"))
    result = subprocess.run(["make", "-s", "flow-bench"], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "flow stopped" in result.stderr

import argparse
import json
import math
import re
import sys
from pathlib import Path


class ReportError(Exception):
    pass


def route_violations(metrics_text, drc_text):
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise ReportError(f"route metrics are not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise ReportError("route metrics are not a JSON object")

    counts = {}
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(key)
        if type(value) is not int or value < 0:
            raise ReportError(f"route metrics have no count {key}")
        counts[key] = value

    # The router's own report must list exactly the violations that its metrics count.
    listed = len(re.findall(r"^violation type:", drc_text, re.MULTILINE))
    stray = [line for line in drc_text.splitlines()
             if line.strip() and not re.match(r"violation type:|\t(srcs|bbox|congestion)", line)]
    if stray:
        raise ReportError(f"unreadable line in the DRC report: {stray[0]!r}")
    if listed != counts["detailedroute__route__drc_errors"]:
        raise ReportError(f"the DRC report lists {listed} violations, the metrics count "
                          f"{counts['detailedroute__route__drc_errors']}")
    return sum(counts.values())


def worst_slack(report_text, corner):
    lines = report_text.splitlines()

    names = [line.split("=", 1)[1].strip() for line in lines if line.startswith("corner =")]
    if names != [corner]:
        raise ReportError(f"the timing report is not for corner {corner} alone: {names}")

    for line in lines:
        if re.match(r"\s*(\[(WARNING|ERROR)\b|Error:|Warning:)", line):
            raise ReportError(f"the timing session complained: {line.strip()}")

    # CHECK_SETUP
    try:
        begin, end = lines.index("BEGIN check_setup"), lines.index("END check_setup")
    except ValueError:
        raise ReportError("the timing report has no check_setup section") from None
    findings = [line for line in lines[begin + 1:end] if line.strip()]
    if end < begin or findings:
        raise ReportError(f"check_setup found: {findings[0] if findings else 'nothing readable'}")

    # ANNOTATION
    # Only the tree's dummy loads may lack parasitics, because their outputs drive no net.
    found = [(index, int(match[1]), match[2]) for index, line in enumerate(lines)
             if (match := re.fullmatch(r"Found (\d+) (unannotated|partially unannotated) drivers\.", line))]
    if [kind for _, _, kind in found] != ["unannotated", "partially unannotated"]:
        raise ReportError("the timing report has no parasitic annotation summary")
    (first, unannotated, _), (second, partial, _) = found
    pins = [line.strip() for line in lines[first + 1:second]]
    if partial or len(pins) != unannotated or not all(re.fullmatch(r"clkload\d+/\w+", pin) for pin in pins):
        raise ReportError(f"nets without parasitics: {unannotated} unannotated, {partial} partially")

    # SLACK
    slacks = {}
    for side in ("max", "min"):
        values = [line.split()[3] for line in lines if re.match(rf"worst slack {side} \S+$", line)]
        if len(values) != 1:
            raise ReportError(f"the timing report has {len(values)} 'worst slack {side}' lines")
        try:
            slacks[side] = float(values[0])
        except ValueError:
            raise ReportError(f"unreadable worst slack {side}: {values[0]!r}") from None
        if not math.isfinite(slacks[side]):
            raise ReportError(f"worst slack {side} is {values[0]}, so no path was timed")
    return min(slacks.values())


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--metrics", required=True, help="metrics JSON of the detailed route step")
    parser.add_argument("--drc", required=True, help="DRC report of the detailed router")
    parser.add_argument("--slow", required=True, help="timing report at the slow corner")
    parser.add_argument("--fast", required=True, help="timing report at the fast corner")
    options = parser.parse_args(argv)

    # signoff adds the bench name to each figure (flow.route_violations), so it is left out here.
    try:
        figures = {
            "route_violations": route_violations(read(options.metrics), read(options.drc)),
            "slack_slow_ns": worst_slack(read(options.slow), "slow"),
            "slack_fast_ns": worst_slack(read(options.fast), "fast"),
        }
    except ReportError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Routing violations and worst slacks of a finished stock-flow run of snapfuse_seq."""
import argparse
import re
import sys
from pathlib import Path

STAGE = Path("sky130hd/snapfuse_seq/base")
CORNERS = ("slow", "fast")
DERATES = {"early": 0.95, "late": 1.05}

RULE = re.compile(r"^={20,}\s*$")
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


class ReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text(errors="replace")


def route_violations(log):
    # the detailed router logs a count after every iteration; the last one stands
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not counts:
        raise ReportError("detailed route log has no violation count")
    if "[INFO DRT-0198] Complete detail routing." not in log:
        raise ReportError("detailed route log does not say that routing completed")
    return int(counts[-1])


def drc_entries(report):
    entries = sum(1 for line in report.splitlines() if line.startswith("violation type:"))
    stray = [line for line in report.splitlines()
             if line.strip() and not line.startswith(("violation type:", "  ", "\t"))]
    if stray:
        raise ReportError(f"unparsed line in the route DRC report: {stray[0]!r}")
    return entries


def sections(report, stage="finish"):
    lines = report.splitlines()
    found = {}
    i = 0
    while i < len(lines):
        if RULE.match(lines[i]) and i + 2 < len(lines) and lines[i + 1].startswith(stage + " "):
            title = lines[i + 1][len(stage) + 1:].strip()
            body = []
            i += 3
            while i < len(lines) and not RULE.match(lines[i]):
                body.append(lines[i])
                i += 1
            found[title] = "\n".join(body)
        else:
            i += 1
    if not found:
        raise ReportError(f"no {stage} sections in the timing report")
    return found


def section(found, title):
    if title not in found:
        raise ReportError(f"timing report has no section '{title}'")
    return found[title]


def path_slacks(body, title):
    slacks = [float(match.group(1)) for match in map(SLACK.match, body.splitlines()) if match]
    paths = body.count("Startpoint:")
    if paths == 0 or len(slacks) != paths:
        raise ReportError(f"section '{title}': {paths} paths but {len(slacks)} slacks")
    return slacks


def worst_slacks(report):
    found = sections(report)
    setup_title = "report_checks -path_delay max"
    hold_title = "report_checks -path_delay min"
    setup = min(path_slacks(section(found, setup_title), setup_title))
    hold = min(path_slacks(section(found, hold_title), hold_title))

    # the summary line must agree with the worst path printed
    summary = re.search(rf"^worst slack max {NUMBER}\s*$", section(found, "report_worst_slack"), re.M)
    if not summary:
        raise ReportError("section 'report_worst_slack' has no 'worst slack max' line")
    if abs(float(summary.group(1)) - setup) > 0.011:
        raise ReportError(f"worst slack max {summary.group(1)} disagrees with the worst setup path {setup}")
    return setup, hold


def check_derates(sdc):
    for side, factor in DERATES.items():
        values = [float(v) for v in re.findall(rf"^set_timing_derate\s+-{side}\s+{NUMBER}\s*$", sdc, re.M)]
        if not values:
            raise ReportError(f"final constraints carry no {side} derate")
        if any(abs(value - factor) > 1e-6 for value in values):
            raise ReportError(f"final constraints give a {side} derate of {values}, expected {factor}")


def check_corners(log):
    for corner in CORNERS:
        if not re.search(rf"^read_liberty -corner {corner} \S+\.lib\s*$", log, re.M):
            raise ReportError(f"final timing read no Liberty for the {corner} corner")


def figures(work):
    work = Path(work)
    logs = work / "logs" / STAGE
    reports = work / "reports" / STAGE
    results = work / "results" / STAGE

    violations = route_violations(read(logs / "5_2_route.log"))
    listed = drc_entries(read(reports / "5_route_drc.rpt"))
    if listed != violations:
        raise ReportError(f"route log counts {violations} violations but the DRC report lists {listed}")

    check_corners(read(logs / "6_report.log"))
    check_derates(read(results / "6_final.sdc"))
    setup, hold = worst_slacks(read(reports / "6_finish.rpt"))
    return violations, setup, hold


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("work", help="the flow's WORK_HOME")
    args = parser.parse_args()
    try:
        violations, setup, hold = figures(args.work)
    except ReportError as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:g}")
    print(f"hold_slack_ns = {hold:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

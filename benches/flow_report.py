#!/usr/bin/env python3
"""Setup and hold slack and routing violations from the flow's own reports."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = "davrin_seq"
CORNERS = ("slow", "fast")
SOURCES = [ROOT / "rtl" / "davrin_seq.sv", ROOT / "scripts" / "flow.py"]

_SECTION = re.compile(r"^=+\s*\n(finish [^\n]*)\n-+\s*\n", re.MULTILINE)
_CORNER = re.compile(r"^Corner:\s*(\S+)\s*$")
_SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")


class ReportError(Exception):
    pass


def sections(text):
    """The final report's sections by title."""
    found = {}
    marks = list(_SECTION.finditer(text))
    for number, mark in enumerate(marks):
        end = marks[number + 1].start() if number + 1 < len(marks) else len(text)
        title = mark.group(1).strip()
        if title in found:
            raise ReportError(f"section '{title}' appears twice")
        found[title] = text[mark.end():end]
    return found


def path_slacks(body, title):
    """(corner, slack) of every path that a report_checks section lists."""
    slacks = []
    corner = None
    for line in body.splitlines():
        match = _CORNER.match(line)
        if match:
            corner = match.group(1)
            continue
        match = _SLACK.match(line)
        if match:
            if corner not in CORNERS:
                raise ReportError(f"{title}: a slack with no slow or fast corner above it")
            value = float(match.group(1))
            if (match.group(2) == "MET") != (value >= 0):
                raise ReportError(f"{title}: slack {value} marked {match.group(2)}")
            slacks.append((corner, value))
            corner = None
    if not slacks:
        raise ReportError(f"{title}: no path slack found")
    return slacks


def worst_slacks(text):
    """Worst setup and hold slack over both corners, with the corner of each."""
    found = sections(text)
    result = {}
    for kind, title in (("setup", "finish report_checks -path_delay max"),
                        ("hold", "finish report_checks -path_delay min")):
        if title not in found:
            raise ReportError(f"no section '{title}' in the final report")
        corner, value = min(path_slacks(found[title], title), key=lambda pair: pair[1])
        result[kind] = (value, corner)

    # the flow's own summary must agree with the worst path
    summary = re.search(r"^worst slack max\s+(-?\d+(?:\.\d+)?)\s*$",
                        found.get("finish report_worst_slack", ""), re.MULTILINE)
    if not summary:
        raise ReportError("no 'worst slack max' in the final report")
    if abs(float(summary.group(1)) - result["setup"][0]) > 0.005:
        raise ReportError(f"worst slack max {summary.group(1)} differs from the worst setup path "
                          f"{result['setup'][0]}")
    return result


def route_violations(drc_text, log_text):
    """Violations after detailed routing, from its DRC report and its log."""
    listed = len(re.findall(r"^\s*violation type:", drc_text, re.MULTILINE))
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", log_text)
    if not counts:
        raise ReportError("the detailed router's log gives no number of violations")
    final = int(counts[-1])
    if final != listed:
        raise ReportError(f"the router's log says {final} violations, its report lists {listed}")
    return final


def read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise ReportError(f"{path}: cannot read ({error.strerror})") from None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="the flow's run folder (scripts/flow.py --out)")
    args = parser.parse_args()

    run = args.run if args.run.is_absolute() else ROOT / args.run
    reports = run / "reports" / "sky130hd" / DESIGN / "base"
    logs = run / "logs" / "sky130hd" / DESIGN / "base"
    final = reports / "6_finish.rpt"
    drc = reports / "5_route_drc.rpt"
    route_log = logs / "5_2_route.log"
    try:
        for path in (final, drc, route_log):
            if not path.is_file():
                raise ReportError(f"{path} is missing; run scripts/flow.py (make flow)")
        newest = max(source.stat().st_mtime for source in SOURCES)
        if final.stat().st_mtime < newest:
            raise ReportError(f"{final} is older than the RTL or the flow script; run make flow")
        slacks = worst_slacks(read(final))
        violations = route_violations(read(drc), read(route_log))
    except ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

    for kind, (value, corner) in slacks.items():
        print(f"worst {kind} path: {value:.2f} ns at the {corner} corner")
    print(f"setup_slack_ns = {slacks['setup'][0]:.3f}")
    print(f"hold_slack_ns = {slacks['hold'][0]:.3f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    main()

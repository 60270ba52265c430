#!/usr/bin/env python3
"""flow/flow_figures.py  figures of the stock OpenROAD flow's run of ldo_seq.

    python3 flow/flow_figures.py LOG_DIR REPORTS_DIR [--corners slow fast]

Reads the flow's own reports and prints exactly three lines:

    route_violations = N   violations left after detailed routing:
                           REPORTS_DIR/5_route_drc.rpt (one "violation type:"
                           entry each), which must agree with
                           detailedroute__route__drc_errors in
                           LOG_DIR/5_2_route.json
    setup_slack_ns = X     worst setup slack over the corners: the lower of
                           finish__timing__setup__ws in LOG_DIR/6_report.json
                           and the slack of every max path in the
                           report_checks sections of REPORTS_DIR/6_finish.rpt
    hold_slack_ns = Y      the same for hold: finish__timing__hold__ws and the
                           min paths

Exits non-zero, printing no figure, when a file or a section is missing, a
line that it must read does not parse, a path comes from a corner that was
not asked for, the final report was not timed at every asked corner, or the
metrics and the report disagree by more than the report's rounding.
"""

import argparse
import json
import math
import re
import sys
from pathlib import Path

# the final report prints slacks to 0.01 ns; the metrics to 6 digits
REPORT_ROUNDING_NS = 0.01
# OpenSTA's slack where no path is timed
NO_PATH_NS = 1e29

RULE_EQ = re.compile(r"^=+$")
RULE_DASH = re.compile(r"^-+$")
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
PATH_TYPE = re.compile(r"^Path Type: (max|min)\s*$")
CORNER = re.compile(r"^Corner: (\S+)\s*$")
CHECKS_TITLE = re.compile(r"^finish report_checks -path_delay (max|min)( reg to reg)?$")
DRC_HEAD = re.compile(r"^violation type: \S.*$")
DRC_BODY = re.compile(r"^\s+(srcs:|bbox = |comment:|congestion information:).*$")


class ReportError(Exception):
    """A report that can't be read: the figures are not known."""


def read_text(path):
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text()


def read_json_number(path, key):
    text = read_text(path)
    try:
        data = json.loads(text)
    except json.JSONDecodeError as err:
        raise ReportError(f"{path}: not JSON ({err})") from None
    if not isinstance(data, dict) or key not in data:
        raise ReportError(f"{path}: no {key}")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{path}: {key} is {value!r}, not a number")
    return value


def route_violations(log_dir, reports_dir):
    """The DRC entries left by detailed routing, checked against its metric."""
    rpt = reports_dir / "5_route_drc.rpt"
    count = 0
    open_entry = False
    for number, line in enumerate(read_text(rpt).splitlines(), 1):
        if not line.strip():
            continue
        if DRC_HEAD.match(line):
            count += 1
            open_entry = True
        elif DRC_BODY.match(line) and open_entry:
            continue
        else:
            raise ReportError(f"{rpt}:{number}: unparsed line {line!r}")
    metric = read_json_number(log_dir / "5_2_route.json", "detailedroute__route__drc_errors")
    if metric != int(metric) or metric < 0:
        raise ReportError(f"5_2_route.json: drc_errors is {metric!r}, not a count")
    if int(metric) != count:
        raise ReportError(f"{rpt} lists {count} violations, 5_2_route.json counts {int(metric)}")
    return count


def sections(text):
    """Title and lines of each section of an ORFS report: ===, title, ---, body."""
    lines = text.splitlines()
    found = []
    index = 0
    while index < len(lines):
        if (RULE_EQ.match(lines[index]) and index + 2 < len(lines)
                and RULE_DASH.match(lines[index + 2])):
            title = lines[index + 1].strip()
            body_start = index + 3
            end = body_start
            while end < len(lines) and not (
                    RULE_EQ.match(lines[end]) and end + 2 < len(lines)
                    and RULE_DASH.match(lines[end + 2])):
                end += 1
            found.append((title, lines[body_start:end], body_start + 1))
            index = end
        else:
            index += 1
    return found


def paths(body, first_line, rpt, delay_type, corners):
    """(corner, slack) of each path of a report_checks section."""
    found = []
    current = None

    def close(path):
        for key in ("type", "corner", "slack"):
            if path[key] is None:
                raise ReportError(f"{rpt}:{path['line']}: path without its {key}")
        found.append((path["corner"], path["slack"]))

    for offset, line in enumerate(body):
        number = first_line + offset
        if line.startswith("Startpoint:"):
            if current is not None:
                close(current)
            current = {"line": number, "type": None, "corner": None, "slack": None}
            continue
        if current is None:
            if line.strip() and line.strip() != "No paths found.":
                raise ReportError(f"{rpt}:{number}: unparsed line {line!r}")
            continue
        if line.startswith("Path Type:"):
            match = PATH_TYPE.match(line)
            if not match:
                raise ReportError(f"{rpt}:{number}: unparsed line {line!r}")
            if match.group(1) != delay_type:
                raise ReportError(f"{rpt}:{number}: a {match.group(1)} path "
                                  f"in a {delay_type} section")
            current["type"] = match.group(1)
        elif line.startswith("Corner:"):
            match = CORNER.match(line)
            if not match:
                raise ReportError(f"{rpt}:{number}: unparsed line {line!r}")
            if match.group(1) not in corners:
                raise ReportError(f"{rpt}:{number}: corner {match.group(1)} "
                                  f"is none of {' '.join(corners)}")
            current["corner"] = match.group(1)
        elif "slack (" in line:
            match = SLACK.match(line)
            if not match:
                raise ReportError(f"{rpt}:{number}: unparsed line {line!r}")
            value = float(match.group(1))
            if (match.group(2) == "MET") != (value >= 0) and value != 0:
                raise ReportError(f"{rpt}:{number}: slack {value} marked {match.group(2)}")
            if current["slack"] is not None:
                raise ReportError(f"{rpt}:{number}: a second slack in one path")
            current["slack"] = value
    if current is not None:
        close(current)
    return found


def timed_corners(found, rpt):
    """The corners named in the final report's report_power section."""
    for title, body, _ in found:
        if title == "finish report_power":
            return {m.group(1) for m in map(CORNER.match, body) if m}
    raise ReportError(f"{rpt}: no section 'finish report_power'")


def worst_slacks(log_dir, reports_dir, corners):
    """Worst setup and hold slack (ns) over the corners."""
    rpt = reports_dir / "6_finish.rpt"
    found = sections(read_text(rpt))
    loaded = timed_corners(found, rpt)
    if loaded != set(corners):
        raise ReportError(f"{rpt}: timed at corners {' '.join(sorted(loaded)) or 'none'}, "
                          f"not {' '.join(corners)}")
    worst = {}
    for delay_type, metric_key in (("max", "finish__timing__setup__ws"),
                                   ("min", "finish__timing__hold__ws")):
        main_title = f"finish report_checks -path_delay {delay_type}"
        if not any(title == main_title for title, _, _ in found):
            raise ReportError(f"{rpt}: no section '{main_title}'")
        slacks = []
        for title, body, first in found:
            match = CHECKS_TITLE.match(title)
            if match and match.group(1) == delay_type:
                slacks += [slack for _, slack in paths(body, first, rpt, delay_type, corners)]
        if not slacks:
            raise ReportError(f"{rpt}: no {delay_type} path in '{main_title}'")
        metric = read_json_number(log_dir / "6_report.json", metric_key)
        if abs(metric) >= NO_PATH_NS:
            raise ReportError(f"6_report.json: {metric_key} is {metric}: nothing was timed")
        if abs(metric - min(slacks)) > REPORT_ROUNDING_NS:
            raise ReportError(f"6_report.json: {metric_key} is {metric}, the report's "
                              f"worst {delay_type} path {min(slacks)}")
        worst[delay_type] = min(metric, min(slacks))
    return worst["max"], worst["min"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("log_dir", type=Path)
    parser.add_argument("reports_dir", type=Path)
    parser.add_argument("--corners", nargs="+", default=["slow", "fast"])
    args = parser.parse_args(argv)
    try:
        violations = route_violations(args.log_dir, args.reports_dir)
        setup, hold = worst_slacks(args.log_dir, args.reports_dir, args.corners)
    except ReportError as err:
        print(f"flow_figures: {err}", file=sys.stderr)
        return 1
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

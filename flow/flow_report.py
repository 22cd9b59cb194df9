"""Ricora counter flow figures"""

import argparse
import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
TIME_UNITS_NS = {"ps": 1e-3, "ns": 1.0, "us": 1e3}

# Section of a report: a rule of '=', a title, a rule of '-', then the body
SECTION_RULE = "=" * 74
TITLE_RULE = "-" * 74
SECTION_TITLE = re.compile(r"^finish (?P<title>\S.*)$")

# Worst endpoint of a path group in 'report_checks -format end'
GROUP_HEADER = re.compile(r"^(?P<delay>max|min)_delay/(?:setup|hold) group \S+$")
COLUMN_HEADERS = (
    re.compile(r"^Required\s+Actual$"),
    re.compile(r"^Endpoint\s+Delay\s+Delay\s+Slack$"),
    re.compile(r"^-+$"),
)
NO_PATHS = "No paths found."
NUMBER = r"-?\d+(?:\.\d+)?"
ENDPOINT_ROW = re.compile(
    rf"^\S+ \([^()\s]+\)\s+(?P<required>{NUMBER})\s+(?P<actual>{NUMBER})\s+(?P<slack>{NUMBER})"
    r" \((?P<status>MET|VIOLATED)\)$"
)

# Detailed router log
ROUTE_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (?P<count>\d+)\.$")
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."

# Metrics after routing
CELL_COUNT_KEY = "finish__design__instance__count__stdcell"
CELL_AREA_KEY = "finish__design__instance__area__stdcell"
TAP_COUNT_KEY = "finish__design__instance__count__class:tap_cell"
TAP_AREA_KEY = "finish__design__instance__area__class:tap_cell"
CORE_AREA_KEY = "finish__design__core__area"


class FlowReportError(Exception):
    """A report, a section or a line that can't be read."""


def sections(text):
    """Bodies of a report's sections by title; a title seen twice is an error."""
    lines = text.splitlines()
    found = {}
    index = 0
    while index < len(lines):
        if lines[index].strip() != SECTION_RULE:
            index += 1
            continue
        if index + 2 >= len(lines) or lines[index + 2].strip() != TITLE_RULE:
            raise FlowReportError(f"line {index + 1}: a section rule without a title")
        match = SECTION_TITLE.match(lines[index + 1].strip())
        if not match:
            raise FlowReportError(f"line {index + 2}: unreadable section title: {lines[index + 1]!r}")
        title = match.group("title")
        if title in found:
            raise FlowReportError(f"section '{title}' appears twice")
        end = index + 3
        while end < len(lines) and lines[end].strip() != SECTION_RULE:
            end += 1
        found[title] = lines[index + 3:end]
        index = end
    return found


def section(found, title):
    if title not in found:
        raise FlowReportError(f"section '{title}' is missing")
    return found[title]


def time_unit_ns(body):
    """Nanoseconds in the report's unit of time."""
    lines = [line.strip() for line in body if line.strip()]
    if len(lines) != 1 or not lines[0].startswith("time "):
        raise FlowReportError(f"unreadable units section: {body!r}")
    unit = lines[0].split(None, 1)[1]
    if unit not in TIME_UNITS_NS:
        raise FlowReportError(f"unknown time unit '{unit}'")
    return TIME_UNITS_NS[unit]


def decimals(number):
    return len(number.partition(".")[2])


def worst_slack(body, delay, scale):
    """Worst slack in ns over the path groups of one report_checks section."""
    slacks = []
    for number, raw in enumerate(body, 1):
        line = raw.strip()
        if not line or line == NO_PATHS or any(header.match(line) for header in COLUMN_HEADERS):
            continue
        header = GROUP_HEADER.match(line)
        if header:
            if header.group("delay") != delay:
                raise FlowReportError(f"a {header.group('delay')} group in the {delay} section: {line!r}")
            continue
        row = ENDPOINT_ROW.match(line)
        if not row:
            raise FlowReportError(f"unreadable line {number} of the {delay} section: {line!r}")
        required, actual, slack = (float(row.group(key)) for key in ("required", "actual", "slack"))

        # The slack must agree with its own columns and its verdict
        expected = required - actual if delay == "max" else actual - required
        if abs(expected - slack) > 1.5 * 10.0 ** -decimals(row.group("slack")):
            raise FlowReportError(f"slack {slack} disagrees with its columns ({expected:.4f}): {line!r}")
        status = row.group("status")
        if (status == "MET" and slack < 0.0) or (status == "VIOLATED" and slack > 0.0):
            raise FlowReportError(f"slack {slack} disagrees with its verdict: {line!r}")
        slacks.append(slack * scale)
    if not slacks:
        raise FlowReportError(f"the {delay} section has no constrained endpoint")
    return min(slacks)


def corner_slacks(text, corners=CORNERS):
    """{corner: {'setup': ns, 'hold': ns}} from the report of each corner."""
    found = sections(text)
    scale = time_unit_ns(section(found, "units"))
    slacks = {}
    for corner in corners:
        slacks[corner] = {
            name: worst_slack(section(found, f"report_checks -path_delay {delay} -scenes {corner}"), delay, scale)
            for name, delay in (("setup", "max"), ("hold", "min"))
        }
    return slacks


def worst_over_corners(slacks, name):
    return min(values[name] for values in slacks.values())


def route_violations(text):
    """Violations left after the detailed router's last pass."""
    counts = []
    for raw in text.splitlines():
        line = raw.strip()
        if "DRT-0199" not in line:
            continue
        match = ROUTE_COUNT.match(line)
        if not match:
            raise FlowReportError(f"unreadable violation count: {line!r}")
        counts.append(int(match.group("count")))
    if ROUTE_DONE not in text:
        raise FlowReportError("the detailed router did not complete")
    if not counts:
        raise FlowReportError("the router log gives no violation count")
    return counts[-1]


def metric(metrics, key):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowReportError(f"metric {key} is missing or not a number: {value!r}")
    return value


def cell_figures(text):
    """Cells other than taps and fills, their area and the core area after routing."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowReportError(f"unreadable metrics: {error}") from error
    if not isinstance(metrics, dict):
        raise FlowReportError("the metrics are not a table")
    count = metric(metrics, CELL_COUNT_KEY) - metric(metrics, TAP_COUNT_KEY)
    area = metric(metrics, CELL_AREA_KEY) - metric(metrics, TAP_AREA_KEY)
    return {"cell_count": int(count), "cell_area_um2": area, "core_area_um2": metric(metrics, CORE_AREA_KEY)}


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowReportError(f"can't read {path}: {error.strerror}") from error


def figures(reports, logs, corners=CORNERS):
    """Every figure as (name, value)."""
    slacks = corner_slacks(read(Path(reports) / "6_finish_corners.rpt"), corners)
    lines = [
        ("setup_slack_ns", worst_over_corners(slacks, "setup")),
        ("hold_slack_ns", worst_over_corners(slacks, "hold")),
        ("route_violations", route_violations(read(Path(logs) / "5_2_route.log"))),
    ]
    for corner in corners:
        lines.append((f"setup_slack_{corner}_ns", slacks[corner]["setup"]))
        lines.append((f"hold_slack_{corner}_ns", slacks[corner]["hold"]))
    lines.extend(cell_figures(read(Path(logs) / "6_report.json")).items())
    return lines


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Figures of the counter's flow after routing")
    parser.add_argument("--reports", required=True, help="the flow's reports folder")
    parser.add_argument("--logs", required=True, help="the flow's logs folder")
    options = parser.parse_args(arguments)
    try:
        lines = figures(options.reports, options.logs)
    except FlowReportError as error:
        print(f"flow report: error: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        if isinstance(value, int):
            text = str(value)
        else:
            text = f"{value:.2f}" if name.endswith("_um2") else f"{value:.4f}"
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

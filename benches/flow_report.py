"""Figures of the controller's OpenROAD flow, from its routing DRC report and its corner timing reports."""

import math
import re
from pathlib import Path

CORNERS = ("slow", "fast")
SLACKS = ("setup_slack_ns", "hold_slack_ns")
COUNTS = ("max_slew_violations", "max_capacitance_violations", "max_fanout_violations", "antenna_violations")
CLOCK_GATES = 2
LINE = re.compile(r"^(\w+) = (\S+)$")


def drc_markers(path):
    """Number of markers in the detailed router's DRC report.

    The router writes an empty report for a clean layout. Every marker opens with its type and
    has a bounding box, so text without them is taken as a garbled report.
    """
    text = Path(path).read_text()
    markers = 0
    boxed = 0
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("violation type:"):
            markers += 1
        elif stripped.startswith("bbox ="):
            boxed += 1
    if text.strip() and (markers == 0 or boxed != markers):
        raise ValueError(f"{path}: {markers} markers with {boxed} bounding boxes")
    return markers


def read_corner(path):
    """One corner's report as a dictionary: its name, both slacks in ns and the violation counts."""
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = LINE.match(line.strip())
        if not match:
            raise ValueError(f"{path}:{number}: unreadable line {line!r}")
        name, value = match.groups()
        if name in values:
            raise ValueError(f"{path}:{number}: {name} is given twice")
        values[name] = value

    missing = [name for name in ("corner", *SLACKS, *COUNTS, "clock_gates") if name not in values]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    if values["corner"] not in CORNERS:
        raise ValueError(f"{path}: unknown corner {values['corner']}")

    report = {"corner": values["corner"]}
    for name in SLACKS:
        try:
            report[name] = float(values[name])
        except ValueError:
            raise ValueError(f"{path}: {name} is not a number: {values[name]}") from None
        # an unconstrained design reports an infinite slack
        if not math.isfinite(report[name]):
            raise ValueError(f"{path}: {name} is {values[name]}, so nothing was timed")
    for name in COUNTS:
        if not values[name].isdigit():
            raise ValueError(f"{path}: {name} is not a count: {values[name]}")
        report[name] = int(values[name])
    if values["clock_gates"] != str(CLOCK_GATES):
        raise ValueError(f"{path}: {values['clock_gates']} of the {CLOCK_GATES} hand-placed clock gates are left")
    return report


def summary(drc_report, corner_reports):
    """The flow's figures: worst slacks of the two corners and the violation total.

    The total counts the routing DRC markers, the antenna violations and, at the worse of the
    two corners, the max slew, max capacitance and max fanout violations.
    """
    corners = [read_corner(path) for path in corner_reports]
    names = sorted(report["corner"] for report in corners)
    if names != sorted(CORNERS):
        raise ValueError(f"expected one report for each of {', '.join(CORNERS)}, got {', '.join(names) or 'none'}")

    figures = {
        "drc_markers": drc_markers(drc_report),
        "setup_slack_ns": min(report["setup_slack_ns"] for report in corners),
        "hold_slack_ns": min(report["hold_slack_ns"] for report in corners),
    }
    for name in COUNTS:
        figures[name] = max(report[name] for report in corners)
    figures["violations"] = figures["drc_markers"] + sum(figures[name] for name in COUNTS)
    for report in corners:
        figures[f"setup_slack_{report['corner']}_ns"] = report["setup_slack_ns"]
        figures[f"hold_slack_{report['corner']}_ns"] = report["hold_slack_ns"]
    return figures

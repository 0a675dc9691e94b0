"""Figures of the routed logic from the flow's check report (flow/report.tcl).

The report has one section a check, each opened by a line "== NAME" and the whole closed by
"== end". Slack is the worst over every path group of the section, in the report's own time unit,
and is returned in ns.
"""

import argparse
import re
import sys
from pathlib import Path

from .error import MeasurementError

SECTION = re.compile(r"^== (.+)$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
UNIT = re.compile(r"^(\w+) 1(\w+)$")
ROUTE = re.compile(r"^(drc markers|antenna nets|unrouted nets) (\d+)$")
GROUP_HEADER = re.compile(r"^Group\s+Slack$")
RULE = re.compile(r"^-+$")
GROUP = re.compile(rf"^(\S.*?)\s+({NUMBER})$")
CELL_HEADER = re.compile(r"^Cell type report:\s+Count\s+Area$")
CELL = re.compile(rf"^([A-Za-z][A-Za-z -]*?)\s+(\d+)\s+({NUMBER})$")
AREA = re.compile(rf"^Design area ({NUMBER}) um\^2 ({NUMBER})% utilization\.$")

TIME_IN_NS = {"ps": 1e-3, "ns": 1.0}
SCENES = ("slow", "fast")
CHECKS = ("setup", "hold")
SECTIONS = ("units", "route", *(f"{scene} {check}" for scene in SCENES for check in CHECKS),
            "clocks", "cells", "end")


def sections(text):
    """The report's sections by name, each as its list of stripped non-blank lines."""
    found, name = {}, None
    for number, line in enumerate(text.splitlines(), 1):
        if match := SECTION.match(line.strip()):
            name = match.group(1)
            if name in found:
                raise MeasurementError(f"flow report: section '{name}' twice (line {number})")
            found[name] = []
        elif line.strip():
            if name is None:
                raise MeasurementError(f"flow report: line {number} before any section")
            found[name].append(line.strip())
    missing = [name for name in SECTIONS if name not in found]
    if missing:
        raise MeasurementError(f"flow report: no section {', '.join(missing)}")
    unknown = [name for name in found if name not in SECTIONS]
    if unknown:
        raise MeasurementError(f"flow report: unknown section {', '.join(unknown)}")
    if found["end"]:
        raise MeasurementError("flow report: text after its end")
    return found


def time_scale(lines):
    """ns per unit of the report's times."""
    units = {}
    for line in lines:
        match = UNIT.match(line)
        if not match:
            raise MeasurementError(f"flow report: unit line '{line}'")
        units[match.group(1)] = match.group(2)
    if units.get("time") not in TIME_IN_NS:
        raise MeasurementError(f"flow report: time unit {units.get('time')} is not ps or ns")
    return TIME_IN_NS[units["time"]]


def route_violations(lines):
    """DRC markers, antenna nets and unrouted nets together; each must be reported once."""
    counts = {}
    for line in lines:
        match = ROUTE.match(line)
        if not match or match.group(1) in counts:
            raise MeasurementError(f"flow report: route line '{line}'")
        counts[match.group(1)] = int(match.group(2))
    if len(counts) != 3:
        raise MeasurementError(f"flow report: route counts {sorted(counts)}, three needed")
    return sum(counts.values())


def worst_slack(lines, name):
    """Least slack over the path groups of one section, in the report's time unit."""
    if len(lines) < 3 or not GROUP_HEADER.match(lines[0]) or not RULE.match(lines[1]):
        raise MeasurementError(f"flow report: {name} holds no slack table")
    slacks = []
    for line in lines[2:]:
        match = GROUP.match(line)
        if not match:
            raise MeasurementError(f"flow report: {name} line '{line}'")
        slacks.append(float(match.group(2)))
    return min(slacks)


def cells(lines):
    """Standard cells without fill and tap cells, and the design's area in um^2."""
    if not lines or not CELL_HEADER.match(lines[0]):
        raise MeasurementError("flow report: cells holds no cell table")
    counts, area = {}, None
    for line in lines[1:]:
        if match := CELL.match(line):
            counts[match.group(1)] = int(match.group(2))
        elif (match := AREA.match(line)) and area is None:
            area = float(match.group(1))
        else:
            raise MeasurementError(f"flow report: cells line '{line}'")
    if "Total" not in counts or area is None:
        raise MeasurementError("flow report: no total cell count or design area")
    return counts["Total"] - counts.get("Fill cell", 0) - counts.get("Tap cell", 0), area


def flow_figures(text):
    """The flow bench's figures from its check report, in the order it prints them.

    A register without a clock, or an endpoint without a requirement, leaves slack that does not
    cover the whole design, so the clock check's section must be empty.
    """
    found = sections(text)
    scale = time_scale(found["units"])
    if found["clocks"]:
        raise MeasurementError("flow report: timing does not cover every register: "
                               + "; ".join(found["clocks"]))
    slack = {f"{scene}_{check}": worst_slack(found[f"{scene} {check}"], f"{scene} {check}") * scale
             for scene in SCENES for check in CHECKS}
    count, area = cells(found["cells"])
    figures = {"route_violations": route_violations(found["route"])}
    for scene in SCENES:
        figures[f"slack_{scene}_ns"] = min(slack[f"{scene}_setup"], slack[f"{scene}_hold"])
    figures.update({f"{name}_ns": value for name, value in slack.items()})
    figures.update({"cells": count, "area_um2": area})
    return figures


def main():
    parser = argparse.ArgumentParser(description="figures of the flow's check report")
    parser.add_argument("report", type=Path)
    arguments = parser.parse_args()
    try:
        figures = flow_figures(arguments.report.read_text())
    except (MeasurementError, OSError) as error:
        print(f"flow report: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()

"""Figures from the reports of the logic's OpenROAD flow."""

import re

SLACK_LINE = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$", re.M)
STARTPOINT = re.compile(r"^Startpoint: (\S+)", re.M)
ENDPOINT = re.compile(r"^Endpoint: (\S+)", re.M)
DRC_ENTRY = re.compile(r"^violation type: ")
DRC_DETAIL = re.compile(r"^\s+(srcs:|comment:|bbox = )")
MARKER_COUNT = re.compile(r"^checks: (\d+) routing markers$", re.M)
ANTENNA_COUNT = re.compile(r"\[INFO ANT-000([12])\] Found (\d+) (pin|net) violations\.")
CELL_LINE = re.compile(r"^checks: .*\bcells?\b.*$", re.M)
CELL_FIGURES = re.compile(r"^checks: (\d+) logic cells, (\d+\.\d+) um2$")


class FlowReportError(Exception):
    """A report that is missing, empty or not in the expected form."""


def worst_path(text, source="report"):
    """Worst (slack, startpoint, endpoint) of an OpenSTA report_checks report."""
    if "No paths found" in text:
        raise FlowReportError(f"{source}: no constrained path was reported")
    paths = []
    for block in re.split(r"(?m)^(?=Startpoint: )", text):
        slacks = SLACK_LINE.findall(block)
        if not slacks:
            continue
        if len(slacks) != 1:
            raise FlowReportError(f"{source}: a path carries {len(slacks)} slack lines")
        value, verdict = float(slacks[0][0]), slacks[0][1]
        if (value < 0) != (verdict == "VIOLATED"):
            raise FlowReportError(f"{source}: slack {value} is marked {verdict}")
        start, end = STARTPOINT.search(block), ENDPOINT.search(block)
        if not start or not end:
            raise FlowReportError(f"{source}: a slack line has no start or end point")
        paths.append((value, start.group(1), end.group(1)))
    if not paths:
        raise FlowReportError(f"{source}: no slack line found")
    return min(paths)


def worst_corner(slacks):
    """The (corner, slack, start, end) with the least slack of {corner: (slack, start, end)}."""
    if not slacks:
        raise FlowReportError("no corner was timed")
    corner = min(slacks, key=lambda name: slacks[name][0])
    return (corner, *slacks[corner])


def drc_count(text, source="report"):
    """Number of violations in a detailed router DRC report; an empty report has none."""
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        if DRC_ENTRY.match(line):
            count += 1
        elif line.strip() and not (count and DRC_DETAIL.match(line)):
            raise FlowReportError(f"{source}:{number}: unexpected line {line.strip()[:60]!r}")
    return count


def marker_count(log, source="log"):
    """Routing markers that the checks script counted in the layout after check_drc."""
    found = MARKER_COUNT.findall(log)
    if len(found) != 1:
        raise FlowReportError(f"{source}: {len(found)} routing marker counts, one expected")
    return int(found[0])


def antenna_count(log, source="log"):
    """Pin and net antenna violations as check_antennas logged them, as (pins, nets)."""
    found = {}
    for code, value, kind in ANTENNA_COUNT.findall(log):
        if kind != ("pin" if code == "1" else "net"):
            raise FlowReportError(f"{source}: ANT-000{code} counts {kind}s")
        if kind in found:
            raise FlowReportError(f"{source}: check_antennas reported {kind}s twice")
        found[kind] = int(value)
    if set(found) != {"pin", "net"}:
        raise FlowReportError(f"{source}: no antenna counts from check_antennas")
    return found["pin"], found["net"]


def check_setup_clean(text, source="report"):
    """Raise unless OpenSTA's check_setup reported nothing."""
    lines = [line for line in text.splitlines() if line.strip()]
    if lines:
        raise FlowReportError(f"{source}: timing is not fully constrained: {lines[0].strip()[:80]}")


def cell_figures(log, source="log"):
    """Logic cells and their area in um2 on the routed layout, as (cells, area)."""
    lines = CELL_LINE.findall(log)
    if len(lines) != 1:
        raise FlowReportError(f"{source}: {len(lines)} cell count lines, one expected")
    found = CELL_FIGURES.match(lines[0])
    if not found:
        raise FlowReportError(f"{source}: garbled cell count line {lines[0][:60]!r}")
    cells, area = int(found.group(1)), float(found.group(2))
    if cells == 0 or area <= 0:
        raise FlowReportError(f"{source}: no logic cells counted")
    return cells, area

# ----------------------------------------------------------------------------
# report.py   Flow figures from routing and timing reports
# ----------------------------------------------------------------------------

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

CORNERS = ("slow", "fast")

# OpenSTA prints INF or a huge number where nothing is constrained
UNCONSTRAINED_NS = 1e6

DRC_ENTRY = re.compile(r"^\s*violation type:", re.MULTILINE)
DRC_DETAIL = re.compile(r"^\s*(violation type:|srcs:|bbox\s*=)")
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
CORNER = re.compile(r"^figure corner (\S+)\s*$", re.MULTILINE)
ANTENNA_NETS = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", re.MULTILINE)
CELLS = re.compile(r"^figure cells (\d+)\s*$", re.MULTILINE)
CELL_AREA = re.compile(r"^figure cell_area_um2 (\S+)\s*$", re.MULTILINE)
DIE = re.compile(r"^figure die_um (\S+) (\S+)\s*$", re.MULTILINE)


class ReportError(Exception):
    """A report that is missing or can't be read."""


@dataclass
class Timing:
    corner: str
    setup_ns: float
    hold_ns: float
    antenna_nets: int

    @property
    def worst_ns(self):
        return min(self.setup_ns, self.hold_ns)


@dataclass
class Design:
    cells: int
    cell_area_um2: float
    width_um: float
    height_um: float


# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------

def read_report(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from error


def one(pattern, text, what):
    found = pattern.findall(text)
    if len(found) != 1:
        raise ReportError(f"{what}: expected one line, found {len(found)}")
    return found[0]


def number(text, what):
    try:
        value = float(text)
    except ValueError as error:
        raise ReportError(f"{what}: '{text}' is not a number") from error
    if not math.isfinite(value) or abs(value) >= UNCONSTRAINED_NS:
        raise ReportError(f"{what}: {text} means nothing was timed")
    return value


def drc_count(text):
    """Markers in the detailed router's DRC report; an empty report is clean."""
    for line in text.splitlines():
        if line.strip() and not DRC_DETAIL.match(line):
            raise ReportError(f"DRC report: unexpected line '{line.strip()}'")
    return len(DRC_ENTRY.findall(text))


def timing(text, corner):
    named = one(CORNER, text, f"{corner} timing corner")
    if named != corner:
        raise ReportError(f"{corner} timing log is for corner {named}")

    slacks = {}
    for side, value in WORST_SLACK.findall(text):
        if side in slacks:
            raise ReportError(f"{corner} timing: worst {side} slack given twice")
        slacks[side] = number(value, f"{corner} worst {side} slack")
    for side in ("max", "min"):
        if side not in slacks:
            raise ReportError(f"{corner} timing: no worst {side} slack")

    nets = int(one(ANTENNA_NETS, text, f"{corner} antenna check"))
    return Timing(corner, slacks["max"], slacks["min"], nets)


def design(text):
    width, height = one(DIE, text, "die size")
    return Design(
        cells=int(one(CELLS, text, "cell count")),
        cell_area_um2=number(one(CELL_AREA, text, "cell area"), "cell area"),
        width_um=number(width, "die width"),
        height_um=number(height, "die height"),
    )


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figures(drc_text, timing_texts):
    """Informational lines, then the judged lines."""
    markers = drc_count(drc_text)
    corners = [timing(timing_texts[corner], corner) for corner in CORNERS]
    antenna = max(corner.antenna_nets for corner in corners)
    layout = design(timing_texts["slow"])

    lines = []
    for corner in corners:
        lines.append(f"{corner.corner} setup slack {corner.setup_ns:.4f} ns")
        lines.append(f"{corner.corner} hold slack {corner.hold_ns:.4f} ns")
    lines.append(f"routing: {markers} DRC markers, {antenna} antenna nets")
    lines.append(f"cells {layout.cells}, cell area {layout.cell_area_um2:.1f} um2, "
                 f"die {layout.width_um:.2f} by {layout.height_um:.2f} um")

    lines.append(f"violations = {markers + antenna}")
    for corner in corners:
        lines.append(f"{corner.corner}_slack_ns = {corner.worst_ns:.4f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--drc", required=True)
    parser.add_argument("--slow", required=True)
    parser.add_argument("--fast", required=True)
    arguments = parser.parse_args(argv)

    try:
        drc_text = read_report(arguments.drc)
        timing_texts = {corner: read_report(getattr(arguments, corner)) for corner in CORNERS}
        lines = figures(drc_text, timing_texts)
    except ReportError as error:
        print(f"report.py: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())

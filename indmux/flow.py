"""Figures of the sequencer's stock flow, read from its reports in the run folder."""

import math
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

CORNERS = ("slow", "fast")
STAGE = Path("ihp-sg13g2/indmux_seq/base")
LAYOUT = ("cells", "stdcell_area_um2", "core_area_um2", "die_area_um2")

ROUTE_MARKER = re.compile(r"violation type: ")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+)\.")
SLACK = re.compile(r"^worst slack (max|min) (\S+)$", re.M)
ANTENNA = re.compile(r"\[INFO ANT-0002\] Found (\S+) net violations\.")
DRC_PASSED = "KLayout DRC Check Passed"
DRC_FAILED = "KLayout DRC Check Failed"
LAYOUT_LINE = re.compile(r"^(" + "|".join(LAYOUT) + r") (\S+)$", re.M)


class FlowError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{what} is {text}, so nothing was timed or measured")
    return value


def count(text, what):
    value = number(text, what)
    if value != int(value) or value < 0:
        raise FlowError(f"{what}: '{text}' is not a count")
    return int(value)


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def route_violations(report, log):
    """Markers of the final detailed route, which must agree with the router's last count."""
    lines = read(report).splitlines()
    markers = sum(1 for line in lines if ROUTE_MARKER.match(line))
    if lines and not markers:
        raise FlowError(f"{report} has text but no marker")
    counts = ROUTE_COUNT.findall(read(log))
    if not counts:
        raise FlowError(f"{log} has no count of violations")
    last = count(counts[-1], f"{log}: last count of violations")
    if last != markers:
        raise FlowError(f"{report} has {markers} markers but the router counted {last}")
    return markers


def one(pattern, text, what):
    found = pattern.findall(text)
    if len(found) != 1:
        raise FlowError(f"{what}: {len(found)} lines found, not one")
    return found[0]


def timing(path):
    """Worst slacks, antenna nets and layout figures of one corner's session."""
    text = read(path)
    problems = [line for line in text.splitlines() if line.startswith(("Warning", "Error", "[WARNING", "[ERROR"))]
    if problems:
        raise FlowError(f"{path}: {problems[0]}")
    slacks = dict(SLACK.findall(text))
    for kind in ("max", "min"):
        if kind not in slacks or len(re.findall(rf"^worst slack {kind} ", text, re.M)) != 1:
            raise FlowError(f"{path} has no single worst {kind} slack")
    figures = {
        "setup": number(slacks["max"], f"{path}: setup slack"),
        "hold": number(slacks["min"], f"{path}: hold slack"),
        "antenna": count(one(ANTENNA, text, f"{path}: antenna"), f"{path}: antenna nets"),
    }
    layout = dict(LAYOUT_LINE.findall(text))
    for name in LAYOUT:
        if name not in layout:
            raise FlowError(f"{path} has no {name}")
        figures[name] = number(layout[name], f"{path}: {name}")
    figures["cells"] = count(layout["cells"], f"{path}: cells")
    return figures


def drc_violations(folder, log):
    """Items in the kit's KLayout DRC report, which must agree with the deck's verdict."""
    verdict = read(log)
    passed = DRC_PASSED in verdict
    if passed == (DRC_FAILED in verdict):
        raise FlowError(f"{log} has no verdict of the DRC deck")
    reports = sorted(Path(folder).glob("*_full.lyrdb"))
    if len(reports) != 1:
        raise FlowError(f"{folder}: {len(reports)} DRC reports found, not one")
    try:
        root = ElementTree.fromstring(read(reports[0]))
    except ElementTree.ParseError as error:
        raise FlowError(f"{reports[0]} is not a report: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise FlowError(f"{reports[0]} has no items")
    found = len(items.findall("item"))
    if passed != (found == 0):
        raise FlowError(f"{reports[0]} has {found} items, against the verdict in {log}")
    return found


def measure(run):
    run = Path(run)
    route = route_violations(run / "reports" / STAGE / "5_route_drc.rpt", run / "logs" / STAGE / "5_2_route.log")
    corners = {corner: timing(run / "timing" / f"{corner}.rpt") for corner in CORNERS}
    for name in ("antenna",) + LAYOUT:
        if len({corners[corner][name] for corner in CORNERS}) != 1:
            raise FlowError(f"the corners' sessions disagree on {name}")
    slow = corners["slow"]
    drc = drc_violations(run / "drc", run / "drc.log")

    figures = {
        "route_violations": route,
        "antenna_violations": slow["antenna"],
        "drc_violations": drc,
        "violations": route + slow["antenna"] + drc,
    }
    for kind in ("setup", "hold"):
        for corner in CORNERS:
            figures[f"{kind}_slack_{corner}_ns"] = corners[corner][kind]
        figures[f"{kind}_slack_ns"] = min(corners[corner][kind] for corner in CORNERS)
    for name in LAYOUT:
        figures[name] = slow[name]
    return figures


def main():
    run = sys.argv[1] if len(sys.argv) > 1 else "build/flow"
    try:
        figures = measure(run)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

CORNERS = ("slow", "fast")
SLACK_LINE = re.compile(r"^(setup|hold) slack at (\w+): (\S+)$")


class FigureError(Exception):
    pass


def corner_slacks(text, corner):
    """Setup and hold slack in ns from one corner's STA log."""
    found = {}
    for line in text.splitlines():
        match = SLACK_LINE.match(line.strip())
        if not match:
            continue
        kind, named, value = match.groups()
        if named != corner:
            raise FigureError(f"the {corner} log gives a slack at {named}")
        if kind in found:
            raise FigureError(f"the {corner} log gives its {kind} slack twice")
        try:
            number = float(value)
        except ValueError:
            raise FigureError(f"unreadable {kind} slack at {corner}: {value}") from None
        # OpenSTA prints INF when nothing is constrained
        if number != number or abs(number) > 1e6:
            raise FigureError(f"{kind} slack at {corner} is {value}: no path was timed")
        found[kind] = number
    for kind in ("setup", "hold"):
        if kind not in found:
            raise FigureError(f"the {corner} log gives no {kind} slack")
    return found


def worst_slacks(logs):
    """Worst setup and hold slack over the corners; logs maps a corner to its STA log text."""
    missing = [corner for corner in CORNERS if corner not in logs]
    if missing:
        raise FigureError(f"no STA log for {', '.join(missing)}")
    slacks = [corner_slacks(logs[corner], corner) for corner in CORNERS]
    return min(s["setup"] for s in slacks), min(s["hold"] for s in slacks)


def router_violations(text):
    """Violations in the detailed router's DRC report (one 'violation type' line each)."""
    return sum(1 for line in text.splitlines() if line.strip().startswith("violation type:"))


def antenna_violations(text):
    """Nets that break the antenna rule, from the log of check_antennas."""
    counts = re.findall(r"Found (\d+) net violations", text)
    if len(counts) != 1:
        raise FigureError("the antenna check printed no single count of net violations")
    return int(counts[0])


def klayout_violations(text):
    """Items in a KLayout report database."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FigureError(f"unreadable KLayout report: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise FigureError("the KLayout report has no list of items")
    return len(items.findall("item"))


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"missing {path}")
    return path.read_text()


def main(argv):
    if len(argv) != 6:
        raise FigureError("usage: flow_figures.py SLOW_LOG FAST_LOG ROUTE_DRC ANTENNA_LOG KLAYOUT_DRC")
    slow, fast, route_drc, antenna, klayout = argv[1:]
    setup, hold = worst_slacks({"slow": read(slow), "fast": read(fast)})
    violations = router_violations(read(route_drc)) + antenna_violations(read(antenna)) \
        + klayout_violations(read(klayout))
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"violations = {violations}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except FigureError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        sys.exit(1)

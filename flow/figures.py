#!/usr/bin/env python3
# ==============================================================================
# figures.py: the flow's slack and violation figures
# ==============================================================================

import argparse
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
TIMING = ("setup_ns", "hold_ns")
COUNTS = ("endpoints", "electrical", "unplaced", "unrouted", "antennas")
FIGURE = re.compile(r"^figure (\S+) (\S+) = (\S+)\s*$")
ROUTER_COUNT = re.compile(r"Number of violations = (\d+)\.?\s*$")

# A slack this large is OpenSTA's infinity: nothing was timed.
UNTIMED_NS = 1e6


class FigureError(Exception):
    pass


def corner_figures(text, corner):
    """Figures that figures.tcl printed for one corner, checked."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name_corner, name, value = match.groups()
        if name_corner != corner:
            raise FigureError(f"a {name_corner} figure in the {corner} log")
        if name in found:
            raise FigureError(f"{corner} {name} printed twice")
        found[name] = value

    figures = {}
    for name in TIMING:
        if name not in found:
            raise FigureError(f"no {corner} {name}")
        try:
            value = float(found[name])
        except ValueError:
            raise FigureError(f"{corner} {name} is not a number: {found[name]!r}")
        if not math.isfinite(value) or abs(value) >= UNTIMED_NS:
            raise FigureError(f"{corner} {name} is {value}: no path was timed")
        figures[name] = value
    for name in COUNTS:
        if name not in found:
            raise FigureError(f"no {corner} {name}")
        if not found[name].isdigit():
            raise FigureError(f"{corner} {name} is not a count: {found[name]!r}")
        figures[name] = int(found[name])
    if figures["endpoints"] == 0:
        raise FigureError(f"{corner}: no timing endpoint")
    return figures


def router_violations(log_text, report_text):
    """Detailed-route DRC violations: the router's last count, and the report's entries."""
    counts = [int(m.group(1)) for m in map(ROUTER_COUNT.search, log_text.splitlines()) if m]
    if not counts:
        raise FigureError("the detailed router's log gives no violation count")
    listed = sum(1 for line in report_text.splitlines() if line.startswith("violation type:"))
    return max(counts[-1], listed)


def flow_figures(logs, router_log, drc_report):
    per_corner = {corner: corner_figures(logs[corner], corner) for corner in CORNERS}
    slack = {corner: min(per_corner[corner][name] for name in TIMING) for corner in CORNERS}

    # Both sessions read one layout, so its counts must agree.
    layout = ("unplaced", "unrouted", "antennas")
    for name in layout:
        if per_corner["slow"][name] != per_corner["fast"][name]:
            raise FigureError(f"{name} differs between the corners of one layout")

    # Electrical limits (slew, capacitance, fanout) count with the layout's own violations.
    violations = router_violations(router_log, drc_report)
    violations += sum(per_corner["slow"][name] for name in layout)
    violations += sum(per_corner[corner]["electrical"] for corner in CORNERS)
    return slack["slow"], slack["fast"], violations


def main(argv=None):
    parser = argparse.ArgumentParser(description="The flow's slack and violation figures")
    parser.add_argument("--route-log", required=True, type=Path)
    parser.add_argument("--drc", required=True, type=Path)
    parser.add_argument("slow_log", type=Path)
    parser.add_argument("fast_log", type=Path)
    args = parser.parse_args(argv)

    try:
        texts = {}
        for key, path in (("slow", args.slow_log), ("fast", args.fast_log),
                          ("route", args.route_log), ("drc", args.drc)):
            if not path.is_file():
                raise FigureError(f"{path} is missing")
            texts[key] = path.read_text()
        slow, fast, violations = flow_figures(
            {"slow": texts["slow"], "fast": texts["fast"]}, texts["route"], texts["drc"])
    except FigureError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1

    print(f"slack_slow_ns = {slow:.4f}")
    print(f"slack_fast_ns = {fast:.4f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Violations, slacks and phase delay taps of the routed camber logic"""

import argparse
import json
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from camber_figures import FigureError, number, report

CORNERS = ("slow", "fast")
SECTION = re.compile(r"^== (.+)$")
TAP = re.compile(r"^tap (\w+) (rise|fall)$")
SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")
CHECK = re.compile(r"^Warning: There (?:is|are) (\d+) .+\.$")
COUNT = re.compile(r"^(\w+) = (\S+)$")
PATH_LINE = re.compile(r"^\s*(\S+)\s+(\S+)\s+([\^v])\s+(\S+)\s+\(")
DRV_NAMES = ("max_slew_violations", "max_capacitance_violations")
ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets",
              "detailedroute__antenna__violating__pins")


def count(value, what):
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FigureError(f"{what}: not a count: {value!r}")
    return value


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path}: no such file")
    return path.read_text()


def route_violations(path):
    """Detailed routing DRC errors and antenna nets and pins from the route step's metrics."""
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FigureError(f"{path}: not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise FigureError(f"{path}: not a table of metrics")
    missing = [key for key in ROUTE_KEYS if key not in metrics]
    if missing:
        raise FigureError(f"{path}: no {', '.join(missing)}")
    values = [count(metrics[key], f"{path}: {key}") for key in ROUTE_KEYS]
    return {"route_drc": values[0], "antenna": values[1] + values[2]}


def klayout_violations(path):
    """Items of a KLayout DRC report database."""
    try:
        root = ElementTree.fromstring(read_text(path))
    except ElementTree.ParseError as error:
        raise FigureError(f"{path}: not XML: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise FigureError(f"{path}: no report database items")
    return len(items.findall("item"))


def sections(text, path):
    """The report's sections by header, in order; every line must belong to one."""
    found = []
    for number_, line in enumerate(text.splitlines(), start=1):
        header = SECTION.match(line)
        if header:
            found.append((header.group(1), []))
        elif not found:
            if line.strip():
                raise FigureError(f"{path}:{number_}: text before the first section: {line.strip()!r}")
        else:
            found[-1][1].append((number_, line))
    names = [name for name, _ in found]
    for name in ("checks", "setup", "hold", "drv", "end"):
        if names.count(name) != 1:
            raise FigureError(f"{path}: {names.count(name)} sections '{name}', expected 1")
    if names[-1] != "end":
        raise FigureError(f"{path}: the report does not end with its end section")
    if any(line.strip() for _, line in found[-1][1]):
        raise FigureError(f"{path}: text after the end section")
    return found


def check_warnings(lines, path):
    """Sum of the counts in check_setup's warnings; the names listed under them are skipped."""
    total = 0
    listing = False
    for number_, line in lines:
        warning = CHECK.match(line)
        if warning:
            total += int(warning.group(1))
            listing = True
        elif not line.strip():
            continue
        elif listing and line.startswith("  "):
            continue
        else:
            raise FigureError(f"{path}:{number_}: unread check line: {line.strip()!r}")
    return total


def worst_slack(lines, path, what):
    """Least slack of the paths in a report_checks section."""
    starts = 0
    slacks = []
    for number_, line in lines:
        if line.startswith("Startpoint:"):
            starts += 1
        elif "slack" in line:
            found = SLACK.match(line)
            if not found:
                raise FigureError(f"{path}:{number_}: unread slack line: {line.strip()!r}")
            value = number(found.group(1), f"{path}:{number_}")
            if (value < 0) != (found.group(2) == "VIOLATED"):
                raise FigureError(f"{path}:{number_}: slack {value} marked {found.group(2)}")
            slacks.append(value)
        elif line.strip() == "No paths found.":
            raise FigureError(f"{path}:{number_}: no {what} paths")
    if not slacks:
        raise FigureError(f"{path}: no {what} slack")
    if starts != len(slacks):
        raise FigureError(f"{path}: {starts} {what} paths but {len(slacks)} slacks")
    return min(slacks)


def drv_violations(lines, path):
    values = {}
    for number_, line in lines:
        if not line.strip():
            continue
        found = COUNT.match(line.strip())
        if not found or found.group(1) not in DRV_NAMES or found.group(1) in values:
            raise FigureError(f"{path}:{number_}: unread line: {line.strip()!r}")
        if not found.group(2).isdigit():
            raise FigureError(f"{path}:{number_}: not a count: {found.group(2)!r}")
        values[found.group(1)] = int(found.group(2))
    missing = [name for name in DRV_NAMES if name not in values]
    if missing:
        raise FigureError(f"{path}: no {', '.join(missing)}")
    return sum(values.values())


def tap_delay(tap, edge, lines, path):
    """Arrival at the tap's last delay cell output less arrival at its first cell input, in one path."""
    pins = {f"phase_delay.{tap}_delay1/A": None, f"phase_delay.{tap}_delay4/X": None}
    for number_, line in lines:
        found = PATH_LINE.match(line)
        if found and found.group(4) in pins:
            if pins[found.group(4)] is not None:
                raise FigureError(f"{path}:{number_}: {found.group(4)} twice in tap {tap} {edge}")
            pins[found.group(4)] = (number(found.group(2), f"{path}:{number_}"), found.group(3))
    missing = [pin for pin, seen in pins.items() if seen is None]
    if missing:
        raise FigureError(f"{path}: tap {tap} {edge}: no {', '.join(missing)}")
    (start, start_edge), (stop, _) = pins.values()
    if start_edge != ("^" if edge == "rise" else "v"):
        raise FigureError(f"{path}: tap {tap} {edge}: the path enters the tap with {start_edge}")
    if stop <= start:
        raise FigureError(f"{path}: tap {tap} {edge}: no delay ({start} to {stop})")
    return stop - start


def report_figures(path):
    """Violations, worst slacks and tap delays of one library's timing report."""
    found = sections(read_text(path), path)
    by_name = {name: lines for name, lines in found}
    taps = {}
    for name, lines in found:
        if name in ("checks", "setup", "hold", "drv", "end"):
            continue
        tap = TAP.match(name)
        if not tap:
            raise FigureError(f"{path}: unknown section {name!r}")
        if name in taps:
            raise FigureError(f"{path}: section {name!r} twice")
        taps[name] = tap_delay(tap.group(1), tap.group(2), lines, path)
    if not taps:
        raise FigureError(f"{path}: no tap sections")
    return {
        "checks": check_warnings(by_name["checks"], path),
        "drv": drv_violations(by_name["drv"], path),
        "setup": worst_slack(by_name["setup"], path, "setup"),
        "hold": worst_slack(by_name["hold"], path, "hold"),
        "td_min": min(taps.values()),
        "td_max": max(taps.values()),
        "taps": sorted(taps),
    }


def corner_figures(paths):
    """The worst of a corner's reports: counts added, least slacks, and the shortest and longest tap."""
    if not paths:
        raise FigureError("a corner has no timing report")
    found = [report_figures(path) for path in paths]
    if any(figures["taps"] != found[0]["taps"] for figures in found):
        raise FigureError("the timing reports hold different taps")
    return {
        "checks": sum(figures["checks"] for figures in found),
        "drv": sum(figures["drv"] for figures in found),
        "setup": min(figures["setup"] for figures in found),
        "hold": min(figures["hold"] for figures in found),
        "td_min": min(figures["td_min"] for figures in found),
        "td_max": max(figures["td_max"] for figures in found),
        "taps": found[0]["taps"],
    }


def flow_figures(route_metrics, klayout_report, timing_reports):
    route = route_violations(route_metrics)
    parts = {"route_drc_violations": route["route_drc"], "klayout_drc_violations": klayout_violations(klayout_report),
             "antenna_violations": route["antenna"]}
    corners = {corner: corner_figures(timing_reports[corner]) for corner in CORNERS}
    if corners["slow"]["taps"] != corners["fast"]["taps"]:
        raise FigureError("the timing reports hold different taps")
    for corner in CORNERS:
        parts[f"drv_violations_{corner}"] = corners[corner]["drv"]
        parts[f"check_warnings_{corner}"] = corners[corner]["checks"]
    figures = {"violations": sum(parts.values()), **parts}
    for corner in CORNERS:
        figures[f"setup_slack_{corner}_ns"] = corners[corner]["setup"]
    for corner in CORNERS:
        figures[f"hold_slack_{corner}_ns"] = corners[corner]["hold"]
    for corner in CORNERS:
        figures[f"td_{corner}_min_ns"] = corners[corner]["td_min"]
        figures[f"td_{corner}_max_ns"] = corners[corner]["td_max"]
    return figures


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--route", required=True, help="metrics of the detailed routing step (JSON)")
    parser.add_argument("--drc", required=True, help="KLayout DRC report database")
    for corner in CORNERS:
        parser.add_argument(f"--{corner}", required=True, nargs="+", help=f"timing reports of the {corner} corner's libraries")
    options = parser.parse_args(arguments)
    print(f"reading {options.route}, {options.drc} and {len(options.slow) + len(options.fast)} timing reports")
    timing = {corner: getattr(options, corner) for corner in CORNERS}
    return report(lambda: flow_figures(options.route, options.drc, timing))


if __name__ == "__main__":
    sys.exit(main())

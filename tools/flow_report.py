#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# flow_report.py -- slack, derate and route figures of the flow
# -----------------------------------------------------------------------------
"""Reads the sequencer's OpenROAD run and prints its sign-off figures.

Slack comes from the worst paths of each corner that the final report step
wrote on the routed design, the derate from the SDC that step read, and the
violations from the detailed router's metrics. A figure whose source is
missing or unreadable is not printed, and the exit status is 1."""

import argparse
import itertools
import json
import re
import sys
from pathlib import Path

PLATFORM = "sky130hd"
DESIGN   = "mbaquad_sequencer"
VARIANT  = "base"
CORNERS  = ("slow", "fast")
CHECKS   = {"max": "setup", "min": "hold"}

PATH_TYPE = re.compile(r"^Path Type:\s*(\S+)\s*$")
CORNER    = re.compile(r"^Corner:\s*(\S+)\s*$")
SLACK     = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$")
NUMBER    = re.compile(r"^-?\d+(\.\d+)?$")

DERATE_TYPES = ("cell_delay", "net_delay")
DERATE_PATHS = ("clock", "data")
DERATE_SIDES = ("early", "late")
DERATE_EDGES = ("rise", "fall")

ROUTE_METRIC = "detailedroute__route__drc_errors"


class ReportError(Exception):
    pass


# ---------------------------------------------------------------- slack

def read_paths(text, name="report"):
    """(path type, corner, slack) of every path in report_checks output."""
    blocks = re.split(r"(?m)^Startpoint:", text)
    paths = []
    for number, block in enumerate(blocks[1:], 1):
        path_type = corner = slack = None
        for line in block.splitlines():
            if line.startswith("Path Type:"):
                match = PATH_TYPE.match(line)
                if not match or match.group(1) not in CHECKS or path_type is not None:
                    raise ReportError(f"{name}: path {number}: unread line '{line.strip()}'")
                path_type = match.group(1)
            elif line.startswith("Corner:"):
                match = CORNER.match(line)
                if not match or corner is not None:
                    raise ReportError(f"{name}: path {number}: unread line '{line.strip()}'")
                corner = match.group(1)
            elif "slack" in line:
                match = SLACK.match(line)
                if not match or slack is not None:
                    raise ReportError(f"{name}: path {number}: unread line '{line.strip()}'")
                slack = float(match.group(1))
                if (match.group(2) == "MET") != (slack >= 0):
                    raise ReportError(f"{name}: path {number}: slack {slack} marked {match.group(2)}")
        for label, value in (("path type", path_type), ("corner", corner), ("slack", slack)):
            if value is None:
                raise ReportError(f"{name}: path {number}: no {label}")
        paths.append((path_type, corner, slack))
    return paths


def worst_slacks(paths):
    """Worst slack of each check and corner that has a path."""
    worst = {}
    for path_type, corner, slack in paths:
        key = (CHECKS[path_type], corner)
        worst[key] = min(slack, worst.get(key, slack))
    return worst


# ---------------------------------------------------------------- derate

def read_derate(text, name="sdc"):
    """Smallest on-chip-variation derate in percent over cells and nets,
    early and late, clock and data, rise and fall, as set_timing_derate
    lines set it; a line with no option of a group covers the whole group."""
    groups = (DERATE_TYPES, DERATE_SIDES, DERATE_PATHS, DERATE_EDGES)
    known  = {"-" + word for group in groups for word in group} | {"-cell_check"}
    factors = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        options = set(words[1:-1])
        if not NUMBER.match(words[-1]) or not options <= known \
                or len(options & {"-early", "-late"}) != 1:
            raise ReportError(f"{name}: unread derate '{line.strip()}'")
        if "-cell_check" in options:
            continue
        chosen = [[word for word in group if "-" + word in options] or group for group in groups]
        for key in itertools.product(*chosen):
            factors[key] = float(words[-1])

    percents = []
    for key in itertools.product(*groups):
        if key not in factors:
            raise ReportError(f"{name}: no {key[1]} {key[0]} derate on {key[2]} {key[3]}")
        percents.append((factors[key] - 1 if key[1] == "late" else 1 - factors[key]) * 100)
    return min(percents)


# ---------------------------------------------------------------- route

def read_route_violations(text, name="metrics"):
    """Violations left by the detailed router, from its metrics file."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"{name}: not JSON ({error})")
    if not isinstance(metrics, dict) or ROUTE_METRIC not in metrics:
        raise ReportError(f"{name}: no {ROUTE_METRIC}")
    value = metrics[ROUTE_METRIC]
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise ReportError(f"{name}: {ROUTE_METRIC} is {value!r}")
    return value


# ---------------------------------------------------------------- main

def read_file(path):
    try:
        return path.read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}")


def slack_figures(report):
    """Worst setup and hold slack of each corner, or the error for each."""
    try:
        worst, failure = worst_slacks(read_paths(read_file(report), str(report))), None
    except ReportError as error:
        worst, failure = {}, error
    values = {}
    for corner in CORNERS:
        for check in CHECKS.values():
            name = f"{check}_slack_{corner}_ns"
            if (check, corner) in worst:
                values[name] = worst[(check, corner)]
            else:
                values[name] = failure or ReportError(f"{report}: no {check} path at corner {corner}")
    return values


def figures(work):
    """Each figure with its value, or with the error that stopped it."""
    tail    = Path(PLATFORM) / DESIGN / VARIANT
    report  = work / "reports" / tail / "6_corners.rpt"
    sdc     = work / "results" / tail / "6_1_fill.sdc"
    metrics = work / "logs" / tail / "5_2_route.json"

    values = slack_figures(report)
    for name, reader, path in (("derate_pct", read_derate, sdc),
                               ("route_violations", read_route_violations, metrics)):
        try:
            values[name] = reader(read_file(path), str(path))
        except ReportError as error:
            values[name] = error
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, default=Path("build/flow"))
    arguments = parser.parse_args(argv)

    status = 0
    order = [f"{check}_slack_{corner}_ns" for corner in CORNERS for check in CHECKS.values()]
    order += ["derate_pct", "route_violations"]
    values = figures(arguments.work)
    for name in order:
        value = values[name]
        if isinstance(value, ReportError):
            print(f"flow_report: {name}: {value}", file=sys.stderr)
            status = 1
        elif isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.6g}")
    return status


if __name__ == "__main__":
    sys.exit(main())

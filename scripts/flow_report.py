#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from wrdata import InputError, fail  # noqa: E402
from wrdata import load as load_text  # noqa: E402

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
LINE = re.compile(r"(\w+) = (\S+)")
ROUTE_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")


class ReportError(Exception):
    pass


def load(path):
    try:
        return load_text(path)
    except InputError as error:
        raise ReportError(f"{path}: {error}") from None


def slack(path):
    values = {}
    for number, line in enumerate(load(path).splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.fullmatch(line.strip())
        if not match:
            raise ReportError(f"{path}: line {number} is not 'name = value'")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise ReportError(f"{path}: line {number}: '{text}' is not a number") from None
        if not math.isfinite(value):
            raise ReportError(f"{path}: line {number}: {name} is not finite")
        if name in values:
            raise ReportError(f"{path}: line {number}: {name} appears twice")
        values[name] = value

    outputs = values.get("outputs")
    if not outputs:
        raise ReportError(f"{path}: no outputs count, truncated")
    worst = math.inf
    for corner in CORNERS:
        for check in CHECKS:
            key = f"{corner}_{check}"
            endpoints = values.get(f"{key}_endpoints")
            if endpoints is None or f"{key}_ns" not in values:
                raise ReportError(f"{path}: no {key} slack, truncated")
            if endpoints != outputs:
                raise ReportError(f"{path}: {key} times {endpoints:g} of {outputs:g} outputs")
            worst = min(worst, values[f"{key}_ns"])
    return worst


def last_count(path, pattern, what):
    counts = pattern.findall(load(path))
    if not counts:
        raise ReportError(f"{path}: no {what} count")
    return int(counts[-1])


def agrees(count, path, what):
    # the router and the antenna checker leave their reports empty when they find nothing
    empty = not load(path).strip()
    if empty != (count == 0):
        raise ReportError(f"{path}: the log gives {count} {what}, the report disagrees")


def drc(count_path, database_path):
    text = load(count_path).strip()
    if not text.isdigit():
        raise ReportError(f"{count_path}: '{text[:40]}' is not a count")
    database = load(database_path)
    if not database.rstrip().endswith("</report-database>"):
        raise ReportError(f"{database_path}: no closing tag, truncated")
    held = sum("<value>" in line for line in database.splitlines())
    if int(text) != held:
        raise ReportError(f"{count_path}: {text} violations, the database holds {held}")
    return int(text)


def measure(reports, logs):
    worst = slack(reports / "decode_slack.rpt")
    route_log = logs / "5_2_route.log"
    routing = last_count(route_log, ROUTE_VIOLATIONS, "routing violation")
    agrees(routing, reports / "5_route_drc.rpt", "routing violations")
    antenna = last_count(route_log, ANTENNA_NETS, "antenna violation")
    agrees(antenna, reports / "drt_antennas.log", "antenna violations")
    layout = drc(reports / "6_drc_count.rpt", reports / "6_drc.lyrdb")
    return {
        "slack_ns": worst,
        "violations": routing + layout + antenna,
        "routing_violations": routing,
        "drc_violations": layout,
        "antenna_violations": antenna,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Worst slack and violation count of the decode's ORFS run.")
    parser.add_argument("reports", type=Path, help="the run's reports folder")
    parser.add_argument("logs", type=Path, help="the run's logs folder")
    args = parser.parse_args(argv)

    try:
        figures = measure(args.reports, args.logs)
    except ReportError as error:
        return fail("flow_report", error)

    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
LINE = re.compile(r"(\w+) = (\S+)")
ROUTE_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")


class ReportError(Exception):
    pass


def fail(message):
    print(f"flow_report: {' '.join(str(message).split())}", file=sys.stderr)
    return 1


def load(path):
    try:
        return path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise ReportError(f"{path}: file not found") from None
    except UnicodeDecodeError:
        raise ReportError(f"{path}: not a text file") from None
    except OSError as error:
        raise ReportError(f"{path}: cannot read file ({error.strerror})") from None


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
        return fail(error)

    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

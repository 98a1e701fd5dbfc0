#!/usr/bin/env python3
"""Run the headroom bench at every corner of a configuration and print VDS - VDSAT as a table."""
import argparse
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

FIGURES = (
    "tail_mv",
    "pair_mv",
    "load_mv",
    "stage2_mv",
    "sink_mv",
    "loop1_tail_mv",
    "loop1_pair_mv",
    "loop1_output_mv",
    "loop2_tail_mv",
    "loop2_pair_mv",
    "loop2_output_mv",
    "replica_source_mv",
)
SHIFTS = ("-0.1", "0", "0.1")
LINE = re.compile(r"^headroom (\S+) cm_shift=(\S+): (.*)$")


def parse(text, corner):
    worst = {}
    seen = set()
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match or match.group(1) != corner:
            continue
        shift = float(match.group(2))
        if shift in seen:
            raise ValueError(f"{corner}: cm_shift={match.group(2)} read twice")
        seen.add(shift)

        values = {}
        for part in match.group(3).split(", "):
            name, separator, number = part.partition("=")
            if not separator:
                raise ValueError(f"{corner}: cannot read '{part}' at cm_shift={match.group(2)}")
            values[name] = number
        for name in FIGURES:
            if name not in values:
                raise ValueError(f"{corner}: {name} missing at cm_shift={match.group(2)}")
            try:
                value = float(values[name])
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise ValueError(f"{corner}: {name} reads '{values[name]}' at cm_shift={match.group(2)}")
            worst[name] = min(value, worst.get(name, value))

    if seen != {float(shift) for shift in SHIFTS}:
        raise ValueError(f"{corner}: expected cm_shift {', '.join(SHIFTS)}, read {sorted(seen)}")
    return worst


def report(rows, least):
    # least vds - vdsat over the input common-mode range, mV
    lines = ["| corner | " + " | ".join(FIGURES) + " |", "|---" * (len(FIGURES) + 1) + "|"]
    for corner, worst in rows:
        lines.append(f"| {corner} | " + " | ".join(f"{worst[name]:.0f}" for name in FIGURES) + " |")

    for corner, worst in rows:
        for name in FIGURES:
            if worst[name] <= 0:
                lines.append(f"headroom: {name} at {corner} has VDS at or below VDSAT ({worst[name]:.1f} mV)")
            elif worst[name] < least:
                lines.append(f"headroom: {name} at {corner} has {worst[name]:.1f} mV, below {least:g} mV")
    short = any(worst[name] <= 0 for _, worst in rows for name in FIGURES)
    return lines, short


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config")
    parser.add_argument("--least", type=float, default=50, help="list every group below this headroom, mV (default 50)")
    parser.add_argument("-j", "--jobs", type=int, default=3, help="cores for each signoff sim (default 3)")
    args = parser.parse_args(argv)

    corners = [corner["name"] for corner in tomllib.loads(Path(args.config).read_text())["corner"]]
    rows = []
    for corner in corners:
        command = ["signoff", "sim", args.config, "headroom", "--corner", corner, "--schematic"]
        command += ["--at", "cm_shift=" + ",".join(SHIFTS), "-j", str(args.jobs)]
        result = subprocess.run(command, capture_output=True, text=True)
        try:
            if result.returncode != 0:
                raise ValueError(f"{corner}: signoff sim exited with {result.returncode}")
            rows.append((corner, parse(result.stdout, corner)))
        except ValueError as error:
            print(result.stdout + result.stderr, file=sys.stderr)
            print(f"headroom: {error}", file=sys.stderr)
            return 1

    lines, short = report(rows, args.least)
    print("\n".join(lines))
    return 1 if short else 0


if __name__ == "__main__":
    sys.exit(main())

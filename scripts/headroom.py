#!/usr/bin/env python3
"""Run the headroom bench at every corner of a configuration and print VDS - VDSAT as a table."""
import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

FIGURES = ("tail_mv", "pair_mv", "loop1_tail_mv", "loop2_tail_mv", "sink_mv", "replica_source_mv")
SHIFTS = ("-0.1", "0", "0.1")
LINE = re.compile(r"^headroom (\S+) cm_shift=(\S+): (.*)$")


def parse(text, corner):
    worst = {}
    seen = set()
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match or match.group(1) != corner:
            continue
        seen.add(float(match.group(2)))
        values = dict(part.split("=", 1) for part in match.group(3).split(", "))
        for name in FIGURES:
            if name not in values:
                raise ValueError(f"{corner}: {name} missing at cm_shift={match.group(2)}")
            value = float(values[name])
            worst[name] = min(value, worst.get(name, value))
    if seen != {float(shift) for shift in SHIFTS}:
        raise ValueError(f"{corner}: expected cm_shift {', '.join(SHIFTS)}, read {sorted(seen)}")
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config")
    args = parser.parse_args(argv)

    corners = [corner["name"] for corner in tomllib.loads(Path(args.config).read_text())["corner"]]
    rows = []
    for corner in corners:
        command = ["signoff", "sim", args.config, "headroom", "--corner", corner, "--schematic", "--at", "cm_shift=" + ",".join(SHIFTS)]
        result = subprocess.run(command, capture_output=True, text=True)
        try:
            if result.returncode != 0:
                raise ValueError(f"{corner}: signoff sim exited with {result.returncode}")
            rows.append((corner, parse(result.stdout, corner)))
        except ValueError as error:
            print(result.stdout + result.stderr, file=sys.stderr)
            print(f"headroom: {error}", file=sys.stderr)
            return 1

    # least vds - vdsat over the input common-mode range, mV
    print("| corner | " + " | ".join(FIGURES) + " |")
    print("|---" * (len(FIGURES) + 1) + "|")
    for corner, worst in rows:
        print(f"| {corner} | " + " | ".join(f"{worst[name]:.0f}" for name in FIGURES) + " |")
    short = [(corner, name) for corner, worst in rows for name in FIGURES if worst[name] <= 0]
    for corner, name in short:
        print(f"headroom: {name} at {corner} has VDS at or below VDSAT")
    return 1 if short else 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Run the headroom bench at every corner of a configuration in both settings and print VDS - VDSAT as a table for each."""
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
    "cm_load_mv",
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
# each setting's value of the deck's wide parameter and its least headroom in mV
SETTINGS = (("specified", "0"), ("wide", "1"))
LEAST = {"specified": 50.0, "wide": 30.0}
LINE = re.compile(r"^headroom (\S+) ((?:\S+=\S+ )*\S+=\S+): (.*)$")


def parameters(text, corner):
    values = {}
    for part in text.split():
        name, _, value = part.partition("=")
        try:
            values[name] = float(value)
        except ValueError:
            raise ValueError(f"{corner}: cannot read '{part}'") from None
    for name in ("cm_shift", "wide"):
        if name not in values:
            raise ValueError(f"{corner}: {name} missing from '{text}'")
    return values


def parse(text, corner, wide):
    """Least of each group over the input common-mode range at one corner, in the setting wide."""
    worst = {}
    seen = set()
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match or match.group(1) != corner:
            continue
        at = parameters(match.group(2), corner)
        if at["wide"] != float(wide):
            continue
        shift = at["cm_shift"]
        where = f"cm_shift={shift:g} wide={wide}"
        if shift in seen:
            raise ValueError(f"{corner}: {where} read twice")
        seen.add(shift)

        values = {}
        for part in match.group(3).split(", "):
            name, separator, number = part.partition("=")
            if not separator:
                raise ValueError(f"{corner}: cannot read '{part}' at {where}")
            values[name] = number
        for name in FIGURES:
            if name not in values:
                raise ValueError(f"{corner}: {name} missing at {where}")
            try:
                value = float(values[name])
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise ValueError(f"{corner}: {name} reads '{values[name]}' at {where}")
            worst[name] = min(value, worst.get(name, value))

    if seen != {float(shift) for shift in SHIFTS}:
        raise ValueError(f"{corner}: expected cm_shift {', '.join(SHIFTS)} at wide={wide}, read {sorted(seen)}")
    return worst


def report(rows, least, specified=None):
    """Table of one setting and the groups below least; specified gives the other setting's rows for comparison."""
    # least vds - vdsat over the input common-mode range, mV
    lines = ["| corner | " + " | ".join(FIGURES) + " |", "|---" * (len(FIGURES) + 1) + "|"]
    for corner, worst in rows:
        lines.append(f"| {corner} | " + " | ".join(f"{worst[name]:.0f}" for name in FIGURES) + " |")

    reference = dict(specified or [])
    for corner, worst in rows:
        for name in FIGURES:
            if worst[name] <= 0:
                text = f"headroom: {name} at {corner} has VDS at or below VDSAT ({worst[name]:.1f} mV)"
            elif worst[name] < least:
                text = f"headroom: {name} at {corner} has {worst[name]:.1f} mV, below {least:g} mV"
            else:
                continue
            if corner in reference:
                text += f" ({reference[corner][name]:.1f} mV in the specified setting)"
            lines.append(text)
    short = any(worst[name] <= 0 for _, worst in rows for name in FIGURES)
    return lines, short


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config")
    parser.add_argument("--least", type=float, default=LEAST["specified"], help="list every group below this headroom in the specified setting, mV (default 50)")
    parser.add_argument("--least-wide", type=float, default=LEAST["wide"], help="the same in the wide setting, mV (default 30)")
    parser.add_argument("-j", "--jobs", type=int, default=3, help="cores for each signoff sim (default 3)")
    args = parser.parse_args(argv)

    corners = [corner["name"] for corner in tomllib.loads(Path(args.config).read_text())["corner"]]
    tables = {name: [] for name, _ in SETTINGS}
    for corner in corners:
        command = ["signoff", "sim", args.config, "headroom", "--corner", corner, "--schematic"]
        command += ["--at", "cm_shift=" + ",".join(SHIFTS)]
        command += ["--at", "wide=" + ",".join(wide for _, wide in SETTINGS), "-j", str(args.jobs)]
        result = subprocess.run(command, capture_output=True, text=True)
        try:
            if result.returncode != 0:
                raise ValueError(f"{corner}: signoff sim exited with {result.returncode}")
            for name, wide in SETTINGS:
                tables[name].append((corner, parse(result.stdout, corner, wide)))
        except ValueError as error:
            print(result.stdout + result.stderr, file=sys.stderr)
            print(f"headroom: {error}", file=sys.stderr)
            return 1

    least = {"specified": args.least, "wide": args.least_wide}
    output = []
    short = False
    for name, wide in SETTINGS:
        specified = tables["specified"] if name != "specified" else None
        lines, setting_short = report(tables[name], least[name], specified)
        short = short or setting_short
        if output:
            output.append("")
        output += [f"{name} setting (wide={wide})", ""] + lines
    print("\n".join(output))
    return 1 if short else 0


if __name__ == "__main__":
    sys.exit(main())

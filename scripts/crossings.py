#!/usr/bin/env python3
"""Write a signoff configuration that runs the short benches at the crossing corners."""
import argparse
import sys
import tomllib
from pathlib import Path

import tomli_w

BENCHES = ("open_loop", "loop_diff", "loop_cm1", "loop_cm2", "output_cm", "test_bus")

# the ranges' crossings and the skewed processes at low supply, beside the five corners of the limits file
CROSSINGS = [
    {"name": "ff_hot_low", "process": "ff", "vdd": 1.62, "temp": 125, "res": "low", "cap": "low"},
    {"name": "ff_cold_low", "process": "ff", "vdd": 1.62, "temp": -40, "res": "low", "cap": "low"},
    {"name": "ss_cold_high", "process": "ss", "vdd": 1.98, "temp": -40, "res": "high", "cap": "high"},
    {"name": "ss_hot_rclow", "process": "ss", "vdd": 1.62, "temp": 125, "res": "low", "cap": "low"},
    {"name": "ss_cold_rclow", "process": "ss", "vdd": 1.62, "temp": -40, "res": "low", "cap": "low"},
    {"name": "ff_hot_rchigh", "process": "ff", "vdd": 1.98, "temp": 125, "res": "high", "cap": "high"},
    {"name": "ff_cold_rchigh", "process": "ff", "vdd": 1.98, "temp": -40, "res": "high", "cap": "high"},
    {"name": "sf_hot", "process": "sf", "vdd": 1.62, "temp": 125},
    {"name": "sf_cold", "process": "sf", "vdd": 1.62, "temp": -40},
    {"name": "fs_hot", "process": "fs", "vdd": 1.62, "temp": 125},
    {"name": "fs_cold", "process": "fs", "vdd": 1.62, "temp": -40},
]


def crossing_config(limits, design, root, extra=(), lock_corners=False):
    benches = [bench for bench in design["bench"] if bench["name"] in BENCHES]
    benches += [{"name": name, "deck": deck} for name, deck in extra]
    names = {bench["name"] for bench in benches}
    rows = []
    for row in limits.get("spec", []) + design.get("spec", []):
        if row["figure"].split(".")[0] not in names or "samples" in row:
            continue
        row = dict(row)
        row.pop("corners", None)
        rows.append(row)
    if not rows and not extra:
        raise ValueError("no row reads a crossing bench")

    cells = []
    for cell in design["cell"]:
        cell = dict(cell)
        for key in ("schematic", "layout"):
            if key in cell:
                paths = cell[key] if isinstance(cell[key], list) else [cell[key]]
                paths = [str(root / path) if path else path for path in paths]
                cell[key] = paths if isinstance(cell[key], list) else paths[0]
        cells.append(cell)

    config = {"kind": limits["kind"], "kit": limits["kit"]}
    if "models" in limits:
        config["models"] = limits["models"]
    config["corner"] = (limits["corner"] if lock_corners else []) + CROSSINGS
    config["library"] = design["library"]
    config["cell"] = cells
    config["bench"] = benches
    if rows:
        config["spec"] = rows
    return tomli_w.dumps(config)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--limits", default="signoff/herdcm.limits.toml")
    parser.add_argument("--design", default="signoff/herdcm.toml")
    parser.add_argument("--out", default="build/crossings/herdcm_crossings.toml")
    parser.add_argument("--bench", action="append", default=[], metavar="NAME=DECK", help="a bench with no row of its own")
    parser.add_argument("--lock-corners", action="store_true", help="add the limits file's corners")
    parser.add_argument("--no-rows", action="store_true", help="list the benches alone")
    args = parser.parse_args(argv)
    extra = []
    for item in args.bench:
        name, separator, deck = item.partition("=")
        if not separator or not name or not deck:
            parser.error(f"'{item}' is not NAME=DECK")
        extra.append((name, deck))

    try:
        limits = tomllib.loads(Path(args.limits).read_text())
        design = tomllib.loads(Path(args.design).read_text())
        if args.no_rows:
            design = dict(design, bench=[], spec=[])
            limits = dict(limits, spec=[])
        text = crossing_config(limits, design, Path.cwd(), extra, args.lock_corners)
    except (OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"crossings: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

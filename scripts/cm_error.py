#!/usr/bin/env python3
import argparse
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from wrdata import InputError, fail, read, resolve  # noqa: E402

WINDOW = 0.100
COVER_TOLERANCE = 0.001
HALF_TOLERANCE = 1e-6
NAME = re.compile(r"[A-Za-z_][\w.-]*")


def measure_signed(sweep, outp, outn, half):
    if np.ptp(half) > HALF_TOLERANCE:
        raise InputError(f"half varies by {1000 * np.ptp(half):.3g} mV down the column")
    centre = float(np.mean(half))
    low = centre - WINDOW
    high = centre + WINDOW
    if sweep[0] > low + COVER_TOLERANCE or sweep[-1] < high - COVER_TOLERANCE:
        raise InputError(
            f"sweep does not cover {low:.4g} V to {high:.4g} V, it runs from {sweep[0]:.4g} V to {sweep[-1]:.4g} V"
        )

    # the error is piecewise linear, so its peak is at a sample or at a window edge
    error = (outp + outn) / 2 - centre
    start = max(low, sweep[0])
    stop = min(high, sweep[-1])
    inside = error[(sweep > start) & (sweep < stop)]
    edges = np.interp([start, stop], sweep, error)
    candidates = np.concatenate((edges, inside))
    return 1000 * float(candidates[np.argmax(np.abs(candidates))])


def measure(sweep, outp, outn, half):
    return abs(measure_signed(sweep, outp, outn, half))


def parse_pair(text):
    name, separator, path = text.partition("=")
    if not separator or not path or not NAME.fullmatch(name):
        raise argparse.ArgumentTypeError(f"'{text}' is not NAME=PATH")
    return name, path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Output common-mode error over an input common-mode sweep.")
    parser.add_argument("pairs", nargs="+", type=parse_pair, metavar="NAME=PATH", help="figure name and wrdata file")
    parser.add_argument(
        "--signed",
        action="append",
        default=[],
        type=parse_pair,
        metavar="NAME=PATH",
        help="also print the deviation of largest magnitude with its sign",
    )
    args = parser.parse_args(argv)
    requests = [(name, path, False) for name, path in args.pairs] + [(name, path, True) for name, path in args.signed]
    names = [name for name, _, _ in requests]
    if len(set(names)) != len(names):
        parser.error("figure names must be unique")

    # measure every file before printing, so a bad file leaves stdout empty
    figures = []
    for name, given, signed in requests:
        path = resolve(given)
        try:
            data = read(path, real_columns=("outp", "outn", "half"))
            sweep = data[next(iter(data))]
            value = measure_signed(sweep, data["outp"], data["outn"], data["half"])
            figures.append((name, value if signed else abs(value)))
        except InputError as error:
            return fail("cm_error", f"{path}: {error}")

    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

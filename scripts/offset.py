#!/usr/bin/env python3
import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from wrdata import InputError, fail, read, resolve  # noqa: E402

WINDOW = 0.10
STOP_TOLERANCE = 1e-3
DRIFT_RELATIVE = 0.05
DRIFT_ABSOLUTE = 1e-4


def window_mean(time, value, start, stop):
    # time-weighted, because transient steps are not uniform
    inner = time[(time > start) & (time < stop)]
    grid = np.concatenate(([start], inner, [stop]))
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (stop - start))


def measure(time, outp, outn, noise_gain=3.0, stop=None):
    if stop is not None and time[-1] < stop * (1 - STOP_TOLERANCE):
        raise InputError(f"run ends at {time[-1] * 1e6:.6g} us, before {stop * 1e6:.6g} us, truncated")

    end = time[-1]
    start = end - WINDOW * (end - time[0])
    middle = (start + end) / 2
    if np.count_nonzero(time >= start) < 2:
        raise InputError("fewer than 2 time points in the last 10% of the run")

    difference = outp - outn
    mean = window_mean(time, difference, start, end)
    drift = window_mean(time, difference, middle, end) - window_mean(time, difference, start, middle)
    if abs(drift) > DRIFT_RELATIVE * abs(mean) + DRIFT_ABSOLUTE:
        raise InputError(f"outp - outn moves {1000 * drift:+.3g} mV across the last 10% of the run, not settled")
    return 1000 * mean / noise_gain


def positive(text):
    value = float(text)
    if not math.isfinite(value) or value <= 0:
        raise argparse.ArgumentTypeError(f"'{text}' is not a positive number")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description="Input-referred offset from a settled transient.")
    parser.add_argument("path", nargs="?", default="offset.txt", help="wrdata file (default offset.txt)")
    parser.add_argument("--noise-gain", type=positive, default=3.0, help="1 + Rf/Rin of the loop (default 3)")
    parser.add_argument("--stop-us", type=positive, help="stop time of the run in us")
    args = parser.parse_args(argv)

    path = resolve(args.path)
    stop = None if args.stop_us is None else args.stop_us * 1e-6
    try:
        data = read(path, real_columns=("time", "outp", "outn"))
        value = measure(data["time"], data["outp"], data["outn"], args.noise_gain, stop)
    except InputError as error:
        return fail("offset", f"{path}: {error}")

    print(f"offset_mv = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

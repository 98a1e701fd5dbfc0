#!/usr/bin/env python3
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from wrdata import InputError, fail, read, resolve  # noqa: E402


def double_injection(vret, vfwd, iret, ifwd):
    with np.errstate(all="ignore"):
        voltage_ratio = -vret / vfwd
        current_ratio = iret / ifwd
        return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def measure(frequency, loop):
    if frequency[0] <= 0:
        raise InputError("frequency must be positive")
    if np.any(np.diff(frequency) <= 0):
        raise InputError("frequency does not increase")
    if not np.all(np.isfinite(loop)):
        raise InputError("loop gain is not finite, an injection response is zero")

    # negative feedback means T is real and positive at low frequency
    if loop[0].real <= 0:
        angle = np.degrees(np.angle(loop[0]))
        raise InputError(f"phase of T is {angle:.1f} deg at the lowest frequency, positive feedback at DC")

    magnitude = np.abs(loop)
    with np.errstate(divide="ignore"):
        log_gain = np.log10(magnitude)
    if magnitude[0] < 1:
        raise InputError(f"|T| is {20 * log_gain[0]:.2f} dB at the lowest frequency, no unity-gain crossover")
    below = np.flatnonzero(magnitude < 1)
    if below.size == 0:
        raise InputError(f"|T| stays above 1 up to {frequency[-1]:.4g} Hz, no unity-gain crossover")

    # interpolate between the two points around the crossover in log frequency
    upper = below[0]
    lower = upper - 1
    log_frequency = np.log10(frequency)
    gain_db = 20 * log_gain
    phase = np.degrees(np.unwrap(np.angle(loop)))
    fraction = log_gain[lower] / (log_gain[lower] - log_gain[upper])
    log_crossover = log_frequency[lower] + fraction * (log_frequency[upper] - log_frequency[lower])
    crossover_phase = phase[lower] + fraction * (phase[upper] - phase[lower])

    # a lead past 0 deg comes from an unstable pole in the opened system, where no margin can be read
    if crossover_phase > 0:
        raise InputError(f"phase of T leads by {crossover_phase:.1f} deg at the crossover, the opened loop has an unstable pole")

    # the decade above the crossover must lie inside the sweep
    if log_crossover + 1 > log_frequency[-1]:
        raise InputError(
            f"sweep ends at {frequency[-1]:.4g} Hz, below ten times the {10 ** log_crossover:.4g} Hz crossover"
        )
    rolloff = np.interp(log_crossover + 1, log_frequency, gain_db)

    # least phase wherever |T| > 1, where a dip below -180 deg makes the loop conditionally stable
    inband_phase = min(crossover_phase, phase[magnitude > 1].min())

    # first pass through -180 deg above the crossover, else the sweep's last point
    above_phase = np.concatenate(([crossover_phase], phase[upper:])) + 180
    above_gain = np.concatenate(([0.0], gain_db[upper:]))
    passes = np.flatnonzero((above_phase[:-1] > 0) != (above_phase[1:] > 0))
    if above_phase[0] == 0:
        phase_crossing_gain = 0.0
    elif passes.size:
        start = passes[0]
        step = above_phase[start] / (above_phase[start] - above_phase[start + 1])
        phase_crossing_gain = above_gain[start] + step * (above_gain[start + 1] - above_gain[start])
    else:
        phase_crossing_gain = above_gain[-1]

    return {
        "pm_deg": 180 + crossover_phase,
        "crossover_mhz": 10**log_crossover / 1e6,
        "loop_gain_db": gain_db[0],
        "inband_pm_deg": 180 + inband_phase,
        "gain_margin_db": -phase_crossing_gain,
        "rolloff_db": rolloff,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Phase margin of a loop measured by double injection.")
    parser.add_argument("path", nargs="?", default="loop.txt", help="wrdata file (default loop.txt)")
    args = parser.parse_args(argv)

    path = resolve(args.path)
    try:
        data = read(path, real_columns=("frequency",), complex_columns=("vret", "vfwd", "iret", "ifwd"))
        loop = double_injection(data["vret"], data["vfwd"], data["iret"], data["ifwd"])
        figures = measure(data["frequency"], loop)
    except InputError as error:
        return fail("phase_margin", f"{path}: {error}")

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

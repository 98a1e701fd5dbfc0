#!/usr/bin/env python3
import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from wrdata import InputError, fail, read  # noqa: E402

CODES = ["00", "01", "10", "11"]
NODES = {"00": "bus isolated", "01": "CTL1", "10": "REF1", "11": "CTL2"}
CODE_PERIOD = 25e-6
BEFORE = 2e-6
AFTER = 6e-6


def windows(time):
    spans = []
    for index in range(1, len(CODES)):
        change = index * CODE_PERIOD
        if time[0] > change - BEFORE or time[-1] < change + AFTER:
            raise InputError(f"the run does not cover {(change - BEFORE) * 1e6:g} to {(change + AFTER) * 1e6:g} us")
        spans.append((CODES[index - 1], CODES[index], change))
    return spans


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the outputs and test bus of the function bench around each code change.")
    parser.add_argument("data", help="function.txt written by the function bench")
    parser.add_argument("image", help="PNG to write")
    args = parser.parse_args(argv)

    try:
        data = read(args.data, real_columns=("time", "outp", "outn", "atb", "srcp", "srcn"))
        spans = windows(data["time"])
    except InputError as error:
        return fail("plot_function", f"{args.data}: {error}")

    time = data["time"]
    source_cm = (data["srcp"] + data["srcn"]) / 2
    source = data["srcp"] - data["srcn"]
    cm_error = 1000 * ((data["outp"] + data["outn"]) / 2 - source_cm)

    figure, axes = plt.subplots(3, len(spans), sharex="col", sharey="row", figsize=(10, 6.2),
                                gridspec_kw={"height_ratios": [2, 1, 1.3]})
    for column, (before, after, change) in enumerate(spans):
        inside = (time >= change - BEFORE) & (time <= change + AFTER)
        offset = (time[inside] - change) * 1e6
        outputs, common, bus = axes[:, column]

        # outputs against twice the source
        outputs.plot(offset, data["outp"][inside], linewidth=1.2, label="OUTP")
        outputs.plot(offset, data["outn"][inside], linewidth=1.2, label="OUTN")
        outputs.plot(offset, (source_cm + source)[inside], color="black", linestyle="--", linewidth=0.6,
                     label="gain 2 from the source")
        outputs.plot(offset, (source_cm - source)[inside], color="black", linestyle="--", linewidth=0.6)
        outputs.set_title(f"TEST {before} to {after} ({NODES[after]})", fontsize=9)

        common.plot(offset, cm_error[inside], color="tab:purple", linewidth=0.9)
        common.axhline(0, color="0.7", linewidth=0.5)

        bus.plot(offset, data["atb"][inside], color="tab:green", linewidth=0.9)
        bus.set_xlabel("time from the change (us)")
        for pane in (outputs, common, bus):
            pane.axvline(0, color="0.6", linewidth=0.6, linestyle=":")
            pane.tick_params(labelsize=8)

    axes[0, 0].set_ylabel("outputs (V)")
    axes[1, 0].set_ylabel("VOCM - VDD/2 (mV)")
    axes[2, 0].set_ylabel("ATB (V)")
    figure.legend(*axes[0, 0].get_legend_handles_labels(), loc="upper center", bbox_to_anchor=(0.5, 0.955),
                  ncol=3, fontsize=8, frameon=False)
    figure.suptitle("herdcm at tt, 1.2 Vpp differential at 1 MHz in the gain-2 loop, 20 pF on ATB", fontsize=9)
    figure.tight_layout(rect=(0, 0, 1, 0.93))
    figure.savefig(args.image, dpi=110)
    print(f"wrote {args.image}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from wrdata import InputError, fail, read  # noqa: E402

CODES = ["00", "01", "10", "11"]
CODE_PERIOD = 25e-6


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the outputs and test bus of the function bench.")
    parser.add_argument("data", help="function.txt written by the function bench")
    parser.add_argument("image", help="PNG to write")
    args = parser.parse_args(argv)

    try:
        data = read(args.data, real_columns=("time", "outp", "outn", "atb"))
    except InputError as error:
        return fail("plot_function", f"{args.data}: {error}")

    time = data["time"] * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5))
    top.plot(time, data["outp"], linewidth=0.6, label="OUTP")
    top.plot(time, data["outn"], linewidth=0.6, label="OUTN")
    top.set_ylabel("V")
    top.legend(loc="upper right", fontsize=8)
    bottom.plot(time, data["atb"], color="tab:green", linewidth=0.8)
    bottom.set_ylabel("ATB (V)")
    bottom.set_xlabel("time (us)")
    for index, code in enumerate(CODES):
        start = index * CODE_PERIOD * 1e6
        bottom.axvline(start, color="0.7", linewidth=0.5)
        bottom.text(start + 1, 0.05, f"TEST = {code}", fontsize=7, transform=bottom.get_xaxis_transform())
    figure.suptitle("herdcm at tt, 1 MHz and 1.2 Vpp differential in the gain-2 loop", fontsize=9)
    figure.tight_layout()
    figure.savefig(args.image, dpi=110)
    print(f"wrote {args.image}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

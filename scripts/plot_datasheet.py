#!/usr/bin/env python3
"""Draw the datasheet plots from the bench outputs of a signoff run.

Generates doc/open_loop.png, doc/loop_gain.png, doc/output_cm.png, doc/step.png and
doc/noise.png, and with --wide doc/open_loop_wide.png and doc/loop_gain_wide.png from the wide
setting's runs. They are generated files, redrawn by make datasheet_plots after each sign-off run.
"""
import argparse
import os
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import LogLocator, NullFormatter, ScalarFormatter  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from phase_margin import double_injection, measure  # noqa: E402
from wrdata import InputError, fail, read  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
LOOPS = [
    ("loop_diff", "differential loop"),
    ("loop_cm1", "common-mode loop one"),
    ("loop_cm2", "common-mode loop two"),
]
NOMINAL = {"code", "cm_shift"}
DEFAULT_ROOT = "build/signoff/herdcm/spec"
IMAGE_SIZE = (7, 4.5)
DPI = 100
SETTLE_FRACTION = 0.001
DC_FREQUENCY = 10
COLOURS = {
    "tt": "black",
    "ss_hot": "tab:red",
    "ss_cold": "tab:blue",
    "ff_cold": "tab:cyan",
    "ff_hot": "tab:orange",
}


# run folders

def is_nominal(folder, corner, wide=False):
    """True for CORNER, or CORNER followed by code and cm_shift entries that are all zero, in the
    specified setting (no wide entry, or wide 0), or with wide=True in the wide setting (wide 1)."""
    if folder == corner:
        return not wide
    if not folder.startswith(corner + "_"):
        return False
    words = folder[len(corner) + 1:].split("_")
    name = []
    setting = 0
    for word in words:
        try:
            value = float(word)
        except ValueError:
            name.append(word)
            continue
        if "_".join(name) == "wide":
            setting = value
        elif "_".join(name) not in NOMINAL or value != 0:
            return False
        name = []
    return not name and setting == (1 if wide else 0)


def parameter_count(folder, corner):
    """How many parameter values follow CORNER in a run folder's name."""
    count = 0
    for word in folder[len(corner) + 1:].split("_"):
        try:
            float(word)
        except ValueError:
            continue
        count += 1
    return count


class Run:
    """The bench folders of one or more signoff runs, each bench held by exactly one root."""

    def __init__(self, roots, wide=False):
        self.roots = [Path(root) for root in roots]
        self.wide = wide
        self.used = {}

    def bench(self, bench):
        found = [root for root in self.roots if (root / bench).is_dir()]
        if not found:
            raise InputError(f"no {bench} folder under {', '.join(str(root) for root in self.roots)}")
        if len(found) > 1:
            raise InputError(f"{bench} is found under both {found[0]} and {found[1]}")
        return found[0]

    def file(self, bench, corner, name):
        root = self.bench(bench)
        folders = sorted(
            entry.name for entry in (root / bench).iterdir()
            if entry.is_dir() and is_nominal(entry.name, corner, self.wide)
        )
        if not folders:
            setting = "the wide setting" if self.wide else "the specified setting"
            raise InputError(f"{root / bench}: no run at {corner} with code 0 and cm_shift 0 in {setting}")
        # a row that sweeps cm_shift through 0 repeats the run of a row that leaves it at its default,
        # so the folder with the fewest parameters is read
        fewest = min(parameter_count(name, corner) for name in folders)
        shortest = [name for name in folders if parameter_count(name, corner) == fewest]
        if len(shortest) > 1:
            raise InputError(f"{root / bench}: more than one run at {corner}: {', '.join(folders)}")
        folder = root / bench / shortest[0]
        self.used.setdefault(bench, set()).add(folder)
        return folder / name

    def caption(self, benches):
        runs = {}
        for bench in benches:
            command, config = describe(self.bench(bench))
            runs.setdefault((command, config), []).append(bench)
        labels = []
        for (command, config), names in runs.items():
            label = f"signoff {command} signoff/{config}.toml"
            labels.append(label if command == "run" else f"{label} {', '.join(names)}")
        netlists = sorted({netlist(folder) for bench in benches for folder in sorted(self.used[bench])})
        return f"drawn by scripts/plot_datasheet.py from {'; '.join(labels)}, {' and '.join(netlists)}"


def describe(root):
    """The command and configuration that made a run, from its folder name (NAME or NAME.sim.BENCH)."""
    name = root.resolve().parent.name
    match = re.fullmatch(r"(.+)\.sim\.(.+)", name)
    if match:
        return "sim", match[1]
    return "run", name


def netlist(folder):
    """Extracted or schematic core, from the cell comment that signoff writes into the run's netlist."""
    path = folder / "cells.spice"
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError):
        raise InputError(f"{path}: cannot read the netlist of the run") from None
    for line in lines:
        if re.match(r"\*\s*herdcm_core\b", line):
            return "extracted core" if "extracted" in line else "schematic core"
    raise InputError(f"{path}: herdcm_core is not among the cells of the run")


def load(run, bench, corner, name, columns, complex_columns=()):
    path = run.file(bench, corner, name)
    try:
        return path, read(path, real_columns=columns, complex_columns=complex_columns)
    except InputError as error:
        raise InputError(f"{path}: {error}") from None


# data

def unity_crossing(frequency, gain_db):
    """First fall through 0 dB, interpolated in frequency as the bench's measure does."""
    below = np.flatnonzero(gain_db < 0)
    if gain_db[0] <= 0 or below.size == 0:
        raise InputError("gain does not fall through 0 dB")
    upper = below[0]
    lower = upper - 1
    fraction = gain_db[lower] / (gain_db[lower] - gain_db[upper])
    return frequency[lower] + fraction * (frequency[upper] - frequency[lower])


def open_loop(run, corners):
    curves = {}
    for corner in corners:
        path, data = load(run, "open_loop", corner, "open_loop.txt", ("frequency", "gain_mag", "gain_phase"))
        frequency, gain_db = data["frequency"], data["gain_mag"]
        if frequency[0] > DC_FREQUENCY:
            raise InputError(f"{path}: sweep starts above {DC_FREQUENCY:g} Hz")
        try:
            ugf = unity_crossing(frequency, gain_db)
        except InputError as error:
            raise InputError(f"{path}: {error}") from None
        dc_gain = np.interp(DC_FREQUENCY, frequency, gain_db)
        curves[corner] = (frequency, gain_db, data["gain_phase"], dc_gain, ugf)
    return curves


def loop_gains(run, corners):
    loops = {}
    for bench, _ in LOOPS:
        curves = {}
        for corner in corners:
            path, data = load(run, bench, corner, "loop.txt", ("frequency",), ("vret", "vfwd", "iret", "ifwd"))
            loop = double_injection(data["vret"], data["vfwd"], data["iret"], data["ifwd"])
            try:
                figures = measure(data["frequency"], loop)
            except InputError as error:
                raise InputError(f"{path}: {error}") from None
            curves[corner] = (data["frequency"], loop, figures)
        loops[bench] = curves
    return loops


def output_cm(run, corners):
    sweeps = {}
    for name in ("output_cm.txt", "swing.txt"):
        curves = {}
        for corner in corners:
            path, data = load(run, "output_cm", corner, name, ("outp", "outn", "half"))
            half = data["half"]
            if np.ptp(half) > 1e-6:
                raise InputError(f"{path}: half varies down the column")
            shift = data[next(iter(data))] - half
            error = (data["outp"] + data["outn"]) / 2 - half
            curves[corner] = (1000 * shift, 1000 * error)
        sweeps[name] = curves
    return sweeps


def step(run, corners):
    curves = {}
    for corner in corners:
        path, data = load(run, "step", corner, "step.txt", ("time", "vin", "vout"))
        vin = data["vin"]
        rise = vin[-1] - vin[0]
        if rise <= 0:
            raise InputError(f"{path}: input does not step up")
        start = data["time"][np.argmax(vin > vin[0] + rise / 2)]
        curves[corner] = (data["time"], start, data["vout"])
    return curves


def noise(run, corners):
    curves = {}
    for corner in corners:
        path, data = load(run, "noise", corner, "noise.txt", ("frequency", "vn"))
        if np.any(data["vn"] <= 0):
            raise InputError(f"{path}: noise density is not positive")
        if not data["frequency"][0] <= 1e6 <= data["frequency"][-1]:
            raise InputError(f"{path}: sweep does not reach 1 MHz")
        curves[corner] = (data["frequency"], data["vn"])
    return curves


# figures

def new_figure(rows, columns, title, caption, sharex=True):
    figure, axes = plt.subplots(rows, columns, sharex=sharex, figsize=IMAGE_SIZE, squeeze=False)
    figure.suptitle(title, fontsize=9)
    figure.text(0.01, 0.01, caption, fontsize=6, color="0.35")
    return figure, axes


def finish(figure, path):
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


def draw_open_loop(curves, caption, path, setting=""):
    figure, axes = new_figure(2, 1, f"herdcm open-loop differential gain{setting}, loop opened at the gates", caption)
    gain, phase = axes[:, 0]
    for corner, (frequency, magnitude, angle, dc_gain, ugf) in curves.items():
        label = f"{corner}, {dc_gain:.1f} dB, {ugf / 1e6:.1f} MHz"
        gain.semilogx(frequency, magnitude, color=COLOURS[corner], linewidth=0.9, label=label)
        phase.semilogx(frequency, angle, color=COLOURS[corner], linewidth=0.9)
    gain.axhline(0, color="0.6", linewidth=0.5)
    gain.set_ylabel("gain (dB)")
    gain.legend(fontsize=7, ncol=2, loc="lower left")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axis in (gain, phase):
        axis.grid(True, which="major", linewidth=0.3)
    finish(figure, path)


def draw_loop_gains(loops, caption, path, setting=""):
    figure, axes = new_figure(2, 3, f"herdcm loop gains T{setting}, gain-2 loop, code 00", caption, sharex="col")
    for column, (bench, title) in enumerate(LOOPS):
        curves = loops[bench]
        least_crossover = min(curves, key=lambda corner: curves[corner][2]["pm_deg"])
        least_inband = min(curves, key=lambda corner: curves[corner][2]["inband_pm_deg"])
        shown = list(dict.fromkeys(["tt", least_crossover, least_inband]))
        gain, phase = axes[:, column]
        for corner in shown:
            frequency, loop, figures = curves[corner]
            notes = [note for note, pick in (("min PM", least_crossover), ("min in band", least_inband)) if pick == corner]
            label = f"{corner}: {figures['pm_deg']:.1f} / {figures['inband_pm_deg']:.1f}"
            if notes:
                label += f" ({', '.join(notes)})"
            gain.semilogx(frequency, 20 * np.log10(np.abs(loop)), color=COLOURS[corner], linewidth=0.9, label=label)
            phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(loop))), color=COLOURS[corner], linewidth=0.9)
        gain.axhline(0, color="0.6", linewidth=0.5)
        phase.axhline(-180, color="0.6", linewidth=0.5)
        gain.set_title(title, fontsize=8)
        gain.legend(fontsize=5, loc="lower left", title="PM / in band (deg)", title_fontsize=5, borderaxespad=0.2)
        phase.set_xlabel("frequency (Hz)", fontsize=8)
        for axis in (gain, phase):
            axis.tick_params(labelsize=7)
            axis.grid(True, which="major", linewidth=0.3)
    axes[0, 0].set_ylabel("|T| (dB)", fontsize=8)
    axes[1, 0].set_ylabel("phase of T (deg)", fontsize=8)
    finish(figure, path)


def draw_output_cm(sweeps, caption, path):
    figure, axes = new_figure(1, 2, "herdcm output common mode against input common mode, code 00", caption)
    titles = {"output_cm.txt": "outputs at rest", "swing.txt": "outputs held 0.6 V apart"}
    for axis, (name, curves) in zip(axes[0], sweeps.items()):
        for corner, (shift, error) in curves.items():
            axis.plot(shift, error, color=COLOURS[corner], linewidth=0.9, label=corner)
        for edge in (-100, 100):
            axis.axvline(edge, color="0.6", linewidth=0.5, linestyle=":")
        axis.set_title(titles[name], fontsize=8)
        axis.set_xlabel("input common mode - VDD/2 (mV)")
        axis.grid(True, linewidth=0.3)
    axes[0, 0].set_ylabel("output common mode - VDD/2 (mV)")
    axes[0, 0].legend(fontsize=7)
    finish(figure, path)


def settling_time(after, error, band):
    outside = np.flatnonzero((after >= 0) & (np.abs(error) > band))
    return after[outside[-1] + 1] if outside.size else 0.0


def settle_band(vout):
    return 1000 * SETTLE_FRACTION * abs(vout[-1] - vout[0])


def draw_step(curves, caption, path):
    title = "herdcm 0.2 V differential input step in the gain-2 loop, 1 pF loads"
    figure, axes = new_figure(1, 2, title, caption, sharex=False)
    edge, settling = axes[0]
    for corner, (time, start, vout) in curves.items():
        after = 1e9 * (time - start)
        error = 1000 * (vout - vout[-1])
        band = settle_band(vout)
        label = f"{corner}, {settling_time(after, error, band):.0f} ns"
        edge.plot(after, 1000 * vout, color=COLOURS[corner], linewidth=0.9, label=corner)
        settling.plot(after, error, color=COLOURS[corner], linewidth=0.9, label=label)
    band = settle_band(curves["tt"][2])
    for level in (-band, band):
        settling.axhline(level, color="0.5", linewidth=0.6, linestyle=":")
    edge.set_xlim(-10, 150)
    edge.set_ylabel("differential output (mV)")
    edge.set_title("edge", fontsize=8)
    settling.set_xlim(0, 200)
    settling.set_ylim(-4 * band, 4 * band)
    settling.set_ylabel("output - final value (mV)")
    settling.set_title("settling to 0.1 % (dotted)", fontsize=8)
    settling.legend(fontsize=7, loc="lower right")
    for axis in (edge, settling):
        axis.set_xlabel("time after the input step (ns)")
        axis.grid(True, linewidth=0.3)
    finish(figure, path)


def draw_noise(curves, caption, path):
    figure, axes = new_figure(1, 1, "herdcm input-referred noise density, bare OTA", caption)
    axis = axes[0, 0]
    for corner, (frequency, density) in curves.items():
        at = np.interp(6, np.log10(frequency), 1e9 * density)
        label = f"{corner}, {at:.1f} nV/rtHz at 1 MHz"
        axis.loglog(frequency, 1e9 * density, color=COLOURS[corner], linewidth=0.9, label=label)
        axis.plot(1e6, at, "o", color=COLOURS[corner], markersize=3)
    axis.axvline(1e6, color="0.6", linewidth=0.5, linestyle=":")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (nV/rtHz)")
    axis.yaxis.set_major_locator(LogLocator(subs=(1, 2, 5)))
    axis.yaxis.set_major_formatter(ScalarFormatter())
    axis.yaxis.set_minor_formatter(NullFormatter())
    axis.grid(True, which="major", linewidth=0.4)
    axis.grid(True, which="minor", linewidth=0.2, color="0.9")
    axis.legend(fontsize=7)
    finish(figure, path)


def corner_list(text):
    corners = [corner.strip() for corner in text.split(",") if corner.strip()]
    unknown = [corner for corner in corners if corner not in CORNERS]
    if not corners or unknown:
        raise argparse.ArgumentTypeError(f"corners are taken from {', '.join(CORNERS)}")
    return corners


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from a signoff run's bench outputs.")
    parser.add_argument(
        "roots",
        nargs="*",
        default=[DEFAULT_ROOT],
        help=f"spec folders holding BENCH/CORNER folders, each bench under exactly one (default {DEFAULT_ROOT})",
    )
    parser.add_argument("--out", default="doc", help="folder for the PNGs (default doc)")
    parser.add_argument("--corners", type=corner_list, default=CORNERS, help="corners to draw, with commas")
    parser.add_argument(
        "--noise-corners",
        type=corner_list,
        default=["tt"],
        help="corners of the noise plot (default tt, the only corner of the noise row)",
    )
    parser.add_argument("--wide", action="store_true", help="draw the open-loop and loop-gain plots of the wide setting")
    args = parser.parse_args(argv)
    if "tt" not in args.corners:
        parser.error("--corners must hold tt")

    # read every file before drawing, so a bad one leaves the old plots in place
    if args.wide:
        return draw_wide(Run(args.roots, wide=True), args.corners, Path(args.out))
    run = Run(args.roots)
    try:
        data = {
            "open_loop": open_loop(run, args.corners),
            "loop_gain": loop_gains(run, args.corners),
            "output_cm": output_cm(run, args.corners),
            "step": step(run, args.corners),
            "noise": noise(run, args.noise_corners),
        }
        captions = {
            "open_loop": run.caption(["open_loop"]),
            "loop_gain": run.caption([bench for bench, _ in LOOPS]),
            "output_cm": run.caption(["output_cm"]),
            "step": run.caption(["step"]),
            "noise": run.caption(["noise"]),
        }
    except InputError as error:
        return fail("plot_datasheet", error)

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    draw_open_loop(data["open_loop"], captions["open_loop"], out / "open_loop.png")
    draw_loop_gains(data["loop_gain"], captions["loop_gain"], out / "loop_gain.png")
    draw_output_cm(data["output_cm"], captions["output_cm"], out / "output_cm.png")
    draw_step(data["step"], captions["step"], out / "step.png")
    draw_noise(data["noise"], captions["noise"], out / "noise.png")
    return 0


def draw_wide(run, corners, out):
    try:
        curves = open_loop(run, corners)
        loops = loop_gains(run, corners)
        captions = [run.caption(["open_loop"]), run.caption([bench for bench, _ in LOOPS])]
    except InputError as error:
        return fail("plot_datasheet", error)
    out.mkdir(parents=True, exist_ok=True)
    draw_open_loop(curves, captions[0], out / "open_loop_wide.png", ", wide setting")
    draw_loop_gains(loops, captions[1], out / "loop_gain_wide.png", ", wide setting")
    return 0


if __name__ == "__main__":
    sys.exit(main())

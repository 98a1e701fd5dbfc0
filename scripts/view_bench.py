#!/usr/bin/env python3
import argparse
import os
import shutil
import sys
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from decode_bench import FIGURES, BenchError, parse, run  # noqa: E402
from wrdata import fail  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SOURCES = (ROOT / "verilog" / "herdcm.v", ROOT / "benches" / "herdcm_view_tb.sv")


def simulate(work, power_pins):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on the path")
    work.mkdir(parents=True, exist_ok=True)
    image = work / "herdcm_view_tb.vvp"
    defines = ["-DUSE_POWER_PINS"] if power_pins else []
    run(["iverilog", "-g2012", "-Wall", *defines, "-o", str(image), *map(str, SOURCES)], work / "compile.log")
    return run(["vvp", "-n", str(image)], work / "simulation.log")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the Verilog view's testbench in Icarus and print its counts.")
    parser.add_argument("--power-pins", action="store_true", help="compile with USE_POWER_PINS")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "view_bench", help="work folder")
    args = parser.parse_args(argv)

    try:
        figures = parse(simulate(args.work, args.power_pins))
    except BenchError as error:
        return fail("view_bench", error)

    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    if figures["failures"]:
        return fail("view_bench", f"{figures['failures']} of {figures['checks']} checks failed, see {args.work / 'simulation.log'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

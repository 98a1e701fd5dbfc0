#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from wrdata import InputError, fail, load  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SOURCES = (ROOT / "rtl" / "herdcm_decode.sv", ROOT / "benches" / "herdcm_decode_tb.sv")
FIGURES = ("checks", "failures", "unknown_outputs")
FIGURE = re.compile(r"(\w+) = (\d+)")
FINISH = re.compile(r"\$finish called at \d+")


class BenchError(Exception):
    pass


def parse(text):
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        name = line.partition("=")[0].strip()
        if name not in FIGURES:
            continue
        match = FIGURE.fullmatch(line.strip())
        if not match:
            raise BenchError(f"line {number}: '{line.strip()}' is not 'name = count'")
        if name in figures:
            raise BenchError(f"line {number}: {name} is printed twice")
        figures[name] = int(match.group(2))

    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise BenchError(f"no {', '.join(missing)} in the simulation output")
    if not FINISH.search(text):
        raise BenchError("the simulation did not reach $finish")
    if figures["checks"] == 0:
        raise BenchError("the testbench made no check")
    return figures


def run(command, log):
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"cannot start {command[0]} ({error.strerror})") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exits with {result.returncode}, see {log}")
    return result.stdout


def simulate(work):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on the path")
    work.mkdir(parents=True, exist_ok=True)
    image = work / "herdcm_decode_tb.vvp"

    # the rtl is zero-delay, so its missing time unit is harmless
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image), *map(str, SOURCES)], work / "compile.log")
    return run(["vvp", "-n", str(image)], work / "simulation.log")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the decode testbench in Icarus and print its counts.")
    parser.add_argument("--log", type=Path, help="parse this simulation log instead of running Icarus")
    parser.add_argument("--work", type=Path, help="work folder (default $SIGNOFF_DIR, else build/decode_bench)")
    args = parser.parse_args(argv)

    work = args.work or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "decode_bench")
    try:
        if args.log is None:
            text = simulate(work)
        else:
            try:
                text = load(args.log)
            except InputError as error:
                raise BenchError(f"{args.log}: cannot read ({error})") from None
        figures = parse(text)
    except BenchError as error:
        return fail("decode_bench", error)

    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Write the datasheet's table of electrical characteristics (doc/characteristics.rst).

The table is generated from the values.csv files that signoff leaves in build/signoff/NAME/spec/
after `signoff run signoff/NAME.toml`. Minimum and maximum are taken over every corner, code and
input common mode that the row ran, typical is the tt value (code 00, input common mode at VDD/2),
and a mismatch row gives its mean and the 3 sigma bounds.
"""
import argparse
import csv
import math
import sys
import tomllib

# row, parameter, condition, netlist
PARAMETERS = [
    ("dc_gain", "Differential DC gain", "open loop, gain-2 network as load", "extracted core, schematic mux"),
    ("unity_gain_freq", "Unity-gain frequency", "open loop, gain-2 network as load", "extracted core, schematic mux"),
    ("unity_gain_freq_mismatch", "Unity-gain frequency under mismatch", "ss_hot, 30 samples, mean and 3 sigma", "extracted core, schematic mux"),
    ("model_ugf", "Model unity-gain frequency error", "model against the transistors' open-loop AC", "model and extracted core, schematic mux"),
    ("pm_differential", "Phase margin, gain-2 loop", "every test code", "extracted core, schematic mux"),
    ("pm_differential_cm_range", "Phase margin, gain-2 loop", "input common mode VDD/2 +-100 mV", "extracted core, schematic mux"),
    ("core_pm_differential", "Phase margin, gain-2 loop, core alone", "no test mux", "extracted core"),
    ("pm_cm_first", "Phase margin, common-mode loop one", "loop two closed, every test code", "extracted core, schematic mux"),
    ("pm_cm_first_cm_range", "Phase margin, common-mode loop one", "input common mode VDD/2 +-100 mV", "extracted core, schematic mux"),
    ("pm_cm_second", "Phase margin, common-mode loop two", "loop one closed, every test code", "extracted core, schematic mux"),
    ("pm_cm_second_cm_range", "Phase margin, common-mode loop two", "input common mode VDD/2 +-100 mV", "extracted core, schematic mux"),
    ("pm_differential_inband", "In-band phase margin, gain-2 loop", "least wherever the loop gain exceeds 1, every code and input common mode", "extracted core, schematic mux"),
    ("pm_cm_first_inband", "In-band phase margin, common-mode loop one", "least wherever the loop gain exceeds 1, every code and input common mode", "extracted core, schematic mux"),
    ("pm_cm_second_inband", "In-band phase margin, common-mode loop two", "least wherever the loop gain exceeds 1, every code and input common mode", "extracted core, schematic mux"),
    ("pm_cm_second_inband_mismatch", "In-band phase margin, common-mode loop two, under mismatch", "ss_cold, input common mode VDD/2 - 100 mV, 30 samples, least", "extracted core, schematic mux"),
    ("gain_margin_differential", "Gain margin, gain-2 loop", "every code and input common mode", "extracted core, schematic mux"),
    ("gain_margin_cm_first", "Gain margin, common-mode loop one", "every code and input common mode", "extracted core, schematic mux"),
    ("gain_margin_cm_second", "Gain margin, common-mode loop two", "every code and input common mode", "extracted core, schematic mux"),
    ("rolloff_differential", "Loop gain a decade above the crossover, gain-2 loop", "every code and input common mode", "extracted core, schematic mux"),
    ("rolloff_cm_first", "Loop gain a decade above the crossover, common-mode loop one", "every code and input common mode", "extracted core, schematic mux"),
    ("rolloff_cm_second", "Loop gain a decade above the crossover, common-mode loop two", "every code and input common mode", "extracted core, schematic mux"),
    ("output_cm_error", "Output common-mode error, abs(VOCM - VDD/2)", "input common mode VDD/2 +-100 mV", "extracted core, schematic mux"),
    ("output_cm_swing", "Output common-mode error at full swing", "outputs 0.6 V apart", "extracted core, schematic mux"),
    ("output_cm_mismatch", "Output common-mode error under mismatch", "tt, 30 samples, mean and 3 sigma", "extracted core, schematic mux"),
    ("output_cm_swing_mismatch", "Output common-mode error at full swing under mismatch", "tt, 30 samples, mean and 3 sigma", "extracted core, schematic mux"),
    ("offset_sigma", "Input-referred offset, sigma", "tt, 50 samples, no trim", "extracted core, schematic mux"),
    ("noise", "Input-referred noise density", "1 MHz, from .noise", "extracted core, schematic mux"),
    ("hd3", "HD3", "1.2 Vpp differential output at 2 MHz, gain-2 loop", "model"),
    ("power", "Supply power", "idle, 20 uA bias", "extracted core, schematic mux"),
    ("power_mismatch", "Supply power under mismatch", "tt, 30 samples, mean and 3 sigma", "extracted core, schematic mux"),
    ("function_typical", "Closed-loop gain error against 2", "1.2 Vpp at 1 MHz, TEST stepping through every code", "extracted core, schematic mux"),
    ("function_corners", "Closed-loop gain error against 2", "differential step", "extracted core, schematic mux"),
    ("startup", "Start-up time", "outputs within 20 mV of VDD/2 after the supply ramp", "extracted core, schematic mux"),
    ("test_bus_error", "Test bus error, abs(ATB - node)", "codes 01 to 11, 20 us into 20 pF", "extracted core, schematic mux"),
    ("test_bus_excursion", "Output excursion while the bus settles", "bus parked at either rail", "extracted core, schematic mux"),
    ("test_bus_recovery", "Output recovery after a code change", "bus parked at either rail", "extracted core, schematic mux"),
    ("test_bus_isolation", "Test bus drift with TEST at 00", "parked at either rail, 20 us into 20 pF", "extracted core, schematic mux"),
    ("decode_bench", "Decode testbench failures", "every code, both orders of each pair", "RTL in Icarus"),
    ("decode_reset", "Unknown decode outputs", "TEST driven to 00 from unknown, then every code", "RTL in Icarus"),
    ("flow_slack", "Decode worst slack", "slow and fast corners, 5 % derate, setup and hold", "sky130hd flow"),
    ("flow_violations", "Decode routing, DRC and antenna violations", "routed", "sky130hd flow"),
]

TYPICAL = ("tt", "tt code=0", "tt cm_shift=0 code=0")


class TableError(Exception):
    pass


def read_values(path):
    rows = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
                raise TableError(f"{path}: no row, where, value and unit columns")
            for number, record in enumerate(reader, start=2):
                try:
                    value = float(record["value"])
                except (TypeError, ValueError):
                    raise TableError(f"{path}:{number}: value {record['value']!r} is not a number")
                if not math.isfinite(value):
                    raise TableError(f"{path}:{number}: value {record['value']!r} is not finite")
                rows.setdefault(record["row"], []).append((record["where"], value, record["unit"]))
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}")
    if not rows:
        raise TableError(f"{path}: no values")
    return rows


def read_limits(paths):
    limits = {}
    for path in paths:
        try:
            with open(path, "rb") as handle:
                config = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise TableError(f"{path}: {error}")
        for spec in config.get("spec", []):
            bounds = []
            if "min" in spec:
                bounds.append(f"at least {spec['min']:g}")
            if "max" in spec:
                bounds.append(f"at most {spec['max']:g}")
            limits[spec["name"]] = ", ".join(bounds) + (" (stretch)" if spec.get("stretch") else "")
    return limits


def number(value):
    if value is None:
        return ""
    return f"{value:.3g}" if abs(value) < 100 else f"{value:.1f}"


def summarise(values):
    wheres = [where for where, _, _ in values]
    figures = [value for _, value, _ in values]
    if any("samples" in where for where in wheres):
        if len(figures) == 2:
            low, high = sorted(figures)
            return low, (low + high) / 2, high
        return None, figures[0], None
    typical = [value for where, value, _ in values if where in TYPICAL]
    return min(figures), typical[0] if typical else None, max(figures)


def table(sources, limits, date):
    lines = [
        ".. generated by scripts/datasheet_table.py from "
        + " and ".join(f"signoff run signoff/{name}.toml" for name, _ in sources)
        + f" ({date}); do not edit",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 26 28 7 7 7 7 14 12 8",
        "",
        "   * - Parameter",
        "     - Condition",
        "     - Min",
        "     - Typ",
        "     - Max",
        "     - Unit",
        "     - Limit",
        "     - Netlist",
        "     - Run",
    ]
    found = 0
    for row, parameter, condition, netlist in PARAMETERS:
        for name, values in sources:
            if row in values:
                low, typical, high = summarise(values[row])
                unit = values[row][0][2]
                lines += [
                    f"   * - {parameter}",
                    f"     - {condition}",
                    f"     - {number(low)}",
                    f"     - {number(typical)}",
                    f"     - {number(high)}",
                    f"     - {unit}",
                    f"     - {limits.get(row, 'own row')}",
                    f"     - {netlist}",
                    f"     - {name}",
                ]
                found += 1
                break
    if found == 0:
        raise TableError("none of the datasheet's rows is in the values")
    return "\n".join(lines) + "\n", found


def markdown(sources, limits):
    lines = [
        "| parameter | condition | min | typ | max | unit | limit | netlist | run |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for row, parameter, condition, netlist in PARAMETERS:
        for name, values in sources:
            if row in values:
                low, typical, high = summarise(values[row])
                cells = [parameter, condition, number(low), number(typical), number(high),
                         values[row][0][2], limits.get(row, "own row"), netlist, name]
                lines.append("| " + " | ".join(cells) + " |")
                break
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the table of electrical characteristics.")
    parser.add_argument("values", nargs="+", help="NAME=build/signoff/NAME/spec/values.csv")
    parser.add_argument("--date", required=True, help="date of the runs, printed in the table's comment")
    parser.add_argument("--limits", action="append", required=True, help="configuration or limits file with the rows")
    parser.add_argument("--out", default="doc/characteristics.rst")
    parser.add_argument("--markdown", help="also write the same table in Markdown, for the README")
    parser.add_argument("--require", action="append", default=[], help="row that must be in the values")
    args = parser.parse_args(argv)

    try:
        sources = []
        for item in args.values:
            name, _, path = item.partition("=")
            if not path:
                raise TableError(f"{item}: expected NAME=PATH")
            sources.append((name, read_values(path)))
        for row in args.require:
            if not any(row in values for _, values in sources):
                raise TableError(f"row {row} is in none of the values")
        limits = read_limits(args.limits)
        text, found = table(sources, limits, args.date)
    except TableError as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1

    with open(args.out, "w") as handle:
        handle.write(text)
    if args.markdown:
        with open(args.markdown, "w") as handle:
            handle.write(markdown(sources, limits))
    print(f"datasheet_table: {found} rows written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

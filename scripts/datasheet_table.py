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

# row of the specified setting, row of the wide setting (the same row where its values carry
# wide=1, None where the setting has none), parameter, condition, netlist
PARAMETERS = [
    ("dc_gain", "dc_gain_wide", "Differential DC gain", "open loop, gain-2 network as load", "extracted core and mux"),
    ("unity_gain_freq", "unity_gain_freq_wide", "Unity-gain frequency", "open loop, gain-2 network as load", "extracted core and mux"),
    ("unity_gain_freq_mismatch", "unity_gain_freq_wide_mismatch", "Unity-gain frequency under mismatch", "ss_hot, 30 samples, mean and 3 sigma", "extracted core and mux"),
    ("model_ugf", "model_ugf_wide", "Model unity-gain frequency error", "model against the transistors' open-loop AC", "model and extracted core and mux"),
    ("pm_differential", None, "Phase margin, gain-2 loop", "every test code", "extracted core and mux"),
    ("pm_differential_cm_range", "pm_differential_wide", "Phase margin, gain-2 loop", "input common mode VDD/2 +-100 mV", "extracted core and mux"),
    ("core_pm_differential", None, "Phase margin, gain-2 loop, core alone", "no test mux", "extracted core"),
    ("pm_cm_first", None, "Phase margin, common-mode loop one", "loop two closed, every test code", "extracted core and mux"),
    ("pm_cm_first_cm_range", "pm_cm_first_wide", "Phase margin, common-mode loop one", "input common mode VDD/2 +-100 mV", "extracted core and mux"),
    ("pm_cm_second", None, "Phase margin, common-mode loop two", "loop one closed, every test code", "extracted core and mux"),
    ("pm_cm_second_cm_range", "pm_cm_second_wide", "Phase margin, common-mode loop two", "input common mode VDD/2 +-100 mV", "extracted core and mux"),
    ("pm_differential_inband", "pm_differential_inband_wide", "In-band phase margin, gain-2 loop", "least wherever the loop gain exceeds 1, every code and input common mode", "extracted core and mux"),
    ("pm_cm_first_inband", "pm_cm_first_inband_wide", "In-band phase margin, common-mode loop one", "least wherever the loop gain exceeds 1, every code and input common mode", "extracted core and mux"),
    ("pm_cm_second_inband", "pm_cm_second_inband_wide", "In-band phase margin, common-mode loop two", "least wherever the loop gain exceeds 1, every code and input common mode", "extracted core and mux"),
    ("pm_cm_second_inband_mismatch", None, "In-band phase margin, common-mode loop two, under mismatch", "ss_cold, input common mode VDD/2 - 100 mV, 30 samples, least", "extracted core and mux"),
    ("gain_margin_differential", "gain_margin_differential_wide", "Gain margin, gain-2 loop", "every code and input common mode", "extracted core and mux"),
    ("gain_margin_cm_first", "gain_margin_cm_first_wide", "Gain margin, common-mode loop one", "every code and input common mode", "extracted core and mux"),
    ("gain_margin_cm_second", "gain_margin_cm_second_wide", "Gain margin, common-mode loop two", "every code and input common mode", "extracted core and mux"),
    ("rolloff_differential", "rolloff_differential_wide", "Loop gain a decade above the crossover, gain-2 loop", "every code and input common mode", "extracted core and mux"),
    ("rolloff_cm_first", "rolloff_cm_first_wide", "Loop gain a decade above the crossover, common-mode loop one", "every code and input common mode", "extracted core and mux"),
    ("rolloff_cm_second", "rolloff_cm_second_wide", "Loop gain a decade above the crossover, common-mode loop two", "every code and input common mode", "extracted core and mux"),
    ("pm_differential_integrator", "pm_differential_integrator", "Phase margin, gain-2 loop, integrator", "2 pF across each 40 kOhm, code 00", "extracted core and mux"),
    ("pm_differential_inband_integrator", "pm_differential_inband_integrator", "In-band phase margin, gain-2 loop, integrator", "2 pF across each 40 kOhm, code 00", "extracted core and mux"),
    ("pm_cm_first_integrator", "pm_cm_first_integrator", "Phase margin, common-mode loop one, integrator", "2 pF across each 40 kOhm, code 00", "extracted core and mux"),
    ("pm_cm_first_inband_integrator", "pm_cm_first_inband_integrator", "In-band phase margin, common-mode loop one, integrator", "2 pF across each 40 kOhm, code 00", "extracted core and mux"),
    ("pm_cm_second_integrator", "pm_cm_second_integrator", "Phase margin, common-mode loop two, integrator", "2 pF across each 40 kOhm, code 00", "extracted core and mux"),
    ("pm_cm_second_inband_integrator", "pm_cm_second_inband_integrator", "In-band phase margin, common-mode loop two, integrator", "2 pF across each 40 kOhm, code 00", "extracted core and mux"),
    ("output_cm_error", "output_cm_error_wide", "Output common-mode error, abs(VOCM - VDD/2)", "input common mode VDD/2 +-100 mV", "extracted core and mux"),
    ("output_cm_swing", "output_cm_swing_wide", "Output common-mode error at full swing", "outputs 0.6 V apart", "extracted core and mux"),
    ("cm_step_settle", "cm_step_settle", "Output common mode after a source common-mode step", "300 mV step either way, from 2 us after", "extracted core and mux"),
    ("output_cm_mismatch", None, "Output common-mode error under mismatch", "tt, 30 samples, mean and 3 sigma", "extracted core and mux"),
    ("output_cm_swing_mismatch", None, "Output common-mode error at full swing under mismatch", "tt, 30 samples, mean and 3 sigma", "extracted core and mux"),
    ("offset_sigma", None, "Input-referred offset, sigma", "tt, 50 samples, no trim", "extracted core and mux"),
    ("noise", "noise_wide", "Input-referred noise density", "1 MHz, from .noise", "extracted core and mux"),
    ("hd3", None, "HD3", "1.2 Vpp differential output at 2 MHz, gain-2 loop", "model"),
    ("power", "power_wide", "Supply power", "idle, 20 uA bias", "extracted core and mux"),
    ("power_mismatch", None, "Supply power under mismatch", "tt, 30 samples, mean and 3 sigma", "extracted core and mux"),
    ("function_typical", None, "Closed-loop gain error against 2", "1.2 Vpp at 1 MHz, TEST stepping through every code", "extracted core and mux"),
    ("function_corners", None, "Closed-loop gain error against 2", "differential step", "extracted core and mux"),
    ("code_change_excursion", "code_change_excursion", "Output common-mode excursion at a code change", "1.2 Vpp at 1 MHz, first 5 us after each change", "extracted core and mux"),
    ("code_change_settle", "code_change_settle", "Output common mode after a code change", "1.2 Vpp at 1 MHz, from 10 us after each change", "extracted core and mux"),
    ("mode_change_cm", None, "Output common mode after WIDE changes", "1.2 Vpp at 1 MHz, from 5 us after a change either way", "extracted core and mux"),
    ("mode_change_gain", None, "Gain shift after WIDE changes", "against the settled gain, 5 us after a change either way", "extracted core and mux"),
    ("startup", "startup_wide", "Start-up time", "outputs within 20 mV of VDD/2 after the supply ramp", "extracted core and mux"),
    ("test_bus_error", "test_bus_error_wide", "Test bus error, abs(ATB - node)", "codes 01 to 11, 20 us into 20 pF", "extracted core and mux"),
    ("test_bus_excursion", "test_bus_excursion_wide", "Output excursion while the bus settles", "bus parked at either rail", "extracted core and mux"),
    ("test_bus_recovery", "test_bus_recovery_wide", "Output recovery after a code change", "bus parked at either rail", "extracted core and mux"),
    ("test_bus_isolation", None, "Test bus drift with TEST at 00", "parked at either rail, 20 us into 20 pF", "extracted core and mux"),
    ("mux_bus_error", None, "Test bus error, mux alone", "each node through its resistance, 20 us into 20 pF", "extracted mux"),
    ("mux_bus_isolation", None, "Test bus drift with TEST at 00, mux alone", "parked at either rail, 20 us into 20 pF", "extracted mux"),
    ("macro_gain_error", None, "Closed-loop gain error against 2, whole macro", "1.2 Vpp at 1 MHz, TEST stepping through every code", "extracted macro"),
    ("macro_area", None, "Macro area", "core, test mux, channel and ports", "drawn macro"),
    ("decode_bench", None, "Decode testbench failures", "every code, both orders of each pair", "RTL in Icarus"),
    ("decode_reset", None, "Unknown decode outputs", "TEST driven to 00 from unknown, then every code", "RTL in Icarus"),
    ("flow_slack", None, "Decode worst slack", "slow and fast corners, 5 % derate, setup and hold", "sky130hd flow"),
    ("flow_violations", None, "Decode routing, DRC and antenna violations", "routed", "sky130hd flow"),
]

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


def place(where):
    """Corner and parameters of a value's where, for example 'tt cm_shift=0 code=0 wide=1'."""
    # a figure of the drawn layout has no corner
    if where.startswith("the bounding box of "):
        return "", {}
    words = where.split(",")[0].split()
    # a row that holds every sample names each one, as in 'ss_cold code=0 sample 7'
    if len(words) >= 3 and words[-2] == "sample" and words[-1].isdigit():
        words = words[:-2]
    parameters = {}
    for word in words[1:]:
        name, _, value = word.partition("=")
        try:
            parameters[name] = float(value)
        except ValueError:
            raise TableError(f"where {where!r}: {word!r} is not NAME=NUMBER")
    return words[0] if words else "", parameters


def summarise(values):
    wheres = [where for where, _, _ in values]
    figures = [value for _, value, _ in values]
    if any("samples" in where for where in wheres):
        if len(figures) == 2:
            low, high = sorted(figures)
            return low, (low + high) / 2, high
        return None, figures[0], None
    typical = []
    for where, value, _ in values:
        corner, parameters = place(where)
        if corner == "tt" and parameters.get("code", 0) == 0 and parameters.get("cm_shift", 0) == 0:
            typical.append(value)
    return min(figures), typical[0] if typical else None, max(figures)


def setting(values, wide):
    """The values of one setting: those with wide=1, or those without it."""
    return [item for item in values if (place(item[0])[1].get("wide", 0) == 1) == wide]


def columns(sources, limits, entry):
    """Cells of one parameter, or None where no source has its row."""
    row, wide_row, parameter, condition, netlist = entry
    for name, values in sources:
        if row not in values:
            continue
        specified = setting(values[row], False)
        cells = [parameter, condition, values[row][0][2]]
        cells += [number(figure) for figure in summarise(specified)] if specified else ["", "", ""]
        cells.append(limits.get(row, "own row") if specified else "")
        wide = setting(values.get(wide_row, []), True) if wide_row else []
        cells += [number(figure) for figure in summarise(wide)] if wide else ["", "", ""]
        cells.append(limits.get(wide_row, "own row") if wide else "")
        return cells + [netlist, name]
    return None


HEADER = ["Parameter", "Condition", "Unit", "Min", "Typ", "Max", "Limit",
          "Wide min", "Wide typ", "Wide max", "Wide limit", "Netlist", "Run"]


def table(sources, limits, date):
    lines = [
        ".. generated by scripts/datasheet_table.py from "
        + " and ".join(f"signoff run signoff/{name}.toml" for name, _ in sources)
        + f" ({date}); do not edit",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 20 22 6 6 6 6 10 6 6 6 10 12 8",
        "",
    ]
    lines.append(f"   * - {HEADER[0]}")
    lines += [f"     - {cell}" for cell in HEADER[1:]]
    found = 0
    for entry in PARAMETERS:
        cells = columns(sources, limits, entry)
        if cells is None:
            continue
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}".rstrip() for cell in cells[1:]]
        found += 1
    if found == 0:
        raise TableError("none of the datasheet's rows is in the values")
    return "\n".join(lines) + "\n", found


def markdown(sources, limits):
    lines = ["| " + " | ".join(cell.lower() for cell in HEADER) + " |", "|" + "---|" * len(HEADER)]
    for entry in PARAMETERS:
        cells = columns(sources, limits, entry)
        if cells is not None:
            lines.append("| " + " | ".join(cells) + " |")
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

#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "scripts"))

import herdcm  # noqa: E402
import netlist  # noqa: E402
from wrdata import InputError, read  # noqa: E402

CORE = "xcore"
PORTS = {
    "vdd": "vdd", "vss": "0", "inp": "inp", "inn": "inn", "outp": "outp", "outn": "outn",
    "ibias": "ibias", "ctl1": "ctl1", "ref1": "ref1", "ctl2": "ctl2", "pgate": "ctl1", "ngate": "ctl2", "wide": "wide",
}
SETTING = re.compile(r"^\.param\s+wide\s*=\s*\S+\s*$", re.M | re.I)
MOS_PARAMETERS = ("gm", "gds", "gmbs", "id", "cgg", "cgso", "cgdo", "cgd", "cdd", "css", "capbd", "capbs")
NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
PRINTED = re.compile(rf"^\s*(\S+)\s*=\s*({NUMBER})\s*$")
# ngspice reports errors in these forms, and carries on in batch mode
NGSPICE_ERROR = re.compile(
    r"^\s*(error|fatal)\b|\berror:|singular matrix|timestep too small|no convergence|transient op", re.I)
# one resistor for the 4kTR check, the gain-2 network's unit
NOISE_RESISTOR = ("sky130_fd_pr__res_high_po", 1.0, 60.4)


class BenchError(Exception):
    pass


def top_net(node, paths):
    return PORTS.get(node, f"{CORE}.{paths.get(node, node)}")


# decks

def write_deck(name, directory, replacements, wide=None):
    text = (HERE / "benches" / name).read_text()
    for key, value in replacements.items():
        text = text.replace(f"@{key}@", value)
    left = re.findall(r"@[A-Z]+@", text)
    if left:
        raise BenchError(f"{name}: placeholder {left[0]} is not filled")
    if wide is not None:
        text, count = SETTING.subn(f".param wide={wide:d}", text)
        if count != 1:
            raise BenchError(f"{name}: {count} lines set the parameter wide, one expected")
    path = Path(directory) / name
    path.write_text(text)
    return path


def probe_lines(devices, nodes, paths):
    lines = []
    for device in devices:
        for parameter in MOS_PARAMETERS:
            lines.append(f"print {device.probe(CORE)}[{parameter}]")
    for node in sorted(nodes - {"vss"}):
        lines.append(f"print v({top_net(node, paths)})")
    return "\n".join(lines)


def device_deck(resistors, capacitors):
    lines = ["herdcm model, one device of each size at the corner", "", ".include @HEADER@", ""]
    for index, (model, width, length) in enumerate(resistors):
        size = f"l={length:g}" if model != "sky130_fd_pr__res_high_po" else f"w={width:g} l={length:g}"
        lines += [f"VR{index} r{index} 0 dc 0.1", f"XR{index} r{index} 0 0 {model} {size}"]
    for index, (width, length) in enumerate(capacitors):
        lines += [f"VC{index} c{index} 0 dc 0 ac 1", f"XC{index} c{index} 0 sky130_fd_pr__cap_mim_m3_1 w={width:g} l={length:g}"]
    model, width, length = NOISE_RESISTOR
    lines += ["", "* 4kTR check", "IRN 0 rn dc 10n ac 1", f"XRN rn 0 0 {model} w={width:g} l={length:g}", ""]
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"print v(r{index})/(-i(VR{index}))" for index in range(len(resistors))]
    lines += ["print v(rn)/10n"]
    lines += ["ac lin 1 1e6 1e6"]
    lines += [f"print imag(i(VC{index}))/(-2*pi*1e6)" for index in range(len(capacitors))]
    lines += ["noise v(rn) IRN lin 1 1e6 1e6", "setplot noise1", "print onoise_spectrum", ".endc", ".end", ""]
    return "\n".join(lines)


def pair_deck(roles, op):
    """The input pair alone, at the operating point of the stages deck, for its static cubic."""
    tail_a = op.total([d for half in netlist.HALVES for d in roles[half]["pair"]], "id") * 2
    nodes = {"vo1p": "dp", "vo1n": "dn", netlist.TAIL: "tail", "inp": "gp", "inn": "gn", "vss": "0"}
    lines = ["herdcm model, input pair transfer at its operating point", "", ".include @HEADER@", "",
             f"VDP dp 0 dc {op.voltage('vo1p'):.6g}", f"VDN dn 0 dc {op.voltage('vo1n'):.6g}",
             f"VCM cm 0 dc {op.voltage('inp'):.6g}", "VID vd 0 dc 0",
             "EGP gp cm vd 0 0.5", "EGN gn cm vd 0 -0.5", f"ITAIL tail 0 dc {tail_a:.6g}", ""]
    for half in netlist.HALVES:
        for device in roles[half]["pair"]:
            terminals = " ".join(nodes[node] for node in (device.drain, device.gate, device.source, device.bulk))
            sizes = " ".join(f"{key}={value:g}" for key, value in device.junctions.items())
            lines.append(f"X{device.name.replace('.', '_')} {terminals} {netlist.KIT}{device.model} w={device.w_um:g} l={device.l_um:g} {sizes}")
    lines += ["", ".control", "set num_threads=1", "dc VID -0.1 0.1 0.002", "let di = i(VDN) - i(VDP)",
              "set wr_vecnames", "set wr_singlescale", "wrdata pair.txt di", ".endc", ".end", ""]
    return "\n".join(lines)


def run_deck(deck, directory):
    log = Path(directory) / (deck.stem + ".log")
    errors = Path(directory) / (deck.stem + ".err")
    with open(log, "w") as output, open(errors, "w") as messages:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=directory, stdout=output,
                                stderr=messages, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited {result.returncode} on {deck.name}, see {log.name}")
    bad = [line for line in errors.read_text(errors="replace").splitlines() if NGSPICE_ERROR.search(line)]
    if bad:
        raise BenchError(f"{deck.name}: {bad[0].strip()}")


# logs

def printed(text, deck):
    values = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    if not values:
        raise BenchError(f"{deck}: no printed values")
    return values


def need(values, name, deck):
    key = name.lower()
    if key not in values:
        raise BenchError(f"{deck}: '{name}' not printed")
    value = values[key]
    if not math.isfinite(value):
        raise BenchError(f"{deck}: '{name}' is not finite")
    return value


# device op values into half-circuit quantities

class Operating:
    def __init__(self, values, paths):
        self.values = values
        self.paths = paths

    def get(self, device, parameter):
        return need(self.values, f"{device.probe(CORE)}[{parameter}]", "stages")

    def voltage(self, node):
        if node == "vss":
            return 0.0
        return need(self.values, f"v({top_net(node, self.paths)})", "stages")

    def normal(self, device):
        drain, source = self.voltage(device.drain), self.voltage(device.source)
        return drain >= source if device.model.startswith("n") else drain <= source

    def terminal_cap(self, device, node):
        """Capacitance from a drain or source node to everything else."""
        forward = self.normal(device)
        if node == device.drain:
            intrinsic = self.get(device, "cdd" if forward else "css")
            return intrinsic + self.get(device, "capbd") + self.get(device, "cgdo")
        intrinsic = self.get(device, "css" if forward else "cdd")
        return intrinsic + self.get(device, "capbs") + self.get(device, "cgso")

    def gate_cap(self, device):
        return self.get(device, "cgg") + self.get(device, "cgso") + self.get(device, "cgdo")

    def gate_drain_cap(self, device, node):
        """Gate to the given channel node, overlap and intrinsic."""
        forward = self.normal(device)
        overlap = self.get(device, "cgdo" if node == device.drain else "cgso")
        drain_side = (node == device.drain) == forward
        return overlap - self.get(device, "cgd" if drain_side else "cgs")

    def total(self, devices, parameter):
        # both halves are summed, so half of it belongs to one half circuit
        return sum(abs(self.get(device, parameter)) for device in devices) / 2


def channel_node(device, wanted):
    if wanted not in device.channel:
        raise BenchError(f"{device.name} has no channel node {wanted}")
    return wanted


def half_sum(roles, role, function):
    return sum(function(device, half) for half in netlist.HALVES for device in roles[half][role]) / 2


def degenerated(roles, half, role, op, resistance):
    """gm, gds and gmb of one half's fingers of a role, and the resistance in their source."""
    devices = roles[half][role]
    return ({parameter: sum(abs(op.get(device, parameter)) for device in devices) for parameter in ("gm", "gds", "gmbs")},
            sum(resistance[res.size] for res in roles[half][role + "_rs"]))


def cm_load_s(roles, op, resistance):
    """Conductance of the common-mode load on one first-stage output, mean of both halves."""
    total = 0.0
    for half in netlist.HALVES:
        for role in ("cm_diode", "cm_cross"):
            values, rs = degenerated(roles, half, role, op, resistance)
            total += herdcm.degenerated_load_s(values["gm"], values["gds"], rs, values["gmbs"], cross=role == "cm_cross")
    return total / 2


def conducting(roles, side, role, wide):
    """Switched fingers of a role, split into those on in this setting and those parked."""
    switched = roles[side][role + "_switched"]
    if switched and netlist.closed(roles[side][role + "_switch"], roles["setting"], wide):
        return switched, []
    return [], switched


def switch_s(op, switch):
    """Conductance of a transmission gate at its operating point, its channel at zero drain-source voltage."""
    return sum(abs(op.get(device, "gds")) for device in switch)


def miller_network(roles, op, resistance, capacitance, wide):
    """Rz, Cs and its switch's resistance, the switches' capacitance inside the network, and the parked Cs's
    load on the output, each the mean of both halves.
    """
    result = []
    for side in netlist.HALVES:
        found = roles[side]
        z = netlist.HALVES[side]["z"]
        rz = sum(resistance[res.size] for res in found["rz"])
        cs = r_switch = c_inside = c_parked = 0.0
        if found["rz_switched"]:
            # an open switch still conducts a little, so both settings take the parallel value
            shorted = sum(resistance[res.size] for res in found["rz_switched"])
            rz += 1 / (1 / shorted + switch_s(op, found["rz_switch"]))
            c_inside += sum(op.terminal_cap(device, node) for device in found["rz_switch"] for node in device.channel)
        if found["cs"]:
            c_switched = sum(capacitance[cap.size] for cap in found["cs"])
            c_free = sum(op.terminal_cap(device, found["cs_node"]) for device in found["cs_switch"])
            c_inside += sum(op.terminal_cap(device, z) for device in found["cs_switch"])
            if netlist.closed(found["cs_switch"], roles["setting"], wide):
                conductance = switch_s(op, found["cs_switch"])
                if conductance <= 0:
                    raise BenchError(f"stages: the Miller capacitor switch of half {side} does not conduct")
                cs, r_switch = c_switched, 1 / conductance
                c_inside += c_free
            else:
                # parked, it loads the output through the open switch's capacitance at its free plate
                c_parked = c_switched * c_free / (c_switched + c_free)
        result.append((rz, cs, r_switch, c_inside, c_parked))
    return [sum(values) / 2 for values in zip(*result)]


def stage_parameters(roles, wiring, op, resistance, capacitance, network, wide):
    ground, bridge = wiring
    half = netlist.HALVES

    def both(role):
        return [device for side in half for device in roles[side][role]]

    def mim(role):
        return sum(capacitance[cap.size] for side in half for cap in roles[side][role]) / 2

    def chain(role):
        return sum(resistance[res.size] for side in half for res in roles[side][role]) / 2

    def over(select, function):
        return sum(function(device, side) for side in half for device in select(side)) / 2

    # fixed fingers with the switched ones of this setting, and the parked ones
    def driving(side):
        return roles[side]["driver"] + conducting(roles, side, "driver", wide)[0]

    def parked(side):
        return conducting(roles, side, "driver", wide)[1]

    def gate_switches(side):
        found = roles[side]
        return found["driver_switch"] + found["driver_park"] if conducting(roles, side, "driver", wide)[0] else []

    def gate_leaks(side):
        # parked, the open gate switch leaks from node 1 to the gate held at VDD, a microsiemens at ff_hot
        found = roles[side]
        return found["driver_park"] if conducting(roles, side, "driver", wide)[0] else found["driver_switch"]

    drivers = [device for side in half for device in driving(side)]
    sinks = both("sink") + [device for side in half for device in conducting(roles, side, "sink", wide)[0]]

    gm1 = op.total(both("pair"), "gm")
    go_pair = op.total(both("pair"), "gds")
    go_load = op.total(both("load"), "gds")
    g_cm_load = cm_load_s(roles, op, resistance)
    go_gate_switch = over(gate_leaks, lambda d, s: abs(op.get(d, "gds")))
    gm2 = op.total(drivers, "gm")
    go_driver = op.total(both("driver") + both("driver_switched"), "gds")
    go_sink = op.total(both("sink") + both("sink_switched"), "gds")
    r_tap = chain("tap_outer") + sum(resistance[res.size] for res in roles["tap_middle"]) / 2
    r_network = network["rin_ohm"] + network["rf_ohm"]
    rz, cs, r_switch, c_inside, c_parked = miller_network(roles, op, resistance, capacitance, wide)

    c_pair_drain = half_sum(roles, "pair", lambda d, s: op.terminal_cap(d, channel_node(d, half[s]["vo1"])))
    c_load_drain = half_sum(roles, "load", lambda d, s: op.terminal_cap(d, channel_node(d, half[s]["vo1"])))
    # a diode's gate-drain capacitance is shorted out, a cross pfet's spans the halves and counts twice
    c_cm_diode = half_sum(roles, "cm_diode", lambda d, s: op.gate_cap(d) + op.terminal_cap(d, channel_node(d, half[s]["vo1"]))
                          - 2 * op.gate_drain_cap(d, half[s]["vo1"]))
    c_cm_cross = half_sum(roles, "cm_cross", lambda d, s: op.gate_cap(d) + op.terminal_cap(d, channel_node(d, half[s]["vo1"]))
                          + 2 * op.gate_drain_cap(d, half[s]["vo1"]))
    c_driver_gate = over(driving, lambda d, s: op.gate_cap(d))
    c_driver_bridge = over(driving, lambda d, s: op.gate_drain_cap(d, half[s]["out"]))
    # parked fingers have their gates at VDD, so all of their drain capacitance is to ground
    c_driver_drain = over(lambda s: driving(s) + parked(s), lambda d, s: op.terminal_cap(d, half[s]["out"]))
    c_sink_drain = over(lambda s: roles[s]["sink"] + roles[s]["sink_switched"],
                        lambda d, s: op.terminal_cap(d, channel_node(d, half[s]["out"])))
    c_sense1_gate = half_sum(roles, "sense1", lambda d, s: op.gate_cap(d))
    c_sense2_gate = half_sum(roles, "sense2", lambda d, s: op.gate_cap(d))
    c_pair_gate = half_sum(roles, "pair", lambda d, s: op.gate_cap(d))

    # gate switches of the switched fingers, the far side on node 1 only while they conduct
    c_gate_switch = half_sum(roles, "driver_switch", lambda d, s: op.terminal_cap(d, half[s]["vo1"])) \
        + over(gate_switches, lambda d, s: op.terminal_cap(d, roles[s]["g5"]))

    # tap string, compensated, so its high-frequency part is two capacitors in series
    c_tap_node = 2 * sum(capacitance[cap.size] for cap in roles["c_tap_middle"]) / 2 \
        + ground.get("tap", 0.0) + c_sense2_gate
    c_tap_series = mim("c_tap_outer") + bridge.get(("out", "tap"), 0.0)
    c_tap = c_tap_series * c_tap_node / (c_tap_series + c_tap_node)

    return {
        "stage_one": {
            "gm_s": gm1,
            "go_s": go_pair + go_load + g_cm_load + go_gate_switch,
            "c_f": c_pair_drain + c_load_drain + c_cm_diode + c_cm_cross + c_driver_gate - c_driver_bridge + c_sense1_gate
            + c_gate_switch + mim("c_loop1") + ground.get("vo1", 0.0) + bridge.get(("in", "vo1"), 0.0)
            + bridge.get(("vo1", "z"), 0.0),
            "id_a": op.total(both("pair"), "id"),
            "tail_a": 2 * op.total(both("pair"), "id"),
            "go_pair_s": go_pair, "go_load_s": go_load, "g_cm_load_s": g_cm_load, "go_gate_switch_s": go_gate_switch,
            "gm_load_s": op.total(both("load"), "gm"),
            "c_gate_switch_f": c_gate_switch,
        },
        "stage_two": {
            "gm_s": gm2,
            "go_s": go_driver + go_sink + 1 / r_network + 1 / r_tap,
            "c_f": c_driver_drain - c_driver_bridge + c_sink_drain + network["cload_f"]
            + ground.get("out", 0.0) + c_tap + c_parked + bridge.get(("in", "out"), 0.0),
            "id_a": op.total(drivers, "id"),
            "gm_sink_s": op.total(sinks, "gm"),
            "c_loop2_f": mim("c_loop2") + bridge.get(("mil", "out"), 0.0),
            "r_loop2_ohm": chain("r_loop2"),
            "go_driver_s": go_driver, "go_sink_s": go_sink, "g_network_s": 1 / r_network, "g_tap_s": 1 / r_tap,
            "c_parked_miller_f": c_parked,
        },
        "compensation": {
            "cc_f": mim("cc") + bridge.get(("out", "z"), 0.0),
            "cgd_f": c_driver_bridge + bridge.get(("out", "vo1"), 0.0),
            "rz_ohm": rz,
            "cs_f": cs,
            "rs_ohm": r_switch,
            "cz_f": c_inside + ground.get("z", 0.0),
        },
        "input": {"cin_f": c_pair_gate + ground.get("in", 0.0)},
    }


# decks' results

def read_network(path):
    cell = netlist.read_cell(path, "gain2", transistors=False)
    named = {res.name: res for res in cell.resistors}
    loads = [cap for cap in cell.mim if "outp" in cap.ends]
    for name in ("xrinp", "xrf1p", "xrf2p"):
        if name not in named:
            raise BenchError(f"{path}: no {name}")
    if len(loads) != 1:
        raise BenchError(f"{path}: one load capacitor on outp expected")
    return named, loads[0]


def cubic_fit(path, swing_v):
    try:
        data = read(path, real_columns=("vout", "vin", "vo1"), min_rows=9)
    except InputError as error:
        raise BenchError(f"{path}: {error}") from None
    vout, vin = data["vout"], data["vin"]
    inside = np.abs(vout) <= swing_v * 1.0001
    if np.count_nonzero(inside) < 9 or vout.min() > -swing_v * 0.99 or vout.max() < swing_v * 0.99:
        raise BenchError(f"{path}: the sweep does not cover +-{swing_v} V at the output")
    # the input is fitted against the output, which the loop sets cleanly
    c = np.polynomial.polynomial.polyfit(vout[inside], vin[inside], 3)
    a1 = 1 / c[1]
    a3 = -c[3] / c[1] ** 4
    return a1, a3


def pair_cubic(path, range_v=0.06):
    """Cubic of the pair's differential current over its linear term, per V^2."""
    try:
        data = read(path, real_columns=("di",), min_rows=9)
    except InputError as error:
        raise BenchError(f"{path.name}: {error}") from None
    vid, current = data[next(iter(data))], data["di"]
    inside = np.abs(vid) <= range_v * 1.0001
    if np.count_nonzero(inside) < 9 or vid.min() > -range_v * 0.99 or vid.max() < range_v * 0.99:
        raise BenchError(f"{path.name}: the sweep does not cover +-{range_v} V")
    c = np.polynomial.polynomial.polyfit(vid[inside], current[inside], 5)
    if c[1] <= 0:
        raise BenchError(f"{path.name}: the pair's current does not rise with its input")
    return c[3] / c[1]


def kit_mismatch(header):
    text = Path(header).read_text()
    match = re.search(r"^\.include\s+(\S*models_global\.spice)", text, re.M)
    if not match:
        raise BenchError(f"{header}: no models_global include for the mismatch coefficients")
    values = {}
    for name in ("nfet_01v8_lvt", "pfet_01v8", "nfet_01v8"):
        found = re.search(rf"sw_mm_vth0_sky130_fd_pr__{name}\s*=\s*({NUMBER})", Path(match.group(1)).read_text())
        if not found:
            raise BenchError(f"{match.group(1)}: no threshold mismatch for {name}")
        values[name] = float(found.group(1)) * 1e-6
    return values


NOISE_PARTS = re.compile(r"\.(rs|rg|rd|rbsb|rbps|rbpd|rbpb|rbdb|igs|igd|igb|id|1overf)$|_(thermal|1overf)$")
NOISE_NAME = re.compile(r"onoise(?:\.m\.|_r\.|_)(.+?)(?:\.msky130_fd_pr__\w+|\.(?:rbody|rhead))?$")


def noise_grouping(core, roles):
    group = {}
    for half in netlist.HALVES:
        for role, name in (("pair", "input pair"), ("load", "stage-one loads"), ("driver", "stage two"),
                           ("driver_switched", "stage two"), ("sink", "stage two"), ("sink_switched", "stage two"),
                           ("rz", "nulling resistor"), ("rz_switched", "nulling resistor"),
                           ("cm_diode", "common-mode loads"), ("cm_cross", "common-mode loads"),
                           ("cm_diode_rs", "common-mode load resistors"), ("cm_cross_rs", "common-mode load resistors")):
            for device in roles[half][role]:
                group[device.name] = name
    for device in roles["tail"] + roles["tail_switched"]:
        group[device.name] = "stage-one tail"
    setting = set(roles["setting"] or ()) | {"wide"}
    for device in core.mos:
        if device.gate in setting or device.channel & setting:
            group.setdefault(device.name, "setting switches")

    def by_nodes(nodes, suffix):
        if any(node.startswith("xloop2_") or node in ("ctl2", "ngate") for node in nodes):
            return "loop two" + suffix
        if any(node.startswith("xloop1_") or node in ("ctl1", "ref1", "pgate") for node in nodes):
            return "loop one" + suffix
        return "other"

    for device in core.mos:
        group.setdefault(device.name, by_nodes({device.drain, device.gate, device.source}, ""))
    for name, nodes in netlist.resistor_ends(core).items():
        group.setdefault(name, by_nodes(nodes, " resistors").replace("loop one r", "loop-one r").replace("loop two r", "loop-two r"))

    def group_of(key):
        match = NOISE_NAME.fullmatch(key)
        if not match:
            raise BenchError(f"noise: cannot place '{key}'")
        path = match.group(1).split(".")
        resistor = key.startswith("onoise_r.")
        if path[0] == CORE:
            # an extracted device is x19, a schematic one xota.xrz1, and a kit resistor may add its own level
            for end in range(len(path), 1, -1):
                name = ".".join(path[1:end])
                if name in group:
                    return group[name]
        if path[0] == "xnet":
            return "gain-2 network"
        if path[0] == "xmux":
            return "test mux resistors" if resistor else "test mux"
        return "other"

    return group_of


def main(argv=None):
    parser = argparse.ArgumentParser(description="herdcm model bench: block benches, model figures, transistor open-loop AC.")
    parser.add_argument("--reuse", action="store_true",
                        help="read the decks' outputs already in SIGNOFF_DIR instead of running ngspice")
    args = parser.parse_args(argv)
    try:
        environment = read_environment()
        plan = Plan(environment)
        decks = plan.write_decks()
        if args.reuse:
            decks.append(plan.write_pair_deck())
        else:
            # two at a time, and the pair deck waits for the operating point
            with ThreadPoolExecutor(max_workers=2) as pool:
                stages = pool.submit(run_deck, decks[0], plan.directory)
                others = [pool.submit(run_deck, deck, plan.directory) for deck in decks[1:]]
                stages.result()
                decks.append(plan.write_pair_deck())
                others.append(pool.submit(run_deck, decks[-1], plan.directory))
                for future in others:
                    future.result()
        figures = evaluate(plan, read_logs(decks))
    except (BenchError, netlist.NetlistError, herdcm.ModelError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def read_environment():
    environment = {}
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"):
        if not os.environ.get(key):
            raise BenchError(f"{key} is not set, run through signoff")
        environment[key] = os.environ[key]
    try:
        environment["temperature_k"] = float(environment["SIGNOFF_TEMP"]) + 273.15
    except ValueError:
        raise BenchError(f"SIGNOFF_TEMP is '{environment['SIGNOFF_TEMP']}'") from None

    # the bench's at parameter, the specified setting when unset
    setting = os.environ.get("SIGNOFF_WIDE", "").strip() or "0"
    try:
        wide = float(setting)
    except ValueError:
        wide = math.nan
    if wide not in (0.0, 1.0):
        raise BenchError(f"SIGNOFF_WIDE is '{setting}', 0 or 1 expected")
    environment["wide"] = int(wide)
    return environment


class Plan:
    """What the decks probe, found in the netlist under test."""

    def __init__(self, environment):
        self.environment = environment
        self.directory = Path(environment["SIGNOFF_DIR"])
        self.core = netlist.read_cell(environment["SIGNOFF_NETLIST"], "herdcm_core")
        self.roles = netlist.find_roles(self.core)
        self.wiring = netlist.wiring_split(self.core)
        self.network, self.load = read_network(ROOT / "benches" / "gain2.spice")

        halves, roles = netlist.HALVES, self.roles
        self.wide = environment["wide"]
        if self.wide and not roles["setting"]:
            raise BenchError("the wide setting is asked for, and herdcm_core has no WIDE port")

        self.devices = [device for half in halves
                        for role in ("pair", "load", "cm_diode", "cm_cross", "driver", "sink", "sense1", "sense2",
                                     "driver_switched", "driver_switch", "driver_park", "sink_switched",
                                     "rz_switch", "cs_switch")
                        for device in roles[half][role]] + roles["loop2_source"] + roles["loop2_sink"]
        self.devices = list({device.name: device for device in self.devices}.values())
        self.nodes = {node for device in self.devices for node in device.channel} | {"ctl2", "xloop2_sense", "xloop2_nmir", "inp", "inn"}
        if roles["setting"]:
            self.nodes |= {"vdd", roles["setting"][0]}
        self.resistor_sizes = sorted(
            {res.size for half in halves
             for role in ("rz", "rz_switched", "cm_diode_rs", "cm_cross_rs", "sense2_rs", "r_loop2", "tap_outer")
             for res in roles[half][role]}
            | {res.size for res in roles["tap_middle"]} | {res.size for res in self.network.values()})
        self.capacitor_sizes = sorted(
            {cap.size for half in halves for role in ("cc", "cs", "c_tap_outer", "c_loop1", "c_loop2") for cap in roles[half][role]}
            | {cap.size for cap in roles["c_tap_middle"]} | {self.load.size})

    def write_decks(self):
        environment = self.environment
        replacements = {"HEADER": environment["SIGNOFF_HEADER"], "NETLIST": environment["SIGNOFF_NETLIST"], "ROOT": str(ROOT)}
        devices = self.directory / "devices.sp"
        devices.write_text(device_deck(self.resistor_sizes, self.capacitor_sizes).replace("@HEADER@", environment["SIGNOFF_HEADER"]))
        probes = probe_lines(self.devices, self.nodes, self.core.paths)
        return [
            write_deck("stages.sp", self.directory, dict(replacements, PROBES=probes), self.wide),
            write_deck("noise.sp", self.directory, replacements, self.wide),
            write_deck("transfer.sp", self.directory, replacements, self.wide),
            devices,
        ]

    def write_pair_deck(self):
        try:
            text = (self.directory / "stages.log").read_text(errors="replace")
        except FileNotFoundError:
            raise BenchError("stages.log is missing") from None
        path = self.directory / "pair.sp"
        path.write_text(pair_deck(self.roles, Operating(printed(text, "stages"), self.core.paths)).replace(
            "@HEADER@", self.environment["SIGNOFF_HEADER"]))
        return path


def read_logs(decks):
    """Each deck's output, refused where ngspice reported an error."""
    logs = {}
    for deck in decks:
        log = deck.with_suffix(".log")
        try:
            text = log.read_text(errors="replace")
        except FileNotFoundError:
            raise BenchError(f"{log.name} is missing") from None
        bad = [line for line in text.splitlines() if NGSPICE_ERROR.search(line)]
        if bad:
            raise BenchError(f"{log.name}: {bad[0].strip()}")
        logs[deck.stem] = text
    return logs


def transistor_ugf_hz(path, measured_hz):
    """The measured unity-gain frequency, once the sweep itself confirms it.

    A failed measure keeps an old value in ngspice, so the crossover is read
    again from the written sweep.
    """
    try:
        data = read(path, complex_columns=("gain",))
    except InputError as error:
        raise BenchError(f"{path.name}: {error}") from None
    magnitude = np.abs(data["gain"])
    below = np.flatnonzero(magnitude < 1)
    if magnitude[0] < 1 or below.size == 0:
        raise BenchError(f"{path.name}: the open-loop gain does not cross 1")
    upper = below[0]
    frequency = np.log10(data["frequency"][upper - 1:upper + 1])
    level = np.log10(magnitude[upper - 1:upper + 1])
    crossing = 10 ** (frequency[0] + level[0] / (level[0] - level[1]) * (frequency[1] - frequency[0]))
    if abs(crossing / measured_hz - 1) > 0.01:
        raise BenchError(f"{path.name}: crossover at {crossing:.4g} Hz, the measure says {measured_hz:.4g} Hz")
    return measured_hz


def evaluate(plan, logs):
    environment, roles, halves = plan.environment, plan.roles, netlist.HALVES
    temperature_k = environment["temperature_k"]

    # one device of each size
    values = printed(logs["devices"], "devices")
    resistance = {size: need(values, f"v(r{index})/(-i(vr{index}))", "devices")
                  for index, size in enumerate(plan.resistor_sizes)}
    capacitance = {size: need(values, f"imag(i(vc{index}))/(-2*pi*1e6)", "devices")
                   for index, size in enumerate(plan.capacitor_sizes)}
    for size, value in list(resistance.items()) + list(capacitance.items()):
        if value <= 0:
            raise BenchError(f"devices: {size} measures {value}")
    resistor_noise_ratio = need(values, "onoise_spectrum", "devices") ** 2 / (
        4 * herdcm.BOLTZMANN * temperature_k * need(values, "v(rn)/10n", "devices"))

    network = {
        "rin_ohm": resistance[plan.network["xrinp"].size],
        "rf_ohm": resistance[plan.network["xrf1p"].size] + resistance[plan.network["xrf2p"].size],
        "cload_f": capacitance[plan.load.size],
    }

    # stages and the transistors' open loop
    op = Operating(printed(logs["stages"], "stages"), plan.core.paths)
    if roles["setting"]:
        level = op.voltage(roles["setting"][0]) / op.voltage("vdd")
        if abs(level - plan.wide) > 0.1:
            raise BenchError(f"stages: {roles['setting'][0]} sits at {level:.2f} VDD in the setting wide={plan.wide}")
    stages = stage_parameters(roles, plan.wiring, op, resistance, capacitance, network, plan.wide)
    transistor_gain_db = need(op.values, "gain_low", "stages")
    transistor_ugf = transistor_ugf_hz(plan.directory / "open_loop.txt", need(op.values, "ugf", "stages"))

    # loop two off balance
    v_ctl2 = op.voltage("ctl2")
    error_current = sum(abs(op.get(d, "gds")) for d in roles["loop2_source"]) * (op.voltage("xloop2_sense") - v_ctl2) \
        - sum(abs(op.get(d, "gds")) for d in roles["loop2_sink"]) * (v_ctl2 - op.voltage("xloop2_nmir"))
    gm_sense = 0.0
    for half in halves:
        values, rs = degenerated(roles, half, "sense2", op, resistance)
        gm_sense += herdcm.degenerated_gm_s(values["gm"], values["gds"], rs, values["gmbs"])

    # noise, each device's share referred to the input
    noise_values = printed(logs["noise"], "noise")
    input_noise = need(noise_values, "inoise_spectrum", "noise")
    output_noise = need(noise_values, "onoise_spectrum", "noise")
    shares = {key: value for key, value in noise_values.items()
              if key.startswith("onoise") and key != "onoise_spectrum" and not NOISE_PARTS.search(key)}
    if not shares or abs(math.sqrt(sum(value ** 2 for value in shares.values())) / output_noise - 1) > 0.01:
        raise BenchError("noise: the devices' shares do not add up to the total")
    noise_parts = herdcm.group_noise(shares, output_noise / input_noise, noise_grouping(plan.core, roles))

    # static cubic
    a1, a3 = cubic_fit(plan.directory / "transfer.txt", herdcm.SWING_V / 2)
    pair_a3 = pair_cubic(plan.directory / "pair.txt")

    # threshold sigma of one device of each pair
    mismatch = kit_mismatch(environment["SIGNOFF_HEADER"])

    def sigma(role, model):
        devices = roles["p"][role]
        if role + "_switched" in roles["p"]:
            devices = devices + conducting(roles, "p", role, plan.wide)[0]
        area_m2 = sum(device.w_um * device.l_um for device in devices) * 1e-12
        return mismatch[model] / math.sqrt(area_m2)

    one, two = stages["stage_one"], stages["stage_two"]
    parameters = herdcm.Parameters(
        stage_one=herdcm.StageOne(gm_s=one["gm_s"], go_s=one["go_s"], c_f=one["c_f"], gm_load_s=one["gm_load_s"]),
        stage_two=herdcm.StageTwo(gm_s=two["gm_s"], go_s=two["go_s"], c_f=two["c_f"], gm_sink_s=two["gm_sink_s"],
                                  c_loop2_f=two["c_loop2_f"], r_loop2_ohm=two["r_loop2_ohm"]),
        compensation=herdcm.Compensation(**stages["compensation"]),
        network=herdcm.Network(rin_ohm=network["rin_ohm"], rf_ohm=network["rf_ohm"], cin_f=stages["input"]["cin_f"]),
        cubic=herdcm.Cubic(a1=a1, a3_per_v2=a3, pair_a3_per_v2=pair_a3),
        mismatch=herdcm.Mismatch(pair_v=sigma("pair", "nfet_01v8_lvt"), load_v=sigma("load", "pfet_01v8"),
                                 driver_v=sigma("driver", "pfet_01v8"), sink_v=sigma("sink", "nfet_01v8")),
        common_mode=herdcm.CommonMode(error_current_a=error_current, gm_sense_s=gm_sense),
        temperature_k=temperature_k,
        noise_v2_per_hz=noise_parts,
    )
    (plan.directory / "parameters.json").write_text(json.dumps(herdcm.to_dict(parameters), indent=1) + "\n")
    (plan.directory / "stages.json").write_text(json.dumps(stages, indent=1) + "\n")

    model = herdcm.figures(parameters)
    compensation = parameters.compensation
    return {
        "ugf_error_pct": abs(model["ugf_mhz"] * 1e6 / transistor_ugf - 1) * 100,
        **model,
        "transistor_gain_db": transistor_gain_db,
        "transistor_ugf_mhz": transistor_ugf / 1e6,
        "resistor_noise_ratio": resistor_noise_ratio,
        "tail_ua": one["tail_a"] * 1e6,
        "gm1_us": one["gm_s"] * 1e6,
        "gm2_ms": two["gm_s"] * 1e3,
        "rz_ohm": compensation.rz_ohm,
        "cc_pf": herdcm.miller_c_f(parameters) * 1e12,
    }


if __name__ == "__main__":
    sys.exit(main())

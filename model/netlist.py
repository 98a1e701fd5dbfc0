import re
from dataclasses import dataclass, field

KIT = "sky130_fd_pr__"
MOS_MODELS = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8")


class NetlistError(Exception):
    pass


@dataclass
class Mos:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w_um: float
    l_um: float
    junctions: dict = field(default_factory=dict)

    @property
    def channel(self):
        return {self.drain, self.source}

    def probe(self, instance):
        return f"@m.{instance}.{self.name}.m{KIT}{self.model}"


@dataclass
class Resistor:
    name: str
    ends: tuple
    model: str
    w_um: float
    l_um: float

    @property
    def size(self):
        return (self.model, self.w_um, self.l_um)


@dataclass
class Capacitor:
    name: str
    ends: tuple
    w_um: float
    l_um: float

    @property
    def size(self):
        return (self.w_um, self.l_um)


@dataclass
class Netlist:
    ports: list
    mos: list = field(default_factory=list)
    resistors: list = field(default_factory=list)
    mim: list = field(default_factory=list)
    wiring: list = field(default_factory=list)


def _parameters(fields):
    values = {}
    for item in fields:
        key, _, value = item.partition("=")
        if not value:
            raise NetlistError(f"'{item}' is not a parameter")
        values[key.lower()] = _number(value)
    return values


SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def _number(text):
    match = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise NetlistError(f"'{text}' is not a number")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def _lines(text):
    joined = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError("continuation before the first line")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def read_cell(path, cell, transistors=True):
    """Devices of one flat subcircuit, node names in lower case."""
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"{path}: cannot read ({error.strerror})") from None

    netlist = None
    for line in _lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            netlist = Netlist(ports=[word.lower() for word in words[2:]])
            continue
        if netlist is None:
            continue
        if head.startswith(".ends"):
            break
        _add(netlist, words)

    if netlist is None:
        raise NetlistError(f"{path}: no subcircuit {cell}")
    if transistors and not netlist.mos:
        raise NetlistError(f"{path}: subcircuit {cell} has no transistors")
    return netlist


def _add(netlist, words):
    name = words[0].lower()
    if name.startswith("c"):
        if len(words) < 4:
            raise NetlistError(f"capacitor {name} is truncated")
        netlist.wiring.append((words[1].lower(), words[2].lower(), _number(words[3])))
        return
    if not name.startswith("x"):
        raise NetlistError(f"element {name} is neither a subcircuit nor a capacitor")

    positional = [word for word in words[1:] if "=" not in word]
    values = _parameters([word for word in words[1:] if "=" in word])
    if len(positional) < 2:
        raise NetlistError(f"instance {name} is truncated")
    model = positional[-1].lower()
    nodes = [node.lower() for node in positional[:-1]]
    if not model.startswith(KIT):
        raise NetlistError(f"instance {name} is of {model}, not a kit device")
    kind = model[len(KIT):]

    if kind in MOS_MODELS:
        if len(nodes) != 4 or "w" not in values or "l" not in values:
            raise NetlistError(f"transistor {name} needs four nodes, w and l")
        junctions = {key: values[key] for key in ("ad", "as", "pd", "ps") if key in values}
        netlist.mos.append(Mos(name, *nodes, kind, values["w"], values["l"], junctions))
    elif kind.startswith("res_high_po"):
        width = values.get("w")
        if kind != "res_high_po":
            width = float(kind.rsplit("_", 1)[1].replace("p", "."))
        if len(nodes) != 3 or width is None or "l" not in values:
            raise NetlistError(f"resistor {name} needs three nodes, a width and l")
        netlist.resistors.append(Resistor(name, tuple(nodes[:2]), model, width, values["l"]))
    elif kind == "cap_mim_m3_1":
        if len(nodes) != 2 or "w" not in values or "l" not in values:
            raise NetlistError(f"capacitor {name} needs two nodes, w and l")
        netlist.mim.append(Capacitor(name, tuple(nodes), values["w"], values["l"]))
    else:
        raise NetlistError(f"instance {name} is of {model}, which the model does not know")


# roles of the differential half circuits

HALVES = {
    "p": {"in": "inp", "vo1": "vo1p", "z": "xota_zp", "out": "outp", "tap": "xloop2_tapp", "mil": "xloop2_milp"},
    "n": {"in": "inn", "vo1": "vo1n", "z": "xota_zn", "out": "outn", "tap": "xloop2_tapn", "mil": "xloop2_miln"},
}
OTHER = {"p": "n", "n": "p"}
SIGNAL = {node: (half, role) for half, roles in HALVES.items() for role, node in roles.items()}
TAIL = "xota_tail"


def _active(device):
    return len({device.drain, device.gate, device.source}) > 1


def _pick(netlist, model, gate, channel, half, role):
    found = [
        device for device in netlist.mos
        if device.model == model and device.gate == gate and channel in device.channel and _active(device)
    ]
    if not found:
        raise NetlistError(f"no {model} with gate {gate} and drain or source on {channel} ({role}, half {half})")
    return found


def _mim_between(netlist, first, second, role):
    found = [cap for cap in netlist.mim if set(cap.ends) == {first, second}]
    if not found:
        raise NetlistError(f"no MIM capacitor between {first} and {second} ({role})")
    return found


def _chains(netlist, start):
    """Resistor segments in series from start through unnamed nets, and the named node each reaches."""
    for first in (res for res in netlist.resistors if start in res.ends):
        segments, node = [first], first.ends[1] if first.ends[0] == start else first.ends[0]
        while node.startswith("net_"):
            step = [res for res in netlist.resistors if node in res.ends and res is not segments[-1]]
            if len(step) != 1:
                break
            segments.append(step[0])
            node = step[0].ends[1] if step[0].ends[0] == node else step[0].ends[0]
        yield segments, node


def _chain(netlist, start, stop, role):
    """The one chain from start to stop, or to any node of stop when it is a set."""
    stops = {stop} if isinstance(stop, str) else stop
    found = [segments for segments, end in _chains(netlist, start) if end in stops]
    if len(found) != 1:
        target = stop if isinstance(stop, str) else "a tail"
        raise NetlistError(f"{len(found)} resistor chains from {start} to {target} ({role}), one expected")
    return found[0]


def _source(devices, drain, half, role):
    """The one node that the devices' channels share besides drain."""
    sources = {node for device in devices for node in device.channel - {drain}}
    if len(sources) != 1 or any(drain not in device.channel for device in devices):
        raise NetlistError(f"{role} of half {half} has sources {', '.join(sorted(sources)) or 'none'}, one expected")
    return sources.pop()


def find_roles(netlist):
    """Devices of each role in each half, found by their terminals."""
    missing = [port for port in ("inp", "inn", "outp", "outn", "pgate", "ngate", "ref1", "ctl1", "ctl2")
               if port not in netlist.ports]
    if missing:
        raise NetlistError(f"herdcm_core lacks ports {', '.join(missing)}")

    tails = {node for device in netlist.mos if device.gate == "ibias" for node in device.channel} - {"vss"}
    roles = {}
    for half, node in HALVES.items():
        other = HALVES[OTHER[half]]
        roles[half] = {
            "pair": _pick(netlist, "nfet_01v8_lvt", node["in"], node["vo1"], half, "input pair"),
            "load": _pick(netlist, "pfet_01v8", "pgate", node["vo1"], half, "stage-one load"),
            "cm_diode": _pick(netlist, "pfet_01v8", node["vo1"], node["vo1"], half, "common-mode load diode"),
            "cm_cross": _pick(netlist, "pfet_01v8", other["vo1"], node["vo1"], half, "common-mode load cross pfet"),
            "driver": _pick(netlist, "pfet_01v8", node["vo1"], node["out"], half, "stage-two driver"),
            "sink": _pick(netlist, "nfet_01v8", "ngate", node["out"], half, "stage-two sink"),
            "sense1": [d for d in netlist.mos if d.model == "nfet_01v8_lvt" and d.gate == node["vo1"] and _active(d)],
            "sense2": [d for d in netlist.mos if d.model == "nfet_01v8_lvt" and d.gate == node["tap"] and _active(d)],
            "cc": _mim_between(netlist, node["z"], node["out"], "Miller capacitor"),
            "rz": _chain(netlist, node["vo1"], node["z"], "nulling resistor"),
            "tap_outer": _chain(netlist, node["out"], node["tap"], "loop-two outer tap"),
            "c_tap_outer": _mim_between(netlist, node["out"], node["tap"], "loop-two tap capacitor"),
            "c_loop1": _mim_between(netlist, node["vo1"], "ctl1", "loop-one capacitor"),
            "c_loop2": _mim_between(netlist, node["mil"], node["out"], "loop-two Miller capacitor"),
            "r_loop2": _chain(netlist, node["mil"], "ctl2", "loop-two Miller resistor"),
        }
        for role in ("sense1", "sense2"):
            if not roles[half][role]:
                raise NetlistError(f"no split-pair gate on {node['vo1'] if role == 'sense1' else node['tap']}")

        # each source of the common-mode load and of loop two's split pair has its own resistor
        found = roles[half]
        for role, drain, stop, name in (
                ("cm_diode", node["vo1"], "vdd", "common-mode load diode"),
                ("cm_cross", node["vo1"], "vdd", "common-mode load cross pfet"),
                ("sense2", "xloop2_sense", tails, "loop-two split pair")):
            source = _source(found[role], drain, half, name)
            if source == stop or source in tails:
                raise NetlistError(f"{name} of half {half} has its source on {source}, a source resistor is expected")
            found[role + "_rs"] = _chain(netlist, source, stop, name + " source resistor")
    roles["tail"] = _pick(netlist, "nfet_01v8", "ibias", TAIL, "-", "stage-one tail")
    roles["loop2_source"] = _pick(netlist, "pfet_01v8", "xloop2_sense", "ctl2", "-", "loop-two mirror output")
    roles["loop2_sink"] = _pick(netlist, "nfet_01v8", "xloop2_nmir", "ctl2", "-", "loop-two mirror output")
    roles["tap_middle"] = _chain(netlist, "xloop2_tapp", "xloop2_tapn", "loop-two middle tap")
    roles["c_tap_middle"] = _mim_between(netlist, "xloop2_tapp", "xloop2_tapn", "loop-two middle capacitor")

    for role in ("pair", "load", "cm_diode", "cm_cross", "driver", "sink", "cc"):
        sizes = [sorted((d.w_um, d.l_um) for d in roles[half][role]) for half in HALVES]
        if sizes[0] != sizes[1]:
            raise NetlistError(f"{role} differs between the halves")
    return roles


def wiring_split(netlist):
    """Wiring capacitance of the differential half circuit.

    Returns (ground, bridge): capacitance from each role's node to AC ground,
    and between two roles' nodes of one half. A capacitor between the two
    halves sees twice its value to ground, less a negative bridge when it joins
    different roles. Every figure is the mean of both halves.
    """
    ground, bridge = {}, {}

    def add(table, key, value):
        table[key] = table.get(key, 0.0) + value

    for first, second, value in netlist.wiring:
        a, b = SIGNAL.get(first), SIGNAL.get(second)
        if a is None and b is None:
            continue
        if a is None or b is None:
            add(ground, (a or b)[1], value / 2)
            continue
        (half_a, role_a), (half_b, role_b) = a, b
        if half_a == half_b:
            add(bridge, tuple(sorted((role_a, role_b))), value / 2)
        elif role_a == role_b:
            add(ground, role_a, 2 * value)
        else:
            add(ground, role_a, value)
            add(ground, role_b, value)
            add(bridge, tuple(sorted((role_a, role_b))), -value)
    return ground, bridge


def resistor_ends(netlist):
    """Named nodes that each resistor reaches through unnamed nets."""
    reached = {}
    for start in netlist.resistors:
        seen, queue, named = {start.name}, list(start.ends), set()
        while queue:
            node = queue.pop()
            if not node.startswith("net_"):
                named.add(node)
                continue
            for res in netlist.resistors:
                if node in res.ends and res.name not in seen:
                    seen.add(res.name)
                    queue.extend(end for end in res.ends if end != node)
        reached[start.name] = named
    return reached

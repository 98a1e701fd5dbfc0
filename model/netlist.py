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
    paths: dict = field(default_factory=dict)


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
    """Devices of one subcircuit, flattened, node names in lower case.

    A schematic's subcircuit instances are opened in place. Their inner nets
    are named as in an extracted netlist (xota/tail becomes xota_tail) and
    keep their simulation path in paths (xota.tail), and their devices are
    named by path (xota.xm5).
    """
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"{path}: cannot read ({error.strerror})") from None

    cells, current = {}, None
    for line in _lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1:
            current = words[1].lower()
            cells.setdefault(current, ([word.lower() for word in words[2:]], []))
            continue
        if head.startswith(".ends"):
            current = None
            continue
        if current is not None and not head.startswith("."):
            cells[current][1].append(words)

    if cell not in cells:
        raise NetlistError(f"{path}: no subcircuit {cell}")
    netlist = Netlist(ports=cells[cell][0])
    _flatten(netlist, cells, cell, {port: port for port in cells[cell][0]}, "", [cell])
    if transistors and not netlist.mos:
        raise NetlistError(f"{path}: subcircuit {cell} has no transistors")
    return netlist


def _flatten(netlist, cells, cell, nets, path, stack):
    """Adds the devices of cell, its nets mapped by nets and its inner nets under path."""
    def net(node):
        node = node.lower()
        if node == "0":
            return node
        if node not in nets:
            nets[node] = (path + node).replace(".", "_")
            if path:
                netlist.paths[nets[node]] = path + node
        return nets[node]

    for words in cells[cell][1]:
        name = words[0].lower()
        positional = [word for word in words[1:] if "=" not in word]
        model = positional[-1].lower() if positional else ""
        if name.startswith("x") and model in cells:
            if model in stack:
                raise NetlistError(f"subcircuit {model} instantiates itself")
            ports, nodes = cells[model][0], positional[:-1]
            if len(nodes) != len(ports):
                raise NetlistError(f"instance {path}{name} of {model} has {len(nodes)} nodes, {len(ports)} expected")
            inner = {port: net(node) for port, node in zip(ports, nodes)}
            _flatten(netlist, cells, model, inner, f"{path}{name}.", stack + [model])
            continue
        _add(netlist, words, net, path)


def _add(netlist, words, net, path):
    name = path + words[0].lower()
    if name.rsplit(".", 1)[-1].startswith("c"):
        if len(words) < 4:
            raise NetlistError(f"capacitor {name} is truncated")
        netlist.wiring.append((net(words[1]), net(words[2]), _number(words[3])))
        return
    if not name.rsplit(".", 1)[-1].startswith("x"):
        raise NetlistError(f"element {name} is neither a subcircuit nor a capacitor")

    positional = [word for word in words[1:] if "=" not in word]
    values = _parameters([word for word in words[1:] if "=" in word])
    if len(positional) < 2:
        raise NetlistError(f"instance {name} is truncated")
    model = positional[-1].lower()
    nodes = [net(node) for node in positional[:-1]]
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


# bandwidth setting

def _inverter(netlist, gate):
    """The output of the static inverter whose input is gate."""
    def outputs(model, rail):
        return {node for device in netlist.mos if device.model == model and device.gate == gate
                and rail in device.channel for node in device.channel - {rail}}

    found = outputs("nfet_01v8", "vss") & outputs("pfet_01v8", "vdd")
    if len(found) != 1:
        raise NetlistError(f"{len(found)} inverters on {gate}, one expected (bandwidth setting)")
    return found.pop()


def setting_nodes(netlist):
    """WON and WOFF, the two inverters from the WIDE port, or None for a core without the setting."""
    if "wide" not in netlist.ports:
        return None
    off = _inverter(netlist, "wide")
    return _inverter(netlist, off), off


def _switch(netlist, setting, first, second):
    """Transmission gate between two nodes, its gates on WON and WOFF."""
    found = [device for device in netlist.mos if device.channel == {first, second} and device.gate in setting]
    nfet = {device.gate for device in found if device.model.startswith("n")}
    pfet = {device.gate for device in found if device.model.startswith("p")}
    if len(nfet) != 1 or len(pfet) > 1 or nfet == pfet:
        raise NetlistError(f"no transmission gate between {first} and {second} on the setting's nodes")
    return found


def closed(switch, setting, wide):
    """Whether a transmission gate conducts in the given setting."""
    nfet_gate = next(device.gate for device in switch if device.model.startswith("n"))
    return (nfet_gate == setting[0]) == bool(wide)


def _switched_fingers(netlist, setting, node, model, channel, role):
    """Fingers whose gate a transmission gate joins to node, the gate, the gate's switch and the rest on it.

    The fingers are those of model with channel on channel. The rest is the
    pull-up or pull-down that parks the gate in the other setting.
    """
    found = []
    for device in netlist.mos:
        if device.gate not in setting or node not in device.channel or len(device.channel) != 2:
            continue
        gate = next(iter(device.channel - {node}))
        fingers = [d for d in netlist.mos if d.model == model and d.gate == gate and channel in d.channel and _active(d)]
        if fingers and gate not in (item[1] for item in found):
            found.append((fingers, gate))
    if len(found) != 1:
        raise NetlistError(f"{len(found)} switched {role} gates joined to {node}, one expected")
    fingers, gate = found[0]
    switch = _switch(netlist, setting, node, gate)
    parking = [d for d in netlist.mos if gate in d.channel and d.gate in setting and d not in switch]
    return fingers, gate, switch, parking


def _miller_network(netlist, setting, node, half):
    """Nulling resistor, its switched section and the switched capacitor of one half.

    Returns the roles rz, rz_switched, rz_switch, cs and cs_switch, and the
    nodes zm (between the two resistor sections) and cs_node (the switched
    capacitor's free plate). A core without the setting has a single Rz.
    """
    vo1, z = node["vo1"], node["z"]
    direct = [segments for segments, end in _chains(netlist, vo1) if end == z]
    found = {"rz": None, "rz_switched": [], "rz_switch": [], "cs": [], "cs_switch": [], "zm": None, "cs_node": None}
    if setting is None:
        if len(direct) != 1:
            raise NetlistError(f"{len(direct)} resistor chains from {vo1} to {z} (nulling resistor), one expected")
        found["rz"] = direct[0]
        return found

    series = []
    for segments, middle in _chains(netlist, vo1):
        rest = [more for more, end in _chains(netlist, middle) if end == z]
        if middle != z and len(rest) == 1:
            series.append((segments, middle, rest[0]))
    if len(series) != 1 or direct:
        raise NetlistError(f"{len(series)} switched nulling resistors from {vo1} to {z} (half {half}), one expected")
    found["rz"], found["zm"], found["rz_switched"] = series[0]
    found["rz_switch"] = _switch(netlist, setting, found["zm"], z)

    sides = {end for device in netlist.mos if device.gate in setting and z in device.channel
             for end in device.channel - {z, found["zm"]}}
    capacitors = [(side, cap) for side in sides for cap in netlist.mim if set(cap.ends) == {side, node["out"]}]
    if len({side for side, _ in capacitors}) != 1:
        raise NetlistError(f"{len(capacitors)} switched Miller capacitors from {z} to {node['out']} (half {half}), one expected")
    found["cs_node"] = capacitors[0][0]
    found["cs"] = [cap for _, cap in capacitors]
    found["cs_switch"] = _switch(netlist, setting, z, found["cs_node"])
    return found


def find_roles(netlist):
    """Devices of each role in each half, found by their terminals."""
    missing = [port for port in ("inp", "inn", "outp", "outn", "pgate", "ngate", "ref1", "ctl1", "ctl2")
               if port not in netlist.ports]
    if missing:
        raise NetlistError(f"herdcm_core lacks ports {', '.join(missing)}")

    setting = setting_nodes(netlist)
    tails = {node for device in netlist.mos if device.gate == "ibias" for node in device.channel} - {"vss"}
    roles = {"setting": setting}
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
            "tap_outer": _chain(netlist, node["out"], node["tap"], "loop-two outer tap"),
            "c_tap_outer": _mim_between(netlist, node["out"], node["tap"], "loop-two tap capacitor"),
            "c_loop1": _mim_between(netlist, node["vo1"], "ctl1", "loop-one capacitor"),
            "c_loop2": _mim_between(netlist, node["mil"], node["out"], "loop-two Miller capacitor"),
            "r_loop2": _chain(netlist, node["mil"], "ctl2", "loop-two Miller resistor"),
        }
        roles[half].update(_switched_roles(netlist, setting, node, half))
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
    roles["tail_switched"], roles["tail_switch"], roles["tail_park"] = [], [], []
    if setting:
        roles["tail_switched"], _, roles["tail_switch"], roles["tail_park"] = _switched_fingers(
            netlist, setting, "ibias", "nfet_01v8", TAIL, "stage-one tail")
    roles["loop2_source"] = _pick(netlist, "pfet_01v8", "xloop2_sense", "ctl2", "-", "loop-two mirror output")
    roles["loop2_sink"] = _pick(netlist, "nfet_01v8", "xloop2_nmir", "ctl2", "-", "loop-two mirror output")
    roles["tap_middle"] = _chain(netlist, "xloop2_tapp", "xloop2_tapn", "loop-two middle tap")
    roles["c_tap_middle"] = _mim_between(netlist, "xloop2_tapp", "xloop2_tapn", "loop-two middle capacitor")

    for role in ("pair", "load", "cm_diode", "cm_cross", "driver", "sink", "cc", "driver_switched", "sink_switched", "cs"):
        sizes = [sorted((d.w_um, d.l_um) for d in roles[half][role]) for half in HALVES]
        if sizes[0] != sizes[1]:
            raise NetlistError(f"{role} differs between the halves")
    return roles


def _switched_roles(netlist, setting, node, half):
    """Stage two's switched fingers and the Miller network of one half, empty without the setting."""
    found = _miller_network(netlist, setting, node, half)
    for role in ("driver", "sink"):
        found.update({role + "_switched": [], role + "_switch": [], role + "_park": []})
    found["g5"] = found["g9"] = None
    if setting:
        found["driver_switched"], found["g5"], found["driver_switch"], found["driver_park"] = _switched_fingers(
            netlist, setting, node["vo1"], "pfet_01v8", node["out"], "stage-two driver")
        found["sink_switched"], found["g9"], found["sink_switch"], found["sink_park"] = _switched_fingers(
            netlist, setting, "ngate", "nfet_01v8", node["out"], "stage-two sink")
    return found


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

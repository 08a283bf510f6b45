import re
from dataclasses import dataclass, field
from pathlib import Path


class NetlistError(ValueError):
    pass


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    kind: str
    width: float
    length: float


@dataclass
class Subcircuit:
    name: str
    ports: list
    devices: list


def read(path, subcircuit=None):
    """The first .subckt of a block file, or the one named, with its MOSFETs (nets lower-cased)."""
    lines = cards(Path(path).read_text())
    heads = [line for line in lines if line.lower().startswith(".subckt")]
    if subcircuit is not None:
        heads = [line for line in heads if len(line.split()) > 1 and line.split()[1].lower() == subcircuit.lower()]
    head = heads[0] if heads else None
    if head is None:
        raise NetlistError(f"{path}: no .subckt{' ' + subcircuit if subcircuit else ''}")
    words = head.split()
    if len(words) < 2:
        raise NetlistError(f"{path}: a .subckt line without a name")
    name, ports = words[1], [word.lower() for word in words[2:] if "=" not in word]
    devices = []
    inside = False
    for line in lines:
        lower = line.lower()
        if lower.startswith(".subckt"):
            inside = lower.split()[1] == name.lower()
            continue
        if lower.startswith(".ends"):
            inside = False
            continue
        if not inside:
            continue
        match = re.match(r"(?i)(x\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__([np])fet_01v8\b(.*)", line)
        if match:
            values = dict(re.findall(r"(\w+)\s*=\s*([\d.eE+-]+)", match[7].lower()))
            if "w" not in values or "l" not in values:
                raise NetlistError(f"{path}: {match[1]} has no w or l")
            devices.append(Device(match[1], match[2].lower(), match[3].lower(), match[4].lower(), match[5].lower(),
                                  match[6] + "fet", float(values["w"]), float(values["l"])))
    if not devices:
        raise NetlistError(f"{path}: {name} holds no MOSFET")
    return Subcircuit(name, ports, devices)


def capacitors(path, subcircuit):
    """The capacitors of a named subcircuit, as (net, net, farads), nets lower-cased."""
    found, inside, seen = [], False, False
    for card in cards(Path(path).read_text()):
        words = card.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == subcircuit.lower()
            seen = seen or inside
        elif head.startswith(".ends"):
            inside = False
        elif inside and head[0] == "c":
            if len(words) < 4:
                raise NetlistError(f"{path}: {words[0]} has no value")
            found.append((words[1].lower(), words[2].lower(), _value(words[3], {}, f"{path}: {words[0]}")))
    if not seen:
        raise NetlistError(f"{path}: no .subckt {subcircuit}")
    return found


def key(device):
    return f"{device.kind}_{round(device.width, 3):g}_{round(device.length, 3):g}".replace(".", "p")


def net_load(subcircuit, net, fitted):
    """Gate and drain capacitance that one instance puts on a net, from the fitted device table."""
    net = net.lower()
    total = 0.0
    for device in subcircuit.devices:
        if net not in (device.gate, device.drain, device.source):
            continue
        if key(device) not in fitted:
            raise NetlistError(f"{subcircuit.name}: no fitted data for {key(device)}; run make fit")
        caps = fitted[key(device)]
        if device.gate == net:
            total += caps["cgate"]
        total += caps["cdrain"] * ((device.drain == net) + (device.source == net))
    return total


def parameters(path):
    """The .param values of a SPICE file, as numbers (f and u suffixes understood)."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
    found = {}
    for line in Path(path).read_text().split("\n"):
        if line.lower().startswith(".param"):
            for name, number, suffix in re.findall(r"(\w+)\s*=\s*([\d.]+(?:e[-+]?\d+)?)([fpnum]?)\b", line, re.I):
                found[name.lower()] = float(number) * scale[suffix.lower()]
    return found


def _evaluate(text, scope, where):
    expression = text.strip().strip("{}'\"")
    if not re.fullmatch(r"[\w.+\-*/() ]+", expression):
        raise NetlistError(f"{where}: cannot read the size {text!r}")
    try:
        return float(eval(expression, {"__builtins__": {}}, dict(scope)))
    except Exception as error:
        raise NetlistError(f"{where}: cannot evaluate the size {text!r}: {error}") from error


def cards(text):
    """Cards of a netlist, continuation lines joined and comments dropped."""
    lines = []
    for line in text.split("\n"):
        line = line.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def _definitions(paths):
    definitions = {}
    for path in paths:
        current = None
        for card in cards(Path(path).read_text()):
            words = card.split()
            head = words[0].lower()
            if head == ".subckt":
                name = words[1].lower()
                defaults = dict(re.findall(r"(\w+)\s*=\s*(\S+)", " ".join(words[2:])))
                ports = [word.lower() for word in words[2:] if "=" not in word]
                current = definitions[name] = {"ports": ports, "defaults": defaults, "cards": [], "file": Path(path).name}
            elif head.startswith(".ends"):
                current = None
            elif current is not None and head[0] in "xrc":
                current["cards"].append(card)
    return definitions


def _inner_scope(definitions, child, words, plain, scope, where):
    inner = {key: _evaluate(value, {}, where) for key, value in definitions[child]["defaults"].items()}
    for key, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", " ".join(words[len(plain):])):
        inner[key] = _evaluate(value, scope, where)
    return inner


def device_sizes(paths):
    """Every (type, w, l) of kit MOSFETs reached from the top subcircuits of the files, with parameters resolved."""
    definitions = _definitions(paths)
    used = set()
    for definition in definitions.values():
        for card in definition["cards"]:
            if card[0].lower() != "x":
                continue
            words = [word for word in card.split() if "=" not in word]
            used.add(words[-1].lower())
    found = set()

    def walk(name, scope, depth):
        if depth > 20:
            raise NetlistError(f"{name}: subcircuits nest too deep")
        definition = definitions[name]
        for card in definition["cards"]:
            if card[0].lower() != "x":
                continue
            where = f"{definition['file']}: {card.split()[0]}"
            match = re.match(r"(?i)x\S*\s+.*?\bsky130_fd_pr__([np])fet_01v8\b(.*)", card)
            if match:
                values = dict(re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", match[2].lower()))
                if "w" not in values or "l" not in values:
                    raise NetlistError(f"{where}: a device without w or l")
                found.add((match[1] + "fet", round(_evaluate(values["w"], scope, where), 3), round(_evaluate(values["l"], scope, where), 3)))
                continue
            words = card.split()
            plain = [word for word in words if "=" not in word]
            child = plain[-1].lower()
            if child not in definitions:
                continue
            walk(child, _inner_scope(definitions, child, words, plain, scope, where), depth + 1)

    for name in definitions:
        if name not in used:
            walk(name, {key: _evaluate(value, {}, name) for key, value in definitions[name]["defaults"].items()}, 0)
    if not found:
        raise NetlistError("no MOSFET found")
    return sorted(found)


@dataclass
class Gate:
    name: str
    kind: str
    inputs: list
    output: str
    stack: int
    scope: dict


@dataclass
class Flat:
    devices: list
    gates: list
    capacitors: list
    joined: dict
    ports: list
    instances: dict
    leaves: list = field(default_factory=list)

    def net(self, name):
        name = name.lower()
        while self.joined.get(name, name) != name:
            name = self.joined[name]
        return name


SUPPLIES = ("vdd", "vss", "0")


def _value(text, scope, where):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([\d.]+(?:e[-+]?\d+)?)([fpnum]?)", text.strip().lower())
    if match:
        return float(match[1]) * scale.get(match[2], 1.0)
    return _evaluate(text, scope, where)


def flatten(path, top, scope=None, leaves=()):
    """Subcircuit top of a file, or of several files, flattened to its MOSFETs, logic gates and capacitors.

    A gate is an instance of a subcircuit with an output port y. Nets joined by a resistor
    inside a subcircuit (a wordline strap section) count as one net. Instances of the subcircuits
    named in leaves are kept whole, as (instance, subcircuit, {port: net})."""
    paths = [path] if isinstance(path, (str, Path)) else list(path)
    definitions = _definitions(paths)
    top = top.lower()
    if top not in definitions:
        raise NetlistError(f"{Path(paths[0]).name}: no subcircuit {top}")
    leaves = {leaf.lower() for leaf in leaves}
    devices, gates, capacitors, joined, instances, kept = [], [], [], {}, {}, []

    def root(net):
        while joined.get(net, net) != net:
            net = joined[net]
        return net

    def walk(name, nets, prefix, inner, depth):
        if depth > 20:
            raise NetlistError(f"{name}: subcircuits nest too deep")
        definition = definitions[name]
        local = lambda net: nets.get(net.lower(), net.lower() if net.lower() in SUPPLIES else prefix + net.lower())
        for card in definition["cards"]:
            words = card.split()
            where = f"{definition['file']}: {words[0]}"
            kind = words[0][0].lower()
            if kind == "c":
                capacitors.append((local(words[1]), local(words[2]), _value(words[3], inner, where)))
                continue
            if kind == "r":
                first, second = root(local(words[1])), root(local(words[2]))
                if first != second:
                    joined[second] = first
                continue
            match = re.match(r"(?i)(x\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__([np])fet_01v8\b(.*)", card)
            if match:
                values = dict(re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", match[7].lower()))
                if "w" not in values or "l" not in values:
                    raise NetlistError(f"{where}: a device without w or l")
                devices.append(Device(prefix + match[1].lower(), local(match[2]), local(match[3]), local(match[4]),
                                      local(match[5]), match[6] + "fet", round(_evaluate(values["w"], inner, where), 3),
                                      round(_evaluate(values["l"], inner, where), 3)))
                continue
            plain = [word for word in words if "=" not in word]
            child = plain[-1].lower()
            if child not in definitions:
                raise NetlistError(f"{where}: unknown subcircuit {plain[-1]}")
            ports = definitions[child]["ports"]
            if len(plain) - 2 != len(ports):
                raise NetlistError(f"{where}: {len(plain) - 2} nets for the {len(ports)} ports of {child}")
            mapping = {port: local(net) for port, net in zip(ports, plain[1:-1])}
            instances[prefix + words[0].lower()] = child
            if child in leaves:
                kept.append((prefix + words[0].lower(), child, mapping))
                continue
            scope_inner = _inner_scope(definitions, child, words, plain, inner, where)
            scope_inner = {**(scope or {}), **scope_inner}
            if "y" in ports:
                stack = sum(1 for inner_card in definitions[child]["cards"]
                            if re.search(r"(?i)\bsky130_fd_pr__nfet_01v8\b", inner_card))
                gates.append(Gate(prefix + words[0].lower(), child,
                                  [mapping[port] for port in ports if port not in ("y", "vdd", "vss")],
                                  mapping["y"], stack, scope_inner))
            walk(child, mapping, prefix + words[0].lower() + ".", scope_inner, depth + 1)

    walk(top, {port: port for port in definitions[top]["ports"]}, "", dict(scope or {}), 0)
    for device in devices:
        device.drain, device.gate, device.source, device.body = (root(device.drain), root(device.gate),
                                                                 root(device.source), root(device.body))
    for gate in gates:
        gate.inputs, gate.output = [root(net) for net in gate.inputs], root(gate.output)
    capacitors = [(root(first), root(second), value) for first, second, value in capacitors]
    kept = [(name, child, {port: root(net) for port, net in mapping.items()}) for name, child, mapping in kept]
    return Flat(devices, gates, capacitors, joined, definitions[top]["ports"], instances, kept)


def flat_load(flat, net, fitted):
    """Gate, drain and capacitor load on a net of a flattened subcircuit."""
    net = flat.net(net)
    total = net_load(Subcircuit("flat", [], flat.devices), net, fitted)
    return total + sum(value for first, second, value in flat.capacitors if net in (first, second))


def driver(flat, net):
    net = flat.net(net)
    found = [gate for gate in flat.gates if gate.output == net]
    if len(found) != 1:
        raise NetlistError(f"net {net}: {len(found)} gates drive it where one was expected")
    return found[0]


def gate_count(flat, start, end):
    """Fewest gates on a path from net start to net end."""
    start, end = flat.net(start), flat.net(end)
    reached, frontier, count = {start}, {start}, 0
    while frontier:
        if end in frontier:
            return count
        frontier = {gate.output for gate in flat.gates if set(gate.inputs) & frontier} - reached
        reached |= frontier
        count += 1
    raise NetlistError(f"no path of gates from {start} to {end}")

import re
from dataclasses import dataclass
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


def read(path):
    """The first .subckt of a block file, with its MOSFETs (nets lower-cased)."""
    lines = _cards(Path(path).read_text())
    head = next((line for line in lines if line.lower().startswith(".subckt")), None)
    if head is None:
        raise NetlistError(f"{path}: no .subckt")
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


def _cards(text):
    lines = []
    for line in text.split("\n"):
        line = line.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def device_sizes(paths):
    """Every (type, w, l) of kit MOSFETs reached from the top subcircuits of the files, with parameters resolved."""
    definitions = {}
    for path in paths:
        current = None
        for card in _cards(Path(path).read_text()):
            words = card.split()
            head = words[0].lower()
            if head == ".subckt":
                name = words[1].lower()
                defaults = dict(re.findall(r"(\w+)\s*=\s*(\S+)", " ".join(words[2:])))
                ports = [word for word in words[2:] if "=" not in word]
                current = definitions[name] = {"ports": ports, "defaults": defaults, "cards": [], "file": Path(path).name}
            elif head.startswith(".ends"):
                current = None
            elif current is not None and head.startswith("x"):
                current["cards"].append(card)
    used = set()
    for definition in definitions.values():
        for card in definition["cards"]:
            words = [word for word in card.split() if "=" not in word]
            used.add(words[-1].lower())
    found = set()

    def walk(name, scope, depth):
        if depth > 20:
            raise NetlistError(f"{name}: subcircuits nest too deep")
        definition = definitions[name]
        for card in definition["cards"]:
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
            inner = {key: _evaluate(value, {}, where) for key, value in definitions[child]["defaults"].items()}
            for key, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", " ".join(words[len(plain):])):
                inner[key] = _evaluate(value, scope, where)
            walk(child, inner, depth + 1)

    for name in definitions:
        if name not in used:
            walk(name, {key: _evaluate(value, {}, name) for key, value in definitions[name]["defaults"].items()}, 0)
    if not found:
        raise NetlistError("no MOSFET found")
    return sorted(found)

import functools
import hashlib
import os
import re
import tempfile
from dataclasses import asdict, dataclass
from pathlib import Path

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}

VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?$", re.I)


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    kind: str  # nmos or pmos
    drain: str
    gate: str
    source: str
    bulk: str
    w_um: float  # total over all fingers, as the kit writes it
    l_um: float
    ng: int
    m: int
    size: float  # in the kit's size unit: w_um, or the fin count


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple
    devices: tuple
    supplies: dict      # power, ground, nwell, pwell -> net, from the kit description

    def as_dict(self):
        return {"name": self.name, "ports": list(self.ports), "devices": [asdict(device) for device in self.devices]}


def parse_value(text):
    match = VALUE.match(text.strip())
    if not match:
        raise ValueError(f"'{text}' is not a number")
    number = float(match.group(1))
    if match.group(2):
        number *= SCALES[match.group(2).lower()]
    return number


def read_subckt(kit, cell):
    """A cell's subcircuit from the kit's netlist, its transistors recognised by the model names of the kit
    description, whatever their element letter. In an extracted netlist each net is a subcircuit of
    resistors and capacitors: its instances are flattened, the nodes that a resistor joins become one net,
    and capacitors are left out."""
    path = Path(kit.netlist)
    try:
        lines, headers = _read_lines(path, path.stat().st_mtime_ns)
    except OSError as error:
        raise NetlistError(f"{cell}: cannot read {path} ({error.strerror})") from None
    except NetlistError as error:
        raise NetlistError(f"{cell}: {error}") from None

    start = _definition(cell, lines, headers, path, cell)
    ports = _ports(lines[start], cell, path)
    devices, instances, resistors = [], [], []
    for number, line in _body(lines, start, cell, path, cell):
        letter = line[0].upper()
        if kit.extracted and letter == "C":
            continue
        if kit.extracted and letter == "R":
            resistors.append(_resistor(line, number, cell, path, ""))
        elif kit.extracted and letter == "X" and line.split()[-1] not in kit.devices:
            instances.append((number, line))
        else:
            devices.append(_device(line, number, cell, path, kit))

    if not devices:
        raise NetlistError(f"{cell}: .subckt {cell} in {path.name} holds no devices")
    names = [device.name for device in devices]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise NetlistError(f"{cell}: device {', '.join(repeated)} appears more than once in {path.name}")
    if instances or resistors:
        devices = _joined(cell, ports, devices, instances, resistors, lines, headers, path, kit)
    return Subckt(cell, ports, tuple(devices), dict(kit.supplies))


def parasitics(kit, cell):
    """The resistors and capacitors of an extracted cell, at its own level and in its net subcircuits, as
    (element letter, ngspice name below the cell's instance, value in ohm or farad). A bench that scales the
    cell as m copies alters each, capacitors times m and resistors over m. A plain netlist has none."""
    if not kit.extracted:
        return []
    path = Path(kit.netlist)
    lines, headers = _read_lines(path, path.stat().st_mtime_ns)
    start = _definition(cell, lines, headers, path, cell)
    out = []

    def element(line, number, prefix):
        tokens, value = _two_node_value(line, number, cell, path, "element")
        out.append((tokens[0][0].lower(), prefix + tokens[0].lower(), value))

    for number, line in _body(lines, start, cell, path, cell):
        letter = line[0].upper()
        if letter in "RC":
            element(line, number, "")
        elif letter == "X" and line.split()[-1] not in kit.devices:
            tokens = line.split()
            inner = _definition(tokens[-1], lines, headers, path, cell)
            for inner_number, inner_line in _body(lines, inner, tokens[-1], path, cell):
                if inner_line[0].upper() in "RC":
                    element(inner_line, inner_number, tokens[0].lower() + ".")
    return out


def simulated_netlist(kit):
    """The netlist that the decks include. A kit whose simulator needs another element letter or fewer
    parameters gets a rewritten copy outside the project, named by the source's contents and the rewrite."""
    if not kit.element and not kit.drop:
        return Path(kit.netlist)
    text = Path(kit.netlist).read_text()
    digest = hashlib.sha256(f"{kit.element} {' '.join(kit.drop)}\n{text}".encode()).hexdigest()[:16]
    target = Path(tempfile.gettempdir()) / "gale-netlists" / digest / Path(kit.netlist).name
    if target.exists():
        return target
    drop = re.compile(rf"\s(?:{'|'.join(kit.drop)})\s*=\s*\S+", re.I) if kit.drop else None
    out = []
    for line in text.splitlines():
        if _is_transistor(line, kit):
            if kit.element:
                line = kit.element + line.lstrip()
            if drop:
                line = drop.sub("", line)
        out.append(line)
    target.parent.mkdir(parents=True, exist_ok=True)
    partial = target.with_name(f"{target.name}.{os.getpid()}.partial")
    partial.write_text("\n".join(out) + "\n")
    os.replace(partial, target)
    return target


def _is_transistor(line, kit):
    """A transistor line of the kit: an element whose model, the last word before its parameters, the kit
    description lists."""
    stripped = line.split("$", 1)[0].strip()
    if not stripped or stripped[0] in "*+.":
        return False
    words = [word for word in stripped.split() if "=" not in word]
    return len(words) >= 2 and words[-1] in kit.devices


# LINES

def subckt_names(kit):
    """The name of every .subckt of the kit's netlist."""
    path = Path(kit.netlist)
    try:
        _, headers = _read_lines(path, path.stat().st_mtime_ns)
    except OSError as error:
        raise NetlistError(f"cannot read {path} ({error.strerror})") from None
    return list(headers)


@functools.lru_cache(maxsize=4)
def _read_lines(path, stamp):
    """Logical lines of a netlist file, and the line positions of each .subckt name."""
    lines = _logical_lines(Path(path).read_text(), path)
    headers = {}
    for index, (_, line) in enumerate(lines):
        tokens = line.split()
        if len(tokens) >= 2 and tokens[0].lower() == ".subckt":
            headers.setdefault(tokens[1], []).append(index)
    return lines, headers


def _logical_lines(text, path):
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"{Path(path).name} line {number}: continuation line with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
            continue
        lines.append((number, stripped))
    return [(number, re.sub(r"\s*=\s*", "=", line)) for number, line in lines]


def _definition(name, lines, headers, path, cell):
    found = headers.get(name, [])
    if not found:
        raise NetlistError(f"{cell}: no .subckt {name} in {path.name}")
    if len(found) > 1:
        numbers = ", ".join(str(lines[index][0]) for index in found)
        raise NetlistError(f"{cell}: .subckt {name} is defined more than once in {path.name} (lines {numbers})")
    return found[0]


def _body(lines, start, name, path, cell):
    for number, line in lines[start + 1:]:
        keyword = line.split()[0].lower()
        if keyword == ".ends":
            return
        if keyword == ".subckt":
            raise NetlistError(f"{cell}: {path.name} line {number}: .subckt begins before .ends of {name}")
        yield number, line
    raise NetlistError(f"{cell}: .subckt {name} in {path.name} has no .ends")


def _ports(entry, cell, path):
    number, line = entry
    ports = []
    for token in line.split()[2:]:
        if token.lower() == "params:" or "=" in token:
            break
        ports.append(token)
    if not ports:
        raise NetlistError(f"{cell}: {path.name} line {number}: .subckt {cell} has no ports")
    if len(set(ports)) != len(ports):
        raise NetlistError(f"{cell}: {path.name} line {number}: a port is listed twice")
    return tuple(ports)


# EXTRACTED NETS

def _two_node_value(line, number, cell, path, what):
    """The words of a resistor or capacitor line and its value."""
    tokens = line.split()
    if len(tokens) < 4:
        raise NetlistError(f"{cell}: {path.name} line {number}: {what} '{line}' needs two nodes and a value")
    try:
        return tokens, parse_value(tokens[3])
    except ValueError as error:
        raise NetlistError(f"{cell}: {path.name} line {number}: {error}") from None


def _resistor(line, number, cell, path, prefix):
    tokens, value = _two_node_value(line, number, cell, path, "resistor")
    if not value >= 0:
        raise NetlistError(f"{cell}: {path.name} line {number}: resistor {tokens[0]} is negative")
    return prefix + tokens[1], prefix + tokens[2]


def _joined(cell, ports, devices, instances, resistors, lines, headers, path, kit):
    """Devices with each terminal renamed to its net once the net subcircuits are flattened and the nodes
    that a resistor joins are one. A net takes the name of its port, else of its first node by name at the
    cell's level. Nodes are matched without regard to case, as ngspice does."""
    parent = {}

    def key(node):
        return node if "/" in node else node.lower()

    def find(node):
        node = key(node)
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    def join(a, b):
        parent[find(a)] = find(b)

    for a, b in resistors:
        join(a, b)
    for number, line in instances:
        tokens = line.split()
        name, nodes, subckt = tokens[0], tokens[1:-1], tokens[-1]
        if subckt not in headers:
            raise NetlistError(f"{cell}: {path.name} line {number}: {name} instantiates {subckt}, which is not a device "
                               f"of the kit description and is not defined in {path.name}")
        start = _definition(subckt, lines, headers, path, cell)
        inner = _ports(lines[start], subckt, path)
        if len(inner) != len(nodes):
            raise NetlistError(f"{cell}: {path.name} line {number}: {name} gives {len(nodes)} nodes to {subckt}, "
                               f"which has {len(inner)} ports")
        outside = {port.lower(): node for port, node in zip(inner, nodes)}
        for inner_number, inner_line in _body(lines, start, subckt, path, cell):
            letter = inner_line[0].upper()
            if letter == "C":
                continue
            if letter != "R":
                raise NetlistError(f"{cell}: {path.name} line {inner_number}: net subcircuit {subckt} holds "
                                   f"'{inner_line.split()[0]}', which is not a resistor or a capacitor")
            a, b = _resistor(inner_line, inner_number, cell, path, "")
            join(*(outside.get(node.lower(), f"{name}/{node}") for node in (a, b)))

    supplies = set(kit.supplies.values())
    groups = {}
    for port in ports:
        groups.setdefault(find(port), []).append(port)
    for members in groups.values():
        if len(members) > 1:
            rails = [port for port in members if port in supplies]
            others = [port for port in members if port not in supplies]
            what = (f"port {others[0]} to supply {rails[0]}" if rails and others
                    else f"ports {members[0]} and {members[1]}")
            raise NetlistError(f"{cell}: resistors of the extracted nets in {path.name} join {what}")
    names = {find(port): port for port in ports}
    for device in devices:
        for node in (device.drain, device.gate, device.source, device.bulk):
            root = find(node)
            if root not in names or (names[root] not in ports and node < names[root]):
                names[root] = node
    renamed = []
    for device in devices:
        terminals = {field: names[find(getattr(device, field))] for field in ("drain", "gate", "source", "bulk")}
        renamed.append(Device(**{**asdict(device), **terminals}))
    return renamed


# DEVICES

def _device(line, number, cell, path, kit):
    where = f"{cell}: {path.name} line {number}"
    tokens = line.split()
    if tokens[0][0].upper() not in "XM":
        raise NetlistError(f"{where}: cannot read '{line}' (only X and M transistor lines are expected)")

    positional = []
    params = {}
    for token in tokens:
        if "=" in token:
            key, _, value = token.partition("=")
            if not key or not value:
                raise NetlistError(f"{where}: cannot read parameter '{token}'")
            params[key.lower()] = value
        elif params:
            raise NetlistError(f"{where}: '{token}' follows the parameters")
        else:
            positional.append(token)

    name = positional[0]
    if len(positional) < 2:
        raise NetlistError(f"{where}: device {name} has no model")
    model = positional[-1]
    if model not in kit.devices:
        raise NetlistError(f"{where}: device {name} uses model {model}, which the kit description of {kit.name} "
                           f"does not list (it lists {', '.join(kit.devices)})")
    nodes = positional[1:-1]
    if len(nodes) != 4:
        raise NetlistError(f"{where}: device {name} has {len(nodes)} terminals, a transistor needs drain, gate, source and bulk")

    values = {"ng": 1.0, "m": 1.0, "nfin": 1.0}
    for key in ("w", "l", "ng", "m", "nfin"):
        if key not in params:
            if key in kit.parameters:
                raise NetlistError(f"{where}: device {name} has no {key}")
            continue
        try:
            values[key] = parse_value(params[key])
        except ValueError as error:
            raise NetlistError(f"{where}: device {name} parameter {key}: {error}") from None
        if values[key] <= 0:
            raise NetlistError(f"{where}: device {name} parameter {key} is not positive")
    for key in ("ng", "m", "nfin"):
        if not values[key].is_integer():
            raise NetlistError(f"{where}: device {name} parameter {key}={params[key]} is not a whole number")

    drain, gate, source, bulk = nodes
    return Device(
        name=name,
        model=model,
        kind=kit.devices[model],
        drain=drain,
        gate=gate,
        source=source,
        bulk=bulk,
        w_um=round(values["w"] * kit.scale * 1e6, 6),
        l_um=round(values["l"] * kit.scale * 1e6, 6),
        ng=int(values["ng"]),
        m=int(values["m"]),
        size=round(values["w"] * kit.scale * 1e6, 6) if kit.size == "w" else int(values["nfin"]),
    )

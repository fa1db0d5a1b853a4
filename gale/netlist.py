import re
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
    description, whatever their element letter."""
    path = Path(kit.netlist)
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"{cell}: cannot read {path} ({error.strerror})") from None
    lines = _logical_lines(text, cell, path)

    headers = [index for index, (_, line) in enumerate(lines) if _is_header(line, cell)]
    if not headers:
        raise NetlistError(f"{cell}: no .subckt {cell} in {path.name}")
    if len(headers) > 1:
        numbers = ", ".join(str(lines[index][0]) for index in headers)
        raise NetlistError(f"{cell}: .subckt {cell} is defined more than once in {path.name} (lines {numbers})")

    start = headers[0]
    ports = _ports(lines[start], cell, path)
    devices = []
    for number, line in lines[start + 1:]:
        keyword = line.split()[0].lower()
        if keyword == ".ends":
            break
        if keyword == ".subckt":
            raise NetlistError(f"{cell}: {path.name} line {number}: .subckt begins before .ends of {cell}")
        devices.append(_device(line, number, cell, path, kit))
    else:
        raise NetlistError(f"{cell}: .subckt {cell} in {path.name} has no .ends")

    if not devices:
        raise NetlistError(f"{cell}: .subckt {cell} in {path.name} holds no devices")
    names = [device.name for device in devices]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise NetlistError(f"{cell}: device {', '.join(repeated)} appears more than once in {path.name}")
    return Subckt(cell, ports, tuple(devices), dict(kit.supplies))


# LINES

def _logical_lines(text, cell, path):
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"{cell}: {path.name} line {number}: continuation line with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
            continue
        lines.append((number, stripped))
    return [(number, re.sub(r"\s*=\s*", "=", line)) for number, line in lines]


def _is_header(line, cell):
    tokens = line.split()
    return len(tokens) >= 2 and tokens[0].lower() == ".subckt" and tokens[1] == cell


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

    values = {"ng": 1.0, "m": 1.0}
    for key in ("w", "l", "ng", "m"):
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
    for key in ("ng", "m"):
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
    )

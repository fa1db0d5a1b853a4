import functools
import gzip
import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"
# The input capacitance that a kit's Liberty carries (gale/benches/pins.py): the stage-equivalent capacitor, or the
# delay-equivalent one
PIN_CAPACITANCES = ("stage", "delay")
KITS = Path(__file__).resolve().parent.parent / "kits"

HEADER_KEYS = [
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
    "time_unit",
    "capacitive_load_unit",
    "voltage_unit",
    "nom_voltage",
    "nom_temperature",
    "nom_process",
]
SUPPLY_ROLES = ("power", "ground", "nwell", "pwell")
PARAMETERS = ("w", "l", "ng", "m", "nfin")
SIZES = {"w": "um", "nfin": "fin"}      # the parameter that sizes a device, and the size unit it gives
KINDS = ("nmos", "pmos")
# ns and pF for each unit that a kit's header may name; GALE works in ns and pF and writes the kit's units
TIME_UNITS = {"1ns": 1.0, "1ps": 1e-3}
CAP_UNITS = {"pf": 1.0, "ff": 1e-3}


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Kit:
    """A kit as its description in kits/NAME.toml gives it, with every path under the kit's root."""
    name: str
    root: Path
    signoff: str
    netlist: Path
    lef: Path
    fingerprint: tuple          # paths whose contents key the cache
    startup: Path               # copied beside every deck as its .spiceinit, or None for an empty one
    control: tuple              # lines that open every deck's .control section
    options: tuple              # .option lines that follow the model line of every deck
    ramp_steps: int             # the sweep's step cap is held to the input ramp over this many steps, or 0
    model_dir: Path             # where a model library named without a folder lies
    env: dict
    corners: dict               # corner -> {"models": deck line, "liberty": [Path], the first with the header}
    library: str                # name of the Liberty that gale writes, with {corner} or {CORNER}
    config: str                 # the signoff configuration that judges it, signoff/CONFIG.toml
    unseen_points: Path         # relative to the project
    lightest_pin: tuple         # (cell, pin), the input whose capacitance is the lightest load
    pin_capacitance: str        # what each input pin's Liberty capacitance is: "stage" or "delay" equivalent
    cell_affixes: tuple         # (prefix, suffix) that every cell name carries and template names leave out
    slew_range: tuple           # ns, the span of the training slews
    scale: float                # netlist lengths times scale give metres
    parameters: tuple           # transistor parameters that every line carries
    size: str                   # the parameter that sizes a device, a key of SIZES
    extracted: bool             # nets are subcircuits of resistors and capacitors
    element: str                # element letter that the simulated netlist puts before each transistor line
    drop: tuple                 # parameters that the simulated netlist leaves out
    multiplier: str             # alter path of a load-inverter transistor's multiplier, {device} and {model}
    scaled: str                 # what that path scales: m, or nfin, which it takes times the device's fins
    devices: dict               # model -> nmos or pmos
    supplies: dict              # power, ground, nwell, pwell -> port name
    counterparts: dict          # first-release cell -> this kit's cell
    mapping: dict               # inverter, buffer, nand2, nor2 -> cell
    whole_library: tuple        # the combinational timing cells of the whole library, empty where not listed
    not_characterised: dict     # the kit's other cells -> not_timing or sequential

    def corner(self, corner):
        if corner not in self.corners:
            raise KitError(f"kit {self.name} has no corner '{corner}' (it has {', '.join(self.corners)})")
        return self.corners[corner]

    def liberty(self, corner):
        """The kit's Liberty of the corner whose header gale takes."""
        return self.corner(corner)["liberty"][0]

    def liberties(self, corner):
        return list(self.corner(corner)["liberty"])

    @property
    def size_unit(self):
        return SIZES[self.size]

    def model_lines(self, corner):
        return "\n".join((self.corner(corner)["models"],) + self.options)

    def model_library(self, corner):
        """The model library file and section that the corner's .lib line names."""
        line = self.corner(corner)["models"]
        words = line.split()
        if len(words) != 3 or words[0].lower() != ".lib":
            raise KitError(f"kit {self.name} corner {corner}: models '{line}' is not one .lib line")
        path = Path(words[1])
        return (path if path.is_absolute() else self.model_dir / path), words[2]

    def supply_lines(self, level):
        """A source for each supply port, power and nwell at level, ground and pwell at 0."""
        lines, seen = [], set()
        for role in SUPPLY_ROLES:
            net = self.supplies[role]
            if net not in seen:
                seen.add(net)
                lines.append(f"V{net} {net} 0 {level if role in ('power', 'nwell') else 0}")
        return "\n".join(lines)

    def tag(self, corner):
        """The corner as report files name it: IHP's alone, another kit's after the kit's name."""
        return corner if self.name == KIT else f"{self.name}_{corner}"

    def template_stem(self, cell):
        """The cell's name without the kit's prefix and suffix, which template names start with."""
        prefix, suffix = self.cell_affixes
        if not (cell.startswith(prefix) and cell.endswith(suffix)) or len(cell) <= len(prefix) + len(suffix):
            raise KitError(f"{self.name}: cell {cell} does not carry the kit's affixes {prefix!r} and {suffix!r}")
        return cell[len(prefix):len(cell) - len(suffix)]

    def library_name(self, corner):
        return self.library.format(corner=corner, CORNER=corner.upper())

    def cell(self, first_release):
        if first_release not in self.counterparts:
            raise KitError(f"kit {self.name} names no counterpart of {first_release}")
        return self.counterparts[first_release]


def open_kit(name=None):
    """The kit named, else the one that GALE_KIT names, else IHP. gale sets GALE_KIT for its worker processes."""
    name = name or os.environ.get("GALE_KIT") or KIT
    path = KITS / f"{name}.toml"
    if not path.exists():
        known = ", ".join(sorted(p.stem for p in KITS.glob("*.toml")))
        raise KitError(f"unknown kit '{name}': no kits/{name}.toml (known: {known})")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"kits/{name}.toml: {error}") from None
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    return kit_from(data, Path(pdk_root), f"kits/{name}.toml")


def kit_from(data, pdk_root, source):
    def field(*keys, kind=str):
        value = data
        for key in keys:
            if not isinstance(value, dict) or key not in value:
                raise KitError(f"{source}: field {'.'.join(keys)} is missing")
            value = value[key]
        if not isinstance(value, kind) or isinstance(value, bool):
            names = " or ".join(k.__name__ for k in (kind if isinstance(kind, tuple) else (kind,)))
            raise KitError(f"{source}: field {'.'.join(keys)} is not of type {names}")
        return value

    root = pdk_root / field("root")

    def existing(relative, label):
        # A file outside the kit's root, such as the flow's copy of a kit's Liberty, is named by $FLOW_HOME.
        if relative.startswith("$FLOW_HOME"):
            flow_home = os.environ.get("FLOW_HOME")
            if not flow_home:
                raise KitError(f"kit {field('name')}: {label} lies under $FLOW_HOME, which is not set")
            path = Path(flow_home + relative[len("$FLOW_HOME"):])
        else:
            path = root / relative
        if not path.exists():
            raise KitError(f"kit {field('name')} is incomplete: {label} {path} is missing")
        return path

    corners = {}
    for corner in field("corners", kind=dict):
        models = field("corners", corner, "models").replace("$KIT", str(root))
        files = field("corners", corner, "liberty", kind=(str, list))
        files = [files] if isinstance(files, str) else files
        if not files or not all(isinstance(item, str) for item in files):
            raise KitError(f"{source}: field corners.{corner}.liberty must name one file or a list of files")
        corners[corner] = {"models": models,
                           "liberty": [existing(item, f"the {corner} Liberty") for item in files]}
    if not corners:
        raise KitError(f"{source}: field corners names no corner")
    devices = field("devices", kind=dict)
    bad = sorted(model for model, kind in devices.items() if kind not in KINDS)
    if not devices or bad:
        raise KitError(f"{source}: devices must map each model to nmos or pmos ({', '.join(bad) or 'none given'})")
    parameters = tuple(field("netlist_form", "parameters", kind=list))
    if not {"w", "l"} <= set(parameters) or not set(parameters) <= set(PARAMETERS):
        raise KitError(f"{source}: netlist_form.parameters must hold w and l and nothing but {', '.join(PARAMETERS)}")
    form = data["netlist_form"]
    size = form.get("size", "w")
    if size not in SIZES or size not in parameters:
        raise KitError(f"{source}: netlist_form.size must be one of {', '.join(SIZES)} and listed in parameters")
    extracted = form.get("extracted", False)
    if not isinstance(extracted, bool):
        raise KitError(f"{source}: field netlist_form.extracted is not true or false")
    simulated = form.get("simulated", {})
    element = simulated.get("element", "")
    drop = simulated.get("drop", [])
    if not isinstance(element, str) or len(element) > 1 or not isinstance(drop, list) or not set(drop) <= set(parameters):
        raise KitError(f"{source}: netlist_form.simulated must give one element letter and parameters to drop")
    engine = data.get("ngspice", {})
    control = engine.get("control", [])
    if not isinstance(control, list) or not all(isinstance(line, str) for line in control):
        raise KitError(f"{source}: field ngspice.control must be a list of lines")
    scaled = data.get("active_load", {}).get("scales", "m")
    if scaled not in ("m", "nfin") or (scaled == "nfin" and size != "nfin"):
        raise KitError(f"{source}: field active_load.scales must be m, or nfin in a kit sized in fins")
    options = engine.get("options", [])
    if not isinstance(options, list) or not all(isinstance(line, str) and line.startswith(".option ") for line in options):
        raise KitError(f"{source}: field ngspice.options must be a list of .option lines")
    ramp_steps = engine.get("ramp_steps", 0)
    if not isinstance(ramp_steps, int) or isinstance(ramp_steps, bool) or ramp_steps < 0:
        raise KitError(f"{source}: field ngspice.ramp_steps is not a whole number")
    if "startup" not in engine and not control:
        raise KitError(f"{source}: field ngspice.startup is missing (a kit without a start-up file gives ngspice.control)")
    slew_range = field("grid", "slew_range", kind=list)
    if len(slew_range) != 2 or not all(isinstance(v, (int, float)) for v in slew_range) or not 0 < slew_range[0] < slew_range[1]:
        raise KitError(f"{source}: field grid.slew_range must be two rising positive numbers")
    scale = field("netlist_form", "scale", kind=(int, float))
    if not scale > 0:
        raise KitError(f"{source}: field netlist_form.scale is not positive")
    supplies = {role: field("supplies", role) for role in SUPPLY_ROLES}
    lightest_pin = field("library", "lightest_pin", kind=list)
    if len(lightest_pin) != 2 or not all(isinstance(name, str) and name for name in lightest_pin):
        raise KitError(f"{source}: field library.lightest_pin must be two strings, a cell and one of its input pins")
    pin_capacitance = field("library", "pin_capacitance")
    if pin_capacitance not in PIN_CAPACITANCES:
        raise KitError(f"{source}: field library.pin_capacitance is {pin_capacitance!r}, not one of "
                       f"{', '.join(PIN_CAPACITANCES)}")
    cell_affixes = field("library", "cell_affixes", kind=list)
    if len(cell_affixes) != 2 or not all(isinstance(part, str) for part in cell_affixes) or not any(cell_affixes):
        raise KitError(f"{source}: field library.cell_affixes must be two strings, the prefix and the suffix of "
                       f"every cell name, at least one of them not empty")
    env = field("ngspice", "env", kind=dict)
    whole, not_characterised = _whole_library(data.get("whole_library", {}), source)
    return Kit(
        name=field("name"),
        root=root,
        signoff=field("signoff"),
        netlist=existing(field("netlist"), "the cell netlist"),
        lef=existing(field("lef"), "the LEF"),
        fingerprint=tuple(existing(item, "the fingerprint file") for item in field("fingerprint", kind=list)),
        startup=existing(field("ngspice", "startup"), "the ngspice start-up file") if "startup" in engine else None,
        control=tuple(line.replace("$KIT", str(root)) for line in control),
        options=tuple(options),
        ramp_steps=ramp_steps,
        model_dir=existing(field("ngspice", "model_dir"), "the model folder"),
        env={str(key): str(value) for key, value in env.items()},
        corners=corners,
        library=field("library", "name"),
        config=field("library", "config"),
        unseen_points=Path(field("library", "unseen_points")),
        lightest_pin=tuple(lightest_pin),
        pin_capacitance=pin_capacitance,
        cell_affixes=tuple(cell_affixes),
        slew_range=(float(slew_range[0]), float(slew_range[1])),
        scale=float(scale),
        parameters=parameters,
        size=size,
        extracted=extracted,
        element=element.upper(),
        drop=tuple(drop),
        multiplier=field("active_load", "multiplier"),
        scaled=scaled,
        devices=dict(devices),
        supplies=supplies,
        counterparts=dict(field("counterparts", kind=dict)),
        mapping={role: field("mapping", role) for role in ("inverter", "buffer", "nand2", "nor2")},
        whole_library=whole,
        not_characterised=not_characterised,
    )


WHOLE_LISTS = ("cells", "not_timing", "sequential")


def _whole_library(section, source):
    """The whole library's cells and the cells left out of it, each named once."""
    if not isinstance(section, dict) or set(section) - set(WHOLE_LISTS):
        raise KitError(f"{source}: whole_library holds only the lists {', '.join(WHOLE_LISTS)}")
    seen = {}
    for key in WHOLE_LISTS:
        names = section.get(key, [])
        if not isinstance(names, list) or not all(isinstance(name, str) and name for name in names):
            raise KitError(f"{source}: field whole_library.{key} must be a list of cell names")
        for name in names:
            if name in seen:
                raise KitError(f"{source}: {name} stands in whole_library.{seen[name]} and whole_library.{key}")
            seen[name] = key
    if section and not section.get("cells"):
        raise KitError(f"{source}: field whole_library.cells names no cell")
    return (tuple(section.get("cells", [])),
            {name: key for name, key in seen.items() if key != "cells"})


def ngspice_env(kit):
    env = dict(os.environ)
    env.update(kit.env)
    env["OMP_NUM_THREADS"] = "1"
    return env


# HEADER

def liberty_text(path):
    """A kit's Liberty, gzipped or plain."""
    path = Path(path)
    if path.suffix == ".gz":
        with gzip.open(path, "rt") as stream:
            return stream.read()
    return path.read_text()


def _header_text(path):
    # The header ends where the first cell group starts, so the 9 MB of cell tables are never parsed.
    text = liberty_text(path)
    match = re.search(r"^\s*cell\s*\(", text, re.M)
    if not match:
        raise KitError(f"{path.name}: no cell group found")
    return text[: match.start()] + "}\n"


def read_header(kit, corner):
    path = kit.liberty(corner)
    if not path.exists():
        raise KitError(f"{path} is missing")
    return dict(_read_header(path, path.stat().st_mtime_ns))


@functools.lru_cache(maxsize=8)
def _read_header(path, stamp):
    from liberty.parser import parse_liberty

    try:
        library = parse_liberty(_header_text(path))
    except Exception as error:
        raise KitError(f"{path.name}: header cannot be parsed ({error})") from None
    return header_from_group(library, path.name)


def header_from_group(library, source):
    header = {"library": str(library.args[0]).strip('"')}
    for key in HEADER_KEYS:
        value = library.get(key)
        if value is None:
            raise KitError(f"{source}: header attribute {key} is missing")
        header[key] = _plain(value)
    conditions = library.get_groups("operating_conditions")
    if not conditions:
        raise KitError(f"{source}: header group operating_conditions is missing")
    for key in ("process", "temperature", "voltage"):
        value = conditions[0].get(key)
        if value is None:
            raise KitError(f"{source}: operating_conditions attribute {key} is missing")
        header[key] = float(value)

    if header["time_unit"] not in TIME_UNITS:
        raise KitError(f"{source}: time_unit {header['time_unit']} is not one of {', '.join(TIME_UNITS)}")
    unit = header["capacitive_load_unit"]
    if not isinstance(unit, list) or len(unit) != 2 or unit[0] != 1 or str(unit[1]).lower() not in CAP_UNITS:
        raise KitError(f"{source}: capacitive_load_unit {unit} is not 1,pf or 1,ff")
    header["capacitive_load_unit"] = [1, str(unit[1]).lower()]
    for key in HEADER_KEYS:
        if key.endswith("_pct_rise") or key.endswith("_pct_fall") or key.startswith("nom_") or key == "slew_derate_from_library":
            try:
                header[key] = float(header[key])
            except (TypeError, ValueError):
                raise KitError(f"{source}: header attribute {key} is not a number: {header[key]!r}") from None
    return header


def time_scale(header):
    """ns in one time unit of the header."""
    return TIME_UNITS[header["time_unit"]]


def cap_scale(header):
    """pF in one capacitance unit of the header."""
    return CAP_UNITS[header["capacitive_load_unit"][1]]


def _plain(value):
    if isinstance(value, list):
        return [_plain(item) for item in value]
    text = str(value).strip('"')
    try:
        number = float(text)
    except ValueError:
        return text
    return int(number) if number.is_integer() and "." not in text else number


# LEF

def cell_area(kit, cell):
    text = kit.lef.read_text()
    match = re.search(rf"^MACRO\s+{re.escape(cell)}\s*$(.*?)^END\s+{re.escape(cell)}\s*$", text, re.M | re.S)
    if not match:
        raise KitError(f"{cell}: no MACRO in {kit.lef.name}")
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", match.group(1), re.M)
    if not size:
        raise KitError(f"{cell}: MACRO has no SIZE in {kit.lef.name}")
    return round(float(size.group(1)) * float(size.group(2)), 6)

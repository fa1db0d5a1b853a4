import os
import re
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"

# corner name, model section, shipped Liberty that supplies the header
CORNERS = {
    "typ": {"section": "mos_tt", "liberty": "sg13g2_stdcell_typ_1p20V_25C"},
}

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


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Kit:
    root: Path

    @property
    def netlist(self):
        return self.root / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

    @property
    def lef(self):
        return self.root / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"

    @property
    def spiceinit(self):
        return self.root / "libs.tech/ngspice/.spiceinit"

    @property
    def models(self):
        return self.root / "libs.tech/ngspice/models"

    @property
    def osdi(self):
        return self.root / "libs.tech/ngspice/osdi"

    def liberty(self, corner):
        return self.root / "libs.ref/sg13g2_stdcell/lib" / (corner_info(corner)["liberty"] + ".lib")


def corner_info(corner):
    if corner not in CORNERS:
        raise KitError(f"unknown corner '{corner}' (known: {', '.join(CORNERS)})")
    return CORNERS[corner]


def open_kit(name=KIT):
    if name != KIT:
        raise KitError(f"unknown kit '{name}': GALE characterises {KIT} only")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    root = Path(pdk_root) / name
    kit = Kit(root)
    for path in (kit.netlist, kit.spiceinit, kit.models, kit.osdi, kit.lef):
        if not path.exists():
            raise KitError(f"kit {name} is incomplete: {path} is missing")
    return kit


def ngspice_env():
    env = dict(os.environ)
    env["PDK"] = KIT
    env["OMP_NUM_THREADS"] = "1"
    return env


# HEADER

def _header_text(path):
    # The header ends where the first cell group starts, so the 9 MB of cell tables are never parsed.
    text = path.read_text()
    match = re.search(r"^\s*cell\s*\(", text, re.M)
    if not match:
        raise KitError(f"{path.name}: no cell group found")
    return text[: match.start()] + "}\n"


def read_header(kit, corner):
    from liberty.parser import parse_liberty

    path = kit.liberty(corner)
    if not path.exists():
        raise KitError(f"{path} is missing")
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

    if header["time_unit"] != "1ns":
        raise KitError(f"{source}: time_unit {header['time_unit']} is not 1ns")
    if header["capacitive_load_unit"] != [1, "pf"]:
        raise KitError(f"{source}: capacitive_load_unit {header['capacitive_load_unit']} is not 1,pf")
    for key in HEADER_KEYS:
        if key.endswith("_pct_rise") or key.endswith("_pct_fall") or key.startswith("nom_") or key == "slew_derate_from_library":
            try:
                header[key] = float(header[key])
            except (TypeError, ValueError):
                raise KitError(f"{source}: header attribute {key} is not a number: {header[key]!r}") from None
    return header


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

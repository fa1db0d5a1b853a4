import re

import pytest
from liberty.parser import parse_liberty

from gale.kit import HEADER_KEYS, KitError, cell_area, header_from_group, open_kit

HEADER = {
    "input_threshold_pct_rise": "50",
    "input_threshold_pct_fall": "50",
    "output_threshold_pct_rise": "50",
    "output_threshold_pct_fall": "50",
    "slew_lower_threshold_pct_rise": "20",
    "slew_lower_threshold_pct_fall": "20",
    "slew_upper_threshold_pct_rise": "80",
    "slew_upper_threshold_pct_fall": "80",
    "slew_derate_from_library": "1",
    "time_unit": '"1ns"',
    "voltage_unit": '"1V"',
    "nom_voltage": "1.2",
    "nom_temperature": "25",
    "nom_process": "1",
}


def header_group(drop=None, **changes):
    values = {**HEADER, **changes}
    lines = [f"  {key} : {value};" for key, value in values.items() if key != drop]
    if drop != "capacitive_load_unit":
        lines.append("  capacitive_load_unit (1,pf);")
    text = ("library (small_header) {\n" + "\n".join(lines) + "\n"
            "  operating_conditions (typ) {\n    process : 1;\n    temperature : 25;\n    voltage : 1.2;\n  }\n}\n")
    return parse_liberty(text)


# KIT

def test_unknown_kit_is_named():
    with pytest.raises(KitError, match="nokit"):
        open_kit("nokit")


# HEADER

def test_small_header_reads():
    header = header_from_group(header_group(), "small_header")
    assert header["time_unit"] == "1ns"
    assert header["capacitive_load_unit"] == [1, "pf"]
    assert header["slew_upper_threshold_pct_fall"] == 80.0
    assert header["voltage"] == 1.2


@pytest.mark.parametrize("key", HEADER_KEYS)
def test_missing_header_attribute_is_named(key):
    with pytest.raises(KitError, match=rf"\b{key}\b"):
        header_from_group(header_group(drop=key), "small_header")


def test_time_unit_other_than_ns():
    with pytest.raises(KitError, match="time_unit 1ps"):
        header_from_group(header_group(time_unit='"1ps"'), "small_header")


# LEF AREA

def test_inv_1_area_is_lef_size():
    kit = open_kit()
    text = kit.lef.read_text()
    macro = text[text.index("MACRO sg13g2_inv_1\n"):]
    width, height = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", macro).groups()
    assert cell_area(kit, "sg13g2_inv_1") == pytest.approx(float(width) * float(height), rel=1e-9)


def test_unknown_cell_has_no_area():
    with pytest.raises(KitError, match="sg13g2_nosuch_1"):
        cell_area(open_kit(), "sg13g2_nosuch_1")

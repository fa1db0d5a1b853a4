import os
import re
import tomllib
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from gale.kit import (HEADER_KEYS, KITS, KitError, cap_scale, cell_area, header_from_group, kit_from, open_kit,
                      time_scale)
from gale.netlist import subckt_names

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


def header_group(drop=None, cap="pf", **changes):
    values = {**HEADER, **changes}
    lines = [f"  {key} : {value};" for key, value in values.items() if key != drop]
    if drop != "capacitive_load_unit":
        lines.append(f"  capacitive_load_unit (1,{cap});")
    text = ("library (small_header) {\n" + "\n".join(lines) + "\n"
            "  operating_conditions (typ) {\n    process : 1;\n    temperature : 25;\n    voltage : 1.2;\n  }\n}\n")
    return parse_liberty(text)


# KIT

def test_unknown_kit_is_named():
    with pytest.raises(KitError, match="unknown kit 'nokit': no kits/nokit.toml"):
        open_kit("nokit")


def description(kit="sky130hd"):
    return tomllib.loads((KITS / f"{kit}.toml").read_text())


@pytest.mark.parametrize("kit", ["ihp-sg13g2", "sky130hd", "asap7"])
def test_each_kit_description_reads(kit):
    opened = open_kit(kit)
    assert opened.netlist.exists() and opened.liberty(next(iter(opened.corners))).exists()
    # ASAP7 has no two-input mux and no three-state cell
    lacking = {"sg13g2_mux2_1", "sg13g2_ebufn_2"} if kit == "asap7" else set()
    assert set(opened.counterparts) == set(description("ihp-sg13g2")["counterparts"]) - lacking
    assert set(opened.devices.values()) == {"nmos", "pmos"}


@pytest.mark.parametrize("path", [("name",), ("netlist",), ("ngspice", "startup"), ("corners", "tt", "models"),
                                  ("netlist_form", "scale"), ("supplies", "nwell"), ("mapping", "nor2"),
                                  ("library", "lightest_pin"), ("library", "cell_affixes"),
                                  ("library", "pin_capacitance")])
def test_a_missing_field_is_named(path):
    data = description()
    holder = data
    for key in path[:-1]:
        holder = holder[key]
    del holder[path[-1]]
    with pytest.raises(KitError, match=rf"sky130hd.toml: field {re.escape('.'.join(path))} is missing"):
        kit_from(data, Path(os.environ["PDK_ROOT"]), "kits/sky130hd.toml")


def test_a_garbled_field_or_a_missing_file_is_named():
    data = description()
    data["devices"]["sky130_fd_pr__nfet_01v8"] = "bjt"
    with pytest.raises(KitError, match="devices must map each model to nmos or pmos \\(sky130_fd_pr__nfet_01v8\\)"):
        kit_from(data, Path(os.environ["PDK_ROOT"]), "kits/sky130hd.toml")
    data = description()
    data["netlist_form"]["scale"] = "1u"
    with pytest.raises(KitError, match="field netlist_form.scale is not of type int or float"):
        kit_from(data, Path(os.environ["PDK_ROOT"]), "kits/sky130hd.toml")
    data = description()
    data["lef"] = "libs.ref/sky130_fd_sc_hd/lef/nokit.lef"
    with pytest.raises(KitError, match="kit sky130hd is incomplete: the LEF .*nokit.lef is missing"):
        kit_from(data, Path(os.environ["PDK_ROOT"]), "kits/sky130hd.toml")


@pytest.mark.parametrize("value", ["sky130_fd_sc_hd__mux2_1 A1", ["sky130_fd_sc_hd__mux2_1"],
                                   ["sky130_fd_sc_hd__mux2_1", "A1", "A0"], ["sky130_fd_sc_hd__mux2_1", 1], ["", "A1"]])
def test_a_garbled_lightest_pin_is_named(value):
    data = description()
    data["library"]["lightest_pin"] = value
    with pytest.raises(KitError, match="sky130hd.toml: field library.lightest_pin "):
        kit_from(data, Path(os.environ["PDK_ROOT"]), "kits/sky130hd.toml")


@pytest.mark.parametrize("value", ["charge", "Stage", ""])
def test_a_pin_capacitance_that_is_no_measure_is_named(value):
    data = description()
    data["library"]["pin_capacitance"] = value
    with pytest.raises(KitError, match="sky130hd.toml: field library.pin_capacitance is .* not one of stage, delay"):
        kit_from(data, Path(os.environ["PDK_ROOT"]), "kits/sky130hd.toml")


@pytest.mark.parametrize("value", ["sky130_fd_sc_hd__", ["sky130_fd_sc_hd__"], ["", ""], ["sky130_fd_sc_hd__", 0]])
def test_garbled_cell_affixes_are_named(value):
    data = description()
    data["library"]["cell_affixes"] = value
    with pytest.raises(KitError, match="sky130hd.toml: field library.cell_affixes "):
        kit_from(data, Path(os.environ["PDK_ROOT"]), "kits/sky130hd.toml")


def test_the_whole_library_names_every_cell_of_the_netlist_once():
    kit = open_kit()
    assert len(kit.whole_library) == 58 == len(set(kit.whole_library))
    kinds = list(kit.not_characterised.values())
    assert (kinds.count("not_timing"), kinds.count("sequential")) == (10, 16)
    assert sorted(kit.whole_library + tuple(kit.not_characterised)) == sorted(subckt_names(kit))
    # every first-release cell is one of the 58
    assert set(kit.counterparts.values()) <= set(kit.whole_library)
    assert open_kit("sky130hd").whole_library == () and open_kit("asap7").not_characterised == {}


@pytest.mark.parametrize("section, cause", [
    ({"cells": ["sg13g2_inv_1"], "sequential": ["sg13g2_inv_1"]},
     "sg13g2_inv_1 stands in whole_library.cells and whole_library.sequential"),
    ({"cells": ["sg13g2_inv_1", 1]}, "field whole_library.cells must be a list of cell names"),
    ({"cells": "sg13g2_inv_1"}, "field whole_library.cells must be a list of cell names"),
    ({"cells": ["sg13g2_inv_1"], "sequentials": []}, "whole_library holds only the lists cells, not_timing, sequential"),
    ({"not_timing": ["sg13g2_fill_1"]}, "field whole_library.cells names no cell"),
])
def test_a_garbled_whole_library_is_named(section, cause):
    data = description("ihp-sg13g2")
    data["whole_library"] = section
    with pytest.raises(KitError, match=f"ihp-sg13g2.toml: {re.escape(cause)}"):
        kit_from(data, Path(os.environ["PDK_ROOT"]), "kits/ihp-sg13g2.toml")


def test_a_template_stem_leaves_out_the_affixes():
    assert open_kit("sky130hd").template_stem("sky130_fd_sc_hd__a221oi_1") == "a221oi_1"
    assert open_kit("asap7").template_stem("AOI221xp5_ASAP7_75t_R") == "AOI221xp5"
    with pytest.raises(KitError, match="does not carry the kit's affixes"):
        open_kit("asap7").template_stem("nokit_inv_1")


def test_an_unknown_corner_is_named():
    with pytest.raises(KitError, match="kit sky130hd has no corner 'typ' \\(it has tt\\)"):
        open_kit("sky130hd").liberty("typ")


def test_supply_sources_follow_the_kit():
    assert open_kit().supply_lines("{vdd}") == "VVDD VDD 0 {vdd}\nVVSS VSS 0 0"
    assert open_kit("sky130hd").supply_lines("1.8") == "VVPWR VPWR 0 1.8\nVVGND VGND 0 0\nVVPB VPB 0 1.8\nVVNB VNB 0 0"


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


def test_ps_and_ff_read_and_other_units_fail():
    header = header_from_group(header_group(time_unit='"1ps"', cap="ff"), "small_header")
    assert (header["time_unit"], header["capacitive_load_unit"]) == ("1ps", [1, "ff"])
    assert time_scale(header) == 1e-3 and cap_scale(header) == 1e-3
    with pytest.raises(KitError, match="small_header: time_unit 1us is not one of 1ns, 1ps"):
        header_from_group(header_group(time_unit='"1us"'), "small_header")
    with pytest.raises(KitError, match="small_header: capacitive_load_unit .*nf.* is not 1,pf or 1,ff"):
        header_from_group(header_group(cap="nf"), "small_header")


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


def test_gale_kit_names_the_kit_of_the_worker_processes(monkeypatch):
    monkeypatch.setenv("GALE_KIT", "sky130hd")
    assert open_kit().name == "sky130hd" and open_kit("ihp-sg13g2").name == "ihp-sg13g2"
    monkeypatch.setenv("GALE_KIT", "nokit")
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        open_kit()

import itertools
import json
from dataclasses import replace
from pathlib import Path

import pytest

from gale.kit import open_kit
from gale.logic import LogicError, derive, evaluate, read_logic, write_logic
from gale.arcs import discover
from gale.flow import drive_size
from gale.loads import cap_from_ratio
from gale.netlist import NetlistError, parse_value, read_subckt

CASES = Path(__file__).parent / "cases"


def case_kit(name, kit="ihp-sg13g2"):
    """The kit's description with a netlist of tests/cases in place of the kit's own."""
    return replace(open_kit(kit), netlist=CASES / name)


@pytest.fixture(scope="module")
def kit():
    return open_kit()


def kit_logic(kit, cell):
    return derive(read_subckt(kit, cell))


def case_logic(cell, name="logic_errors.spice"):
    return derive(read_subckt(case_kit(name), cell))


# READER

def test_reader_o21ai(kit):
    subckt = read_subckt(kit, "sg13g2_o21ai_1")
    assert subckt.ports == ("Y", "A1", "A2", "B1", "VDD", "VSS")
    assert len(subckt.devices) == 6
    first = subckt.devices[0]
    assert (first.name, first.kind, first.drain, first.gate, first.source, first.bulk) == ("XP0", "pmos", "net14", "A1", "VDD", "VDD")
    assert (first.w_um, first.l_um, first.ng, first.m) == (1.12, 0.15, 1, 1)


def test_reader_continuation_and_suffixes():
    subckt = read_subckt(case_kit("spelling.spice"), "case_spelled")
    nmos, pmos = subckt.devices
    assert (nmos.model, nmos.w_um, nmos.l_um, nmos.ng, nmos.m) == ("sg13_lv_nmos", 1.48, 0.13, 2, 1)
    assert (pmos.w_um, pmos.l_um, pmos.m) == (1.12, 0.13, 2)


@pytest.mark.parametrize("text, value", [("1.12u", 1.12e-6), ("150.00n", 150e-9), ("2meg", 2e6), ("3m", 3e-3), ("4k", 4e3), ("5p", 5e-12), ("6f", 6e-15), ("2.5e-13", 2.5e-13)])
def test_suffixes(text, value):
    assert parse_value(text) == pytest.approx(value)


@pytest.mark.parametrize("cell, cause", [
    ("case_short_line", "3 terminals"),
    ("case_bad_value", "'740.00q' is not a number"),
    ("case_no_width", "has no w"),
    ("case_unclosed", ".subckt begins before .ends"),
    ("case_no_ends", "has no .ends"),
    ("case_hv_model", "model sg13_hv_nmos, which the kit description of ihp-sg13g2 does not list"),
    ("case_absent", "no .subckt case_absent"),
])
def test_garbled(cell, cause):
    with pytest.raises(NetlistError, match=cell) as error:
        read_subckt(case_kit("garbled.spice"), cell)
    assert cause in str(error.value)


def test_subckt_twice():
    with pytest.raises(NetlistError, match="case_twice: .* more than once"):
        read_subckt(case_kit("spelling.spice"), "case_twice")


# FUNCTIONS

def test_o21ai(kit):
    logic = kit_logic(kit, "sg13g2_o21ai_1")
    assert logic["functions"] == {"Y": "!((A1+A2)*B1)"}
    assert logic["supplies"] == {"power": "VDD", "ground": "VSS"}
    assert (logic["inputs"], logic["outputs"]) == (["A1", "A2", "B1"], ["Y"])
    assert logic["output_stage"]["Y"] == {"size_n": 0.74, "size_p": 1.12, "size": 1.86}
    assert logic["three_state"] == {"Y": None}


def test_inv_1(kit):
    logic = kit_logic(kit, "sg13g2_inv_1")
    assert logic["functions"]["Y"] == "!A"
    assert logic["truth_table"]["Y"] == [1, 0]
    assert logic["output_stage"]["Y"]["size"] == pytest.approx(1.86)


def test_mux2_complementarity(kit):
    logic = kit_logic(kit, "sg13g2_mux2_1")
    inner = next(component for component in logic["components"] if component["output_net"] == "net6")
    assert set(inner["gate_nets"]) == {"A0", "A1", "S", "Sb"}
    for vector, value in zip(itertools.product((0, 1), repeat=3), logic["truth_table"]["X"]):
        a0, a1, s = vector
        assert value == (a1 if s else a0)
        assert evaluate(logic["functions"]["X"], dict(A0=a0, A1=a1, S=s)) == value


def test_ebufn_2(kit):
    logic = kit_logic(kit, "sg13g2_ebufn_2")
    assert logic["functions"]["Z"] == "A"
    assert logic["three_state"]["Z"] == "TE_B"
    assert logic["truth_table"]["Z"] == [0, "Z", 1, "Z"]
    path = logic["enable_path"]["Z"]
    assert path["inputs"] == ["TE_B"]
    assert set(path["devices"]) == {"XN3", "XP2", "XN1", "XP1"}
    assert path["nets"] == ["net3"]
    assert logic["output_stage"]["Z"] == {"size_n": 1.48, "size_p": 2.24, "size": 3.72}


@pytest.mark.parametrize("cell, output, inner, first, stage", [
    # and2_1: a NAND of 2.96 um in all on net4 drives the output inverter
    ("sg13g2_and2_1", "X", "net4", 2.96, {"size_n": 0.74, "size_p": 1.12, "size": 1.86}),
    # buf_16: 4.44 and 6.72 um of first stage, 16 fingers of 11.84 and 17.92 um on X
    ("sg13g2_buf_16", "X", "net1", 11.16, {"size_n": 11.84, "size_p": 17.92, "size": 29.76}),
])
def test_a_multi_stage_cell_takes_its_load_ratio_on_the_output_stage(kit, cell, output, inner, first, stage):
    logic = kit_logic(kit, cell)
    components = logic["components"]
    assert [component["output_net"] for component in components] == [inner, output]
    # the last channel-connected component drives the output, and its gate is the inner net
    assert components[-1]["gate_nets"] == [inner]
    assert logic["output_stage"][output] == stage
    assert drive_size(logic) == stage["size"]
    widths = [device["w_um"] * device["m"] for device in logic["devices"] if device["name"] in components[0]["devices"]]
    assert sum(widths) == pytest.approx(first)
    # a load ratio of 4 on the output stage, not on the first stage
    assert cap_from_ratio(4, drive_size(logic), 0.002) == pytest.approx(4 * stage["size"] * 0.002)


def test_inverted_input_nand2b_1(kit):
    logic = kit_logic(kit, "sg13g2_nand2b_1")
    assert logic["inputs"] == ["A_N", "B"]
    assert evaluate(logic["functions"]["Y"], {"A_N": 1, "B": 1}) == 1
    assert [evaluate(logic["functions"]["Y"], {"A_N": a, "B": 1}) for a in (0, 1)] == [0, 1]
    assert logic["three_state"]["Y"] is None and logic["enable_path"]["Y"] is None
    senses = {arc["input"]: arc["timing_sense"] for arc in discover(logic)["arcs"]}
    # A_N reaches Y through its own inverter, so it is positive unate; B is negative unate
    assert senses == {"A_N": "positive_unate", "B": "negative_unate"}


@pytest.mark.parametrize("cell, fingers", [("sg13g2_einvn_2", 2), ("sg13g2_einvn_4", 4), ("sg13g2_einvn_8", 8)])
def test_inverting_three_state(kit, cell, fingers):
    logic = kit_logic(kit, cell)
    assert logic["functions"]["Z"] == "!A"
    assert logic["three_state"]["Z"] == "TE_B"
    assert logic["truth_table"]["Z"] == [1, "Z", 0, "Z"]
    path = logic["enable_path"]["Z"]
    assert path["inputs"] == ["TE_B"]
    # TE_B drives the pull-up's enable directly and the pull-down's through the inverter on net TE
    assert path["nets"] == ["TE"]
    arcs = discover(logic)["arcs"]
    assert [(item["input"], item["timing_type"], item["timing_sense"]) for item in arcs] == [
        ("A", "combinational", "negative_unate"),
        ("TE_B", "three_state_enable", "negative_unate"),
        ("TE_B", "three_state_disable", "positive_unate"),
    ]
    enable = next(item for item in arcs if item["timing_type"] == "three_state_enable")["vectors"]
    # with A low the enabled output rises from Z, with A high it falls
    assert [(vector["side"]["A"], vector["output_to"]) for vector in enable] == [(0, "1"), (1, "0")]
    assert logic["output_stage"]["Z"]["size"] == pytest.approx(fingers / 2 * 3.72)


@pytest.mark.parametrize("cell, stage", [
    ("case_stage_ab", {"size_n": 0.9, "size_p": 1.5, "size": 2.4}),
    ("case_stage_ba", {"size_n": 0.9, "size_p": 1.6, "size": 2.5}),
])
def test_output_stage_widest(cell, stage):
    logic = case_logic(cell)
    assert logic["functions"]["Y"] == "!(A+B)"
    assert logic["output_stage"]["Y"] == stage


# ERRORS

@pytest.mark.parametrize("cell, function", [("case_nand5", "!(A*B*C*D*E)"), ("case_nand6", "!(A*B*C*D*E*F)")])
def test_five_and_six_inputs(cell, function):
    logic = case_logic(cell)
    assert logic["functions"]["Y"] == function
    assert len(logic["truth_table"]["Y"]) == 2 ** len(logic["inputs"])


def test_mux4_1_every_vector(kit):
    # six inputs, the reader's limit
    logic = kit_logic(kit, "sg13g2_mux4_1")
    assert logic["inputs"] == ["A0", "A1", "A2", "A3", "S0", "S1"]
    for vector, value in zip(itertools.product((0, 1), repeat=6), logic["truth_table"]["X"]):
        state = dict(zip(logic["inputs"], vector))
        assert value == state[f"A{state['S0'] + 2 * state['S1']}"]
        assert evaluate(logic["functions"]["X"], state) == value


@pytest.mark.parametrize("cell, cause", [
    ("case_nand7", "7 inputs give 128 vectors, more than the 64 allowed"),
    ("case_bridge", "pull-down of Y is a bridge"),
    ("case_fight", "fight on Y for A=0 B=1"),
    ("case_latch", "feedback through Q -> QN -> Q"),
    ("case_well", "missing supply VDD, pMOS bulks tie to VNW"),
    ("case_float", "net n1 floats for A=1"),
])
def test_logic_errors(cell, cause):
    with pytest.raises(LogicError, match=cell) as error:
        case_logic(cell)
    assert cause in str(error.value)


# EXPRESSIONS

@pytest.mark.parametrize("text, values, result", [
    ("!((A1+A2)*B1)", dict(A1=0, A2=1, B1=1), 0),
    ("!A2&B1", dict(A2=0, B1=1), 1),
    ("A+B*C", dict(A=0, B=1, C=0), 0),
    ("A^B*C", dict(A=1, B=1, C=1), 0),
    ("A' B", dict(A=0, B=1), 1),
    ("!(A)", dict(A=1), 0),
])
def test_evaluate(text, values, result):
    assert evaluate(text, values) == result


@pytest.mark.parametrize("text", ["A+", "(A*B", "A $ B", ""])
def test_evaluate_garbled(text):
    with pytest.raises(LogicError):
        evaluate(text, {"A": 1, "B": 0})


# FILES

def test_round_trip(kit, tmp_path):
    logic = kit_logic(kit, "sg13g2_ebufn_2")
    write_logic(tmp_path / "logic" / "sg13g2_ebufn_2.json", logic)
    assert read_logic(tmp_path / "logic" / "sg13g2_ebufn_2.json") == logic


def test_read_garbled(kit, tmp_path):
    path = tmp_path / "cell.json"
    path.write_text('{"cell": "sg13g2_inv_1", "inputs": [')
    with pytest.raises(LogicError, match="cell.json: not valid JSON"):
        read_logic(path)

    logic = kit_logic(kit, "sg13g2_inv_1")
    del logic["truth_table"]
    path.write_text(json.dumps(logic))
    with pytest.raises(LogicError, match="sg13g2_inv_1.*'truth_table' is missing"):
        read_logic(path)

    logic = kit_logic(kit, "sg13g2_inv_1")
    logic["truth_table"]["Y"] = [1, 0, 1]
    path.write_text(json.dumps(logic))
    with pytest.raises(LogicError, match="does not hold 2 values"):
        read_logic(path)

    logic = kit_logic(kit, "sg13g2_inv_1")
    logic["functions"]["Y"] = "A"
    path.write_text(json.dumps(logic))
    with pytest.raises(LogicError, match="function 'A' .* disagrees with the truth table at A=0"):
        read_logic(path)

    with pytest.raises(LogicError, match="absent.json: cannot read"):
        read_logic(tmp_path / "absent.json")


# SKY130 FORM

def test_sky130_lines_read_with_the_kit_scale_and_bulk_pins():
    logic = derive(read_subckt(case_kit("sky130_form.spice", "sky130hd"), "case_two_fingers"))
    assert logic["inputs"] == ["A"] and logic["outputs"] == ["Y"] and logic["functions"] == {"Y": "!A"}
    assert logic["supplies"] == {"power": "VPWR", "ground": "VGND", "nwell": "VPB", "pwell": "VNB"}
    assert [device["w_um"] for device in logic["devices"]] == [0.65, 0.65, 1.0, 1.0]
    # l=150000u under the scale of 1e-6 is 0.15 um
    assert [device["l_um"] for device in logic["devices"]] == [0.15] * 4
    # two fingers on one gate net add up
    assert logic["output_stage"]["Y"] == {"size_n": 1.3, "size_p": 2.0, "size": 3.3}


@pytest.mark.parametrize("cell, cause", [
    ("case_no_bulk_pin", "missing supply VNB, nMOS bulks tie to VNB but it is not a port"),
    ("case_bulk_on_rail", "missing supply VNB, nMOS bulks tie to VGND"),
])
def test_sky130_bulk_pins_must_be_ports(cell, cause):
    with pytest.raises(LogicError, match=f"{cell}: {cause}"):
        derive(read_subckt(case_kit("sky130_form.spice", "sky130hd"), cell))


def test_sky130_model_outside_the_description_fails():
    with pytest.raises(NetlistError, match="model sky130_fd_pr__nfet_01v8_lvt, which the kit description of sky130hd "
                                           "does not list"):
        read_subckt(case_kit("sky130_form.spice", "sky130hd"), "case_lvt_model")


@pytest.mark.parametrize("kit, inv_1, inv_8", [("ihp-sg13g2", "sg13g2_inv_1", "sg13g2_inv_8"),
                                               ("sky130hd", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_8")])
def test_inv_8_is_eight_times_inv_1(kit, inv_1, inv_8):
    # sky130 draws inv_8 as eight nfet_01v8 and eight pfet_01v8_hvt on Y, IHP as one device of eight fingers
    opened = open_kit(kit)
    small = derive(read_subckt(opened, inv_1))["output_stage"]["Y"]["size"]
    large = derive(read_subckt(opened, inv_8))["output_stage"]["Y"]["size"]
    assert large == pytest.approx(8 * small)

import copy
import json

import pytest

from gale.arcs import ArcError, check_selection, discover, read_arcs, vector_count, write_arcs
from gale.kit import open_kit
from gale.logic import derive, evaluate
from gale.netlist import read_subckt

VECTORS = {
    "sg13g2_inv_1": 1,
    "sg13g2_inv_2": 1,
    "sg13g2_inv_4": 1,
    "sg13g2_inv_8": 1,
    "sg13g2_o21ai_1": 5,
    "sg13g2_a221oi_1": 21,
    "sg13g2_mux2_1": 6,
    "sg13g2_xnor2_1": 4,
    "sg13g2_ebufn_2": 3,
    "sg13g2_nand2_1": 2,
    "sg13g2_nor2_1": 2,
    "sg13g2_buf_1": 1,
}


@pytest.fixture(scope="module")
def logic():
    kit = open_kit()
    return {cell: derive(read_subckt(kit, cell)) for cell in VECTORS}


def arc(arcs, name, kind="combinational"):
    return next(item for item in arcs["arcs"] if item["input"] == name and item["timing_type"] == kind)


# ARCS

def test_o21ai(logic):
    arcs = discover(logic["sg13g2_o21ai_1"])
    assert [item["input"] for item in arcs["arcs"]] == ["A1", "A2", "B1"]
    assert vector_count(arcs) == 5
    assert {vector["sense"] for item in arcs["arcs"] for vector in item["vectors"]} == {"negative_unate"}
    assert all(item["timing_sense"] == "negative_unate" for item in arcs["arcs"])

    (only,) = arc(arcs, "A1")["vectors"]
    assert only == {"side": {"A2": 0, "B1": 1}, "sense": "negative_unate", "when": "!A2&B1", "sdf_cond": "A2==1'b0&&B1==1'b1"}
    assert [vector["side"] for vector in arc(arcs, "A2")["vectors"]] == [{"A1": 0, "B1": 1}]
    assert [vector["when"] for vector in arc(arcs, "B1")["vectors"]] == ["!A1&A2", "A1&!A2", "A1&A2"]


def test_inv_1_has_no_condition(logic):
    arcs = discover(logic["sg13g2_inv_1"])
    (only,) = arcs["arcs"]
    assert only["timing_sense"] == "negative_unate"
    assert only["vectors"] == [{"side": {}, "sense": "negative_unate", "when": None, "sdf_cond": None}]


def test_mux2_select_is_non_unate(logic):
    arcs = discover(logic["sg13g2_mux2_1"])
    select = arc(arcs, "S")
    assert select["timing_sense"] == "non_unate"
    assert [(vector["side"], vector["sense"]) for vector in select["vectors"]] == [
        ({"A0": 0, "A1": 1}, "positive_unate"),
        ({"A0": 1, "A1": 0}, "negative_unate"),
    ]
    assert arc(arcs, "A0")["timing_sense"] == arc(arcs, "A1")["timing_sense"] == "positive_unate"


def test_ebufn_2(logic):
    arcs = discover(logic["sg13g2_ebufn_2"])
    assert [(item["input"], item["timing_type"], item["timing_sense"]) for item in arcs["arcs"]] == [
        ("A", "combinational", "positive_unate"),
        ("TE_B", "three_state_enable", "negative_unate"),
        ("TE_B", "three_state_disable", "positive_unate"),
    ]
    assert [vector["side"] for vector in arc(arcs, "A")["vectors"]] == [{"TE_B": 0}]

    enable = arc(arcs, "TE_B", "three_state_enable")["vectors"]
    disable = arc(arcs, "TE_B", "three_state_disable")["vectors"]
    assert [(vector["side"]["A"], vector["edge"], vector["output_from"], vector["output_to"]) for vector in enable] == [
        (0, "cell_fall", "Z", "0"),
        (1, "cell_rise", "Z", "1"),
    ]
    assert [(vector["side"]["A"], vector["edge"], vector["output_from"], vector["output_to"]) for vector in disable] == [
        (0, "cell_rise", "0", "Z"),
        (1, "cell_fall", "1", "Z"),
    ]
    assert all(vector["when"] is None and vector["sdf_cond"] is None for vector in enable + disable)
    assert vector_count(arcs) == 3


def test_vector_counts(logic):
    counts = {cell: vector_count(discover(data)) for cell, data in logic.items()}
    assert counts == VECTORS
    assert sum(counts.values()) == 48


def test_when_strings_select_their_vector(logic):
    for item in discover(logic["sg13g2_a221oi_1"])["arcs"]:
        sides = [vector["side"] for vector in item["vectors"]]
        for vector in item["vectors"]:
            assert [evaluate(vector["when"], side) for side in sides] == [int(side == vector["side"]) for side in sides]


# ERRORS

def test_three_state_disagrees(logic):
    data = copy.deepcopy(logic["sg13g2_ebufn_2"])
    data["three_state"]["Z"] = "!TE_B"
    with pytest.raises(ArcError, match=r"sg13g2_ebufn_2.*three_state '!TE_B' of Z disagrees with the truth table at A=0 TE_B=0"):
        discover(data)


def test_constant_output(logic):
    data = copy.deepcopy(logic["sg13g2_inv_1"])
    data["truth_table"]["Y"] = [1, 1]
    data["functions"]["Y"] = "1"
    with pytest.raises(ArcError, match="sg13g2_inv_1: output Y depends on no input"):
        discover(data)


def test_incomplete_logic(logic):
    data = copy.deepcopy(logic["sg13g2_nand2_1"])
    del data["three_state"]
    with pytest.raises(ArcError, match="sg13g2_nand2_1.*'three_state' is missing"):
        discover(data)


# FILES

def test_round_trip(logic, tmp_path):
    arcs = discover(logic["sg13g2_ebufn_2"])
    write_arcs(tmp_path / "arcs" / "sg13g2_ebufn_2.json", arcs)
    assert read_arcs(tmp_path / "arcs" / "sg13g2_ebufn_2.json") == arcs


def test_read_garbled(logic, tmp_path):
    path = tmp_path / "cell.json"
    path.write_text('{"cell": "sg13g2_o21ai_1", "arcs": [{')
    with pytest.raises(ArcError, match="cell.json: not valid JSON"):
        read_arcs(path)

    arcs = discover(logic["sg13g2_o21ai_1"])
    del arcs["arcs"][2]["vectors"][1]["when"]
    path.write_text(json.dumps(arcs))
    with pytest.raises(ArcError, match="sg13g2_o21ai_1.*B1 to Y.*no 'when'"):
        read_arcs(path)

    arcs = discover(logic["sg13g2_mux2_1"])
    arcs["arcs"][2]["timing_sense"] = "positive_unate"
    path.write_text(json.dumps(arcs))
    with pytest.raises(ArcError, match="does not match its vectors"):
        read_arcs(path)

    arcs = discover(logic["sg13g2_ebufn_2"])
    arcs["arcs"][1]["vectors"][0]["edge"] = "cell_rise"
    path.write_text(json.dumps(arcs))
    with pytest.raises(ArcError, match="is not a cell_rise table"):
        read_arcs(path)


# VECTOR SUBSETS

def test_subset_holds_every_pin_in_both_orders(logic):
    arcs = discover(logic["sg13g2_o21ai_1"])
    check_selection(arcs, [("A1", 0), ("A2", 0), ("B1", 2)])
    for chosen in ([("A1", 0), ("B1", 0)], [("B1", 0), ("A1", 0)]):
        with pytest.raises(ArcError, match="sg13g2_o21ai_1: the vector subset leaves A2 negative_unate without"):
            check_selection(arcs, chosen)


def test_subset_holds_both_senses_of_a_non_unate_pin_in_both_orders(logic):
    arcs = discover(logic["sg13g2_xnor2_1"])
    check_selection(arcs, [("A", 0), ("A", 1), ("B", 1), ("B", 0)])
    # A with B = 0 falls, with B = 1 rises
    assert [vector["sense"] for vector in arc(arcs, "A")["vectors"]] == ["negative_unate", "positive_unate"]
    for chosen in ([("A", 0), ("B", 0), ("B", 1)], [("B", 1), ("B", 0), ("A", 0)]):
        with pytest.raises(ArcError, match="leaves A positive_unate without a vector"):
            check_selection(arcs, chosen)
    with pytest.raises(ArcError, match="leaves A negative_unate without a vector"):
        check_selection(arcs, [("A", 1), ("B", 0), ("B", 1)])


def test_subset_names_a_vector_that_is_not_there(logic):
    arcs = discover(logic["sg13g2_nand2_1"])
    for chosen in ([("A", 0), ("B", 0), ("B", 1)], [("A", 0), ("B", 0), ("C", 0)]):
        with pytest.raises(ArcError, match="no combinational vector (B/1|C/0)"):
            check_selection(arcs, chosen)
    # the three-state groups of ebufn_2 are not combinational vectors
    with pytest.raises(ArcError, match="no combinational vector TE_B/0"):
        check_selection(discover(logic["sg13g2_ebufn_2"]), [("A", 0), ("TE_B", 0)])

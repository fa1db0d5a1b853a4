import pytest

from gale import kitref
from gale.kit import open_kit
from gale.logic import derive
from gale.netlist import read_subckt

# functions of the first-release cell table
FIRST_RELEASE = {
    "sg13g2_inv_1": ("Y", "!A", None),
    "sg13g2_inv_2": ("Y", "!A", None),
    "sg13g2_inv_4": ("Y", "!A", None),
    "sg13g2_inv_8": ("Y", "!A", None),
    "sg13g2_o21ai_1": ("Y", "!((A1+A2)*B1)", None),
    "sg13g2_a221oi_1": ("Y", "!((A1*A2)+(B1*B2)+C1)", None),
    "sg13g2_mux2_1": ("X", "(A0*!S)+(A1*S)", None),
    "sg13g2_xnor2_1": ("Y", "!(A^B)", None),
    "sg13g2_ebufn_2": ("Z", "A", "TE_B"),
    "sg13g2_nand2_1": ("Y", "!(A*B)", None),
    "sg13g2_nor2_1": ("Y", "!(A+B)", None),
    "sg13g2_buf_1": ("X", "A", None),
}


@pytest.fixture(scope="module")
def kit():
    return open_kit()


@pytest.mark.parametrize("cell", sorted(FIRST_RELEASE))
def test_first_release_functions(kit, cell):
    output, function, three_state = FIRST_RELEASE[cell]
    logic = derive(read_subckt(kit, cell))
    assert logic["outputs"] == [output]
    assert kitref.truth_differences(logic["functions"][output], function, logic["inputs"], cell) == []
    assert kitref.truth_differences(logic["three_state"][output], three_state, logic["inputs"], cell) == []


def test_equal_forms():
    assert kitref.truth_differences("(A*B)+(!A*!B)", "!(A^B)", ["A", "B"], "xnor") == []


def test_unequal_lists_each_vector():
    found = kitref.truth_differences("!(A*B)", "!(A+B)", ["A", "B"], "cell Y function")
    assert len(found) == 2
    assert any("at A&!B" in line for line in found) and any("at !A&B" in line for line in found)


def test_one_side_missing():
    assert kitref.truth_differences(None, "TE_B", ["A", "TE_B"], "three_state") == [
        "three_state: ours None, kit 'TE_B'"]
    assert kitref.truth_differences("TE_B", None, ["A", "TE_B"], "three_state") == [
        "three_state: ours 'TE_B', kit None"]


def test_garbled_expression_fails():
    with pytest.raises(kitref.KitRefError, match="cannot parse"):
        kitref.truth_differences("!(A*", "!A", ["A"], "cell")


def test_compare_logic_prints_difference(kit):
    logic = derive(read_subckt(kit, "sg13g2_o21ai_1"))
    kit_pins = {"Y": {"function": "!((A1*A2)+B1)", "three_state": None}}
    found = kitref.compare_logic(logic, kit_pins)
    assert found and all(line.startswith("sg13g2_o21ai_1 Y function: at ") for line in found)
    assert kitref.compare_logic(logic, {"Y": {"function": "!((A1+A2)*B1)", "three_state": None}}) == []


def test_compare_logic_other_outputs(kit):
    logic = derive(read_subckt(kit, "sg13g2_inv_1"))
    assert kitref.compare_logic(logic, {"Z": {"function": "!A", "three_state": None}}) == [
        "sg13g2_inv_1: outputs ours ['Y'], kit ['Z']"]


def test_cell_missing_from_kit(kit):
    class Empty:
        def get_groups(self, name):
            return []

    with pytest.raises(kitref.KitRefError, match="nokit_cell is not in the kit"):
        kitref.kit_functions(Empty(), "nokit_cell")


# ARCS

def kit_group(pin, sense, when=None, kind="combinational", tables=("cell_rise", "cell_fall")):
    return {"output": "Y", "input": pin, "timing_type": kind, "sense": sense, "when": when,
            "tables": list(tables), "transition_equals_delay": False}


def gale_arcs(vectors, pin="B", kind="combinational"):
    return {"cell": "case", "arcs": [{"output": "Y", "input": pin, "timing_type": kind,
                                      "timing_sense": "negative_unate", "vectors": vectors}]}


def vector(side, sense="negative_unate", when=None):
    return {"side": side, "sense": sense, "when": when}


def test_arcs_agree():
    arcs = gale_arcs([vector({"A": 1}, when="A")])
    assert kitref.compare_arcs(arcs, [kit_group("B", "negative_unate", "A")]) == ([], [])


def test_arcs_sense_differs():
    arcs = gale_arcs([vector({"A": 1}, when="A")])
    differences, _ = kitref.compare_arcs(arcs, [kit_group("B", "positive_unate", "A")])
    assert differences == ["case B->Y combinational: A is negative_unate in GALE, positive_unate in the kit (when A)"]


def test_arcs_default_beside_conditional():
    arcs = gale_arcs([vector({"A": 0}, "positive_unate", "!A"), vector({"A": 1}, "negative_unate", "A")])
    groups = [kit_group("B", "non_unate"), kit_group("B", "positive_unate", "(!A)")]
    differences, oddities = kitref.compare_arcs(arcs, groups)
    assert oddities == ["case B->Y combinational: the kit writes a default group (non_unate) beside 1 conditional groups"]
    assert "case B->Y combinational: GALE when A, the group of the kit for it has no when" in differences
    assert any("negative_unate in GALE, non_unate in the kit" in line for line in differences)


@pytest.mark.parametrize("order", [1, -1])
def test_arcs_groups_without_when_one_for_each_sense(order):
    # sky130 writes xnor2's pins as a positive and a negative group, neither with a when
    arcs = gale_arcs([vector({"A": 0}, "negative_unate", "!A"), vector({"A": 1}, "positive_unate", "A")])
    groups = [kit_group("B", "positive_unate"), kit_group("B", "negative_unate")][::order]
    differences, oddities = kitref.compare_arcs(arcs, groups)
    senses = ", ".join(group["sense"] for group in groups)
    assert oddities == [f"case B->Y combinational: the kit writes 2 groups without a when, {senses}"]
    assert differences == ["case B->Y combinational: GALE when !A, the group of the kit for it has no when",
                           "case B->Y combinational: GALE when A, the group of the kit for it has no when"]


def test_arcs_missing_either_side():
    arcs = gale_arcs([vector({"A": 1}, when="A")])
    differences, _ = kitref.compare_arcs(arcs, [kit_group("A", "negative_unate", "B")])
    assert "case A->Y combinational: the kit has 1 groups, GALE none" in differences
    assert "case B->Y combinational: GALE has 1 groups, the kit none" in differences


def test_arcs_unmatched_kit_condition():
    arcs = gale_arcs([vector({"A": 1}, when="A")])
    differences, _ = kitref.compare_arcs(arcs, [kit_group("B", "negative_unate", "A"),
                                                kit_group("B", "negative_unate", "!A")])
    assert differences == ["case B->Y combinational: group of the kit when !A matches no GALE vector"]


def test_arcs_peer_without_sense_is_named():
    arcs = gale_arcs([vector({"A": 1}, when="A")])
    group = kit_group("B", None, "A")
    differences, _ = kitref.compare_arcs(arcs, [group], "CharLib")
    assert differences == ["case B->Y combinational: A is negative_unate in GALE, and CharLib states no timing_sense "
                           "(when A)"]


def test_arcs_disable_transitions_are_an_oddity():
    arcs = gale_arcs([vector({"A": 1}, "positive_unate")], pin="EN", kind="three_state_disable")
    group = kit_group("EN", "positive_unate", kind="three_state_disable",
                      tables=("cell_rise", "rise_transition", "cell_fall", "fall_transition"))
    group["transition_equals_delay"] = True
    assert kitref.compare_arcs(arcs, [group]) == (
        [], ["case EN->Y three_state_disable: the kit's disable group carries transition tables equal to its delays"])


@pytest.mark.parametrize("kind", ["three_state_enable_rise", "three_state_enable_fall"])
def test_arcs_edge_typed_three_state_group_is_compared_under_its_type(kind):
    # sg13g2_einvn_2 writes TE_B's groups as three_state_enable_rise and three_state_disable_rise
    arcs = gale_arcs([vector({"A": 0}, "negative_unate"), vector({"A": 1}, "negative_unate")], pin="TE_B",
                     kind="three_state_enable")
    group = kit_group("TE_B", "negative_unate", kind=kind, tables=("cell_rise", "rise_transition"))
    assert kitref.compare_arcs(arcs, [group]) == (
        [], [f"case TE_B->Y three_state_enable: the kit types a group {kind}, whose tables are cell_rise and "
             f"rise_transition"])
    # a disable group of one edge is compared with GALE's disable arc, and its sense still counts
    arcs = gale_arcs([vector({"A": 0}, "positive_unate")], pin="TE_B", kind="three_state_disable")
    group = kit_group("TE_B", "negative_unate", kind=kind.replace("enable", "disable"), tables=("cell_fall",))
    differences, oddities = kitref.compare_arcs(arcs, [group])
    assert differences == ["case TE_B->Y three_state_disable: no condition is positive_unate in GALE, negative_unate "
                           "in the kit (when none)"]
    assert len(oddities) == 1


def test_arcs_garbled_when_fails():
    arcs = gale_arcs([vector({"A": 1}, when="A")])
    with pytest.raises(kitref.KitRefError, match="when"):
        kitref.compare_arcs(arcs, [kit_group("B", "negative_unate", "(A*")])

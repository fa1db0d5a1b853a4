import json

import pytest

from gale import logic as logicmod
from gale import propagate as prop


# SELECTION

@pytest.mark.parametrize("first, second", [((1.0, 0.2, "a"), (0.9, 0.5, "b")), ((0.9, 0.5, "b"), (1.0, 0.2, "a"))])
def test_latest_arrival_at_k_0_and_larger_slew_at_k_1_in_both_orders(first, second):
    assert prop.select([first, second], 0.0)[2] == "a"
    assert prop.select([first, second], 1.0)[2] == "b"
    # 1.0 + 0.5 * 0.2 = 1.1 against 0.9 + 0.5 * 0.5 = 1.15
    assert prop.select([first, second], 0.5)[2] == "b"


def test_a_tie_goes_to_the_later_arrival_then_to_the_first():
    assert prop.select([(1.0, 0.5, "a"), (1.2, 0.1, "b")], 0.5)[2] == "b"
    assert prop.select([(1.2, 0.1, "b"), (1.0, 0.5, "a")], 0.5)[2] == "b"
    assert prop.select([(1.0, 0.5, "a"), (1.0, 0.5, "c")], 0.5)[2] == "a"


def test_no_candidate_selects_nothing():
    assert prop.select([], 0.5) is None


# PROPAGATION ON A HAND-MADE NETLIST

NAND = ("Y", logicmod.parse_expression("!(A*B)"))
INV = ("Y", logicmod.parse_expression("!A"))
INSTANCES = [{"cell": "nand", "name": "u1", "pins": {"A": "a", "B": "b", "Y": "n1"}},
             {"cell": "inv", "name": "u2", "pins": {"A": "n1", "Y": "y"}}]


def linear(instance, pin, in_edge, edge, sides, slew, load):
    # a made-up model: delay 10 ps + 0.5 of the input slew + 20 ps a unit of load, slew 30 ps a unit of load
    return 0.01 + 0.5 * slew + 0.02 * load, 0.03 * load


def test_one_gate_against_a_hand_calculation():
    event = {"a": (0, 1, 0.1, 0.04), "b": (1, 1, None, None)}
    signal, end = prop.propagate(INSTANCES, {"nand": NAND, "inv": INV}, event, linear, 0.5, {"n1": 2.0, "y": 1.0})
    # nand: 0.1 + 0.01 + 0.02 + 0.04 = 0.17, slew 0.06; inverter: 0.17 + 0.01 + 0.03 + 0.02 = 0.23, slew 0.03
    assert signal["n1"][:3] == ("fall", pytest.approx(0.17), pytest.approx(0.06))
    assert signal["y"][:3] == ("rise", pytest.approx(0.23), pytest.approx(0.03))
    assert end["y"] == 1


def test_k_sr_picks_the_slower_edge_from_the_earlier_input():
    # a arrives first on a slow slew, b later on a fast one
    event = {"a": (0, 1, 0.0, 0.4), "b": (0, 1, 0.1, 0.01)}
    loads = {"n1": 1.0, "y": 1.0}
    cells = {"nand": NAND, "inv": INV}
    late = prop.propagate(INSTANCES, cells, event, linear, 0.0, loads)[0]["n1"]
    assert late[3] == "u1/A" and late[1] == pytest.approx(0.0 + 0.01 + 0.2 + 0.02)
    both = [(0.23, 0.03, "u1/A"), (0.135, 0.03, "u1/B")]
    assert prop.select(both, 1.0)[2] == "u1/A"


def test_an_output_without_a_switching_input_holds():
    event = {"a": (1, 1, None, None), "b": (0, 0, None, None)}
    signal, end = prop.propagate(INSTANCES, {"nand": NAND, "inv": INV}, event, linear, 0.5, {"n1": 1.0, "y": 1.0})
    assert "y" not in signal and end["y"] == 0


def test_a_loop_fails():
    loop = [{"cell": "inv", "name": "u1", "pins": {"A": "y", "Y": "n1"}},
            {"cell": "inv", "name": "u2", "pins": {"A": "n1", "Y": "y"}}]
    with pytest.raises(prop.PropagationError, match="loop"):
        prop.order(loop, {"inv": "Y"})


# NETLIST

def test_a_garbled_netlist_fails(tmp_path):
    path = tmp_path / "mapped.json"
    path.write_text("{ not json")
    with pytest.raises(prop.PropagationError, match="not a Yosys JSON netlist"):
        prop.read_json(path, {"nand"})
    with pytest.raises(prop.PropagationError, match="cannot be read"):
        prop.read_json(tmp_path / "missing.json", {"nand"})


def test_a_cell_without_a_model_fails(tmp_path):
    path = tmp_path / "mapped.json"
    path.write_text(json.dumps({"modules": {"top": {
        "attributes": {"top": "00000000000000000000000000000001"},
        "ports": {"a": {"direction": "input", "bits": [2]}, "y": {"direction": "output", "bits": [3]}},
        "cells": {"$abc$1": {"type": "xor", "connections": {"A": [2], "Y": [3]}}},
        "netnames": {"a": {"bits": [2]}, "y": {"bits": [3]}}}}}))
    with pytest.raises(prop.PropagationError, match="instance \\$abc\\$1 of xor, which has no model"):
        prop.read_json(path, {"nand"})
    module, ports, instances = prop.read_json(path, {"xor"})
    assert (module, ports) == ("top", [("input", "a"), ("output", "y")])
    assert instances == [{"cell": "xor", "name": "u0", "pins": {"A": "a", "Y": "y"}}]


def test_events_read_and_a_garbled_row_fails(tmp_path):
    path = tmp_path / "events.csv"
    path.write_text("event,input,start,end,arrival,slew\ne,a,0,1,0.1,0.05\ne,b,1,1,,\n")
    assert prop.read_events(path) == {"e": {"a": (0, 1, 0.1, 0.05), "b": (1, 1, None, None)}}
    path.write_text("event,input,start,end,arrival,slew\ne,a,0,2,0.1,0.05\n")
    with pytest.raises(prop.PropagationError, match="row 2"):
        prop.read_events(path)

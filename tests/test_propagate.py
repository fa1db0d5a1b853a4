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


def made_up(loads):
    """A made-up model: delay 10 ps + 0.5 of the input slew + 20 ps a unit of load, slew 30 ps a unit of load."""
    def timing(instance, pin, in_edge, edge, sides, slew, net, moving):
        return 0.01 + 0.5 * slew + 0.02 * loads[net], 0.03 * loads[net]
    return timing


def test_the_arithmetic_of_two_gates_against_a_hand_calculation():
    event = {"a": (0, 1, 0.1, 0.04), "b": (1, 1, None, None)}
    signal, end = prop.propagate(INSTANCES, {"nand": NAND, "inv": INV}, event, made_up({"n1": 2.0, "y": 1.0}), 0.5)
    # nand: 0.1 + 0.01 + 0.02 + 0.04 = 0.17, slew 0.06; inverter: 0.17 + 0.01 + 0.03 + 0.02 = 0.23, slew 0.03
    assert signal["n1"][:3] == ("fall", pytest.approx(0.17), pytest.approx(0.06))
    assert signal["y"][:3] == ("rise", pytest.approx(0.23), pytest.approx(0.03))
    assert end["y"] == 1


def test_k_sr_picks_the_slower_edge_from_the_earlier_input():
    # a arrives first on a slow slew, b later on a fast one
    event = {"a": (0, 1, 0.0, 0.4), "b": (0, 1, 0.1, 0.01)}
    cells = {"nand": NAND, "inv": INV}
    late = prop.propagate(INSTANCES, cells, event, made_up({"n1": 1.0, "y": 1.0}), 0.0)[0]["n1"]
    assert late[3] == "u1/A" and late[1] == pytest.approx(0.0 + 0.01 + 0.2 + 0.02)
    both = [(0.23, 0.03, "u1/A"), (0.135, 0.03, "u1/B")]
    assert prop.select(both, 1.0)[2] == "u1/A"


def test_an_output_without_a_switching_input_holds():
    event = {"a": (1, 1, None, None), "b": (0, 0, None, None)}
    signal, end = prop.propagate(INSTANCES, {"nand": NAND, "inv": INV}, event, made_up({"n1": 1.0, "y": 1.0}), 0.5)
    assert "y" not in signal and end["y"] == 0


def test_a_loop_fails():
    loop = [{"cell": "inv", "name": "u1", "pins": {"A": "y", "Y": "n1"}},
            {"cell": "inv", "name": "u2", "pins": {"A": "n1", "Y": "y"}}]
    with pytest.raises(prop.PropagationError, match="loop"):
        prop.order(loop, {"inv": "Y"})


# GALE'S MODELS BETWEEN THE TWO ACTIVE LOADS

C_IN, SIZE = 0.002, 2.0         # pF a size unit, and every made-up cell's size


def constant(value):
    """A surface whose every region is the constant value (one term with zero exponents)."""
    from gale import regions as rg

    bounds_s, bounds_h = rg.tile_bounds("4x4")
    regions = [{"i": i, "j": j, "box": [], "params": [[value, 0.0, 0.0, 0.0]], "terms": 1, "worst_ratio": 0.0,
                "pruned": None} for i, j in rg.regions("4x4")]
    return {"lattice": "4x4", "shift": 0.0, "bounds_slew": bounds_s, "bounds_logh": bounds_h, "regions": regions}


def made_up_models(values, pin_cap=0.004):
    """Models of an inverter 'inv' and a two-input nand 'nand' (one vector each pin), both constant on each
    active load: values {load: (delay, slew)}. A pin's charge over swing is pin_cap pF."""
    models = prop.Models(None, "typ", "/nonexistent")
    for cell, pins in (("inv", {"A": {}}), ("nand", {"A": {"B": 1}, "B": {"A": 1}})):
        models.logic[cell] = {"outputs": ["Y"]}
        models.arcs[cell] = {"arcs": [{"input": pin, "timing_type": "combinational",
                                       "vectors": [{"sense": "negative_unate", "side": side}]}
                                      for pin, side in pins.items()]}
        models.model[cell] = {"drive_size": SIZE, "c_in": C_IN}
        models.caps[cell] = {pin: {"rise_capacitance": pin_cap, "fall_capacitance": pin_cap} for pin in pins}
        models.surfaces[cell] = {}
        for load, (delay, slew) in values.items():
            for pin in pins:
                for edge in ("rise", "fall"):
                    models.surfaces[cell][(pin, "combinational", 0, load, f"cell_{edge}")] = constant(delay)
                    models.surfaces[cell][(pin, "combinational", 0, load, f"{edge}_transition")] = constant(slew)
    return models


def receiver_chain(fanout):
    """nand u1 drives net n1 into inverter u2, whose output y is loaded by inverters worth fanout times its
    own size (a load ratio of fanout)."""
    count = 4
    loads = [{"cell": "inv", "name": f"l{k}", "pins": {"A": "y", "Y": f"o{k}"}} for k in range(count)]
    return INSTANCES + loads, fanout * C_IN * SIZE / count


def test_one_gate_between_the_active_loads_against_a_hand_calculation():
    models = made_up_models({"active": (0.030, 0.020), "active_fo1": (0.050, 0.040)})
    loaded, cap = receiver_chain(2.0)
    models.caps["inv"]["A"] = {"rise_capacitance": cap, "fall_capacitance": cap}
    models.attach(loaded)
    event = {"a": (0, 1, 0.1, 0.04), "b": (1, 1, None, None)}
    signal, _ = prop.propagate(INSTANCES, {"nand": NAND, "inv": INV}, event, models.timing, 0.0, loaded[2:])
    # u2 drives a load ratio of 2, so n1 stands log 2 / log 4 = 0.5 of the way from active_fo1 to active:
    # arrival 0.1 + 0.05 - 0.5 * 0.02 = 0.14, slew 0.04 - 0.5 * 0.02 = 0.03
    assert signal["n1"][:3] == ("fall", pytest.approx(0.14), pytest.approx(0.03))
    # y's receivers switch with no load of their own, a fanout under 1, taken at active_fo1 and counted
    assert signal["y"][1] == pytest.approx(0.14 + 0.05) and models.fanout_held == 4


@pytest.mark.parametrize("fanout, share, held", [(0.99, 0.0, 1), (1.0, 0.0, 0), (4.0, 1.0, 0), (4.01, 1.0, 1)])
def test_receiver_fanout_just_inside_and_past_each_end(fanout, share, held):
    models = made_up_models({"active": (0.030, 0.020), "active_fo1": (0.050, 0.040)})
    loaded, cap = receiver_chain(fanout)
    models.caps["inv"]["A"] = {"rise_capacitance": cap, "fall_capacitance": cap}
    models.attach(loaded)
    assert models.fanout_share("n1", {"n1", "y"}) == pytest.approx(share)
    assert models.fanout_held == held


def test_a_receiver_that_holds_stands_at_four_and_unequal_receivers_weigh_by_their_load():
    for reverse in (False, True):
        # u2's output holds and u3's switches into a load ratio of 1: shares 1 and 0, weighed 6 to 4 by pin load
        models = make_two_receivers(reverse)
        assert models.fanout_share("n1", {"n1", "z"}) == pytest.approx(0.6) and models.still == 1
        # u2's switches into a load ratio of 1 and u3's holds
        models = make_two_receivers(reverse)
        assert models.fanout_share("n1", {"n1", "y"}) == pytest.approx(0.4) and models.still == 1


def make_two_receivers(reverse):
    models = made_up_models({"active": (0.030, 0.020), "active_fo1": (0.050, 0.040)})
    instances = [{"cell": "nand", "name": "u1", "pins": {"A": "a", "B": "b", "Y": "n1"}},
                 {"cell": "nand", "name": "u2", "pins": {"A": "n1", "B": "c", "Y": "y"}},
                 {"cell": "inv", "name": "u3", "pins": {"A": "n1", "Y": "z"}},
                 {"cell": "inv", "name": "u4", "pins": {"A": "y", "Y": "o1"}},
                 {"cell": "inv", "name": "u5", "pins": {"A": "z", "Y": "o2"}}]
    if reverse:
        instances.reverse()
    models.caps["nand"]["A"] = {"rise_capacitance": 0.006, "fall_capacitance": 0.006}
    models.caps["inv"]["A"] = {"rise_capacitance": C_IN * SIZE, "fall_capacitance": C_IN * SIZE}
    models.attach(instances)
    return models


def test_a_model_off_one_active_load_fails():
    models = made_up_models({"active": (0.030, 0.020)})
    loaded, cap = receiver_chain(2.0)
    models.attach(loaded)
    event = {"a": (0, 1, 0.1, 0.04), "b": (1, 1, None, None)}
    with pytest.raises(prop.PropagationError, match="on both active loads"):
        prop.propagate(INSTANCES, {"nand": NAND, "inv": INV}, event, models.timing, 0.0, loaded[2:])


def test_a_net_that_drives_nothing_fails():
    models = made_up_models({"active": (0.030, 0.020), "active_fo1": (0.050, 0.040)})
    models.attach(INSTANCES)
    event = {"a": (0, 1, 0.1, 0.04), "b": (1, 1, None, None)}
    with pytest.raises(prop.PropagationError, match="drives no input"):
        prop.propagate(INSTANCES, {"nand": NAND, "inv": INV}, event, models.timing, 0.0)


# COMPARISON

def row(spice, arrivals, critical=True, sta=None):
    return {"design": "d", "event": "e", "output": "y", "edge": "rise", "critical": critical, "spice": (spice, 0.05),
            "sta": (spice if sta is None else sta, 0.05),
            "gale": {ksr: (value, 0.05) for ksr, value in zip(prop.KSR, arrivals)}}


def test_the_path_bound_just_inside_and_past_at_any_k_sr():
    assert prop.bound_failures([row(1.0, (1.0999, 0.9001, 1.0))]) == []
    failed = prop.bound_failures([row(1.0, (1.0, 0.8999, 1.0))])
    assert len(failed) == 1 and "k_sr 0.5 -10.0 %" in failed[0]
    assert len(prop.bound_failures([row(1.0, (1.1001, 1.1001, 1.1001))])) == 3
    # the stated events are reported, not bound
    assert prop.bound_failures([row(1.0, (3.0, 3.0, 3.0), critical=False, sta=3.0)]) == []


def test_the_path_bound_holds_opensta_just_inside_and_past_on_both_sides():
    assert prop.bound_failures([row(1.0, (1.0, 1.0, 1.0), sta=1.0999), row(1.0, (1.0, 1.0, 1.0), sta=0.9001)]) == []
    failed = prop.bound_failures([row(1.0, (1.0, 1.0, 1.0), sta=0.8999), row(1.0, (1.0, 1.0, 1.0), sta=1.1001)])
    assert len(failed) == 2 and "OpenSTA -10.0 %" in failed[0] and "OpenSTA +10.0 %" in failed[1]


def test_summary_worst_and_mean_in_both_orders():
    rows = [row(1.0, (1.05, 1.05, 1.05)), row(2.0, (1.8, 1.8, 1.9))]
    for order in (rows, rows[::-1]):
        figures = prop.summary(order, True)
        assert figures[0.0] == (pytest.approx(10.0), pytest.approx(7.5))
        assert figures[1.0] == (pytest.approx(5.0), pytest.approx(5.0))
    assert prop.summary(rows, False)[0.0] is None


def test_a_buffer_is_told_from_an_inverter():
    assert prop.is_buffer({"inputs": ["A"], "outputs": ["X"], "functions": {"X": "A"}})
    assert not prop.is_buffer({"inputs": ["A"], "outputs": ["Y"], "functions": {"Y": "!A"}})
    assert not prop.is_buffer({"inputs": ["A", "B"], "outputs": ["X"], "functions": {"X": "A"}})


# OPENSTA LOGS

CRITICAL_LOG = """GALE CRITICAL y rise
   0.1000    0.0000    0.0000 v a (in)
   0.0500    0.0400    0.0400 ^ y (out)
GALE END
GALE CRITICAL y fall
   0.1000    0.0000    0.0000 ^ b (in)
   0.0500    0.0300    0.0300 v y (out)
GALE END
"""

EVENT_LOG = """GALE EVENT y
   0.1000    0.0000    0.0000 v a (in)
   0.0520    0.0400    0.0400 ^ y (out)
                       0.0400   data arrival time
GALE END
"""


def test_critical_paths_read_and_a_missing_or_garbled_one_fails():
    assert prop.parse_critical(CRITICAL_LOG, ["y"]) == {("y", "rise"): ("a", "fall"), ("y", "fall"): ("b", "rise")}
    with pytest.raises(prop.PropagationError, match="no critical path to z rise, z fall"):
        prop.parse_critical(CRITICAL_LOG, ["y", "z"])
    with pytest.raises(prop.PropagationError, match="no path to y fall"):
        prop.parse_critical(CRITICAL_LOG.replace("b (in)", "b"), ["y"])


def test_event_reports_read_in_the_library_unit_and_a_missing_or_garbled_one_fails():
    # a library in ps: 40 ps of arrival and 52 ps of slew are 0.04 and 0.052 ns
    log = EVENT_LOG.replace("0.0400", "40.0000").replace("0.0520", "52.0000")
    assert prop.parse_events(log, ["y"], 0.001) == {"y": (pytest.approx(0.04), pytest.approx(0.052))}
    with pytest.raises(prop.PropagationError, match="no report of z"):
        prop.parse_events(EVENT_LOG, ["y", "z"], 1.0)
    with pytest.raises(prop.PropagationError, match="no arrival or no slew"):
        prop.parse_events(EVENT_LOG.replace("data arrival time", "arrival"), ["y"], 1.0)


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
    for text in ("event,input,start,end,arrival,slew\ne,a,0,2,0.1,0.05\n",
                 "event,input,start,end,arrival,slew\ne,a,0,1,0.1,0\n",
                 "event,input,start,end,arrival,slew\ne,a,0,1,,0.05\n",
                 "event,input,start,end,arrival\ne,a,0,1,0.1\n"):
        path.write_text(text)
        with pytest.raises(prop.PropagationError, match="row 2"):
            prop.read_events(path)
    path.write_text("event,input,start,end,arrival,slew\n")
    with pytest.raises(prop.PropagationError, match="no events"):
        prop.read_events(path)

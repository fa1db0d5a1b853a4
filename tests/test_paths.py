import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from gale import liberty, paths
from gale.kit import open_kit, read_header

PATHS = [{"number": 0, "input": "a", "edge": "rise", "output": "y", "sides": {"b": 1}, "output_edge": "fall"},
         {"number": 1, "input": "b", "edge": "rise", "output": "y", "sides": {"a": 1}, "output_edge": "fall"}]


def report(number, arrival, edge="v"):
    return (f"GALE PATH {number}\nStartpoint: a\n   0.0100    0.1000 {edge} y (out)\n"
            f"                                 {arrival}   data arrival time\nGALE END {number}\n")


def test_judge_and_worst_in_both_orders():
    sta = {0: (0.105, "fall", ""), 1: (0.13, "fall", "")}
    spice = {0: (0.1, True), 1: (0.1, True)}
    rows = paths.judge(PATHS, sta, spice)
    assert [row[4] for row in rows] == [None, "+30.0 % against the 10 % bound"]
    assert paths.worst(rows)[0] == paths.worst(rows[::-1])[0] == "b rise to y fall"


def test_judge_just_inside_and_past_the_bound():
    spice = {0: (0.1, True), 1: (0.1, True)}
    rows = paths.judge(PATHS, {0: (0.1099, "fall", ""), 1: (0.1101, "fall", "")}, spice)
    assert rows[0][4] is None and rows[1][4].startswith("+10.1 %")


def test_judge_wrong_edge_and_missing_path():
    rows = paths.judge(PATHS, {0: (0.1, "rise", "")}, {0: (0.1, True), 1: (0.1, True)})
    assert rows[0][4] == "OpenSTA reports the output rise"
    assert rows[1][4] == "OpenSTA does not report this path"


def test_parse_sta_reads_each_section():
    log = report(0, "0.1050") + report(1, "0.2000", "^") + "GALE SDF\nGALE DONE\n"
    found = paths.parse_sta(log, PATHS)
    assert found[0][:2] == (0.105, "fall") and found[1][:2] == (0.2, "rise")


def test_parse_sta_without_arrival_leaves_the_path_out():
    log = "GALE PATH 0\nNo paths found.\nGALE END 0\n" + report(1, "0.2") + "GALE SDF\nGALE DONE\n"
    assert set(paths.parse_sta(log, PATHS)) == {1}


def test_parse_sta_unfinished_run_fails():
    with pytest.raises(paths.PathError, match="did not finish"):
        paths.parse_sta(report(0, "0.1"), PATHS)


def test_sdf_section():
    assert paths.sdf_warnings("GALE SDF\nGALE DONE\n") == []
    assert paths.sdf_warnings("GALE SDF\nWarning: 12 sdf line\nGALE DONE\n") == ["Warning: 12 sdf line"]
    with pytest.raises(paths.PathError, match="no SDF section"):
        paths.sdf_warnings("GALE DONE\n")


def test_read_mapped_refuses_garbled(tmp_path):
    path = tmp_path / "mapped.v"
    with pytest.raises(paths.PathError, match="missing"):
        paths.read_mapped(path, {"sg13g2_inv_1"})
    path.write_text("module m(a, y);\n  input a;\n  output y;\n  assign y = a;\nendmodule\n")
    with pytest.raises(paths.PathError, match="no cell instances"):
        paths.read_mapped(path, {"sg13g2_inv_1"})


def test_find_paths_of_a_nand():
    table = {(a, b): {"y": 1 - (a & b)} for a in (0, 1) for b in (0, 1)}
    found = paths.find_paths(table, ["a", "b"], ["y"])
    assert [(p["input"], p["edge"], p["sides"], p["output_edge"]) for p in found] == [
        ("a", "rise", {"b": 1}, "fall"), ("a", "fall", {"b": 1}, "rise"),
        ("b", "rise", {"a": 1}, "fall"), ("b", "fall", {"a": 1}, "rise")]


BUS = [{"cell": "tri", "name": "u1", "pins": {"A": "a1", "E": "e1", "Z": "bus"}},
       {"cell": "tri", "name": "u2", "pins": {"A": "a2", "E": "e2", "Z": "bus"}}]
TRI = {"tri": ("Z", "A", "E")}      # Z = A, floating while E is high


def test_bus_takes_the_driver_that_drives_it():
    table = paths.logic_of(BUS, TRI, ["a1", "a2", "e1", "e2"], ["bus"])
    assert table[(1, 0, 0, 1)]["bus"] == 1 and table[(0, 1, 1, 0)]["bus"] == 1
    assert table[(1, 0, 1, 1)]["bus"] == paths.FLOAT
    assert table[(1, 0, 0, 0)]["bus"] == paths.CONFLICT
    assert table[(1, 1, 0, 0)]["bus"] == 1


def test_enable_paths_start_at_the_opposite_rail():
    table = paths.logic_of(BUS, TRI, ["a1", "a2", "e1", "e2"], ["bus"])
    found = paths.find_paths(table, ["a1", "a2", "e1", "e2"], ["bus"])
    summary = [(p["input"], p["edge"], p["output_edge"], p["start"], p["kind"], p["sides"]) for p in found]
    assert summary[:2] == [("a1", "rise", "rise", 0, "combinational", {"a2": 0, "e1": 0, "e2": 1}),
                           ("a1", "fall", "fall", 1, "combinational", {"a2": 0, "e1": 0, "e2": 1})]
    enables = [row for row in summary if row[0] == "e1"]
    assert enables == [("e1", "fall", "fall", 1, "enable", {"a1": 0, "a2": 0, "e2": 1}),
                       ("e1", "fall", "rise", 0, "enable", {"a1": 1, "a2": 0, "e2": 1})]
    # no path takes the bus to Z, and no path is timed while both drivers drive it
    assert all(row[5].get("e1", 0) + row[5].get("e2", 0) >= 1 or row[0] in ("e1", "e2") for row in summary)
    assert len(found) == 8
    every = paths.find_paths(table, ["a1", "a2", "e1", "e2"], ["bus"], every=True)
    assert [p["sides"] for p in every if p["input"] == "e1"] == [
        {"a1": 0, "a2": 0, "e2": 1}, {"a1": 0, "a2": 1, "e2": 1}, {"a1": 1, "a2": 0, "e2": 1}, {"a1": 1, "a2": 1, "e2": 1}]
    assert len(every) == 16


def test_find_paths_takes_every_sensitising_side_vector():
    # y = a & (b | c): a moves y under three of the four levels of b and c
    table = {(a, b, c): {"y": a & (b | c)} for a in (0, 1) for b in (0, 1) for c in (0, 1)}
    found = paths.find_paths(table, ["a", "b", "c"], ["y"], every=True)
    assert [(p["edge"], p["sides"]) for p in paths.find_paths(table, ["a", "b", "c"], ["y"]) if p["input"] == "a"] == [
        ("rise", {"b": 0, "c": 1}), ("fall", {"b": 0, "c": 1})]
    assert [(p["edge"], p["sides"]) for p in found if p["input"] == "a"] == [
        ("rise", {"b": 0, "c": 1}), ("fall", {"b": 0, "c": 1}), ("rise", {"b": 1, "c": 0}),
        ("fall", {"b": 1, "c": 0}), ("rise", {"b": 1, "c": 1}), ("fall", {"b": 1, "c": 1})]
    assert [p["sides"] for p in found if p["input"] == "b" and p["edge"] == "rise"] == [{"a": 1, "c": 0}]


def test_a_driven_netlist_feeds_every_input_pin_through_its_driver(tmp_path):
    path = tmp_path / "adder_mapped.v"
    path.write_text("module adder(a, b, y);\n  input [1:0] a;\n  input b;\n  output y;\n"
                    "  sg13g2_nand2_1 _1_ (\n    .A(a[0]),\n    .B(b),\n    .Y(n)\n  );\n"
                    "  sg13g2_nand2_1 _2_ (\n    .A(n),\n    .B(a[1]),\n    .Y(y)\n  );\nendmodule\n")
    out = tmp_path / "adder_driven.v"
    assert paths.with_drivers(path, out, ["a[0]", "a[1]", "b"], "sg13g2_buf_1", ("A", "X")) == out
    module, ports, instances = paths.read_mapped(out, {"sg13g2_nand2_1", "sg13g2_buf_1"})
    assert module == "adder" and ports == [("input", "a[0]"), ("input", "a[1]"), ("input", "b"), ("output", "y")]
    pins = {i["name"]: i["pins"] for i in instances}
    assert pins["_1_"] == {"A": "gale_driven_a_0", "B": "gale_driven_b", "Y": "n"}
    assert pins["_2_"] == {"A": "n", "B": "gale_driven_a_1", "Y": "y"}
    assert [pins[f"gale_drive_{n}"] for n in range(3)] == [
        {"A": "a[0]", "X": "gale_driven_a_0"}, {"A": "a[1]", "X": "gale_driven_a_1"}, {"A": "b", "X": "gale_driven_b"}]
    (tmp_path / "nokit.v").write_text("garbled")
    with pytest.raises(paths.PathError, match="no port list"):
        paths.with_drivers(tmp_path / "nokit.v", out, ["a"], "sg13g2_buf_1", ("A", "X"))


def test_driven_designs_take_the_kit_driver():
    designs = {design["name"]: design for design in paths.designs(open_kit("asap7"))}
    assert designs["adder_driven"]["driver"] == "BUFx2_ASAP7_75t_R" and designs["adder_driven"]["module"] == "adder"
    assert paths.left_out(designs["decoder_driven"], {"OAI21xp5_ASAP7_75t_R"}) == ["BUFx2_ASAP7_75t_R"]
    assert paths.left_out(designs["decoder"], {"OAI21xp5_ASAP7_75t_R"}) == []


# ONE PATH AGAINST TABLE LOOKUPS

def test_one_path_equals_the_sum_of_table_lookups(tmp_path):
    """Two made-up inverters in a chain: OpenSTA's path delay must be the sum of bilinear lookups of our
    tables at the slews and loads that it reports."""
    index_1, index_2 = [0.02, 0.1, 0.4, 1.2], [0.002, 0.01, 0.05, 0.2]
    s, c = np.meshgrid(index_1, index_2, indexing="ij")
    tables = {"cell_rise": 0.01 + 0.3 * s + 4.0 * c + 0.5 * s * c, "rise_transition": 0.02 + 0.2 * s + 6.0 * c,
              "cell_fall": 0.012 + 0.25 * s + 3.0 * c + 0.4 * s * c, "fall_transition": 0.015 + 0.15 * s + 5.0 * c}
    # the file holds four significant digits and 0.1 ps at most, so the lookups start from the same numbers
    tables = {key: liberty.written_values(value, 1.0) for key, value in tables.items()}
    cell = {"cell": "case_inv", "area": 1.0, "templates": {"case_delay": {"index_1": index_1, "index_2": index_2}},
            "pins": [{"name": "A", "direction": "input", "capacitance": 0.003, "rise_capacitance": 0.003,
                      "fall_capacitance": 0.003},
                     {"name": "Y", "direction": "output", "function": "!A", "three_state": None,
                      "timing": [{"related_pin": "A", "timing_sense": "negative_unate",
                                  "timing_type": "combinational", "when": None, "sdf_cond": None,
                                  "template": dict.fromkeys(tables, "case_delay"),
                                  "tables": {k: v.tolist() for k, v in tables.items()}}]}]}
    header = read_header(open_kit(), "typ")
    (tmp_path / "case.lib").write_text(liberty.render_cell(cell, header, "case"))
    (tmp_path / "chain.v").write_text("module chain(a, y);\n  input a;\n  output y;\n  wire n;\n"
                                      "  case_inv u1 (.A(a), .Y(n));\n  case_inv u2 (.A(n), .Y(y));\nendmodule\n")
    (tmp_path / "chain.tcl").write_text(
        "read_liberty case.lib\nread_verilog chain.v\nlink_design chain\ncreate_clock -name v -period 10\n"
        "set_input_delay 0 -clock v [all_inputs]\nset_output_delay 0 -clock v [all_outputs]\n"
        "set_input_transition 0.3 [all_inputs]\nset_load 0.03 [get_ports y]\n"
        "report_checks -rise_from [get_ports a] -format full -digits 6 -fields {slew cap}\n")
    log = subprocess.run(["sta", "-no_init", "-exit", "chain.tcl"], cwd=tmp_path, capture_output=True, text=True,
                         check=True).stdout
    arrival = float(re.search(r"([\d.]+)\s+data arrival time", log).group(1))
    first = liberty.bilinear(tables["cell_fall"], index_1, index_2, 0.3, 0.003)
    slew = liberty.bilinear(tables["fall_transition"], index_1, index_2, 0.3, 0.003)
    second = liberty.bilinear(tables["cell_rise"], index_1, index_2, slew, 0.03)
    assert arrival == pytest.approx(float(first + second), abs=2e-6)


def test_each_kit_times_the_decoder_on_its_own_cells():
    from gale.kit import open_kit

    sky = open_kit("sky130hd")
    assert [design["name"] for design in paths.designs(sky)] == ["decoder", "adder", "decoder_driven", "adder_driven",
                                                               "light_load", "ebufn", "ebufn_bus", "light_bus_fast",
                                                               "light_bus", "a221oi"]
    assert paths.designs(sky)[0]["must_hold"] == [("sky130_fd_sc_hd__o21ai_1", "A1")]
    assert {design["load"] for design in paths.designs(sky)} == {"sky130_fd_sc_hd__inv_4", "sky130_fd_sc_hd__inv_1"}
    assert "sky130_fd_sc_hd__inv_4" in paths.library_cells(sky) and "sg13g2_inv_4" in paths.library_cells(open_kit())
    assert "OAI21xp5_ASAP7_75t_R" in paths.library_cells(open_kit("asap7"))


def test_a_netlist_takes_the_kit_names_of_its_cells(tmp_path):
    from gale.kit import open_kit

    out = paths.kit_netlist("tests/cases/light_load.v", tmp_path / "light_load.v", open_kit("sky130hd"))
    text = out.read_text()
    assert "sky130_fd_sc_hd__inv_8 " in text and "sky130_fd_sc_hd__inv_4 " in text and "sg13g2_" not in text


def test_a_mapped_netlist_is_read_by_the_kit_cells(tmp_path):
    path = tmp_path / "decoder_mapped.v"
    path.write_text("module decoder(a, y);\n  input a;\n  output y;\n"
                    "  sky130_fd_sc_hd__inv_1 _1_ (\n    .A(a),\n    .Y(y)\n  );\nendmodule\n")
    module, ports, instances = paths.read_mapped(path, {"sky130_fd_sc_hd__inv_1"})
    assert module == "decoder" and ports == [("input", "a"), ("output", "y")]
    assert instances == [{"cell": "sky130_fd_sc_hd__inv_1", "name": "_1_", "pins": {"A": "a", "Y": "y"}}]
    with pytest.raises(paths.PathError, match="no cell instances"):
        paths.read_mapped(path, {"sg13g2_inv_1"})


def test_a_design_whose_cell_the_library_left_out_is_named(tmp_path):
    design = [design for design in paths.designs(open_kit()) if design["name"] == "a221oi"][0]
    assert {pin for _, pin in design["must_hold"]} == {"A1", "A2", "B1", "B2", "C1"}
    library = tmp_path / "case.lib"
    library.write_text("library (case) {\n  cell (sg13g2_inv_1) {\n  }\n  cell (sg13g2_a221oi_1) {\n  }\n}\n")
    assert paths.library_cell_names(library) == {"sg13g2_inv_1", "sg13g2_a221oi_1"}
    assert paths.left_out(design, {"sg13g2_inv_1", "sg13g2_a221oi_1"}) == []
    assert paths.left_out(design, {"sg13g2_inv_1"}) == ["sg13g2_a221oi_1"]
    with pytest.raises(paths.PathError, match="nokit.lib is missing"):
        paths.library_cell_names(tmp_path / "nokit.lib")


def test_the_a221oi_design_switches_a1_and_c1_under_two_side_states_each():
    kit = open_kit()
    module, ports, instances = paths.read_mapped("tests/cases/a221oi.v", paths.library_cells(kit))
    inputs = [port for direction, port in ports if direction == "input"]
    outputs = [port for direction, port in ports if direction == "output"]
    functions = {cell: ("Y", function, None) for cell, function in
                 (("sg13g2_a221oi_1", "!((A1*A2)+(B1*B2)+C1)"), ("sg13g2_inv_1", "!A"))}
    found = paths.find_paths(paths.logic_of(instances, functions, inputs, outputs), inputs, outputs)
    for pin in ("a1", "c1"):
        sides = {tuple(sorted(path["sides"].items())) for path in found if path["input"] == pin}
        states = set()
        for side in sides:
            levels = dict(side)
            for output, inverted in (("y0", False), ("y1", True)):
                if any(path["input"] == pin and path["output"] == output and dict(path["sides"]) == levels
                       for path in found):
                    states.add((levels.get("a2"), 1 - levels["b1"] if inverted else levels["b1"], levels["b2"]))
        assert len(states) >= 2, (pin, states)


def test_a_kit_cell_without_a_pin_of_the_netlist_is_named():
    asap7 = [design for design in paths.designs(open_kit("asap7")) if design["name"] == "a221oi"][0]
    assert paths.absent_pins(open_kit("asap7"), asap7) == ["AOI221xp5_ASAP7_75t_R has no pin C1"]
    ihp = [design for design in paths.designs(open_kit()) if design["name"] == "a221oi"][0]
    assert paths.absent_pins(open_kit(), ihp) == []


# THE PATHS SCRIPT

@pytest.mark.parametrize("unit, written", [(1.0, "set input_slew 0.0264"), (0.001, "set input_slew 26.4")])
def test_the_paths_list_writes_the_slew_in_the_library_unit(unit, written):
    # ASAP7's library counts in ps, where a product in place of the quotient would write 2.64e-05
    one = {"number": 0, "input": "a", "edge": "rise", "output": "y", "output_edge": "fall", "sides": {"b": 1}}
    text = paths.paths_tcl("pair", [one], 0.0264, unit, ["a", "b"])
    assert written in text.splitlines()
    assert "    {0 {a} rise {y} fall {{b} 1} {}}" in text.splitlines()
    held = paths.paths_tcl("pair", [{**one, "held": ["u1/B", "u2/A"]}], 0.0264, unit, ["a", "b"])
    assert "    {0 {a} rise {y} fall {{b} 1} {{u1/B} {u2/A}}}" in held.splitlines()


@pytest.mark.parametrize("inputs", [["a", "b", "c"], ["c", "b", "a"]])
def test_an_input_neither_switching_nor_held_stops_the_path(inputs):
    one = {"number": 3, "input": "a", "edge": "fall", "output": "y", "output_edge": "rise", "sides": {"b": 1}}
    with pytest.raises(paths.PathError, match="pair path 3: input c is neither switching nor held"):
        paths.paths_tcl("pair", [one], 0.1, 1.0, inputs)


def nand_case():
    index_1, index_2 = [0.02, 0.1, 0.4, 1.2], [0.002, 0.01, 0.05, 0.2]
    s, c = np.meshgrid(index_1, index_2, indexing="ij")
    # B's arc is half as slow as A's, and A's output slew at a held input's 0 transition is still larger than
    # B's at the path's slew, so a held A arc would show in the output slew
    tables = {"cell_rise": 0.01 + 0.3 * s + 4.0 * c + 0.5 * s * c, "rise_transition": 0.08 + 0.2 * s + 6.0 * c,
              "cell_fall": 0.015 + 0.2 * s + 3.0 * c + 0.4 * s * c, "fall_transition": 0.08 + 0.15 * s + 5.0 * c}
    tables = {key: liberty.written_values(value, 1.0) for key, value in tables.items()}
    timing = [{"related_pin": pin, "timing_sense": "negative_unate", "timing_type": "combinational", "when": None,
               "sdf_cond": None, "template": dict.fromkeys(tables, "case_grid"),
               "tables": {key: (value * scale).tolist() for key, value in tables.items()}}
              for pin, scale in (("A", 1.0), ("B", 0.5))]
    cell = {"cell": "case_nand2", "area": 1.0, "templates": {"case_grid": {"index_1": index_1, "index_2": index_2}},
            "pins": [{"name": pin, "direction": "input", "capacitance": 0.003, "rise_capacitance": 0.003,
                      "fall_capacitance": 0.003} for pin in ("A", "B")]
            + [{"name": "Y", "direction": "output", "function": "!(A&B)", "three_state": None, "timing": timing}]}
    return cell, index_1, index_2, tables


@pytest.mark.parametrize("ports", [("a", "b"), ("b", "a")])
def test_the_script_gives_the_switching_input_alone_its_own_edge_and_slew(tmp_path, ports):
    cell, index_1, index_2, tables = nand_case()
    header = read_header(open_kit(), "typ")
    (tmp_path / "case.lib").write_text(liberty.render_cell(cell, header, "case"))
    (tmp_path / "top.v").write_text(f"module pair({ports[0]}, {ports[1]}, y);\n  input {ports[0]};\n  input {ports[1]};\n"
                                    "  output y;\n  case_nand2 u1 (.A(a), .B(b), .Y(y));\nendmodule\n")
    found = [{"number": number, "input": pin, "edge": edge, "output": "y",
              "output_edge": "fall" if edge == "rise" else "rise", "sides": {other: 1}}
             for number, (pin, other, edge) in enumerate([(ports[0], ports[1], "rise"), (ports[0], ports[1], "fall"),
                                                          (ports[1], ports[0], "fall"), (ports[1], ports[0], "rise")])]
    functions = {"case_nand2": ("Y", "!(A&B)", None)}
    instances = [{"cell": "case_nand2", "name": "u1", "pins": {"A": "a", "B": "b", "Y": "y"}}]
    found = [{**path, "held": paths.held_pins(instances, functions, path)} for path in found]
    assert [path["held"] for path in found] == [[f"u1/{ports[1].upper()}"]] * 2 + [[f"u1/{ports[0].upper()}"]] * 2
    (tmp_path / "paths.tcl").write_text(paths.paths_tcl("pair", found, 0.3, 1.0, list(ports)))
    log = paths.run_sta(Path.cwd(), tmp_path, tmp_path / "case.lib")
    sta = paths.parse_sta(log, found)
    for path in found:
        arrival, output_edge, body = sta[path["number"]]
        mark = "^" if path["edge"] == "rise" else "v"
        port = re.search(rf"^\s*[\d.]+\s+([\d.]+)\s+[\d.]+\s+[\d.]+\s+([\^v])\s+{path['input']} \(in\)", body, re.M)
        assert port and port.group(2) == mark and float(port.group(1)) == pytest.approx(0.3)
        assert output_edge == path["output_edge"]
        table = "cell_fall" if path["edge"] == "rise" else "cell_rise"
        scale = 1.0 if path["input"] == "a" else 0.5
        expected = liberty.bilinear(tables[table] * scale, index_1, index_2, 0.3, 0.0)
        assert arrival == pytest.approx(float(expected), abs=2e-4)
        # the output slew is the switching arc's own, though the held pin's arc would give a larger one
        transition = "fall_transition" if path["edge"] == "rise" else "rise_transition"
        own = liberty.bilinear(tables[transition] * scale, index_1, index_2, 0.3, 0.0)
        slew = re.search(r"^\s*[\d.]+\s+([\d.]+)\s+[\d.]+\s+[\d.]+\s+[\^v]\s+u1/Y ", body, re.M)
        assert float(slew.group(1)) == pytest.approx(float(own), abs=2e-4)


def test_held_pins_leave_out_the_switching_pin_and_a_three_state_enable():
    functions = {"case_nand2": ("Y", "!(A&B)", None), "case_ebuf": ("Z", "A", "TE_B")}
    instances = [{"cell": "case_nand2", "name": "u1", "pins": {"A": "a", "B": "b", "Y": "n"}},
                 {"cell": "case_ebuf", "name": "u2", "pins": {"A": "n", "TE_B": "t", "Z": "z"}},
                 {"cell": "case_nand2", "name": "gale_load_z", "pins": {"A": "z", "B": "z", "Y": "w"}}]
    path = {"input": "a", "sides": {"b": 1, "t": 0}}
    assert paths.held_pins(instances, functions, path) == ["u1/B"]
    assert paths.held_pins(instances, functions, {"input": "b", "sides": {"a": 1, "t": 0}}) == ["u1/A"]


def test_a_handed_over_path_follows_each_enable_path():
    table = paths.logic_of(BUS, TRI, ["a1", "a2", "e1", "e2"], ["bus"])
    found = paths.switching_only(paths.find_paths(table, ["a1", "a2", "e1", "e2"], ["bus"], every=True), ["e2"])
    assert [p["number"] for p in found] == [0, 1, 2, 3] and {p["input"] for p in found} == {"e2"}
    handed = paths.with_handovers(found, table, ["a1", "a2", "e1", "e2"], "e1", "a1")
    assert [p["number"] for p in handed] == list(range(8))
    # u1 held the bus at the path's start: enabled (e1 low) with a1 at that level
    assert [(p["sides"]["a1"], p["output_edge"], p.get("before")) for p in handed] == [
        (0, "fall", None), (0, "fall", {"e1": 0, "a1": 1}), (0, "rise", None), (0, "rise", {"e1": 0, "a1": 0}),
        (1, "fall", None), (1, "fall", {"e1": 0, "a1": 1}), (1, "rise", None), (1, "rise", {"e1": 0, "a1": 0})]


def test_a_handover_that_cannot_hold_the_start_level_fails():
    table = paths.logic_of(BUS, TRI, ["a1", "a2", "e1", "e2"], ["bus"])
    found = paths.switching_only(paths.find_paths(table, ["a1", "a2", "e1", "e2"], ["bus"], every=True), ["e2"])
    # a2 is the enabled driver's own data pin, so with e1 low u1 still sets the bus from a1
    with pytest.raises(paths.PathError, match="cannot drive bus"):
        paths.with_handovers(found, table, ["a1", "a2", "e1", "e2"], "e1", "a2")
    unheld = [{**found[0], "sides": {k: v for k, v in found[0]["sides"].items() if k != "e1"}}]
    with pytest.raises(paths.PathError, match="handover pin e1 is not held"):
        paths.with_handovers(unheld, table, ["a1", "a2", "e1", "e2"], "e1", "a1")


def test_the_handover_deck_turns_the_other_driver_off_before_the_path(monkeypatch, tmp_path):
    kit = open_kit()
    header = read_header(kit, "typ")
    decks = []
    monkeypatch.setattr(paths.benchmod, "cached_run",
                        lambda deck, *args: decks.append(deck) or [(float(n), 5e-11, 0.0)
                                                                    for n in range(deck.count("* path "))])
    instances = [{"cell": "sg13g2_ebufn_2", "name": name, "pins": {"A": a, "TE_B": e, "Z": "bus"}}
                 for name, a, e in (("u1", "a1", "e1"), ("u2", "a2", "e2"))]
    path = {"number": 0, "input": "e2", "edge": "fall", "output": "bus", "output_edge": "fall", "start": 1,
            "sides": {"a1": 0, "a2": 0, "e1": 1}}
    inputs = ["a1", "a2", "e1", "e2"]
    handover = {"enable": "e1", "data": "a1"}
    paths.spice_paths(kit, "typ", header, inputs, instances, [path, {**path, "number": 1, "before": {"e1": 0, "a1": 1}}],
                      tmp_path, 0.02, ["bus"], handover=handover)
    deck = decks[0]
    assert "t1=0.4n" in deck
    assert "V_e1 e1 0 PWL(0 {pre_e1} 0.1n {pre_e1} 0.15n {lo_e1} {t1}" in deck
    assert "V_a1 a1 0 PWL(0 {pre_a1} 0.2n {pre_a1} 0.25n {lo_a1} {t1}" in deck
    settled, handed = deck.split("* path 0")[1].split("* path 1")
    vdd = header["voltage"]
    assert f"alterparam pre_e1 = {vdd!r}" in settled and "alterparam pre_a1 = 0.0" in settled
    assert "alterparam pre_e1 = 0.0" in handed and f"alterparam pre_a1 = {vdd!r}" in handed
    # a design without a handover keeps the deck that it had
    paths.spice_paths(kit, "typ", header, inputs, instances, [path], tmp_path, 0.02, ["bus"])
    assert "t1=0.1n" in decks[1] and "pre_" not in decks[1]

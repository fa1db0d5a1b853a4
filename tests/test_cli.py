import dataclasses
import json
import os
from pathlib import Path

import numpy as np
import pytest

from gale import cellview, cli, flow
from gale.bench import ratio_axis
from gale.arcs import discover
from gale.kit import open_kit
from gale.logic import derive
from gale.netlist import read_subckt

CASES = Path(__file__).parent / "cases"


@pytest.fixture(autouse=True)
def kit_env(monkeypatch):
    """gale main sets GALE_KIT for its workers; the first kit stands here, and the test's own value is undone."""
    monkeypatch.setenv("GALE_KIT", "ihp-sg13g2")


@pytest.mark.parametrize("value", ["0", "-2", "two", "1.5", ""])
def test_garbled_worker_count_fails(monkeypatch, value):
    monkeypatch.setenv("GALE_JOBS", value)
    with pytest.raises(flow.FlowError, match="GALE_JOBS"):
        flow.worker_count()


def test_worker_count(monkeypatch):
    monkeypatch.setenv("GALE_JOBS", "3")
    assert flow.worker_count() == 3
    monkeypatch.delenv("GALE_JOBS")
    assert flow.worker_count() == len(os.sched_getaffinity(0))


def test_costliest_bench_job_first():
    kit = open_kit()
    jobs = [(cell, job) for cell in ("sg13g2_inv_1", "sg13g2_a221oi_1") for job in ("checks", "capacitor", "active")]
    axes = {load: ratio_axis(load, 0.5) for load in ("capacitor", "active")}
    costs = {item: flow.job_cost(kit, *item, axes) for item in jobs}
    order = sorted(jobs, key=lambda item: -costs[item])
    assert order[:2] == [("sg13g2_a221oi_1", "active"), ("sg13g2_a221oi_1", "capacitor")]
    assert costs[("sg13g2_inv_1", "active")] > costs[("sg13g2_inv_1", "capacitor")]


def caps(values):
    return {cell: {"pins": {pin: {"rise_capacitance": rise, "fall_capacitance": fall}
                            for pin, (rise, fall) in pins.items()},
                   "delay_equivalent": {pin: {"rise_capacitance": rise, "fall_capacitance": fall}
                                        for pin, (rise, fall) in pins.items()}} for cell, pins in values.items()}


# LIGHTEST PIN

NAMED = 0.001922    # sg13g2_buf_1 A, the pin that kits/ihp-sg13g2.toml names


def test_a_pin_lighter_than_the_named_one_fails_in_both_orders():
    data = {"sg13g2_inv_1": {"A": (0.00271, 0.00261)}, "sg13g2_nand2_1": {"A": (0.00195, 0.0019219)},
            "sg13g2_nor2_1": {"A": (0.00193, 0.0019215), "B": (0.00201, 0.00199)}}
    for order in (data, dict(reversed(list(data.items())))):
        with pytest.raises(flow.FlowError, match=r"sg13g2_nor2_1 pin A \(1.9215 fF\) is lighter than sg13g2_buf_1 "
                                                 r"pin A \(1.922 fF\)"):
            flow.check_lightest(open_kit(), caps(order), NAMED)


def test_a_pin_as_light_as_the_named_one_passes():
    data = {"sg13g2_buf_1": {"A": (0.00195, NAMED)}, "sg13g2_inv_1": {"A": (NAMED, 0.00261)}}
    flow.check_lightest(open_kit(), caps(data), NAMED)


@pytest.mark.parametrize("kit", ["ihp-sg13g2", "sky130hd", "asap7"])
def test_each_kit_names_an_input_of_its_own(kit):
    opened = open_kit(kit)
    assert flow.named_pin(opened) == opened.lightest_pin


@pytest.mark.parametrize("named, message", [
    (("sg13g2_buf_1", "X"), "names sg13g2_buf_1 pin X as the lightest pin, but X is not an input of sg13g2_buf_1"),
    (("sg13g2_nokit_1", "A"), "names sg13g2_nokit_1 pin A as the lightest pin, but sg13g2_nokit_1 is not in the kit"),
])
def test_run_stops_on_a_bad_named_pin_before_any_simulation(capsys, monkeypatch, tmp_path, named, message):
    kit = dataclasses.replace(open_kit(), lightest_pin=named)
    monkeypatch.setenv("GALE_BUILD", str(tmp_path))
    monkeypatch.setattr(flow.kitmod, "open_kit", lambda name=None: kit)
    monkeypatch.setattr(flow, "ProcessPoolExecutor", lambda *args, **options: pytest.fail("the pool started"))
    monkeypatch.setattr(flow, "c_in_measures", lambda *args: pytest.fail("c_in was benched"))
    assert cli.main(["run", "--active", "", "sg13g2_nand2_1"]) == 1
    assert f"kits/ihp-sg13g2.toml {message}" in capsys.readouterr().err


def test_family_shares_its_lightest_axis():
    kit = open_kit()
    family = flow.FAMILIES["inverter"]
    axes = flow.training_axes(kit, family + ["sg13g2_nand2_1"], 0.00192, 0.0020077)
    # inv_8 (14.88 um) reaches 0.00192 / (14.88 um * 0.0020077 pF/um) = 0.0643, and 10^(-8/6) = 0.0464 is
    # the first capacitor step below it
    assert axes["sg13g2_inv_1"]["capacitor"][0] == pytest.approx(10 ** (-8 / 6))
    assert all(axes[cell] == axes["sg13g2_inv_8"] for cell in family)
    # nand2_1 (1.86 um) reaches 0.514, between 10^(-2/6) and 10^(-1/6), and between 10^(-4/12) and 10^(-3/12)
    assert axes["sg13g2_nand2_1"]["capacitor"][0] == pytest.approx(10 ** (-2 / 6))
    assert axes["sg13g2_nand2_1"]["active"][0] == pytest.approx(10 ** (-4 / 12))
    assert axes["sg13g2_nand2_1"]["capacitor"][-1] == pytest.approx(100)


# ACTIVE-LOAD SAMPLE

RUN = ["sg13g2_inv_1", "sg13g2_inv_2", "sg13g2_inv_4", "sg13g2_inv_8", "sg13g2_o21ai_1", "sg13g2_xnor2_1",
       "sg13g2_ebufn_2"]


def test_sample_reads_vectors_whole_cells_and_all():
    kit = open_kit()
    sample = flow.active_sample(kit, RUN, "sg13g2_o21ai_1:B1/1,A1/0,A2/0 sg13g2_ebufn_2")
    assert sample == {"sg13g2_o21ai_1": {("A1", 0), ("A2", 0), ("B1", 1)}, "sg13g2_ebufn_2": None}
    assert flow.active_sample(kit, RUN, "all") == {cell: None for cell in RUN}
    assert flow.active_sample(kit, RUN, "") == {}


def test_sample_names_a_cell_outside_the_kit_or_the_run():
    kit = open_kit()
    with pytest.raises(flow.FlowError, match="sg13g2_nokit_1 is named in the active-load sample but is not in the kit"):
        flow.active_sample(kit, RUN, "sg13g2_o21ai_1:A1/0,A2/0,B1/0 sg13g2_nokit_1:A/0")
    with pytest.raises(flow.FlowError, match="sg13g2_nand2_1 is named in the active-load sample but is not in this run"):
        flow.active_sample(kit, RUN, "sg13g2_nand2_1:A/0,B/0")
    with pytest.raises(flow.FlowError, match="sg13g2_ebufn_2 is named twice"):
        flow.active_sample(kit, RUN, "sg13g2_ebufn_2 sg13g2_ebufn_2:A/0")
    for garbled in ("sg13g2_o21ai_1:A1", "sg13g2_o21ai_1:A1/x", "sg13g2_o21ai_1:/0"):
        with pytest.raises(flow.FlowError, match="PIN/VECTOR was expected"):
            flow.active_sample(kit, RUN, garbled)


def test_sample_gives_a_family_one_choice():
    kit = open_kit()
    whole = " ".join(f"{cell}:A/0" for cell in flow.FAMILIES["inverter"])
    assert set(flow.active_sample(kit, RUN, whole)) == set(flow.FAMILIES["inverter"])
    for text in ("sg13g2_inv_1:A/0", "sg13g2_inv_1:A/0 sg13g2_inv_2 sg13g2_inv_4:A/0 sg13g2_inv_8:A/0"):
        with pytest.raises(flow.FlowError, match="fitted together"):
            flow.active_sample(kit, RUN, text)


@pytest.mark.parametrize("cell, sample, message", [
    ("sg13g2_o21ai_1", "sg13g2_o21ai_1:A1/0,B1/0", "sg13g2_o21ai_1: the vector subset leaves A2 negative_unate without"),
    ("sg13g2_o21ai_1", "sg13g2_o21ai_1:B1/0,A1/0", "sg13g2_o21ai_1: the vector subset leaves A2 negative_unate without"),
    ("sg13g2_xnor2_1", "sg13g2_xnor2_1:A/0,B/0,B/1", "leaves A positive_unate without a vector"),
    ("sg13g2_xnor2_1", "sg13g2_xnor2_1:B/1,B/0,A/0", "leaves A positive_unate without a vector"),
    ("sg13g2_xnor2_1", "sg13g2_nokit_1:A/0 sg13g2_xnor2_1", "sg13g2_nokit_1 is named in the active-load sample but"),
])
def test_run_stops_on_a_bad_sample_before_any_simulation(capsys, monkeypatch, tmp_path, cell, sample, message):
    monkeypatch.setenv("GALE_BUILD", str(tmp_path))
    monkeypatch.setattr(cli, "run_pool", lambda *args: pytest.fail("the run started"))
    assert cli.main(["run", "--active", sample, cell]) == 1
    assert message in capsys.readouterr().err


def test_not_built_lists_what_the_active_load_leaves_out():
    kit = open_kit()
    arcs = discover(derive(read_subckt(kit, "sg13g2_o21ai_1")))
    assert flow.not_built(arcs, None, True) == []
    left = flow.not_built(arcs, {("A1", 0), ("A2", 0), ("B1", 0)}, True)
    # each active load kind lists the groups it leaves out
    assert [(entry["load"], entry["input"], entry["vector"], entry["when"]) for entry in left] == [
        ("active", "B1", 1, "A1&!A2"), ("active", "B1", 2, "A1&A2"),
        ("active_fo1", "B1", 1, "A1&!A2"), ("active_fo1", "B1", 2, "A1&A2")]
    assert len(flow.not_built(arcs, None, False)) == 10
    ebufn = discover(derive(read_subckt(kit, "sg13g2_ebufn_2")))
    assert sorted((entry["input"], entry["timing_type"]) for entry in flow.not_built(ebufn, None, False)
                  if entry["load"] == "active") == [
        ("A", "combinational"), ("TE_B", "three_state_disable"), ("TE_B", "three_state_enable")]


def test_sample_narrows_the_job_cost():
    kit = open_kit()
    axes = {load: ratio_axis(load, 0.5) for load in ("capacitor", "active")}
    whole = flow.job_cost(kit, "sg13g2_o21ai_1", "active", axes)
    assert flow.job_cost(kit, "sg13g2_o21ai_1", "active", axes, {("A1", 0), ("A2", 0), ("B1", 0)}) == whole * 3 / 5


def case_arcs(counts):
    """Made-up arcs of one output with the given number of combinational vectors for each pin, in that order."""
    arcs = []
    for pin, count in counts:
        vectors = [{"side": {"S": number}, "sense": "positive_unate", "when": f"S{number}"} for number in range(count)]
        arcs.append({"output": "Y", "input": pin, "timing_type": "combinational", "timing_sense": "positive_unate",
                     "vectors": vectors})
    return {"cell": "case_split", "arcs": arcs}


@pytest.mark.parametrize("counts", [[("A", 7), ("B", 6)], [("B", 6), ("A", 7)]])
def test_a_cell_of_13_vectors_sweeps_each_pin_as_a_job(counts):
    parts = flow.sweep_parts(case_arcs(counts), "capacitor")
    assert list(parts) == [f"capacitor:{pin}" for pin, _ in counts]
    first = counts[0][0]
    for pin, count in counts:
        load, chosen, three_state = parts[f"capacitor:{pin}"]
        assert load == "capacitor" and chosen == {(pin, number) for number in range(count)}
        assert three_state == (pin == first)
    # the active-load sample narrows each part
    parts = flow.sweep_parts(case_arcs(counts), "active", {("A", 0), ("B", 5)})
    assert {name: part[1] for name, part in parts.items()} == {"active:A": {("A", 0)}, "active:B": {("B", 5)}}


@pytest.mark.parametrize("counts", [[("A", 7), ("B", 5)], [("B", 5), ("A", 7)]])
def test_a_cell_of_12_vectors_sweeps_as_one_job(counts):
    assert flow.sweep_parts(case_arcs(counts), "capacitor") == {"capacitor": ("capacitor", None, True)}
    assert flow.sweep_parts(case_arcs(counts), "active", {("A", 0), ("B", 1)}) == {
        "active": ("active", {("A", 0), ("B", 1)}, True)}


def test_mux4_1_sweeps_16_vectors_at_most_in_a_job():
    kit = open_kit()
    arcs = discover(derive(read_subckt(kit, "sg13g2_mux4_1")))
    parts = flow.sweep_parts(arcs, "active_fo1")
    assert {name: len(part[1]) for name, part in parts.items()} == {
        "active_fo1:A0": 8, "active_fo1:A1": 8, "active_fo1:A2": 8, "active_fo1:A3": 8, "active_fo1:S0": 16,
        "active_fo1:S1": 16}
    axes = {load: ratio_axis(load, 0.5) for load in ("capacitor", "active_fo1")}
    whole = flow.job_cost(kit, "sg13g2_mux4_1", "active_fo1", axes)
    assert flow.job_cost(kit, "sg13g2_mux4_1", "active_fo1", axes, parts["active_fo1:S0"][1], False) == whole / 4


def test_surfaces_fitted_in_parts_take_the_order_of_one_fit():
    rows = [{"output": "Y", "input": pin, "timing_type": "combinational", "vector": vector, "load": load}
            for load in ("capacitor", "active") for pin, vector in (("A", 0), ("A", 1), ("B", 0))]
    quantities = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
    whole = [{**{key: row[key] for key in ("output", "input", "timing_type", "vector", "load")}, "quantity": quantity}
             for row in rows for quantity in quantities]
    parts = ([s for s in whole if s["input"] == "B"][::-1] + [s for s in whole if s["input"] == "A"])
    assert flow.part_order(parts, rows) == whole
    assert flow.part_order(parts[::-1], rows) == whole


# JOB TIMES

def timeline(order):
    rows = {"pins": ("sg13g2_buf_1", "pins", 9.0, 9.0, None),
            "buf checks": ("sg13g2_buf_1", "checks", 20.0, 30.0, None),
            "buf capacitor": ("sg13g2_buf_1", "capacitor", 50.0, 60.0, None),
            "buf fit": ("sg13g2_buf_1", "fit", 10.0, 70.0, None),
            "buf liberty": ("sg13g2_buf_1", "liberty", 5.0, 75.0, None),
            "nand capacitor": ("sg13g2_nand2_1", "capacitor", 40.0, 50.0, None),
            "nand active": ("sg13g2_nand2_1", "active", 45.0, 55.0, None),
            "nand fit": ("sg13g2_nand2_1", "fit", 30.0, 85.0, None),
            "nand liberty": ("sg13g2_nand2_1", "liberty", 4.0, 90.0, None),
            "nand failed": ("sg13g2_nand2_1", "checks", None, 91.0, "BenchError: x")}
    return [rows[name] for name in order]


def test_job_seconds_by_kind():
    totals = flow.job_seconds(timeline(["pins", "buf capacitor", "nand capacitor", "nand failed", "nand active"]))
    assert totals == {"pins": 9.0, "capacitor": 90.0, "active": 45.0}


def test_longest_chain_in_both_orders():
    names = ["buf checks", "buf capacitor", "buf fit", "buf liberty", "nand capacitor", "nand active", "nand fit",
             "nand liberty"]
    groups = [["sg13g2_buf_1"], ["sg13g2_nand2_1"]]
    for order, group_order in ((names, groups), (names[::-1], groups[::-1])):
        chain = flow.longest_chain(timeline(order), group_order)
        # nand2_1: active 45 + fit 30 + Liberty 4 = 79 against buf_1's 50 + 10 + 5 = 65
        assert chain == (79.0, ["sg13g2_nand2_1"], "sg13g2_nand2_1 active", 45.0, 30.0, 4.0)


def split_timeline(order):
    rows = {"a sweep": ("case_mux", "capacitor:A", 40.0, 40.0, None),
            "a fit": ("case_mux", "fit:capacitor:A", 30.0, 70.0, None),
            "b sweep": ("case_mux", "capacitor:B", 50.0, 50.0, None),
            "b fit": ("case_mux", "fit:capacitor:B", 5.0, 55.0, None),
            "checks": ("case_mux", "checks", 60.0, 60.0, None),
            "liberty": ("case_mux", "liberty", 8.0, 80.0, None)}
    return [rows[name] for name in order]


@pytest.mark.parametrize("reverse", [False, True])
def test_longest_chain_of_a_split_cell_follows_each_part_with_its_own_fit(reverse):
    order = ["a sweep", "a fit", "b sweep", "b fit", "checks", "liberty"]
    entries = split_timeline(order[::-1] if reverse else order)
    # A: 40 + 30 = 70 against B's 50 + 5 and the checks' 60; then the Liberty's 8
    assert flow.longest_chain(entries, [["case_mux"]]) == (78.0, ["case_mux"], "case_mux capacitor:A", 40.0, 30.0, 8.0)
    assert flow.job_seconds(entries) == {"capacitor": 90.0, "fit": 35.0, "checks": 60.0, "liberty": 8.0}


def test_longest_chain_needs_a_whole_chain():
    with pytest.raises(flow.FlowError, match="no fit group"):
        flow.longest_chain(timeline(["buf capacitor", "buf liberty"]), [["sg13g2_buf_1"]])


# PENDING LIST

def test_pending_keys_and_the_cells_left_out(tmp_path, monkeypatch):
    monkeypatch.setattr(flow, "PENDING", tmp_path / "pending")
    with pytest.raises(flow.FlowError, match="pending is missing"):
        flow.pending_keys()
    (tmp_path / "pending").write_text("# key, then the reason\n\n"
                                      "gale:liberty:sg13g2_a221oi_1/typ/present   left out\n"
                                      "gale:liberty:sg13g2_mux2_1/slow/present   left out at slow only\n"
                                      "build:next-corners   not built\n")
    assert flow.pending_keys() == ["gale:liberty:sg13g2_a221oi_1/typ/present",
                                  "gale:liberty:sg13g2_mux2_1/slow/present", "build:next-corners"]
    assert flow.left_out("typ") == {"sg13g2_a221oi_1"}
    assert flow.library_cells("typ") == [cell for cell in flow.FIRST_RELEASE if cell != "sg13g2_a221oi_1"]


# THE WHOLE LIBRARY

def test_named_cells_take_the_whole_library_and_stop_on_a_cell_that_the_kit_lacks(capsys):
    kit = open_kit()
    cells = flow.named_cells(kit, ["sg13g2_inv_1", "whole"])
    assert cells[0] == "sg13g2_inv_1" and len(cells) == 58 and set(cells) == set(kit.whole_library)
    with pytest.raises(flow.FlowError, match="kit ihp-sg13g2 has no cell nokit_inv_1 in sg13g2_stdcell.spice"):
        flow.named_cells(kit, ["whole", "nokit_inv_1"])
    with pytest.raises(flow.FlowError, match="kit sky130hd lists no whole library"):
        flow.named_cells(open_kit("sky130hd"), ["whole"])
    assert cli.main(["compare-logic", "sg13g2_inv_1", "nokit_inv_1"]) == 1
    assert "nokit_inv_1" in capsys.readouterr().err


def test_pending_holds_a_row_for_each_cell_of_the_whole_library_not_built():
    kit = open_kit()
    assert flow.whole_library_rows(kit, flow.pending_keys()) == ([], [])
    keys = [flow.WHOLE_ROW + cell for cell in kit.whole_library if cell not in flow.release_cells(kit)]
    assert len(keys) == 46
    # a row missing, and a row for a cell that the release builds or that the list lacks, in both orders
    for extra in ([flow.WHOLE_ROW + "sg13g2_inv_1", flow.WHOLE_ROW + "nokit_inv_1"],
                  [flow.WHOLE_ROW + "nokit_inv_1", flow.WHOLE_ROW + "sg13g2_inv_1"]):
        assert flow.whole_library_rows(kit, keys[1:] + extra) == (
            [keys[0]], [flow.WHOLE_ROW + "nokit_inv_1", flow.WHOLE_ROW + "sg13g2_inv_1"])


def test_a_cell_that_the_reader_refuses_is_named_and_left_out(tmp_path):
    from gale.proof import compare_arcs_cells, compare_logic_cells
    kit = dataclasses.replace(open_kit(), netlist=CASES / "logic_errors.spice")
    cells = ["case_bridge", "sg13g2_inv_1", "case_nand7"]
    text, failures = compare_logic_cells(kit, "typ", cells, tmp_path)
    assert failures == 2
    assert "| sg13g2_inv_1 | Y | !A | !(A) |  |  | none |" in text
    assert text.endswith("## Cells left out\n\n- case_bridge: the pull-down of Y is a bridge, it does not reduce to series "
                         "and parallel stacks (nets n1, n2)\n- case_nand7: 7 inputs give 128 vectors, more than the 64 "
                         "allowed")
    (tmp_path / "reports" / "liberty_typ_sg13g2_inv_1.json").write_text(json.dumps({"met": True, "remedies": [{"merges": []}]}))
    text, failures = compare_arcs_cells(kit, "typ", cells, tmp_path)
    assert failures == 2 and "| sg13g2_inv_1 | 1 | 1 | 0 | 0 |" in text
    assert "- case_nand7: 7 inputs give 128 vectors" in text


# TIMING GROUPS AND MERGES

def merge_case(slower_first, second_scale):
    """Two C1 vectors of an a221oi_1-like cell on a 2 by 2 grid; the second's tables are the first's times
    second_scale, and slower_first puts the slower vector first."""
    arcs = {"arcs": [{"output": "Y", "input": "C1", "timing_type": "combinational",
                      "vectors": [{"sense": "negative_unate", "when": "A1&!A2", "sdf_cond": "A1==1'b1&&A2==1'b0"},
                                  {"sense": "negative_unate", "when": "!A1&A2", "sdf_cond": "A1==1'b0&&A2==1'b1"}]},
                     {"output": "Y", "input": "A1", "timing_type": "combinational",
                      "vectors": [{"sense": "negative_unate", "when": "A2&!C1", "sdf_cond": "A2==1'b1&&C1==1'b0"}]}]}
    base = np.array([[0.040, 0.080], [0.060, 0.120]])
    scales = {0: second_scale if slower_first else 1.0, 1: 1.0 if slower_first else second_scale}
    tables = {}
    for key in cellview.group_keys({"output": "Y", "input": "C1", "timing_type": "combinational", "vectors": [0, 1]}):
        tables[key] = base * scales[key[3]]
    for key in cellview.group_keys({"output": "Y", "input": "A1", "timing_type": "combinational", "vectors": [0]}):
        tables[key] = base * 0.98

    def table_of(key):
        return np.max([tables[(*key[:3], number, key[4])] for number in key[3]], axis=0)

    return cellview.timing_groups(arcs), table_of


@pytest.mark.parametrize("slower_first", [True, False])
def test_vectors_within_the_fit_share_merge_with_the_slowest_values(slower_first):
    # 40 ps against 41 ps differ by 1 ps, the floor of the fit share; 120 ps against 123 ps by 2.4 %
    groups, table_of = merge_case(slower_first, 1.025)
    merged, merges = cellview.merge_groups(groups, table_of)
    assert [group["vectors"] for group in merged] == [[0, 1], [0]]
    assert merged[0]["when"] == "(A1&!A2)|(!A1&A2)"
    assert merged[0]["sdf_cond"] == "(A1==1'b1&&A2==1'b0)||(A1==1'b0&&A2==1'b1)"
    assert len(merges) == 1 and merges[0]["worst_share"] == pytest.approx(1.0, abs=0.03)
    key = cellview.group_keys(merged[0], merged=True)[0]
    assert table_of(key) == pytest.approx(np.array([[0.040, 0.080], [0.060, 0.120]]) * 1.025)


@pytest.mark.parametrize("slower_first", [True, False])
def test_vectors_just_past_the_fit_share_stay_apart(slower_first):
    groups, table_of = merge_case(slower_first, 1.027)
    merged, merges = cellview.merge_groups(groups, table_of)
    assert [group["vectors"] for group in merged] == [[0], [1], [0]] and merges == []
    assert merged[0]["when"] == "A1&!A2"


def test_timing_groups_give_a_three_state_arc_one_group():
    arcs = {"arcs": [{"output": "Z", "input": "TE_B", "timing_type": "three_state_disable", "timing_sense": "positive_unate",
                      "vectors": [{"edge": "cell_rise"}, {"edge": "cell_fall"}]}]}
    assert cellview.timing_groups(arcs) == [{"output": "Z", "input": "TE_B", "timing_type": "three_state_disable",
                                        "vectors": [0], "sense": "positive_unate", "when": None, "sdf_cond": None}]


def test_the_liberty_step_fails_on_a_missing_or_garbled_model(tmp_path):
    from gale import fit

    flow.step_arcs(flow.step_logic(open_kit(), "sg13g2_inv_1", tmp_path), tmp_path)
    with pytest.raises(fit.FitError, match="is missing"):
        cellview.liberty_cell("sg13g2_inv_1", "typ", tmp_path)
    (tmp_path / "models" / "typ").mkdir(parents=True)
    (tmp_path / "models" / "typ" / "sg13g2_inv_1.json").write_text("{")
    with pytest.raises(fit.FitError, match="garbled model file"):
        cellview.liberty_cell("sg13g2_inv_1", "typ", tmp_path)



def test_gale_liberty_fails_on_a_cell_without_a_model(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("GALE_BUILD", str(tmp_path))
    monkeypatch.setenv("GALE_JOBS", "1")
    flow.step_arcs(flow.step_logic(open_kit(), "sg13g2_inv_1", tmp_path), tmp_path)
    assert cli.main(["liberty", "sg13g2_inv_1"]) == 1
    assert "is missing" in capsys.readouterr().err


# KITS

def test_a_command_of_the_first_kit_only_is_refused_for_another(capsys):
    assert cli.main(["--kit", "sky130hd", "bench"]) == 1
    assert "gale bench serves ihp-sg13g2 only so far, not sky130hd" in capsys.readouterr().err
    assert cli.main(["--kit", "nokit", "logic", "sky130_fd_sc_hd__inv_1"]) == 1
    assert "unknown kit 'nokit'" in capsys.readouterr().err
    assert cli.main(["--kit", "sky130hd", "--corner", "typ", "logic", "sky130_fd_sc_hd__inv_1"]) == 1
    assert "kit sky130hd has no corner 'typ' (it has tt)" in capsys.readouterr().err


def test_a_kit_reads_its_own_cells(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("GALE_BUILD", str(tmp_path))
    assert cli.main(["--kit", "sky130hd", "logic", "sky130_fd_sc_hd__nand2_1"]) == 0
    logic = json.loads(capsys.readouterr().out)
    assert logic["functions"] == {"Y": "!(A*B)"} and logic["supplies"]["nwell"] == "VPB"


def test_merge_lines_name_the_cells_that_the_build_left_out(tmp_path):
    (tmp_path / "reports").mkdir()
    report = {"met": True, "remedies": [{"merges": [{"input": "C1", "output": "Y", "vectors": [5, 7],
                                                      "when": "(A1)|(A2)", "worst_share": 0.5}]}]}
    (tmp_path / "reports" / "liberty_tt_case_a.json").write_text(json.dumps(report))
    lines = cellview.merge_lines(["case_a", "case_b"], "tt", tmp_path)
    assert lines == ["- case_b: not characterised in this build",
                     "- case_a C1->Y: vectors 5, 7 as one group when (A1)|(A2), within 0.50 of the fit share, "
                     "in the library"]
    from gale.liberty import LibertyError
    with pytest.raises(LibertyError, match="no Liberty report"):
        cellview.merge_lines(["case_b"], "tt", tmp_path)


def test_a_remedy_is_told_by_how_it_stopped():
    base = {"remedy": cellview.REMEDIES[2], "merges": [{}], "worst_ratio": 0.986, "worst_at": "A1->Y vector 0",
            "bytes": 70768}
    size = cellview.remedy_text({**base, "stopped_by": "size"})
    assert "(1 merged) every table meets its allowance in 70768 bytes, past the 50000 bytes" in size
    assert "0.99 of its allowance" in size
    points = cellview.remedy_text({**base, "worst_ratio": 1.31, "stopped_by": "points"})
    assert "misses its allowance 1.31 times when its grid can take no more points" in points


def test_a_delay_equivalent_value_below_the_named_pin_fails_too():
    data = caps({"sg13g2_inv_1": {"A": (0.00271, 0.00261)}})
    data["sg13g2_inv_1"]["delay_equivalent"] = {"A": {"rise_capacitance": 0.00192, "fall_capacitance": 0.0025}}
    with pytest.raises(flow.FlowError, match=r"sg13g2_inv_1 pin A \(1.92 fF\) is lighter"):
        flow.check_lightest(open_kit(), data, NAMED)
    data["sg13g2_inv_1"]["delay_equivalent"]["A"]["rise_capacitance"] = NAMED
    flow.check_lightest(open_kit(), data, NAMED)

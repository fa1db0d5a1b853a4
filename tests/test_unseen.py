import numpy as np
import pytest

from gale import unseen
from gale.bench import LOAD_KINDS, SLEWS, ratio_axis
from gale.loads import cap_from_ratio


def test_off_lattice_keeps_a_quarter_step():
    axis = [0.0, 1.0, 3.0]
    assert unseen.off_lattice(0.1, axis) == pytest.approx(0.25)
    assert unseen.off_lattice(0.9, axis) == pytest.approx(0.75)
    assert unseen.off_lattice(1.2, axis) == pytest.approx(1.5)
    assert unseen.off_lattice(2.0, axis) == pytest.approx(2.0)
    assert unseen.off_lattice(3.0, axis) == pytest.approx(2.5)


AXES = {load: ratio_axis(load, 0.5) for load in LOAD_KINDS}


def test_draw_is_fixed_and_off_the_lattice():
    groups = [("cell", "Y", "A", "combinational", 0, 1.86, 0.002, 0.5, AXES),
              ("cell", "Y", "B", "combinational", 0, 1.86, 0.002, 0.5, AXES)]
    first, second = unseen.draw(groups), unseen.draw(groups)
    assert first == second
    assert len(first) == 2 * len(LOAD_KINDS) * unseen.POINTS
    lightest = []
    for row in first:
        ratio = row["cap"] / cap_from_ratio(1.0, 1.86, 0.002)
        lightest.append(ratio)
        axis = np.log10(AXES[row["load"]])
        index = np.searchsorted(axis, np.log10(ratio)) - 1
        step = axis[index + 1] - axis[index]
        assert min(abs(np.log10(ratio) - axis[index]), abs(axis[index + 1] - np.log10(ratio))) >= 0.25 * step - 1e-4
        slews = np.array(SLEWS)
        index = np.searchsorted(slews, row["slew"]) - 1
        step = slews[index + 1] - slews[index]
        assert min(row["slew"] - slews[index], slews[index + 1] - row["slew"]) >= 0.25 * step - 1e-6
    # the light loads below h = 1 are drawn too
    assert min(lightest) < 1


def test_draw_keeps_the_first_release_points_beside_active_fo1(monkeypatch):
    # the second release's load kind draws from a generator of its own, so the first two kinds draw as before
    groups = [("cell", "Y", "A", "combinational", 0, 1.86, 0.002, 0.5, AXES),
              ("cell", "Y", "B", "combinational", 0, 1.86, 0.002, 0.5, AXES)]
    every = unseen.draw(groups)
    monkeypatch.setattr(unseen, "LOAD_KINDS", ("capacitor", "active"))
    first_two = unseen.draw(groups)
    assert [row for row in every if row["load"] != "active_fo1"] == first_two
    assert sum(row["load"] == "active_fo1" for row in every) == 2 * unseen.POINTS


def test_points_once_drawn_are_kept_and_a_new_cell_is_drawn():
    groups = [("cell_a", "Y", "A", "combinational", 0, 1.86, 0.002, 0.5, AXES),
              ("cell_b", "Y", "A", "combinational", 0, 1.86, 0.002, 0.5, AXES)]
    held = [{**row, "slew": 0.5} for row in unseen.draw(groups[:1])]
    rows = unseen.keep_drawn(unseen.draw(groups), held)
    assert [row for row in rows if row["cell"] == "cell_a"] == held
    assert [row for row in rows if row["cell"] == "cell_b"] == [row for row in unseen.draw(groups)
                                                                if row["cell"] == "cell_b"]
    # the held cell keeps its place in the order of the draw, whichever comes first
    rows = unseen.keep_drawn(unseen.draw(groups[::-1]), held)
    assert rows[0]["cell"] == "cell_b" and rows[-1] == held[-1]
    with pytest.raises(unseen.UnseenError, match="holds cell_a, which the draw does not"):
        unseen.keep_drawn(unseen.draw(groups[1:]), held)


def test_draw_refuses_a_load_below_the_axis():
    with pytest.raises(unseen.UnseenError, match="below its capacitor training axis"):
        unseen.draw([("cell", "Y", "A", "combinational", 0, 1.86, 0.002, 0.3, AXES)])


def test_points_file_round_trip(tmp_path):
    rows = unseen.draw([("cell", "Y", "A", "combinational", 0, 1.86, 0.002, 0.5, AXES)])
    path = tmp_path / "points.csv"
    unseen.write_points(path, rows, "# generated\n")
    back = unseen.read_points(path)
    assert [(r["slew"], r["cap"], r["load"]) for r in back] == [(r["slew"], r["cap"], r["load"]) for r in rows]


@pytest.mark.parametrize("text", ["cell,output\nx,y\n",
                                  "cell,output,input,timing_type,vector,load,slew,cap\nc,Y,A,combinational,0,active,fast,1\n",
                                  "cell,output,input,timing_type,vector,load,slew,cap\nc,Y,A,combinational,0,wire,0.1,1\n",
                                  "cell,output,input,timing_type,vector,load,slew,cap\n"])
def test_garbled_points_fail(tmp_path, text):
    path = tmp_path / "points.csv"
    path.write_text(text)
    with pytest.raises(unseen.UnseenError):
        unseen.read_points(path)


def test_missing_points_fail(tmp_path):
    with pytest.raises(unseen.UnseenError, match="missing"):
        unseen.read_points(tmp_path / "none.csv")


# JUDGING

def flat_model(value):
    """A model whose every region is the constant value (a single term with zero exponents)."""
    from gale import regions as rg

    bounds_s, bounds_h = rg.tile_bounds("4x4")
    regions = [{"i": i, "j": j, "box": [], "params": [[value, 0.0, 0.0, 0.0]], "terms": 1, "worst_ratio": 0.0,
                "pruned": None} for i, j in rg.regions("4x4")]
    surfaces = [{"output": "Y", "input": "A", "timing_type": "combinational", "vector": 0, "when": "", "sense": "x",
                 "load": "capacitor", "quantity": q, "shift": 0.0, "lattice": "4x4", "bounds_slew": bounds_s,
                 "bounds_logh": bounds_h, "regions": regions}
                for q in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")]
    return {"cell": "case", "corner": "typ", "c_in": 0.002, "lightest_load_pf": 0.0019, "family": None, "drive_size": 1.86, "not_built": [],
            "surfaces": surfaces}


def point(cap):
    return {"cell": "case", "output": "Y", "input": "A", "timing_type": "combinational", "vector": 0,
            "load": "capacitor", "slew": 0.5, "cap": cap}


def spice(value):
    return {q: value for q in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}


def test_judge_just_inside_and_past_the_bound():
    model = flat_model(0.1)
    cap = cap_from_ratio(10.0, 1.86, 0.002)
    inside = unseen.judge(model, [point(cap)], [spice(0.1 / 1.049)])
    assert all(not r.get("failed") for r in inside)
    past = unseen.judge(model, [point(cap)], [spice(0.1 / 1.051)])
    assert all("times the bound" in r["failed"] for r in past)


def test_judge_counts_out_of_range_as_failed_with_its_value():
    model = flat_model(0.1)
    results = unseen.judge(model, [point(cap_from_ratio(500.0, 1.86, 0.002))], [spice(0.1)])
    assert all(r["model"] is None and "load ratio 500" in r["failed"] for r in results)


def test_worst_in_both_orders():
    a = {"bound": 0.4, "target": 0.9}
    b = {"bound": 0.7, "target": 0.2}
    assert unseen.worst([a, b], "bound") is b and unseen.worst([b, a], "bound") is b
    assert unseen.worst([a, b], "target") is a and unseen.worst([b, a], "target") is a
    assert unseen.worst([{"bound": None}], "bound") is None


def test_points_of_groups_left_off_a_load_are_set_apart():
    model = {**flat_model(0.1), "not_built": [{"load": "active", "input": "A", "timing_type": "combinational",
                                               "vector": 1, "when": "B"}]}
    points = [point(0.004), {**point(0.004), "load": "active", "vector": 1}, {**point(0.004), "load": "active"},
              {**point(0.004), "vector": 1}]
    built, left = unseen.split_built(model, points)
    assert built == [points[0], points[2], points[3]] and left == [points[1]]
    assert unseen.split_built(flat_model(0.1), points) == (points, [])


# DISABLE SCAN

def disable_model(cell_rise, cell_fall, not_built=()):
    """A disable arc's model, constant on every load kind (one region term with zero exponents)."""
    model = flat_model(0.0)
    surfaces = []
    for load in LOAD_KINDS:
        for surface in model["surfaces"]:
            value = {"cell_rise": cell_rise, "cell_fall": cell_fall}.get(surface["quantity"], 0.02)
            regions = [{**region, "params": [[value, 0.0, 0.0, 0.0]]} for region in surface["regions"]]
            surfaces.append({**surface, "output": "Z", "input": "TE_B", "timing_type": "three_state_disable",
                             "load": load, "regions": regions})
    return {**model, "surfaces": surfaces, "not_built": list(not_built)}


def scan_run(cell_rise, cell_fall):
    return {"cell_rise": cell_rise, "cell_fall": cell_fall, "rise_transition": 0.02, "fall_transition": 0.02}


RATIOS = {load: [1.5, 3.0] for load in LOAD_KINDS}


def test_scan_slews_lie_a_quarter_step_off_the_training_slews():
    axis = [0.02, 0.025, 0.03, 0.1, 0.26]
    slews = unseen.scan_slews(axis, (0.02, 0.2))
    assert slews[:6] == [0.02125, 0.0225, 0.02375, 0.02625, 0.0275, 0.02875]
    assert slews[-3:] == [0.0825, 0.14, 0.18] and 0.22 not in slews
    steps = np.diff(axis)
    for slew in slews:
        index = np.searchsorted(axis, slew) - 1
        assert min(slew - axis[index], axis[index + 1] - slew) >= 0.25 * steps[index] - 1e-12
    assert unseen.scan_slews(axis, (0.02, 0.0275)) == [0.02125, 0.0225, 0.02375, 0.02625, 0.0275]


@pytest.mark.parametrize("axis, span", [([0.02, 0.1], (0.01, 0.1)), ([0.02, 0.1], (0.02, 0.2)),
                                        ([0.02, 0.1], (0.05, 0.05)), ([0.1, 0.02], (0.02, 0.1)), ([0.02], (0.02, 0.1))])
def test_scan_slews_refuse_a_span_off_the_axis_or_a_garbled_axis(axis, span):
    with pytest.raises(unseen.UnseenError):
        unseen.scan_slews(axis, span)


def test_scan_ratios_are_the_middles():
    assert unseen.scan_ratios([1.0, 4.0, 100.0]) == pytest.approx([2.0, 20.0])
    with pytest.raises(unseen.UnseenError):
        unseen.scan_ratios([1.0])


def test_scan_just_inside_and_past_the_bound():
    # 30 ps against 28.6 ps misses by 1.4 ps, inside 2 ps; 20 ps against 22.05 ps by 2.05 ps, past it
    model = disable_model(0.030, 0.020)
    results, left = unseen.judge_scan(model, "Z", "TE_B", {0.04: scan_run(0.0286, 0.0220)}, RATIOS)
    assert left == [] and len(results) == 4 * len(LOAD_KINDS) and not any(r.get("failed") for r in results)
    results, _ = unseen.judge_scan(model, "Z", "TE_B", {0.04: scan_run(0.0286, 0.02205)}, RATIOS)
    failed = [r for r in results if r.get("failed")]
    assert [(r["load"], r["quantity"]) for r in failed] == [(load, "cell_fall") for load in LOAD_KINDS]
    assert "times the bound" in failed[0]["failed"]


def test_scan_worst_in_both_orders():
    model = disable_model(0.030, 0.030)
    measured = {0.04: scan_run(0.0285, 0.0275), 0.05: scan_run(0.0275, 0.0285)}
    for order in (measured, dict(reversed(list(measured.items())))):
        results, _ = unseen.judge_scan(model, "Z", "TE_B", order, RATIOS)
        worst = unseen.worst(results, "bound")
        assert worst["bound"] == pytest.approx(1.25) and worst["quantity"] == "cell_rise" and worst["slew"] == 0.05
        assert "cell_rise at slew 0.05 ns" in unseen.scan_text(worst)


def test_scan_fails_a_missing_model_or_quantity_and_sets_unbuilt_loads_apart():
    model = disable_model(0.030, 0.020)
    model["surfaces"] = [s for s in model["surfaces"] if not (s["load"] == "active" and s["quantity"] == "cell_fall")]
    with pytest.raises(unseen.UnseenError, match="no model"):
        unseen.judge_scan(model, "Z", "TE_B", {0.04: scan_run(0.03, 0.02)}, RATIOS)
    with pytest.raises(unseen.UnseenError, match="holds no slews"):
        unseen.judge_scan(model, "Z", "TE_B", {}, RATIOS)
    model = disable_model(0.030, 0.020, [{"load": load, "input": "TE_B", "timing_type": "three_state_disable",
                                          "vector": 0, "when": ""} for load in ("active", "active_fo1")])
    results, left = unseen.judge_scan(model, "Z", "TE_B", {0.04: {"cell_rise": 0.03, "cell_fall": 0.02,
                                                                    "rise_transition": 0.02, "fall_transition": 0.02}},
                                      {"capacitor": [1.0]})
    assert left == ["active", "active_fo1"] and {r["load"] for r in results} == {"capacitor"}
    with pytest.raises(unseen.UnseenError, match="no fall_transition"):
        unseen.judge_scan(model, "Z", "TE_B", {0.04: {"cell_rise": 0.03, "cell_fall": 0.02, "rise_transition": 0.02}},
                          {"capacitor": [1.0]})


def disable_view(rise_table, fall_table):
    """A two-by-two Liberty view whose disable tables are indexed by external load plus 5 fF of Z's own."""
    index_2 = [0.001, 0.011]
    return {"cell": "case", "area": 1.0, "templates": {"t": {"index_1": [0.02, 0.06], "index_2": index_2}},
            "comment": "",
            "pins": [{"name": "Z", "direction": "output", "rise_capacitance": 0.005, "fall_capacitance": 0.005,
                      "timing": [{"related_pin": "TE_B", "timing_type": "three_state_disable",
                                  "template": {"cell_rise": "t", "cell_fall": "t"},
                                  "tables": {"cell_rise": rise_table, "cell_fall": fall_table},
                                  "index_2": {"cell_rise": [c + 0.005 for c in index_2],
                                              "cell_fall": [c + 0.005 for c in index_2]}}]}]}


def test_scan_looks_up_the_written_tables_off_the_grid_with_the_pin_capacitance():
    # corners all differ; slew 0.05 is in the last interval, an external 0.006 pF sits at 0.011 on index_2
    view = disable_view([[0.030, 0.032], [0.040, 0.046]], [[0.020, 0.021], [0.022, 0.024]])
    results = unseen.judge_scan_liberty("case", "Z", "TE_B", {0.05: scan_run(0.0375, 0.0215)}, view, [0.006])
    rise = next(r for r in results if r["quantity"] == "cell_rise")
    fall = next(r for r in results if r["quantity"] == "cell_fall")
    # t = 0.75 along the slew axis, u = 0.5 along the load axis
    assert rise["model"] == pytest.approx(0.25 * 0.031 + 0.75 * 0.043)
    assert fall["model"] == pytest.approx(0.25 * 0.0205 + 0.75 * 0.023)
    assert rise["source"] == "Liberty" and "Liberty cell_rise at slew 0.05 ns, load 6 fF" in unseen.scan_text(rise)


def test_scan_of_the_tables_just_inside_and_past_the_bound_and_worst_load():
    view = disable_view([[0.030, 0.030], [0.030, 0.030]], [[0.020, 0.020], [0.020, 0.020]])
    inside = unseen.judge_scan_liberty("case", "Z", "TE_B", {0.04: scan_run(0.0286, 0.0219)}, view, [0.001, 0.004])
    assert not any(r.get("failed") for r in inside)
    past = unseen.judge_scan_liberty("case", "Z", "TE_B", {0.04: scan_run(0.0286, 0.02205)}, view, [0.001, 0.004])
    assert [r["quantity"] for r in past if r.get("failed")] == ["cell_fall"]
    sloped = disable_view([[0.030, 0.034], [0.030, 0.034]], [[0.020, 0.020], [0.020, 0.020]])
    for loads in ([0.001, 0.004], [0.004, 0.001]):
        results = unseen.judge_scan_liberty("case", "Z", "TE_B", {0.04: scan_run(0.030, 0.020)}, sloped, loads)
        assert next(r for r in results if r["quantity"] == "cell_rise")["cap"] == 0.004


def test_scan_of_the_tables_fails_a_missing_group_or_table():
    view = disable_view([[0.03, 0.03], [0.03, 0.03]], [[0.02, 0.02], [0.02, 0.02]])
    view["pins"][0]["timing"][0]["timing_type"] = "three_state_enable"
    with pytest.raises(unseen.UnseenError, match="0 disable groups"):
        unseen.judge_scan_liberty("case", "Z", "TE_B", {0.04: scan_run(0.03, 0.02)}, view, [0.001])
    view = disable_view([[0.03, 0.03], [0.03, 0.03]], [[0.02, 0.02], [0.02, 0.02]])
    with pytest.raises(unseen.UnseenError, match="no cell_fall"):
        unseen.judge_scan_liberty("case", "Z", "TE_B", {0.04: {"cell_rise": 0.03}}, view, [0.001])
    view["pins"][0]["timing"][0]["template"]["cell_rise"] = "u"
    with pytest.raises(unseen.UnseenError, match="names no template"):
        unseen.judge_scan_liberty("case", "Z", "TE_B", {0.04: scan_run(0.03, 0.02)}, view, [0.001])
    view["pins"][0]["timing"][0]["template"]["cell_rise"] = "t"
    del view["pins"][0]["fall_capacitance"]
    with pytest.raises(unseen.UnseenError, match="no fall_capacitance"):
        unseen.judge_scan_liberty("case", "Z", "TE_B", {0.04: scan_run(0.03, 0.02)}, view, [0.001])

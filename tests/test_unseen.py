import numpy as np
import pytest

from gale import unseen
from gale.bench import SLEWS, ratio_axis
from gale.loads import cap_from_ratio


def test_off_lattice_keeps_a_quarter_step():
    axis = [0.0, 1.0, 3.0]
    assert unseen.off_lattice(0.1, axis) == pytest.approx(0.25)
    assert unseen.off_lattice(0.9, axis) == pytest.approx(0.75)
    assert unseen.off_lattice(1.2, axis) == pytest.approx(1.5)
    assert unseen.off_lattice(2.0, axis) == pytest.approx(2.0)
    assert unseen.off_lattice(3.0, axis) == pytest.approx(2.5)


AXES = {load: ratio_axis(load, 0.5) for load in ("capacitor", "active")}


def test_draw_is_fixed_and_off_the_lattice():
    groups = [("cell", "Y", "A", "combinational", 0, 1.86, 0.002, 0.5, AXES),
              ("cell", "Y", "B", "combinational", 0, 1.86, 0.002, 0.5, AXES)]
    first, second = unseen.draw(groups), unseen.draw(groups)
    assert first == second
    assert len(first) == 2 * 2 * unseen.POINTS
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
    return {"cell": "case", "corner": "typ", "c_in": 0.002, "lightest_load_pf": 0.0019, "family": None, "drive_size_um": 1.86, "not_built": [],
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

import json

import numpy as np
import pytest

from gale import fit
from gale import regions as rg
from gale.bench import ACTIVE_RATIOS, RATIOS, SLEWS, ratio_axis
from gale.fit import (
    FitError,
    error_ratio,
    evaluate,
    fit_key,
    fit_region,
    fit_surface,
    jacobian,
    model,
    read_model,
    worst_index,
    write_model,
)

# d = 0.02 + 0.004 h, the same in every region
LINEAR = [[0.02, 0.0, 0.0, 0.0], [0.004, 0.0, 1.0, 0.0]]

ROWS = [
    {"output": "Y", "input": "A", "timing_type": "combinational", "vector": 0, "when": "", "sense": "negative_unate", "load": "capacitor",
     "slew": s, "ratio": h, "cell_rise": 0.01 + 0.004 * h + 0.1 * s}
    for s in SLEWS[:2] for h in RATIOS[:2]
]


def flat_surface(params=LINEAR, name="4x4"):
    bounds_s, bounds_h = rg.tile_bounds(name)
    regions = [{"i": i, "j": j, "box": list(rg.region_box(bounds_s, bounds_h, i, j)), "params": params,
                "terms": len(params), "worst_ratio": 0.0, "pruned": None}
               for i, j in rg.regions(name)]
    return {"output": "Y", "input": "A", "timing_type": "combinational", "vector": 0, "when": "", "sense": "negative_unate", "load": "capacitor",
            "quantity": "cell_fall", "shift": 0.0, "lattice": name, "bounds_slew": bounds_s,
            "bounds_logh": bounds_h, "regions": regions}


def model_data():
    return {"cell": "sg13g2_inv_1", "corner": "typ", "c_in": 0.002, "lightest_load_pf": 0.0019, "family": None, "drive_size": 1.86, "not_built": [],
            "surfaces": [flat_surface()]}


# WORST POINT

def test_worst_in_both_orders():
    # 0.8 ps on 10 ps against a 1 ps floor beats 15 ps on 1 ns against 2 %
    reference = np.array([0.010, 1.000])
    fitted = np.array([0.0108, 1.015])
    ratios = error_ratio(fitted, reference, 2.0, 0.001)
    assert ratios == pytest.approx([0.8, 0.75])
    assert worst_index(ratios) == 0
    assert worst_index(error_ratio(fitted[::-1], reference[::-1], 2.0, 0.001)) == 1


@pytest.mark.parametrize("ratios", [[], [0.5, np.nan, 0.2]])
def test_worst_index_refuses(ratios):
    with pytest.raises(FitError, match="no finite errors"):
        worst_index(ratios)


# REGION FIT

def test_fit_in_function_class():
    s, h = (grid.ravel() for grid in np.meshgrid(SLEWS[4:9], RATIOS[3:10], indexing="ij"))
    q = 0.01 * h + 0.05 * s ** 0.7
    result = fit_region(s, h, q, 0.0)
    assert result["worst_ratio"] <= 1


def test_jacobian_matches_differences():
    rng = np.random.default_rng(7)
    params = np.concatenate([rng.uniform(0.01, 0.1, (2, 1)), rng.uniform(-1.5, 1.5, (2, 2)),
                             rng.uniform(0, 2, (2, 1))], axis=1).ravel()
    s = rng.uniform(0.02, 1.2, 6)
    h = 10 ** rng.uniform(0, 2, 6)
    step = 1e-6
    numeric = np.array([(model(params + step * unit, s, h) - model(params - step * unit, s, h)) / (2 * step)
                        for unit in np.eye(len(params))]).T
    assert jacobian(params, s, h) == pytest.approx(numeric, rel=1e-5, abs=1e-8)


# EVALUATION

@pytest.mark.parametrize("s, h, value", [(1.3, 10.0, "slew 1.3 ns"), (0.5, 0.5, "load ratio 0.5"),
                                         (0.5, 150.0, "load ratio 150")])
def test_evaluate_out_of_range(s, h, value):
    with pytest.raises(rg.OutOfRange, match=value):
        evaluate(flat_surface(), s, h)


def test_evaluate_on_range_ends():
    values = evaluate(flat_surface(), [0.02, 1.2, 0.02, 1.2], [1.0, 1.0, 100.0, 100.0])
    assert values == pytest.approx([0.024, 0.024, 0.42, 0.42], rel=1e-12)


def test_negative_delay_survives_shift():
    ss, hh = np.meshgrid(SLEWS, RATIOS, indexing="ij")
    table = 0.02 + 0.004 * hh - 0.1 * ss
    surface = fit_surface([(None, table)], "cell_fall")
    points = [(1.2, 1.0), (1.0, 1.5), (0.9, 2.0)]
    expected = [0.02 + 0.004 * h - 0.1 * s for s, h in points]
    assert max(expected) < 0
    got = evaluate(surface, [s for s, _ in points], [h for _, h in points])
    assert got == pytest.approx(expected, abs=0.001)


def test_monotone_delay_surface_keeps_every_region(monkeypatch):
    ss, hh = np.meshgrid(SLEWS, RATIOS, indexing="ij")
    table = 0.03 + 0.012 * hh ** 0.9 + 0.05 * ss ** 0.6
    seen = []
    original = rg.prune_reason

    def spy(delay):
        seen.append(np.array(delay))
        return original(delay)

    monkeypatch.setattr(rg, "prune_reason", spy)
    surface = fit_surface([(None, table)], "cell_rise")
    assert [r["pruned"] for r in surface["regions"]] == [None] * len(surface["regions"])

    # pruning judges the delay itself, with the slew shift (at least 0.02 ns here) taken off again
    slew_points, ratio_points = rg.lattice_indices("4x4", RATIOS)
    region = surface["regions"][0]
    block = table[slew_points[region["i"]]: slew_points[region["i"] + 2] + 1,
                  ratio_points[region["j"]]: ratio_points[region["j"] + 2] + 1]
    assert seen[0] == pytest.approx(block, abs=0.005)


def test_light_loads_below_one_are_fitted_and_bounded():
    ratios = ratio_axis("capacitor", 0.3)
    ss, hh = np.meshgrid(SLEWS, ratios, indexing="ij")
    table = 0.008 + 0.01 * hh + 0.05 * ss ** 0.7
    surface = fit_surface([(None, table)], "cell_fall", ratios=ratios)
    assert 10 ** surface["bounds_logh"][0] == pytest.approx(ratios[0])
    points = [(0.05, 0.3), (0.7, 0.35)]
    got = evaluate(surface, [s for s, _ in points], [h for _, h in points])
    assert got == pytest.approx([0.008 + 0.01 * h + 0.05 * s ** 0.7 for s, h in points], rel=0.02)
    with pytest.raises(rg.OutOfRange, match=r"load ratio 0.2 is outside the fitted range 0.2154 to 100"):
        evaluate(surface, [0.1], [0.2])


def test_family_members_on_different_axes_fail():
    rows = [dict(row, size=size, ratio=ratio) for size, axis in ((1.86, [1.0, 1.47, 2.15]), (3.72, [0.68, 1.0, 1.47]))
            for ratio in axis for row in ROWS[:1]]
    with pytest.raises(FitError, match="different load ratios"):
        fit.fit_cell(rows)


# MODEL FILE

def test_model_round_trip(tmp_path):
    path = tmp_path / "sg13g2_inv_1.json"
    write_model(path, model_data())
    assert read_model(path)["surfaces"][0]["lattice"] == "4x4"


def test_model_not_json(tmp_path):
    path = tmp_path / "sg13g2_inv_1.json"
    path.write_text(json.dumps(model_data())[:-40])
    with pytest.raises(FitError, match="garbled model file"):
        read_model(path)


@pytest.mark.parametrize("level, key", [("model", "c_in"), ("surface", "shift"), ("region", "params")])
def test_model_missing_key(tmp_path, level, key):
    data = model_data()
    {"model": data, "surface": data["surfaces"][0], "region": data["surfaces"][0]["regions"][4]}[level].pop(key)
    path = tmp_path / "sg13g2_inv_1.json"
    write_model(path, data)
    with pytest.raises(FitError, match=f"{key} missing"):
        read_model(path)


def test_model_region_count(tmp_path):
    data = model_data()
    data["surfaces"][0]["regions"].pop()
    path = tmp_path / "sg13g2_inv_1.json"
    write_model(path, data)
    with pytest.raises(FitError, match="8 regions for a lattice of 4x4"):
        read_model(path)


# FIT CACHE KEY

def test_fit_key_follows_rows():
    changed = [dict(row) for row in ROWS]
    changed[2]["cell_rise"] += 1e-6
    assert fit_key(ROWS) == fit_key([dict(row) for row in ROWS])
    assert fit_key(changed) != fit_key(ROWS)


def test_raw_parameters_round_trip_and_keep_bounds():
    params = [0.02, -0.5, 1.2, 0.7, 0.003, 2.5, -2.9, 0.0]
    assert np.allclose(fit.from_raw(fit.to_raw(params)), params, atol=1e-6)
    wild = fit.from_raw(np.array([50.0, 40.0, -40.0, 9.0]))
    assert wild[0] > 0 and -3 <= wild[1] <= 3 and -3 <= wild[2] <= 3 and 0 <= wild[3] <= fit.EXP_RATE


def test_raw_jacobian_matches_differences():
    rng = np.random.default_rng(11)
    s = rng.uniform(0.02, 1.2, 12)
    h = rng.uniform(1.0, 100.0, 12)
    raw = fit.to_raw([0.02, 0.6, 0.4, 0.3, 0.005, 1.1, 0.9, 0.1])
    step = 1e-7
    numeric = np.array([(fit.model(fit.from_raw(raw + step * e), s, h) - fit.model(fit.from_raw(raw - step * e), s, h))
                        / (2 * step) for e in np.eye(len(raw))]).T
    assert np.allclose(fit.raw_jacobian(raw, s, h), numeric, rtol=1e-5, atol=1e-10)


# DRIVING SIZE

SIZES = [1.86, 3.72, 7.44, 14.88]


def test_family_over_size_meets_target_and_refuses_other_sizes():
    ss, hh = np.meshgrid(SLEWS, RATIOS, indexing="ij")
    tables = [(size, 0.01 * hh * size ** 0.1 + 0.05 * ss ** 0.7) for size in SIZES]
    surface = fit.fit_quantity(tables, "rise_transition")
    assert surface["sizes"] == SIZES and surface["in_sample"]["worst_ratio"] <= 1
    expected = 0.01 * 3.0 * 5.0 ** 0.1 + 0.05 * 0.5 ** 0.7
    assert evaluate(surface, 0.5, 3.0, size=5.0) == pytest.approx(expected, rel=0.02)
    with pytest.raises(rg.OutOfRange, match="driving size 20"):
        evaluate(surface, 0.5, 3.0, size=20.0)
    with pytest.raises(rg.OutOfRange, match="needs a driving size"):
        evaluate(surface, 0.5, 3.0)


def test_size_jacobian_matches_differences():
    rng = np.random.default_rng(5)
    s = rng.uniform(0.02, 1.2, 8)
    h = rng.uniform(1.0, 100.0, 8)
    w = rng.choice(SIZES, 8)
    raw = fit.to_raw([0.02, 0.6, 0.4, 0.3, 0.2, 0.005, 1.1, 0.9, 0.1, -0.3], 5)
    step = 1e-7
    numeric = np.array([(fit.model(fit.from_raw(raw + step * e, 5), s, h, w)
                         - fit.model(fit.from_raw(raw - step * e, 5), s, h, w)) / (2 * step)
                        for e in np.eye(len(raw))]).T
    assert np.allclose(fit.raw_jacobian(raw, s, h, w), numeric, rtol=1e-5, atol=1e-10)


# SLEW AXIS OF THE DISABLE BENCH

def bump(s):
    """A delay that rises by 5 ps to a peak at 0.037 ns and falls back, as ebufn_2's disable delay does."""
    return 0.024 + 0.005 * np.exp(-(((s - 0.037) / 0.008) ** 2)) + 0.01 * s


def test_a_delay_that_turns_over_in_slew_takes_the_split_rung_on_the_disable_slews():
    from gale.bench import DISABLE_SLEWS

    assert "22x4" not in rg.ladder(RATIOS, SLEWS) and rg.ladder(RATIOS, DISABLE_SLEWS)[-1] == "22x4"
    assert rg.ladder(RATIOS, SLEWS)[-1] == "10x12" == rg.ladder(ACTIVE_RATIOS, SLEWS)[-1]
    ss, hh = np.meshgrid(DISABLE_SLEWS, RATIOS, indexing="ij")
    surface = fit.fit_quantity([(None, bump(ss))], "cell_fall", RATIOS, DISABLE_SLEWS)
    assert surface["lattice"] == "22x4" and surface["in_sample"]["worst_ratio"] <= 1
    between = np.array([0.03625, 0.0375, 0.04125, 0.0525, 0.0825])
    got = evaluate(surface, between, np.full(between.shape, 3.0))
    assert np.all(error_ratio(got, bump(between), 5.0, 0.002) < 1)


def test_family_members_on_different_slews_fail():
    rows = [dict(ROWS[0], size=size, slew=slew, ratio=ratio) for size, axis in ((1.86, SLEWS[:3]), (3.72, SLEWS[1:4]))
            for slew in axis for ratio in RATIOS[:3]]
    with pytest.raises(FitError, match="different slews"):
        fit.fit_cell(rows)


def test_no_rung_on_a_slew_axis_without_the_bounds_fails():
    ss, hh = np.meshgrid(SLEWS[:5], RATIOS, indexing="ij")
    with pytest.raises(FitError, match="no lattice"):
        fit.fit_quantity([(None, 0.02 + 0 * ss)], "cell_fall", RATIOS, SLEWS[:5])


def test_a_slew_that_bends_below_0_1_ns_misses_on_6x12_and_meets_on_10x12():
    # an output slew that rises 40 ps over the first 0.1 ns of input slew, then on a gentle slope
    ss, hh = np.meshgrid(SLEWS, RATIOS, indexing="ij")
    table = 0.02 + 0.004 * hh + 0.2 * ss + 0.04 * np.tanh(ss / 0.04)
    coarse = fit.surface_worst(fit_surface([(None, table)], "rise_transition", "6x12"), [(None, table)])
    assert coarse[0] > 1
    surface = fit.fit_quantity([(None, table)], "rise_transition")
    assert surface["lattice"] == "10x12" and surface["in_sample"]["worst_ratio"] <= 1
    # the share of the 5 % or 2 ps bound, worked out here from the model at every training point
    values = evaluate(surface, ss, hh)
    assert surface["in_sample"]["bound_share"] == pytest.approx(np.max(error_ratio(values, table, 5.0, 0.002)))

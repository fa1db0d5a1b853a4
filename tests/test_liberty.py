import itertools
import math
import re
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from gale import kit
from gale.liberty import (
    SIZE_LIMIT,
    TOLERANCE_NS,
    TOLERANCE_PCT,
    FIXED_SHARE,
    TABLE_ORDER,
    LibertyError,
    allowance,
    CHECK_STEPS,
    DENSE_STEPS,
    _Survey,
    bilinear,
    choose_grids,
    dense_points,
    read_grids,
    snap_value,
    value_decimals,
    value_text,
    written_values,
    merge,
    render_cell,
)

S_RANGE = (0.02, 1.2)
H_RANGE = (1.0, 100.0)
START_S = np.geomspace(*S_RANGE, 5)
START_H = np.geomspace(*H_RANGE, 5)


@pytest.fixture(scope="module")
def header():
    return kit.read_header(kit.open_kit(), "typ")


def geometric(low, high):
    return math.sqrt(low * high)


def smooth(s, c, scale=1.0):
    return scale * (0.018 + 0.22 * s + 5.0 * c + 0.5 * np.sqrt(s * c))


# INTERPOLATION

def test_bilinear_inside_and_past_both_ends():
    index_1 = [0.1, 0.2, 0.4]
    index_2 = [1.0, 2.0, 5.0]
    values = [[1, 2, 4], [3, 7, 6], [5, 8, 13]]

    # last interval middle, past the last point by half a step, before the first by half a step
    x = np.array([0.3, 0.5, 0.05])
    y = np.array([3.5, 6.5, 0.5])
    assert bilinear(values, index_1, index_2, x, y) == pytest.approx([8.5, 20.5, 0.25])


def test_bilinear_rejects_unsorted_index():
    with pytest.raises(LibertyError, match="strictly increasing"):
        bilinear([[1, 2], [3, 4]], [0.2, 0.1], [1, 2], 0.15, 1.5)


# GRID

class One:
    """The grid of a single template, as the tests below read it."""

    def __init__(self, grids):
        self.met, self.stopped_by, self.worst = grids.met, grids.stopped_by, grids.worst
        self.index_s, self.index_h = grids.indices["t"]


def choose_grid(surfaces, s_range, h_range, render_size=None, cell=None, allowance=1.0, remove=False, written=None):
    sizes = None if render_size is None else (lambda indices: render_size(*(len(i) for i in indices["t"])))
    return One(choose_grids({"t": [(surface, allowance) for surface in surfaces]}, s_range, h_range, sizes, cell,
                            remove=remove, written=written))


def read_densely(surface, grid, steps=16):
    return read_grids({"t": [(surface, 1.0)]}, {"t": (grid.index_s, grid.index_h)}, steps).ratio


def interval_ratio(f, low, high):
    """The survey's worst ratio of a function of s alone over one interval, below 40 ps."""
    points = dense_points(low, high)
    line = f(low) + (f(high) - f(low)) * (points - low) / (high - low)
    return float(np.max(np.abs(line - f(points)))) / TOLERANCE_NS


def test_grid_meets_tolerance_at_every_check_point():
    def delay(s, h):
        return smooth(s, 0.0025 * h)

    def transition(s, h):
        return smooth(s, 0.0025 * h, 1.3) + 0.04 * np.log(1 + 10 * s)

    for remove in (False, True):
        grid = choose_grid([delay, transition], S_RANGE, H_RANGE, remove=remove)
        assert grid.met
        assert len(grid.index_s) * len(grid.index_h) > 25
        assert grid.worst.ratio <= 1
        assert read_densely(delay, grid) <= 1
        assert read_densely(transition, grid) <= 1


@pytest.mark.parametrize("ratio, points", [(0.98, 5), (1.02, 6)])
def test_grid_inserts_a_point_just_past_tolerance(ratio, points):
    # Values stay under 40 ps, so the 0.6 ps floor is the bound. The error of k s^2 peaks at the arithmetic
    # middle of the last interval, which the survey reads as one of its evenly spaced points.
    k = ratio * TOLERANCE_NS / ((START_S[4] - START_S[3]) ** 2 / 4)
    grid = choose_grid([lambda s, h: k * s**2], S_RANGE, H_RANGE)
    assert grid.met
    assert len(grid.index_s) == points
    assert grid.index_h == pytest.approx(START_H)
    if points == 6:
        assert grid.index_s[4] == pytest.approx(geometric(START_S[3], START_S[4]))


@pytest.mark.parametrize("height, met", [(0.98, True), (1.02, False)])
def test_an_error_at_the_third_of_eight_points_fails_just_past_its_share(height, met):
    # a narrow peak at the 3rd of 8 points of the last slew interval, zero at every node and at the
    # interval's geometric middle, where a survey of middles alone reads nothing
    low, high = START_S[3], START_S[4]
    peak = low + 3 * (high - low) / 8
    width = 0.5 * abs(geometric(low, high) - peak)

    def surface(s, h):
        return height * TOLERANCE_NS * np.maximum(0, 1 - np.abs(s - peak) / width) + 0 * h

    assert surface(np.array(geometric(low, high)), 1.0) == 0
    survey = _Survey([(surface, 1.0)], "t", None)
    worst, split = survey.worst(list(START_S), list(START_H))
    assert worst.ratio == pytest.approx(height)
    assert worst.s == pytest.approx(peak) and split == ("s", 3)
    grid = choose_grid([surface], S_RANGE, H_RANGE)
    assert (len(grid.index_s) == 5) is met


def test_the_survey_interpolates_as_the_written_table_reads():
    # one cell, the last interval of both axes, with four corners that all differ; the worst point lies off
    # both axes' nodes, and its error is what bilinear lookup of the corners gives there
    index_s, index_h = [0.3, 1.2], [10.0, 100.0]

    def surface(s, h):
        return 0.01 + 0.05 * s**2 + 2e-6 * h**2 + 0.002 * s * np.sqrt(h)

    worst, _ = _Survey([(surface, 1.0)], "t", None).worst(index_s, index_h)
    nodes = surface(*np.meshgrid(index_s, index_h, indexing="ij"))
    assert len(set(nodes.ravel())) == 4
    assert index_s[0] < worst.s < index_s[1] and index_h[0] < worst.h < index_h[1]
    model = surface(worst.s, worst.h)
    expected = abs(bilinear(nodes, index_s, index_h, worst.s, worst.h) - model)
    assert worst.ratio == pytest.approx(expected / max(TOLERANCE_PCT / 100 * model, TOLERANCE_NS))


@pytest.mark.parametrize("shape, inserted", [("square", 4), ("inverse", 1)])
def test_grid_splits_worse_end_of_slew_axis(shape, inserted):
    shapes = {"square": lambda s: s**2, "inverse": lambda s: 1 / s}
    worst = max(interval_ratio(shapes[shape], low, high) for low, high in zip(START_S[:-1], START_S[1:]))
    k = 1.5 / worst

    grid = choose_grid([lambda s, h: k * shapes[shape](s) + 0 * h], S_RANGE, H_RANGE)
    assert grid.met
    assert len(grid.index_s) == 6
    assert grid.index_s[inserted] == pytest.approx(geometric(START_S[inserted - 1], START_S[inserted]))


@pytest.mark.parametrize("weight_s, weight_h, axis", [(3.0, 1.5, "s"), (1.5, 3.0, "h")])
def test_a_cell_centre_splits_the_axis_whose_edges_read_worse(weight_s, weight_h, axis):
    # the error of a s^2 + b h^2 peaks inside the last cell, where both curvatures add
    a = weight_s * TOLERANCE_NS / ((START_S[4] - START_S[3]) ** 2 / 4)
    b = weight_h * TOLERANCE_NS / ((START_H[4] - START_H[3]) ** 2 / 4)
    worst, split = _Survey([(lambda s, h: a * s**2 + b * h**2, 1.0)], "t", None).worst(list(START_S), list(START_H))
    assert START_S[3] < worst.s < START_S[4] and START_H[3] < worst.h < START_H[4]
    assert split == (axis, 3)


@pytest.mark.parametrize("limit_size, met", [(SIZE_LIMIT, True), (SIZE_LIMIT + 1, False)])
def test_grid_size_cap(limit_size, met):
    k = 1.02 * TOLERANCE_NS / ((START_S[4] - START_S[3]) ** 2 / 4)

    def size(n_s, n_h):
        return 1000 if n_s * n_h <= 25 else limit_size

    grid = choose_grid([lambda s, h: k * s**2], S_RANGE, H_RANGE, render_size=size)
    assert grid.met is met
    assert grid.stopped_by == (None if met else "size")
    assert grid.worst.ratio <= 1


def test_each_template_grows_from_its_own_tables_in_both_orders():
    # the slew template reads 3 times its share in the last slew interval, the delay template 1.5 times
    gain = (START_S[4] - START_S[3]) ** 2 / 4
    k_slew = 3.0 * TOLERANCE_NS / gain
    k_delay = 1.5 * TOLERANCE_NS / gain
    tables = {"slew": [(lambda s, h: k_slew * s**2, 1.0)], "delay": [(lambda s, h: k_delay * s**2, 1.0)]}
    found = []
    for order in (list(tables), list(tables)[::-1]):
        grids = choose_grids({name: tables[name] for name in order}, S_RANGE, H_RANGE, remove=False)
        assert grids.met
        assert grids.indices["delay"][1] == pytest.approx(START_H) == grids.indices["slew"][1]
        assert len(grids.indices["slew"][0]) > len(grids.indices["delay"][0]) == 6
        found.append({name: grids.indices[name] for name in tables})
    assert found[0] == found[1]


@pytest.mark.parametrize("allowance, points", [(1.04, 5), (0.96, 6)])
def test_a_table_just_inside_and_just_past_its_allowance(allowance, points):
    # the error is 1.0 of the fixed share, in the last slew interval and between the load points
    k = TOLERANCE_NS / ((START_S[4] - START_S[3]) ** 2 / 4)
    grid = choose_grid([lambda s, h: k * s**2 + 1e-7 * h], S_RANGE, H_RANGE, allowance=allowance)
    assert grid.met and len(grid.index_s) == points
    assert grid.worst.ratio <= 1


@pytest.mark.parametrize("allowance", [0.0, -1.0, 2.01, "1"])
def test_an_allowance_out_of_its_range_fails(allowance):
    with pytest.raises(LibertyError, match="allowance"):
        choose_grid([lambda s, h: s + h], S_RANGE, H_RANGE, allowance=allowance)


# REMOVAL

@pytest.mark.parametrize("ratio, taken", [(0.98, True), (1.02, False)])
def test_a_removal_that_keeps_the_table_within_its_share_is_taken(ratio, taken):
    # k s^2 on three slew points: without the middle one the interval's error is k (s2 - s0)^2 / 4
    index_s, index_h = [0.2, 0.5, 0.8], [1.0, 100.0]
    k = ratio * TOLERANCE_NS / ((index_s[2] - index_s[0]) ** 2 / 4)
    kept_s, kept_h = _Survey([(lambda s, h: k * s**2 + 0 * h, 1.0)], "t", None).remove(index_s, index_h)
    assert kept_h == index_h
    assert kept_s == ([0.2, 0.8] if taken else index_s)


@pytest.mark.parametrize("shape, kept", [("square", 2), ("inverse", 1)])
def test_removal_starts_from_the_point_whose_neighbours_read_best(shape, kept):
    # Either inner point may go alone, but not both. The one beside the flatter end goes first, on either
    # side, and the other stays.
    index_s = [0.1, 0.4, 0.7, 1.0]
    shapes = {"square": lambda s: s**2, "inverse": lambda s: 1 / s}
    f = shapes[shape]
    alone = max(interval_ratio(f, index_s[0], index_s[2]), interval_ratio(f, index_s[1], index_s[3]),
                interval_ratio(f, index_s[0], index_s[1]), interval_ratio(f, index_s[2], index_s[3]))
    k = 0.99 / alone
    assert k * interval_ratio(f, index_s[0], index_s[3]) > 1
    kept_s, _ = _Survey([(lambda s, h: k * f(s) + 0 * h, 1.0)], "t", None).remove(index_s, [1.0, 100.0])
    assert kept_s == [index_s[0], index_s[kept], index_s[3]]


def test_choose_grids_ends_with_the_removal_pass():
    def surface(s, h):
        return 0.02 * np.log(1 + 30 * s) * np.log(1 + h)

    grown = choose_grid([surface], S_RANGE, H_RANGE)
    pruned = choose_grid([surface], S_RANGE, H_RANGE, remove=True)
    assert grown.met and pruned.met
    assert len(pruned.index_s) * len(pruned.index_h) < len(grown.index_s) * len(grown.index_h)
    assert set(pruned.index_s) <= set(grown.index_s) and set(pruned.index_h) <= set(grown.index_h)
    assert read_densely(surface, pruned, DENSE_STEPS) <= 1


# WRITTEN VALUES

@pytest.mark.parametrize("time, value, text", [(1.0, 0.09876543, "0.0988"), (1.0, 0.1234567, "0.1235"),
                                               (1.0, -0.001234567, "-0.0012"), (1.0, 1.234567, "1.235"),
                                               (1000.0, 98.76543, "98.8"), (1000.0, 123.4567, "123.5"),
                                               (1.0, 0.00004, "0")])
def test_values_at_four_digits_and_never_finer_than_a_tenth_of_a_ps(time, value, text):
    assert value_text(value, value_decimals(time)) == text
    assert written_values([value / time], time)[0] == pytest.approx(float(text) / time, abs=1e-15)


def test_a_time_unit_without_whole_decimals_fails():
    with pytest.raises(LibertyError, match="no whole number of decimals"):
        value_decimals(3.0)


@pytest.mark.parametrize("value, near, up, down", [(0.123456, 0.1235, 0.1235, 0.1234), (1.0, 1.0, 1.0, 1.0),
                                                   (98.7649, 98.76, 98.77, 98.76)])
def test_index_values_snap_to_four_digits(value, near, up, down):
    assert (snap_value(value, "near"), snap_value(value, "up"), snap_value(value, "down")) == (near, up, down)
    with pytest.raises(LibertyError, match="not positive"):
        snap_value(-value, "near")


def test_the_survey_reads_the_values_as_written():
    # 0.04 ps everywhere is written as 0, an error of 0.04 ps at every point, past an allowance of 0.05 of
    # the 0.6 ps share and within one of 0.1
    def surface(s, h):
        return 0.00004 + 0 * s * h

    def written(values):
        return written_values(values, 1.0)

    assert choose_grid([surface], S_RANGE, H_RANGE, allowance=0.05).met
    assert choose_grid([surface], S_RANGE, H_RANGE, allowance=0.1, written=written).met
    grid = choose_grid([surface], S_RANGE, H_RANGE, allowance=0.05, written=written)
    assert not grid.met and grid.stopped_by == "points"
    assert grid.worst.ratio == pytest.approx(0.04 / 0.6 / 0.05)


def test_allowance_is_what_the_bound_leaves_and_at_most_twice_the_fixed_share():
    # 1.5 % of 5 % and 0.6 ps of 2 ps are both 0.3 of the bound, and step share and margin take 0.2 of it
    assert FIXED_SHARE == pytest.approx(TOLERANCE_NS / 0.002) == pytest.approx(0.3)
    assert allowance(0.5) == pytest.approx(1.0)
    assert allowance(0.65) == pytest.approx(0.5)       # a fit worse than its share leaves less than the fixed share
    assert allowance(0.3) == pytest.approx(5 / 3)
    assert allowance(0.15) == pytest.approx(2.0) == allowance(0.0)     # capped at twice the fixed share
    with pytest.raises(LibertyError, match="leaves no interpolation allowance"):
        allowance(0.8)
    for garbled in (-0.1, float("nan"), None, "0.3"):
        with pytest.raises(LibertyError, match="not a share of the bound"):
            allowance(garbled)


def test_grid_rejects_a_surface_that_is_not_finite():
    with pytest.raises(LibertyError, match="sg13g2_inv_1 t: table 1 is not finite"):
        choose_grid([lambda s, h: s + h, lambda s, h: np.where(s > 0.5, np.nan, s)], S_RANGE, H_RANGE, cell="sg13g2_inv_1")


# TEXT

def o21ai_cell():
    index_1 = [0.02, 0.1, 1.2]
    index_2 = [0.002, 0.02, 0.2]
    rise = [[-0.001234567, 0.0123456, 0.1234567], [0.023456, 0.12345, 1.234567], [0.3456789, 0.98765, 1.99999]]
    fall = (np.array(rise) * 0.9 + 0.004).tolist()
    return {
        "cell": "sg13g2_o21ai_1",
        "area": 9.072,
        "templates": {"gale_sg13g2_o21ai_1_A1_delay": {"index_1": index_1, "index_2": index_2}},
        "comment": "capacitor-load fit",
        "pins": [
            {"name": "A1", "direction": "input", "capacitance": 0.0026, "rise_capacitance": 0.00265, "fall_capacitance": 0.00255},
            {
                "name": "Y",
                "direction": "output",
                "function": "!((A1+A2)*B1)",
                "three_state": None,
                "timing": [{
                    "related_pin": "A1",
                    "timing_sense": "negative_unate",
                    "timing_type": "combinational",
                    "when": "!A2&B1",
                    "sdf_cond": "A2==1'b0&&B1==1'b1",
                    "template": dict.fromkeys(TABLE_ORDER, "gale_sg13g2_o21ai_1_A1_delay"),
                    "tables": {"cell_rise": rise, "rise_transition": fall, "cell_fall": fall, "fall_transition": rise},
                }],
            },
        ],
    }


@pytest.mark.parametrize("key", ["slew_derate_from_library", "voltage"])
def test_header_missing_key_fails(header, key):
    broken = {name: value for name, value in header.items() if name != key}
    with pytest.raises(LibertyError, match=f"gale_test: header has no {key}"):
        render_cell(o21ai_cell(), broken, "gale_test")


def test_values_read_back_at_four_digits_and_a_tenth_of_a_ps(header):
    cell = o21ai_cell()
    text = render_cell(cell, header, "gale_test")
    library = parse_liberty(text)

    timing = library.get_groups("cell")[0].get_groups("pin")[1].get_groups("timing")[0]
    for name, table in cell["pins"][1]["timing"][0]["tables"].items():
        expected = written_values(table, 1.0).tolist()
        assert timing.get_groups(name)[0].get_array("values").tolist() == expected

    rows = text.split("values (")[1].split(");")[0].splitlines()
    assert rows[0] == '"-0.0012,0.0123,0.1235",\\'
    assert all(", " not in row and not row.startswith(" ") for row in rows)


def test_table_of_wrong_shape_fails(header):
    cell = o21ai_cell()
    cell["pins"][1]["timing"][0]["tables"]["cell_fall"] = [[0.1, 0.2], [0.3, 0.4]]
    with pytest.raises(LibertyError, match="sg13g2_o21ai_1 pin Y from A1: cell_fall has shape"):
        render_cell(cell, header, "gale_test")


def test_merge_rejects_a_cell_twice(header):
    with pytest.raises(LibertyError, match="cell sg13g2_o21ai_1 appears twice"):
        merge([o21ai_cell(), o21ai_cell()], header, "gale_test")


def test_three_state_pin_tables_carry_their_own_load_index(header):
    index_1 = [0.02, 0.1, 1.2]
    index_2 = [0.002, 0.02, 0.2]
    table = [[0.03, 0.05, 0.2], [0.04, 0.06, 0.21], [0.09, 0.12, 0.3]]
    rise = [value + 0.0045 for value in index_2]
    fall = [value + 0.0074 for value in index_2]
    cell = {
        "cell": "sg13g2_ebufn_2",
        "area": 18.144,
        "templates": {"gale_sg13g2_ebufn_2_TE_B_delay": {"index_1": index_1, "index_2": index_2}},
        "pins": [
            {"name": "A", "direction": "input", "capacitance": 0.0026, "rise_capacitance": 0.0027, "fall_capacitance": 0.0025},
            {"name": "TE_B", "direction": "input", "capacitance": 0.0064, "rise_capacitance": 0.0066, "fall_capacitance": 0.0062},
            {
                "name": "Z",
                "direction": "output",
                "function": "A",
                "three_state": "TE_B",
                "capacitance": 0.006,
                "rise_capacitance": 0.0045,
                "fall_capacitance": 0.0074,
                "timing": [{
                    "related_pin": "TE_B",
                    "timing_sense": "positive_unate",
                    "timing_type": "three_state_disable",
                    "index_2": {"cell_fall": fall, "cell_rise": rise},
                    "template": {"cell_fall": "gale_sg13g2_ebufn_2_TE_B_delay", "cell_rise": "gale_sg13g2_ebufn_2_TE_B_delay"},
                    "tables": {"cell_fall": table, "cell_rise": table},
                }],
            },
        ],
    }
    text = render_cell(cell, header, "gale_test")
    timing = parse_liberty(text).get_groups("cell")[0].get_groups("pin")[2].get_groups("timing")[0]
    assert [group.group_name for group in timing.groups] == ["cell_rise", "cell_fall"]
    assert timing.get_groups("cell_rise")[0].get_array("index_2")[0] == pytest.approx(rise)
    assert timing.get_groups("cell_fall")[0].get_array("index_2")[0] == pytest.approx(fall)


# SIZE

def a221oi_cell(shape_of, merged=()):
    """An a221oi_1-shaped cell: 21 timing groups of four tables, on a template for each related pin and table
    whose points shape_of(pin, table) gives, named as the Liberty step names them. The C1 groups whose when
    strings merged names are written as one group, with the OR of their when strings."""
    inputs = ["A1", "A2", "B1", "B2", "C1"]
    short = {"cell_rise": "cr", "rise_transition": "tr", "cell_fall": "cf", "fall_transition": "tf"}
    templates = {}
    for pin in inputs:
        for table in TABLE_ORDER:
            n_s, n_h = shape_of(pin, table)
            index_s = [snap_value(value, "near") for value in np.geomspace(*S_RANGE, n_s)]
            index_h = [snap_value(value, "near") for value in 0.0025 * np.geomspace(*H_RANGE, n_h)]
            templates[f"a221oi_1_{pin}_{short[table]}"] = {"index_1": index_s, "index_2": index_h}

    def output(state):
        return not ((state["A1"] and state["A2"]) or (state["B1"] and state["B2"]) or state["C1"])

    groups = []
    for pin in inputs:
        others = [name for name in inputs if name != pin]
        for bits in itertools.product((0, 1), repeat=4):
            state = dict(zip(others, bits))
            if output({**state, pin: 0}) == output({**state, pin: 1}):
                continue
            names, tables = {}, {}
            for table, scale in (("cell_rise", 1.0), ("rise_transition", 1.05), ("cell_fall", 0.9), ("fall_transition", 0.95)):
                names[table] = f"a221oi_1_{pin}_{short[table]}"
                grid = templates[names[table]]
                tables[table] = smooth(*np.meshgrid(grid["index_1"], grid["index_2"], indexing="ij"), scale).tolist()
            groups.append({
                "related_pin": pin,
                "timing_sense": "negative_unate",
                "timing_type": "combinational",
                "when": "&".join(name if state[name] else "!" + name for name in others),
                "sdf_cond": "&&".join(f"{name}==1'b{state[name]}" for name in others),
                "template": names,
                "tables": tables,
            })
    joined = [group for group in groups if group["related_pin"] == "C1" and group["when"] in merged]
    if joined:
        joined[0]["when"] = "|".join(f"({group['when']})" for group in joined)
        joined[0]["sdf_cond"] = "||".join(f"({group['sdf_cond']})" for group in joined)
        groups = [group for group in groups if group not in joined[1:]]
    return {
        "cell": "sg13g2_a221oi_1",
        "area": 14.5152,
        "templates": templates,
        "pins": [{"name": name, "direction": "input", "capacitance": 0.0025, "rise_capacitance": 0.00252, "fall_capacitance": 0.00248} for name in inputs]
        + [{"name": "Y", "direction": "output", "function": "!((A1&A2)|(B1&B2)|C1)", "three_state": None, "timing": groups}],
    }


# The grids at which sg13g2_a221oi_1 met its allowances with the C1 groups !A1&A2&B1&!B2 and A1&!A2&!B1&B2
# merged, 49,087 bytes, as build/reports/liberty_typ_sg13g2_a221oi_1.json gave them (doc/results.md, Liberty
# grids and remedies). The made-up grids of one shape are equal, so 10 templates are declared where the real
# cell declares 15, and the made-up file comes to 47,761 bytes.
A221OI_TO_MEET = {
    "A1": {"cell_fall": (6, 7), "cell_rise": (6, 6), "fall_transition": (8, 8), "rise_transition": (6, 5)},
    "A2": {"cell_fall": (6, 7), "cell_rise": (6, 5), "fall_transition": (7, 8), "rise_transition": (6, 5)},
    "B1": {"cell_fall": (7, 8), "cell_rise": (6, 7), "fall_transition": (8, 8), "rise_transition": (7, 6)},
    "B2": {"cell_fall": (6, 8), "cell_rise": (6, 6), "fall_transition": (7, 8), "rise_transition": (7, 6)},
    "C1": {"cell_fall": (8, 11), "cell_rise": (8, 8), "fall_transition": (10, 9), "rise_transition": (8, 9)},
}


def test_a221oi_at_the_grids_that_meet_its_allowances_passes_the_size_limit(header):
    cell = a221oi_cell(lambda pin, table: A221OI_TO_MEET[pin][table], merged=("!A1&A2&B1&!B2", "A1&!A2&!B1&B2"))
    groups = cell["pins"][-1]["timing"]
    assert len(groups) == 20
    values = np.array([group["tables"]["cell_rise"] for group in groups if group["related_pin"] == "A1"])
    assert 0.01 < values.min() < 0.1 and 1 < values.max() < 2

    text = render_cell(cell, header, "gale_sg13g2_typ_1p20V_25C")
    size = len(text.encode())
    print(f"sg13g2_a221oi_1 at the grids that meet: {size} bytes")
    assert len(re.findall("lu_table_template", text)) == 10
    assert size == pytest.approx(47_761, rel=0.01) and size <= SIZE_LIMIT


def test_inv_8_sample_reaches_one_inv_1_input():
    samples = Path(__file__).parent.parent / "doc" / "samples"
    index_2 = re.search(r'index_2 \("([^"]+)"\)', (samples / "sg13g2_inv_8.lib").read_text()).group(1)
    inv_1 = (samples / "sg13g2_inv_1.lib").read_text()
    pin = inv_1[inv_1.index("pin (A)"):]
    lightest = min(float(re.search(rf"{edge}_capacitance : ([\d.e-]+);", pin).group(1)) for edge in ("rise", "fall"))
    assert float(index_2.split(",")[0]) <= lightest


def test_a_table_must_name_a_template_that_the_cell_declares(header):
    cell = o21ai_cell()
    cell["pins"][1]["timing"][0]["template"]["cell_fall"] = "gale_sg13g2_o21ai_1_B1_delay"
    with pytest.raises(LibertyError, match="cell_fall names template 'gale_sg13g2_o21ai_1_B1_delay'"):
        render_cell(cell, header, "gale_test")
    cell = o21ai_cell()
    del cell["pins"][1]["timing"][0]["template"]["cell_fall"]
    with pytest.raises(LibertyError, match="must name one template for each"):
        render_cell(cell, header, "gale_test")


def test_each_template_is_declared_once_with_its_own_indices(header):
    cell = o21ai_cell()
    cell["templates"]["gale_sg13g2_o21ai_1_A1_slew"] = {"index_1": [0.02, 1.2], "index_2": [0.002, 0.2]}
    text = render_cell(cell, header, "gale_test")
    assert text.count("lu_table_template (") == 2
    assert 'index_1 ("0.02,1.2");' in text
    other = o21ai_cell()
    other["cell"] = "sg13g2_o21ai_2"
    other["templates"]["gale_sg13g2_o21ai_1_A1_delay"]["index_1"] = [0.02, 0.2, 1.2]
    with pytest.raises(LibertyError, match="declared by another cell with other indices"):
        merge([o21ai_cell(), other], header, "gale_test")


def test_a_kit_with_bulk_pins_writes_them_as_pg_pins(header):
    cell = o21ai_cell()
    cell["supplies"] = {"power": "VPWR", "ground": "VGND", "nwell": "VPB", "pwell": "VNB"}
    text = render_cell(cell, header, "gale_test")
    group = parse_liberty(text).get_groups("cell")[0]
    assert {str(pin.args[0]).strip('"'): str(pin.get("pg_type")) for pin in group.get_groups("pg_pin")} == \
        {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}
    assert "voltage_map (VPB, 1.2);" in text and "voltage_map (VNB, 0);" in text
    assert "related_power_pin : VPWR;" in text and "VDD" not in text
    cell["supplies"] = {"power": "VPWR", "nwell": "VPB"}
    with pytest.raises(LibertyError, match="must name power and ground"):
        render_cell(cell, header, "gale_test")


def test_templates_with_the_same_indices_are_declared_once(header):
    cell = o21ai_cell()
    grid = cell["templates"]["gale_sg13g2_o21ai_1_A1_delay"]
    cell["templates"]["gale_sg13g2_o21ai_1_A1_slew"] = {"index_1": list(grid["index_1"]), "index_2": list(grid["index_2"])}
    cell["templates"]["gale_sg13g2_o21ai_1_A1_other"] = {"index_1": [0.02, 0.2, 1.2], "index_2": grid["index_2"]}
    timing = cell["pins"][1]["timing"][0]
    timing["template"]["rise_transition"] = "gale_sg13g2_o21ai_1_A1_slew"
    timing["template"]["fall_transition"] = "gale_sg13g2_o21ai_1_A1_other"
    text = render_cell(cell, header, "gale_test")
    assert re.findall(r"lu_table_template \((\w+)\)", text) == ["gale_sg13g2_o21ai_1_A1_delay",
                                                                "gale_sg13g2_o21ai_1_A1_other"]
    assert "rise_transition (gale_sg13g2_o21ai_1_A1_delay)" in text
    assert "fall_transition (gale_sg13g2_o21ai_1_A1_other)" in text
    parsed = parse_liberty(text).get_groups("cell")[0].get_groups("pin")[1].get_groups("timing")[0]
    assert parsed.get_groups("rise_transition")[0].get_array("values").tolist() == \
        written_values(timing["tables"]["rise_transition"], 1.0).tolist()


def test_the_golden_section_search_beats_the_middle_where_the_error_leans_to_one_side(monkeypatch):
    # 1/s curves hardest at the low end of an interval, so the best split lies below the geometric middle
    index_s, index_h = [0.02, 1.2], [1.0, 100.0]
    survey = _Survey([(lambda s, h: 0.01 / s + 0 * h, 1.0)], "t", None)

    def worse_half(point):
        return max(survey.worst([index_s[0], point], index_h)[0].ratio, survey.worst([point, index_s[1]], index_h)[0].ratio)

    middle = geometric(*index_s)
    monkeypatch.setattr("gale.liberty.GOLDEN_STEPS", 6)
    placed = survey.place(index_s, index_h, "s", 0, None, middle)
    assert index_s[0] < placed < middle
    assert worse_half(placed) < worse_half(middle)


@pytest.mark.parametrize("height, points", [(0.98, 5), (1.02, 6)])
def test_a_peak_between_the_survey_points_grows_the_grid_at_the_check(height, points):
    # a narrow peak at the first of 32 straight steps of the last slew interval, which no point of the
    # 16-step survey reaches
    low, high = START_S[3], START_S[4]
    peak = low + (high - low) / CHECK_STEPS
    survey_points = dense_points(low, high)
    width = 0.5 * min(abs(survey_points - peak).min(), peak - low)

    def surface(s, h):
        return height * TOLERANCE_NS * np.maximum(0, 1 - np.abs(s - peak) / width) + 0 * h

    assert _Survey([(surface, 1.0)], "t", None).worst(list(START_S), list(START_H))[0].ratio == 0
    grid = choose_grid([surface], S_RANGE, H_RANGE)
    assert grid.met and len(grid.index_s) == points
    assert read_densely(surface, grid, CHECK_STEPS) <= 1

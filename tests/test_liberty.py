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
    bilinear,
    choose_grids,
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


def choose_grid(surfaces, s_range, h_range, render_size=None, cell=None, allowance=1.0):
    sizes = None if render_size is None else (lambda indices: render_size(*(len(i) for i in indices["t"])))
    return One(choose_grids({"t": [(surface, allowance) for surface in surfaces]}, s_range, h_range, sizes, cell))


def check_ratios(surface, grid):
    s = np.array(grid.index_s)
    h = np.array(grid.index_h)
    nodes = surface(*np.meshgrid(s, h, indexing="ij"))
    middle_s = np.sqrt(s[:-1] * s[1:])
    middle_h = np.sqrt(h[:-1] * h[1:])
    ratios = []
    for points_s, points_h in ((middle_s, h), (s, middle_h), (middle_s, middle_h)):
        grid_s, grid_h = np.meshgrid(points_s, points_h, indexing="ij")
        model = surface(grid_s, grid_h)
        error = np.abs(bilinear(nodes, s, h, grid_s, grid_h) - model)
        ratios.append(error / np.maximum(TOLERANCE_PCT / 100 * np.abs(model), TOLERANCE_NS))
    return max(ratio.max() for ratio in ratios)


def test_grid_meets_tolerance_at_every_check_point():
    def delay(s, h):
        return smooth(s, 0.0025 * h)

    def transition(s, h):
        return smooth(s, 0.0025 * h, 1.3) + 0.04 * np.log(1 + 10 * s)

    grid = choose_grid([delay, transition], S_RANGE, H_RANGE)
    assert grid.met
    assert len(grid.index_s) * len(grid.index_h) > 25
    assert grid.worst.ratio <= 1
    assert check_ratios(delay, grid) <= 1
    assert check_ratios(transition, grid) <= 1


def last_interval_gain():
    low, high = START_S[3], START_S[4]
    middle = geometric(low, high)
    return (middle - low) * (high - middle)


@pytest.mark.parametrize("ratio, points", [(0.98, 5), (1.02, 6)])
def test_grid_inserts_a_point_just_past_tolerance(ratio, points):
    # Values stay under 40 ps, so the 0.6 ps floor is the bound and the error is k (m - s0)(s1 - m).
    k = ratio * TOLERANCE_NS / last_interval_gain()
    grid = choose_grid([lambda s, h: k * s**2], S_RANGE, H_RANGE)
    assert grid.met
    assert len(grid.index_s) == points
    assert grid.index_h == pytest.approx(START_H)
    if points == 6:
        assert grid.index_s[4] == pytest.approx(geometric(START_S[3], START_S[4]))


def one_insertion(n_s, n_h):
    return 1000 if n_s * n_h <= 30 else SIZE_LIMIT + 1


@pytest.mark.parametrize("shape, inserted", [("square", 4), ("inverse", 1)])
def test_grid_splits_worse_end_of_slew_axis(shape, inserted):
    surfaces = {
        "square": lambda s, h: 0.005 * s**2,         # worst in the last interval
        "inverse": lambda s, h: 0.0004 / s + 0 * h,  # worst in the first interval
    }
    grid = choose_grid([surfaces[shape]], S_RANGE, H_RANGE, render_size=one_insertion)
    assert len(grid.index_s) == 6
    assert grid.index_s[inserted] == pytest.approx(geometric(START_S[inserted - 1], START_S[inserted]))


@pytest.mark.parametrize("weight_s, weight_h, axis", [(3.0, 1.5, "s"), (1.5, 3.0, "h")])
def test_grid_splits_worse_axis(weight_s, weight_h, axis):
    low, high = START_H[3], START_H[4]
    middle = geometric(low, high)
    a = weight_s * TOLERANCE_NS / last_interval_gain()
    b = weight_h * TOLERANCE_NS / ((middle - low) * (high - middle))
    grid = choose_grid([lambda s, h: a * s**2 + b * h**2], S_RANGE, H_RANGE, render_size=one_insertion)
    assert not grid.met
    assert (len(grid.index_s), len(grid.index_h)) == ((6, 5) if axis == "s" else (5, 6))


@pytest.mark.parametrize("limit_size, met", [(SIZE_LIMIT, True), (SIZE_LIMIT + 1, False)])
def test_grid_size_cap(limit_size, met):
    k = 1.02 * TOLERANCE_NS / last_interval_gain()

    def size(n_s, n_h):
        return 1000 if n_s * n_h <= 25 else limit_size

    grid = choose_grid([lambda s, h: k * s**2], S_RANGE, H_RANGE, render_size=size)
    assert grid.met is met
    assert grid.stopped_by == (None if met else "size")
    if met:
        assert grid.worst.ratio <= 1
    else:
        assert grid.worst.ratio == pytest.approx(1.02)


def test_each_template_grows_from_its_own_tables_in_both_orders():
    # the slew template reads 3 times its share in the last slew interval, the delay template 1.5 times;
    # the worse one takes the first point, and each then grows from its own tables only
    k_slew = 3.0 * TOLERANCE_NS / last_interval_gain()
    k_delay = 1.5 * TOLERANCE_NS / last_interval_gain()
    tables = {"slew": [(lambda s, h: k_slew * s**2, 1.0)], "delay": [(lambda s, h: k_delay * s**2, 1.0)]}

    def one_insertion(indices):
        return 1000 if sum(len(s) * len(h) for s, h in indices.values()) <= 55 else SIZE_LIMIT + 1

    for order in (list(tables), list(tables)[::-1]):
        grids = choose_grids({name: tables[name] for name in order}, S_RANGE, H_RANGE, one_insertion)
        assert not grids.met and grids.stopped_by == "size"
        assert len(grids.indices["slew"][0]) == 6 and len(grids.indices["delay"][0]) == 5
        assert grids.worst.template == "delay" and grids.worst.ratio == pytest.approx(1.5)
        met = choose_grids({name: tables[name] for name in order}, S_RANGE, H_RANGE)
        assert met.met and met.indices["delay"][1] == pytest.approx(START_H) == met.indices["slew"][1]


@pytest.mark.parametrize("allowance, points", [(1.04, 5), (0.96, 6)])
def test_a_table_just_inside_and_just_past_its_allowance(allowance, points):
    # the error is 1.0 of the fixed share, in the last slew interval and between the load points
    k = TOLERANCE_NS / last_interval_gain()
    grid = choose_grid([lambda s, h: k * s**2 + 1e-7 * h], S_RANGE, H_RANGE, allowance=allowance)
    assert grid.met and len(grid.index_s) == points
    assert grid.worst.ratio <= 1


@pytest.mark.parametrize("allowance", [0.0, -1.0, 2.01, "1"])
def test_an_allowance_out_of_its_range_fails(allowance):
    with pytest.raises(LibertyError, match="allowance"):
        choose_grid([lambda s, h: s + h], S_RANGE, H_RANGE, allowance=allowance)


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


def test_values_read_back_at_four_digits(header):
    cell = o21ai_cell()
    text = render_cell(cell, header, "gale_test")
    library = parse_liberty(text)

    timing = library.get_groups("cell")[0].get_groups("pin")[1].get_groups("timing")[0]
    for name, table in cell["pins"][1]["timing"][0]["tables"].items():
        expected = [[float(f"{value:.4g}") for value in row] for row in table]
        assert timing.get_groups(name)[0].get_array("values").tolist() == expected

    rows = text.split("values (")[1].split(");")[0].splitlines()
    assert rows[0] == '"-0.001235,0.01235,0.1235",\\'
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
    """An a221oi_1-shaped cell: 21 timing groups of four tables, on a template for each related pin and kind
    of table whose points shape_of(pin, kind) gives. The C1 groups whose when strings merged names are
    written as one group, with the OR of their when strings."""
    inputs = ["A1", "A2", "B1", "B2", "C1"]
    templates = {}
    for pin in inputs:
        for kind in ("delay", "slew"):
            n_s, n_h = shape_of(pin, kind)
            templates[f"sg13g2_a221oi_1_{pin}_{kind}"] = {"index_1": np.geomspace(*S_RANGE, n_s).tolist(),
                                                               "index_2": (0.0025 * np.geomspace(*H_RANGE, n_h)).tolist()}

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
                names[table] = f"sg13g2_a221oi_1_{pin}_{'delay' if table.startswith('cell') else 'slew'}"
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


# The grids at which sg13g2_a221oi_1 meets its allowances with the C1 groups !A1&A2&B1&!B2 and A1&!A2&!B1&B2
# merged, 54,775 bytes, as build/reports/liberty_typ_sg13g2_a221oi_1.json gave them (doc/results.md, Liberty
# grids and remedies)
A221OI_TO_MEET = {("A1", "delay"): (7, 7), ("A1", "slew"): (8, 8), ("A2", "delay"): (7, 7), ("A2", "slew"): (7, 8),
                  ("B1", "delay"): (7, 8), ("B1", "slew"): (8, 8), ("B2", "delay"): (7, 8), ("B2", "slew"): (7, 8),
                  ("C1", "delay"): (8, 11), ("C1", "slew"): (9, 9)}


def test_a221oi_at_the_grids_that_meet_its_allowances_passes_the_size_limit(header):
    cell = a221oi_cell(lambda pin, kind: A221OI_TO_MEET[(pin, kind)], merged=("!A1&A2&B1&!B2", "A1&!A2&!B1&B2"))
    groups = cell["pins"][-1]["timing"]
    assert len(groups) == 20
    values = np.array([group["tables"]["cell_rise"] for group in groups if group["related_pin"] == "A1"])
    assert 0.01 < values.min() < 0.1 and 1 < values.max() < 2

    size = len(render_cell(cell, header, "sg13g2_a221oi_1").encode())
    print(f"sg13g2_a221oi_1 at the grids that meet: {size} bytes")
    assert size == pytest.approx(54_775, rel=0.03) and size > SIZE_LIMIT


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

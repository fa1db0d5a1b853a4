import math
import os
import re
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

import numpy as np

from gale.bench import STEP_SHARE_PCT
from gale.fit import BOUND_NS, BOUND_PCT
from gale.jsonfile import read_checked
from gale.kit import CAP_UNITS, HEADER_KEYS, TIME_UNITS

TOLERANCE_PCT = 1.5     # interpolation share
TOLERANCE_NS = 0.0006   # 0.6 ps
SIZE_LIMIT = 50_000     # bytes per cell file
START_POINTS = 5        # per axis, log-spaced
POINT_LIMIT = 40        # per axis, guards a surface that never converges
MAX_ALLOWANCE = 2.0     # an arc's own allowance is at most twice the fixed share
INDEX_DIGITS = 4        # significant digits of a template's index, at which the tables are evaluated
VALUE_DIGITS = 4        # significant digits of a table value
VALUE_RESOLUTION_PS = 0.1

DEFAULT_SUPPLIES = {"power": "VDD", "ground": "VSS"}
PG_TYPES = {"power": "primary_power", "ground": "primary_ground", "nwell": "nwell", "pwell": "pwell"}

TABLE_ORDER = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
TIMING_SENSES = ("positive_unate", "negative_unate", "non_unate")
TIMING_TYPES = (
    "combinational",
    "combinational_rise",
    "combinational_fall",
    "three_state_enable",
    "three_state_enable_rise",
    "three_state_enable_fall",
    "three_state_disable",
    "three_state_disable_rise",
    "three_state_disable_fall",
)
THRESHOLD_KEYS = tuple(key for key in HEADER_KEYS if "threshold" in key or key == "slew_derate_from_library")
NOMINAL_KEYS = ("nom_process", "nom_temperature", "nom_voltage")
CONDITION_KEYS = ("process", "temperature", "voltage")
CAPACITANCE_KEYS = ("capacitance", "rise_capacitance", "fall_capacitance")

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")


class LibertyError(Exception):
    pass


class Worst(NamedTuple):
    ratio: float        # interpolation error over the table's allowed error
    s: float            # ns
    h: float
    table: int          # position in its template's table list
    template: str = None


@dataclass
class Grids:
    indices: dict       # template name -> (index_s, index_h)
    worst: Worst        # the worst table of the cell
    met: bool
    stopped_by: str = None      # "size" or "points" when not met
    check: Worst = None         # the worst table read at CHECK_STEPS


# ACCURACY BUDGET
# Shares of the specification's bound of 5 % or 2 ps. The fixed interpolation share of 1.5 % or 0.6 ps is
# 0.3 of the bound on either side, and the step share and the margin take 0.5 % each.
MARGIN_PCT = 0.5
FIXED_SHARE = TOLERANCE_PCT / BOUND_PCT
STEP_AND_MARGIN = (STEP_SHARE_PCT + MARGIN_PCT) / BOUND_PCT


def allowance(fit_share):
    """An arc's own interpolation allowance, as a factor on the fixed share: what the bound leaves after the
    arc's worst in-sample fit error (a share of the bound), the step share and the margin, at most
    MAX_ALLOWANCE."""
    if isinstance(fit_share, bool) or not isinstance(fit_share, (int, float)) or not 0 <= fit_share < math.inf:
        raise LibertyError(f"fit error {fit_share!r} is not a share of the bound")
    left = 1 - fit_share - STEP_AND_MARGIN
    if left <= 0:
        raise LibertyError(f"a fit error of {fit_share:.2f} of the bound leaves no interpolation allowance")
    return min(MAX_ALLOWANCE, left / FIXED_SHARE)


# CELL VIEW

VIEW_KEYS = ["cell", "area", "templates", "comment", "pins"]


def check_view(data, label):
    missing = [key for key in VIEW_KEYS if not isinstance(data, dict) or key not in data]
    if missing:
        raise LibertyError(f"{label}: the cell view has no {', '.join(missing)}")


def read_view(path):
    return read_checked(path, check_view, LibertyError)


# INTERPOLATION

def bilinear(values, index_1, index_2, x, y):
    axis_1 = _axis(index_1, "index_1")
    axis_2 = _axis(index_2, "index_2")
    table = np.asarray(values, dtype=float)
    if table.shape != (len(axis_1), len(axis_2)):
        raise LibertyError(f"table of shape {table.shape} does not match its indices ({len(axis_1)} by {len(axis_2)})")

    x, y = np.broadcast_arrays(np.asarray(x, dtype=float), np.asarray(y, dtype=float))
    i = np.clip(np.searchsorted(axis_1, x, side="right") - 1, 0, len(axis_1) - 2)
    j = np.clip(np.searchsorted(axis_2, y, side="right") - 1, 0, len(axis_2) - 2)

    # Fractions run past 0 and 1 outside the index, which extrapolates from the end interval.
    t = (x - axis_1[i]) / (axis_1[i + 1] - axis_1[i])
    u = (y - axis_2[j]) / (axis_2[j + 1] - axis_2[j])
    result = ((1 - t) * (1 - u) * table[i, j] + t * (1 - u) * table[i + 1, j]
              + (1 - t) * u * table[i, j + 1] + t * u * table[i + 1, j + 1])
    return result[()]


def _axis(index, label):
    axis = np.asarray(index, dtype=float)
    if axis.ndim != 1 or len(axis) < 2:
        raise LibertyError(f"{label} needs at least two points, got {index!r}")
    if not np.all(np.isfinite(axis)) or np.any(np.diff(axis) <= 0):
        raise LibertyError(f"{label} is not finite and strictly increasing: {index!r}")
    return axis


# GRID
# The survey reads every interval at its geometric middle and at DENSE_STEPS - 1 points evenly spaced on a
# straight and on a log scale, along both edges and across the cell. A survey of geometric middles alone
# passed o21ai_1 and nand2_1 tables whose error peaks inside wide intervals, 1.06 of their share when read at
# 16 steps per interval. One of 8 straight steps passed ebufn_2 and inv_8 tables that 16 steps read at 1.05
# and 1.04, and one of 16 straight steps passed a sky130 buf_1 table, whose load interval from h = 2 to 100
# errs most near h = 4, that 32 straight steps read at 1.14.
DENSE_STEPS = 16
CHECK_STEPS = 32
# Readings of the golden-section search that places each new point, or 0 for the geometric middle. Six
# readings saved 134 bytes on o21ai_1 and none on a221oi_1 (18 bytes more), whose Liberty step took three
# times as long with them in a trial, so the geometric middle stays.
GOLDEN_STEPS = 0


def choose_grids(templates, s_range, h_range, render_size=None, cell=None, limit=SIZE_LIMIT, snap=None,
                 written=None, remove=True):
    """templates: name -> list of (table, allowance), a table being a callable (s, h) -> values and its
    allowance the factor on the fixed interpolation share. Every template starts at START_POINTS by
    START_POINTS, and one point at a time goes into the template and axis interval with the worst error
    until every table is within its allowance. A removal pass then takes out each inner point whose
    template still meets without it. render_size takes name -> (index_s, index_h) and gives the cell file's
    bytes, which must stay within limit. snap gives the slew and the load ratio of the nearest written index
    value, and written gives the table values that the file carries, so the survey reads what is written."""
    label = cell or "grid"
    if not templates or not all(templates.values()):
        raise LibertyError(f"{label}: no tables to place a grid on")
    s_low, s_high = _span(s_range, "s_range", label)
    h_low, h_high = _span(h_range, "h_range", label)
    snap_s, snap_h = snap or (None, None)
    start_s = _start(s_low, s_high, snap_s, label, "slew")
    start_h = _start(h_low, h_high, snap_h, label, "load")
    indices = {name: (list(start_s), list(start_h)) for name in templates}
    surveys = {name: _Survey(templates[name], f"{label} {name}", written) for name in templates}
    found = {name: surveys[name].worst(*indices[name]) for name in templates}

    # GROWTH
    stopped_by = None
    while True:
        name = _worst_name(found)
        worst, (axis, interval) = found[name]
        if worst.ratio <= 1:
            break
        grown = _grow(indices[name], axis, interval, snap_s if axis == "s" else snap_h, surveys[name])
        if grown is None:
            stopped_by = "points"
            break
        indices[name] = grown
        found[name] = surveys[name].worst(*grown)

    # REMOVAL
    if stopped_by is None and remove:
        for name in templates:
            indices[name] = surveys[name].remove(*indices[name])
            found[name] = surveys[name].worst(*indices[name])

    # CHECK
    # Each grid is read again at CHECK_STEPS, and a template that a peak between the survey's points puts past
    # its share grows on at that reading.
    fines = {name: _Survey(templates[name], f"{label} {name}", written, CHECK_STEPS) for name in templates}
    for name in templates if stopped_by is None else ():
        fine = fines[name]
        while stopped_by is None:
            worst, (axis, interval) = fine.worst(*indices[name])
            found[name] = max(found[name], (worst, (axis, interval)), key=lambda entry: entry[0].ratio)
            if worst.ratio <= 1:
                break
            grown = _grow(indices[name], axis, interval, snap_s if axis == "s" else snap_h)
            if grown is None:
                stopped_by = "points"
                break
            indices[name] = grown
            found[name] = surveys[name].worst(*grown)

    name = _worst_name(found)
    worst = found[name][0]._replace(template=name)
    if stopped_by is None and render_size is not None and _too_big(render_size, indices, label, limit):
        stopped_by = "size"
    checked = {name: fines[name].worst(*indices[name]) for name in templates}
    check = checked[_worst_name(checked)][0]._replace(template=_worst_name(checked))
    return Grids(indices, worst, stopped_by is None, stopped_by, check)


def read_grids(templates, indices, steps, written=None, cell=None):
    """The worst table of placed grids, read at steps evenly spaced points of every interval and its
    geometric middle, as a check of the survey."""
    found = {name: _Survey(templates[name], f"{cell or 'grid'} {name}", written, steps).worst(*indices[name])
             for name in templates}
    name = _worst_name(found)
    return found[name][0]._replace(template=name)


def _start(low, high, snap, label, what):
    points = [float(value) for value in np.geomspace(low, high, START_POINTS)]
    if snap is None:
        return points
    # the ends snap inward, so no written index lies outside the fitted range
    out = [snap(points[0], "up")] + [snap(value, "near") for value in points[1:-1]] + [snap(points[-1], "down")]
    if np.any(np.diff(out) <= 0):
        raise LibertyError(f"{label}: the {what} axis {low:.6g} to {high:.6g} is too short for {START_POINTS} "
                           f"written points")
    return out


def _grow(grid, axis, interval, snap, survey=None):
    """The grid with one more point in an interval of one axis, or None where it can take no more."""
    index_s, index_h = (list(index) for index in grid)
    index = index_s if axis == "s" else index_h
    point = _split(index[interval], index[interval + 1], snap)
    if point is not None and survey is not None and GOLDEN_STEPS:
        point = survey.place(index_s, index_h, axis, interval, snap, point)
    if point is None or len(index) >= POINT_LIMIT:
        return None
    index.insert(interval + 1, point)
    return index_s, index_h


def _split(low, high, snap):
    """The point that splits an interval, its geometric middle, or None where the written index has no
    value strictly inside it."""
    middle = math.sqrt(low * high)
    if snap is None:
        return middle
    for candidate in (snap(middle, "near"), snap(middle, "up"), snap(middle, "down")):
        if low < candidate < high:
            return candidate
    return None


def _worst_name(found):
    """The template whose worst table reads worst; of equal ones, the first."""
    names = list(found)
    ratios = [found[name][0].ratio for name in names]
    return names[int(np.argmax(ratios))]


def _span(bounds, label, cell):
    try:
        low, high = (float(value) for value in bounds)
    except (TypeError, ValueError):
        raise LibertyError(f"{cell}: {label} must be two numbers, got {bounds!r}") from None
    if not (0 < low < high < math.inf):
        raise LibertyError(f"{cell}: {label} {bounds!r} is not a positive increasing pair")
    return low, high


def _too_big(render_size, indices, label, limit):
    size = render_size(indices)
    if isinstance(size, bool) or not isinstance(size, (int, np.integer)) or size <= 0:
        shape = ", ".join(f"{name} {len(s)} by {len(h)}" for name, (s, h) in indices.items())
        raise LibertyError(f"{label}: render_size gave {size!r} for {shape}, not a byte count")
    return size > limit


def dense_points(low, high, steps=DENSE_STEPS):
    """The survey's points inside one interval: the geometric middle, steps - 1 evenly spaced and as many
    evenly spaced on a log scale."""
    fractions = np.arange(1, steps) / steps
    even = low + (high - low) * fractions
    logarithmic = low * (high / low) ** fractions
    return np.unique(np.concatenate(([math.sqrt(low * high)], even, logarithmic)))


class _Survey:
    """The dense survey of one template's tables, kept cell by cell: a cell's error depends only on its own
    four corners, so a grid that gains or loses a point reads only its new cells."""

    def __init__(self, tables, label, written, steps=DENSE_STEPS):
        for position, (_, allowance) in enumerate(tables):
            if isinstance(allowance, bool) or not isinstance(allowance, (int, float)) or \
                    not 0 < allowance <= MAX_ALLOWANCE:
                raise LibertyError(f"{label}: table {position} has allowance {allowance!r}, not in "
                                   f"(0, {MAX_ALLOWANCE}]")
        self.tables, self.label, self.written, self.steps = tables, label, written, steps
        self.cells = {}     # (table, s0, s1, h0, h1) -> (ratio, s, h, axis to split)

    def _fill(self, index_s, index_h):
        pairs_s = list(zip(index_s[:-1], index_s[1:]))
        pairs_h = list(zip(index_h[:-1], index_h[1:]))
        for position in range(len(self.tables)):
            for pair_s in pairs_s:
                missing = [pair_h for pair_h in pairs_h if (position, *pair_s, *pair_h) not in self.cells]
                if missing:
                    self._read(position, pair_s, missing)

    def _read(self, position, pair_s, pairs_h):
        """One strip of cells along h in one call of the table."""
        surface, allowance = self.tables[position]
        points_s = np.concatenate(([pair_s[0]], dense_points(*pair_s, self.steps), [pair_s[1]]))
        blocks = [np.concatenate(([low], dense_points(low, high, self.steps), [high])) for low, high in pairs_h]
        model = _evaluate(surface, points_s, np.concatenate(blocks), position, self.label)
        t = (points_s - pair_s[0]) / (pair_s[1] - pair_s[0])
        start = 0
        for (low, high), points_h in zip(pairs_h, blocks):
            block = model[:, start:start + len(points_h)]
            start += len(points_h)
            corners = block[np.ix_([0, -1], [0, -1])]
            nodes = corners if self.written is None else np.asarray(self.written(corners), dtype=float)
            u = (points_h - low) / (high - low)
            interpolated = ((1 - t)[:, None] * (1 - u)[None, :] * nodes[0, 0] + t[:, None] * (1 - u)[None, :] * nodes[1, 0]
                            + (1 - t)[:, None] * u[None, :] * nodes[0, 1] + t[:, None] * u[None, :] * nodes[1, 1])
            allowed = allowance * np.maximum(TOLERANCE_PCT / 100 * np.abs(block), TOLERANCE_NS)
            ratio = np.abs(interpolated - block) / allowed
            i, j = np.unravel_index(np.argmax(ratio), ratio.shape)
            last_i, last_j = ratio.shape[0] - 1, ratio.shape[1] - 1
            edges_s = ratio[1:-1][:, [0, -1]].max()     # along s, at a load point
            edges_h = ratio[:, 1:-1][[0, -1]].max()     # along h, at a slew point
            if j in (0, last_j) and 0 < i < last_i:
                axis = "s"
            elif i in (0, last_i) and 0 < j < last_j:
                axis = "h"
            else:
                # a point inside the cell carries the curvature of both axes, so the worse edges choose
                axis = "s" if edges_s >= edges_h else "h"
            self.cells[(position, *pair_s, low, high)] = (float(ratio[i, j]), float(points_s[i]),
                                                          float(points_h[j]), axis)

    def worst(self, index_s, index_h):
        """The worst cell of every table, as its Worst and the (axis, interval) to split."""
        self._fill(index_s, index_h)
        best = None
        for position in range(len(self.tables)):
            for a, pair_s in enumerate(zip(index_s[:-1], index_s[1:])):
                for b, pair_h in enumerate(zip(index_h[:-1], index_h[1:])):
                    ratio, s, h, axis = self.cells[(position, *pair_s, *pair_h)]
                    if best is None or ratio > best[0].ratio:
                        best = (Worst(ratio, s, h, position), (axis, a if axis == "s" else b))
        return best

    def _strips(self, index_s, index_h, axis, first, last):
        """The worst ratio of the cells between points first and last of one axis, over every table."""
        self._fill(index_s, index_h)
        pairs_s = list(zip(index_s[:-1], index_s[1:]))
        pairs_h = list(zip(index_h[:-1], index_h[1:]))
        if axis == "s":
            pairs_s = pairs_s[first:last]
        else:
            pairs_h = pairs_h[first:last]
        return max(self.cells[(position, *pair_s, *pair_h)][0] for position in range(len(self.tables))
                   for pair_s in pairs_s for pair_h in pairs_h)

    def place(self, index_s, index_h, axis, interval, snap, middle):
        """Where a point that splits an interval leaves the worse of its two new intervals best, by a
        golden-section search over the log of the position with GOLDEN_STEPS readings. The geometric middle
        stays unless a reading beats it."""
        index = index_s if axis == "s" else index_h
        low, high = index[interval], index[interval + 1]

        def reading(point):
            trial = index[:interval + 1] + [point] + index[interval + 1:]
            trial_s, trial_h = (trial, index_h) if axis == "s" else (index_s, trial)
            return self._strips(trial_s, trial_h, axis, interval, interval + 2)

        def at(x):
            point = math.exp(x) if snap is None else snap(math.exp(x), "near")
            return point if low < point < high else None

        best, best_reading = middle, reading(middle)
        a, b = math.log(low), math.log(high)
        ratio = (math.sqrt(5) - 1) / 2
        c, d = b - ratio * (b - a), a + ratio * (b - a)
        readings = {}
        for _ in range(GOLDEN_STEPS):
            for x in (c, d):
                point = at(x)
                if x not in readings:
                    readings[x] = reading(point) if point is not None else math.inf
                    if readings[x] < best_reading:
                        best, best_reading = point, readings[x]
            if readings[c] <= readings[d]:
                b, d = d, c
                c = b - ratio * (b - a)
            else:
                a, c = c, d
                d = a + ratio * (b - a)
        return best

    def _score(self, index_s, index_h, axis, k):
        """How well the cells on both sides of inner point k read, as their worst ratio."""
        self._fill(index_s, index_h)
        pairs_s = list(zip(index_s[:-1], index_s[1:]))
        pairs_h = list(zip(index_h[:-1], index_h[1:]))
        if axis == "s":
            pairs_s = pairs_s[k - 1:k + 1]
        else:
            pairs_h = pairs_h[k - 1:k + 1]
        return max(self.cells[(position, *pair_s, *pair_h)][0] for position in range(len(self.tables))
                   for pair_s in pairs_s for pair_h in pairs_h)

    def remove(self, index_s, index_h):
        """Each inner point in turn, from the one whose neighbouring cells read best, stays out where every
        table still meets without it."""
        index_s, index_h = list(index_s), list(index_h)
        order = sorted([(self._score(index_s, index_h, "s", k), 0, index_s[k]) for k in range(1, len(index_s) - 1)]
                       + [(self._score(index_s, index_h, "h", k), 1, index_h[k]) for k in range(1, len(index_h) - 1)])
        for _, axis, value in order:
            index = index_s if axis == 0 else index_h
            if len(index) <= 2:
                continue
            trial = [point for point in index if point != value]
            trial_s, trial_h = (trial, index_h) if axis == 0 else (index_s, trial)
            if self.worst(trial_s, trial_h)[0].ratio <= 1:
                index[:] = trial
        return index_s, index_h


def _evaluate(surface, points_s, points_h, position, label):
    grid_s, grid_h = np.meshgrid(points_s, points_h, indexing="ij")
    values = np.asarray(surface(grid_s, grid_h), dtype=float)
    if values.shape != grid_s.shape:
        raise LibertyError(f"{label}: table {position} returned shape {values.shape} for points of shape {grid_s.shape}")
    bad = ~np.isfinite(values)
    if bad.any():
        i, j = np.argwhere(bad)[0]
        raise LibertyError(f"{label}: table {position} is not finite at s = {grid_s[i, j]:.4g} ns, h = {grid_h[i, j]:.4g}")
    return values


# TEXT

def render_cell(cell, header, library_name):
    return _library([cell], header, library_name)


def merge(cells, header, library_name):
    if not cells:
        raise LibertyError(f"{library_name}: no cells to merge")
    return _library(cells, header, library_name)


def write_text(path, text):
    path = Path(path)
    try:
        data = text.encode("ascii")
    except UnicodeEncodeError as error:
        raise LibertyError(f"{path.name}: text is not ASCII at character {error.start}") from None
    path.parent.mkdir(parents=True, exist_ok=True)

    # Write beside the target and rename, so a reader never sees half a library.
    partial = path.with_name(path.name + ".partial")
    partial.write_bytes(data)
    os.replace(partial, path)


def _library(cells, header, library_name):
    _check_name(library_name, "library", library_name)
    lines = _header(header, library_name, _supplies(cells[0]) if cells else DEFAULT_SUPPLIES)
    time, cap = _units(header)

    templates = {}
    names = set()
    for cell in cells:
        name = _required(cell, "cell", "cell", library_name)
        _check_name(name, "cell", library_name)
        if name in names:
            raise LibertyError(f"{library_name}: cell {name} appears twice")
        names.add(name)
        own = _required(cell, "templates", "templates", name)
        if not isinstance(own, dict) or not own:
            raise LibertyError(f"{name}: templates must name at least one grid")
        for template, grid in own.items():
            _check_name(template, "template", name)
            where = f"{name} template {template}"
            index_1 = _index(_required(grid, "index_1", "index_1", where), "index_1", where, time)
            index_2 = _index(_required(grid, "index_2", "index_2", where), "index_2", where, cap)
            if template in templates and templates[template] != (index_1, index_2):
                raise LibertyError(f"{name}: template {template} is declared by another cell with other indices")
            templates[template] = (index_1, index_2)

    canonical = shared_templates(templates)
    for template, (index_1, index_2) in templates.items():
        if canonical[template] != template:
            continue
        lines += [
            f"  lu_table_template ({template}) {{",
            "    variable_1 : input_net_transition;",
            "    variable_2 : total_output_net_capacitance;",
            f"    index_1 (\"{_row(index_1, INDEX_DIGITS)}\");",
            f"    index_2 (\"{_row(index_2, INDEX_DIGITS)}\");",
            "  }",
        ]
    for cell in cells:
        lines += _cell(cell, time, cap, canonical)
    lines.append("}")
    return "\n".join(lines) + "\n"


def shared_templates(templates):
    """Templates with the same indices are declared once, under the first name, and every table names that
    one. templates: name -> (index_1, index_2); gives name -> the name declared."""
    first = {}
    return {name: first.setdefault(indices, name) for name, indices in templates.items()}


# HEADER

def _header(header, library_name, supplies):
    def value(key):
        if key not in header:
            raise LibertyError(f"{library_name}: header has no {key}")
        return header[key]

    value("time_unit")
    value("capacitive_load_unit")
    _units(header, library_name)

    def plain(key):
        item = value(key)
        if isinstance(item, bool) or not isinstance(item, (int, float)) or not math.isfinite(item):
            raise LibertyError(f"{library_name}: header {key} is not a number: {item!r}")
        return f"{item:g}"

    lines = [
        f"library ({library_name}) {{",
        "  delay_model : table_lookup;",
        f"  time_unit : \"{header['time_unit']}\";",
        f"  voltage_unit : \"{_text(value('voltage_unit'), 'voltage_unit', library_name)}\";",
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1pW";',
        f"  capacitive_load_unit (1,{header['capacitive_load_unit'][1]});",
        '  pulling_resistance_unit : "1kohm";',
    ]
    lines += [f"  {key} : {plain(key)};" for key in THRESHOLD_KEYS + NOMINAL_KEYS]
    lines.append(f"  operating_conditions ({library_name}) {{")
    lines += [f"    {key} : {plain(key)};" for key in CONDITION_KEYS]
    lines += [
        "  }",
        f"  default_operating_conditions : {library_name};",
    ]
    for role, net in supplies.items():
        lines.append(f"  voltage_map ({net}, {plain('voltage') if role in ('power', 'nwell') else 0});")
    return lines


def _units(header, library_name="the library"):
    """How many of the header's time and capacitance units make one ns and one pF. GALE works in ns and pF,
    and the written tables take the kit's own units."""
    time, cap = header.get("time_unit"), header.get("capacitive_load_unit")
    if time not in TIME_UNITS:
        raise LibertyError(f"{library_name}: time_unit {time!r} is not one of {', '.join(TIME_UNITS)}")
    if not isinstance(cap, (list, tuple)) or len(cap) != 2 or cap[0] != 1 or cap[1] not in CAP_UNITS:
        raise LibertyError(f"{library_name}: capacitive_load_unit {cap!r} is not 1,pf or 1,ff")
    return 1.0 / TIME_UNITS[time], 1.0 / CAP_UNITS[cap[1]]


# CELLS

def _cell(cell, time, cap, canonical):
    name = cell["cell"]
    lines = []
    comment = cell.get("comment")
    if comment is not None:
        text = _text(comment, "comment", name)
        if "*/" in text:
            raise LibertyError(f"{name}: comment contains */, which would end it early")
        lines.append(f"  /* {text} */")

    area = _required(cell, "area", "area", name)
    if isinstance(area, bool) or not isinstance(area, (int, float)) or not area > 0:
        raise LibertyError(f"{name}: area {area!r} is not a positive number")
    lines += [
        f"  cell ({name}) {{",
        f"    area : {area:g};",
    ]
    for role, net in _supplies(cell).items():
        _check_name(net, "supply pin", name)
        lines += [f"    pg_pin ({net}) {{", f"      pg_type : {PG_TYPES[role]};", f"      voltage_name : {net};", "    }"]

    pins = _required(cell, "pins", "pins", name)
    if not pins:
        raise LibertyError(f"{name}: no pins")
    seen = set()
    inputs = set()
    for pin in pins:
        pin_name = _required(pin, "name", "pin name", name)
        _check_name(pin_name, "pin", name)
        if pin_name in seen:
            raise LibertyError(f"{name}: pin {pin_name} appears twice")
        seen.add(pin_name)
        if pin.get("direction") == "input":
            inputs.add(pin_name)
    if not any(pin.get("direction") == "output" for pin in pins):
        raise LibertyError(f"{name}: no output pin")

    for pin in pins:
        lines += _pin(pin, cell, inputs, time, cap, canonical)
    lines.append("  }")
    return lines


def _pin(pin, cell, inputs, time, cap, canonical):
    name = cell["cell"]
    where = f"{name} pin {pin['name']}"
    direction = pin.get("direction")
    if direction not in ("input", "output"):
        raise LibertyError(f"{where}: direction {direction!r} is not input or output")
    lines = [
        f"    pin ({pin['name']}) {{",
        f"      direction : {direction};",
        f"      related_power_pin : {_supplies(cell)['power']};",
        f"      related_ground_pin : {_supplies(cell)['ground']};",
    ]

    if direction == "input":
        for key in ("function", "three_state", "timing"):
            if pin.get(key):
                raise LibertyError(f"{where}: an input carries {key}")
        lines += _capacitances(pin, where, True, cap)
        lines.append("    }")
        return lines

    function = _text(_required(pin, "function", "function", where), "function", where)
    lines.append(f"      function : \"{function}\";")
    if pin.get("three_state") is not None:
        lines.append(f"      three_state : \"{_text(pin['three_state'], 'three_state', where)}\";")
    lines += _capacitances(pin, where, False, cap)

    for group in pin.get("timing") or []:
        lines += _timing(group, cell, where, inputs, time, cap, canonical)
    lines.append("    }")
    return lines


def _capacitances(pin, where, required, cap):
    present = [key for key in CAPACITANCE_KEYS if pin.get(key) is not None]
    if not present and not required:
        return []
    lines = []
    for key in CAPACITANCE_KEYS:
        item = pin.get(key)
        if item is None:
            raise LibertyError(f"{where}: {key} is missing")
        if isinstance(item, bool) or not isinstance(item, (int, float)) or not item > 0 or not math.isfinite(item):
            raise LibertyError(f"{where}: {key} {item!r} is not a positive number")
        lines.append(f"      {key} : {_number(item * cap, 6)};")
    return lines


def _timing(group, cell, where, inputs, time, cap, canonical):
    related = _required(group, "related_pin", "related_pin", where)
    if related not in inputs:
        raise LibertyError(f"{where}: related_pin {related!r} is not an input of the cell")
    where = f"{where} from {related}"
    sense = group.get("timing_sense")
    if sense not in TIMING_SENSES:
        raise LibertyError(f"{where}: timing_sense {sense!r} is not one of {', '.join(TIMING_SENSES)}")
    kind = group.get("timing_type")
    if kind not in TIMING_TYPES:
        raise LibertyError(f"{where}: timing_type {kind!r} is not one of {', '.join(TIMING_TYPES)}")

    lines = [
        "      timing () {",
        f"        related_pin : \"{related}\";",
        f"        timing_sense : {sense};",
        f"        timing_type : {kind};",
    ]
    for key in ("when", "sdf_cond"):
        if group.get(key) is not None:
            lines.append(f"        {key} : \"{_text(group[key], key, where)}\";")

    tables = _required(group, "tables", "tables", where)
    unknown = sorted(set(tables) - set(TABLE_ORDER))
    if unknown:
        raise LibertyError(f"{where}: unknown table {', '.join(unknown)}")
    if not tables:
        raise LibertyError(f"{where}: no tables")

    # Each table names its template. A pin with its own capacitance is looked up at external plus pin load,
    # so its group carries its own index_2, one list per table because rise and fall capacitance differ.
    names = _required(group, "template", "template", where)
    if not isinstance(names, dict) or set(names) != set(tables):
        raise LibertyError(f"{where}: template must name one template for each of {sorted(tables)}")
    override = group.get("index_2")
    if override is not None and (not isinstance(override, dict) or set(override) != set(tables)):
        raise LibertyError(f"{where}: index_2 must give one list for each of {sorted(tables)}")

    for table in TABLE_ORDER:
        if table not in tables:
            continue
        template = names[table]
        if template not in cell["templates"]:
            raise LibertyError(f"{where}: {table} names template {template!r}, which the cell does not declare")
        grid = cell["templates"][template]
        index_1 = _index(grid["index_1"], "index_1", f"{where} {table}", time)
        if override is None:
            index_2 = _index(grid["index_2"], "index_2", f"{where} {table}", cap)
        else:
            index_2 = _index(override[table], "index_2", f"{where} {table}", cap)
            if len(index_2) != len(grid["index_2"]):
                raise LibertyError(f"{where}: {table} has {len(index_2)} load points, its template {len(grid['index_2'])}")
        values = np.asarray(tables[table], dtype=float) * time
        if values.shape != (len(index_1), len(index_2)):
            raise LibertyError(f"{where}: {table} has shape {values.shape}, the grid is {len(index_1)} by {len(index_2)}")
        if not np.all(np.isfinite(values)):
            raise LibertyError(f"{where}: {table} holds a value that is not finite")
        lines.append(f"        {table} ({canonical[template]}) {{")
        if override is not None:
            lines.append(f"index_1 (\"{_row(index_1, 6)}\");")
            lines.append(f"index_2 (\"{_row(index_2, 6)}\");")
        decimals = value_decimals(time)
        rows = ",\\\n".join("\"" + ",".join(value_text(value, decimals) for value in row) + "\"" for row in values)
        lines.append(f"values ({rows});")
        lines.append("        }")
    lines.append("      }")
    return lines


# FORMAT AND CHECKS

def _supplies(cell):
    """The supply pins of a cell by role, power and ground and, in a kit that draws them apart, the bulks."""
    supplies = cell.get("supplies") or DEFAULT_SUPPLIES
    if not isinstance(supplies, dict) or set(supplies) - set(PG_TYPES) or not {"power", "ground"} <= set(supplies):
        raise LibertyError(f"{cell.get('cell')}: supplies {supplies!r} must name power and ground, and may name "
                           f"nwell and pwell")
    return {role: supplies[role] for role in PG_TYPES if role in supplies}


def value_decimals(time):
    """The decimals of a table value in the library's time unit, for a resolution of VALUE_RESOLUTION_PS.
    time: how many of the unit make one ns."""
    decimals = -math.log10(VALUE_RESOLUTION_PS * 1e-3 * time)
    if abs(decimals - round(decimals)) > 1e-9 or decimals < 0:
        raise LibertyError(f"a time unit of {1 / time:g} ns gives no whole number of decimals for "
                           f"{VALUE_RESOLUTION_PS} ps")
    return int(round(decimals))


def value_text(value, decimals):
    """A table value at VALUE_DIGITS significant digits, but never finer than decimals."""
    value = float(value)
    if value == 0 or not math.isfinite(value):
        return _number(value)
    places = VALUE_DIGITS - 1 - math.floor(math.log10(abs(value)))
    text = f"{value:.{max(0, min(places, decimals))}f}"
    if "." in text:
        text = text.rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def written_values(values, time):
    """The table values, in ns, that the file carries for values in ns."""
    decimals = value_decimals(time)
    array = np.asarray(values, dtype=float)
    return np.vectorize(lambda value: float(value_text(value * time, decimals)) / time, otypes=[float])(array)


def snap_value(value, direction, digits=None):
    """The nearest value, or the nearest above or below, that digits (INDEX_DIGITS) significant digits write
    exactly."""
    digits = digits or INDEX_DIGITS
    value = float(value)
    if not value > 0 or not math.isfinite(value):
        raise LibertyError(f"index value {value!r} is not positive")
    step = 10.0 ** (math.floor(math.log10(value)) - digits + 1)
    rounding = {"near": round, "up": math.ceil, "down": math.floor}[direction]
    return float(_number(rounding(value / step) * step, digits))


def _number(value, digits=4):
    text = np.format_float_positional(float(value), precision=digits, unique=False, fractional=False, trim="-")
    return "0" if text == "-0" else text


def _row(values, digits=4):
    return ",".join(_number(value, digits) for value in values)


def _index(values, label, where, scale=1.0):
    try:
        return tuple(float(value) * scale for value in _axis(values, label))
    except LibertyError as error:
        raise LibertyError(f"{where}: {error}") from None


def _required(mapping, key, label, where):
    if key not in mapping or mapping[key] is None:
        raise LibertyError(f"{where}: {label} is missing")
    return mapping[key]


def _text(item, label, where):
    if not isinstance(item, str) or not item or '"' in item or "\\" in item or not item.isascii():
        raise LibertyError(f"{where}: {label} {item!r} is not plain ASCII text without quotes")
    return item


def _check_name(item, label, where):
    if not isinstance(item, str) or not NAME.match(item):
        raise LibertyError(f"{where}: {label} name {item!r} is not a plain identifier")

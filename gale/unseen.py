import csv
from pathlib import Path

import numpy as np
from scipy.stats import qmc

from gale import fit as fitmod
from gale import liberty as libmod
from gale import regions as rg
from gale.bench import FIT_SHARE, LOAD_KINDS, MILLER_KINDS, QUANTITIES_OF, SLEWS
from gale.loads import cap_from_ratio, ratio_from_cap

SEED = 2005
FO1_SEED_OFFSET = 1         # the active_fo1 points take seed 2006
POINTS = 12
QUARTER = 0.25
BOUND_PCT, BOUND_NS = fitmod.BOUND_PCT, fitmod.BOUND_NS
TARGET_PCT, TARGET_NS = FIT_SHARE          # our design target, reported beside it
FIELDS = ["cell", "output", "input", "timing_type", "vector", "load", "slew", "cap"]


class UnseenError(Exception):
    pass


# DRAWING

def off_lattice(value, axis):
    """Move value at least a quarter of its interval away from every training point of the axis."""
    axis = np.asarray(axis, dtype=float)
    if value <= axis[0] or value >= axis[-1]:
        value = min(max(value, axis[0]), axis[-1])
    index = int(np.clip(np.searchsorted(axis, value, side="right") - 1, 0, len(axis) - 2))
    low, high = axis[index], axis[index + 1]
    step = QUARTER * (high - low)
    return float(min(max(value, low + step), high - step))


def draw(groups, seed=SEED, slews=SLEWS):
    """groups: (cell, output, input, timing_type, vector, drive size um, c_in pF/um, lightest load ratio,
    training axes {load: ratios}) in a fixed order. One Latin hypercube of POINTS per group and load kind,
    over log h from the cell's lightest load ratio to 2, moved off the training lattice. The first
    release's two load kinds draw from one generator; the second release's active_fo1 load draws from one
    of its own, so that the first two keep the points they had."""
    first = qmc.LatinHypercube(d=2, seed=np.random.default_rng(seed))
    samplers = {load: first for load in MILLER_KINDS}
    samplers["active_fo1"] = qmc.LatinHypercube(d=2, seed=np.random.default_rng(seed + FO1_SEED_OFFSET))
    slews = np.array(slews)
    rows = []
    for cell, output, pin, kind, vector, drive, c_in, lightest, axes in groups:
        for load in LOAD_KINDS:
            sampler = samplers[load]
            logs = np.log10(axes[load])
            low, high = np.log10(lightest), logs[-1]
            if low < logs[0] - 1e-9:
                raise UnseenError(f"{cell}: lightest load ratio {lightest:.4g} lies below its {load} training axis")
            for u, v in sampler.random(POINTS):
                slew = off_lattice(slews[0] + u * (slews[-1] - slews[0]), slews)
                logh = off_lattice(low + v * (high - low), logs)
                rows.append({"cell": cell, "output": output, "input": pin, "timing_type": kind, "vector": vector,
                             "load": load, "slew": round(slew, 6),
                             "cap": float(f"{cap_from_ratio(10 ** logh, drive, c_in):.6g}")})
    return rows


def keep_drawn(drawn, held):
    """Points drawn for every cell, with the points of each cell that an earlier file held (held, rows as
    read_points gives them) in place of the new draw, so that a cell's points never change once drawn. A cell
    of the earlier file that the draw does not hold fails."""
    kept = {row["cell"] for row in held}
    strays = sorted(kept - {row["cell"] for row in drawn})
    if strays:
        raise UnseenError(f"the points file holds {', '.join(strays)}, which the draw does not")
    rows, placed = [], set()
    for row in drawn:
        if row["cell"] not in kept:
            rows.append(row)
        elif row["cell"] not in placed:
            placed.add(row["cell"])
            rows += [entry for entry in held if entry["cell"] == row["cell"]]
    return rows


def write_points(path, rows, header):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write(header)
        writer = csv.DictWriter(handle, fieldnames=FIELDS)
        writer.writeheader()
        writer.writerows(rows)


def read_points(path):
    path = Path(path)
    if not path.exists():
        raise UnseenError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    reader = csv.DictReader(lines)
    if reader.fieldnames != FIELDS:
        raise UnseenError(f"{path}: columns {reader.fieldnames} are not {FIELDS}")
    rows = []
    for number, row in enumerate(reader, start=1):
        try:
            row["vector"] = int(row["vector"])
            row["slew"] = float(row["slew"])
            row["cap"] = float(row["cap"])
        except (TypeError, ValueError):
            raise UnseenError(f"{path}: garbled point {number}") from None
        if row["load"] not in LOAD_KINDS or not (row["slew"] > 0 and row["cap"] > 0):
            raise UnseenError(f"{path}: garbled point {number}")
        rows.append(row)
    if not rows:
        raise UnseenError(f"{path} holds no points")
    return rows


# JUDGING

def split_built(model, points):
    """Points whose group the run built, and points whose group it left off a load on purpose (the model's
    not_built list)."""
    skipped = {(entry["load"], entry["input"], entry["timing_type"], entry["vector"]) for entry in model["not_built"]}
    built, left = [], []
    for point in points:
        key = (point["load"], point["input"], point["timing_type"], point["vector"])
        (left if key in skipped else built).append(point)
    return built, left


def judge(model, points, measured):
    """Model against the direct runs at the unseen points. The model is evaluated at the load ratio that
    ratio_from_cap gives for the physical load. A point where it raises counts as failed, with its value."""
    surfaces = {(s["output"], s["input"], s["timing_type"], s["vector"], s["load"], s["quantity"]): s
                for s in model["surfaces"]}
    results = []
    for point, run in zip(points, measured):
        ratio = ratio_from_cap(point["cap"], model["drive_size"], model["c_in"])
        for quantity in QUANTITIES_OF[point["timing_type"]]:
            key = (point["output"], point["input"], point["timing_type"], point["vector"], point["load"], quantity)
            if key not in surfaces:
                raise UnseenError(f"{model['cell']}: no model for {key}")
            entry = {**point, "quantity": quantity, "ratio": ratio, "spice": run[quantity]}
            try:
                entry["model"] = float(fitmod.evaluate(surfaces[key], point["slew"], ratio,
                                                       size=model["drive_size"]))
            except rg.OutOfRange as error:
                entry.update(model=None, failed=f"out of range: {error}")
                results.append(entry)
                continue
            entry["bound"] = float(fitmod.error_ratio(entry["model"], run[quantity], BOUND_PCT, BOUND_NS))
            entry["target"] = float(fitmod.error_ratio(entry["model"], run[quantity], TARGET_PCT, TARGET_NS))
            if entry["bound"] > 1:
                entry["failed"] = (f"{1e3 * entry['model']:.2f} ps against {1e3 * run[quantity]:.2f} ps, "
                                   f"{entry['bound']:.2f} times the bound")
            results.append(entry)
    return results


def worst(results, key):
    judged = [r for r in results if r.get(key) is not None]
    if not judged:
        return None
    return judged[fitmod.worst_index([r[key] for r in judged])]


def point_text(entry):
    return (f"{entry['cell']} {entry['input']}->{entry['output']} {entry['timing_type']} vector {entry['vector']} "
            f"{entry['load']} {entry['quantity']} at slew {entry['slew']} ns, load {1e3 * entry['cap']:.4g} fF "
            f"(h {entry['ratio']:.4g})")


# DISABLE SCAN

# The disable delay turns over in slew below 0.1 ns (finding B7), so beside the unseen points its model is
# judged on a dense scan from 0.02 to 0.2 ns against direct runs, at the quarter points and the middle of
# every training interval there.
SCAN_SPAN = (0.02, 0.2)      # ns
SCAN_SHARES = (0.25, 0.5, 0.75)
DISABLE = "three_state_disable"


def scan_slews(axis, span=SCAN_SPAN):
    """The quarter points and the middle of every interval of the training slews that lie within span."""
    low, high = span
    axis = [float(value) for value in axis]
    if len(axis) < 2 or any(b <= a for a, b in zip(axis[:-1], axis[1:])):
        raise UnseenError(f"training slews {axis} do not rise")
    if not 0 < low < high or low < axis[0] - 1e-12 or high > axis[-1] + 1e-12:
        raise UnseenError(f"scan span {low} to {high} ns does not rise within the training slews "
                          f"{axis[0]} to {axis[-1]} ns")
    slews = [round(a + share * (b - a), 6) for a, b in zip(axis[:-1], axis[1:]) for share in SCAN_SHARES]
    return [slew for slew in slews if low - 1e-12 <= slew <= high + 1e-12]


def scan_ratios(axis):
    """The geometric middle of every interval of a training load-ratio axis."""
    if len(axis) < 2:
        raise UnseenError(f"a load-ratio axis of {len(axis)} points has no interval")
    return [float(np.sqrt(a * b)) for a, b in zip(axis[:-1], axis[1:])]


def judge_scan(model, output, pin, measured, ratios):
    """One disable arc's model against a dense scan. measured is {slew: {quantity: ns}} and ratios
    {load: load ratios}; the model is evaluated at every ratio, and each slew, load kind and quantity gives
    one entry at its worst ratio. Load kinds that the run did not build are returned apart."""
    surfaces = {(s["output"], s["input"], s["timing_type"], s["vector"], s["load"], s["quantity"]): s
                for s in model["surfaces"]}
    skipped = {(entry["load"], entry["input"], entry["timing_type"], entry["vector"]) for entry in model["not_built"]}
    if not measured:
        raise UnseenError(f"{model['cell']}: the scan of {pin}->{output} holds no slews")
    results, left = [], []
    for load in LOAD_KINDS:
        if (load, pin, DISABLE, 0) in skipped:
            left.append(load)
            continue
        if not ratios.get(load):
            raise UnseenError(f"{model['cell']}: no load ratios to scan {pin}->{output} on the {load} load")
        h = np.asarray(ratios[load], dtype=float)
        for quantity in QUANTITIES_OF[DISABLE]:
            key = (output, pin, DISABLE, 0, load, quantity)
            if key not in surfaces:
                raise UnseenError(f"{model['cell']}: no model for {key}")
            for slew, run in sorted(measured.items()):
                if quantity not in run:
                    raise UnseenError(f"{model['cell']}: the scan has no {quantity} at slew {slew} ns")
                entry = {"cell": model["cell"], "output": output, "input": pin, "timing_type": DISABLE, "vector": 0,
                         "source": "model", "load": load, "quantity": quantity, "slew": slew, "spice": run[quantity]}
                try:
                    values = np.ravel(fitmod.evaluate(surfaces[key], slew, h, size=model["drive_size"]))
                except rg.OutOfRange as error:
                    entry.update(model=None, ratio=None, failed=f"out of range: {error}")
                    results.append(entry)
                    continue
                bounds = fitmod.error_ratio(values, run[quantity], BOUND_PCT, BOUND_NS)
                at = fitmod.worst_index(bounds)
                entry.update(ratio=float(h[at]), model=float(values[at]), bound=float(bounds[at]))
                if entry["bound"] > 1:
                    entry["failed"] = (f"{1e3 * entry['model']:.2f} ps against {1e3 * run[quantity]:.2f} ps, "
                                       f"{entry['bound']:.2f} times the bound")
                results.append(entry)
    return results, left


def judge_scan_liberty(cell, output, pin, measured, view, loads):
    """The written disable tables of one arc against the same scan, looked up as OpenSTA does, at each
    external load (pF) plus the pin's own capacitance. Each slew and table gives one entry at its worst load."""
    found = [(entry, group) for entry in view["pins"] if entry["name"] == output
             for group in entry.get("timing", []) if group["related_pin"] == pin and group["timing_type"] == DISABLE]
    if len(found) != 1:
        raise UnseenError(f"{cell}: the Liberty view holds {len(found)} disable groups of {pin}->{output}, not one")
    entry, group = found[0]
    if not group["tables"]:
        raise UnseenError(f"{cell}: the disable group of {pin}->{output} holds no tables")
    results = []
    for table, values in sorted(group["tables"].items()):
        grid = view["templates"].get(group.get("template", {}).get(table))
        if grid is None:
            raise UnseenError(f"{cell}: the {table} table of {pin}->{output} names no template of the view")
        own, index_2 = 0.0, grid["index_2"]
        if "index_2" in group:
            key = "rise_capacitance" if "rise" in table else "fall_capacitance"
            if key not in entry:
                raise UnseenError(f"{cell}: {output} has its own index_2 but no {key}")
            own, index_2 = entry[key], group["index_2"][table]
        y = np.asarray(loads, dtype=float) + own
        for slew, run in sorted(measured.items()):
            if table not in run:
                raise UnseenError(f"{cell}: the scan has no {table} at slew {slew} ns")
            values_at = np.ravel(libmod.bilinear(values, grid["index_1"], index_2, slew, y))
            bounds = fitmod.error_ratio(values_at, run[table], BOUND_PCT, BOUND_NS)
            at = fitmod.worst_index(bounds)
            result = {"cell": cell, "output": output, "input": pin, "timing_type": DISABLE, "vector": 0,
                      "source": "Liberty", "load": "", "quantity": table, "slew": slew, "cap": float(loads[at]),
                      "model": float(values_at[at]), "spice": run[table], "bound": float(bounds[at])}
            if result["bound"] > 1:
                result["failed"] = (f"{1e3 * result['model']:.2f} ps in the table against {1e3 * run[table]:.2f} ps, "
                                    f"{result['bound']:.2f} times the bound")
            results.append(result)
    return results


def scan_text(entry):
    if entry["source"] == "Liberty":
        where = f"Liberty {entry['quantity']} at slew {entry['slew']} ns, load {1e3 * entry['cap']:.4g} fF"
    else:
        where = f"{entry['load']} {entry['quantity']} at slew {entry['slew']} ns"
        if entry.get("ratio"):
            where += f", h {entry['ratio']:.4g}"
    return f"{entry['cell']} {entry['input']}->{entry['output']} {where}"

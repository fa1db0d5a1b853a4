import csv
from pathlib import Path

import numpy as np
from scipy.stats import qmc

from gale import fit as fitmod
from gale import regions as rg
from gale.bench import FIT_SHARE, LOAD_KINDS, QUANTITIES_OF, SLEWS
from gale.loads import cap_from_ratio, ratio_from_cap

SEED = 2005
POINTS = 12
QUARTER = 0.25
BOUND_PCT, BOUND_NS = 5.0, 0.002          # the specification's bound on unseen points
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


def draw(groups, seed=SEED):
    """groups: (cell, output, input, timing_type, vector, drive size um, c_in pF/um, lightest load ratio,
    training axes {load: ratios}) in a fixed order. One Latin hypercube of POINTS per group and load kind,
    all from one generator, over log h from the cell's lightest load ratio to 2, moved off the training
    lattice."""
    sampler = qmc.LatinHypercube(d=2, seed=np.random.default_rng(seed))
    slews = np.array(SLEWS)
    rows = []
    for cell, output, pin, kind, vector, drive, c_in, lightest, axes in groups:
        for load in LOAD_KINDS:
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
        ratio = ratio_from_cap(point["cap"], model["drive_size_um"], model["c_in"])
        for quantity in QUANTITIES_OF[point["timing_type"]]:
            key = (point["output"], point["input"], point["timing_type"], point["vector"], point["load"], quantity)
            if key not in surfaces:
                raise UnseenError(f"{model['cell']}: no model for {key}")
            entry = {**point, "quantity": quantity, "ratio": ratio, "spice": run[quantity]}
            try:
                entry["model"] = float(fitmod.evaluate(surfaces[key], point["slew"], ratio,
                                                       size=model["drive_size_um"]))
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

import argparse
import csv
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from pathlib import Path

import numpy as np

from gale import arcs as arcmod
from gale import bench as benchmod
from gale import charlib as charlibmod
from gale import fit as fitmod
from gale import kit as kitmod
from gale import histograms as histmod
from gale import kitref
from gale import liberty as libmod
from gale import logic as logicmod
from gale import netlist as netmod
from gale import paths as pathmod
from gale import release as releasemod
from gale import unseen as unseenmod
from gale.loads import cap_from_ratio, ratio_from_cap

DEFAULT_CELLS = ["sg13g2_inv_1", "sg13g2_o21ai_1"]
# Cells fitted as one arc with the driving size as a third variable.
FAMILIES = {"inverter": ["sg13g2_inv_1", "sg13g2_inv_2", "sg13g2_inv_4", "sg13g2_inv_8"]}
FIRST_RELEASE = ["sg13g2_inv_1", "sg13g2_inv_2", "sg13g2_inv_4", "sg13g2_inv_8", "sg13g2_o21ai_1", "sg13g2_a221oi_1",
                 "sg13g2_mux2_1", "sg13g2_xnor2_1", "sg13g2_ebufn_2", "sg13g2_nand2_1", "sg13g2_nor2_1", "sg13g2_buf_1"]
LIBRARY = "gale_sg13g2_{corner}_1p20V_25C"
# Kits that gale run takes through the benches, the fit and the Liberty. The others reach the reader, the arcs
# and the confirmation transients.
CHARACTERISED = (kitmod.KIT,)
POINTS_FILE = Path("tests/cases/unseen_points.csv")
PENDING = Path("signoff/pending")


def pending_keys():
    """The key of every row of signoff/pending."""
    if not PENDING.exists():
        raise FlowError(f"{PENDING} is missing")
    return [line.split()[0] for line in PENDING.read_text().splitlines()
            if line.strip() and not line.lstrip().startswith("#")]


def left_out(corner):
    """Cells that signoff/pending lists as not in the library at this corner."""
    return {key[len("gale:liberty:"):].split("/")[0] for key in pending_keys()
            if key.startswith("gale:liberty:") and key.endswith(f"/{corner}/present")}


def library_cells(corner):
    out = left_out(corner)
    return [cell for cell in FIRST_RELEASE if cell not in out]


class FlowError(Exception):
    pass


def worker_count():
    """GALE_JOBS, or the cores that this process may run on (taskset narrows them, os.cpu_count does not)."""
    value = os.environ.get("GALE_JOBS")
    if value is None:
        return len(os.sched_getaffinity(0))
    if not value.isdigit() or int(value) < 1:
        raise FlowError(f"GALE_JOBS must be a whole number of workers, got '{value}'")
    return int(value)


def build_root():
    return Path(os.environ.get("GALE_BUILD", "build"))


# STEPS

def step_logic(kit, cell, build):
    data = logicmod.derive(netmod.read_subckt(kit, cell))
    logicmod.write_logic(build / "logic" / f"{cell}.json", data)
    return data


def step_arcs(logic, build):
    data = arcmod.discover(logic)
    arcmod.write_arcs(build / "arcs" / f"{logic['cell']}.json", data)
    return data


def c_in_measures(kit, corner, header, build):
    """c_in in pF/um by charge over swing on a ramp, and again by a step through a resistor; a run stops if
    they disagree."""
    inverter = logicmod.derive(netmod.read_subckt(kit, kit.mapping["inverter"]))
    bench = benchmod.Bench(kit, corner, header, build, "c_in")
    c_in, again = bench.c_in(inverter), bench.c_in_by_step(inverter)
    if not benchmod.c_in_agrees(c_in, again):
        raise FlowError(f"c_in is {c_in:.5g} pF/um by charge over swing and {again:.5g} pF/um by a step through "
                        f"{benchmod.CIN_STEP_RESISTOR:g} Ohm, more than {100 * benchmod.CIN_STEP_SHARE:g} % apart")
    return c_in, again


def c_in_for(kit, corner, header, build):
    return c_in_measures(kit, corner, header, build)[0]


def step_pins(kit, corner, header, logic, arcs, build):
    """Each input pin's charge over swing and delay-equivalent capacitance, written to
    results/CORNER/CELL.caps.json."""
    bench = benchmod.Bench(kit, corner, header, build, "pins")
    pins, charges = bench.pin_capacitances(logic, arcs)
    caps = {
        "pins": {pin: {"rise_capacitance": rise, "fall_capacitance": fall} for pin, (rise, fall) in pins.items()},
        "charge_over_swing": {pin: {"rise_capacitance": rise, "fall_capacitance": fall}
                              for pin, (rise, fall) in charges.items()},
    }
    second = benchmod.SECOND_DRIVER
    if logic["cell"] == second["cell"]:
        pin = second["pin"]
        side = next(a for a in arcs["arcs"] if a["input"] == pin)["vectors"][0]["side"]
        again = bench.pin_equivalent(logic, pin, side, charges[pin], second["driver"])
        caps["second_driver"] = {"pin": pin, "driver": second["driver"], "rise_capacitance": again[0],
                                 "fall_capacitance": again[1]}
        rise_ok, fall_ok = benchmod.capacitance_agrees(pins[pin], again)
        if not (rise_ok and fall_ok):
            raise benchmod.BenchError(
                f"{logic['cell']} pin {pin}: {1e3 * pins[pin][0]:.4g} fF rise and {1e3 * pins[pin][1]:.4g} fF fall "
                f"through {benchmod.DRIVER}, {1e3 * again[0]:.4g} and {1e3 * again[1]:.4g} fF through "
                f"{second['driver']}, more than {100 * benchmod.SECOND_DRIVER_SHARE:g} % apart")
    path = build / "results" / corner / f"{logic['cell']}.caps.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(caps, indent=1))
    return caps


def lightest_load(caps):
    """The smallest input capacitance that the library writes, rise or fall, in pF: the lightest load that a
    cell can drive. caps: {cell: contents of its caps file}."""
    values = [(min(value["rise_capacitance"], value["fall_capacitance"]), cell, pin)
              for cell, data in caps.items() for pin, value in data["pins"].items()]
    if not values:
        raise FlowError("no input pin capacitance to take the lightest load from")
    return min(values)


def step_checks(kit, corner, header, logic, arcs, c_in, build, ratios):
    """Confirmation, the step check and the three-state second measures, with the pin capacitances, in
    results/CORNER/CELL.pins.json."""
    bench = benchmod.Bench(kit, corner, header, build, "checks")
    cell = logic["cell"]
    bench.confirm(logic, arcs, c_in)
    caps = json.loads((build / "results" / corner / f"{cell}.caps.json").read_text())
    step_error, step_where = bench.step_check(logic, arcs, c_in, ratios)
    outputs, three_state = bench.three_state_checks(logic, arcs)
    extra = {
        **caps,
        "outputs": {pin: {"rise_capacitance": rise, "fall_capacitance": fall} for pin, (rise, fall) in outputs.items()},
        "step_error_pct": step_error, "step_error_at": step_where, "three_state_checks": three_state,
    }
    path = build / "results" / corner / f"{cell}.pins.json"
    path.write_text(json.dumps(extra, indent=1))
    return extra


def step_sweep(kit, corner, header, logic, arcs, c_in, build, load, ratios, chosen=None):
    """The training sweep of one load kind: one ngspice session for the combinational vectors (those chosen,
    or all), and the three-state benches."""
    bench = benchmod.Bench(kit, corner, header, build, load)
    rows = []
    if any(arc["timing_type"] == "combinational" for arc in arcs["arcs"]):
        rows += bench.sweep(logic, arcs, c_in, load, benchmod.SLEWS, ratios, chosen=chosen)
    rows += bench.sweep_three_state(logic, arcs, c_in, load, ratios)
    return rows


def miller(rows):
    """Active-load over capacitor-load delay and slew at equal h, as (median, lowest, highest) ratios."""
    pairs = {}
    for row in rows:
        key = (row["input"], row["timing_type"], row["vector"], row["slew"], round(row["ratio"], 9))
        pairs.setdefault(key, {})[row["load"]] = row
    ratios = {"delay": [], "slew": []}
    for pair in pairs.values():
        if set(pair) != set(benchmod.LOAD_KINDS):
            # the active axis is twice as fine, so only the capacitor's load ratios pair up
            continue
        active, capacitor = pair["active"], pair["capacitor"]
        for quantity, group in (("cell_rise", "delay"), ("cell_fall", "delay"),
                                ("rise_transition", "slew"), ("fall_transition", "slew")):
            if abs(capacitor[quantity]) > 0.005:
                ratios[group].append(active[quantity] / capacitor[quantity])
    return {group: [float(np.median(values)), float(min(values)), float(max(values))] if values else None
            for group, values in ratios.items()}


def cell_view(kit, corner, header, logic, arcs, model, pins, remedies=None, limit=libmod.SIZE_LIMIT):
    """Liberty content of one cell: the capacitor-load model evaluated on a grid of its own for each related
    pin and kind of table. The remedies are tried in order until the cell meets its allowances within the
    size limit, and each one tried is returned with its size, its worst share and its merges."""
    cell = logic["cell"]
    drive = model["drive_size_um"]
    c_in = model["c_in"]
    surfaces = {(s["output"], s["input"], s["timing_type"], s["vector"], s["quantity"]): s
                for s in model["surfaces"] if s["load"] == "capacitor"}
    # index_2 starts at the lightest load that the cell can drive, one input of the library's smallest pin
    lightest = min(1.0, ratio_from_cap(model["lightest_load_pf"], drive, c_in))
    own_caps = {pin: (value["rise_capacitance"], value["fall_capacitance"])
                for pin, value in pins.get("outputs", {}).items()}
    groups = timing_groups(arcs)
    for group in groups:
        for key in group_keys(group):
            if key not in surfaces:
                raise FlowError(f"{cell}: no model for {key[1]}->{key[0]} {key[2]} vector {key[3]} {key[4]}")

    def template(key):
        return f"{cell}_{key[1]}_{'delay' if key[4] in fitmod.DELAYS else 'slew'}"

    cache = {}

    def values(key, index_s, index_h):
        """One table on one grid; a merged group's table is the slowest of its vectors at each point."""
        found = cache.get((key, tuple(index_s), tuple(index_h)))
        if found is None:
            ss, hh = np.meshgrid(index_s, index_h, indexing="ij")
            found = np.max([fitmod.evaluate(surfaces[(*key[:3], number, key[4])], ss, hh, size=drive)
                            for number in key[3]], axis=0)
            cache[(key, tuple(index_s), tuple(index_h))] = found
        return found

    def assemble(groups, indices):
        caps = {name: [cap_from_ratio(h, drive, c_in) for h in index_h] for name, (_, index_h) in indices.items()}
        by_pin = {}
        for group in groups:
            keys = group_keys(group, merged=True)
            entry = {"related_pin": group["input"], "timing_sense": group["sense"], "timing_type": group["timing_type"],
                     "when": group["when"], "sdf_cond": group["sdf_cond"],
                     "template": {key[4]: template(key) for key in keys},
                     "tables": {key[4]: values(key, *indices[template(key)]).tolist() for key in keys}}
            if group["output"] in own_caps:
                # OpenSTA adds the pin's own capacitance to the load before the lookup
                rise, fall = own_caps[group["output"]]
                own = {"cell_rise": rise, "rise_transition": rise, "cell_fall": fall, "fall_transition": fall}
                entry["index_2"] = {key[4]: [c + own[key[4]] for c in caps[template(key)]] for key in keys}
            by_pin.setdefault(group["output"], []).append(entry)
        pin_list = []
        for pin in logic["inputs"]:
            rise, fall = pins["pins"][pin]["rise_capacitance"], pins["pins"][pin]["fall_capacitance"]
            pin_list.append({"name": pin, "direction": "input", "capacitance": (rise + fall) / 2,
                             "rise_capacitance": rise, "fall_capacitance": fall})
        for output in logic["outputs"]:
            entry = {"name": output, "direction": "output", "function": logic["functions"][output],
                     "three_state": logic["three_state"].get(output), "timing": by_pin.get(output, [])}
            if output in own_caps:
                rise, fall = own_caps[output]
                entry.update(capacitance=(rise + fall) / 2, rise_capacitance=rise, fall_capacitance=fall)
            pin_list.append(entry)
        return {
            "cell": cell, "area": kitmod.cell_area(kit, cell),
            "templates": {name: {"index_1": list(index_s), "index_2": caps[name]}
                          for name, (index_s, _) in sorted(indices.items())},
            "comment": f"generated by make lib (gale run {cell}) at corner {corner} from the capacitor-load model",
            "pins": pin_list,
        }

    library = LIBRARY.format(corner=corner)

    # REMEDIES
    tried, merges, grids = [], [], None
    for remedy in remedies or REMEDIES:
        if remedy not in REMEDIES:
            raise FlowError(f"{cell}: no remedy '{remedy}'")
        if remedy == REMEDIES[2]:
            if grids is None:
                raise FlowError(f"{cell}: merging compares vectors on the grids of the remedy before it")
            # vectors are compared on the grids at which the allowances stopped
            previous = grids.indices
            groups, merges = merge_groups(groups, lambda key: values(key, *previous[template(key)]))
        factors = (dict.fromkeys(surfaces, 1.0) if remedy == REMEDIES[0] else arc_allowances(cell, surfaces))
        members = {}
        for group in groups:
            for key in group_keys(group, merged=True):
                allowed = min(factors[(*key[:3], number, key[4])] for number in key[3])
                members.setdefault(template(key), []).append((key, allowed))
        templates = {name: [(lambda s, h, key=key: np.max([fitmod.evaluate(surfaces[(*key[:3], n, key[4])], s, h,
                                                                            size=drive) for n in key[3]], axis=0),
                             allowed) for key, allowed in entries] for name, entries in members.items()}

        def size(indices):
            return len(libmod.render_cell(assemble(groups, indices), header, library).encode())

        grids = libmod.choose_grids(templates, (benchmod.SLEWS[0], benchmod.SLEWS[-1]),
                                    (lightest, benchmod.RATIOS[-1]), size, cell, limit)
        if not grids.met and grids.stopped_by == "size" and limit == libmod.SIZE_LIMIT:
            # the smallest file that this remedy would meet in, for the report of a cell left out
            unlimited = libmod.choose_grids(templates, (benchmod.SLEWS[0], benchmod.SLEWS[-1]),
                                            (lightest, benchmod.RATIOS[-1]), size, cell, math.inf)
            needed = ({"bytes": size(unlimited.indices),
                       "grids": {name: [len(s), len(h)] for name, (s, h) in sorted(unlimited.indices.items())}}
                      if unlimited.met else None)
        else:
            needed = None
        key, allowed = members[grids.worst.template][grids.worst.table]
        where = (f"{key[1]}->{key[0]} {key[2]} vector {'+'.join(map(str, key[3]))} {key[4]} at slew "
                 f"{grids.worst.s:.4g} ns, h {grids.worst.h:.4g}, allowance {allowed:.2f}")
        tried.append({"remedy": remedy, "met": grids.met, "stopped_by": grids.stopped_by, "bytes": size(grids.indices),
                      "worst_ratio": grids.worst.ratio, "worst_at": where, "merges": merges, "to_meet": needed,
                      "grids": {name: [len(s), len(h)] for name, (s, h) in sorted(grids.indices.items())}})
        if grids.met:
            break
    return assemble(groups, grids.indices), tried


# The remedies of a cell that misses its interpolation share within the size limit, in the order tried
REMEDIES = ("grids of their own", "allowance of each arc's own", "merged timing groups")


def timing_groups(arcs):
    """The Liberty timing groups of a cell, one for each combinational vector and one for each three-state arc,
    whose vectors each give the edge that names them."""
    groups = []
    for arc in arcs["arcs"]:
        base = {"output": arc["output"], "input": arc["input"], "timing_type": arc["timing_type"]}
        if arc["timing_type"] == "combinational":
            groups += [{**base, "vectors": [number], "sense": vector["sense"], "when": vector["when"],
                        "sdf_cond": vector["sdf_cond"]} for number, vector in enumerate(arc["vectors"])]
        else:
            groups.append({**base, "vectors": [0], "sense": arc["timing_sense"], "when": None, "sdf_cond": None})
    return groups


def group_keys(group, merged=False):
    """The table keys of a group: (output, input, timing type, vector, quantity), with the tuple of its
    vectors in place of the vector when merged."""
    vectors = [tuple(group["vectors"])] if merged else group["vectors"]
    return [(group["output"], group["input"], group["timing_type"], vector, quantity)
            for vector in vectors for quantity in benchmod.QUANTITIES_OF[group["timing_type"]]]


def merge_groups(groups, table_of, share=benchmod.FIT_SHARE):
    """Combinational groups of one related pin and sense whose tables all agree within share (%, ns) at
    every grid point are written as one group, with the OR of their when strings and the slowest value at
    each point. table_of(key) gives a table on its grid, key as group_keys(merged=True) gives it. Returns
    the groups and the merges, each with the worst difference as a share of share."""
    merged, merges = [], []
    for group in groups:
        partner = None
        if group["timing_type"] == "combinational":
            for other in merged:
                if (other["timing_type"], other["input"], other["output"], other["sense"]) != \
                        (group["timing_type"], group["input"], group["output"], group["sense"]):
                    continue
                worst = max(float(np.max(fitmod.error_ratio(np.minimum(table_of(mine), table_of(theirs)),
                                                            np.maximum(table_of(mine), table_of(theirs)), *share)))
                            for mine, theirs in zip(group_keys(group, merged=True), group_keys(other, merged=True)))
                if worst <= 1:
                    partner = (other, worst)
                    break
        if partner is None:
            merged.append(dict(group))
            continue
        other, worst = partner
        other["vectors"] = other["vectors"] + group["vectors"]
        other["parts"] = other.get("parts", [(other["when"], other["sdf_cond"])]) + [(group["when"], group["sdf_cond"])]
        other["when"] = "|".join(f"({when})" for when, _ in other["parts"])
        other["sdf_cond"] = "||".join(f"({sdf})" for _, sdf in other["parts"])
        merges.append({"input": group["input"], "output": group["output"], "vectors": list(other["vectors"]),
                       "when": other["when"], "worst_share": worst})
    for group in merged:
        group.pop("parts", None)
    return merged, merges


def arc_allowances(cell, surfaces):
    """Each table's own allowance: what the bound leaves after its worst in-sample fit error on the capacitor
    load, the step share and the margin. The Liberty tables err by their own fit and interpolation alone."""
    factors = {}
    for key in surfaces:
        in_sample = surfaces[key]["in_sample"]
        if not in_sample or in_sample.get("bound_share") is None:
            raise FlowError(f"{cell}: {key[1]}->{key[0]} {key[2]} vector {key[3]} {key[4]} has no in-sample fit error")
        factors[key] = libmod.allowance(in_sample["bound_share"])
    return factors


def grid_text(grids):
    """The grids of a cell's templates, as their count and the points of the largest."""
    largest = max(grids.values(), key=lambda shape: shape[0] * shape[1])
    return f"{len(grids)}, largest {largest[0]}x{largest[1]}"


def merge_lines(cells, corner, build):
    """The vectors that each cell's Liberty step wrote as one timing group, from its report."""
    lines = []
    for cell in cells:
        path = build / "reports" / f"liberty_{corner}_{cell}.json"
        if not path.exists():
            raise FlowError(f"{path} is missing; the arc diff lists the Liberty's merges, so run make lib first")
        report = json.loads(path.read_text())
        try:
            found = report["remedies"][-1]["merges"]
        except (KeyError, IndexError, TypeError):
            raise FlowError(f"{path} names no merges of its last remedy") from None
        for merge in found:
            state = "in the library" if report["met"] else "in the cell file, which is left out"
            lines.append(f"- {cell} {merge['input']}->{merge['output']}: vectors "
                         f"{', '.join(map(str, merge['vectors']))} as one group when {merge['when']}, within "
                         f"{merge['worst_share']:.2f} of the fit share, {state}")
    return lines


def remedy_text(entry):
    merged = f" ({len(entry['merges'])} merged)" if entry["remedy"] == REMEDIES[2] else ""
    needed = (f", meets in {entry['to_meet']['bytes']} bytes" if entry["to_meet"]
              else ", meets in no file" if entry["stopped_by"] == "size" else "")
    return (f"with {entry['remedy']}{merged} the worst table misses its allowance {entry['worst_ratio']:.2f} times in "
            f"{entry['bytes']} bytes{needed} (stopped by {entry['stopped_by']}; {entry['worst_at']})")


def step_liberty(kit, corner, header, logic, arcs, model, pins, build):
    cell = logic["cell"]
    view, tried = cell_view(kit, corner, header, logic, arcs, model, pins)
    text = libmod.render_cell(view, header, LIBRARY.format(corner=corner))
    path = build / "lib" / "cells" / corner / f"{cell}.lib"
    last = tried[-1]
    report = {"cell": cell, "grids": last["grids"], "met": last["met"], "remedy": last["remedy"],
              "worst_ratio": last["worst_ratio"], "worst_at": last["worst_at"], "bytes": len(text.encode()),
              "remedies": tried}
    if not last["met"]:
        for stale in (path, path.parent / f"{cell}.view.json"):
            if stale.exists():
                stale.unlink()
        report["left_out"] = "; ".join(remedy_text(entry) for entry in tried)
    else:
        libmod.write_text(path, text)
        (path.parent / f"{cell}.view.json").write_text(json.dumps(view))
    (build / "reports").mkdir(parents=True, exist_ok=True)
    (build / "reports" / f"liberty_{corner}_{cell}.json").write_text(json.dumps(report, indent=1))
    return report


def confirm_cell(cell, corner, c_in, build, kit_name=kitmod.KIT):
    kit = kitmod.open_kit(kit_name)
    header = kitmod.read_header(kit, corner)
    logic = step_logic(kit, cell, build)
    arcs = step_arcs(logic, build)
    return benchmod.Bench(kit, corner, header, build, "confirm").confirm(logic, arcs, c_in)


def confirm(kit, cells, corner, build, jobs):
    header = kitmod.read_header(kit, corner)
    c_in, again = c_in_measures(kit, corner, header, build)
    lines = [f"# Confirmation transients of {kit.name} at {corner}", "",
             f"c_in {c_in:.5g} pF/um by charge over swing on {kit.mapping['inverter']}, {again:.5g} pF/um by a step "
             f"through {benchmod.CIN_STEP_RESISTOR:g} Ohm. Each output drives a load ratio of "
             f"{benchmod.CONFIRM_RATIO:g}.", "", "| cell | vectors | result |", "|---|---|---|"]
    failures = 0
    with ProcessPoolExecutor(max_workers=max(1, min(jobs, len(cells)))) as pool:
        futures = {cell: pool.submit(confirm_cell, cell, corner, c_in, build, kit.name) for cell in cells}
        for cell, future in futures.items():
            try:
                lines.append(f"| {cell} | {future.result()} | pass |")
            except Exception as error:
                failures += 1
                lines.append(f"| {cell} | | {type(error).__name__}: {error} |")
    (build / "reports").mkdir(parents=True, exist_ok=True)
    (build / "reports" / f"confirm_{kit.name}_{corner}.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return failures


def _open(cell, corner, build):
    kit = kitmod.open_kit()
    header = kitmod.read_header(kit, corner)
    logic = step_logic(kit, cell, build)
    return kit, header, logic, step_arcs(logic, build)


def pins_job(cell, corner, build):
    start = time.time()
    kit, header, logic, arcs = _open(cell, corner, build)
    return step_pins(kit, corner, header, logic, arcs, build), time.time() - start


def checks_job(cell, corner, c_in, build, ratios):
    start = time.time()
    kit, header, logic, arcs = _open(cell, corner, build)
    step_checks(kit, corner, header, logic, arcs, c_in, build, ratios)
    return time.time() - start


def sweep_job(cell, corner, c_in, build, load, ratios, chosen=None):
    start = time.time()
    kit, header, logic, arcs = _open(cell, corner, build)
    return step_sweep(kit, corner, header, logic, arcs, c_in, build, load, ratios, chosen), time.time() - start


def drive_size(logic):
    return logic["output_stage"][logic["outputs"][0]]["size_um"]


def training_axes(kit, cells, lightest, c_in):
    """Training load ratios of every cell and load kind. A cell's axis reaches its lightest load ratio, and a
    family, fitted as one arc, shares the lightest axis of its members."""
    lowest = {}
    for cell in cells:
        logic = logicmod.derive(netmod.read_subckt(kit, cell))
        lowest[cell] = min(1.0, ratio_from_cap(lightest, drive_size(logic), c_in))
    for group in fit_jobs(cells):
        shared = min(lowest[cell] for cell in group)
        lowest.update({cell: shared for cell in group})
    return {cell: {load: benchmod.ratio_axis(load, lowest[cell]) for load in benchmod.LOAD_KINDS} for cell in cells}


def job_cost(kit, cell, job, axes, chosen=None):
    """Relative cost of a bench job, for starting the longest first: points times devices. chosen narrows the
    combinational vectors of the job."""
    logic = logicmod.derive(netmod.read_subckt(kit, cell))
    arcs = arcmod.discover(logic)
    vectors = arcmod.vector_count(arcs)
    devices = len(logic["devices"])
    if job == "checks":
        return vectors * devices * 10 + len(axes["capacitor"]) * devices * 20
    if chosen is not None:
        vectors -= len(arcmod.combinational_vectors(arcs)) - len(chosen)
    load_devices = 2 if job == "active" else 0
    return vectors * len(benchmod.SLEWS) * len(axes[job]) * (devices + load_devices)


# ACTIVE-LOAD SAMPLE

def active_sample(kit, cells, text):
    """Which vectors of which cells run on the active load. text holds words CELL (every vector),
    CELL:PIN/N,PIN/N (those combinational vectors) or all (every vector of every cell of the run), and an empty
    text runs no active load. Returns {cell: set of (pin, vector number), or None for every vector}; a cell
    that is not there has no active load. A cell on the active load runs its three-state groups whole."""
    sample = {}
    for word in text.split():
        if word == "all":
            sample.update({cell: None for cell in cells})
            continue
        cell, _, spec = word.partition(":")
        try:
            logic = logicmod.derive(netmod.read_subckt(kit, cell))
        except netmod.NetlistError as error:
            raise FlowError(f"{cell} is named in the active-load sample but is not in the kit: {error}") from None
        if cell not in cells:
            raise FlowError(f"{cell} is named in the active-load sample but is not in this run")
        if cell in sample:
            raise FlowError(f"{cell} is named twice in the active-load sample")
        if not spec:
            sample[cell] = None
            continue
        chosen = set()
        for item in spec.split(","):
            pin, _, number = item.partition("/")
            if not pin or not number.isdigit():
                raise FlowError(f"{cell}: cannot read '{item}' of the active-load sample, PIN/VECTOR was expected")
            chosen.add((pin, int(number)))
        arcmod.check_selection(arcmod.discover(logic), chosen)
        sample[cell] = chosen
    for members in FAMILIES.values():
        present = {cell: sample.get(cell, "none") for cell in members if cell in cells}
        if len({repr(sorted(value) if isinstance(value, set) else value) for value in present.values()}) > 1:
            raise FlowError(f"the family {', '.join(present)} is fitted together, so its members take the same "
                            f"vectors on the active load")
    return sample


def not_built(arcs, sample_entry, present):
    """The groups of a cell that this run leaves off the active load, as the model file records them."""
    if present and sample_entry is None:
        return []
    out = []
    for arc in arcs["arcs"]:
        if arc["timing_type"] != "combinational":
            if not present:
                out.append({"load": "active", "input": arc["input"], "timing_type": arc["timing_type"], "vector": 0})
            continue
        for number, vector in enumerate(arc["vectors"]):
            if not present or (arc["input"], number) not in sample_entry:
                out.append({"load": "active", "input": arc["input"], "timing_type": "combinational",
                            "vector": number, "when": vector["when"]})
    return out


def fit_job(cells, corner, c_in, lightest, build, skipped):
    """Fit one cell, or a family of cells together over their driving size; write each member's model.
    skipped: {cell: the groups that this run leaves off the active load}."""
    start = time.time()
    rows = []
    logics = {cell: logicmod.read_logic(build / "logic" / f"{cell}.json") for cell in cells}
    for cell in cells:
        member = benchmod.read_results(build / "results" / corner / f"{cell}.csv")
        if len(cells) > 1:
            size = logics[cell]["output_stage"][logics[cell]["outputs"][0]]["size_um"]
            member = [{**row, "size": size} for row in member]
        rows += member
    surfaces = fitmod.fit_cell(rows, build / "cache" / "fit")
    for cell in cells:
        logic = logics[cell]
        fitmod.write_model(build / "models" / corner / f"{cell}.json", {
            "cell": cell, "corner": corner, "c_in": c_in, "lightest_load_pf": lightest,
            "family": cells if len(cells) > 1 else None,
            "drive_size_um": logic["output_stage"][logic["outputs"][0]]["size_um"], "not_built": skipped[cell],
            "surfaces": surfaces})
    return {cell: time.time() - start for cell in cells}


def liberty_cell(cell, corner, build):
    start = time.time()
    kit = kitmod.open_kit()
    header = kitmod.read_header(kit, corner)
    logic = logicmod.read_logic(build / "logic" / f"{cell}.json")
    arcs = arcmod.read_arcs(build / "arcs" / f"{cell}.json")
    model = fitmod.read_model(build / "models" / corner / f"{cell}.json")
    pins = json.loads((build / "results" / corner / f"{cell}.pins.json").read_text())
    rows = benchmod.read_results(build / "results" / corner / f"{cell}.csv")
    report = step_liberty(kit, corner, header, logic, arcs, model, pins, build)
    report["bench"] = {key: pins[key] for key in ("step_error_pct", "step_error_at", "three_state_checks")}
    report["miller"] = miller(rows)
    report["fit"] = [{"input": s["input"], "timing_type": s["timing_type"], "load": s["load"], "vector": s["vector"],
                      "when": s["when"], "quantity": s["quantity"],
                      "lattice": s["lattice"], **(s["in_sample"] or {"worst_ratio": None}),
                      "pruned": [f"{r['i']},{r['j']}: {r['pruned']}" for r in s["regions"] if r["pruned"]]}
                     for s in model["surfaces"]]
    (build / "reports" / f"fit_{corner}_{cell}.json").write_text(json.dumps(report["fit"], indent=1))
    report["seconds_liberty"] = time.time() - start
    return report


def fit_jobs(cells):
    """Each family whose members are all in the run is one job; every other cell is a job of its own."""
    jobs, taken = [], set()
    for members in FAMILIES.values():
        present = [cell for cell in members if cell in cells]
        if present and len(present) != len(members):
            raise FlowError(f"the family {', '.join(members)} is fitted together; run all of it, not "
                            f"{', '.join(present)}")
        if present:
            jobs.append(present)
            taken.update(present)
    return jobs + [[cell] for cell in cells if cell not in taken]


def run(cells, corner, build, jobs, sample=None):
    """Steps 3 to 5 as a pool of jobs. The pin capacitances of every first-release cell come first, because
    the lightest of them sets every load axis. Then each cell has a job for its checks and one sweep for each
    load kind, the costliest first. sample ({cell: vectors or None}, see active_sample) narrows the active
    load, and by default every vector of every cell runs on it. A fit starts as soon as the benches of its
    cells end, and a cell's Liberty as soon as its fit ends. A pin bench that fails stops the run. Each job
    prints a line as it ends."""
    kit = kitmod.open_kit()
    header = kitmod.read_header(kit, corner)
    sample = {cell: None for cell in cells} if sample is None else sample
    c_in, c_in_again = c_in_measures(kit, corner, header, build)
    groups = fit_jobs(cells)
    reports, failures = {}, {}
    seconds = {cell: {"bench": 0.0, "fit": 0.0} for cell in cells}
    rows = {cell: {load: [] for load in benchmod.LOAD_KINDS} for cell in cells}
    fit_total, timeline, begin = 0.0, [], time.time()
    waiting = {cell: {"checks", "capacitor", *(["active"] if cell in sample else [])} for cell in cells}
    total = len(FIRST_RELEASE) + sum(len(jobs) for jobs in waiting.values()) + len(groups) + len(cells)

    def ended(cell, job, spent, error=None):
        timeline.append((cell, job, spent, time.time() - begin, error))
        what = f"ended after {spent:.0f} s" if error is None else f"failed ({error})"
        print(f"gale: {cell} {job} {what}, {len(timeline)} jobs done, {total - len(timeline)} left", flush=True)

    with ProcessPoolExecutor(max_workers=max(1, jobs)) as pool:
        caps = {}
        for cell, future in [(cell, pool.submit(pins_job, cell, corner, build)) for cell in FIRST_RELEASE]:
            caps[cell], spent = future.result()
            if cell in seconds:
                seconds[cell]["bench"] += spent
            ended(cell, "pins", spent)
        lightest, light_cell, light_pin = lightest_load(caps)
        axes = training_axes(kit, cells, lightest, c_in)
        skipped = {}
        for cell in cells:
            arcs = arcmod.discover(logicmod.derive(netmod.read_subckt(kit, cell)))
            skipped[cell] = not_built(arcs, sample.get(cell), cell in sample)
        bench_jobs = sorted(((cell, job) for cell in cells for job in waiting[cell]),
                            key=lambda item: (-job_cost(kit, *item, axes[item[0]], sample.get(item[0])), item))
        running = {}
        for cell, job in bench_jobs:
            future = (pool.submit(checks_job, cell, corner, c_in, build, axes[cell]["capacitor"]) if job == "checks"
                      else pool.submit(sweep_job, cell, corner, c_in, build, job, axes[cell][job],
                                       sample.get(cell) if job == "active" else None))
            running[future] = ("bench", cell, job)

        def fail(cell, error):
            failures.setdefault(cell, f"{type(error).__name__}: {error}")
            for future, (kind, other, _) in running.items():
                if other == cell and kind == "bench" and future.cancel():
                    ended(cell, running[future][2], None, "cancelled")

        def ready(group):
            return all(not waiting[cell] for cell in group) and not any(cell in failures for cell in group)

        started = set()
        while running:
            done, _ = wait(list(running), return_when=FIRST_COMPLETED)
            for future in done:
                kind, cell, job = running.pop(future)
                if future.cancelled():
                    continue
                try:
                    result = future.result()
                except Exception as error:
                    ended(cell, job if kind == "bench" else kind, None, f"{type(error).__name__}: {error}")
                    for member in (job if kind == "fit" else [cell]):
                        fail(member, error)
                    continue
                if kind == "bench":
                    if job == "checks":
                        spent = result
                    else:
                        rows[cell][job], spent = result
                    seconds[cell]["bench"] += spent
                    ended(cell, job, spent)
                    waiting[cell].discard(job)
                    if not waiting[cell]:
                        benchmod.write_results(build / "results" / corner / f"{cell}.csv",
                                               [row for load in benchmod.LOAD_KINDS for row in rows[cell][load]])
                        rows[cell] = {}
                    for group in groups:
                        if cell in group and tuple(group) not in started and ready(group):
                            started.add(tuple(group))
                            future = pool.submit(fit_job, group, corner, c_in, lightest, build,
                                                 {member: skipped[member] for member in group})
                            running[future] = ("fit", group[0], group)
                elif kind == "fit":
                    fit_total += max(result.values())
                    ended(", ".join(job), "fit", max(result.values()))
                    for member, spent in result.items():
                        seconds[member]["fit"] = spent
                        running[pool.submit(liberty_cell, member, corner, build)] = ("liberty", member, None)
                else:
                    ended(cell, "liberty", result["seconds_liberty"])
                    reports[cell] = result
                    reports[cell]["seconds"] = seconds[cell]
                    reports[cell]["active_not_built"] = len(skipped[cell])
    for group in groups:
        if tuple(group) not in started:
            for cell in group:
                failures.setdefault(cell, "FlowError: a member of its fit group failed")
    write_summary(build, corner, (c_in, c_in_again), reports, failures, fit_total, timeline,
                  f"{1e3 * lightest:.4g} fF, {light_cell} pin {light_pin}", time.time() - begin, groups)
    return reports, failures


def _worst_fit(report, load):
    fits = [f for f in report["fit"] if f["load"] == load and f["worst_ratio"] is not None]
    if not fits:
        return "none"
    worst = max(fits, key=lambda f: f["worst_ratio"])
    return f"{worst['worst_pct']:.2f} % / {worst['worst_ps']:.2f} ps ({worst['input']} {worst['quantity']})"


# PATHS

def paths(corner):
    kit = kitmod.open_kit()
    header = kitmod.read_header(kit, corner)
    lines, failures = [f"# Paths at {corner}", "",
                       f"Each output is loaded by {pathmod.LOAD_CELL}. Bound {pathmod.BOUND_PCT:g} % per path."], []
    designs = {}
    for design in pathmod.DESIGNS:
        text, failed, designs[design["name"]] = design_paths(kit, corner, header, design)
        lines += [""] + text
        failures += failed
    lines += ["", "## Failures", ""] + (failures or ["none"])
    Path("build/reports").mkdir(parents=True, exist_ok=True)
    Path(f"build/reports/paths_{corner}.md").write_text("\n".join(lines) + "\n")
    Path(f"build/reports/paths_{corner}.json").write_text(json.dumps({"designs": designs, "failures": failures},
                                                                     indent=1))
    print("\n".join(lines))
    return len(failures)


def design_paths(kit, corner, header, design):
    """Every sensitised path of one design in OpenSTA and in ngspice; report lines and failures."""
    root = Path.cwd()
    name = design["name"]
    build = Path("build") / "paths" / name
    if "script" in design:
        pathmod.run_yosys(root, build, design["script"])
        netlist = build / f"{name}_mapped.v"
    else:
        build.mkdir(parents=True, exist_ok=True)
        netlist = Path(design["netlist"])
    module, ports, instances = pathmod.read_mapped(netlist)
    if module != name:
        raise FlowError(f"{netlist}: module {module}, where {name} was expected")
    inputs = [port for direction, port in ports if direction == "input"]
    outputs = [port for direction, port in ports if direction == "output"]
    instances += pathmod.with_loads(netlist, build / "top.v", outputs)
    functions = {}
    for cell in sorted({instance["cell"] for instance in instances}):
        logic = logicmod.derive(netmod.read_subckt(kit, cell))
        output = logic["outputs"][0]
        functions[cell] = (output, logic["functions"][output], logic["three_state"].get(output))
    table = pathmod.logic_of(instances, functions, inputs, outputs)
    found = pathmod.find_paths(table, inputs, outputs)
    floating = [output for output in outputs if any(row[output] == pathmod.FLOAT for row in table.values())]
    (build / "paths.tcl").write_text(pathmod.paths_tcl(name, found, design["slew"]))
    log = pathmod.run_sta(root, build)
    sta = pathmod.parse_sta(log, found)
    sdf = pathmod.sdf_warnings(log)
    spice = pathmod.spice_paths(kit, corner, header, inputs, instances, found, build / "ngspice", design["slew"],
                                floating)
    rows = pathmod.judge(found, sta, spice)
    cells = sorted({instance["cell"] for instance in instances})
    lines = [f"## {name}", "", f"{'Mapped onto' if 'script' in design else 'Netlist of'} {', '.join(cells)}. "
             f"Input slew {design['slew']} ns.", "",
             "| path | OpenSTA ns | ngspice ns | error | result |", "|---|---|---|---|---|"]
    for label, arrival, measured, error, failure in rows:
        lines.append(f"| {label} | {arrival if arrival is not None else 'none'} | {measured:.4f} | "
                     f"{f'{error:+.2f} %' if error is not None else ''} | {failure or 'pass'} |")
    failures = [f"failed path: {name} {label}: {failure}" for label, _, _, _, failure in rows if failure]
    through = []
    for cell, pin in design["must_hold"]:
        numbers = pathmod.through_pin(sta, cell, pin)
        through.append(f"{len(numbers)} through {cell}/{pin}")
        if not numbers:
            failures.append(f"no timed path of {name} passes through {cell} pin {pin}")
    failures += [f"{name}: SDF read back with: {line.strip()}" for line in sdf]
    worst = pathmod.worst(rows)
    lines += ["", f"{len(rows)} paths, {', '.join(through)}, worst "
              f"{f'{worst[3]:+.2f} % ({worst[0]})' if worst else 'none'}; SDF written and read back with "
              f"{len(sdf)} warnings."]
    return lines, failures, {"paths": len(rows), "worst": [worst[0], worst[3]] if worst else None}


# HISTOGRAMS

def histograms(corner, build, cells):
    classes = {}
    for cell in cells:
        arcs = arcmod.read_arcs(build / "arcs" / f"{cell}.json")
        classes.update({(cell, *key): value for key, value in histmod.class_table(arcs).items()})
    kit = histmod.kit_errors(build / "signoff" / "gale" / "models" / f"reference.{corner}.csv", classes)
    path = build / "reports" / f"unseen_{corner}.csv"
    if not path.exists():
        raise FlowError(f"{path} is missing; run make unseen first")
    with path.open() as handle:
        unseen_rows = [row for row in csv.DictReader(handle) if row["load"] == "capacitor" and row["cell"] in cells]
    unseen_errors = []
    for row in unseen_rows:
        if not row["model"]:
            raise FlowError(f"unseen point of {row['cell']} {row['input']} has no model value: {row['failed']}")
        model, spice = float(row["model"]), float(row["spice"])
        unseen_errors.append((row["class"], histmod.GROUPS[row["quantity"]], 100 * (model - spice) / abs(spice)))
    if not unseen_errors:
        raise FlowError(f"{path} holds no capacitor-load points")
    histmod.plot(kit, f"Liberty against the kit's typ tables ({corner})", build / "reports" / "hist_kit.png")
    histmod.plot(unseen_errors, f"Capacitor-load model at unseen points ({corner})", build / "reports" / "hist_unseen.png")
    text = "\n\n".join([histmod.table_text("Against the kit's tables", histmod.summary(kit)),
                         histmod.table_text("At unseen points, capacitor load", histmod.summary(unseen_errors))])
    (build / "reports" / "histograms.md").write_text(text + "\n")
    print(text)


# UNSEEN POINTS

def unseen_points(corner, build, path, jobs):
    kit = kitmod.open_kit()
    header = kitmod.read_header(kit, corner)
    c_in = c_in_for(kit, corner, header, build)
    with ProcessPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {cell: pool.submit(pins_job, cell, corner, build) for cell in FIRST_RELEASE}
        caps = {cell: future.result()[0] for cell, future in futures.items()}
    lightest, light_cell, light_pin = lightest_load(caps)
    axes = training_axes(kit, FIRST_RELEASE, lightest, c_in)
    groups = []
    for cell in FIRST_RELEASE:
        logic = step_logic(kit, cell, build)
        arcs = step_arcs(logic, build)
        drive = drive_size(logic)
        own = min(1.0, ratio_from_cap(lightest, drive, c_in))
        for arc in arcs["arcs"]:
            numbers = range(len(arc["vectors"])) if arc["timing_type"] == "combinational" else [0]
            groups += [(cell, arc["output"], arc["input"], arc["timing_type"], n, drive, c_in, own, axes[cell])
                       for n in numbers]
    rows = unseenmod.draw(groups)
    text = (f"# generated by gale unseen-points: {unseenmod.POINTS} points a vector and load kind, Latin hypercube "
            f"with seed {unseenmod.SEED},\n# over log h from the cell's lightest load to 2, moved a quarter step off "
            f"the training lattice;\n# loads from c_in {c_in:.5g} pF/um and the lightest load {1e3 * lightest:.4g} fF "
            f"({light_cell} pin {light_pin})\n")
    unseenmod.write_points(path, rows, text)
    print(f"wrote {len(rows)} points to {path}")


def unseen_cell(cell, corner, c_in, build, points):
    kit = kitmod.open_kit()
    header = kitmod.read_header(kit, corner)
    logic = logicmod.read_logic(build / "logic" / f"{cell}.json")
    arcs = arcmod.read_arcs(build / "arcs" / f"{cell}.json")
    model = fitmod.read_model(build / "models" / corner / f"{cell}.json")
    training = benchmod.read_results(build / "results" / corner / f"{cell}.csv")
    points, left = unseenmod.split_built(model, points)
    measured = benchmod.Bench(kit, corner, header, build, "unseen").playback(logic, arcs, points, c_in, training)
    results = unseenmod.judge(model, points, measured)
    for entry in results:
        arc = next(a for a in arcs["arcs"] if a["input"] == entry["input"] and a["output"] == entry["output"]
                   and a["timing_type"] == entry["timing_type"])
        sense = arc["vectors"][entry["vector"]]["sense"] if arc["timing_type"] == "combinational" else None
        entry["class"] = histmod.arc_class(arc, sense)
    return results, model["not_built"], len(left)


def unseen(cells, corner, build, jobs):
    kit = kitmod.open_kit()
    header = kitmod.read_header(kit, corner)
    c_in = c_in_for(kit, corner, header, build)
    points = unseenmod.read_points(POINTS_FILE)
    gated = set(library_cells(corner))
    lines = [f"# Unseen points at {corner}", "",
             f"Bound {unseenmod.BOUND_PCT} % or {1e3 * unseenmod.BOUND_NS:g} ps; design target "
             f"{unseenmod.TARGET_PCT} % or {1e3 * unseenmod.TARGET_NS:g} ps.", "",
             "| cell | in library | entries judged | failed | points not built | worst against the bound | worst against the target |",
             "|---|---|---|---|---|---|---|"]
    failed_lines, gate_failures, every, unbuilt = [], 0, [], []
    with ProcessPoolExecutor(max_workers=max(1, min(jobs, len(cells)))) as pool:
        futures = {cell: pool.submit(unseen_cell, cell, corner, c_in, build,
                                     [p for p in points if p["cell"] == cell]) for cell in cells}
        for cell, future in futures.items():
            try:
                results, skipped, left = future.result()
            except Exception as error:
                lines.append(f"| {cell} | {'yes' if cell in gated else 'no'} | | | | {type(error).__name__}: {error} | |")
                gate_failures += cell in gated
                continue
            every += results
            failed = [r for r in results if r.get("failed")]
            worst = [unseenmod.worst(results, key) for key in ("bound", "target")]
            texts = [f"{entry[key]:.2f} ({unseenmod.point_text(entry)})" if entry else "none"
                     for entry, key in zip(worst, ("bound", "target"))]
            lines.append(f"| {cell} | {'yes' if cell in gated else 'no'} | {len(results)} | {len(failed)} | {left} | "
                         f"{texts[0]} | {texts[1]} |")
            unbuilt += [f"- {cell} {entry['input']} {entry['timing_type']} vector {entry['vector']}"
                        f"{' when ' + entry['when'] if entry.get('when') else ''}, {entry['load']} load"
                        for entry in skipped]
            # Only a cell of the library fails the check; the misses of a cell left out are listed apart.
            label = "failed point" if cell in gated else "miss outside the library"
            failed_lines += [f"- {label}: {unseenmod.point_text(r)}: {r['failed']}" for r in failed]
            gate_failures += bool(failed) and cell in gated
    lines += ["", "## Failed points", ""] + (failed_lines or ["none"])
    lines += ["", "## Groups that this run did not build", "",
              "Their unseen points are not played back. `make release` builds every vector on both load kinds.",
              ""] + (unbuilt or ["none"])
    (build / "reports").mkdir(parents=True, exist_ok=True)
    (build / "reports" / f"unseen_{corner}.md").write_text("\n".join(lines) + "\n")
    with (build / "reports" / f"unseen_{corner}.csv").open("w", newline="") as handle:
        fields = ["cell", "input", "output", "timing_type", "vector", "load", "quantity", "slew", "cap", "ratio",
                  "model", "spice", "bound", "class", "failed"]
        writer = csv.DictWriter(handle, fieldnames=fields, extrasaction="ignore")
        writer.writeheader()
        writer.writerows(every)
    print("\n".join(lines))
    return gate_failures


# DISABLE SCAN

def disable_scan_cell(cell, corner, build):
    """Every disable arc of a cell: direct runs at the scan's slews against its model on both load kinds."""
    kit = kitmod.open_kit()
    header = kitmod.read_header(kit, corner)
    logic = logicmod.read_logic(build / "logic" / f"{cell}.json")
    arcs = arcmod.read_arcs(build / "arcs" / f"{cell}.json")
    chosen = [arc for arc in arcs["arcs"] if arc["timing_type"] == unseenmod.DISABLE]
    if not chosen:
        return None
    model = fitmod.read_model(build / "models" / corner / f"{cell}.json")
    training = benchmod.read_results(build / "results" / corner / f"{cell}.csv")
    bench = benchmod.Bench(kit, corner, header, build, "scan")
    # The written tables are judged too, for a cell of the library; a cell left out has no view.
    view = None
    if cell in library_cells(corner):
        view = libmod.read_view(build / "lib" / "cells" / corner / f"{cell}.view.json")
    results, left = [], set()
    for arc in chosen:
        rows = [row for row in training if row["timing_type"] == unseenmod.DISABLE and row["input"] == arc["input"]
                and row["output"] == arc["output"]]
        ratios = {load: unseenmod.scan_ratios(sorted({row["ratio"] for row in rows if row["load"] == load}))
                  for load in benchmod.LOAD_KINDS if any(row["load"] == load for row in rows)}
        slews = unseenmod.scan_slews(sorted({row["slew"] for row in rows}))
        measured = bench.sweep_disable(logic, arc, slews, benchmod.DISABLE_STEP)
        found, skipped = unseenmod.judge_scan(model, arc["output"], arc["input"], measured, ratios)
        results += found
        left.update(f"{arc['input']}->{arc['output']} on the {load} load" for load in skipped)
        if view is not None:
            loads = [cap_from_ratio(h, model["drive_size_um"], model["c_in"]) for h in ratios["capacitor"]]
            results += unseenmod.judge_scan_liberty(cell, arc["output"], arc["input"], measured, view, loads)
    return results, sorted(left), len(slews)


def disable_scan(cells, corner, build, jobs):
    gated = set(library_cells(corner))
    lines = [f"# Disable delay on a dense scan at {corner}", "",
             f"Slews from {unseenmod.SCAN_SPAN[0]} to {unseenmod.SCAN_SPAN[1]} ns at the quarter points and the middle "
             f"of every interval of the training slews, against the model at the middle of every load-ratio interval. "
             f"Bound {unseenmod.BOUND_PCT} % or {1e3 * unseenmod.BOUND_NS:g} ps.", "",
             "| cell | in library | slews | entries judged | failed | worst of the model | worst of the Liberty |",
             "|---|---|---|---|---|---|---|"]
    failed_lines, unbuilt, every, gate_failures, scanned = [], [], [], 0, 0
    with ProcessPoolExecutor(max_workers=max(1, min(jobs, len(cells)))) as pool:
        futures = {cell: pool.submit(disable_scan_cell, cell, corner, build) for cell in cells}
        for cell, future in futures.items():
            try:
                outcome = future.result()
            except Exception as error:
                lines.append(f"| {cell} | {'yes' if cell in gated else 'no'} | | | | {type(error).__name__}: {error} | |")
                gate_failures += cell in gated
                scanned += 1
                continue
            if outcome is None:
                continue
            scanned += 1
            results, left, count = outcome
            every += results
            failed = [r for r in results if r.get("failed")]
            texts = []
            for source in ("model", "Liberty"):
                worst = unseenmod.worst([r for r in results if r["source"] == source], "bound")
                texts.append(f"{worst['bound']:.2f} ({unseenmod.scan_text(worst)})" if worst else "not judged")
            lines.append(f"| {cell} | {'yes' if cell in gated else 'no'} | {count} | {len(results)} | {len(failed)} | "
                         f"{texts[0]} | {texts[1]} |")
            unbuilt += [f"- {cell} {entry}" for entry in left]
            label = "failed point" if cell in gated else "miss outside the library"
            failed_lines += [f"- {label}: {unseenmod.scan_text(r)}: {r['failed']}" for r in failed]
            gate_failures += bool(failed) and cell in gated
    if not scanned:
        print("gale: no cell of the list has a three-state disable arc, so the scan has nothing to judge")
        return 0
    lines += ["", "## Failed points", ""] + (failed_lines or ["none"])
    lines += ["", "## Load kinds that this run did not build", ""] + (unbuilt or ["none"])
    (build / "reports").mkdir(parents=True, exist_ok=True)
    (build / "reports" / f"disable_scan_{corner}.md").write_text("\n".join(lines) + "\n")
    with (build / "reports" / f"disable_scan_{corner}.csv").open("w", newline="") as handle:
        fields = ["cell", "input", "output", "source", "load", "quantity", "slew", "ratio", "cap", "model", "spice",
                  "bound", "failed"]
        writer = csv.DictWriter(handle, fieldnames=fields, extrasaction="ignore")
        writer.writeheader()
        writer.writerows(every)
    print("\n".join(lines))
    return gate_failures


def job_seconds(timeline):
    """Core-seconds of the jobs that ended, by kind of job."""
    totals = {}
    for _, job, spent, _, error in timeline:
        if error is None:
            totals[job] = totals.get(job, 0.0) + spent
    return totals


def longest_chain(timeline, groups):
    """The fit group whose slowest bench job, fit and slowest Liberty job take longest one after the other:
    (seconds, group, slowest bench job, its seconds, fit seconds, Liberty seconds)."""
    chains = []
    for group in groups:
        spent = {(cell, job): seconds for cell, job, seconds, _, error in timeline if error is None}
        benches = [(spent[cell, job], f"{cell} {job}") for cell in group for job in ("checks", *benchmod.LOAD_KINDS)
                   if (cell, job) in spent]
        fit = spent.get((", ".join(group), "fit"))
        liberty = [spent[cell, "liberty"] for cell in group if (cell, "liberty") in spent]
        if not benches or fit is None or not liberty:
            continue
        bench_seconds, bench_job = max(benches)
        chains.append((bench_seconds + fit + max(liberty), group, bench_job, bench_seconds, fit, max(liberty)))
    if not chains:
        raise FlowError("no fit group ran its benches, its fit and its Liberty")
    return max(chains, key=lambda chain: chain[0])


def write_summary(build, corner, c_in, reports, failures, fit_total=None, timeline=(), lightest=None, wall=None,
                  groups=()):
    c_in, again = c_in
    lines = [f"# GALE run at {corner}", "",
             f"c_in {c_in:.5g} pF/um by charge over swing, {again:.5g} pF/um by a step through "
             f"{benchmod.CIN_STEP_RESISTOR:g} Ohm", ""]
    if lightest:
        lines += [f"Lightest load, the smallest input capacitance of the library: {lightest}", ""]
    lines += ["Bench seconds add up the cell's jobs. A family is fitted as one job, and each member shows its time.", "",
              "| cell | bench seconds | fit seconds | step error | Liberty grids | bytes | interpolation worst ratio | "
              "remedy | fit worst in-sample, capacitor | fit worst in-sample, active | groups off the active load | "
              "in Liberty |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for cell, report in sorted(reports.items()):
        lines.append(f"| {cell} | {report['seconds']['bench']:.0f} | {report['seconds']['fit']:.0f} | "
                     f"{report['bench']['step_error_pct']:.3f} % | "
                     f"{grid_text(report['grids'])} | {report['bytes']} | {report['worst_ratio']:.2f} | "
                     f"{report['remedy']} | {_worst_fit(report, 'capacitor')} | {_worst_fit(report, 'active')} | "
                     f"{report['active_not_built']} | {'yes' if report['met'] else report['left_out']} |")
    for cell, error in sorted(failures.items()):
        lines.append(f"| {cell} | | | | | | | | | | | failed: {error} |")
    if fit_total is not None:
        lines += ["", f"The fits took {fit_total:.0f} core-seconds in all."]
    summary = {"wall_seconds": wall, "c_in": c_in, "c_in_by_step": again, "lightest_load": lightest,
               "failures": failures,
               "cells": {cell: {"in_library": report["met"], "left_out": report.get("left_out"), "bytes": report["bytes"],
                                "active_not_built": report["active_not_built"]}
                         for cell, report in sorted(reports.items())}}
    if timeline:
        kinds = job_seconds(timeline)
        summary["core_seconds"] = kinds
        lines += ["", "## Jobs", "", f"The run took {wall:.0f} s. Core-seconds by kind of job: "
                  + ", ".join(f"{job} {seconds:.0f}" for job, seconds in sorted(kinds.items())) + "."]
        if groups and not failures:
            chain = longest_chain(timeline, groups)
            summary["longest_chain"] = {"seconds": chain[0], "group": chain[1], "bench": chain[2],
                                        "bench_seconds": chain[3], "fit_seconds": chain[4],
                                        "liberty_seconds": chain[5]}
            lines += ["", f"The longest chain is {chain[2]} ({chain[3]:.0f} s), then the fit of {', '.join(chain[1])} "
                      f"({chain[4]:.0f} s) and its Liberty ({chain[5]:.0f} s), {chain[0]:.0f} s in all."]
        lines += ["", "| cell | job | seconds | ended after seconds |", "|---|---|---|---|"]
        lines += [f"| {cell} | {job} | {f'{spent:.0f}' if error is None else error} | {ended:.0f} |"
                  for cell, job, spent, ended, error in timeline]
    lines += ["", "## Active load against capacitor load at equal h", "",
              "| cell | delay ratio median (range) | slew ratio median (range) |", "|---|---|---|"]
    for cell, report in sorted(reports.items()):
        cells = []
        for group in ("delay", "slew"):
            value = report["miller"][group]
            cells.append(f"{value[0]:.3f} ({value[1]:.3f} to {value[2]:.3f})" if value else "none")
        lines.append(f"| {cell} | {cells[0]} | {cells[1]} |")
    checks = [(cell, line) for cell, report in sorted(reports.items()) for line in report["bench"]["three_state_checks"]]
    if checks:
        lines += ["", "## Three-state second measures", ""] + [f"- {cell} {line}" for cell, line in checks]
    pruned = [(cell, f) for cell, report in reports.items() for f in report["fit"] if f["pruned"]]
    lines += ["", "## Pruned regions", ""]
    lines += [f"- {cell} {f['input']} {f['timing_type']} vector {f['vector']} {f['load']} {f['quantity']}: {p}"
              for cell, f in pruned for p in f["pruned"]] or ["none"]
    (build / "reports").mkdir(parents=True, exist_ok=True)
    (build / "reports" / f"run_{corner}.md").write_text("\n".join(lines) + "\n")
    (build / "reports" / f"run_{corner}.json").write_text(json.dumps(summary, indent=1))
    print("\n".join(lines))


def merge(corner, build, cells):
    kit = kitmod.open_kit()
    header = kitmod.read_header(kit, corner)
    library = LIBRARY.format(corner=corner)
    views = []
    for cell in cells:
        path = build / "lib" / "cells" / corner / f"{cell}.view.json"
        if path.exists():
            views.append(json.loads(path.read_text()))
        else:
            print(f"gale: {cell} has no Liberty at {corner} and is left out of the merged library", file=sys.stderr)
    if not views:
        raise FlowError(f"no cell library under {build / 'lib' / 'cells' / corner}")
    out = build / "lib" / f"{library}.lib"
    libmod.write_text(out, libmod.merge(views, header, library))
    print(f"wrote {out} with {len(views)} cells")


# RELEASE

def release_summary(corner, build):
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                                check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                               text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise FlowError(f"the release summary needs the commit, and git gave none ({error})") from None
    lines = releasemod.summary(build, corner, commit + (" with uncommitted changes" if dirty else ""), pending_keys(),
                               build / "signoff" / "gale" / "report.json")
    (build / "reports").mkdir(parents=True, exist_ok=True)
    (build / "reports" / f"release_{corner}.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


# BENCHMARK

BENCH_CELL = "sg13g2_a221oi_1"


def _timed(call):
    """Result, wall seconds and the CPU seconds of the child processes (ngspice) that the call ran."""
    before, start = resource.getrusage(resource.RUSAGE_CHILDREN), time.perf_counter()
    result = call()
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return result, time.perf_counter() - start, (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def benchmark(corner, build):
    """The sweep deck on one fixed case, a221oi_1's first vector on the capacitor load over every training slew
    and the talk's 13 loads from 1 to 100, in a fresh folder so that nothing comes from the cache. Prints points
    per second and the step error against FINE_STEP."""
    folder = build / "bench"
    if folder.exists():
        shutil.rmtree(folder)
    kit = kitmod.open_kit()
    header = kitmod.read_header(kit, corner)
    logic = logicmod.derive(netmod.read_subckt(kit, BENCH_CELL))
    arcs = arcmod.discover(logic)
    arc = next(a for a in arcs["arcs"] if a["timing_type"] == "combinational")
    case = {**arcs, "arcs": [{**arc, "vectors": arc["vectors"][:1]}]}
    c_in = c_in_for(kit, corner, header, folder)
    bench = benchmod.Bench(kit, corner, header, folder, "bench")
    slews, ratios = benchmod.SLEWS, benchmod.RATIOS
    rows, wall, cpu = _timed(lambda: bench.sweep(logic, case, c_in, "capacitor", slews, ratios))
    fine, fine_wall, fine_cpu = _timed(lambda: bench.sweep(logic, case, c_in, "capacitor", slews, ratios,
                                                           benchmod.FINE_STEP))
    error, where = benchmod.step_error(rows, fine)
    if not cpu > 0:
        raise FlowError("the benchmark measured no ngspice time")
    when = arc["vectors"][0]["when"] or "no side inputs"
    lines = [f"# Sweep benchmark at {corner}", "",
             f"{BENCH_CELL} {arc['input']}->{arc['output']} when {when}, capacitor load, {len(benchmod.SLEWS)} slews by "
             f"{len(benchmod.RATIOS)} loads, both edges at each point.", "",
             "| run | step (divisor, cap ps) | points | ngspice CPU seconds | wall seconds | points per CPU second |",
             "|---|---|---|---|---|---|",
             f"| sweep | {benchmod.STEP} | {len(rows)} | {cpu:.2f} | {wall:.2f} | {len(rows) / cpu:.3f} |",
             f"| reference | {benchmod.FINE_STEP} | {len(fine)} | {fine_cpu:.2f} | {fine_wall:.2f} | "
             f"{len(fine) / fine_cpu:.3f} |", "",
             f"Step error: {error:.3f} % at {where}, against the {benchmod.STEP_SHARE_PCT} % share."]
    (build / "reports").mkdir(parents=True, exist_ok=True)
    (build / "reports" / "bench.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


# CHARLIB

def charlib_cell(cell, corner, build):
    """CharLib on one cell in a folder of its own: its timing groups, or the reason it gave none."""
    kit = kitmod.open_kit()
    header = kitmod.read_header(kit, corner)
    folder = build / "charlib" / "arcs" / cell
    charlibmod.write_config(kit, corner, header, [cell], folder)
    try:
        text, _ = charlibmod.run(folder, kit)
    except charlibmod.CharlibError as error:
        return None, str(error)
    return charlibmod.groups(text, cell), None


def compare_charlib(kit, corner, build, cells, jobs):
    """Arcs, senses, timing types and when strings of GALE against CharLib's, every difference printed. One
    CharLib process a cell, so that a cell it stops on leaves the others' groups."""
    rows, failed = [], []
    with ProcessPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {cell: pool.submit(charlib_cell, cell, corner, build) for cell in cells}
        for cell, future in futures.items():
            arcs = step_arcs(step_logic(kit, cell, build), build)
            peer, error = future.result()
            if error:
                failed.append(cell)
                rows.append((arcs, [], [f"{cell}: CharLib gives no Liberty: {error}"], []))
            else:
                rows.append((arcs, peer, *kitref.compare_arcs(arcs, peer, "CharLib")))
    intro = ["CharLib 1.0.0 was given the kit's function strings and ran on one slew and one load, one process a cell."]
    print(kitref.arcs_report(rows, build / "reports" / "arcs_vs_charlib.md", "Timing groups against CharLib", "CharLib",
                             intro))
    (build / "reports" / "arcs_vs_charlib.json").write_text(json.dumps({"cells": list(cells), "failed": failed}))
    if len(failed) == len(cells):
        raise FlowError("CharLib gave no Liberty for any cell")


TIMING_SLEWS = [0.02, 0.1, 0.34, 0.66, 1.2]       # ns, 20 to 80 %
TIMING_LOADS = [0.002, 0.005, 0.01, 0.03, 0.1]    # pF


def charlib_timing(kit, corner, build, cell):
    """CharLib and GALE's sweep deck on the same slews and loads of one cell, one process each: points per
    CPU second, and CharLib's delays against GALE's at the points where both time the same side state."""
    header = kitmod.read_header(kit, corner)
    folder = build / "charlib" / "timing"
    if folder.exists():
        shutil.rmtree(folder)
    charlibmod.write_config(kit, corner, header, [cell], folder, [s / 0.6 for s in TIMING_SLEWS], TIMING_LOADS)
    (text, _), wall, cpu = _timed(lambda: charlibmod.run(folder, kit))
    # CharLib prints one line for each side state, edge, slew and load that it runs
    peer_points = len(re.findall(r"^Running delay", (folder / "charlib.log").read_text(), re.M))
    logic = logicmod.derive(netmod.read_subckt(kit, cell))
    arcs = arcmod.discover(logic)
    c_in = c_in_for(kit, corner, header, folder)
    ratios = [ratio_from_cap(load, drive_size(logic), c_in) for load in TIMING_LOADS]
    bench = benchmod.Bench(kit, corner, header, folder, "gale")
    rows, gale_wall, gale_cpu = _timed(lambda: bench.sweep(logic, arcs, c_in, "capacitor", TIMING_SLEWS, ratios))
    gale_points = 2 * len(rows)
    lines = [f"# CharLib against GALE on {cell}", "",
             f"Slews {TIMING_SLEWS} ns (20 to 80 %; CharLib is given the whole ramp, slew / 0.6), loads "
             f"{TIMING_LOADS} pF, one process each. A point is one edge of one side state at one slew and load. "
             f"CharLib's CPU seconds also hold its input capacitance runs.", "",
             "| tool | points | CPU seconds | wall seconds | points per CPU second |", "|---|---|---|---|---|",
             f"| CharLib 1.0.0 | {peer_points} | {cpu:.2f} | {wall:.2f} | {peer_points / cpu:.2f} |",
             f"| GALE sweep deck | {gale_points} | {gale_cpu:.2f} | {gale_wall:.2f} | {gale_points / gale_cpu:.2f} |",
             "", "| arc | side state | table | slew ns | load pF | CharLib ps | GALE ps | CharLib against GALE |",
             "|---|---|---|---|---|---|---|---|"]
    lines += charlibmod.shared_points(text, cell, rows, TIMING_SLEWS, TIMING_LOADS)
    (build / "reports").mkdir(parents=True, exist_ok=True)
    (build / "reports" / f"charlib_timing_{cell}.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="gale")
    parser.add_argument("--corner", help="a corner of the kit description (default: its first)")
    parser.add_argument("--kit", default=kitmod.KIT)
    commands = parser.add_subparsers(dest="command", required=True)
    for name in ("run", "confirm", "compare-logic", "compare-arcs", "unseen", "histograms", "merge"):
        commands.add_parser(name).add_argument("cells", nargs="*")
    commands.choices["run"].add_argument(
        "--active", help="vectors on the active load: words CELL, CELL:PIN/N,PIN/N or all; empty for none "
                         "(default: every vector of every cell)")
    commands.add_parser("logic").add_argument("cell")
    commands.add_parser("arcs").add_argument("cell")
    commands.add_parser("unseen-points")
    commands.add_parser("disable-scan").add_argument("cells", nargs="*")
    commands.add_parser("paths")
    commands.add_parser("bench")
    commands.add_parser("release-summary")
    commands.add_parser("compare-charlib").add_argument("cells", nargs="*")
    commands.add_parser("charlib-timing").add_argument("cell")
    args = parser.parse_args(argv)

    build = build_root()
    try:
        kit = kitmod.open_kit(args.kit)
        args.corner = args.corner or next(iter(kit.corners))
        kit.corner(args.corner)
        cells_of_kit = [kit.cell(cell) for cell in FIRST_RELEASE]
        if kit.name not in CHARACTERISED and args.command not in ("logic", "arcs", "compare-logic", "compare-arcs",
                                                                  "confirm"):
            raise FlowError(f"gale {args.command} characterises {', '.join(CHARACTERISED)} only so far; kit "
                            f"{kit.name} reaches logic, arcs, compare-logic, compare-arcs and confirm")
        if args.command == "logic":
            print(json.dumps(step_logic(kit, args.cell, build), indent=1))
        elif args.command == "arcs":
            print(json.dumps(step_arcs(step_logic(kit, args.cell, build), build), indent=1))
        elif args.command == "run":
            jobs = worker_count()
            cells = args.cells or DEFAULT_CELLS
            sample = None if args.active is None else active_sample(kit, cells, args.active)
            _, failures = run(cells, args.corner, build, jobs, sample)
            if failures:
                for cell, error in failures.items():
                    print(f"gale: {cell}: {error}", file=sys.stderr)
                return 1
        elif args.command == "confirm":
            jobs = worker_count()
            if confirm(kit, args.cells or cells_of_kit, args.corner, build, jobs):
                return 1
        elif args.command == "compare-logic":
            library = kitref.kit_library(kit, args.corner)
            rows = []
            for cell in args.cells or cells_of_kit:
                logic = step_logic(kit, cell, build)
                kit_pins = kitref.kit_functions(library, cell)
                rows.append((logic, kit_pins, kitref.compare_logic(logic, kit_pins)))
            text, total = kitref.logic_report(rows, build / "reports" / f"logic_vs_kit_{kit.name}.md",
                                              f"the {kit.liberty(args.corner).stem} Liberty")
            print(text)
            if total:
                return 1
        elif args.command == "compare-arcs":
            library = kitref.kit_library(kit, args.corner)
            rows = []
            for cell in args.cells or cells_of_kit:
                arcs = step_arcs(step_logic(kit, cell, build), build)
                groups = kitref.kit_timings(library, cell)
                rows.append((arcs, groups, *kitref.compare_arcs(arcs, groups)))
            merges = merge_lines(args.cells or cells_of_kit, args.corner, build) if kit.name in CHARACTERISED else None
            print(kitref.arcs_report(rows, build / "reports" / f"arcs_vs_kit_{kit.name}.md",
                                     f"Timing groups against the {kit.liberty(args.corner).stem} Liberty", merges=merges))
        elif args.command == "bench":
            benchmark(args.corner, build)
        elif args.command == "release-summary":
            release_summary(args.corner, build)
        elif args.command == "compare-charlib":
            compare_charlib(kit, args.corner, build, args.cells or FIRST_RELEASE, worker_count())
        elif args.command == "charlib-timing":
            charlib_timing(kit, args.corner, build, args.cell)
        elif args.command == "paths":
            if paths(args.corner):
                print("gale: a timed path fails", file=sys.stderr)
                return 1
        elif args.command == "histograms":
            admitted = library_cells(args.corner)
            histograms(args.corner, build, [cell for cell in args.cells or FIRST_RELEASE if cell in admitted])
        elif args.command == "unseen-points":
            unseen_points(args.corner, build, POINTS_FILE, worker_count())
        elif args.command == "unseen":
            jobs = worker_count()
            if unseen(args.cells or FIRST_RELEASE, args.corner, build, jobs):
                print("gale: unseen points fail the bound in a cell of the library", file=sys.stderr)
                return 1
        elif args.command == "disable-scan":
            if disable_scan(args.cells or FIRST_RELEASE, args.corner, build, worker_count()):
                print("gale: the disable scan fails the bound in a cell of the library", file=sys.stderr)
                return 1
        elif args.command == "merge":
            admitted = library_cells(args.corner)
            merge(args.corner, build, [cell for cell in args.cells or FIRST_RELEASE if cell in admitted])
    except (kitmod.KitError, netmod.NetlistError, logicmod.LogicError, arcmod.ArcError, benchmod.BenchError,
            fitmod.FitError, libmod.LibertyError, kitref.KitRefError, unseenmod.UnseenError, histmod.HistogramError, pathmod.PathError, charlibmod.CharlibError, releasemod.ReleaseError, FlowError) as error:
        print(f"gale: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

import json
import time

import numpy as np

from gale import arcs as arcmod
from gale import bench as benchmod
from gale import fit as fitmod
from gale import kit as kitmod
from gale import liberty as libmod
from gale import logic as logicmod
from gale.loads import cap_from_ratio, ratio_from_cap


def miller(rows):
    """Active-load over capacitor-load delay and slew at equal h, as (median, lowest, highest) ratios."""
    pairs = {}
    for row in rows:
        key = (row["input"], row["timing_type"], row["vector"], row["slew"], round(row["ratio"], 9))
        pairs.setdefault(key, {})[row["load"]] = row
    ratios = {"delay": [], "slew": []}
    for pair in pairs.values():
        if not set(benchmod.MILLER_KINDS) <= set(pair):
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
    library = kit.library_name(corner)
    drive = model["drive_size"]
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
                raise libmod.LibertyError(f"{cell}: no model for {key[1]}->{key[0]} {key[2]} vector {key[3]} {key[4]}")

    stem = kit.template_stem(cell)

    def template(key):
        return f"{stem}_{key[1]}_{TEMPLATE_TABLES[key[4]]}"

    # Each grid point is placed where the written index reads it exactly, so the tables are evaluated at
    # the written index and the survey reads the values as the file carries them.
    time, cap = libmod._units(header, library)

    def snap_s(s, direction):
        return libmod.snap_value(s * time, direction) / time

    def snap_h(h, direction):
        return ratio_from_cap(libmod.snap_value(cap_from_ratio(h, drive, c_in) * cap, direction) / cap, drive, c_in)

    def written(values):
        return libmod.written_values(values, time)

    def slowest(key, s, h):
        """A merged group's model at points (s, h): the slowest of its vectors at each point."""
        return np.max([fitmod.evaluate(surfaces[(*key[:3], number, key[4])], s, h, size=drive)
                       for number in key[3]], axis=0)

    cache = {}

    def values(key, index_s, index_h):
        """One table on one grid, kept for the next call with the same grid."""
        found = cache.get((key, tuple(index_s), tuple(index_h)))
        if found is None:
            found = slowest(key, *np.meshgrid(index_s, index_h, indexing="ij"))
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
            "cell": cell, "area": kitmod.cell_area(kit, cell), "supplies": logic["supplies"],
            "templates": {name: {"index_1": list(index_s), "index_2": caps[name]}
                          for name, (index_s, _) in sorted(indices.items())},
            "comment": f"generated by make lib (gale run {cell}) at corner {corner} from the capacitor-load model",
            "pins": pin_list,
        }

    # REMEDIES
    tried, merges, grids = [], [], None
    for remedy in remedies or REMEDIES:
        if remedy not in REMEDIES:
            raise libmod.LibertyError(f"{cell}: no remedy '{remedy}'")
        if remedy == REMEDIES[2]:
            if grids is None:
                raise libmod.LibertyError(f"{cell}: merging compares vectors on the grids of the remedy before it")
            # vectors are compared on the grids at which the allowances stopped
            previous = grids.indices
            groups, merges = merge_groups(groups, lambda key: values(key, *previous[template(key)]))
        factors = (dict.fromkeys(surfaces, 1.0) if remedy == REMEDIES[0] else arc_allowances(cell, surfaces))
        members = {}
        for group in groups:
            for key in group_keys(group, merged=True):
                allowed = min(factors[(*key[:3], number, key[4])] for number in key[3])
                members.setdefault(template(key), []).append((key, allowed))
        templates = {name: [(lambda s, h, key=key: slowest(key, s, h), allowed) for key, allowed in entries]
                     for name, entries in members.items()}

        def size(indices):
            return len(libmod.render_cell(assemble(groups, indices), header, library).encode())

        grids = libmod.choose_grids(templates, kit.slew_range, (lightest, benchmod.RATIOS[-1]), size, cell, limit,
                                    snap=(snap_s, snap_h), written=written)
        bytes_written = size(grids.indices)
        # a grid that meets every allowance in a file past the limit gives the bytes that the cell needs
        needed = ({"bytes": bytes_written,
                   "grids": {name: [len(s), len(h)] for name, (s, h) in sorted(grids.indices.items())}}
                  if grids.stopped_by == "size" else None)
        key, allowed = members[grids.worst.template][grids.worst.table]
        where = (f"{key[1]}->{key[0]} {key[2]} vector {'+'.join(map(str, key[3]))} {key[4]} at slew "
                 f"{grids.worst.s:.4g} ns, h {grids.worst.h:.4g}, allowance {allowed:.2f}")
        tried.append({"remedy": remedy, "met": grids.met, "stopped_by": grids.stopped_by, "bytes": bytes_written,
                      "worst_ratio": grids.worst.ratio, "worst_at": where, "merges": merges, "to_meet": needed,
                      "check_ratio": grids.check.ratio,
                      "grids": {name: [len(s), len(h)] for name, (s, h) in sorted(grids.indices.items())}})
        if grids.met:
            break
    return assemble(groups, grids.indices), tried


# One template for each related pin and kind of table, because rise and fall bend in different places
TEMPLATE_TABLES = {"cell_rise": "cr", "rise_transition": "tr", "cell_fall": "cf", "fall_transition": "tf"}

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
            raise libmod.LibertyError(f"{cell}: {key[1]}->{key[0]} {key[2]} vector {key[3]} {key[4]} has no "
                                      f"in-sample fit error")
        factors[key] = libmod.allowance(in_sample["bound_share"])
    return factors


def grid_text(grids):
    """The grids of a cell's templates, as their count and the points of the largest."""
    largest = max(grids.values(), key=lambda shape: shape[0] * shape[1])
    return f"{len(grids)}, largest {largest[0]}x{largest[1]}"


def merge_lines(cells, corner, build):
    """The vectors that each cell's Liberty step wrote as one timing group, from its report. A cell that the
    build did not characterise is named as such; with no report at all the Liberty step has not run."""
    lines = []
    missing = [cell for cell in cells if not (build / "reports" / f"liberty_{corner}_{cell}.json").exists()]
    if missing == list(cells):
        raise libmod.LibertyError(f"no Liberty report under {build / 'reports'}; the arc diff lists the Liberty's "
                                  f"merges, so run make lib first")
    lines += [f"- {cell}: not characterised in this build" for cell in missing]
    for cell in cells:
        path = build / "reports" / f"liberty_{corner}_{cell}.json"
        if cell in missing:
            continue
        report = json.loads(path.read_text())
        try:
            found = report["remedies"][-1]["merges"]
        except (KeyError, IndexError, TypeError):
            raise libmod.LibertyError(f"{path} names no merges of its last remedy") from None
        for merge in found:
            state = "in the library" if report["met"] else "in the cell file, which is left out"
            lines.append(f"- {cell} {merge['input']}->{merge['output']}: vectors "
                         f"{', '.join(map(str, merge['vectors']))} as one group when {merge['when']}, within "
                         f"{merge['worst_share']:.2f} of the fit share, {state}")
    return lines


def remedy_text(entry):
    merged = f" ({len(entry['merges'])} merged)" if entry["remedy"] == REMEDIES[2] else ""
    if entry["stopped_by"] == "size":
        return (f"with {entry['remedy']}{merged} every table meets its allowance in {entry['bytes']} bytes, past the "
                f"{libmod.SIZE_LIMIT} bytes of a cell file (worst table at {entry['worst_ratio']:.2f} of its allowance, "
                f"{entry['worst_at']})")
    return (f"with {entry['remedy']}{merged} the worst table misses its allowance {entry['worst_ratio']:.2f} times "
            f"when its grid can take no more points ({entry['worst_at']})")


def step_liberty(kit, corner, header, logic, arcs, model, pins, build):
    cell = logic["cell"]
    view, tried = cell_view(kit, corner, header, logic, arcs, model, pins)
    text = libmod.render_cell(view, header, kit.library_name(corner))
    path = build / "lib" / "cells" / corner / f"{cell}.lib"
    last = tried[-1]
    report = {"cell": cell, "grids": last["grids"], "met": last["met"], "remedy": last["remedy"],
              "worst_ratio": last["worst_ratio"], "check_ratio": last["check_ratio"], "worst_at": last["worst_at"],
              "bytes": len(text.encode()),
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


def liberty_cell(cell, corner, build, kit=None):
    start = time.time()
    kit = kit or kitmod.open_kit()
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

import csv
import json
import re
import resource
import shutil
import statistics
import subprocess
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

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
from gale.flow import (FlowError, c_in_for, c_in_measures, check_lightest, drive_size, left_out,
                       library_cells, lightest_pin_job, named_pin, pending_keys, pins_job, release_cells, step_arcs,
                       step_logic, training_axes)
from gale.benches import Bench
from gale.cellview import merge_lines




# errors of a cell's reading or arcs, which leave that cell out of a comparison
READ_ERRORS = (netmod.NetlistError, logicmod.LogicError, arcmod.ArcError)


def compare_logic_cells(kit, corner, cells, build):
    """Each cell's functions and three_state strings against the kit's Liberty on every input vector; the
    report's text and the count of differences and cells left out. A cell that the reader or arc discovery
    refuses (a bridge, a loop, too many inputs) is named with its cause and left out."""
    library = kitref.kit_library(kit, corner)
    rows, left = [], []
    for cell in cells:
        try:
            logic = step_logic(kit, cell, build)
        except READ_ERRORS as error:
            left.append(str(error))
            continue
        kit_pins = kitref.kit_functions(library, cell)
        rows.append((logic, kit_pins, kitref.compare_logic(logic, kit_pins)))
    text, total = kitref.logic_report(rows, build / "reports" / f"logic_vs_kit_{kit.name}.md",
                                      f"the {kitref.liberty_label(kit, corner)} Liberty", left_out=left)
    return text, total + len(left)


def compare_arcs_cells(kit, corner, cells, build):
    """Each cell's arcs, senses and when strings against the kit's Liberty, and the timing groups that the
    build's Liberty merged; the report's text and the count of cells left out, as in compare_logic_cells.
    Differences are listed, not counted: the kit's default groups differ from conditional ones by design."""
    library = kitref.kit_library(kit, corner)
    rows, left = [], []
    for cell in cells:
        try:
            arcs = step_arcs(step_logic(kit, cell, build), build)
        except READ_ERRORS as error:
            left.append(str(error))
            continue
        groups = kitref.kit_timings(library, cell)
        rows.append((arcs, groups, *kitref.compare_arcs(arcs, groups)))
    merges = merge_lines(cells, corner, build)
    text = kitref.arcs_report(rows, build / "reports" / f"arcs_vs_kit_{kit.name}.md",
                              f"Timing groups against the {kitref.liberty_label(kit, corner)} Liberty", merges=merges,
                              left_out=left)
    return text, len(left)


def confirm_cell(cell, corner, c_in, build, kit_name=kitmod.KIT):
    kit = kitmod.open_kit(kit_name)
    header = kitmod.read_header(kit, corner)
    logic = step_logic(kit, cell, build)
    arcs = step_arcs(logic, build)
    return Bench(kit, corner, header, build, "confirm").confirm(logic, arcs, c_in)


def confirm(kit, cells, corner, build, jobs):
    header = kitmod.read_header(kit, corner)
    c_in, again = c_in_measures(kit, corner, header, build)
    lines = [f"# Confirmation transients of {kit.name} at {corner}", "",
             f"c_in {c_in:.5g} pF/{kit.size_unit} by charge over swing on {kit.mapping['inverter']}, "
             f"{again:.5g} pF/{kit.size_unit} by a step through {benchmod.CIN_STEP_RESISTOR:g} Ohm. Each output drives a load ratio of "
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


def design_words(names, kits):
    """A test of (design, kit) for the words of make paths' command line: DESIGN names it on every kit of the
    run, DESIGN:KIT on that kit alone; no words name every design. An unknown design or kit fails."""
    if not names:
        return lambda design, kit: True
    known = [design["name"] for design in pathmod.DESIGNS]
    chosen = set()
    for word in names:
        design, _, kit = word.partition(":")
        if design not in known:
            raise FlowError(f"no design {design} (there are {', '.join(known)})")
        if kit and kit not in kits:
            raise FlowError(f"{word} names kit {kit}, which this run does not hold ({', '.join(kits)})")
        chosen |= {(design, one) for one in ([kit] if kit else kits)}
    return lambda design, kit: (design, kit) in chosen


def paths(pairs, jobs=1, names=None):
    """make paths for each kit and corner of pairs [(Kit, corner)]: every design that names (DESIGN or
    DESIGN:KIT; default: every design) holds and that can be timed is a job of one pool, then each kit's report
    in its own file. A named design whose cell is not in the written library fails, unless signoff/pending
    leaves that cell out. Returns the number of failures."""
    named_in = design_words(names, [kit.name for kit, _ in pairs])
    plans, timed = [], []
    for kit, corner in pairs:
        header = kitmod.read_header(kit, corner)
        written = pathmod.library_cell_names(Path("build") / "lib" / f"{kit.library_name(corner)}.lib")
        pending_out = left_out(corner, kit)
        entries = []
        for design in pathmod.designs(kit):
            absent = pathmod.absent_pins(kit, design)
            missing = [] if absent else pathmod.left_out(design, written)
            named = named_in(design["name"], kit.name)
            entries.append((design, absent, missing, named, set(missing) <= pending_out))
            if named and not absent and not missing:
                timed.append((len(entries) - 1, len(plans), kit, corner, header, design))
        plans.append((kit, corner, entries))
    # OpenSTA and the netlist of each design first, then every design's ngspice runs in chunks of PATH_CHUNK paths,
    # the longest first, each chunk in its own run folder
    results = {}
    if timed:
        with ProcessPoolExecutor(max_workers=max(1, jobs)) as pool:
            futures = {(number, design["name"]): pool.submit(prepare_paths, kit, corner, header, design)
                       for _, number, kit, corner, header, design in timed}
            prepared = {key: future.result() for key, future in futures.items()}
            chunks = []
            for key, ready in prepared.items():
                for first in range(0, len(ready["found"]), PATH_CHUNK):
                    chunks.append((key, first, ready["found"][first:first + PATH_CHUNK]))
            chunks.sort(key=lambda chunk: -len(prepared[chunk[0]]["instances"]) * len(chunk[2]))
            spiced = {key: [] for key in prepared}
            for key, first, part in chunks:
                spiced[key].append(pool.submit(spice_chunk, prepared[key], part, first // PATH_CHUNK))
            results = {key: finish_paths(ready, [future.result() for future in spiced[key]])
                       for key, ready in prepared.items()}
    total = 0
    for number, (kit, corner, entries) in enumerate(plans):
        lines, failures = [f"# Paths of {kit.name} at {corner}", "",
                           f"Bound {pathmod.BOUND_PCT:g} % per path."], []
        designs = {}
        for design, absent, missing, named, pending in entries:
            if not named:
                lines += ["", f"## {design['name']}", "", "Not timed: this run does not name it (make release times "
                          "every design)."]
                designs[design["name"]] = {"paths": 0, "worst": None, "not_named": True}
                continue
            if absent:
                # the netlists name the first release's pins, and no kit description maps pins yet
                lines += ["", f"## {design['name']}", "", f"Not timed: {', '.join(absent)}."]
                designs[design["name"]] = {"paths": 0, "worst": None, "absent": absent}
                continue
            if missing and pending:
                # a cell that its Liberty step left out stands on the pending list with its figures
                lines += ["", f"## {design['name']}", "", f"Not timed: {', '.join(missing)} is left out of the "
                          f"library (signoff/pending)."]
                designs[design["name"]] = {"paths": 0, "worst": None, "left_out": missing}
                continue
            if missing:
                failure = (f"failed path: {design['name']}: {', '.join(missing)} is not in the library, and "
                           f"signoff/pending does not leave it out")
                lines += ["", f"## {design['name']}", "", failure + "."]
                designs[design["name"]] = {"paths": 0, "worst": None, "missing": missing}
                failures.append(failure)
                continue
            text, failed, designs[design["name"]] = results[(number, design["name"])]
            lines += [""] + text
            failures += failed
        lines += ["", "## Failures", ""] + (failures or ["none"])
        Path("build/reports").mkdir(parents=True, exist_ok=True)
        Path(f"build/reports/paths_{kit.tag(corner)}.md").write_text("\n".join(lines) + "\n")
        Path(f"build/reports/paths_{kit.tag(corner)}.json").write_text(
            json.dumps({"designs": designs, "failures": failures}, indent=1))
        print("\n".join(lines))
        total += len(failures)
    return total


PATH_CHUNK = 12    # paths of one design that one ngspice run times


def prepare_paths(kit, corner, header, design):
    """One design's netlist, its sensitised paths and their OpenSTA report, with what its ngspice runs need."""
    start = time.time()
    root = Path.cwd()
    name = design["name"]
    build = Path("build") / "paths" / f"{kit.tag(corner)}_{name}"
    liberty = Path("build") / "lib" / f"{kit.library_name(corner)}.lib"
    expected = design.get("module", name)
    if "script" in design:
        pathmod.run_yosys(root, build, design["script"], liberty)
        netlist = build / f"{expected}_mapped.v"
    else:
        build.mkdir(parents=True, exist_ok=True)
        netlist = pathmod.kit_netlist(design["netlist"], build / Path(design["netlist"]).name, kit)
    module, ports, instances = pathmod.read_mapped(netlist, pathmod.library_cells(kit))
    if module != expected:
        raise FlowError(f"{netlist}: module {module}, where {expected} was expected")
    inputs = [port for direction, port in ports if direction == "input"]
    outputs = [port for direction, port in ports if direction == "output"]
    if "driver" in design:
        # each input reaches the design through a real cell of the library, which shapes its edge
        driver = logicmod.derive(netmod.read_subckt(kit, design["driver"]))
        if len(driver["inputs"]) != 1 or driver["functions"][driver["outputs"][0]] != driver["inputs"][0]:
            raise FlowError(f"{design['driver']} is not a buffer, so it cannot drive the inputs of {name}")
        netlist = pathmod.with_drivers(netlist, build / f"{name}_driven.v", inputs, design["driver"],
                                       (driver["inputs"][0], driver["outputs"][0]))
        module, ports, instances = pathmod.read_mapped(netlist, pathmod.library_cells(kit))
    instances += pathmod.with_loads(netlist, build / "top.v", outputs, design["load"])
    functions = {}
    for cell in sorted({instance["cell"] for instance in instances}):
        logic = logicmod.derive(netmod.read_subckt(kit, cell))
        output = logic["outputs"][0]
        functions[cell] = (output, logic["functions"][output], logic["three_state"].get(output))
    table = pathmod.logic_of(instances, functions, inputs, outputs)
    found = pathmod.find_paths(table, inputs, outputs, design.get("every_vector", False))
    if "switching" in design:
        found = pathmod.switching_only(found, design["switching"])
    if "handover" in design:
        found = pathmod.with_handovers(found, table, inputs, design["handover"]["enable"], design["handover"]["data"])
    found = [{**path, "held": pathmod.held_pins(instances, functions, path)} for path in found]
    floating = [output for output in outputs if any(row[output] == pathmod.FLOAT for row in table.values())]
    # OpenSTA reads and reports times in the library's unit
    unit = kitmod.time_scale(header)
    (build / "paths.tcl").write_text(pathmod.paths_tcl(module, found, design["slew"], unit, inputs))
    log = pathmod.run_sta(root, build, liberty)
    sta = pathmod.parse_sta(log, found, unit)
    sdf = pathmod.sdf_warnings(log)
    return {"kit": kit, "corner": corner, "header": header, "design": design, "build": build, "inputs": inputs,
            "instances": instances, "found": found, "floating": floating, "sta": sta, "sdf": sdf,
            "seconds": time.time() - start}


def spice_chunk(ready, paths, number):
    """ngspice on one chunk of a design's paths, in the chunk's own run folder; the delays and the seconds."""
    start = time.time()
    spice = pathmod.spice_paths(ready["kit"], ready["corner"], ready["header"], ready["inputs"], ready["instances"],
                                paths, ready["build"] / "ngspice" / f"chunk{number}", ready["design"]["slew"],
                                ready["floating"], handover=ready["design"].get("handover"))
    return spice, time.time() - start


def finish_paths(ready, parts):
    """Report lines, failures and the design's figures with the seconds of its jobs."""
    design, found, sta, sdf, instances = (ready[key] for key in ("design", "found", "sta", "sdf", "instances"))
    name = design["name"]
    spice = {}
    for part, _ in parts:
        spice.update(part)
    rows = pathmod.judge(found, sta, spice)
    cells = sorted({instance["cell"] for instance in instances})
    stimulus = (f"Each input through {design['driver']} from a ramp of {design['slew']} ns" if "driver" in design
                else f"Input slew {design['slew']} ns")
    stimulus += f", each output loaded by {design['load']}"
    if "handover" in design:
        stimulus += (f", a handed-over path after {design['handover']['enable']} turned off the driver that had "
                     f"held the output at its start level")
    lines = [f"## {name}", "", f"{'Mapped onto' if 'script' in design else 'Netlist of'} {', '.join(cells)}. "
             f"{stimulus}.", "",
             "| path | held inputs | OpenSTA ns | ngspice ns | error | result |", "|---|---|---|---|---|---|"]
    for path, (label, arrival, measured, error, failure) in zip(found, rows):
        held = " ".join(f"{pin}={level}" for pin, level in path["sides"].items())
        lines.append(f"| {label} | {held} | {f'{arrival:.5g}' if arrival is not None else 'none'} | "
                     f"{measured:.5g} | {f'{error:+.2f} %' if error is not None else ''} | {failure or 'pass'} |")
    failures = [f"failed path: {name} {label}: {failure}" for label, _, _, _, failure in rows if failure]
    through = []
    for cell, pin in design["must_hold"]:
        numbers = pathmod.through_pin(sta, cell, pin)
        through.append(f"{len(numbers)} through {cell}/{pin}")
        if not numbers:
            failures.append(f"no timed path of {name} passes through {cell} pin {pin}")
    failures += [f"{name}: SDF read back with: {line.strip()}" for line in sdf]
    worst = pathmod.worst(rows)
    judged = [row[3] for row in rows if row[3] is not None]
    past = sum(1 for error in judged if abs(error) > pathmod.BOUND_PCT)
    lines += ["", f"{len(rows)} paths{''.join(', ' + part for part in through)}, worst "
              f"{f'{worst[3]:+.2f} % ({worst[0]})' if worst else 'none'}, median "
              f"{f'{statistics.median(judged):+.2f} %' if judged else 'none'}, {past} past the bound; SDF written "
              f"and read back with {len(sdf)} warnings."]
    seconds = ready["seconds"] + sum(part_seconds for _, part_seconds in parts)
    return lines, failures, {"paths": len(rows), "worst": [worst[0], worst[3]] if worst else None,
                             "median": statistics.median(judged) if judged else None, "past_bound": past,
                             "seconds": round(seconds, 1)}


# HISTOGRAMS


def histograms(corner, build, cells):
    classes = {}
    for cell in cells:
        arcs = arcmod.read_arcs(build / "arcs" / f"{cell}.json")
        report = build / "reports" / f"liberty_{corner}_{cell}.json"
        merges = json.loads(report.read_text())["remedies"][-1]["merges"] if report.exists() else []
        classes.update({(cell, *key): value for key, value in histmod.class_table(arcs, merges).items()})
    config = kitmod.open_kit().config
    kit = histmod.kit_errors(build / "signoff" / config / "models" / f"reference.{corner}.csv", classes)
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
    light_cell, light_pin = named_pin(kit)
    header = kitmod.read_header(kit, corner)
    c_in = c_in_for(kit, corner, header, build)
    with ProcessPoolExecutor(max_workers=max(1, jobs)) as pool:
        lightest = pool.submit(lightest_pin_job, kit, light_cell, light_pin, corner, build).result()[0]
        futures = {cell: pool.submit(pins_job, kit, cell, corner, build) for cell in release_cells(kit)}
        caps = {cell: future.result()[0] for cell, future in futures.items()}
    check_lightest(kit, caps, lightest)
    axes = training_axes(kit, release_cells(kit), lightest, c_in)
    groups = []
    for cell in release_cells(kit):
        logic = step_logic(kit, cell, build)
        arcs = step_arcs(logic, build)
        drive = drive_size(logic)
        own = min(1.0, ratio_from_cap(lightest, drive, c_in))
        for arc in arcs["arcs"]:
            numbers = range(len(arc["vectors"])) if arc["timing_type"] == "combinational" else [0]
            groups += [(cell, arc["output"], arc["input"], arc["timing_type"], n, drive, c_in, own, axes[cell])
                       for n in numbers]
    rows = unseenmod.draw(groups, slews=benchmod.kit_slews(kit.slew_range))
    # a cell's points stay as first drawn, whatever the lightest load or the cells drawn since
    held = unseenmod.read_points(path) if Path(path).exists() else []
    rows = unseenmod.keep_drawn(rows, held)
    text = (f"# generated by gale unseen-points: {unseenmod.POINTS} points a vector and load kind, Latin hypercube "
            f"with seed {unseenmod.SEED}\n# (active_fo1: {unseenmod.SEED + unseenmod.FO1_SEED_OFFSET}), over log h from the cell's lightest load to 2, moved a quarter step off "
            f"the training lattice;\n# loads from c_in {c_in:.5g} pF/{kit.size_unit} and the lightest load "
            f"{1e3 * lightest:.4g} fF "
            f"({light_cell} pin {light_pin}); the points of a cell that the file held before are kept as drawn\n")
    unseenmod.write_points(path, rows, text)
    print(f"wrote {len(rows)} points to {path}")


def unseen_cell(kit, cell, corner, c_in, build, points):
    header = kitmod.read_header(kit, corner)
    logic = logicmod.read_logic(build / "logic" / f"{cell}.json")
    arcs = arcmod.read_arcs(build / "arcs" / f"{cell}.json")
    model = fitmod.read_model(build / "models" / corner / f"{cell}.json")
    training = benchmod.read_results(build / "results" / corner / f"{cell}.csv")
    points, left = unseenmod.split_built(model, points)
    measured = Bench(kit, corner, header, build, "unseen").playback(logic, arcs, points, c_in, training)
    results = unseenmod.judge(model, points, measured)
    for entry in results:
        arc = next(a for a in arcs["arcs"] if a["input"] == entry["input"] and a["output"] == entry["output"]
                   and a["timing_type"] == entry["timing_type"])
        sense = arc["vectors"][entry["vector"]]["sense"] if arc["timing_type"] == "combinational" else None
        entry["class"] = histmod.arc_class(arc, sense)
    return results, model["not_built"], len(left)


def unseen(plans, build, jobs):
    """make unseen for each (Kit, corner, cells) of plans, every cell a job of one pool, then each kit's report.
    Returns the number of cells of a library that fail."""
    setups, futures = [], {}
    for kit, corner, cells in plans:
        header = kitmod.read_header(kit, corner)
        setups.append((kit, corner, cells, c_in_for(kit, corner, header, build),
                       unseenmod.read_points(kit.unseen_points)))
    count = sum(len(cells) for _, _, cells, _, _ in setups)
    # the cells with the most points go first
    work = sorted(((kit, corner, cell, c_in, [p for p in points if p["cell"] == cell])
                   for kit, corner, cells, c_in, points in setups for cell in cells), key=lambda item: -len(item[4]))
    with ProcessPoolExecutor(max_workers=max(1, min(jobs, count or 1))) as pool:
        for kit, corner, cell, c_in, own in work:
            futures[kit.name, corner, cell] = pool.submit(unseen_cell, kit, cell, corner, c_in, build, own)
        return sum(unseen_report(kit, corner, cells, build, {cell: futures[kit.name, corner, cell] for cell in cells})
                   for kit, corner, cells, _, _ in setups)


def unseen_report(kit, corner, cells, build, futures):
    """One kit's unseen points from its cells' jobs: the report, the CSV and the number of failing cells."""
    gated = set(library_cells(corner, kit))
    lines = [f"# Unseen points at {corner}", "",
             f"Bound {unseenmod.BOUND_PCT} % or {1e3 * unseenmod.BOUND_NS:g} ps; design target "
             f"{unseenmod.TARGET_PCT} % or {1e3 * unseenmod.TARGET_NS:g} ps.", "",
             "| cell | in library | entries judged | failed | points not built | worst against the bound | worst against the target |",
             "|---|---|---|---|---|---|---|"]
    failed_lines, gate_failures, every, unbuilt = [], 0, [], []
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
              "Their unseen points are not played back. `make release` builds every vector on every load kind.",
              ""] + (unbuilt or ["none"])
    (build / "reports").mkdir(parents=True, exist_ok=True)
    (build / "reports" / f"unseen_{kit.tag(corner)}.md").write_text("\n".join(lines) + "\n")
    with (build / "reports" / f"unseen_{kit.tag(corner)}.csv").open("w", newline="") as handle:
        fields = ["cell", "input", "output", "timing_type", "vector", "load", "quantity", "slew", "cap", "ratio",
                  "model", "spice", "bound", "class", "failed"]
        writer = csv.DictWriter(handle, fieldnames=fields, extrasaction="ignore")
        writer.writeheader()
        writer.writerows(every)
    print("\n".join(lines))
    return gate_failures


# DISABLE SCAN


def disable_scan_cell(cell, corner, build):
    """Every disable arc of a cell: direct runs at the scan's slews against its model on every load kind."""
    kit = kitmod.open_kit()
    header = kitmod.read_header(kit, corner)
    logic = logicmod.read_logic(build / "logic" / f"{cell}.json")
    arcs = arcmod.read_arcs(build / "arcs" / f"{cell}.json")
    chosen = [arc for arc in arcs["arcs"] if arc["timing_type"] == unseenmod.DISABLE]
    if not chosen:
        return None
    model = fitmod.read_model(build / "models" / corner / f"{cell}.json")
    training = benchmod.read_results(build / "results" / corner / f"{cell}.csv")
    bench = Bench(kit, corner, header, build, "scan")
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
        span = tuple(bench.slew(value) for value in unseenmod.SCAN_SPAN)
        slews = unseenmod.scan_slews(sorted({row["slew"] for row in rows}), span)
        measured = bench.sweep_disable(logic, arc, slews, benchmod.DISABLE_STEP)
        found, skipped = unseenmod.judge_scan(model, arc["output"], arc["input"], measured, ratios)
        results += found
        left.update(f"{arc['input']}->{arc['output']} on the {load} load" for load in skipped)
        if view is not None:
            loads = [cap_from_ratio(h, model["drive_size"], model["c_in"]) for h in ratios["capacitor"]]
            results += unseenmod.judge_scan_liberty(cell, arc["output"], arc["input"], measured, view, loads)
    return results, sorted(left), len(slews)


def disable_scan(cells, corner, build, jobs):
    kit = kitmod.open_kit()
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
    (build / "reports" / f"disable_scan_{kit.tag(corner)}.md").write_text("\n".join(lines) + "\n")
    with (build / "reports" / f"disable_scan_{kit.tag(corner)}.csv").open("w", newline="") as handle:
        fields = ["cell", "input", "output", "source", "load", "quantity", "slew", "ratio", "cap", "model", "spice",
                  "bound", "failed"]
        writer = csv.DictWriter(handle, fieldnames=fields, extrasaction="ignore")
        writer.writeheader()
        writer.writerows(every)
    print("\n".join(lines))
    return gate_failures


def release_summary(corner, build):
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                                check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                               text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise FlowError(f"the release summary needs the commit, and git gave none ({error})") from None
    lines = releasemod.summary(build, corner, commit + (" with uncommitted changes" if dirty else ""), pending_keys(),
                               build / "signoff" / kitmod.open_kit().config / "report.json")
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
    bench = Bench(kit, corner, header, folder, "bench")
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
    bench = Bench(kit, corner, header, folder, "gale")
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

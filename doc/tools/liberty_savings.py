"""Bytes of a cell's Liberty as each saving of the grid placement and the file is added in turn, from the
models that a build holds. Run from the project's root: .venv/bin/python doc/tools/liberty_savings.py CELL..."""
import argparse
import dataclasses
import functools
import json
import math
import multiprocessing
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from gale import arcs as arcmod
from gale import cellview
from gale import fit as fitmod
from gale import kit as kitmod
from gale import liberty as libmod
from gale import logic as logicmod

# each step adds one saving to those above it
STEPS = ["middles only, a template for each pin and delay or slew, full names, 6-digit index, 4-digit values",
         "dense survey and the check at 32 steps", "a template for each pin and table", "removal pass", "index at 4 digits",
         "values never finer than 0.1 ps", "short template names", "identical templates declared once",
         "golden-section insertion, 6 readings"]


def patched(step):
    """Put the writer back as it was before the savings that come after step."""
    if step < 1:
        # the survey and its check read geometric middles alone, and the reading reported stays dense
        dense, choose = libmod.dense_points, libmod.choose_grids

        def middles(low, high, steps=None):
            return np.array([math.sqrt(low * high)])

        def choose_on_middles(templates, s_range, h_range, render_size=None, cell=None, limit=libmod.SIZE_LIMIT,
                              **keywords):
            libmod.dense_points = middles
            try:
                grids = choose(templates, s_range, h_range, render_size, cell, limit, **keywords)
            finally:
                libmod.dense_points = dense
            check = libmod.read_grids(templates, grids.indices, libmod.CHECK_STEPS, keywords.get("written"), cell)
            return dataclasses.replace(grids, check=check)

        libmod.choose_grids = choose_on_middles
    if step < 2:
        cellview.TEMPLATE_TABLES = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "slew",
                                    "fall_transition": "slew"}
    if step < 3:
        libmod.choose_grids = functools.partial(libmod.choose_grids, remove=False)
    if step < 4:
        libmod.INDEX_DIGITS = 6
    if step < 5:
        libmod.VALUE_RESOLUTION_PS = 1e-9
    if step < 6:
        kitmod.Kit.template_stem = lambda self, cell: cell
    if step < 7:
        libmod.shared_templates = lambda templates: {name: name for name in templates}
    if step == 8:
        libmod.GOLDEN_STEPS = 6


def measure(job):
    kit_name, corner, cell, step, build = job
    patched(step)
    kitmod.KIT = kit_name
    kit = kitmod.open_kit(kit_name)
    header = kitmod.read_header(kit, corner)
    build = Path(build)
    logic = logicmod.read_logic(build / "logic" / f"{cell}.json")
    arcs = arcmod.read_arcs(build / "arcs" / f"{cell}.json")
    model = fitmod.read_model(build / "models" / corner / f"{cell}.json")
    pins = json.loads((build / "results" / corner / f"{cell}.pins.json").read_text())
    view, tried = cellview.cell_view(kit, corner, header, logic, arcs, model, pins)
    last = tried[-1]
    # a remedy that meets only past the size limit gives the bytes that it needs
    size = last["to_meet"]["bytes"] if last["stopped_by"] == "size" else last["bytes"]
    return {"cell": cell, "step": step, "remedy": last["remedy"], "met": last["met"], "bytes": size,
            "worst": last["worst_ratio"], "check": last["check_ratio"], "grids": len(last["grids"])}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--kit", default=kitmod.KIT)
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--build", default="build")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--steps", type=int, nargs="+", default=list(range(len(STEPS))), help="row numbers, from 0")
    args = parser.parse_args()
    jobs = [(args.kit, args.corner, cell, step, args.build) for cell in args.cells for step in args.steps]
    # every step patches the writer in a process of its own
    with ProcessPoolExecutor(args.jobs, mp_context=multiprocessing.get_context("spawn"), max_tasks_per_child=1) as pool:
        results = list(pool.map(measure, jobs))
    print("| cell | saving added | last remedy | within 50 KB | bytes to meet | worst share, survey | read at 32 steps | templates |")
    print("|---|---|---|---|---|---|---|---|")
    for row in results:
        print(f"| {row['cell']} | {STEPS[row['step']]} | {row['remedy']} | {'yes' if row['met'] else 'no'} | "
              f"{row['bytes']:,} | {row['worst']:.3f} | {row['check']:.3f} | {row['grids']} |")


if __name__ == "__main__":
    main()

import argparse
import json
import os
import resource
import sys
import time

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
from gale import propagate as propmod
from gale import release as releasemod
from gale import unseen as unseenmod
from gale.flow import (DEFAULT_CELLS, FIRST_RELEASE, WHOLE, FlowError, KitRun, active_sample, build_root, liberty_step,
                       library_cells, merge, named_cells, release_cells, run_pool, step_arcs, step_logic, worker_count)
from gale.proof import (benchmark, charlib_timing, compare_arcs_cells, compare_charlib, compare_logic_cells,
                        confirm, disable_scan, histograms, paths, release_summary, unseen, unseen_points)

# commands that stand on the first kit's own designs and peers so far
FIRST_KIT_ONLY = ("bench", "release-summary", "compare-charlib", "charlib-timing")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gale")
    parser.add_argument("--corner", help="a corner of the kit description (default: its first)")
    parser.add_argument("--kit", action="append",
                        help="KIT or KIT:CORNER (default: ihp-sg13g2). run, unseen, paths and propagation take it "
                             "more than once and put the jobs of every kit and corner into one pool")
    commands = parser.add_subparsers(dest="command", required=True)
    for name in ("run", "liberty", "confirm", "compare-logic", "compare-arcs", "unseen", "histograms", "merge"):
        commands.add_parser(name).add_argument(
            "cells", nargs="*", help="cells of the kit, or whole for every cell of its whole library (default: the first "
                                     "release's cells)")
    commands.choices["run"].add_argument(
        "--active", help="vectors on the active load: words CELL, CELL:PIN/N,PIN/N or all; empty for none "
                         "(default: every vector of every cell)")
    commands.add_parser("logic").add_argument("cell")
    commands.add_parser("arcs").add_argument("cell")
    commands.add_parser("unseen-points")
    commands.add_parser("disable-scan").add_argument("cells", nargs="*")
    commands.add_parser("paths").add_argument(
        "designs", nargs="*", help="designs to time, DESIGN on every kit or DESIGN:KIT on one (default: every design); "
        "the others are reported as not named")
    commands.add_parser("propagate").add_argument("design")
    commands.choices["propagate"].add_argument("--ksr", type=float, required=True, help="the weighting factor k_sr")
    commands.add_parser("propagation")
    commands.add_parser("bench")
    commands.add_parser("release-summary")
    commands.add_parser("compare-charlib").add_argument("cells", nargs="*")
    commands.add_parser("charlib-timing").add_argument("cell")
    args = parser.parse_args(argv)

    # Each command prints its wall and CPU seconds, its worker processes and ngspice included, for the CI budget.
    start, cpu = time.time(), cpu_seconds()
    status = command(args)
    print(f"gale: {args.command} on {' and '.join(args.kit or [kitmod.KIT])} took {time.time() - start:.0f} s, "
          f"{cpu_seconds() - cpu:.0f} CPU s", file=sys.stderr, flush=True)
    return status


def cpu_seconds():
    """User and system seconds of this process and of every child process that has ended."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# commands that take several kits and corners into one pool
POOLED = ("run", "paths", "propagation", "unseen")


def kit_corners(words, corner):
    """The kits and corners that the --kit words name, each (Kit, corner). corner (--corner) sets the corner of
    a lone kit named without one; a kit named without a corner takes the first of its description. A kit
    and corner named twice stops the command."""
    words = words or [kitmod.KIT]
    if corner is not None and len(words) > 1:
        raise FlowError("--corner serves one kit; name each kit's corner as KIT:CORNER")
    out = []
    for word in words:
        name, _, own = word.partition(":")
        kit = kitmod.open_kit(name)
        chosen = own or corner or next(iter(kit.corners))
        kit.corner(chosen)
        if any(other.name == kit.name and other_corner == chosen for other, other_corner in out):
            raise FlowError(f"--kit names {kit.name} at {chosen} twice")
        out.append((kit, chosen))
    return out


def pooled_cells(pairs, words, active, default=None):
    """Each kit and corner's cells and active-load sample from one command line: a cell goes to the kit whose
    netlist holds it, and the word whole is for a lone kit. A cell that no kit of the run holds stops it.
    Without words each kit takes default(kit), or the counterparts of DEFAULT_CELLS."""
    kits = {kit.name: set(netmod.subckt_names(kit)) for kit, _ in pairs}
    owner = {}
    for word in words:
        if word == WHOLE and len(kits) > 1:
            raise FlowError("the word whole names one kit's whole library; run it with one --kit")
        holders = [name for name, names in kits.items() if word == WHOLE or word in names]
        if not holders:
            raise FlowError(f"no kit of the run ({', '.join(kits)}) has a cell {word}")
        owner[word] = holders[0]
    out = []
    for kit, corner in pairs:
        if words:
            cells = named_cells(kit, [word for word in words if owner[word] == kit.name])
        else:
            cells = default(kit) if default else [kit.cell(cell) for cell in DEFAULT_CELLS if cell in kit.counterparts]
        if active is None:
            sample = None
        else:
            # a word of the sample goes to the kit whose cell it names; all goes to every kit
            own = [word for word in active.split() if word == "all" or word.partition(":")[0] in cells]
            sample = active_sample(kit, cells, " ".join(own))
        out.append((kit, corner, cells, sample))
    if active:
        placed = {word.partition(":")[0] for word in active.split() if word != "all"}
        stray = sorted(placed - {cell for _, _, cells, _ in out for cell in cells})
        if stray:
            raise FlowError(f"{', '.join(stray)} is named in the active-load sample but is not in this run")
    return out


def command(args):
    build = build_root()
    try:
        pairs = kit_corners(args.kit, args.corner)
        if len(pairs) > 1 and args.command not in POOLED:
            raise FlowError(f"gale {args.command} takes one --kit")
        kit, args.corner = pairs[0]
        # the commands that do not take their kit from their caller open the same kit in their workers
        os.environ["GALE_KIT"] = kit.name
        cells_of_kit = release_cells(kit)
        args.cells_words = getattr(args, "cells", None) or []
        if getattr(args, "cells", None) and args.command not in POOLED:
            args.cells = named_cells(kit, args.cells)
        if kit.name != kitmod.KIT and args.command in FIRST_KIT_ONLY:
            raise FlowError(f"gale {args.command} serves {kitmod.KIT} only so far, not {kit.name}")
        if args.command == "logic":
            print(json.dumps(step_logic(kit, args.cell, build), indent=1))
        elif args.command == "arcs":
            print(json.dumps(step_arcs(step_logic(kit, args.cell, build), build), indent=1))
        elif args.command == "run":
            runs = [KitRun(kit_, corner, cells, build, sample)
                    for kit_, corner, cells, sample in pooled_cells(pairs, args.cells_words, args.active)]
            failed = False
            for one, (_, failures) in run_pool(runs, worker_count()).items():
                for cell, error in failures.items():
                    print(f"gale: {one.name()} {cell}: {error}", file=sys.stderr)
                    failed = True
            if failed:
                return 1
        elif args.command == "confirm":
            jobs = worker_count()
            if confirm(kit, args.cells or cells_of_kit, args.corner, build, jobs):
                return 1
        elif args.command in ("compare-logic", "compare-arcs"):
            compare = compare_logic_cells if args.command == "compare-logic" else compare_arcs_cells
            text, failures = compare(kit, args.corner, args.cells or cells_of_kit, build)
            print(text)
            if failures:
                return 1
        elif args.command == "bench":
            benchmark(args.corner, build)
        elif args.command == "release-summary":
            release_summary(args.corner, build)
        elif args.command == "compare-charlib":
            compare_charlib(kit, args.corner, build, args.cells or FIRST_RELEASE, worker_count())
        elif args.command == "charlib-timing":
            charlib_timing(kit, args.corner, build, args.cell)
        elif args.command == "paths":
            if paths(pairs, worker_count(), args.designs or None):
                print("gale: a timed path fails", file=sys.stderr)
                return 1
        elif args.command == "propagate":
            propmod.propagate_design(args.corner, build, args.design, args.ksr)
        elif args.command == "propagation":
            if propmod.propagation(pairs, build, worker_count()):
                print("gale: a path of GALE's propagation fails the bound", file=sys.stderr)
                return 1
        elif args.command == "histograms":
            admitted = library_cells(args.corner)
            histograms(args.corner, build, [cell for cell in args.cells or cells_of_kit if cell in admitted])
        elif args.command == "unseen-points":
            unseen_points(args.corner, build, kit.unseen_points, worker_count())
        elif args.command == "unseen":
            plans = [(kit_, corner, cells)
                     for kit_, corner, cells, _ in pooled_cells(pairs, args.cells_words, None, release_cells)]
            if unseen(plans, build, worker_count()):
                print("gale: unseen points fail the bound in a cell of the library", file=sys.stderr)
                return 1
        elif args.command == "disable-scan":
            if disable_scan(args.cells or cells_of_kit, args.corner, build, worker_count()):
                print("gale: the disable scan fails the bound in a cell of the library", file=sys.stderr)
                return 1
        elif args.command == "liberty":
            liberty_step(args.cells or cells_of_kit, args.corner, build, worker_count(), kit)
        elif args.command == "merge":
            admitted = library_cells(args.corner)
            merge(args.corner, build, [cell for cell in args.cells or cells_of_kit if cell in admitted])
    except (kitmod.KitError, netmod.NetlistError, logicmod.LogicError, arcmod.ArcError, benchmod.BenchError,
            fitmod.FitError, libmod.LibertyError, kitref.KitRefError, unseenmod.UnseenError, histmod.HistogramError, pathmod.PathError, propmod.PropagationError, charlibmod.CharlibError, releasemod.ReleaseError, FlowError) as error:
        print(f"gale: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

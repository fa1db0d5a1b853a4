"""Stage by stage, OpenSTA's delay and slew on one timed path beside ngspice's on the same deck. Run from the
project's root: .venv/bin/python doc/tools/stage_probe.py build/propagation/typ_adder critical_co_fall, or
build/paths/typ_decoder "a1 fall to y_n[3] rise"."""
import argparse
import re
import shutil
import subprocess
from pathlib import Path

from gale import bench as benchmod
from gale import kit as kitmod
from gale import logic as logicmod
from gale import netlist as netmod
from gale import paths as pathmod

PROBES = Path("build/probe")


def sta_section(folder, path):
    """OpenSTA's report of the path and the deck block that runs it."""
    found = re.fullmatch(r"critical_(.+)_(rise|fall)", path)
    if found:
        log = (folder / f"sta_{path}.log").read_text()
        report = re.search(rf"^GALE EVENT {re.escape(found.group(1))}\n(.*?)^GALE END$", log, re.M | re.S)
        return report.group(1), folder / "ngspice" / "events.sp", f"* event {path}"
    listed = re.findall(r"^\s*\{(\d+) \{(\S+)\} (\w+) \{(\S+)\} (\w+) ", (folder / "paths.tcl").read_text(), re.M)
    held = re.match(r"(.+?) at (.+)$", path)
    label, sides = (held.group(1), held.group(2)) if held else (path, None)
    tcl = (folder / "paths.tcl").read_text()
    found = [n for n, pin, edge, out, out_edge in listed if f"{pin} {edge} to {out} {out_edge}" == label]
    if sides is not None:
        # the held inputs as make paths' report writes them, such as "a[1]=0 b[0]=1"
        wanted = dict(word.split("=") for word in sides.split())
        found = [n for n in found if wanted == held_inputs(tcl, n)]
    if not found:
        raise SystemExit(f"{folder / 'paths.tcl'} lists no path {path}")
    number = found[0]
    log = (folder / "sta.log").read_text()
    report = re.search(rf"^GALE PATH {number}\n(.*?)^GALE END {number}$", log, re.M | re.S)
    # make paths runs a design's paths in chunks, each deck in its own folder
    marker = f"* path {number}:"
    decks = [deck for deck in sorted((folder / "ngspice").glob("chunk*/paths.sp")) if marker in deck.read_text()]
    if len(decks) != 1:
        raise SystemExit(f"{len(decks)} decks of {folder / 'ngspice'} run path {number}")
    return report.group(1), decks[0], marker


def held_inputs(tcl, number):
    """{input: level} of path number of a paths.tcl."""
    line = re.search(rf"^\s*\{{{number} \{{\S+\}} \w+ \{{\S+\}} \w+ \{{((?:\{{\S+\}} \d ?)*)\}}", tcl, re.M)
    return dict(re.findall(r"\{(\S+)\} (\d)", line.group(1)))


def stages(report, instances, outputs, unit):
    """(instance, input pin, input net, output net, cell, edge, delay, slew) of each cell on the path, the
    primary input first with no instance."""
    pins = {instance["name"]: instance for instance in instances}
    rows, net = [], None
    for line in report.splitlines():
        words = line.split()
        if len(words) < 5 or not re.fullmatch(r"\(\w+\)", words[-1]) or not ({"^", "v"} & set(words)):
            continue
        mark = words.index("^") if "^" in words else words.index("v")
        slew, delay = (float(value) * unit for value in words[mark - 3:mark - 1])
        edge = "rise" if words[mark] == "^" else "fall"
        if words[-1] == "(in)":
            net = words[mark + 1]
            rows.append((None, None, None, net, "input", edge, delay, slew))
            continue
        if "/" not in words[mark + 1]:
            continue
        name, pin = words[mark + 1].rsplit("/", 1)
        instance = pins[name]
        if pin not in outputs[instance["cell"]]:
            continue
        source = next(p for p, n in instance["pins"].items() if n == net)
        rows.append((name, source, net, instance["pins"][pin], instance["cell"], edge, delay, slew))
        net = instance["pins"][pin]
    return rows


def deck_names(deck, instances, kit):
    """The deck's name for each net of top.v. Both list the same instances in the same order."""
    lines = [line.split() for line in deck.split(".control")[0].splitlines() if line.startswith("X")]
    if len(lines) != len(instances):
        raise SystemExit(f"the deck has {len(lines)} instances and top.v {len(instances)}")
    names = {}
    for words, instance in zip(lines, instances):
        if words[-1] != instance["cell"]:
            raise SystemExit(f"{words[0]} is a {words[-1]}, where top.v has {instance['name']}, a {instance['cell']}")
        for port, net in zip(netmod.read_subckt(kit, instance["cell"]).ports, words[1:-1]):
            if port in instance["pins"] and names.setdefault(instance["pins"][port], net) != net:
                raise SystemExit(f"net {instance['pins'][port]} is both {names[instance['pins'][port]]} and {net}")
    return names


def probe(deck, start, rows, names, th, run_dir, kit):
    """ngspice's 50 % delay and 20 to 80 % slew at each stage, in ns."""
    block = deck.split(start, 1)[1].split("destroy all", 1)[0].splitlines()[1:]
    lines = [line for line in block if not line.startswith(("meas", "echo"))]
    nets = [names[row[3]] for row in rows]
    lines.append(f"wrdata waves.txt {' '.join(f'v({net})' for net in nets)}")
    for index, (_, _, source, output, _, edge, _, _) in enumerate(rows):
        net = names[output]
        first, last = (th["rise_from"], th["rise_to"]) if edge == "rise" else (th["fall_from"], th["fall_to"])
        if source is None:
            lines.append(f"let d{index} = 0")
        else:
            in_edge = rows[index - 1][5]
            lines.append(f"meas tran d{index} trig v({names[source]}) val={th[f'vin_{in_edge}']!r} {in_edge}=1 "
                         f"targ v({net}) val={th[f'vout_{edge}']!r} {edge}=1")
        lines += [f"meas tran s{index} trig v({net}) val={first!r} {edge}=1 targ v({net}) val={last!r} {edge}=1",
                  f"echo \"PROBE {index} $&d{index} $&s{index}\""]
    text = deck.split(".control")[0] + ".control\nset num_threads=1\n" + "\n".join(lines) + "\nquit\n.endc\n.end\n"

    # the kit's startup file loads the OSDI models, and ngspice reads it only from the deck's folder
    run_dir.mkdir(parents=True, exist_ok=True)
    if kit.startup:
        shutil.copyfile(kit.startup, run_dir / ".spiceinit")
    (run_dir / "probe.sp").write_text(text)
    proc = subprocess.run(["ngspice", "-b", "probe.sp"], cwd=run_dir, env=kitmod.ngspice_env(kit),
                          capture_output=True, text=True, check=False)
    (run_dir / "probe.log").write_text(proc.stdout + proc.stderr)
    found = {int(n): (float(d) * 1e9, float(s) * 1e9 * th["derate"])
             for n, d, s in re.findall(r"^PROBE (\d+) (\S+) (\S+)$", proc.stdout, re.M)}
    if len(found) != len(rows):
        raise SystemExit(f"ngspice measured {len(found)} of {len(rows)} stages; see {run_dir / 'probe.log'}")
    return [found[index] for index in range(len(rows))]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path, help="design folder, such as build/propagation/typ_adder")
    parser.add_argument("path", help="critical event name, or a path label from paths.tcl, with \" at \" and the held "
                                     "inputs of make paths' report to pick one of several side vectors (the first "
                                     "without)")
    parser.add_argument("--kit", default=kitmod.KIT, help="the kit of the folder's design (default: ihp-sg13g2; "
                        "the probe deck does not load ASAP7's OSDI models yet)")
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--tolerance", type=float, default=5.0, help="percent at which a stage is said to part")
    args = parser.parse_args()

    kit = kitmod.open_kit(args.kit)
    header = kitmod.read_header(kit, args.corner)
    th = benchmod.thresholds(header)
    unit = kitmod.time_scale(header)
    _, _, instances = pathmod.read_mapped(args.folder / "top.v", pathmod.library_cells(kit))
    outputs = {cell: logicmod.derive(netmod.read_subckt(kit, cell))["outputs"]
               for cell in {instance["cell"] for instance in instances}}

    report, deck_path, start = sta_section(args.folder, args.path)
    rows = stages(report, instances, outputs, unit)
    deck = deck_path.read_text()
    names = deck_names(deck, instances, kit)
    run_dir = PROBES / re.sub(r"\W+", "_", f"{args.folder.name}_{args.path}").strip("_")
    measured = probe(deck, start, rows, names, th, run_dir, kit)

    error = lambda sta, spice: 100 * (sta - spice) / spice if spice else 0.0
    lines = [f"{args.folder} {args.path}, ngspice in {run_dir}", "",
             "| stage | OpenSTA delay | ngspice delay | error | OpenSTA slew | ngspice slew | error |",
             "|---|---|---|---|---|---|---|"]
    parted = None
    for (name, pin, _, output, cell, edge, delay, slew), (spice_delay, spice_slew) in zip(rows, measured):
        label = f"{output} {edge} (input)" if name is None else f"{name}/{pin} to {output} {edge} ({cell})"
        errors = (error(delay, spice_delay) if name else 0.0, error(slew, spice_slew))
        lines.append(f"| {label} | {delay:.4f} | {spice_delay:.4f} | {errors[0]:+.1f} % | {slew:.4f} | "
                     f"{spice_slew:.4f} | {errors[1]:+.1f} % |")
        if parted is None and max(map(abs, errors)) > args.tolerance:
            parted = (label, errors)
    total = sum(row[6] for row in rows), sum(m[0] for m in measured)
    lines += ["", f"Path delay: OpenSTA {total[0]:.4f} ns, ngspice {total[1]:.4f} ns, "
              f"{error(*total):+.1f} %."]
    if parted:
        lines.append(f"First stage past {args.tolerance:g} %: {parted[0]}, delay {parted[1][0]:+.1f} %, "
                     f"slew {parted[1][1]:+.1f} %.")
    else:
        lines.append(f"No stage parts by more than {args.tolerance:g} %.")
    print("\n".join(lines))


if __name__ == "__main__":
    main()

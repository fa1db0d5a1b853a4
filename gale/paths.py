import itertools
import os
import re
import shutil
import subprocess
from pathlib import Path

from gale import bench as benchmod
from gale import kit as kitmod
from gale.logic import evaluate, parse_expression
from gale import netlist as netmod
from gale.netlist import read_subckt

LOAD = "sg13g2_inv_4"         # the first-release cell whose counterpart loads each output
LOAD_PREFIX = "gale_load_"    # instances that with_loads adds
BOUND_PCT = 10.0           # the specification's bound per path
STEP_PS = 2
WINDOW_NS = 5.0            # the window of make propagation's decks
SETTLE_NS = 0.8            # what a path's window runs on past the end of its input ramp, before the kit's scale

# The designs that make paths times. The decoder and the two-bit adder are mapped by Yosys onto the library just
# written, and one of the decoder's paths must pass through o21ai_1 A1. Each is timed from straight ramps on its
# inputs, the stimulus of the tables, and again (MODULE_driven) with each input driven through a buf_1 of the
# library from a 50 ps ramp, so that every stage sees an edge that a real cell shapes. These four and ebufn_bus
# are timed at every side vector that sensitises a path, the others at the first. The light-load netlist has
# inv_8 and inv_4 each drive one inv_1 input, below h = 1, from the slowest input of the tables, where an
# extrapolated table reads worst. The ebufn netlists time ebufn_2 alone and two of them on one bus, where the
# disabled one's Z capacitance loads the enabled one at either level of its A. The light-bus netlists are the same
# bus read by one inv_1, timed from u2's TE_B at a fast and a middle slew, with u1 disabled either from the start
# or just after it drove the bus (handed over). The a221oi netlist times a221oi_1 from every input pin.
# Input slew is 20 to 80 % of the straight ramp on the switching input (or on the driver's input), in ns.
DECODER = {"name": "decoder", "script": "synth/decoder.ys", "slew": 0.1, "must_hold": [("sg13g2_o21ai_1", "A1")],
           "every_vector": True}
ADDER = {"name": "adder", "script": "synth/adder.ys", "slew": 0.1, "must_hold": [], "every_vector": True}
DRIVER = "sg13g2_buf_1"     # the first-release cell whose counterpart drives each input of a driven design
DRIVER_PREFIX = "gale_drive_"   # the driver instances
DRIVEN_PREFIX = "gale_driven_"  # the nets that they drive
LIGHT_BUS = {"netlist": "tests/cases/ebufn_bus.v", "module": "ebufn_bus", "load": "sg13g2_inv_1",
             "switching": ["te_b2"], "handover": {"enable": "te_b1", "data": "a1"}, "every_vector": True,
             "must_hold": [("sg13g2_ebufn_2", "TE_B")]}
# a handover: the other driver's enable turns it off over HANDOVER_RAMP_NS from HANDOVER_OFF_NS, its data pin
# takes its side level from HANDOVER_DATA_NS, and the path's input starts at HANDOVER_START_NS (IHP's times)
HANDOVER_OFF_NS = 0.1
HANDOVER_DATA_NS = 0.2
HANDOVER_RAMP_NS = 0.05
HANDOVER_START_NS = 0.4
DESIGNS = [
    DECODER,
    ADDER,
    {**DECODER, "name": "decoder_driven", "module": "decoder", "driver": DRIVER, "slew": 0.05},
    {**ADDER, "name": "adder_driven", "module": "adder", "driver": DRIVER, "slew": 0.05},
    {"name": "light_load", "netlist": "tests/cases/light_load.v", "slew": 1.2,
     "must_hold": [("sg13g2_inv_8", "A"), ("sg13g2_inv_4", "A")]},
    {"name": "ebufn", "netlist": "tests/cases/ebufn.v", "slew": 0.1,
     "must_hold": [("sg13g2_ebufn_2", "A"), ("sg13g2_ebufn_2", "TE_B")]},
    {"name": "ebufn_bus", "netlist": "tests/cases/ebufn_bus.v", "slew": 0.1,
     "must_hold": [("sg13g2_ebufn_2", "A"), ("sg13g2_ebufn_2", "TE_B")], "every_vector": True},
    {**LIGHT_BUS, "name": "light_bus_fast", "slew": 0.02},
    {**LIGHT_BUS, "name": "light_bus", "slew": 0.05},
    {"name": "a221oi", "netlist": "tests/cases/a221oi.v", "slew": 0.1,
     "must_hold": [("sg13g2_a221oi_1", pin) for pin in ("A1", "A2", "B1", "B2", "C1")]},
]


class PathError(Exception):
    pass


# MAPPED NETLIST

def designs(kit):
    """The designs whose cells the kit has, their cells as the kit names them and their input slews at the same
    place of the kit's span."""
    out = []
    for design in DESIGNS:
        cells = [cell for cell, _ in design["must_hold"]] + [design[key] for key in ("driver", "load") if key in design]
        if not all(cell in kit.counterparts for cell in cells):
            continue
        out.append({**design, "slew": round(benchmod.stretch(design["slew"], kit.slew_range), 6),
                    "must_hold": [(kit.cell(cell), pin) for cell, pin in design["must_hold"]],
                    "load": kit.cell(design.get("load", LOAD)),
                    **({"driver": kit.cell(design["driver"])} if "driver" in design else {})})
    return out


def library_cell_names(liberty):
    """The cells that a written Liberty holds."""
    path = Path(liberty)
    if not path.exists():
        raise PathError(f"{path} is missing; make lib writes it")
    return set(re.findall(r"^\s*cell \((\w+)\)", path.read_text(), re.M))


def absent_pins(kit, design):
    """The must-hold pins that the kit's cell does not have, because the netlists name the first release's pins."""
    return [f"{cell} has no pin {pin}" for cell, pin in design["must_hold"] if pin not in read_subckt(kit, cell).ports]


def left_out(design, cells):
    """The cells that a design must time through or is driven by and that the written library left out."""
    needed = {cell for cell, _ in design["must_hold"]} | ({design["driver"]} if "driver" in design else set())
    return sorted(needed - set(cells))


def kit_netlist(path, out_path, kit):
    """A netlist of first-release cells with each cell named as the kit names its counterpart."""
    text = Path(path).read_text()
    for first, counterpart in sorted(kit.counterparts.items(), key=lambda item: -len(item[0])):
        text = re.sub(rf"\b{re.escape(first)}\b", counterpart, text)
    Path(out_path).write_text(text)
    return Path(out_path)


def library_cells(kit):
    """The kit's cells that a design can hold, which tell an instance from a keyword. ASAP7's names share no
    prefix."""
    return set(kit.counterparts.values()) | set(kit.mapping.values())


def read_mapped(path, cells):
    """Ports and cell instances of a flat netlist as Yosys writes it with write_verilog -noattr; an instance
    is a line that begins with one of cells."""
    path = Path(path)
    if not path.exists():
        raise PathError(f"{path} is missing")
    text = path.read_text()
    module = re.search(r"module\s+(\w+)\s*\(", text)
    if not module:
        raise PathError(f"{path}: no module")
    ports = []
    for direction, width, names in re.findall(r"^\s*(input|output)\s+(\[\d+:\d+\])?\s*([\w\s,]+);", text, re.M):
        bits = [0] if not width else range(int(width[1:-1].split(":")[1]), int(width[1:-1].split(":")[0]) + 1)
        for name in (n.strip() for n in names.split(",")):
            ports += [(direction, name if not width else f"{name}[{bit}]") for bit in bits]
    instances = []
    for cell, name, body in re.findall(r"^\s*(\w+)\s+(\S+)\s*\((.*?)\);", text, re.M | re.S):
        if cell not in cells:
            continue
        pins = dict(re.findall(r"\.(\w+)\(([^)]+)\)", body))
        if not pins:
            raise PathError(f"{path}: instance {name} of {cell} has no pins")
        instances.append({"cell": cell, "name": name, "pins": {pin: net.strip() for pin, net in pins.items()}})
    if not instances:
        raise PathError(f"{path}: no cell instances")
    assigns = re.findall(r"^\s*assign\s+(.+?)\s*=\s*(.+?);", text, re.M)
    if assigns:
        raise PathError(f"{path}: assign statements are not handled ({assigns[0][0]})")
    return module.group(1), ports, instances


def with_loads(path, out_path, outputs, load=LOAD):
    """The mapped netlist with one load cell on each output, as both tools time it."""
    text = Path(path).read_text()
    loads = "".join(f"  {load} {LOAD_PREFIX}{n} (.A({net}), .Y({LOAD_PREFIX}out_{n}));\n" for n, net in
                    enumerate(outputs))
    wires = "".join(f"  wire {LOAD_PREFIX}out_{n};\n" for n in range(len(outputs)))
    text = re.sub(r"endmodule\s*$", wires + loads + "endmodule\n", text.rstrip() + "\n")
    Path(out_path).write_text(text)
    return [{"cell": load, "name": f"{LOAD_PREFIX}{n}", "pins": {"A": net, "Y": f"{LOAD_PREFIX}out_{n}"}}
            for n, net in enumerate(outputs)]


def with_drivers(path, out_path, inputs, driver, ports):
    """The mapped netlist with each input port driven through one driver cell: every pin that the port fed now
    hangs on the driver's output. ports: the driver's (input pin, output pin). Returns out_path."""
    text = Path(path).read_text()
    nets = {port: f"{DRIVEN_PREFIX}{_spice_net(port).rstrip('_')}" for port in inputs}

    def rewire(match):
        net = match.group(2).strip()
        return f".{match.group(1)}({nets[net]})" if net in nets else match.group(0)

    head, sep, body = text.partition(");")
    if not sep:
        raise PathError(f"{path}: no port list")
    body = re.sub(r"\.(\w+)\(([^)]+)\)", rewire, body)
    pin_in, pin_out = ports
    added = "".join(f"  wire {net};\n" for net in nets.values())
    added += "".join(f"  {driver} {DRIVER_PREFIX}{n} (.{pin_in}({port}), .{pin_out}({nets[port]}));\n"
                     for n, port in enumerate(inputs))
    body = re.sub(r"endmodule\s*$", added + "endmodule\n", body.rstrip() + "\n")
    Path(out_path).write_text(head + sep + body)
    return Path(out_path)


FLOAT = "Z"
CONFLICT = "X"


def logic_of(instances, functions, inputs, outputs):
    """Evaluate the netlist for every input vector: {vector tuple: {output: 0, 1, Z or X}}. functions:
    {cell: (output pin, function, three_state condition or None)}. A net that several three-state outputs
    drive takes the value of the one that drives it, Z when none does and X when two drive it apart."""
    evaluate_nets = _net_logic(instances, functions)
    table = {}
    for vector in itertools.product((0, 1), repeat=len(inputs)):
        nets = evaluate_nets(dict(zip(inputs, vector)))
        table[vector] = {output: nets[output] for output in outputs}
    return table


def held_pins(instances, functions, path):
    """The cell input pins whose nets hold their level while the path's input switches, as INSTANCE/PIN. A
    pin that enables a three-state output is left out, because OpenSTA reads a disabled driver through it."""
    evaluate_nets = _net_logic(instances, functions)
    before = evaluate_nets({**path["sides"], path["input"]: 0})
    after = evaluate_nets({**path["sides"], path["input"]: 1})
    out = []
    for instance in instances:
        if instance["name"].startswith(LOAD_PREFIX):
            continue
        output, _, enable = functions[instance["cell"]]
        enables = set(re.findall(r"[A-Za-z_]\w*", enable)) if enable else set()
        out += [f"{instance['name']}/{pin}" for pin, net in sorted(instance["pins"].items())
                if pin != output and pin not in enables and before[net] == after[net]]
    return out


def _net_logic(instances, functions):
    """A function from input levels to the level of every net."""
    trees = {cell: (pin, parse_expression(text), parse_expression(off) if off else None)
             for cell, (pin, text, off) in functions.items()}
    logic = [i for i in instances if not i["name"].startswith(LOAD_PREFIX)]
    drivers = {}
    for instance in logic:
        drivers.setdefault(instance["pins"][trees[instance["cell"]][0]], []).append(instance)

    def nets_of(levels):
        nets = dict(levels)
        given = {}
        pending = list(logic)
        while pending:
            ready = [i for i in pending if all(net in nets for pin, net in i["pins"].items()
                                               if pin != trees[i["cell"]][0])]
            if not ready:
                raise PathError("the netlist has a loop or an undriven net")
            for instance in ready:
                out_pin, tree, off = trees[instance["cell"]]
                values = {pin: nets[net] for pin, net in instance["pins"].items() if pin != out_pin}
                if any(value in (FLOAT, CONFLICT) for value in values.values()):
                    value = CONFLICT
                elif off is not None and evaluate(off, values):
                    value = FLOAT
                else:
                    value = evaluate(tree, values)
                net = instance["pins"][out_pin]
                given.setdefault(net, []).append(value)
                if len(given[net]) == len(drivers[net]):
                    nets[net] = _resolve(given[net])
                pending.remove(instance)
        return nets

    return nets_of


def _resolve(values):
    driven = {value for value in values if value != FLOAT}
    if not driven:
        return FLOAT
    return driven.pop() if len(driven) == 1 else CONFLICT


def find_paths(table, inputs, outputs, every=False):
    """For each input and output, the side vectors (in binary order) that sensitise the output, with both input
    edges: every one with every true, else the first. Where an input switches the output between Z and a value
    (an enable), each value gives a path of the enabling edge, from every side vector that gives it (every) or
    the first; the output starts at the opposite rail. A path that takes the output to Z is not timed."""
    paths = []

    def add(pin, edge, output, sides, after, start, kind):
        paths.append({"number": len(paths), "input": pin, "edge": edge, "output": output, "sides": sides,
                      "output_edge": "rise" if after else "fall", "start": start, "kind": kind})

    for x, pin in enumerate(inputs):
        for output in outputs:
            enabled = set()
            combinational = False
            for vector in sorted(table):
                if vector[x] != 0:
                    continue
                high = vector[:x] + (1,) + vector[x + 1:]
                low_value, high_value = table[vector][output], table[high][output]
                sides = {p: v for p, v in zip(inputs, vector) if p != pin}
                if {low_value, high_value} == {0, 1} and (every or not combinational):
                    combinational = True
                    for edge in ("rise", "fall"):
                        after = high_value if edge == "rise" else low_value
                        add(pin, edge, output, sides, after, 1 - after, "combinational")
                elif FLOAT in (low_value, high_value) and {low_value, high_value} & {0, 1}:
                    edge, after = ("rise", high_value) if low_value == FLOAT else ("fall", low_value)
                    if every or after not in enabled:
                        enabled.add(after)
                        add(pin, edge, output, sides, after, 1 - after, "enable")
    return paths


def numbered(paths):
    """The paths numbered again from 0, as the OpenSTA script and the deck name them."""
    return [{**path, "number": number} for number, path in enumerate(paths)]


def switching_only(paths, inputs):
    """The paths whose switching input is one of inputs, numbered again from 0."""
    return numbered(path for path in paths if path["input"] in inputs)


def with_handovers(paths, table, inputs, enable, data):
    """Each path, and after each enable path the same path handed over: before it, the driver whose enable
    and data pins are named drove the output to the path's start level and was then turned off, its data pin
    going to its side level. A handed-over path carries the earlier levels of those two pins as "before".
    Every path is numbered again from 0."""
    out = []
    for path in paths:
        out.append(path)
        if path["kind"] != "enable":
            continue
        for pin in (enable, data):
            if pin not in path["sides"]:
                raise PathError(f"path {path['number']}: handover pin {pin} is not held on the path")
        initial = 0 if path["edge"] == "rise" else 1

        def output_at(levels):
            vector = tuple({**path["sides"], path["input"]: initial, **levels}[pin] for pin in inputs)
            return table[vector][path["output"]]

        if output_at({}) != FLOAT:
            raise PathError(f"path {path['number']}: {path['output']} is driven before the path enables it")
        on = 1 - path["sides"][enable]
        levels = [level for level in (0, 1) if output_at({enable: on, data: level}) == path["start"]]
        if not levels:
            raise PathError(f"path {path['number']}: {enable} and {data} cannot drive {path['output']} to "
                            f"{path['start']}")
        out.append({**path, "before": {enable: on, data: levels[0]}})
    return numbered(out)


def paths_tcl(design, paths, slew, unit, inputs):
    """The path list that sta/paths.tcl reads, with the input slew in ns written in the library's time unit
    (unit ns). Every input but the switching one must be held, or the path would not be the one that ngspice
    runs."""
    lines = [f"set design {design}", f"set input_slew {slew / unit:.6g}", "set paths {"]
    for path in paths:
        free = [pin for pin in inputs if pin != path["input"] and pin not in path["sides"]]
        if free:
            raise PathError(f"{design} path {path['number']}: input {', '.join(free)} is neither switching nor held")
        sides = " ".join(f"{{{pin}}} {level}" for pin, level in path["sides"].items())
        held = " ".join(f"{{{pin}}}" for pin in path.get("held", []))
        lines.append(f"    {{{path['number']} {{{path['input']}}} {path['edge']} {{{path['output']}}} "
                     f"{path['output_edge']} {{{sides}}} {{{held}}}}}")
    lines.append("}")
    return "\n".join(lines) + "\n"


# OPENSTA

def parse_sta(log, paths, scale=1.0):
    """Arrival time in ns (scale ns to the library's time unit) and output edge of each path from the
    OpenSTA log; a missing section fails."""
    found = {}
    for number, body in re.findall(r"^GALE PATH (\d+)\n(.*?)^GALE END \1$", log, re.M | re.S):
        arrival = arrival_time(body)
        if arrival is None:
            continue
        path = paths[int(number)]
        edge = re.search(rf"([\^v])\s+{re.escape(path['output'])}\s+\(out\)", body)
        found[int(number)] = (arrival * scale, {"^": "rise", "v": "fall"}[edge.group(1)] if edge else None,
                              body)
    if "GALE DONE" not in log:
        raise PathError("the OpenSTA run did not finish")
    return found


def sdf_warnings(log):
    sdf = log.split("GALE SDF", 1)
    if len(sdf) != 2:
        raise PathError("the OpenSTA log has no SDF section")
    return [line for line in sdf[1].splitlines() if re.search(r"\b(warning|error)\b", line, re.I)]


def run_yosys(root, build, script, liberty):
    """The design's Yosys script, with the library and the mapped netlist that it names filled in."""
    if shutil.which("yosys") is None:
        raise PathError("yosys is not on PATH")
    build.mkdir(parents=True, exist_ok=True)
    text = (Path(root) / script).read_text().replace("{{liberty}}", str(liberty)).replace("{{build}}", str(build))
    text = text.replace("{{dont_use}}", "")
    script = build / Path(script).name
    script.write_text(text)
    # Yosys's abc stalls where TERM is unset and TMPDIR is long, so both are set for this run.
    env = dict(os.environ, TMPDIR="/tmp", TERM=os.environ.get("TERM") or "xterm")
    proc = subprocess.run(["yosys", "-q", "-l", str(build / "yosys.log"), "-s", str(script)], cwd=root,
                          capture_output=True, text=True, check=False, env=env)
    if proc.returncode != 0:
        raise PathError(f"yosys exited with {proc.returncode}; see {build / 'yosys.log'}")


def run_sta(root, build, liberty):
    """sta/paths.tcl on the design whose paths.tcl and top.v lie in build, with the library at liberty."""
    env = dict(os.environ, GALE_PATHS=str(build), GALE_LIBERTY=str(liberty))
    return run_sta_script(root, "sta/paths.tcl", build / "sta.log", env)


def run_sta_script(root, script, log_path, env=None):
    """OpenSTA on a Tcl script from the project's root. The log is written to log_path and returned; a missing
    sta or a non-zero exit fails."""
    if shutil.which("sta") is None:
        raise PathError("sta is not on PATH")
    proc = subprocess.run(["sta", "-no_init", "-exit", str(script)], cwd=root, capture_output=True, text=True,
                          check=False, env=env)
    log = proc.stdout + proc.stderr
    Path(log_path).write_text(log)
    if proc.returncode != 0:
        raise PathError(f"sta exited with {proc.returncode}; see {log_path}")
    return log


def arrival_time(report):
    """The data arrival time of one report_checks path, or None where the report has none."""
    found = re.search(r"^\s*([-\d.]+)\s+data arrival time", report, re.M)
    return float(found.group(1)) if found else None


# NGSPICE

def spice_instances(instances, kit):
    lines = []
    orders = {}
    for instance in instances:
        cell = instance["cell"]
        if cell not in orders:
            orders[cell] = read_subckt(kit, cell).ports
        nets = []
        for port in orders[cell]:
            if port in kit.supplies.values():
                nets.append(port)
            elif port in instance["pins"]:
                nets.append(_spice_net(instance["pins"][port]))
            else:
                raise PathError(f"{instance['name']}: port {port} of {cell} is not connected")
        lines.append(f"X{_spice_net(instance['name'])} {' '.join(nets)} {cell}")
    return "\n".join(lines)


def _spice_net(name):
    return re.sub(r"[\[\]]", "_", name.strip().lstrip("\\"))


def spice_paths(kit, corner, header, inputs, instances, paths, run_dir, slew, floating=(), cache=Path("build/cache"),
                handover=None):
    """ngspice on the kit's cell netlists, one transient a path, through the bench cache. An output that can
    float (floating) starts at its path's start level from a source through START_RESISTOR, as in the enable
    sweep. handover ({"enable": pin, "data": pin}) gives every input an earlier level, which a handed-over
    path's "before" sets for those two pins, and starts each path's input at HANDOVER_START_NS."""
    vdd = header["voltage"]
    th = benchmod.thresholds(header)
    starts = [_spice_net(output) for output in floating]
    share = repr(benchmod.ramp_share(header))
    # the window and step cap shrink with a narrower slew span
    scale = benchmod.time_scale(kit.slew_range)
    # an output that has not settled by tend fails its path
    t1 = HANDOVER_START_NS * scale if handover else 0.1
    window = t1 + slew / benchmod.ramp_share(header) + SETTLE_NS * scale
    nets = [_spice_net(p) for p in inputs]
    if handover:
        ramp = HANDOVER_RAMP_NS * scale
        times = {_spice_net(handover["data"]): HANDOVER_DATA_NS * scale}
        sources = [f"V_{net} {net} 0 PWL(0 {{pre_{net}}} {times.get(net, HANDOVER_OFF_NS * scale):.6g}n "
                   f"{{pre_{net}}} {times.get(net, HANDOVER_OFF_NS * scale) + ramp:.6g}n {{lo_{net}}} {{t1}} "
                   f"{{lo_{net}}} {{t1+slew/{share}}} {{hi_{net}}})" for net in nets]
    else:
        sources = [f"V_{net} {net} 0 PWL(0 {{lo_{net}}} {{t1}} {{lo_{net}}} {{t1+slew/{share}}} {{hi_{net}}})"
                   for net in nets]
    values = {
        "corner": corner, "models": kit.model_lines(corner), "supplies": kit.supply_lines("{vdd}"),
        "netlist": str(netmod.simulated_netlist(kit)),
        "temp": repr(header["temperature"]), "vdd": repr(vdd), "slew": f"{slew}n", "t1": f"{t1:.6g}n",
        "levels": " ".join([f"lo_{net}=0 hi_{net}=0" + (f" pre_{net}=0" if handover else "") for net in nets] +
                           [f"start_{net}=0" for net in starts]),
        "starts": "\n".join(f"VSTART_{net} START_{net} 0 {{start_{net}}}\nRSTART_{net} {net} START_{net} "
                            f"{benchmod.START_RESISTOR!r}" for net in starts),
        "sources": "\n".join(sources),
        "instances": spice_instances(instances, kit),
        "tstop": f"{window:.6g}n", "tend": f"{window - 0.1 * scale:.6g}n", "tcap": f"{STEP_PS * scale:g}p",
    }
    vectors = []
    for path in paths:
        alter = []
        for pin in inputs:
            net = _spice_net(pin)
            if pin == path["input"]:
                low, high = (0.0, vdd) if path["edge"] == "rise" else (vdd, 0.0)
            else:
                low = high = vdd * path["sides"][pin]
            alter += [f"alterparam lo_{net} = {low!r}", f"alterparam hi_{net} = {high!r}"]
            if handover:
                before = vdd * path["before"][pin] if pin in path.get("before", {}) else low
                alter.append(f"alterparam pre_{net} = {before!r}")
        for net in starts:
            level = vdd * path["start"] if _spice_net(path["output"]) == net else 0.0
            alter.append(f"alterparam start_{net} = {level!r}")
        vectors.append({"number": str(path["number"]), "input": _spice_net(path["input"]), "edge": path["edge"],
                        "output": _spice_net(path["output"]), "alter": "\n".join(alter),
                        "vin": repr(th[f"vin_{path['edge']}"]), "vout": repr(th[f"vout_{path['output_edge']}"])})
    deck = benchmod.render("paths.sp", values, vectors)
    rows = benchmod.cached_run(deck, run_dir, kit, benchmod.kit_fingerprint(kit), 3, cache, "paths")
    if len(rows) != len(paths):
        raise PathError(f"ngspice gave {len(rows)} paths where {len(paths)} were run")
    out, by_number = {}, {path["number"]: path for path in paths}
    for number, delay, end in rows:
        if int(number) not in by_number or int(number) in out:
            raise PathError(f"ngspice gave path {int(number)}, which was not run or came twice")
        path = by_number[int(number)]
        expected = vdd if path["output_edge"] == "rise" else 0.0
        out[int(number)] = (delay * 1e9, abs(end - expected) <= benchmod.CONFIRM_RAIL_SHARE * vdd)
    return out


# JUDGING

def judge(paths, sta, spice):
    """Rows of (path, sta ns, ngspice ns, error %, failure or None)."""
    rows = []
    for path in paths:
        number = path["number"]
        label = (f"{path['input']} {path['edge']} to {path['output']} {path['output_edge']}"
                 f"{' handed over' if 'before' in path else ''}")
        measured, settled = spice[number]
        if number not in sta:
            rows.append((label, None, measured, None, "OpenSTA does not report this path"))
            continue
        arrival, edge, _ = sta[number]
        if edge != path["output_edge"]:
            rows.append((label, arrival, measured, None, f"OpenSTA reports the output {edge or 'edge unknown'}"))
            continue
        if not settled:
            rows.append((label, arrival, measured, None, "ngspice's output did not reach the expected rail"))
            continue
        error = 100 * (arrival - measured) / abs(measured)
        failure = None if abs(error) <= BOUND_PCT else f"{error:+.1f} % against the {BOUND_PCT:g} % bound"
        rows.append((label, arrival, measured, error, failure))
    return rows


def worst(rows):
    judged = [row for row in rows if row[3] is not None]
    if not judged:
        return None
    return max(judged, key=lambda row: abs(row[3]))


def through_pin(sta, cell, pin):
    """Paths whose OpenSTA report passes through the pin of an instance of the cell."""
    return [number for number, (_, _, body) in sta.items() if re.search(rf"/{pin} \({cell}\)", body)]

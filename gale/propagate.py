import csv
import json
import math
import re
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import networkx as nx

from gale import arcs as arcmod
from gale import bench as benchmod
from gale import fit as fitmod
from gale import kit as kitmod
from gale import logic as logicmod
from gale import netlist as netmod
from gale import paths as pathmod
from gale import regions as rg
from gale.loads import ratio_from_cap

KSR = (0.0, 0.5, 1.0)
TALK_MEAN_PCT = 4.23        # the talk's mean error against SPICE on critical paths (slide 36)
T0_NS = 0.2                 # the time origin of the stated events, in the first release's span

# The designs that make propagation times, each mapped by Yosys onto the library just written, with its
# stated input events. Event times are in ns of the first release's span and are stretched onto the kit's.
DESIGNS = [
    {"name": "decoder", "script": "synth/decoder.ys", "events": "tests/cases/events_decoder.csv"},
    {"name": "adder", "script": "synth/adder.ys", "events": "tests/cases/events_adder.csv"},
]


class PropagationError(Exception):
    pass


# NETLIST

def read_json(path, cells):
    """Ports and cell instances of the top module that Yosys wrote with write_json, nets named as the
    netlist names them. Every instance must be one of cells."""
    try:
        data = json.loads(Path(path).read_text())
        modules = data["modules"]
    except OSError as error:
        raise PropagationError(f"{path}: cannot be read ({error.strerror})") from None
    except (json.JSONDecodeError, KeyError, TypeError):
        raise PropagationError(f"{path}: not a Yosys JSON netlist") from None
    tops = [name for name, module in modules.items() if str(module.get("attributes", {}).get("top", "0")).strip("0")]
    if len(tops) != 1:
        raise PropagationError(f"{path}: {len(tops)} top modules, where one is expected")
    module = modules[tops[0]]

    # Yosys's generated names hold '$', which starts a comment in SPICE, so those nets are named by their bit.
    names = {}
    for name, net in module.get("netnames", {}).items():
        bits = net.get("bits", [])
        if net.get("hide_name", 0) or "$" in name:
            continue
        for index, bit in enumerate(bits):
            names.setdefault(bit, name if len(bits) == 1 else f"{name}[{index}]")

    def net(bit, where):
        if bit in ("0", "1", "x", "z") or not isinstance(bit, int):
            raise PropagationError(f"{path}: {where} is tied to {bit!r}, which is not handled")
        return names.get(bit, f"n{bit}")

    ports = []
    for name, port in module.get("ports", {}).items():
        if port.get("direction") not in ("input", "output"):
            raise PropagationError(f"{path}: port {name} is neither input nor output")
        ports += [(port["direction"], net(bit, f"port {name}")) for bit in port["bits"]]
    instances = []
    for number, (original, cell) in enumerate(module.get("cells", {}).items()):
        if cell.get("type") not in cells:
            raise PropagationError(f"{path}: instance {original} of {cell.get('type')}, which has no model")
        name = f"u{number}" if "$" in original else original
        pins = {}
        for pin, bits in cell.get("connections", {}).items():
            if len(bits) != 1:
                raise PropagationError(f"{path}: pin {pin} of {name} has {len(bits)} bits")
            pins[pin] = net(bits[0], f"pin {pin} of {name}")
        instances.append({"cell": cell["type"], "name": name, "pins": pins})
    if not instances:
        raise PropagationError(f"{path}: no cell instances")
    return tops[0], ports, instances


def read_events(path):
    """Stated events: {event: {input: (start level, end level, arrival ns, slew ns)}}, an input that does
    not switch with equal levels and no times."""
    events = {}
    try:
        rows = list(csv.DictReader(line for line in Path(path).read_text().splitlines() if not line.startswith("#")))
    except OSError as error:
        raise PropagationError(f"{path}: cannot be read ({error.strerror})") from None
    for number, row in enumerate(rows, start=2):
        try:
            start, end = int(row["start"]), int(row["end"])
            arrival = float(row["arrival"]) if start != end else None
            slew = float(row["slew"]) if start != end else None
            if {start, end} - {0, 1} or (slew is not None and not slew > 0):
                raise ValueError
            events.setdefault(row["event"], {})[row["input"]] = (start, end, arrival, slew)
        except (KeyError, TypeError, ValueError):
            raise PropagationError(f"{path} row {number}: cannot read {row}") from None
    if not events:
        raise PropagationError(f"{path}: no events")
    return events


# SELECTION

def select(candidates, ksr):
    """The candidate (arrival, slew, label) whose arrival plus ksr times slew is largest. A tie goes to the
    later arrival, and then to the candidate given first."""
    best = None
    for candidate in candidates:
        score = candidate[0] + ksr * candidate[1]
        if best is None or score > best[0] or (score == best[0] and candidate[0] > best[1][0]):
            best = (score, candidate)
    return None if best is None else best[1]


# PROPAGATION

def order(instances, outputs):
    """Instances in an order where each comes after the drivers of its inputs; a loop or a net with two
    drivers fails."""
    graph = nx.DiGraph()
    driver = {}
    for instance in instances:
        graph.add_node(instance["name"])
        net = instance["pins"][outputs[instance["cell"]]]
        if net in driver:
            raise PropagationError(f"net {net} has two drivers, {driver[net]} and {instance['name']}")
        driver[net] = instance["name"]
    for instance in instances:
        for pin, net in instance["pins"].items():
            if pin != outputs[instance["cell"]] and net in driver:
                graph.add_edge(driver[net], instance["name"])
    if not nx.is_directed_acyclic_graph(graph):
        raise PropagationError("the netlist has a loop")
    by_name = {instance["name"]: instance for instance in instances}
    return [by_name[name] for name in nx.topological_sort(graph)]


def levels(instances, cells, event):
    """Each net's start and end level for one event, the inputs' from the event and every other net's from
    its cell's function."""
    start = {net: value[0] for net, value in event.items()}
    end = {net: value[1] for net, value in event.items()}
    outputs = {cell: value[0] for cell, value in cells.items()}
    for instance in order(instances, outputs):
        out_pin, tree = cells[instance["cell"]]
        inputs = {pin: net for pin, net in instance["pins"].items() if pin != out_pin}
        missing = [net for net in inputs.values() if net not in start]
        if missing:
            raise PropagationError(f"{instance['name']}: input net {missing[0]} has no level")
        net = instance["pins"][out_pin]
        start[net] = logicmod.evaluate(tree, {pin: start[n] for pin, n in inputs.items()})
        end[net] = logicmod.evaluate(tree, {pin: end[n] for pin, n in inputs.items()})
    return start, end


def propagate(instances, cells, event, timing, ksr, loads=()):
    """Arrival and slew at every switching net for one event. cells: {cell: (output pin, function tree)};
    timing(instance, input pin, input edge, output edge, side levels, slew, output net, moving) gives (delay,
    slew) in ns, or None where the pin has no arc that makes that edge, where moving is the set of nets that
    switch in the event, the outputs of the load cells on the design's outputs (loads) among them. Returns
    {net: (edge, arrival, slew, from)} and the nets' end levels."""
    start, end = levels(list(instances) + list(loads), cells, event)
    moving = {net for net in start if start[net] != end[net]}
    signal = {net: ("rise" if value[1] else "fall", value[2], value[3], net)
              for net, value in event.items() if value[0] != value[1]}
    outputs = {cell: value[0] for cell, value in cells.items()}
    for instance in order(instances, outputs):
        out_pin = outputs[instance["cell"]]
        net = instance["pins"][out_pin]
        if net not in moving:
            continue
        inputs = {pin: n for pin, n in instance["pins"].items() if pin != out_pin}
        edge = "rise" if end[net] else "fall"
        sides = {pin: end[n] for pin, n in inputs.items()}
        candidates = []
        for pin, source in inputs.items():
            if source not in signal:
                continue
            found = timing(instance, pin, signal[source][0], edge, sides, signal[source][2], net, moving)
            if found is not None:
                delay, slew = found
                candidates.append((signal[source][1] + delay, slew, f"{instance['name']}/{pin}"))
        chosen = select(candidates, ksr)
        if chosen is None:
            raise PropagationError(f"{instance['name']}: output {net} switches {edge}, and no switching input "
                                   f"has an arc that makes that edge")
        signal[net] = (edge, chosen[0], chosen[1], chosen[2])
    return signal, end


# GALE'S MODELS

class Models:
    """The active-load models of the kit's cells in a build, the load that a net gives its driver and the
    fanout of its receivers."""

    def __init__(self, kit, corner, build):
        self.kit, self.corner, self.build = kit, corner, Path(build)
        self.logic, self.arcs, self.model, self.caps, self.surfaces = {}, {}, {}, {}, {}
        self.loads, self.receivers = {}, {}
        self.held = 0           # lookups held at the edge of the fitted range
        self.fanout_held = 0    # switching receivers whose fanout lies outside 1 to 4, taken at the nearer end
        self.still = 0          # receivers whose output holds, taken at a fanout of four

    def cell(self, cell):
        if cell not in self.logic:
            path = self.build / "models" / self.corner / f"{cell}.json"
            if not path.exists():
                raise PropagationError(f"{cell} has no model ({path} is missing)")
            self.model[cell] = fitmod.read_model(path)
            self.logic[cell] = logicmod.derive(netmod.read_subckt(self.kit, cell))
            self.arcs[cell] = arcmod.discover(self.logic[cell])
            caps = self.build / "results" / self.corner / f"{cell}.caps.json"
            if not caps.exists():
                raise PropagationError(f"{cell} has no pin capacitances ({caps} is missing)")
            self.caps[cell] = json.loads(caps.read_text())["charge_over_swing"]
            self.surfaces[cell] = {(s["input"], s["timing_type"], s["vector"], s["load"], s["quantity"]): s
                                   for s in self.model[cell]["surfaces"]}
        return self.logic[cell]

    def functions(self, cells):
        out = {}
        for cell in cells:
            logic = self.cell(cell)
            output = logic["outputs"][0]
            out[cell] = (output, logicmod.parse_expression(logic["functions"][output]))
        return out

    def pin_cap(self, cell, pin, edge):
        self.cell(cell)
        return self.caps[cell][pin][f"{edge}_capacitance"]

    def ratio(self, cell, cap):
        self.cell(cell)
        model = self.model[cell]
        return ratio_from_cap(cap, model["drive_size"], model["c_in"])

    def attach(self, instances):
        """Each net's load, the mean of the rise and fall charge over swing of the input pins that it drives,
        and its receivers with their pins' loads. The active load's ratio counts the load inverter's size,
        whose input is c_in a size unit by charge over swing, so a driven pin's size is its charge over swing
        in the same measure; its delay-equivalent capacitance, which the Liberty carries, would count the
        Miller charge out twice."""
        self.loads, self.receivers = {}, {}
        for instance in instances:
            out_pin = self.cell(instance["cell"])["outputs"][0]
            for pin, net in instance["pins"].items():
                if pin != out_pin:
                    cap = (self.pin_cap(instance["cell"], pin, "rise") + self.pin_cap(instance["cell"], pin, "fall")) / 2
                    self.loads[net] = self.loads.get(net, 0.0) + cap
                    self.receivers.setdefault(net, []).append((instance["cell"], instance["pins"][out_pin], cap))
        return self.loads

    def fanout_share(self, net, moving):
        """Where the net's receivers stand between the active_fo1 load (0) and the active load (1): each
        receiver's own load ratio, held within the two loads' fanouts (1 and 4), on a log scale between
        them, averaged by its pin's load. A receiver whose output holds sends no Miller charge back and
        stands at 1."""
        receivers = self.receivers.get(net)
        if not receivers:
            raise PropagationError(f"net {net} drives no input, so its load is not known")
        low, high = benchmod.RECEIVER_FANOUT["active_fo1"], benchmod.RECEIVER_FANOUT["active"]
        total = weighted = 0.0
        for cell, out, cap in receivers:
            if out in moving:
                load = self.loads.get(out, 0.0)
                fanout = self.ratio(cell, load) if load > 0 else 0.0
                if not low <= fanout <= high:
                    self.fanout_held += 1
                held = min(max(fanout, low), high)
                share = math.log(held / low) / math.log(high / low)
            else:
                self.still += 1
                share = 1.0
            total += cap
            weighted += cap * share
        return weighted / total

    def timing(self, instance, pin, in_edge, edge, sides, slew, net, moving):
        """Delay and slew of the arc from pin to the output's edge, between the active_fo1 and active
        models by the fanout of the net's receivers (linear in the log of the fanout). Of the vectors whose
        sense turns in_edge into edge, the one whose side inputs stand at their end levels, or else the
        slowest."""
        cell = instance["cell"]
        self.cell(cell)
        chosen = []
        for arc in self.arcs[cell]["arcs"]:
            if arc["input"] != pin or arc["timing_type"] != "combinational":
                continue
            for index, vector in enumerate(arc["vectors"]):
                same = vector["sense"] == "positive_unate"
                if (in_edge == edge) == same:
                    chosen.append((index, vector))
        if not chosen:
            return None
        # A vector that the build left off the active loads stands aside, so the slowest built one stands in
        # for the side levels it had.
        built = [(index, vector) for index, vector in chosen
                 if all((pin, "combinational", index, load, f"cell_{edge}") in self.surfaces[cell]
                        for load in benchmod.ACTIVE_KINDS)]
        if not built:
            raise PropagationError(f"{cell}: no model of {pin} on both active loads makes its output {edge}; the "
                                   f"build left every such vector off them")
        if net not in self.loads:
            raise PropagationError(f"net {net} drives no input, so its load is not known")
        ratio = self.ratio(cell, self.loads[net])
        share = self.fanout_share(net, moving)
        size = self.model[cell]["drive_size"]
        results = []
        for index, vector in built:
            values = {}
            for load in benchmod.ACTIVE_KINDS:
                delay = self._surface(cell, pin, index, load, f"cell_{edge}")
                slew_surface = self._surface(cell, pin, index, load, f"{edge}_transition")
                # A slew or load past the fitted range is held at its edge, as a table's last point would
                # hold it, and counted.
                low, high = delay["bounds_slew"][0], delay["bounds_slew"][-1]
                lightest, heaviest = 10 ** delay["bounds_logh"][0], 10 ** delay["bounds_logh"][-1]
                held_slew, held_ratio = min(max(slew, low), high), min(max(ratio, lightest), heaviest)
                if (held_slew, held_ratio) != (slew, ratio):
                    self.held += 1
                try:
                    values[load] = (float(fitmod.evaluate(delay, held_slew, held_ratio, size=size)),
                                    float(fitmod.evaluate(slew_surface, held_slew, held_ratio, size=size)))
                except rg.OutOfRange as error:
                    raise PropagationError(f"{instance['name']} {pin}: {error}") from None
            (heavy_delay, heavy_slew), (light_delay, light_slew) = values["active"], values["active_fo1"]
            matches = all(sides.get(side) == level for side, level in vector["side"].items())
            results.append((matches, (light_delay + share * (heavy_delay - light_delay),
                                      light_slew + share * (heavy_slew - light_slew))))
        exact = [values for matches, values in results if matches]
        return exact[0] if exact else max(values for _, values in results)

    def _surface(self, cell, pin, vector, load, quantity):
        key = (pin, "combinational", vector, load, quantity)
        if key not in self.surfaces[cell]:
            raise PropagationError(f"{cell}: no {load} model of {pin} vector {vector} {quantity}; the build left it "
                                   f"off that load")
        return self.surfaces[cell][key]


# REFERENCE RUNS

def critical_paths(root, build, module, liberty, outputs, slew, unit):
    """The path that OpenSTA reports as the latest to each output edge, with every input arriving at the
    time origin with the same slew: {(output, output edge): (input, input edge)}."""
    lines = [f"read_liberty {liberty}", f"read_verilog {build / 'top.v'}", f"link_design {module}",
             "create_clock -name virtual -period 100", "set_input_delay 0 -clock virtual [all_inputs]",
             f"set_input_transition {slew / unit!r} [all_inputs]", "set_output_delay 0 -clock virtual [all_outputs]"]
    for output in outputs:
        for edge in ("rise", "fall"):
            lines += [f"puts \"GALE CRITICAL {output} {edge}\"",
                      f"report_checks -{edge}_to [get_ports {{{output}}}] -format full -digits 4", "puts \"GALE END\""]
    return parse_critical(run_sta(root, build, "critical", lines), outputs)


def parse_critical(log, outputs):
    """{(output, output edge): (input, input edge)} from the critical-path log; an output edge without its
    section or without a start point fails."""
    found = {}
    for output, edge, body in re.findall(r"^GALE CRITICAL (\S+) (\w+)\n(.*?)^GALE END$", log, re.M | re.S):
        start = re.search(r"([\^v])\s+(\S+)\s+\(in\)", body)
        if not start:
            raise PropagationError(f"OpenSTA reports no path to {output} {edge}")
        found[(output, edge)] = (start.group(2), "rise" if start.group(1) == "^" else "fall")
    missing = [f"{output} {edge}" for output in outputs for edge in ("rise", "fall") if (output, edge) not in found]
    if missing:
        raise PropagationError(f"the OpenSTA log has no critical path to {', '.join(missing)}")
    return found


def critical_events(instances, functions, inputs, outputs, slew, critical):
    """One event for each critical path: its input switching at the time origin, the others held at the
    first side levels, in binary order, that make the input's edge give the output's edge."""
    table = pathmod.logic_of(instances, functions, inputs, outputs)
    events = {}
    for (output, output_edge), (pin, edge) in sorted(critical.items()):
        index = inputs.index(pin)
        before, after = (0, 1) if edge == "rise" else (1, 0)
        wanted = (0, 1) if output_edge == "rise" else (1, 0)
        for vector in sorted(table):
            if vector[index] != before:
                continue
            other = vector[:index] + (after,) + vector[index + 1:]
            if (table[vector][output], table[other][output]) == wanted:
                event = {name: (level, level, None, None) for name, level in zip(inputs, vector) if name != pin}
                event[pin] = (before, after, 0.0, slew)
                events[f"critical_{output}_{output_edge}"] = event
                break
    return events


def run_sta(root, build, name, lines):
    """OpenSTA on the script of these lines, written to build/sta_NAME.tcl; returns its log."""
    script = build / f"sta_{name}.tcl"
    script.write_text("\n".join(lines) + "\nexit\n")
    try:
        return pathmod.run_sta_script(root, script, build / f"sta_{name}.log")
    except pathmod.PathError as error:
        raise PropagationError(str(error)) from None


def spice_events(kit, corner, header, inputs, instances, events, switching, run_dir):
    """ngspice on the kit's cell netlists, one transient an event. Each input's ramp crosses 50 % at the
    time origin plus its arrival. Returns {(event, output): (arrival, slew)} in ns from the origin."""
    vdd = header["voltage"]
    th = benchmod.thresholds(header)
    share = benchmod.ramp_share(header)
    scale = benchmod.time_scale(kit.slew_range)
    ramps = [levels[3] / share for event in events.values() for levels in event.values() if levels[3]]
    origin = T0_NS * scale + max(ramps) / 2
    values = {
        "corner": corner, "models": kit.model_lines(corner), "supplies": kit.supply_lines(repr(vdd)),
        "netlist": str(netmod.simulated_netlist(kit)), "temp": repr(header["temperature"]),
        "sources": "\n".join(f"V_{pathmod._spice_net(p)} {pathmod._spice_net(p)} 0 PWL(0 0 1 0)" for p in inputs),
        "instances": pathmod.spice_instances(instances, kit),
        "tstop": f"{origin + pathmod.WINDOW_NS * scale}n", "tcap": f"{pathmod.STEP_PS * scale:g}p",
    }
    vectors, expected = [], []
    for number, (name, event) in enumerate(events.items()):
        alter = []
        for pin in inputs:
            start, end, arrival, slew = event[pin]
            net = pathmod._spice_net(pin)
            if start == end:
                alter.append(f"alter @V_{net}[pwl] = [ 0 {vdd * start!r} 1 {vdd * start!r} ]")
                continue
            ramp = slew / share
            begin = origin + arrival - ramp / 2
            alter.append(f"alter @V_{net}[pwl] = [ 0 {vdd * start!r} {begin!r}n {vdd * start!r} "
                         f"{begin + ramp!r}n {vdd * end!r} ]")
        measures = []
        for index, (output, edge) in enumerate(switching[name]):
            net = pathmod._spice_net(output)
            low, high = (th["rise_from"], th["rise_to"]) if edge == "rise" else (th["fall_to"], th["fall_from"])
            first, last = (low, high) if edge == "rise" else (high, low)
            measures += [f"meas tran a{index} when v({net})={th[f'vout_{edge}']!r} {edge}=1",
                         f"meas tran s{index} trig v({net}) val={first!r} {edge}=1 targ v({net}) val={last!r} {edge}=1",
                         f"echo \"GALE {number} {index} $&a{index} $&s{index}\""]
            expected.append((name, output))
        vectors.append({"event": name, "alter": "\n".join(alter), "measures": "\n".join(measures)})
    deck = benchmod.render("events.sp", values, vectors)
    log = benchmod.run_ngspice(deck, run_dir, kit, "events")
    rows = benchmod.gale_lines(log, 4, str(Path(run_dir) / "events.sp"))
    if len(rows) != len(expected):
        raise PropagationError(f"ngspice gave {len(rows)} output edges where {len(expected)} were measured")
    names = list(events)
    out = {}
    for number, index, arrival, slew in rows:
        name = names[int(number)]
        output = switching[name][int(index)][0]
        out[(name, output)] = (arrival * 1e9 - origin, slew * 1e9 * th["derate"])
    return out


def sta_events(root, build, module, liberty, inputs, events, switching, unit):
    """OpenSTA on the mapped netlist with GALE's Liberty, one run an event: each switching input arrives with
    its own edge, time and slew, and the others are held by case analysis. {(event, output): (arrival,
    slew)} in ns."""
    out = {}
    for name, event in events.items():
        lines = [f"read_liberty {liberty}", f"read_verilog {build / 'top.v'}", f"link_design {module}",
                 "create_clock -name virtual -period 100"]
        for pin in inputs:
            start, end, arrival, slew = event[pin]
            port = f"[get_ports {{{pin}}}]"
            if start == end:
                lines.append(f"set_case_analysis {start} {port}")
            else:
                edge = "rise" if end else "fall"
                lines += [f"set_input_delay -{edge} -clock virtual {arrival / unit!r} {port}",
                          f"set_input_transition -{edge} {slew / unit!r} {port}"]
        for output, edge in switching[name]:
            lines += [f"set_output_delay 0 -clock virtual [get_ports {{{output}}}]", f"puts \"GALE EVENT {output}\"",
                      f"report_checks -{edge}_to [get_ports {{{output}}}] -format full -digits 4 -fields {{slew}}",
                      "puts \"GALE END\""]
        found = parse_events(run_sta(root, build, name, lines), [output for output, _ in switching[name]], unit)
        out.update({(name, output): value for output, value in found.items()})
    return out


def parse_events(log, outputs, unit):
    """{output: (arrival, slew)} in ns from one event's log; an output without its section, its arrival or
    its slew fails."""
    found = {}
    for output, body in re.findall(r"^GALE EVENT (\S+)\n(.*?)^GALE END$", log, re.M | re.S):
        arrival = pathmod.arrival_time(body)
        port = re.search(rf"^\s*([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+[\^v]\s+{re.escape(output)}\s+\(out\)", body, re.M)
        if arrival is None or not port:
            raise PropagationError(f"the OpenSTA report of {output} has no arrival or no slew")
        found[output] = (arrival * unit, float(port.group(1)) * unit)
    missing = [output for output in outputs if output not in found]
    if missing:
        raise PropagationError(f"the OpenSTA log has no report of {', '.join(missing)}")
    return found


# COMPARISON

def stretched(events, kit):
    """Event times from the first release's span onto the kit's: slews as the training slews, arrivals by
    the ratio of the spans."""
    low, high = kit.slew_range
    ratio = (high - low) / (benchmod.FIRST_SPAN[1] - benchmod.FIRST_SPAN[0])
    return {name: {pin: (start, end, None if arrival is None else arrival * ratio,
                         None if slew is None else benchmod.stretch(slew, kit.slew_range))
                   for pin, (start, end, arrival, slew) in event.items()} for name, event in events.items()}


def is_buffer(logic):
    """A cell with one input and one output whose function is that input."""
    output = logic["outputs"][0]
    return len(logic["inputs"]) == 1 and logic["functions"][output].strip() == logic["inputs"][0]


def map_design(kit, corner, design, build_root, models):
    """Yosys maps the design onto the library just written, on the cells that the build holds on both active
    loads; returns the build folder, module, ports and instances."""
    root = Path.cwd()
    build = Path(build_root) / "propagation" / f"{kit.tag(corner)}_{design['name']}"
    build.mkdir(parents=True, exist_ok=True)
    liberty = Path(build_root) / "lib" / f"{kit.library_name(corner)}.lib"
    if not liberty.exists():
        raise PropagationError(f"{liberty} is missing; run make lib first")
    usable = sorted(cell for cell in pathmod.library_cells(kit)
                    if (Path(build_root) / "models" / corner / f"{cell}.json").exists()
                    and set(benchmod.ACTIVE_KINDS) <= {s["load"] for s in fitmod.read_model(
                        Path(build_root) / "models" / corner / f"{cell}.json")["surfaces"]})
    present = set(re.findall(r"^\s*cell\s*\(\s*\"?(\w+)\"?\s*\)", liberty.read_text(), re.M))
    # Yosys's abc stops ("ABC failed with status B") on a library without a buffer, so a buffer stays in
    # even without its active models; a design that it maps onto one then fails in read_json by name.
    buffers = {cell for cell in present - set(usable) if is_buffer(models.cell(cell))}
    avoid = " ".join(f"-dont_use {cell}" for cell in sorted(present - set(usable) - buffers))
    script = build / Path(design["script"]).name
    script.write_text((root / design["script"]).read_text().replace("{{dont_use}}", avoid))
    try:
        pathmod.run_yosys(root, build, script, liberty)
    except pathmod.PathError as error:
        raise PropagationError(str(error)) from None
    module, ports, instances = read_json(build / f"{design['name']}_mapped.json", set(usable))
    return build, liberty, module, ports, instances


def compare(kit, corner, design, build_root):
    """Every stated event and every critical path, by GALE's propagation at each k_sr, OpenSTA and ngspice.
    Returns the rows and the failures of the whole-path bound."""
    start = time.time()
    models = Models(kit, corner, build_root)
    build, liberty, module, ports, instances = map_design(kit, corner, design, build_root, models)
    header = kitmod.read_header(kit, corner)
    inputs = [port for direction, port in ports if direction == "input"]
    outputs = [port for direction, port in ports if direction == "output"]
    load_cells = pathmod.with_loads(build / f"{design['name']}_mapped.v", build / "top.v", outputs,
                                    kit.cell(pathmod.LOAD))
    loaded = instances + load_cells
    functions = models.functions(sorted({instance["cell"] for instance in loaded}))
    models.attach(loaded)

    stated = stretched(read_events(design["events"]), kit)
    for name, event in stated.items():
        if set(event) != set(inputs):
            raise PropagationError(f"{design['events']} event {name} names {sorted(event)}, the design's inputs are "
                                   f"{sorted(inputs)}")
    slew = benchmod.stretch(pathmod.DECODER["slew"], kit.slew_range)
    table_functions = {cell: (value[0], models.logic[cell]["functions"][value[0]], None)
                       for cell, value in functions.items()}
    unit = kitmod.time_scale(header)
    latest = critical_paths(Path.cwd(), build, module, liberty, outputs, slew, unit)
    critical = critical_events(instances, table_functions, inputs, outputs, slew, latest)
    if not critical:
        raise PropagationError(f"{design['name']}: none of the {len(latest)} critical paths from OpenSTA is "
                               f"sensitised by a side vector")
    unmatched = [f"{design['name']}: no side vector gives the critical path from {latest[key][0]} {latest[key][1]} "
                 f"to {key[0]} {key[1]}, so it is not timed"
                 for key in sorted(latest) if f"critical_{key[0]}_{key[1]}" not in critical]
    events = {**stated, **critical}

    gale = {}
    switching = {}
    for ksr in KSR:
        for name, event in events.items():
            signal, _ = propagate(instances, functions, event, models.timing, ksr, load_cells)
            switching[name] = [(output, signal[output][0]) for output in outputs if output in signal]
            for output in outputs:
                if output in signal:
                    gale[(ksr, name, output)] = signal[output][1:3]
    spice = spice_events(kit, corner, header, inputs, loaded, events, switching, build / "ngspice")
    sta = sta_events(Path.cwd(), build, module, liberty, inputs, events, switching, unit)

    rows = []
    for name in events:
        for output, edge in switching[name]:
            measured = spice[(name, output)]
            # a critical path's event is judged at its own output edge; the others it moves are not reported
            if name in critical and name != f"critical_{output}_{edge}":
                continue
            row = {"design": design["name"], "event": name, "output": output, "edge": edge,
                   "critical": name in critical, "spice": measured, "sta": sta[(name, output)],
                   "gale": {ksr: gale[(ksr, name, output)] for ksr in KSR}}
            rows.append(row)
    failures = bound_failures(rows)
    counts = {"held": models.held, "fanout_held": models.fanout_held, "still": models.still,
              "seconds": round(time.time() - start, 1)}
    return rows, failures, unmatched, counts


def bound_failures(rows):
    """The whole-path bound on the critical paths: OpenSTA's arrival with GALE's Liberty, and GALE's at every k_sr,
    within BOUND_PCT of ngspice."""
    failures = []
    for row in rows:
        if not row["critical"]:
            continue
        error = error_pct(row["sta"][0], row["spice"][0])
        if abs(error) > pathmod.BOUND_PCT:
            failures.append(f"failed path: {row['design']} {row['event']} {row['output']} {row['edge']}: OpenSTA "
                            f"{error:+.1f} % against ngspice, past the {pathmod.BOUND_PCT:g} % bound")
        for ksr in KSR:
            error = error_pct(row["gale"][ksr][0], row["spice"][0])
            if abs(error) > pathmod.BOUND_PCT:
                failures.append(f"failed path: {row['design']} {row['event']} {row['output']} {row['edge']}: GALE at "
                                f"k_sr {ksr:g} {error:+.1f} % against ngspice, past the {pathmod.BOUND_PCT:g} % bound")
    return failures


def error_pct(value, reference):
    return 100 * (value - reference) / abs(reference)


def summary(rows, critical):
    """Per k_sr, worst and mean absolute arrival error against ngspice, over the critical paths or the stated
    events."""
    chosen = [row for row in rows if row["critical"] == critical]
    out = {}
    for ksr in KSR:
        errors = [abs(error_pct(row["gale"][ksr][0], row["spice"][0])) for row in chosen]
        out[ksr] = (max(errors), sum(errors) / len(errors)) if errors else None
    timed = [abs(error_pct(row["sta"][0], row["spice"][0])) for row in chosen]
    out["sta"] = (max(timed), sum(timed) / len(timed)) if timed else None
    return out


def report(kit, corner, build_root, results):
    lines = [f"# GALE's propagation of {kit.name} at {corner}", "",
             "Arrival and slew at each switching output, in ns from the events' time origin: ngspice on the kit's "
             "cell netlists, OpenSTA with GALE's Liberty, and GALE's own propagation of its active-load models at "
             f"k_sr = {', '.join(f'{k:g}' for k in KSR)}. Each output is loaded by {kit.cell(pathmod.LOAD)}. "
             f"The talk's mean error on critical paths is {TALK_MEAN_PCT} %; the whole-path bound is "
             f"{pathmod.BOUND_PCT:g} % on the critical paths, the latest path to each output edge that OpenSTA reports, "
             "timed as make paths times a path, for OpenSTA and for GALE at every k_sr.", ""]
    failures = []
    notes = []
    for design, (rows, failed, unmatched, counts) in results.items():
        failures += failed
        notes += unmatched
        lines += [f"## {design}", ""]
        for critical, label in ((False, "stated events"), (True, "critical paths")):
            lines += [f"### {label.capitalize()}", "", "| event | output | ngspice arrival, slew | OpenSTA | " +
                      " | ".join(f"GALE k_sr {k:g}" for k in KSR) + " |", "|---|---|---|---|" + "---|" * len(KSR)]
            for row in rows:
                if row["critical"] != critical:
                    continue
                spice = row["spice"]
                cells = [f"{spice[0]:.5g}, {spice[1]:.4g}"]
                cells.append(f"{row['sta'][0]:.5g} ({error_pct(row['sta'][0], spice[0]):+.1f} %), {row['sta'][1]:.4g}")
                cells += [f"{row['gale'][k][0]:.5g} ({error_pct(row['gale'][k][0], spice[0]):+.1f} %), "
                          f"{row['gale'][k][1]:.4g}" for k in KSR]
                lines.append(f"| {row['event']} | {row['output']} {row['edge']} | " + " | ".join(cells) + " |")
            figures = summary(rows, critical)
            count = sum(1 for row in rows if row["critical"] == critical)
            parts = [f"k_sr {k:g}: worst {figures[k][0]:.2f} %, mean {figures[k][1]:.2f} %" for k in KSR if figures[k]]
            if figures["sta"]:
                parts.append(f"OpenSTA: worst {figures['sta'][0]:.2f} %, mean {figures['sta'][1]:.2f} %")
            lines += ["", f"Arrival against ngspice over {count} output edges of the {label}: " + "; ".join(parts) + ".",
                      ""]
        lines += [f"Over every event at the three k_sr, model lookups held at the edge of the fitted slew or load "
                  f"range: {counts['held']}. Receivers "
                  f"whose own load ratio lies outside 1 to 4, taken at the nearer active load: {counts['fanout_held']}; "
                  f"receivers whose output holds, taken at a fanout of four: {counts['still']}.", ""]
    lines += ["## Critical paths not timed", ""] + [f"- {note}" for note in notes or ["none"]]
    lines += ["", "## Failures", ""] + (failures or ["none"])
    reports = Path(build_root) / "reports"
    reports.mkdir(parents=True, exist_ok=True)
    (reports / f"propagation_{kit.tag(corner)}.md").write_text("\n".join(lines) + "\n")
    data = {design: {"rows": [{**row, "gale": {str(k): v for k, v in row["gale"].items()}} for row in rows],
                     "failures": failed, "not_timed": unmatched, "counts": counts}
            for design, (rows, failed, unmatched, counts) in results.items()}
    (reports / f"propagation_{kit.tag(corner)}.json").write_text(json.dumps(data, indent=1))
    print("\n".join(lines))
    return failures


def propagation(pairs, build_root, jobs=1):
    """Every design's comparison for each kit and corner of pairs [(Kit, corner)], each a job of one pool in a
    folder of its own, then each kit's report. Returns the number of failures."""
    with ProcessPoolExecutor(max_workers=max(1, min(jobs, len(DESIGNS) * len(pairs)))) as pool:
        futures = [(kit, corner, {design["name"]: pool.submit(compare, kit, corner, design, build_root)
                                  for design in DESIGNS}) for kit, corner in pairs]
        results = [(kit, corner, {name: future.result() for name, future in own.items()})
                   for kit, corner, own in futures]
    return sum(len(report(kit, corner, build_root, own)) for kit, corner, own in results)


def propagate_design(corner, build_root, name, ksr):
    """GALE's arrival and slew at every output of one design for each stated event, at one k_sr."""
    kit = kitmod.open_kit()
    design = next((d for d in DESIGNS if d["name"] == name), None)
    if design is None:
        raise PropagationError(f"no design {name} (there are {', '.join(d['name'] for d in DESIGNS)})")
    models = Models(kit, corner, build_root)
    build, _, _, ports, instances = map_design(kit, corner, design, build_root, models)
    outputs = [port for direction, port in ports if direction == "output"]
    load_cells = pathmod.with_loads(build / f"{name}_mapped.v", build / "top.v", outputs, kit.cell(pathmod.LOAD))
    loaded = instances + load_cells
    functions = models.functions(sorted({instance["cell"] for instance in loaded}))
    models.attach(loaded)
    lines = [f"# {name} at k_sr {ksr:g}", "", "| event | output | edge | arrival ns | slew ns | from |", "|---|---|---|---|---|---|"]
    for event_name, event in stretched(read_events(design["events"]), kit).items():
        signal, _ = propagate(instances, functions, event, models.timing, ksr, load_cells)
        for output in outputs:
            if output in signal:
                edge, arrival, slew, source = signal[output]
                lines.append(f"| {event_name} | {output} | {edge} | {arrival:.5g} | {slew:.4g} | {source} |")
    print("\n".join(lines))

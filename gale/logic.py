import itertools
import re
from dataclasses import dataclass

import networkx as nx
from sympy import And, Not, Or, Symbol, false, true
from sympy.logic import POSform, SOPform

from gale.jsonfile import read_checked, write_checked

MAX_INPUTS = 6  # 64 vectors, for sg13g2_mux4_1

KEYS = {
    "cell": str,
    "ports": list,
    "inputs": list,
    "outputs": list,
    "supplies": dict,
    "devices": list,
    "components": list,
    "net_functions": dict,
    "functions": dict,
    "three_state": dict,
    "enable_path": dict,
    "output_stage": dict,
    "truth_table": dict,
}


class LogicError(Exception):
    pass


@dataclass
class Component:
    nets: list
    output: str
    gates: list
    devices: list
    pull_up: object
    pull_down: object


def derive(subckt):
    cell = subckt.name
    supplies = _supplies(subckt)
    inputs, outputs = _directions(subckt)
    if len(inputs) > MAX_INPUTS:
        raise LogicError(f"{cell}: {len(inputs)} inputs give {2 ** len(inputs)} vectors, more than the {2 ** MAX_INPUTS} allowed")

    components = _components(subckt, outputs)
    order = _order(cell, components, inputs)
    vectors = list(itertools.product((0, 1), repeat=len(inputs)))
    values = _evaluate(subckt, components, order, inputs, outputs, vectors)

    # OUTPUTS
    functions, three_state, enable_path, truth_table = {}, {}, {}, {}
    for output in outputs:
        table = values[output]
        truth_table[output] = table
        driven = [None if value == "Z" else value for value in table]
        if all(value is None for value in driven):
            raise LogicError(f"{cell}: output {output} is never driven")
        functions[output] = liberty_function(inputs, driven, f"{cell} output {output}")
        if "Z" in table:
            floating = [1 if value == "Z" else 0 for value in table]
            enables = [name for index, name in enumerate(inputs) if _depends(floating, len(inputs), index)]
            if enables == inputs:
                raise LogicError(f"{cell}: output {output} is high impedance under a condition of every input, so no data input remains")
            three_state[output] = liberty_function(inputs, floating, f"{cell} three_state of {output}")
            enable_path[output] = _enable_path(subckt, components, values, output, floating, enables)
        else:
            three_state[output] = None
            enable_path[output] = None

    net_functions = {}
    for component in components:
        net = component.output
        net_functions[net] = functions[net] if net in functions else liberty_function(inputs, values[net], f"{cell} net {net}")

    return {
        "cell": cell,
        "ports": list(subckt.ports),
        "inputs": inputs,
        "outputs": outputs,
        "supplies": supplies,
        "devices": [_device_entry(device) for device in subckt.devices],
        "components": [
            {
                "nets": component.nets,
                "output_net": component.output,
                "gate_nets": component.gates,
                "devices": component.devices,
                "pull_up": render(component.pull_up, component.gates),
                "pull_down": render(component.pull_down, component.gates),
            }
            for component in (components[index] for index in order)
        ],
        "net_functions": net_functions,
        "functions": functions,
        "three_state": three_state,
        "enable_path": enable_path,
        "output_stage": {output: _output_stage(subckt, output) for output in outputs},
        "truth_table": truth_table,
    }


# SUPPLIES AND PORTS

def _supplies(subckt):
    """The supply ports as the kit names them. pMOS bulks tie to the nwell pin and nMOS bulks to the pwell
    pin, which are the rails themselves in a kit without bulk pins."""
    cell = subckt.name
    power, ground = subckt.supplies["power"], subckt.supplies["ground"]
    for kind, label, role in (("pmos", "pMOS", "nwell"), ("nmos", "nMOS", "pwell")):
        bulk = subckt.supplies[role]
        bulks = sorted({device.bulk for device in subckt.devices if device.kind == kind})
        if not bulks:
            raise LogicError(f"{cell}: missing supply {bulk}, the cell has no {label} device")
        if bulks != [bulk]:
            raise LogicError(f"{cell}: missing supply {bulk}, {label} bulks tie to {', '.join(bulks)}")
        if bulk not in subckt.ports:
            raise LogicError(f"{cell}: missing supply {bulk}, {label} bulks tie to {bulk} but it is not a port")
    for rail in (power, ground):
        if rail not in subckt.ports:
            raise LogicError(f"{cell}: missing supply {rail}, it is not a port")
    for device in subckt.devices:
        if {device.drain, device.source} == {power, ground}:
            raise LogicError(f"{cell}: device {device.name} connects {power} straight to {ground}")
    # bulk pins are named only where the kit draws them apart from the rails
    return {role: net for role, net in subckt.supplies.items()
            if role in ("power", "ground") or net not in (power, ground)}


def _directions(subckt):
    channel = {net for device in subckt.devices for net in (device.drain, device.source)}
    gates = {device.gate for device in subckt.devices}
    inputs, outputs = [], []
    for port in subckt.ports:
        if port in subckt.supplies.values():
            continue
        if port in channel:
            outputs.append(port)
        elif port in gates:
            inputs.append(port)
        else:
            raise LogicError(f"{subckt.name}: port {port} connects to no device")
    if not outputs:
        raise LogicError(f"{subckt.name}: no port touches a drain or source, so the cell has no output")
    return inputs, outputs


# COMPONENTS

def _components(subckt, outputs):
    cell = subckt.name
    rank = _net_rank(subckt)
    gates = {device.gate for device in subckt.devices}
    rails = (subckt.supplies["power"], subckt.supplies["ground"])

    graph = nx.Graph()
    for device in subckt.devices:
        ends = [net for net in (device.drain, device.source) if net not in rails]
        graph.add_nodes_from(ends)
        if len(ends) == 2 and ends[0] != ends[1]:
            graph.add_edge(*ends)

    components = []
    for group in nx.connected_components(graph):
        nets = sorted(group, key=rank.get)
        members = [device for device in subckt.devices if device.drain in group or device.source in group]
        driven = [net for net in nets if net in outputs or net in gates]
        if not driven:
            raise LogicError(f"{cell}: nets {', '.join(nets)} drive no gate and no output")
        if len(driven) > 1:
            raise LogicError(f"{cell}: one channel-connected group drives {', '.join(driven)}, pass-transistor logic is not handled")
        output = driven[0]
        inner_gates = sorted({device.gate for device in members} - set(rails), key=rank.get)
        components.append(Component(
            nets=nets,
            output=output,
            gates=inner_gates,
            devices=[device.name for device in members],
            pull_up=_network(cell, output, rails[0], rails, members, "pull-up"),
            pull_down=_network(cell, output, rails[1], rails, members, "pull-down"),
        ))
    components.sort(key=lambda component: rank[component.output])
    return components


def _net_rank(subckt):
    rank = {}
    for net in list(subckt.ports) + [net for device in subckt.devices for net in (device.drain, device.gate, device.source)]:
        rank.setdefault(net, len(rank))
    return rank


def _conducts(device, rails):
    if device.gate in rails:
        level = device.gate == rails[0]
        return true if level == (device.kind == "nmos") else false
    gate = Symbol(device.gate)
    return gate if device.kind == "nmos" else Not(gate)


def _network(cell, net, rail, rails, devices, label):
    """The conduction function between net and rail, one of rails (power, ground)."""
    blocked = rails[1] if rail == rails[0] else rails[0]
    graph = nx.Graph()
    for device in devices:
        ends = (device.drain, device.source)
        if blocked in ends or ends[0] == ends[1]:
            continue
        term = _conducts(device, rails)
        if graph.has_edge(*ends):
            term = Or(graph.edges[ends]["term"], term)
        graph.add_edge(*ends, term=term)
    if net not in graph or rail not in graph or not nx.has_path(graph, net, rail):
        return false

    # Only the block that holds the terminal pair can conduct between them, so a
    # temporary edge across the terminals finds it and dead ends drop out.
    direct = graph.has_edge(net, rail)
    if not direct:
        graph.add_edge(net, rail, term=None)
    block = next(edges for edges in nx.biconnected_component_edges(graph) if any({u, v} == {net, rail} for u, v in edges))
    network = graph.edge_subgraph(block).copy()
    if not direct:
        network.remove_edge(net, rail)

    # series and parallel merging
    while True:
        inner = [node for node in network if node not in (net, rail) and network.degree(node) == 2]
        if not inner:
            break
        node = inner[0]
        left, right = network.neighbors(node)
        term = And(network.edges[node, left]["term"], network.edges[node, right]["term"])
        network.remove_node(node)
        if network.has_edge(left, right):
            term = Or(network.edges[left, right]["term"], term)
        network.add_edge(left, right, term=term)

    if network.number_of_nodes() > 2:
        inner = sorted(node for node in network if node not in (net, rail))
        raise LogicError(f"{cell}: the {label} of {net} is a bridge, it does not reduce to series and parallel stacks (nets {', '.join(inner)})")
    return network.edges[net, rail]["term"]


def _order(cell, components, inputs):
    driver = {component.output: index for index, component in enumerate(components)}
    graph = nx.DiGraph()
    graph.add_nodes_from(range(len(components)))
    for index, component in enumerate(components):
        for gate in component.gates:
            if gate in inputs:
                continue
            if gate not in driver:
                raise LogicError(f"{cell}: gate net {gate} is driven by nothing")
            graph.add_edge(driver[gate], index)
    try:
        cycle = nx.find_cycle(graph)
    except nx.NetworkXNoCycle:
        return list(nx.lexicographical_topological_sort(graph))
    nets = [components[source].output for source, _ in cycle]
    raise LogicError(f"{cell}: feedback through {' -> '.join(nets + nets[:1])} (a latch), sequential cells are not handled")


# EVALUATION

def _evaluate(subckt, components, order, inputs, outputs, vectors):
    cell = subckt.name
    gates = {device.gate for device in subckt.devices}
    values = {name: [vector[index] for vector in vectors] for index, name in enumerate(inputs)}
    for index in order:
        component = components[index]
        net = component.output
        column = []
        for position, vector in enumerate(vectors):
            state = {name: table[position] for name, table in values.items()}
            up = _conduction(component.pull_up, state)
            down = _conduction(component.pull_down, state)
            if up and down:
                raise LogicError(f"{cell}: fight on {net} for {_vector_text(inputs, vector)}, pull-up and pull-down both conduct")
            if not up and not down:
                if net not in outputs or net in gates:
                    raise LogicError(f"{cell}: net {net} floats for {_vector_text(inputs, vector)}, neither network conducts")
                column.append("Z")
            else:
                column.append(1 if up else 0)
        values[net] = column
    return values


def _conduction(expression, state):
    if expression is true or expression is false:
        return expression is true
    if isinstance(expression, Symbol):
        return bool(state[expression.name])
    if isinstance(expression, Not):
        return not _conduction(expression.args[0], state)
    if isinstance(expression, And):
        return all(_conduction(argument, state) for argument in expression.args)
    if isinstance(expression, Or):
        return any(_conduction(argument, state) for argument in expression.args)
    raise LogicError(f"unexpected term {expression} in a conduction function")


def _vector_text(names, vector):
    return " ".join(f"{name}={value}" for name, value in zip(names, vector)) or "the only vector"


def _depends(table, width, index):
    step = 1 << (width - 1 - index)
    return any(table[position] != table[position ^ step] for position in range(len(table)))


def _enable_path(subckt, components, values, output, floating, enables):
    cell = subckt.name
    component = next(component for component in components if component.output == output)
    driver = {component.output: component for component in components}
    devices = {device.name: device for device in subckt.devices}
    disabled = [position for position, value in enumerate(floating) if value]
    rails = (subckt.supplies["power"], subckt.supplies["ground"])

    def is_on(device, position):
        if device.gate in rails:
            level = device.gate == rails[0]
        else:
            level = bool(values[device.gate][position])
        return level == (device.kind == "nmos")

    blocking = [name for name in component.devices if not any(is_on(devices[name], position) for position in disabled)]
    path_devices, path_nets, path_inputs = list(blocking), [], []
    pending = [devices[name].gate for name in blocking]
    while pending:
        net = pending.pop(0)
        if net in rails or net in path_nets or net in path_inputs:
            continue
        if net in driver:
            path_nets.append(net)
            path_devices += [name for name in driver[net].devices if name not in path_devices]
            pending += driver[net].gates
        else:
            path_inputs.append(net)

    missing = [name for name in enables if name not in path_inputs]
    if missing:
        raise LogicError(f"{cell}: the high impedance of {output} depends on {', '.join(missing)}, which reaches none of its blocking devices")
    order = {name: index for index, name in enumerate(devices)}
    return {
        "inputs": [name for name in values if name in path_inputs],
        "devices": sorted(path_devices, key=order.get),
        "nets": path_nets,
    }


def _output_stage(subckt, output):
    """Wn and Wp of the stage that drives output: the devices on the output node that share one gate net
    add up, as the fingers of one transistor that a kit draws as several devices, and the gate net with
    the largest sum stands for the stage."""
    widest = {}
    for kind, label in (("nmos", "nMOS"), ("pmos", "pMOS")):
        sums = {}
        for device in subckt.devices:
            if device.kind == kind and output in (device.drain, device.source):
                sums[device.gate] = sums.get(device.gate, 0.0) + device.size * device.m
        if not sums:
            raise LogicError(f"{subckt.name}: output {output} has no {label} on its node")
        widest[kind] = round(max(sums.values()), 6)
    return {"size_n": widest["nmos"], "size_p": widest["pmos"], "size": round(widest["nmos"] + widest["pmos"], 6)}


def _device_entry(device):
    return {
        "name": device.name,
        "model": device.model,
        "type": device.kind,
        "drain": device.drain,
        "gate": device.gate,
        "source": device.source,
        "bulk": device.bulk,
        "w_um": device.w_um,
        "size": device.size,
        "l_um": device.l_um,
        "ng": device.ng,
        "m": device.m,
    }


# LIBERTY STRINGS

def liberty_function(names, table, what):
    # table holds 0, 1 or None for a don't care
    vectors = list(itertools.product((0, 1), repeat=len(names)))
    ones = [list(vector) for vector, value in zip(vectors, table) if value == 1]
    zeros = [list(vector) for vector, value in zip(vectors, table) if value == 0]
    cares = [list(vector) for vector, value in zip(vectors, table) if value is None]
    if not zeros:
        text = "1"
    elif not ones:
        text = "0"
    else:
        symbols = [Symbol(name) for name in names]
        candidates = [
            render(SOPform(symbols, ones, cares), names),
            render(POSform(symbols, ones, cares), names),
            _negate(render(POSform(symbols, zeros, cares), names)),
            _negate(render(SOPform(symbols, zeros, cares), names)),
        ]
        text = min(candidates, key=lambda candidate: (len(re.findall(r"\w+", candidate)), candidate.count("!"), len(candidate)))

    tree = parse_expression(text)
    for vector, value in zip(vectors, table):
        if value is not None and evaluate(tree, dict(zip(names, vector))) != value:
            raise LogicError(f"{what}: '{text}' gives {1 - value} for {_vector_text(names, vector)}, the network gives {value}")
    return text


def render(expression, names):
    rank = {name: index for index, name in enumerate(names)}
    if expression is true:
        return "1"
    if expression is false:
        return "0"
    if isinstance(expression, Symbol):
        return expression.name
    if isinstance(expression, Not):
        inner = expression.args[0]
        text = render(inner, names)
        return "!" + (text if isinstance(inner, Symbol) else f"({text})")
    if isinstance(expression, (And, Or)):
        def key(argument):
            found = sorted(rank.get(symbol.name, len(rank)) for symbol in argument.free_symbols)
            return found, render(argument, names).count("!"), str(argument)

        parts = []
        for argument in sorted(expression.args, key=key):
            text = render(argument, names)
            parts.append(f"({text})" if isinstance(argument, (And, Or)) else text)
        return ("*" if isinstance(expression, And) else "+").join(parts)
    raise LogicError(f"cannot write {expression} in Liberty syntax")


def _negate(text):
    if re.fullmatch(r"\w+", text):
        return "!" + text
    if re.fullmatch(r"!\w+", text):
        return text[1:]
    return f"!({text})"


# EXPRESSIONS

TOKENS = re.compile(r"\s*([A-Za-z_][\w\[\]]*|[01]|[!'*&+|^()])")


def parse_expression(text):
    tokens, position = [], 0
    text = str(text)
    while position < len(text):
        if text[position:].strip() == "":
            break
        match = TOKENS.match(text, position)
        if not match:
            raise LogicError(f"cannot parse '{text}' at '{text[position:].strip()}'")
        tokens.append(match.group(1))
        position = match.end()
    if not tokens:
        raise LogicError("empty Boolean expression")

    state = {"index": 0}

    def peek():
        return tokens[state["index"]] if state["index"] < len(tokens) else None

    def take():
        token = peek()
        state["index"] += 1
        return token

    def operand_starts(token):
        return token is not None and (token in "!(" or re.match(r"\w", token) is not None)

    # Liberty precedence is inversion, then xor, then and, then or.
    def parse_or():
        terms = [parse_and()]
        while peek() in ("+", "|"):
            take()
            terms.append(parse_and())
        return terms[0] if len(terms) == 1 else ("or", terms)

    def parse_and():
        terms = [parse_xor()]
        while peek() in ("*", "&") or operand_starts(peek()):
            if peek() in ("*", "&"):
                take()
            terms.append(parse_xor())
        return terms[0] if len(terms) == 1 else ("and", terms)

    def parse_xor():
        terms = [parse_unary()]
        while peek() == "^":
            take()
            terms.append(parse_unary())
        return terms[0] if len(terms) == 1 else ("xor", terms)

    def parse_unary():
        if peek() == "!":
            take()
            return ("not", parse_unary())
        node = parse_atom()
        while peek() == "'":
            take()
            node = ("not", node)
        return node

    def parse_atom():
        token = take()
        if token == "(":
            node = parse_or()
            if take() != ")":
                raise LogicError(f"unbalanced parentheses in '{text}'")
            return node
        if token in ("0", "1"):
            return ("const", int(token))
        if token is not None and re.match(r"[A-Za-z_]", token):
            return ("var", token)
        raise LogicError(f"cannot parse '{text}', unexpected {token or 'end'}")

    tree = parse_or()
    if peek() is not None:
        raise LogicError(f"cannot parse '{text}', unexpected {peek()}")
    return tree


def evaluate(expression, values):
    tree = parse_expression(expression) if isinstance(expression, str) else expression
    kind, body = tree
    if kind == "const":
        return body
    if kind == "var":
        if body not in values:
            raise LogicError(f"no value for {body}")
        return int(values[body])
    if kind == "not":
        return 1 - evaluate(body, values)
    results = [evaluate(node, values) for node in body]
    if kind == "and":
        return int(all(results))
    if kind == "or":
        return int(any(results))
    return sum(results) % 2


# FILES

def write_logic(path, data):
    write_checked(path, data, check_logic, "logic data")


def read_logic(path):
    return read_checked(path, check_logic, LogicError)


def check_logic(data, source):
    if not isinstance(data, dict):
        raise LogicError(f"{source}: expected a JSON object")
    where = f"{source} ({data.get('cell', 'no cell')})"
    for key, kind in KEYS.items():
        if key not in data:
            raise LogicError(f"{where}: key '{key}' is missing")
        if not isinstance(data[key], kind):
            raise LogicError(f"{where}: '{key}' is not a {kind.__name__}")

    inputs, outputs = data["inputs"], data["outputs"]
    strays = [name for name in inputs + outputs if name not in data["ports"]]
    if strays:
        raise LogicError(f"{where}: {', '.join(map(str, strays))} not among the ports")
    if len(inputs) > MAX_INPUTS:
        raise LogicError(f"{where}: {len(inputs)} inputs, more than {MAX_INPUTS}")
    for key in ("functions", "three_state", "enable_path", "output_stage", "truth_table"):
        absent = [output for output in outputs if output not in data[key]]
        if absent:
            raise LogicError(f"{where}: '{key}' has no entry for {', '.join(absent)}")

    for output in outputs:
        table = data["truth_table"][output]
        if not isinstance(table, list) or len(table) != 2 ** len(inputs):
            raise LogicError(f"{where}: truth table of {output} does not hold {2 ** len(inputs)} values")
        if any(value not in (0, 1, "Z") or isinstance(value, bool) for value in table):
            raise LogicError(f"{where}: truth table of {output} holds a value other than 0, 1 or Z")
        function = data["functions"][output]
        condition = data["three_state"][output]
        if not isinstance(function, str) or not (condition is None or isinstance(condition, str)):
            raise LogicError(f"{where}: function and three_state of {output} must be strings")
        for vector, value in zip(itertools.product((0, 1), repeat=len(inputs)), table):
            state = dict(zip(inputs, vector))
            try:
                floating = condition is not None and evaluate(condition, state) == 1
                agrees = floating == (value == "Z") and (floating or evaluate(function, state) == value)
            except LogicError as error:
                raise LogicError(f"{where}: function or three_state of {output}: {error}") from None
            if not agrees:
                strings = f"function '{function}'" + (f" or three_state '{condition}'" if condition else "")
                raise LogicError(f"{where}: {strings} of {output} disagrees with the truth table at {_vector_text(inputs, vector)}")
        stage = data["output_stage"][output]
        if not isinstance(stage, dict) or any(not isinstance(stage.get(key), (int, float)) for key in ("size_n", "size_p", "size")):
            raise LogicError(f"{where}: output_stage of {output} needs size_n, size_p and size")

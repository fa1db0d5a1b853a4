import itertools

from gale.jsonfile import read_checked, write_checked
from gale.logic import LogicError, check_logic, evaluate

SENSES = ("positive_unate", "negative_unate", "non_unate")
TYPES = ("combinational", "three_state_enable", "three_state_disable")
EDGES = ("cell_rise", "cell_fall")


class ArcError(Exception):
    pass


def discover(logic):
    try:
        check_logic(logic, "logic data")
    except LogicError as error:
        raise ArcError(str(error)) from None
    cell = logic["cell"]
    inputs = logic["inputs"]
    vectors = list(itertools.product((0, 1), repeat=len(inputs)))

    arcs = []
    for output in logic["outputs"]:
        table = logic["truth_table"][output]
        floating = _floating(cell, output, logic["three_state"][output], inputs, vectors, table)
        found = []
        for name in inputs:
            sides = [other for other in inputs if other != name]
            data, toggles = [], []
            for side in itertools.product((0, 1), repeat=len(sides)):
                setting = dict(zip(sides, side))
                low = vectors.index(tuple({**setting, name: 0}[other] for other in inputs))
                high = vectors.index(tuple({**setting, name: 1}[other] for other in inputs))
                if not floating[low] and not floating[high]:
                    if table[low] != table[high]:
                        sense = "positive_unate" if table[high] == 1 else "negative_unate"
                        data.append(_vector(setting, sense))
                elif floating[low] != floating[high]:
                    # The enabled data value names the vector, so each three-state vector has one output edge per group.
                    value = table[high] if floating[low] else table[low]
                    toggles.append((setting, value, "fall" if floating[low] else "rise"))

            if data:
                found.append(_arc(output, name, "combinational", data))
            if toggles:
                found.append(_arc(output, name, "three_state_enable", [_enable(setting, value, edge) for setting, value, edge in toggles]))
                found.append(_arc(output, name, "three_state_disable", [_disable(setting, value, edge) for setting, value, edge in toggles]))
        if not found:
            raise ArcError(f"{cell}: output {output} depends on no input")
        arcs += found

    idle = [name for name in inputs if not any(arc["input"] == name for arc in arcs)]
    if idle:
        raise ArcError(f"{cell}: input {', '.join(idle)} sensitises no arc")
    return {"cell": cell, "arcs": arcs}


def vector_count(arcs):
    return len({(arc["output"], arc["input"], tuple(sorted(vector["side"].items()))) for arc in arcs["arcs"] for vector in arc["vectors"]})


def combinational_vectors(arcs):
    """(input, vector number, sense) of every combinational vector, in the order of the arcs."""
    return [(arc["input"], number, vector["sense"]) for arc in arcs["arcs"] if arc["timing_type"] == "combinational"
            for number, vector in enumerate(arc["vectors"])]


def check_selection(arcs, chosen):
    """A subset of the combinational vectors, as (input, vector number) pairs, must name only vectors that
    exist and hold at least one vector for every input pin and for every sense of that pin."""
    cell = arcs["cell"]
    every = combinational_vectors(arcs)
    known = {(pin, number): sense for pin, number, sense in every}
    unknown = sorted(pair for pair in chosen if pair not in known)
    if unknown:
        raise ArcError(f"{cell}: no combinational vector {', '.join(f'{pin}/{number}' for pin, number in unknown)}")
    needed = {(pin, sense) for pin, _, sense in every}
    held = {(pin, known[pin, number]) for pin, number in chosen}
    missing = sorted(needed - held)
    if missing:
        raise ArcError(f"{cell}: the vector subset leaves {', '.join(f'{pin} {sense}' for pin, sense in missing)} "
                       f"without a vector")


def when_string(side):
    return "&".join(name if value else f"!{name}" for name, value in side.items()) or None


def sdf_condition(side):
    return "&&".join(f"{name}==1'b{value}" for name, value in side.items()) or None


# VECTORS

def _floating(cell, output, condition, inputs, vectors, table):
    if condition is None:
        return [False] * len(vectors)
    try:
        floating = [bool(evaluate(condition, dict(zip(inputs, vector)))) for vector in vectors]
    except LogicError as error:
        raise ArcError(f"{cell}: three_state '{condition}' of {output}: {error}") from None
    for vector, high_impedance, value in zip(vectors, floating, table):
        if high_impedance != (value == "Z"):
            setting = " ".join(f"{name}={bit}" for name, bit in zip(inputs, vector))
            raise ArcError(f"{cell}: three_state '{condition}' of {output} disagrees with the truth table at {setting}")
    return floating


def _vector(side, sense):
    return {"side": side, "sense": sense, "when": when_string(side), "sdf_cond": sdf_condition(side)}


def _enable(side, value, disabling_edge):
    return {
        "side": side,
        "sense": "negative_unate" if disabling_edge == "rise" else "positive_unate",
        "when": None,
        "sdf_cond": None,
        "input_edge": "fall" if disabling_edge == "rise" else "rise",
        "edge": "cell_rise" if value == 1 else "cell_fall",
        "output_from": "Z",
        "output_to": str(value),
    }


def _disable(side, value, disabling_edge):
    return {
        "side": side,
        "sense": "positive_unate" if disabling_edge == "rise" else "negative_unate",
        "when": None,
        "sdf_cond": None,
        "input_edge": disabling_edge,
        "edge": "cell_fall" if value == 1 else "cell_rise",
        "output_from": str(value),
        "output_to": "Z",
    }


def _arc(output, name, kind, vectors):
    senses = {vector["sense"] for vector in vectors}
    return {
        "output": output,
        "input": name,
        "timing_sense": senses.pop() if len(senses) == 1 else "non_unate",
        "timing_type": kind,
        "vectors": vectors,
    }


# FILES

def write_arcs(path, data):
    write_checked(path, data, check_arcs, "arc data")


def read_arcs(path):
    return read_checked(path, check_arcs, ArcError)


def check_arcs(data, source):
    if not isinstance(data, dict) or not isinstance(data.get("cell"), str) or not isinstance(data.get("arcs"), list):
        raise ArcError(f"{source}: expected an object with 'cell' and a list 'arcs'")
    where = f"{source} ({data['cell']})"
    if not data["arcs"]:
        raise ArcError(f"{where}: no arcs")

    for number, arc in enumerate(data["arcs"]):
        if not isinstance(arc, dict):
            raise ArcError(f"{where}: arc {number} is not an object")
        label = f"{where}: arc {number} ({arc.get('input')} to {arc.get('output')})"
        for key in ("output", "input", "timing_sense", "timing_type", "vectors"):
            if key not in arc:
                raise ArcError(f"{label}: key '{key}' is missing")
        if arc["timing_sense"] not in SENSES:
            raise ArcError(f"{label}: timing_sense {arc['timing_sense']!r} is not one of {', '.join(SENSES)}")
        if arc["timing_type"] not in TYPES:
            raise ArcError(f"{label}: timing_type {arc['timing_type']!r} is not one of {', '.join(TYPES)}")
        if not isinstance(arc["vectors"], list) or not arc["vectors"]:
            raise ArcError(f"{label}: no vectors")

        senses = set()
        for vector in arc["vectors"]:
            _check_vector(vector, arc["timing_type"], label)
            senses.add(vector["sense"])
        expected = senses.pop() if len(senses) == 1 else "non_unate"
        if arc["timing_sense"] != expected:
            raise ArcError(f"{label}: timing_sense {arc['timing_sense']} does not match its vectors ({expected})")


def _check_vector(vector, kind, label):
    if not isinstance(vector, dict):
        raise ArcError(f"{label}: a vector is not an object")
    for key in ("side", "sense", "when", "sdf_cond"):
        if key not in vector:
            raise ArcError(f"{label}: a vector has no '{key}'")
    side = vector["side"]
    if not isinstance(side, dict) or any(value not in (0, 1) or isinstance(value, bool) for value in side.values()):
        raise ArcError(f"{label}: side {side!r} is not a map of input to 0 or 1")
    if vector["sense"] not in SENSES[:2]:
        raise ArcError(f"{label}: vector sense {vector['sense']!r} is not positive_unate or negative_unate")

    if kind == "combinational":
        if vector["when"] != when_string(side) or vector["sdf_cond"] != sdf_condition(side):
            raise ArcError(f"{label}: when or sdf_cond of side {side} does not match it")
        if vector["when"] is not None and evaluate(vector["when"], side) != 1:
            raise ArcError(f"{label}: when '{vector['when']}' is false on its own side {side}")
        return

    if vector["when"] is not None or vector["sdf_cond"] is not None:
        raise ArcError(f"{label}: a {kind} vector carries a when string")
    for key, allowed in (("edge", EDGES), ("input_edge", ("rise", "fall")), ("output_from", ("0", "1", "Z")), ("output_to", ("0", "1", "Z"))):
        if vector.get(key) not in allowed:
            raise ArcError(f"{label}: vector {key} {vector.get(key)!r} is not one of {', '.join(allowed)}")
    if (vector["output_from"] == "Z") != (kind == "three_state_enable") or (vector["output_to"] == "Z") != (kind == "three_state_disable"):
        raise ArcError(f"{label}: output {vector['output_from']} to {vector['output_to']} does not fit {kind}")
    if (vector["sense"] == "positive_unate") != (vector["input_edge"] == "rise"):
        raise ArcError(f"{label}: sense {vector['sense']} does not fit input edge {vector['input_edge']}")
    rising = vector["output_to"] == "1" or vector["output_from"] == "0"
    if (vector["edge"] == "cell_rise") != rising:
        raise ArcError(f"{label}: output {vector['output_from']} to {vector['output_to']} is not a {vector['edge']} table")

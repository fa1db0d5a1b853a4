import itertools
from pathlib import Path

from gale import kit as kitmod
from gale.logic import LogicError, evaluate, parse_expression


class KitRefError(Exception):
    pass


def kit_library(kit, corner):
    """The kit's Liberty of the corner, as a list of parsed libraries where the kit ships its cells in
    several files."""
    from liberty.parser import parse_liberty

    libraries = []
    for path in kit.liberties(corner):
        if not path.exists():
            raise KitRefError(f"{path} is missing")
        try:
            libraries.append(parse_liberty(kitmod.liberty_text(path)))
        except Exception as error:
            raise KitRefError(f"{path.name}: cannot be parsed ({error})") from None
    return libraries


def liberty_label(kit, corner):
    names = [path.name.removesuffix(".gz").removesuffix(".lib") for path in kit.liberties(corner)]
    return " and ".join(names) if len(names) < 3 else ", ".join(names[:-1]) + " and " + names[-1]


def kit_cell(library, cell):
    libraries = library if isinstance(library, list) else [library]
    groups = [group for each in libraries for group in each.get_groups("cell") if str(group.args[0]).strip('"') == cell]
    if not groups:
        raise KitRefError(f"{cell} is not in the kit's Liberty")
    if len(groups) > 1:
        raise KitRefError(f"{cell} is in the kit's Liberty more than once")
    return groups[0]


def _text(value):
    return None if value is None else str(value).strip('"')


def kit_functions(library, cell):
    """function and three_state of every output pin of the kit's cell."""
    out = {}
    for pin in kit_cell(library, cell).get_groups("pin"):
        if _text(pin.get("direction")) != "output":
            continue
        out[str(pin.args[0]).strip('"')] = {"function": _text(pin.get("function")),
                                            "three_state": _text(pin.get("three_state"))}
    return out


# COMPARISON

def truth_differences(ours, theirs, inputs, label):
    """Vectors where two Boolean strings disagree, as text; [] when they are equal."""
    if ours is None and theirs is None:
        return []
    if ours is None or theirs is None:
        return [f"{label}: ours {ours!r}, kit {theirs!r}"]
    try:
        tree_ours, tree_theirs = parse_expression(ours), parse_expression(theirs)
    except LogicError as error:
        raise KitRefError(f"{label}: {error}") from None
    out = []
    for vector in itertools.product((0, 1), repeat=len(inputs)):
        values = dict(zip(inputs, vector))
        try:
            a, b = evaluate(tree_ours, values), evaluate(tree_theirs, values)
        except LogicError as error:
            raise KitRefError(f"{label}: {error}") from None
        if a != b:
            state = "&".join(("" if v else "!") + name for name, v in values.items())
            out.append(f"{label}: at {state} ours '{ours}' gives {a}, kit '{theirs}' gives {b}")
    return out


def compare_logic(logic, kit_pins):
    cell = logic["cell"]
    differences = []
    if set(kit_pins) != set(logic["outputs"]):
        differences.append(f"{cell}: outputs ours {logic['outputs']}, kit {sorted(kit_pins)}")
    for output in logic["outputs"]:
        if output not in kit_pins:
            continue
        for key, ours in (("function", logic["functions"][output]), ("three_state", logic["three_state"].get(output))):
            differences += truth_differences(ours, kit_pins[output][key], logic["inputs"], f"{cell} {output} {key}")
    return differences


def cell_text(value):
    """A function string as a Markdown table cell: its | would end the cell."""
    return str(value or "").replace("|", "\\|")


def left_out_lines(left_out):
    """The cells that the reader or arc discovery refused, each with its cause."""
    return ["", "## Cells left out", ""] + ([f"- {cause}" for cause in left_out] or ["none"])


def logic_report(rows, path, liberty="the kit's typ Liberty", left_out=()):
    lines = [f"# Cell functions against {liberty}", "",
             "| cell | output | ours | kit | three_state ours | three_state kit | differences |",
             "|---|---|---|---|---|---|---|"]
    total = 0
    for logic, kit_pins, differences in rows:
        total += len(differences)
        for output in logic["outputs"]:
            kit = kit_pins.get(output, {})
            lines.append(f"| {logic['cell']} | {output} | {cell_text(logic['functions'][output])} | "
                         f"{cell_text(kit.get('function'))} | {cell_text(logic['three_state'].get(output))} | "
                         f"{cell_text(kit.get('three_state'))} | "
                         f"{len([d for d in differences if f' {output} ' in d]) or 'none'} |")
    lines += ["", f"{total} differences."]
    for _, _, differences in rows:
        lines += [f"- {difference}" for difference in differences]
    lines += left_out_lines(left_out)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")
    return "\n".join(lines), total


# ARCS

def kit_timings(library, cell):
    out = []
    for pin in kit_cell(library, cell).get_groups("pin"):
        name = str(pin.args[0]).strip('"')
        for timing in pin.get_groups("timing"):
            tables = {group.group_name: group for group in timing.groups}
            out.append({
                "output": name,
                "input": _text(timing.get("related_pin")),
                "timing_type": _text(timing.get("timing_type")) or "combinational",
                "sense": _text(timing.get("timing_sense")),
                "when": _text(timing.get("when")),
                "tables": sorted(tables),
                "transition_equals_delay": _transition_equals_delay(tables),
            })
    return out


def _transition_equals_delay(tables):
    pairs = [("cell_rise", "rise_transition"), ("cell_fall", "fall_transition")]
    found = []
    for delay, transition in pairs:
        if delay in tables and transition in tables:
            a = tables[delay].get("values")
            b = tables[transition].get("values")
            found.append(str(a) == str(b))
    return bool(found) and all(found)


def _holds(when, side):
    if when is None:
        return True
    try:
        return bool(evaluate(parse_expression(when), side))
    except LogicError as error:
        raise KitRefError(f"when '{when}': {error}") from None


# Liberty's timing types of one output edge of a three-state arc, compared under the type of both edges
EDGE_TYPES = {f"three_state_{kind}_{edge}": f"three_state_{kind}" for kind in ("enable", "disable")
              for edge in ("rise", "fall")}


def compare_arcs(arcs, kit_groups, peer="the kit"):
    """Differences and oddities between GALE's timing groups and a peer's (the kit's by default), as two lists
    of text."""
    cell = arcs["cell"]
    differences, oddities = [], []
    ours = {}
    for arc in arcs["arcs"]:
        ours.setdefault((arc["output"], arc["input"], arc["timing_type"]), []).extend(arc["vectors"])
    theirs = {}
    for group in kit_groups:
        kind = EDGE_TYPES.get(group["timing_type"], group["timing_type"])
        theirs.setdefault((group["output"], group["input"], kind), []).append(group)

    for key in sorted(set(ours) | set(theirs)):
        output, pin, kind = key
        label = f"{cell} {pin}->{output} {kind}"
        vectors, groups = ours.get(key, []), theirs.get(key, [])
        if not groups:
            differences.append(f"{label}: GALE has {len(vectors)} groups, {peer} none")
            continue
        if not vectors:
            differences.append(f"{label}: {peer} has {len(groups)} groups, GALE none")
            continue
        default = [g for g in groups if g["when"] is None]
        conditional = [g for g in groups if g["when"] is not None]
        if default and conditional:
            oddities.append(f"{label}: {peer} writes a default group ({default[0]['sense']}) beside "
                            f"{len(conditional)} conditional groups")
        if len(default) > 1:
            oddities.append(f"{label}: {peer} writes {len(default)} groups without a when, "
                            f"{', '.join(str(g['sense']) for g in default)}")
        for group in groups:
            if group["timing_type"] in EDGE_TYPES:
                oddities.append(f"{label}: {peer} types a group {group['timing_type']}, whose tables are "
                                f"{' and '.join(group['tables']) or 'none'}")
        if kind == "three_state_disable":
            for group in groups:
                if "rise_transition" in group["tables"] or "fall_transition" in group["tables"]:
                    same = " equal to its delays" if group["transition_equals_delay"] else ""
                    oddities.append(f"{label}: {peer}'s disable group carries transition tables{same}")
        used = set()
        for vector in vectors:
            when = vector.get("when") or "no condition"
            match = [n for n, g in enumerate(conditional) if _holds(g["when"], vector["side"])]
            if len(match) > 1:
                oddities.append(f"{label}: conditions of {peer} {[conditional[n]['when'] for n in match]} overlap at {when}")
            if match:
                group = conditional[match[0]]
                used.add(match[0])
            elif default:
                # of several groups without a when, the one of the vector's own sense
                group = next((g for g in default if g["sense"] == vector["sense"]), default[0])
                if vector.get("when"):
                    differences.append(f"{label}: GALE when {when}, the group of {peer} for it has no when")
            else:
                differences.append(f"{label}: GALE group {when} has no group in {peer}")
                continue
            if group["sense"] is None:
                differences.append(f"{label}: {when} is {vector['sense']} in GALE, and {peer} states no "
                                   f"timing_sense (when {group['when'] or 'none'})")
            elif group["sense"] != vector["sense"]:
                differences.append(f"{label}: {when} is {vector['sense']} in GALE, {group['sense']} in {peer} "
                                   f"(when {group['when'] or 'none'})")
        for n, group in enumerate(conditional):
            if n not in used:
                differences.append(f"{label}: group of {peer} when {group['when']} matches no GALE vector")
    return differences, oddities


def arcs_report(rows, path, title="Timing groups against the kit's typ Liberty", peer="kit", intro=(), merges=None,
                left_out=()):
    lines = [f"# {title}", "", *intro, *([""] if intro else []),
             f"| cell | GALE groups | {peer} groups | differences | {peer} oddities |", "|---|---|---|---|---|"]
    for arcs, kit_groups, differences, oddities in rows:
        count = sum(len(arc["vectors"]) if arc["timing_type"] == "combinational" else 1 for arc in arcs["arcs"])
        lines.append(f"| {arcs['cell']} | {count} | {len(kit_groups)} | {len(differences)} | {len(oddities)} |")
    lines += ["", "## Differences", ""]
    lines += [f"- {d}" for row in rows for d in row[2]] or ["none"]
    lines += ["", f"## {peer[0].upper() + peer[1:]} oddities", ""]
    lines += [f"- {o}" for row in rows for o in row[3]] or ["none"]
    lines += left_out_lines(left_out)
    if merges is not None:
        lines += ["", "## Timing groups merged in the Liberty", ""] + (merges or ["none"])
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")
    return "\n".join(lines)

import csv
from pathlib import Path

import numpy as np

CLASSES = ["negative_unate", "positive_unate", "non_unate", "three_state_enable", "three_state_disable"]
GROUPS = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "slew", "fall_transition": "slew"}


class HistogramError(Exception):
    pass


def arc_class(arc, vector_sense):
    """Histogram class of one timing group: the unate groups of a non_unate arc keep the arc's class."""
    if arc["timing_type"] != "combinational":
        return arc["timing_type"]
    return "non_unate" if arc["timing_sense"] == "non_unate" else vector_sense


def class_table(arcs, merges=()):
    """(input, output, when or '') -> class, for every timing group of a cell's arcs file, and for each group
    that the Liberty step merged (merges as its report lists them), under the OR of its when strings."""
    table = {}
    for arc in arcs["arcs"]:
        if arc["timing_type"] == "combinational":
            for vector in arc["vectors"]:
                table[(arc["input"], arc["output"], arc["timing_type"], vector["when"] or "")] = \
                    arc_class(arc, vector["sense"])
        else:
            table[(arc["input"], arc["output"], arc["timing_type"], "")] = arc_class(arc, arc["timing_sense"])
    for merge in merges:
        arc = next((arc for arc in arcs["arcs"] if (arc["input"], arc["output"], arc["timing_type"]) ==
                    (merge["input"], merge["output"], "combinational")), None)
        if arc is None or not all(0 <= number < len(arc["vectors"]) for number in merge["vectors"]):
            raise HistogramError(f"{arcs['cell']}: the merge of {merge['input']}->{merge['output']} vectors "
                                 f"{merge['vectors']} names no vectors of its arcs")
        found = {arc_class(arc, arc["vectors"][number]["sense"]) for number in merge["vectors"]}
        if len(found) != 1:
            raise HistogramError(f"{arcs['cell']}: the merged vectors {merge['vectors']} of {merge['input']} are of "
                                 f"classes {', '.join(sorted(found))}")
        table[(merge["input"], merge["output"], "combinational", merge["when"])] = found.pop()
    return table


def kit_errors(path, classes):
    """Relative errors in % of our tables against the kit's, from signoff's reference csv."""
    path = Path(path)
    if not path.exists():
        raise HistogramError(f"{path} is missing")
    out = []
    with path.open() as handle:
        reader = csv.DictReader(handle)
        need = {"cell", "arc", "timing_type", "table", "own_ps", "kit_ps"}
        if not reader.fieldnames or not need <= set(reader.fieldnames):
            raise HistogramError(f"{path}: columns {reader.fieldnames} lack {sorted(need)}")
        for number, row in enumerate(reader, start=2):
            arc, _, when = row["arc"].partition("@")
            pin, _, output = arc.partition("-")
            key = (row["cell"], pin, output, row["timing_type"], when)
            if key not in classes:
                raise HistogramError(f"{path}:{number}: no GALE group for {row['cell']} {row['arc']}")
            if row["table"] not in GROUPS:
                raise HistogramError(f"{path}:{number}: unknown table {row['table']}")
            try:
                own, kit = float(row["own_ps"]), float(row["kit_ps"])
            except ValueError:
                raise HistogramError(f"{path}:{number}: garbled values") from None
            if kit == 0:
                continue
            out.append((classes[key], GROUPS[row["table"]], 100 * (own - kit) / abs(kit)))
    if not out:
        raise HistogramError(f"{path} holds no errors")
    return out


def summary(errors):
    """(class, delay or slew) -> (entries, median of |error|, worst |error|)."""
    table = {}
    for name in CLASSES:
        for group in ("delay", "slew"):
            values = np.abs([e for c, g, e in errors if c == name and g == group])
            table[(name, group)] = (len(values), float(np.median(values)), float(values.max())) if len(values) else None
    return table


def plot(errors, title, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(len(CLASSES), 2, figsize=(9, 2.2 * len(CLASSES)), squeeze=False)
    for row, name in enumerate(CLASSES):
        for column, group in enumerate(("delay", "slew")):
            values = [e for c, g, e in errors if c == name and g == group]
            axis = axes[row][column]
            if values:
                axis.hist(values, bins=30, color="tab:blue")
            else:
                axis.text(0.5, 0.5, "none in the library", ha="center", va="center", transform=axis.transAxes)
            axis.set_title(f"{name} {group} ({len(values)})", fontsize=9)
            axis.set_xlabel("error %", fontsize=8)
    figure.suptitle(title)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=80)
    plt.close(figure)


def table_text(title, table):
    lines = [f"### {title}", "", "| class | delay: entries, median, worst | slew: entries, median, worst |",
             "|---|---|---|"]
    for name in CLASSES:
        cells = []
        for group in ("delay", "slew"):
            value = table[(name, group)]
            cells.append(f"{value[0]}, {value[1]:.2f} %, {value[2]:.2f} %" if value else "none")
        lines.append(f"| {name} | {cells[0]} | {cells[1]} |")
    return "\n".join(lines)

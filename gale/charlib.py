import re
import subprocess
import time
from pathlib import Path

from gale import kit as kitmod
from gale import kitref

# CharLib runs in a virtual environment of its own, because it pins numpy below 2.
VENV = Path(".venv-charlib")
RUNNER = Path("peers/charlib_run.py")
LIBRARY = "charlib_sg13g2"
# One point is enough for arcs, senses and when strings. CharLib's slew is the whole ramp, 0 to 100 %.
SLEWS = [0.1 / 0.6]
LOADS = [0.01]
HASH_SEED = "0"


class CharlibError(Exception):
    pass


def verilog_function(text):
    """A Liberty function string in the operators that CharLib parses (! & | ^)."""
    if re.search(r"[^\w\s!()*+^&|]", text):
        raise CharlibError(f"function '{text}' holds an operator that CharLib does not read")
    return re.sub(r"\s+", "", text).replace("*", "&").replace("+", "|")


def cell_netlist(kit, cell):
    """The kit's subcircuit of one cell alone. CharLib finds a cell by a substring of its .subckt line, which
    sg13g2_inv_1 shares with sg13g2_inv_16 in the kit's netlist."""
    text = kit.netlist.read_text()
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise CharlibError(f"{cell}: no .subckt in {kit.netlist}")
    return match.group(0) + "\n"


def write_config(kit, corner, header, cells, folder, slews=SLEWS, loads=LOADS):
    """lib.yml for CharLib with the kit's function strings, one netlist a cell, and the kit's .spiceinit."""
    library = kitref.kit_library(kit, corner)
    folder = Path(folder)
    (folder / "netlists").mkdir(parents=True, exist_ok=True)
    # libngspice takes as many OpenMP threads as there are cores unless told, and on two cores two CharLib
    # runs of two threads each spun for minutes where one thread each takes 25 s
    (folder / ".spiceinit").write_text(kit.startup.read_text() + "\nset num_threads=1\n")
    models, section = kit.model_library(corner)
    lines = ["settings:", f"  lib_name: {LIBRARY}", "  simulator: ngspice-shared", "  multithreaded: false",
             f"  results_dir: {(folder / 'results').resolve()}",
             "  units: {voltage: V, capacitive_load: pF, time: ns}",
             "  named_nodes:", f"    vdd: {{name: {kit.supplies['power']}, voltage: {header['voltage']}}}",
             f"    vss: {{name: {kit.supplies['ground']}, voltage: 0}}",
             "  logic_thresholds:",
             f"    low: {header['slew_lower_threshold_pct_rise'] / 100}",
             f"    high: {header['slew_upper_threshold_pct_rise'] / 100}",
             f"    high_to_low: {header['output_threshold_pct_fall'] / 100}",
             f"    low_to_high: {header['output_threshold_pct_rise'] / 100}",
             f"  temperature: {header['temperature']}",
             "  cell_defaults:", f"    models: [\"{models} {section}\"]",
             f"    slews: {list(slews)}", f"    loads: {list(loads)}", "    plots: none",
             "cells:"]
    for cell in cells:
        pins = kitref.kit_functions(library, cell)
        subckt = cell_netlist(kit, cell)
        (folder / "netlists" / f"{cell}.spice").write_text(subckt)
        ports = subckt.split("\n")[0].split()[2:]
        inputs = [p for p in ports if p not in pins and p not in kit.supplies.values()]
        functions = [f"{pin}={verilog_function(value['function'])}" for pin, value in pins.items()]
        lines += [f"  {cell}:", f"    netlist: {(folder / 'netlists' / f'{cell}.spice').resolve()}",
                  f"    inputs: [{', '.join(inputs)}]", f"    outputs: [{', '.join(pins)}]",
                  f"    functions: [{', '.join(functions)}]", f"    area: {kitmod.cell_area(kit, cell)}"]
    (folder / "lib.yml").write_text("\n".join(lines) + "\n")
    return folder / "results" / f"{LIBRARY}.lib"


def run(folder, kit):
    """CharLib on the configuration in folder, one process; returns its Liberty text and the seconds it took."""
    python = VENV / "bin" / "python"
    if not python.exists():
        raise CharlibError(f"{python} is missing; make charlib sets it up")
    folder = Path(folder)
    result = folder / "results" / f"{LIBRARY}.lib"
    if result.exists():
        result.unlink()
    # CharLib takes a function's operands from a Python set, so their order, and with it the pins that the
    # stored test vectors of OAI21 land on, follows the hash seed: with seeds 2 and 3 it drives o21ai_1's A2
    # with A1 = 1 and B1 = 0, where Y cannot switch, and stops. The seed is fixed.
    env = dict(kitmod.ngspice_env(kit), MPLBACKEND="Agg", PYTHONHASHSEED=HASH_SEED)
    start = time.perf_counter()
    # libngspice reads .spiceinit from the working folder, which loads the kit's OSDI models
    proc = subprocess.run([str(python.absolute()), str(RUNNER.resolve()), "run", "."], cwd=folder, env=env,
                          capture_output=True, text=True, check=False)
    seconds = time.perf_counter() - start
    (folder / "charlib.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0 or not result.exists():
        tail = (proc.stdout + proc.stderr).strip().splitlines()[-1:] or ["no output"]
        raise CharlibError(f"CharLib exited with {proc.returncode}: {tail[0]}; see {folder / 'charlib.log'}")
    return result.read_text(), seconds


def groups(text, cell):
    """Timing groups of one cell of CharLib's Liberty, as kitref.kit_timings gives the kit's."""
    from liberty.parser import parse_liberty

    library = parse_liberty(text)
    names = {str(group.args[0]).strip('"').lower(): str(group.args[0]).strip('"')
             for group in library.get_groups("cell")}
    if cell.lower() not in names:
        raise CharlibError(f"CharLib's library has no cell {cell}")
    return kitref.kit_timings(library, names[cell.lower()])


SHARED = [(0, 0), (2, 2), (4, 4)]      # positions in the slew and load lists where delays are compared


def shared_points(text, cell, rows, slews, loads):
    """Report rows of CharLib's delays against GALE's at SHARED points, for the arcs that have one side
    state, where both tools time the same vector."""
    from liberty.parser import parse_liberty

    library = parse_liberty(text)
    found = [group for group in library.get_groups("cell") if str(group.args[0]).strip('"').lower() == cell.lower()]
    if not found:
        raise CharlibError(f"CharLib's library has no cell {cell}")
    lines = []
    for pin in found[0].get_groups("pin"):
        for timing in pin.get_groups("timing"):
            related = str(timing.get("related_pin")).strip('"')
            ours = [row for row in rows if row["input"] == related]
            if {row["vector"] for row in ours} != {0}:
                continue
            for table in ("cell_rise", "cell_fall"):
                group = timing.get_groups(table)[0]
                values = group.get_array("values")
                if values.shape != (len(slews), len(loads)):
                    raise CharlibError(f"CharLib's {table} of {cell} {related} has shape {values.shape}")
                for i, j in SHARED:
                    mine = next(row for row in ours if abs(row["slew"] - slews[i]) < 1e-9
                                and abs(row["cap"] - loads[j]) < 1e-6 * loads[j])
                    theirs, gale = 1e3 * values[i, j], 1e3 * mine[table]
                    lines.append(f"| {related}->{str(pin.args[0]).strip(chr(34))} | {mine['when'] or 'none'} | {table} | "
                                 f"{slews[i]} | {loads[j]} | {theirs:.2f} | {gale:.2f} | "
                                 f"{100 * (theirs - gale) / gale:+.2f} % |")
    if not lines:
        raise CharlibError(f"{cell} has no arc with one side state to compare")
    return lines

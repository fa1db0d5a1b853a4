import csv
import hashlib
import io
import os
import math
import numbers
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from gale import kit as kitmod
from gale import netlist as netmod

DECKS = Path(__file__).resolve().parent.parent / "decks"

# The talk's 16 slews from 0.02 to 1.2 ns, with three more below 0.1 ns, where output slew at light load
# bends too sharply for the 0.08 ns step.
SLEWS = sorted([round(0.02 + 0.08 * k, 4) for k in range(15)] + [1.2] + [0.03, 0.045, 0.065])     # ns
# Another kit keeps this pattern over the index_1 range of its own tables (finding E2): every slew of a
# bench, a tile bound or an unseen point is stretched from the first release's span to the kit's.
FIRST_SPAN = (0.02, 1.2)
# Load ratios 10^(k/6) from 1 to 100, the talk's 13 values. The active load takes twice as many: its
# output slew bends where the load inverters switch inside the output edge (near h = 15 for inv_1), which
# is not log-convex, so regions must be narrower there than 13 points allow.
# Below h = 1 both axes go on in the same steps down to the first step at or below the cell's lightest
# load (ratio_axis).
RATIOS = [10 ** (k / 6) for k in range(13)]
ACTIVE_RATIOS = [10 ** (k / 12) for k in range(25)]
STEPS_PER_DECADE = {"capacitor": 6, "active": 12, "active_fo1": 12}
# The time step is capped at the previous point's output slew over the step divisor (at the first load of a
# slew, the faster of the input ramp and the first output slew of the slew before), within STEP_FLOOR_PS and
# the step cap. A fixed 10 ps cap was off by up to 6 % on 16 ps edges. STEP is the sweep's (divisor, cap in
# ps) and FINE_STEP the reference five times finer that the step check and make bench compare it with. A cap
# of 50 ps rather than 10 ps took 1.3 to 1.7 times less time at 0.27 to 0.30 % against FINE_STEP, within the
# 0.5 % share (inv_1, xnor2_1 and a221oi_1, four slews by 13 loads).
STEP = (20, 50)
FINE_STEP = (100, 10)
# The disable bench has no output edge to set its cap, only the input ramp. A 10 ps cap was off by up to
# 1.8 % in delay and 8.5 % in turn-off time from a 0.2 ps cap over the training slews (ebufn_2), and a 1 ps
# cap by 0.28 % at worst. DISABLE_FINE_STEP is the reference five times finer that the disable step check
# compares it with, at DISABLE_STEP_SLEWS.
DISABLE_STEP = (20, 1)
DISABLE_FINE_STEP = (100, 0.2)
DISABLE_STEP_SLEWS = (0.02, 0.065, 0.26)
# The disable delay of ebufn_2 rises by 4 ps to a peak near 0.037 ns and falls again by 0.07 ns (finding
# B7), between the 0.03 and 0.045 ns training slews. Its bench is flat in load and cheap, so it trains on
# the sweep's slews and every 5 ps of slew from 0.02 to 0.1 ns, with one more at 0.14 ns.
DISABLE_SLEWS = sorted(set(SLEWS) | {round(0.02 + 0.005 * k, 4) for k in range(17)} | {0.14})
STEP_FLOOR_PS = 0.2
CONFIRM_SLEW = 0.1
CONFIRM_RATIO = 4.0
CONFIRM_RAIL_SHARE = 0.10
PIN_FANOUT = 4
PIN_SLEW = 0.1          # ns, the charge decks' input slew over the first release's span
DRIVER = "inverter"        # the kit's mapping cell that drives a pin to find its delay-equivalent capacitance
# One pin's rise and fall capacitance are found again through another driver and must agree within
# SECOND_DRIVER_SHARE, which a factor of 2 and a swapped edge (inv_1 A: 3.5 % apart) both miss. The value
# moves with the driver's edge: through nand2_1 inv_1 A came within 0.5 %, through a221oi_1, whose
# three-high pull-up makes a slower rise at the pin, its fall capacitance came out 1.7 % higher.
SECOND_DRIVER = {"cell": "inverter", "driver": "nand2"}     # mapping cells of the kit; the pin is the inverter's input
SECOND_DRIVER_SHARE = 0.01
EQUIVALENT_RANGE = (0.3, 1.3)     # reference capacitors, as shares of the pin's charge over swing
EQUIVALENT_STEPS = 11
# c_in is found again as the charge that a step through CIN_STEP_RESISTOR delivers to inv_1 A. The charge
# between two settled states does not depend on the edge, and the step came 0.35 % above the ramp (0.55 %
# rising, 0.15 % falling). The gap is the ramp deck's 10 ps step cap, because with a 1 ps cap the two came
# within 0.04 %. A factor of 2 and a 2-to-3 change both miss CIN_STEP_SHARE by far.
CIN_STEP_RESISTOR = 10e3
CIN_STEP_SHARE = 0.01

# Every input ramp starts at RAMP_START. A transient stops at the output's last slew threshold (ngspice's
# autostop), so its stop time, STOP_BOUND times the previous point's larger of delay and slew after the
# ramp's end (FIRST_WINDOW before the first point of a vector), is only a bound. A crossing past it fails.
RAMP_START = 0.1e-9
STOP_BOUND = 10
FIRST_WINDOW = 1e-9

LOAD_KINDS = ("capacitor", "active", "active_fo1")
# Each load inverter of an active load drives this many times its own input capacitance. The plan's active
# load has a fanout of four. The driver's output slew depends on it, because a receiver that switches faster
# sends more Miller charge back while the driver's edge is still under way: sg13g2_nor2_1 driving an inv_1
# with m = 3 from a 0.1 ns input gave a 20-80 % slew of 0.099 ns with a fanout of four on the inv_1, 0.116 ns
# with two and 0.137 ns with one, and the same 50 % delay within 1 ps (tests/cases/receiver_fanout.sp,
# finding B18). GALE's own propagation therefore has a second active load, active_fo1, and takes each net
# between the two by the fanout of its receivers.
RECEIVER_FANOUT = {"active": 4, "active_fo1": 1}
ACTIVE_KINDS = tuple(RECEIVER_FANOUT)
# The load kinds of the first release's Miller study
MILLER_KINDS = ("capacitor", "active")

QUANTITIES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
# A disabled output makes no edge of its own. Its transition tables carry the driver's turn-off time, the
# time for the hold current to fall from 80 to 20 % of its enabled value, because OpenSTA warns of a
# disable group without them.
QUANTITIES_OF = {kind: QUANTITIES for kind in ("combinational", "three_state_enable", "three_state_disable")}

RESULT_FIELDS = ["output", "input", "timing_type", "vector", "when", "sense", "load", "slew", "ratio", "cap",
                 "cell_rise", "rise_transition", "cell_fall", "fall_transition"]


class BenchError(Exception):
    pass


def stretch(value, span):
    """The slew at the same fraction of span as value is of FIRST_SPAN; FIRST_SPAN maps to itself."""
    span = tuple(float(v) for v in span)
    if span == FIRST_SPAN:
        return value
    low, high = span
    return low + (value - FIRST_SPAN[0]) * (high - low) / (FIRST_SPAN[1] - FIRST_SPAN[0])


def time_scale(span):
    """How far the step caps and floors shrink for a kit whose slew span is narrower than the first release's.
    A wider span keeps the first release's, which the step checks hold within their share."""
    low, high = (float(v) for v in span)
    return min(1.0, (high - low) / (FIRST_SPAN[1] - FIRST_SPAN[0]))


def kit_slews(span, slews=SLEWS):
    return [stretch(value, span) for value in slews]


def ramp_share(header):
    """The share of the swing between the slew thresholds, so a ramp lasts the slew over it."""
    rise = header["slew_upper_threshold_pct_rise"] - header["slew_lower_threshold_pct_rise"]
    fall = header["slew_upper_threshold_pct_fall"] - header["slew_lower_threshold_pct_fall"]
    if rise != fall or not 0 < rise < 100:
        raise BenchError(f"slew thresholds span {rise} % rising and {fall} % falling, one share of the swing is needed")
    return rise / 100


def ratio_axis(load, lightest=1.0):
    """Training load ratios of a load kind from the first step at or below the lightest load to 100."""
    if load not in STEPS_PER_DECADE:
        raise BenchError(f"load kind '{load}' is not one of {', '.join(LOAD_KINDS)}")
    if not 0 < lightest <= 1:
        raise BenchError(f"lightest load ratio {lightest!r} is not in (0, 1]")
    steps = STEPS_PER_DECADE[load]
    first = math.floor(steps * math.log10(lightest) + 1e-9)
    return [10 ** (k / steps) for k in range(first, 2 * steps + 1)]


# DECK TEMPLATES

def _repeat(text, name, entries, values, template):
    """Repeat the block between *NAME BEGIN and *NAME END once for each entry; entries may nest *POINT."""
    begin, end = f"*{name} BEGIN\n", f"*{name} END\n"
    if begin not in text:
        return text
    head, rest = text.split(begin, 1)
    block, tail = rest.split(end, 1)
    if not entries:
        raise BenchError(f"{template}: no {name.lower()}s to render")
    parts = []
    for entry in entries:
        merged = {**values, **entry}
        inner = _repeat(block, "POINT", entry.get("points", ()), merged, template) if name == "VECTOR" else block
        parts.append(_fill(inner, merged))
    return head + "".join(parts) + tail


def render(template, values, vectors=()):
    text = (DECKS / template).read_text()
    text = _repeat(text, "VECTOR", vectors, values, template)
    text = _fill(text, values)
    left = re.findall(r"\{\{(\w+)\}\}", text)
    if left:
        raise BenchError(f"{template}: no value for {', '.join(sorted(set(left)))}")
    return text


def _fill(text, values):
    return re.sub(r"\{\{(\w+)\}\}", lambda m: str(values[m.group(1)]) if m.group(1) in values else m.group(0), text)


def deck_number(value):
    return repr(float(value))


def common_values(kit, corner, header, logic):
    """Values that every deck takes. Its supplies name the level as the deck parameter vdd; a deck without
    that parameter takes fixed_supplies."""
    ports = logic["ports"]
    inputs = logic["inputs"]
    share = repr(ramp_share(header))
    return {
        "ramp_share": share,
        "cell": logic["cell"],
        "corner": corner,
        "models": kit.model_lines(corner),
        "supplies": kit.supply_lines("{vdd}"),
        "netlist": str(netmod.simulated_netlist(kit)),
        "temp": deck_number(header["temperature"]),
        "vdd": deck_number(header["voltage"]),
        "ports": " ".join(ports),
        "levels": " ".join(f"lo_{pin}=0 hi_{pin}=0" for pin in inputs),
        "sources": "\n".join(
            f"VP_{pin} {pin} 0 PWL(0 {{lo_{pin}}} {{t1}} {{lo_{pin}}} {{t1+slew/{share}}} {{hi_{pin}}} "
            f"{{t2}} {{hi_{pin}}} {{t2+slew/{share}}} {{lo_{pin}}})"
            for pin in inputs),
        "saves": " ".join(f"v({pin})" for pin in inputs + logic["outputs"]),
    }


def level_alters(logic, header, switching, side, first="rise"):
    """alterparam lines for the input levels; the switching pin makes its `first` edge at t1."""
    vdd = header["voltage"]
    lines = []
    for pin in logic["inputs"]:
        if pin == switching:
            low, high = (0.0, vdd) if first == "rise" else (vdd, 0.0)
        else:
            low = high = vdd * side[pin]
        lines.append(f"alterparam lo_{pin} = {deck_number(low)}")
        lines.append(f"alterparam hi_{pin} = {deck_number(high)}")
    return "\n".join(lines)


def side_alters(logic, header, switching, side):
    """alter lines that hold every side input of a vector at its level, for the alter-driven decks."""
    vdd = header["voltage"]
    lines = []
    for pin in logic["inputs"]:
        if pin != switching:
            level = deck_number(vdd * side[pin])
            lines.append(f"alter @VP_{pin}[pwl] = [ 0 {level} 1 {level} ]")
    return "\n".join(lines)


def pwl_sources(logic):
    """One source per input; the alter-driven decks give each its levels and ramp."""
    return "\n".join(f"VP_{pin} {pin} 0 PWL(0 0 1 0)" for pin in logic["inputs"])


def inverter_size(logic):
    """Wn + Wp of an inverter's output stage, um."""
    return logic["output_stage"][logic["outputs"][0]]["size"]


def thresholds(header):
    vdd = header["voltage"]
    pct = lambda key: vdd * header[key] / 100.0
    return {
        "vin_rise": pct("input_threshold_pct_rise"),
        "vin_fall": pct("input_threshold_pct_fall"),
        "vout_rise": pct("output_threshold_pct_rise"),
        "vout_fall": pct("output_threshold_pct_fall"),
        "rise_from": pct("slew_lower_threshold_pct_rise"),
        "rise_to": pct("slew_upper_threshold_pct_rise"),
        "fall_from": pct("slew_upper_threshold_pct_fall"),
        "fall_to": pct("slew_lower_threshold_pct_fall"),
        "derate": header["slew_derate_from_library"],
    }


def flat_vectors(arcs, kinds=("combinational",), chosen=None):
    """(arc, vector number, vector) of the given timing types; chosen, a set of (input, vector number), keeps
    only those vectors and their numbers."""
    for arc in arcs["arcs"]:
        if arc["timing_type"] not in kinds:
            continue
        for index, vector in enumerate(arc["vectors"]):
            if chosen is None or (arc["input"], index) in chosen:
                yield arc, index, vector


THREE_STATE = ("three_state_enable", "three_state_disable")
# A disabled output is held by a source near the opposite rail, as another driver of the bus would hold
# it. The driver then works in saturation, so its current, and the moment it falls to DISABLE_SHARE of its
# enabled value, hardly depend on the hold level: halving or doubling it moved the delay by at most 1.1 ps
# (Bench.hold_probe). Held 10 % from the driven rail instead, the driver works in its linear region, where
# the current falls with the gate voltage all along the ramp and rebounds as the ramp ends.
HOLD_SHARE = 0.05          # the hold source sits 5 % of the swing from the opposite rail
DISABLE_CURRENT_SHARE = 0.01


def levels_reached(seen, expected, share):
    if len(seen) != len(expected):
        raise BenchError(f"{len(seen)} levels measured for {len(expected)} expected")
    return all(abs(value - target) <= share for value, target in zip(seen, expected))


def current_released(enabled, after):
    """The hold current after a disable edge is below DISABLE_CURRENT_SHARE of its enabled value."""
    return abs(enabled) > 0 and abs(after) < DISABLE_CURRENT_SHARE * abs(enabled)


# NGSPICE

def ngspice_version():
    try:
        out = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, check=False).stdout
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    line = next((line for line in out.splitlines() if "ngspice" in line.lower()), "")
    if not line:
        raise BenchError("ngspice -v printed no version")
    return line.strip(" *")


def _file_hash(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def kit_fingerprint(kit):
    digest = hashlib.sha256()
    digest.update(ngspice_version().encode())
    digest.update(_file_hash(kit.netlist).encode())
    digest.update("\n".join(kit.control).encode())
    for item in kit.fingerprint:
        if Path(item).is_file():
            digest.update(_file_hash(item).encode())
            continue
        files = sorted(path for path in Path(item).rglob("*") if path.is_file())
        if not files:
            raise BenchError(f"{item} holds no model files")
        for path in files:
            digest.update(str(path.relative_to(item)).encode())
            digest.update(_file_hash(path).encode())
    return digest.hexdigest()


def cache_key(deck, fingerprint):
    return hashlib.sha256((fingerprint + "\n" + deck).encode()).hexdigest()


def run_ngspice(deck, run_dir, kit, name="deck"):
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    if kit.startup is None:
        (run_dir / ".spiceinit").write_text("")
    else:
        shutil.copyfile(kit.startup, run_dir / ".spiceinit")
    # The kit's own control lines, such as pre_osdi, go first in the deck's .control section.
    if kit.control:
        deck, count = re.subn(r"^\.control\n", lambda m: m.group(0) + "\n".join(kit.control) + "\n", deck, flags=re.M)
        if count != 1:
            raise BenchError(f"{run_dir / name}.sp: {count} .control sections, where the kit's lines need one")
    (run_dir / f"{name}.sp").write_text(deck)
    try:
        proc = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=run_dir, env=kitmod.ngspice_env(kit),
                              capture_output=True, text=True, check=False)
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    log = proc.stdout + proc.stderr
    (run_dir / f"{name}.log").write_text(log)
    if proc.returncode != 0:
        raise BenchError(f"{run_dir / name}.sp: ngspice exited with {proc.returncode}")
    last = "before the first result line"
    for line in log.splitlines():
        if line.startswith("GALE ") and not line.startswith("GALE retry "):
            last = f"after the result line '{line.strip()}'"
        elif re.search(r"failed!|^\s*Error", line):
            raise BenchError(f"{run_dir / name}.sp: {line.strip()}, {last}")
    if "GALE done" not in log:
        raise BenchError(f"{run_dir / name}.sp: deck did not finish")
    return log


def gale_lines(log, fields, source):
    rows = []
    for line in log.splitlines():
        if not line.startswith("GALE ") or line.strip() == "GALE done" or line.startswith("GALE retry "):
            continue
        words = line.split()[1:]
        if len(words) != fields:
            raise BenchError(f"{source}: garbled result line '{line.strip()}'")
        try:
            values = [float(word) for word in words]
            if not all(math.isfinite(value) for value in values):
                raise ValueError
        except ValueError:
            raise BenchError(f"{source}: garbled result line '{line.strip()}'") from None
        rows.append(values)
    if not rows:
        raise BenchError(f"{source}: no result lines")
    return rows


def cached_run(deck, run_dir, kit, fingerprint, fields, cache_dir, name):
    key = cache_key(deck, fingerprint)
    path = Path(cache_dir) / f"{key}.csv"
    if path.exists():
        return [[float(value) for value in row] for row in csv.reader(io.StringIO(path.read_text()))]
    log = run_ngspice(deck, run_dir, kit, name)
    rows = gale_lines(log, fields, f"{run_dir}/{name}.sp")
    path.parent.mkdir(parents=True, exist_ok=True)
    buffer = io.StringIO()
    csv.writer(buffer).writerows(rows)
    # renamed into place, so that a worker that reads the same deck's entry never finds half of it
    partial = path.with_name(f"{path.name}.{os.getpid()}.partial")
    partial.write_text(buffer.getvalue())
    os.replace(partial, path)
    return rows


# BENCHES


STEP_SHARE_PCT = 0.5


def step_error(capped, reference):
    """Worst relative difference of delay and slew between two runs of the same points, in %."""
    if len(capped) != len(reference) or not capped:
        raise BenchError(f"step error: {len(capped)} points against {len(reference)}")
    worst = (0.0, None)
    for a, b in zip(capped, reference):
        for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            if b[key] == 0:
                raise BenchError(f"step error: {key} is 0 in the reference run")
            error = 100 * abs(a[key] - b[key]) / abs(b[key])
            if error > worst[0] or worst[1] is None:
                load = f", h {b['ratio']:.4g}" if "ratio" in b else ""
                worst = (error, f"{b['input']} vector {b['vector']} {key} at slew {b['slew']} ns{load}")
    return worst


# THREE-STATE

DISABLE_SHARE = 0.10        # the disable delay ends when the hold current falls to this share
TURN_OFF_SHARES = (0.8, 0.2)   # the turn-off time runs between these shares of the hold current
RC_RESISTOR = 10e3          # the second measure of output capacitance charges it through this resistor
START_RESISTOR = 10e6      # holds an enable edge's starting level; 1 GOhm left Z 73 mV off the rail
PULL_RESISTOR = 200         # the second measure of a disable delay feeds the hold level through this resistor
SECOND_MEASURE_SHARE = 0.25   # a second measure must agree this closely, which a factor of 2 cannot


def driven_level(vector, vdd):
    return vdd if "1" in (vector["output_to"], vector["output_from"]) else 0.0


def hold_level(driven, vdd, share=None):
    """Level of the hold source for an output that its driver holds at the rail driven."""
    share = HOLD_SHARE if share is None else share
    return vdd - share * vdd if not driven else share * vdd


FIT_SHARE = (2.5, 0.001)     # % and ns, the fit's share of the accuracy budget
HOLD_PROBE_SLEWS = (0.02, 0.26, 1.2)


def within_fit_share(base, other):
    """The worst move of other from base against the fit share (1 is on the limit), and where it lies."""
    base, other = np.asarray(base, dtype=float), np.asarray(other, dtype=float)
    if base.shape != other.shape or base.size == 0 or not np.all(np.isfinite(base)) or not np.all(np.isfinite(other)):
        raise BenchError(f"cannot compare {base.size} values with {other.size}")
    ratio = np.abs(other - base) / np.maximum(FIT_SHARE[0] / 100 * np.abs(base), FIT_SHARE[1])
    worst = int(np.argmax(ratio))
    return float(ratio[worst]), worst


def training_window(training, point, ratio, load, share, scale=1.0):
    """Stop bound, step cap and output slew for a lone point, from the measured training points around it:
    STOP_BOUND times the slowest delay or slew at the next training point up in slew and load, and the
    faster output slew at the next point down, over the step divisor for the cap. All in s."""
    rows = [r for r in training if r["input"] == point["input"] and r["timing_type"] == point["timing_type"]
            and r["vector"] == point["vector"] and r["load"] == load]
    if not rows:
        raise BenchError(f"no training points beside unseen point {point}")
    above_s = min((r["slew"] for r in rows if r["slew"] >= point["slew"] - 1e-12), default=max(r["slew"] for r in rows))
    above_h = min((r["ratio"] for r in rows if r["ratio"] >= ratio * (1 - 1e-9)), default=max(r["ratio"] for r in rows))
    below_s = max((r["slew"] for r in rows if r["slew"] <= point["slew"] + 1e-12), default=min(r["slew"] for r in rows))
    below_h = max((r["ratio"] for r in rows if r["ratio"] <= ratio * (1 + 1e-9)), default=min(r["ratio"] for r in rows))
    upper = [r for r in rows if r["slew"] == above_s and r["ratio"] == above_h]
    lower = [r for r in rows if r["slew"] == below_s and r["ratio"] == below_h]
    slowest = max(abs(r[q]) for r in upper for q in QUANTITIES)
    fastest = min(min(r["rise_transition"], r["fall_transition"]) for r in lower)
    ramp = point["slew"] / share
    cap = min(max(min(ramp, fastest) / STEP[0] * 1e-9, scale * STEP_FLOOR_PS * 1e-12), scale * STEP[1] * 1e-12)
    return STOP_BOUND * slowest * 1e-9, cap, fastest * 1e-9


def within_share(first, second, share):
    """A second measure lies within share of the first; both must be positive finite numbers."""
    for value in (first, second):
        if not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
            raise BenchError(f"{first!r} and {second!r} are not two positive finite numbers")
    return abs(second - first) <= share * first


def capacitance_agrees(first, second, share=SECOND_DRIVER_SHARE):
    """Rise and fall capacitance (first) each within share of a second measure; (rise ok, fall ok)."""
    if len(first) != 2 or len(second) != 2:
        raise BenchError(f"capacitances {first} and {second} are not two positive values each")
    return tuple(within_share(a, b, share) for a, b in zip(first, second))


def c_in_agrees(first, second):
    return within_share(first, second, CIN_STEP_SHARE)


def agrees(second, first):
    return first > 0 and abs(second - first) <= SECOND_MEASURE_SHARE * first


def write_results(path, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=RESULT_FIELDS)
        writer.writeheader()
        writer.writerows(rows)


def read_results(path):
    path = Path(path)
    if not path.exists():
        raise BenchError(f"{path} is missing")
    rows = []
    with path.open() as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != RESULT_FIELDS:
            raise BenchError(f"{path}: columns {reader.fieldnames} are not {RESULT_FIELDS}")
        for number, row in enumerate(reader, start=2):
            try:
                for key in ("slew", "ratio", "cap", "cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                    row[key] = float(row[key])
                    if not math.isfinite(row[key]):
                        raise ValueError
                row["vector"] = int(row["vector"])
            except (TypeError, ValueError):
                raise BenchError(f"{path}:{number}: garbled results line") from None
            rows.append(row)
    if not rows:
        raise BenchError(f"{path} holds no results")
    return rows

import csv
import hashlib
import io
import itertools
import math
import numbers
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from gale import arcs as arcmod
from gale import kit as kitmod
from gale import logic as logicmod
from gale import netlist as netmod
from gale.loads import INV1_SIZE_UM, active_multiplier, cap_from_ratio

DECKS = Path(__file__).resolve().parent.parent / "decks"

# The talk's 16 slews from 0.02 to 1.2 ns, with three more below 0.1 ns, where output slew at light load
# bends too sharply for the 0.08 ns step.
SLEWS = sorted([round(0.02 + 0.08 * k, 4) for k in range(15)] + [1.2] + [0.03, 0.045, 0.065])     # ns
# Load ratios 10^(k/6) from 1 to 100, the talk's 13 values. The active load takes twice as many: its
# output slew bends where the load inverters switch inside the output edge (near h = 15 for inv_1), which
# is not log-convex, so regions must be narrower there than 13 points allow.
# Below h = 1 both axes go on in the same steps down to the first step at or below the cell's lightest
# load (ratio_axis).
RATIOS = [10 ** (k / 6) for k in range(13)]
ACTIVE_RATIOS = [10 ** (k / 12) for k in range(25)]
STEPS_PER_DECADE = {"capacitor": 6, "active": 12}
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
DRIVER = "sg13g2_inv_1"    # drives a pin to find its delay-equivalent capacitance
# One pin's rise and fall capacitance are found again through another driver and must agree within
# SECOND_DRIVER_SHARE, which a factor of 2 and a swapped edge (inv_1 A: 3.5 % apart) both miss. The value
# moves with the driver's edge: through nand2_1 inv_1 A came within 0.5 %, through a221oi_1, whose
# three-high pull-up makes a slower rise at the pin, its fall capacitance came out 1.7 % higher.
SECOND_DRIVER = {"cell": "sg13g2_inv_1", "pin": "A", "driver": "sg13g2_nand2_1"}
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

LOAD_KINDS = ("capacitor", "active")
LOAD_CELL = "sg13g2_inv_1"
ACTIVE_FANOUT = 4          # each load inverter drives four times its own input capacitance

QUANTITIES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
# A disabled output makes no edge of its own. Its transition tables carry the driver's turn-off time, the
# time for the hold current to fall from 80 to 20 % of its enabled value, because OpenSTA warns of a
# disable group without them.
QUANTITIES_OF = {kind: QUANTITIES for kind in ("combinational", "three_state_enable", "three_state_disable")}

RESULT_FIELDS = ["output", "input", "timing_type", "vector", "when", "sense", "load", "slew", "ratio", "cap",
                 "cell_rise", "rise_transition", "cell_fall", "fall_transition"]


class BenchError(Exception):
    pass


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


def _number(value):
    return repr(float(value))


def common_values(kit, corner, header, logic):
    """Values that every deck takes. Its supplies name the level as the deck parameter vdd; a deck without
    that parameter takes fixed_supplies."""
    ports = logic["ports"]
    inputs = logic["inputs"]
    return {
        "cell": logic["cell"],
        "corner": corner,
        "models": kit.model_lines(corner),
        "supplies": kit.supply_lines("{vdd}"),
        "netlist": str(kit.netlist),
        "temp": _number(header["temperature"]),
        "vdd": _number(header["voltage"]),
        "ports": " ".join(ports),
        "levels": " ".join(f"lo_{pin}=0 hi_{pin}=0" for pin in inputs),
        "sources": "\n".join(
            f"VP_{pin} {pin} 0 PWL(0 {{lo_{pin}}} {{t1}} {{lo_{pin}}} {{t1+slew/0.6}} {{hi_{pin}}} "
            f"{{t2}} {{hi_{pin}}} {{t2+slew/0.6}} {{lo_{pin}}})"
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
        lines.append(f"alterparam lo_{pin} = {_number(low)}")
        lines.append(f"alterparam hi_{pin} = {_number(high)}")
    return "\n".join(lines)


def side_alters(logic, header, switching, side):
    """alter lines that hold every side input of a vector at its level, for the alter-driven decks."""
    vdd = header["voltage"]
    lines = []
    for pin in logic["inputs"]:
        if pin != switching:
            level = _number(vdd * side[pin])
            lines.append(f"alter @VP_{pin}[pwl] = [ 0 {level} 1 {level} ]")
    return "\n".join(lines)


def pwl_sources(logic):
    """One source per input; the alter-driven decks give each its levels and ramp."""
    return "\n".join(f"VP_{pin} {pin} 0 PWL(0 0 1 0)" for pin in logic["inputs"])


def inverter_size(logic):
    """Wn + Wp of an inverter's output stage, um."""
    return logic["output_stage"][logic["outputs"][0]]["size_um"]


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
    shutil.copyfile(kit.startup, run_dir / ".spiceinit")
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
        if line.startswith("GALE "):
            last = f"after the result line '{line.strip()}'"
        elif re.search(r"failed!|^\s*Error", line):
            raise BenchError(f"{run_dir / name}.sp: {line.strip()}, {last}")
    if "GALE done" not in log:
        raise BenchError(f"{run_dir / name}.sp: deck did not finish")
    return log


def gale_lines(log, fields, source):
    rows = []
    for line in log.splitlines():
        if not line.startswith("GALE ") or line.strip() == "GALE done":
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
    path.write_text(buffer.getvalue())
    return rows


# BENCHES

class Bench:
    def __init__(self, kit, corner, header, build, job="main"):
        self.kit = kit
        self.job = job
        self.corner = corner
        self.header = header
        self.build = Path(build)
        self.fingerprint = kit_fingerprint(kit)
        self.cache = self.build / "cache"
        self.inverter = logicmod.derive(netmod.read_subckt(kit, kit.mapping["inverter"]))
        self.load_devices = netmod.read_subckt(kit, LOAD_CELL).devices if kit.name == kitmod.KIT else ()

    def fanout(self, node, count):
        """An instance line of the kit's inverter, count of them in parallel, whose input is node."""
        inverter = self.inverter
        nets = {inverter["inputs"][0]: node, inverter["outputs"][0]: f"FO_{node}"}
        ports = " ".join(nets.get(port, port) for port in inverter["ports"])
        return f"XFO {ports} {inverter['cell']} m={count}"

    def run_dir(self, cell):
        """Each job of a cell has a folder of its own, because its jobs run side by side."""
        return self.build / "runs" / cell / self.job

    def pin_charge(self, logic, pin, side, name):
        """Charge over swing on one input pin in pF, rising and falling, with a fanout-of-four inv_1 load."""
        output = logic["outputs"][0]
        values = common_values(self.kit, self.corner, self.header, logic)
        values.update(pin=pin, loadnet=self.fanout(output, PIN_FANOUT))
        values["levels"] = " ".join(
            f"lo_{p}=0 hi_{p}={_number(self.header['voltage'])}" if p == pin else
            f"lo_{p}={_number(self.header['voltage'] * side[p])} hi_{p}={_number(self.header['voltage'] * side[p])}"
            for p in logic["inputs"])
        deck = render("cin.sp", values)
        rows = cached_run(deck, self.run_dir(logic["cell"]), self.kit, self.fingerprint, 2, self.cache, name)
        if len(rows) != 1:
            raise BenchError(f"{logic['cell']} pin {pin}: expected one charge line, got {len(rows)}")
        qrise, qfall = rows[0]
        vdd = self.header["voltage"]
        rise, fall = -qrise / vdd * 1e12, qfall / vdd * 1e12
        if rise <= 0 or fall <= 0:
            raise BenchError(f"{logic['cell']} pin {pin}: charge has the wrong sign ({rise:.4g}, {fall:.4g} pF)")
        return rise, fall

    def c_in(self, inv1_logic):
        """Input capacitance per um of the inverter family, pF/um."""
        rise, fall = self.pin_charge(inv1_logic, "A", {}, "cin")
        return (rise + fall) / 2 / inverter_size(inv1_logic)

    def c_in_by_step(self, inv1_logic):
        """Second measure of c_in from a step through CIN_STEP_RESISTOR on inv_1 A, pF/um."""
        cell = inv1_logic["cell"]
        if list(inv1_logic["inputs"]) != ["A"]:
            raise BenchError(f"{cell}: the step bench drives an inverter's only input A")
        output = inv1_logic["outputs"][0]
        values = common_values(self.kit, self.corner, self.header, inv1_logic)
        values.update(pin="A", rstep=_number(CIN_STEP_RESISTOR),
                      loadnet=self.fanout(output, PIN_FANOUT))
        rows = cached_run(render("cin_step.sp", values), self.run_dir(cell), self.kit, self.fingerprint, 2,
                          self.cache, "cin_step")
        if len(rows) != 1:
            raise BenchError(f"{cell}: expected one step charge line, got {len(rows)}")

        # charge in on the rise, out on the fall
        charged, discharged = -rows[0][0], rows[0][1]
        if charged <= 0 or discharged <= 0:
            raise BenchError(f"{cell}: step charge has the wrong sign ({charged:.4g}, {discharged:.4g} C)")
        swing = 2 * self.header["voltage"]
        return (charged + discharged) / swing * 1e12 / inverter_size(inv1_logic)

    def pin_capacitances(self, logic, arcs):
        """Per input pin: charge over swing, and the delay-equivalent capacitance that the Liberty carries."""
        caps, charges = {}, {}
        for pin in logic["inputs"]:
            arc = next((a for a in arcs["arcs"] if a["input"] == pin), None)
            if arc is None:
                raise BenchError(f"{logic['cell']}: input {pin} has no arc, so no side state to measure it in")
            side = arc["vectors"][0]["side"]
            charges[pin] = self.pin_charge(logic, pin, side, f"cin_{pin}")
            caps[pin] = self.pin_equivalent(logic, pin, side, charges[pin])
        return caps, charges

    def driver_lines(self, driver, node):
        """Instance lines of an inverting driver cell whose switching input is DIN and whose output is node:
        the first vector of its first combinational arc, negative unate, with its side inputs held."""
        logic = logicmod.derive(netmod.read_subckt(self.kit, driver))
        arc = next((a for a in arcmod.discover(logic)["arcs"] if a["timing_type"] == "combinational"), None)
        if arc is None or arc["vectors"][0]["sense"] != "negative_unate":
            raise BenchError(f"{driver} has no inverting arc to drive a pin with")
        side = arc["vectors"][0]["side"]
        nets = {port: ("DIN" if port == arc["input"] else node if port == arc["output"] else
                       port if port in self.kit.supplies.values() else f"DRV_{port}") for port in logic["ports"]}
        lines = [f"X{node}DRV {' '.join(nets[port] for port in logic['ports'])} {driver}"]
        sources = [f"VDRV_{pin} DRV_{pin} 0 {_number(self.header['voltage'] * level)}" for pin, level in side.items()]
        return "\n".join(lines), "\n".join(sources)

    def pin_equivalent(self, logic, pin, side, charge, driver=DRIVER):
        """The capacitor that gives a driver (an inv_1 by default) the same delay as the pin does, rising and
        falling, pF. Charge over swing also counts the Miller charge that the pin draws when its own output
        switches, most of it after the driver's 50 % point, so timing with it reads slow on real paths."""
        cell = logic["cell"]
        th = thresholds(self.header)
        output = logic["outputs"][0]
        values = common_values(self.kit, self.corner, self.header, logic)
        vdd = self.header["voltage"]
        caps = np.linspace(EQUIVALENT_RANGE[0], EQUIVALENT_RANGE[1], EQUIVALENT_STEPS) * max(charge)
        driver_pin, driver_sides = self.driver_lines(driver, pin)
        driver_ref, _ = self.driver_lines(driver, "REF")
        values.update(driver=driver, driver_pin=driver_pin, driver_ref=driver_ref, driver_sides=driver_sides)
        values.update(pin=pin, output=output, fanout=self.fanout(output, PIN_FANOUT),
                      levels=" ".join(f"lo_{p}={_number(vdd * side[p])} hi_{p}={_number(vdd * side[p])}"
                                      for p in logic["inputs"] if p != pin),
                      sources="\n".join(f"VP_{p} {p} 0 PWL(0 {{lo_{p}}} 1 {{hi_{p}}})" for p in logic["inputs"]
                                        if p != pin),
                      caps=" ".join(_number(c * 1e-12) for c in caps),
                      vin_rise=_number(th["vin_rise"]), vin_fall=_number(th["vin_fall"]),
                      vout_rise=_number(th["vout_rise"]), vout_fall=_number(th["vout_fall"]))
        rows = cached_run(render("pin_equivalent.sp", values), self.run_dir(cell), self.kit, self.fingerprint, 4,
                          self.cache, f"pin_equivalent_{pin}_{driver}")
        pin_rows = [r for r in rows if r[0] == 0]
        reference = sorted((r for r in rows if r[0] == 1), key=lambda r: r[1])
        if len(pin_rows) != 1 or len(reference) != EQUIVALENT_STEPS:
            raise BenchError(f"{cell} pin {pin}: equivalent capacitance bench gave {len(rows)} lines")
        out = []
        for column, edge in ((2, "rise"), (3, "fall")):
            delays = [r[column] for r in reference]
            if any(b <= a for a, b in zip(delays, delays[1:])):
                raise BenchError(f"{cell} pin {pin}: driver delay does not grow with the capacitor ({edge})")
            if not delays[0] <= pin_rows[0][column] <= delays[-1]:
                raise BenchError(f"{cell} pin {pin}: {edge} delay {1e12 * pin_rows[0][column]:.2f} ps lies outside "
                                 f"the capacitor range {1e12 * delays[0]:.2f} to {1e12 * delays[-1]:.2f} ps")
            out.append(float(np.interp(pin_rows[0][column], delays, [r[1] * 1e12 for r in reference])))
        return tuple(out)

    def vector_values(self, logic, arc, index, vector, extra):
        th = thresholds(self.header)
        first, second = ("fall", "rise") if vector["sense"] == "negative_unate" else ("rise", "fall")
        values = {
            "vector": f"{arc['input']}{index}",
            "input": arc["input"],
            "output": arc["output"],
            "side": " ".join(f"{pin}={level}" for pin, level in vector["side"].items()) or "no side inputs",
            "alter": level_alters(logic, self.header, arc["input"], vector["side"]),
            "side_levels": side_alters(logic, self.header, arc["input"], vector["side"]),
            "first": first,
            "second": second,
            "vin_rise": _number(th["vin_rise"]),
            "vin_fall": _number(th["vin_fall"]),
            "vout_first": _number(th[f"vout_{first}"]),
            "vout_second": _number(th[f"vout_{second}"]),
            "slew_first_from": _number(th[f"{first}_from"]),
            "slew_first_to": _number(th[f"{first}_to"]),
            "slew_second_from": _number(th[f"{second}_from"]),
            "slew_second_to": _number(th[f"{second}_to"]),
        }
        values.update(extra)
        return values

    def confirm(self, logic, arcs, c_in):
        """Short transient of every vector; a vector that fails stops the cell with its name."""
        cell = logic["cell"]
        vdd = self.header["voltage"]
        output_size = logic["output_stage"][logic["outputs"][0]]["size_um"]
        values = common_values(self.kit, self.corner, self.header, logic)
        values["cload"] = _number(cap_from_ratio(CONFIRM_RATIO, output_size, c_in) * 1e-12)
        values["output"] = logic["outputs"][0]
        share = CONFIRM_RAIL_SHARE * vdd
        count = 0

        flat = list(flat_vectors(arcs))
        if flat:
            vectors = [self.vector_values(logic, arc, index, vector, {"vector": str(number)})
                       for number, (arc, index, vector) in enumerate(flat)]
            deck = render("confirm.sp", values, vectors)
            rows = cached_run(deck, self.run_dir(cell), self.kit, self.fingerprint, 4, self.cache, "confirm")
            if len(rows) != len(flat):
                raise BenchError(f"{cell}: confirmation gave {len(rows)} lines for {len(flat)} vectors")
            for (arc, index, vector), (_, before, after_rise, after_fall) in zip(flat, rows):
                high_first = vector["sense"] == "negative_unate"
                expect = [vdd, 0.0, vdd] if high_first else [0.0, vdd, 0.0]
                seen = [before, after_rise, after_fall]
                if not levels_reached(seen, expect, share):
                    raise BenchError(
                        f"{cell}: vector {arc['input']}->{arc['output']} when {vector['when']} fails confirmation, "
                        f"output {', '.join(f'{v:.3f}' for v in seen)} V where "
                        f"{', '.join(f'{v:.1f}' for v in expect)} V within {share:.2f} V was expected")
            count += len(rows)

        tristate = list(flat_vectors(arcs, THREE_STATE))
        if tristate:
            vectors = []
            for number, (arc, index, vector) in enumerate(tristate):
                driven = vdd if vector["output_to"] == "1" or vector["output_from"] == "1" else 0.0
                enable = arc["timing_type"] == "three_state_enable"
                hold = hold_level(driven, vdd)
                vectors.append({
                    "vector": str(number), "input": arc["input"], "kind": arc["timing_type"],
                    "side": " ".join(f"{pin}={level}" for pin, level in vector["side"].items()),
                    "alter": level_alters(logic, self.header, arc["input"], vector["side"], vector["input_edge"]),
                    "zic": _number(vdd - driven if enable else hold),
                    "vhold": _number(hold),
                    "rhold": "1e12" if enable else "1e-3",
                })
            deck = render("confirm_tristate.sp", values, vectors)
            rows = cached_run(deck, self.run_dir(cell), self.kit, self.fingerprint, 5, self.cache,
                              "confirm_tristate")
            if len(rows) != len(tristate):
                raise BenchError(f"{cell}: three-state confirmation gave {len(rows)} lines for {len(tristate)} vectors")
            for (arc, index, vector), (_, before, after, current_before, current_after) in zip(tristate, rows):
                label = (f"{cell}: {arc['timing_type']} {arc['input']}->{arc['output']} with "
                         f"{' '.join(f'{p}={v}' for p, v in vector['side'].items())}")
                driven = vdd if vector["output_to"] == "1" or vector["output_from"] == "1" else 0.0
                if arc["timing_type"] == "three_state_enable":
                    if not levels_reached([before, after], [vdd - driven, driven], share):
                        raise BenchError(f"{label} fails confirmation, output {before:.3f} V then {after:.3f} V "
                                         f"where {vdd - driven:.1f} V then {driven:.1f} V within {share:.2f} V "
                                         f"was expected")
                elif not current_released(current_before, current_after):
                    raise BenchError(f"{label} fails confirmation, hold current {current_before:.4g} A enabled and "
                                     f"{current_after:.4g} A after the edge, where below "
                                     f"{100 * DISABLE_CURRENT_SHARE:g} % was expected")
            count += len(rows)
        return count

    def step_check(self, logic, arcs, c_in, ratios):
        """Step error of the sweep against FINE_STEP on the fastest slew over every capacitor load, for the first
        vector of each arc, on the cell's capacitor axis. The step cap binds hardest there, against a 33 ps ramp.
        A cell past the share stops."""
        firsts = [{**arc, "vectors": arc["vectors"][:1]} for arc in arcs["arcs"]
                  if arc["timing_type"] == "combinational"]
        if not firsts:
            raise BenchError(f"{logic['cell']}: no combinational arc to check the time step on")
        checked = {**arcs, "arcs": firsts}
        slew = SLEWS[0]
        capped = self.sweep(logic, checked, c_in, "capacitor", [slew], ratios, STEP)
        reference = self.sweep(logic, checked, c_in, "capacitor", [slew], ratios, FINE_STEP)
        error, where = step_error(capped, reference)
        if error > STEP_SHARE_PCT:
            raise BenchError(f"{logic['cell']}: the time step is off by {error:.2f} % from one five times finer at "
                             f"{where}, past the {STEP_SHARE_PCT} % share")
        return error, where

    def floating_states(self, logic, output):
        inputs = logic["inputs"]
        table = logic["truth_table"][output]
        states = [dict(zip(inputs, vector)) for vector, value in
                  zip(itertools.product((0, 1), repeat=len(inputs)), table) if value == "Z"]
        if not states:
            raise BenchError(f"{logic['cell']}: {output} never floats")
        return states

    def _static_levels(self, logic, state):
        vdd = self.header["voltage"]
        return " ".join(f"lo_{p}={_number(vdd * state[p])} hi_{p}={_number(vdd * state[p])}" for p in logic["inputs"])

    def output_capacitance(self, logic, output):
        """Charge over swing on a three-state output with its driver off, pF rise and fall, mean over the
        floating states."""
        vdd = self.header["voltage"]
        rises, falls = [], []
        for number, state in enumerate(self.floating_states(logic, output)):
            values = common_values(self.kit, self.corner, self.header, logic)
            values.update(output=output, levels=self._static_levels(logic, state))
            rows = cached_run(render("zcap.sp", values), self.run_dir(logic["cell"]), self.kit, self.fingerprint,
                              2, self.cache, f"zcap_{output}_{number}")
            qrise, qfall = rows[0]
            rise, fall = -qrise / vdd * 1e12, qfall / vdd * 1e12
            if rise <= 0 or fall <= 0:
                raise BenchError(f"{logic['cell']} {output}: charge has the wrong sign ({rise:.4g}, {fall:.4g} pF)")
            rises.append(rise)
            falls.append(fall)
        return sum(rises) / len(rises), sum(falls) / len(falls)

    def output_capacitance_rc(self, logic, output):
        """Second measure: the time constant of charging the floating output through RC_RESISTOR, pF."""
        vdd = self.header["voltage"]
        state = self.floating_states(logic, output)[0]
        values = common_values(self.kit, self.corner, self.header, logic)
        values.update(output=output, levels=self._static_levels(logic, state), rcharge=_number(RC_RESISTOR),
                      v_tau=_number(vdd * (1 - math.exp(-1))))
        rows = cached_run(render("zcap_rc.sp", values), self.run_dir(logic["cell"]), self.kit, self.fingerprint,
                          1, self.cache, f"zcap_rc_{output}")
        return (rows[0][0] - 0.1e-9) / RC_RESISTOR * 1e12

    def sweep_enable(self, logic, arc, c_in, load, slews, ratios, step, first_slew=None):
        """Enable delay and slew over slews and load ratios. first_slew (s) seeds the step cap of the first point,
        as the output slew of the slew before would; without it the cap follows the input ramp."""
        cell = logic["cell"]
        output = arc["output"]
        output_size = logic["output_stage"][output]["size_um"]
        vdd = self.header["voltage"]
        th = thresholds(self.header)
        values = common_values(self.kit, self.corner, self.header, logic)
        values.update(output=output, load=load, sources=pwl_sources(logic), start_resistor=_number(START_RESISTOR),
                      first_slew=_number(first_slew) if first_slew else "1",
                      **self._load_values(output, load, output_size, c_in, slews, ratios, step))
        vectors = []
        for number, vector in enumerate(arc["vectors"]):
            edge = "rise" if vector["edge"] == "cell_rise" else "fall"
            vectors.append({
                "vector": str(number), "input": arc["input"],
                "side": " ".join(f"{p}={v}" for p, v in vector["side"].items()),
                "side_levels": side_alters(logic, self.header, arc["input"], vector["side"]),
                "zic": _number(vdd - driven_level(vector, vdd)), "edge": edge,
                "vin": _number(th["vin_fall"]), "vout": _number(th[f"vout_{edge}"]),
                "slew_from": _number(th[f"{edge}_from"]), "slew_to": _number(th[f"{edge}_to"]),
            })
        values["supplies"] = self.kit.supply_lines(values["vdd"])
        deck = render("sweep_enable.sp", values, vectors)
        rows = cached_run(deck, self.run_dir(cell), self.kit, self.fingerprint, 5, self.cache,
                          f"enable_{load}_{len(slews)}x{len(ratios)}")
        grid = [(n, s, h) for n in range(len(arc["vectors"])) for s in slews for h in ratios]
        if len(rows) != len(grid):
            raise BenchError(f"{cell}: enable sweep gave {len(rows)} points where {len(grid)} were run")
        table = {}
        for (number, slew, ratio), row in zip(grid, rows):
            if int(row[0]) != number or abs(row[1] - slew * 1e-9) > 1e-15 or abs(row[2] / ratio - 1) > 1e-9:
                raise BenchError(f"{cell}: enable sweep line {row[:3]} out of order")
            edge = arc["vectors"][number]["edge"]
            transition = "rise_transition" if edge == "cell_rise" else "fall_transition"
            point = table.setdefault((slew, ratio), {})
            point[edge] = row[3] * 1e9
            point[transition] = row[4] * 1e9 * th["derate"]
        return self._three_state_rows(arc, load, table, output_size, c_in)

    def sweep_disable(self, logic, arc, slews, step, hold_share=None):
        """Disable delay and turn-off time per slew; no load takes part, so the tables are flat in load."""
        cell = logic["cell"]
        vdd = self.header["voltage"]
        th = thresholds(self.header)
        values = common_values(self.kit, self.corner, self.header, logic)
        values.update(output=arc["output"], slews=" ".join(_number(s * 1e-9) for s in slews),
                      tmax=_number(step[1] * 1e-12), tmin=_number(STEP_FLOOR_PS * 1e-12),
                      step_divisor=repr(step[0]), vin=_number(th["vin_rise"]),
                      current_share=repr(DISABLE_SHARE), from_share=repr(TURN_OFF_SHARES[0]),
                      to_share=repr(TURN_OFF_SHARES[1]))
        vectors = []
        for number, vector in enumerate(arc["vectors"]):
            vectors.append({
                "vector": str(number), "input": arc["input"],
                "side": " ".join(f"{p}={v}" for p, v in vector["side"].items()),
                "alter": level_alters(logic, self.header, arc["input"], vector["side"], "rise"),
                "vhold": _number(hold_level(driven_level(vector, vdd), vdd, hold_share)),
            })
        deck = render("disable.sp", values, vectors)
        rows = cached_run(deck, self.run_dir(cell), self.kit, self.fingerprint, 5, self.cache,
                          f"disable_{len(slews)}_{hold_share or HOLD_SHARE}_{step[1]:g}ps")
        grid = [(n, s) for n in range(len(arc["vectors"])) for s in slews]
        if len(rows) != len(grid):
            raise BenchError(f"{cell}: disable sweep gave {len(rows)} points where {len(grid)} were run")
        table = {}
        for (number, slew), row in zip(grid, rows):
            if int(row[0]) != number or abs(row[1] - slew * 1e-9) > 1e-15:
                raise BenchError(f"{cell}: disable sweep line {row[:2]} out of order")
            if row[2] == 0:
                raise BenchError(f"{cell}: no hold current before the disable edge at slew {slew} ns")
            edge = arc["vectors"][number]["edge"]
            transition = "rise_transition" if edge == "cell_rise" else "fall_transition"
            point = table.setdefault(slew, {})
            point[edge] = row[3] * 1e9
            point[transition] = row[4] * 1e9
        return table

    def hold_probe(self, logic, arc):
        """The disable delay with the hold level halved and doubled must move by less than the fit share."""
        slews = list(HOLD_PROBE_SLEWS)
        runs = {share: self.sweep_disable(logic, arc, slews, DISABLE_STEP, share)
                for share in (HOLD_SHARE, HOLD_SHARE / 2, HOLD_SHARE * 2)}
        edges = [vector["edge"] for vector in arc["vectors"]]
        base = [runs[HOLD_SHARE][s][e] for s in slews for e in edges]
        worst = (0.0, None)
        for share in (HOLD_SHARE / 2, HOLD_SHARE * 2):
            ratio, where = within_fit_share(base, [runs[share][s][e] for s in slews for e in edges])
            if ratio >= worst[0]:
                worst = (ratio, (share, slews[where // len(edges)], edges[where % len(edges)]))
        ratio, (share, slew, edge) = worst
        text = (f"{arc['input']}->{arc['output']} disable delay with the hold level at {100 * share:g} % instead of "
                f"{100 * HOLD_SHARE:g} %: worst move {ratio:.2f} of the fit share ({edge} at {slew} ns)")
        if ratio >= 1:
            raise BenchError(f"{logic['cell']}: {text}")
        return text

    def disable_step_check(self, logic, arc):
        """Step error of the disable bench against DISABLE_FINE_STEP at DISABLE_STEP_SLEWS. A cell past the
        share stops."""
        slews = list(DISABLE_STEP_SLEWS)
        capped = self.sweep_disable(logic, arc, slews, DISABLE_STEP)
        reference = self.sweep_disable(logic, arc, slews, DISABLE_FINE_STEP)
        numbers = " and ".join(str(n) for n in range(len(arc["vectors"])))
        error, where = step_error([{**capped[s], "input": arc["input"], "vector": numbers, "slew": s} for s in slews],
                                  [{**reference[s], "input": arc["input"], "vector": numbers, "slew": s} for s in slews])
        text = f"{arc['input']}->{arc['output']} disable step error {error:.3f} % at {where}"
        if error > STEP_SHARE_PCT:
            raise BenchError(f"{logic['cell']}: {text}, past the {STEP_SHARE_PCT} % share")
        return text

    def disable_by_pull(self, logic, arc, number, slew, cap_pf):
        """Second measure of one disable delay: the time for the drop across a resistor to the hold level to
        fall to DISABLE_SHARE of its enabled value, less the RC share worked out from the output capacitance.
        Returns (delay, rc share) in ns."""
        vdd = self.header["voltage"]
        th = thresholds(self.header)
        vector = arc["vectors"][number]
        pull = hold_level(driven_level(vector, vdd), vdd)
        values = common_values(self.kit, self.corner, self.header, logic)
        state = dict(vector["side"])
        values.update(output=arc["output"], input=arc["input"], slew=_number(slew * 1e-9),
                      vpull=_number(pull), rpull=_number(PULL_RESISTOR), vin=_number(th["vin_rise"]),
                      remain=repr(DISABLE_SHARE))
        levels = []
        for pin in logic["inputs"]:
            if pin == arc["input"]:
                levels.append(f"lo_{pin}=0 hi_{pin}={_number(vdd)}")
            else:
                levels.append(f"lo_{pin}={_number(vdd * state[pin])} hi_{pin}={_number(vdd * state[pin])}")
        values["levels"] = " ".join(levels)
        rows = cached_run(render("disable_pull.sp", values), self.run_dir(logic["cell"]), self.kit,
                          self.fingerprint, 2, self.cache, f"disable_pull_{number}")
        _, delay = rows[0]
        # RC share: once the driver is off, v - pull decays as exp(-t / RC), so reaching DISABLE_SHARE of the
        # start distance takes RC ln(1 / DISABLE_SHARE)
        share = PULL_RESISTOR * cap_pf * 1e-12 * math.log(1 / DISABLE_SHARE)
        return (delay - share) * 1e9, share * 1e9

    def three_state_checks(self, logic, arcs, slew=0.1):
        """Output capacitance and one disable delay of every three-state output, each against a second
        simulation. Returns the capacitances and a report; a mismatch past SECOND_MEASURE_SHARE stops the cell."""
        cell = logic["cell"]
        caps, report = {}, []
        for arc in arcs["arcs"]:
            if arc["timing_type"] != "three_state_disable":
                continue
            output = arc["output"]
            if output not in caps:
                rise, fall = self.output_capacitance(logic, output)
                by_rc = self.output_capacitance_rc(logic, output)
                caps[output] = (rise, fall)
                report.append(f"{output} capacitance {1e3 * rise:.3f} fF rise, {1e3 * fall:.3f} fF fall by charge "
                              f"over swing; {1e3 * by_rc:.3f} fF by RC charging through {RC_RESISTOR:g} Ohm")
                if not agrees(by_rc, rise):
                    raise BenchError(f"{cell}: {output} capacitance {1e3 * rise:.3f} fF by charge over swing "
                                     f"and {1e3 * by_rc:.3f} fF by RC charging differ by more than "
                                     f"{100 * SECOND_MEASURE_SHARE:g} %")
            flat = self.sweep_disable(logic, arc, [slew], DISABLE_STEP)[slew]
            report.append(self.hold_probe(logic, arc))
            report.append(self.disable_step_check(logic, arc))
            for number, vector in enumerate(arc["vectors"]):
                edge = vector["edge"]
                cap = caps[output][0 if edge == "cell_rise" else 1]
                second, share = self.disable_by_pull(logic, arc, number, slew, cap)
                report.append(f"{arc['input']}->{output} disable {edge} at {slew} ns: {1e3 * flat[edge]:.2f} ps by "
                              f"the hold source, {1e3 * second:.2f} ps through {PULL_RESISTOR:g} Ohm less an "
                              f"RC share of {1e3 * share:.2f} ps")
                if not agrees(second, flat[edge]):
                    raise BenchError(f"{cell}: disable {edge} {1e3 * flat[edge]:.2f} ps by the hold source and "
                                     f"{1e3 * second:.2f} ps by the pull differ by more than "
                                     f"{100 * SECOND_MEASURE_SHARE:g} %")
        return caps, report

    def _three_state_rows(self, arc, load, table, output_size, c_in):
        rows = []
        for (slew, ratio), point in sorted(table.items()):
            missing = [key for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
                       if key not in point]
            if missing:
                raise BenchError(f"{arc['output']}: {arc['timing_type']} has no {', '.join(missing)} "
                                 f"at slew {slew} ns, h {ratio:.4g}")
            rows.append({"output": arc["output"], "input": arc["input"], "timing_type": arc["timing_type"],
                         "vector": 0, "when": "", "sense": arc["timing_sense"], "load": load, "slew": slew,
                         "ratio": ratio, "cap": cap_from_ratio(ratio, output_size, c_in), **point})
        return rows

    def sweep_three_state(self, logic, arcs, c_in, load, ratios, slews=SLEWS, step=STEP, disable_slews=DISABLE_SLEWS):
        rows = []
        for arc in arcs["arcs"]:
            if arc["timing_type"] == "three_state_enable":
                rows += self.sweep_enable(logic, arc, c_in, load, slews, ratios, step)
            elif arc["timing_type"] == "three_state_disable":
                output_size = logic["output_stage"][arc["output"]]["size_um"]
                flat = self.sweep_disable(logic, arc, disable_slews, DISABLE_STEP)
                rows += self._three_state_rows(arc, load, {(s, h): flat[s] for s in disable_slews for h in ratios},
                                               output_size, c_in)
        return rows

    def _load_values(self, output, load, output_size, c_in, slews, ratios, step):
        """Values of the alter-driven decks: the load, its alter lines for load ratio $h, and the axes."""
        if load not in LOAD_KINDS:
            raise BenchError(f"load kind '{load}' is not one of {', '.join(LOAD_KINDS)}")
        th = thresholds(self.header)
        cap_per_ratio = _number(cap_from_ratio(1.0, output_size, c_in) * 1e-12)
        if load == "capacitor":
            loadnet = f"CLOAD {output} 0 1f"
            load_alter = [f"let clv = $h * {cap_per_ratio}", "alter @CLOAD[capacitance] = $&clv"]
        else:
            # The load inverter's devices take the multiplier directly, because alter can't reach the m of
            # a subcircuit instance. Its own load follows as a fanout of four.
            loadnet = f"XLOAD LOADOUT {output} VDD VSS {LOAD_CELL}\nCLOADOUT LOADOUT 0 1f"
            load_alter = [f"let mv = $h * {active_multiplier(1.0, output_size)!r}",
                          f"let cov = mv * {_number(ACTIVE_FANOUT * c_in * INV1_SIZE_UM * 1e-12)}",
                          "alter @CLOADOUT[capacitance] = $&cov"]
            for device in self.load_devices:
                load_alter.append(f"alter @n.xload.{device.name.lower()}.n{device.model}[mult] = "
                                  f"{'$&mv' if device.m == 1 else f'{device.m} * $&mv'}")
        return {
            "loadnet": loadnet,
            "load_alter": "\n".join("    " + line for line in load_alter),
            "slews": " ".join(_number(s * 1e-9) for s in slews),
            "ratios": " ".join(repr(float(h)) for h in ratios),
            "tmax": _number(step[1] * 1e-12),
            "tmin": _number(STEP_FLOOR_PS * 1e-12),
            "step_divisor": repr(step[0]),
            "t1": _number(RAMP_START),
            "bound": repr(STOP_BOUND),
            "first_window": _number(FIRST_WINDOW),
            "slew_low": _number(min(th["rise_from"], th["fall_to"])),
            "slew_high": _number(max(th["rise_to"], th["fall_from"])),
        }

    # PLAYBACK

    def playback(self, logic, arcs, points, c_in, training):
        """Direct runs at the unseen points, in their order. Each point takes its window and step cap from
        the measured training points around it; the fitted model takes no part."""
        cell = logic["cell"]
        output_size = logic["output_stage"][logic["outputs"][0]]["size_um"]
        unit = cap_from_ratio(1.0, output_size, c_in)
        measured = [None] * len(points)
        for load in LOAD_KINDS:
            vectors = []
            for number, (arc, index, vector) in enumerate(flat_vectors(arcs)):
                chosen = [(n, p) for n, p in enumerate(points) if p["load"] == load and p["input"] == arc["input"]
                          and p["timing_type"] == "combinational" and p["vector"] == index]
                if not chosen:
                    continue
                entries = []
                for n, point in chosen:
                    ratio = point["cap"] / unit
                    window, tcap, _ = _window(training, point, ratio, load)
                    ramp = point["slew"] * 1e-9 / 0.6
                    entries.append({"point": str(n), "ramp": _number(ramp), "window": _number(window),
                                    "tcap": _number(tcap), "ratio": repr(ratio)})
                vectors.append(self.vector_values(logic, arc, index, vector, {"vector": str(number), "points": entries}))
            if not vectors:
                continue
            values = common_values(self.kit, self.corner, self.header, logic)
            output = logic["outputs"][0]
            values.update(load=load, output=output, sources=pwl_sources(logic),
                          **self._load_values(output, load, output_size, c_in, [0.1], [1.0], STEP))
            values["supplies"] = self.kit.supply_lines(values["vdd"])
            deck = render("playback.sp", values, vectors)
            rows = cached_run(deck, self.run_dir(cell), self.kit, self.fingerprint, 6, self.cache, f"playback_{load}")
            expected = sum(len(v["points"]) for v in vectors)
            if len(rows) != expected:
                raise BenchError(f"{cell}: playback gave {len(rows)} points where {expected} were run")
            derate = thresholds(self.header)["derate"]
            flat = list(flat_vectors(arcs))
            for row in rows:
                arc, index, vector = flat[int(row[0])]
                d1, t1, d2, t2 = (value * 1e9 for value in row[2:])
                first_rise = vector["sense"] == "positive_unate"
                measured[int(row[1])] = {
                    "cell_rise": d1 if first_rise else d2, "rise_transition": (t1 if first_rise else t2) * derate,
                    "cell_fall": d2 if first_rise else d1, "fall_transition": (t2 if first_rise else t1) * derate}
        for n, point in enumerate(points):
            if point["timing_type"] == "combinational":
                continue
            arc = next(a for a in arcs["arcs"] if a["input"] == point["input"] and a["output"] == point["output"]
                       and a["timing_type"] == point["timing_type"])
            ratio = point["cap"] / unit
            if point["timing_type"] == "three_state_enable":
                _, _, fastest = _window(training, point, ratio, point["load"])
                rows = self.sweep_enable(logic, arc, c_in, point["load"], [point["slew"]], [ratio], STEP, fastest)
                measured[n] = {key: rows[0][key] for key in QUANTITIES}
            else:
                measured[n] = self.sweep_disable(logic, arc, [point["slew"]], DISABLE_STEP)[point["slew"]]
        missing = [n for n, value in enumerate(measured) if value is None]
        if missing:
            raise BenchError(f"{cell}: no run for unseen points {missing[:5]}")
        return measured

    def sweep(self, logic, arcs, c_in, load, slews, ratios, step=STEP, chosen=None):
        cell = logic["cell"]
        output_size = logic["output_stage"][logic["outputs"][0]]["size_um"]
        values = common_values(self.kit, self.corner, self.header, logic)
        values.update(load=load, sources=pwl_sources(logic))
        flat = list(flat_vectors(arcs, chosen=chosen))
        if not flat:
            raise BenchError(f"{cell}: no combinational vector to sweep")
        vectors = [self.vector_values(logic, arc, index, vector, {"vector": str(number)})
                   for number, (arc, index, vector) in enumerate(flat)]
        outputs = {arc["output"] for arc, _, _ in flat}
        if len(outputs) != 1:
            raise BenchError(f"{cell}: sweep handles one output, found {sorted(outputs)}")
        output = outputs.pop()
        values.update(output=output, **self._load_values(output, load, output_size, c_in, slews, ratios, step))
        values["supplies"] = self.kit.supply_lines(values["vdd"])
        deck = render("sweep.sp", values, vectors)
        name = f"sweep_{load}_{len(slews)}x{len(ratios)}_{step[0]}"
        rows = cached_run(deck, self.run_dir(cell), self.kit, self.fingerprint, 7, self.cache, name)
        expected = len(flat) * len(slews) * len(ratios)
        if len(rows) != expected:
            raise BenchError(f"{cell}: sweep gave {len(rows)} points where {expected} were run")
        derate = thresholds(self.header)["derate"]
        results = []
        grid = [(n, s, h) for n in range(len(flat)) for s in slews for h in ratios]
        for (number, slew, ratio), row in zip(grid, rows):
            arc, index, vector = flat[number]
            if int(row[0]) != number or abs(row[1] - slew * 1e-9) > 1e-15 or abs(row[2] / ratio - 1) > 1e-9:
                raise BenchError(f"{cell}: sweep line {row[:3]} out of order, expected vector {number} "
                                 f"slew {slew} ns h {ratio:.4g}")
            d1, t1, d2, t2 = (value * 1e9 for value in row[3:])
            first_rise = vector["sense"] == "positive_unate"
            record = {
                "output": arc["output"], "input": arc["input"], "timing_type": arc["timing_type"], "vector": index,
                "when": vector["when"] or "", "sense": vector["sense"], "load": load,
                "slew": slew, "ratio": ratio, "cap": cap_from_ratio(ratio, output_size, c_in),
                "cell_rise": d1 if first_rise else d2,
                "rise_transition": (t1 if first_rise else t2) * derate,
                "cell_fall": d2 if first_rise else d1,
                "fall_transition": (t2 if first_rise else t1) * derate,
            }
            results.append(record)
        return results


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


def _window(training, point, ratio, load):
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
    ramp = point["slew"] / 0.6
    cap = min(max(min(ramp, fastest) / STEP[0] * 1e-9, STEP_FLOOR_PS * 1e-12), STEP[1] * 1e-12)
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

import csv
import hashlib
import io
import math
import re
import shutil
import subprocess
from pathlib import Path

from gale import kit as kitmod
from gale.loads import INV1_SIZE_UM, cap_from_ratio

DECKS = Path(__file__).resolve().parent.parent / "decks"

# The talk's 16 slews from 0.02 to 1.2 ns, with three more below 0.1 ns, where output slew at light load
# bends too sharply for the 0.08 ns step.
SLEWS = sorted([round(0.02 + 0.08 * k, 4) for k in range(15)] + [1.2] + [0.03, 0.045, 0.065])     # ns
RATIOS = [10 ** (k / 6) for k in range(13)]
STEP_CAP_PS = 10
CONFIRM_SLEW = 0.1
CONFIRM_RATIO = 4.0
CONFIRM_RAIL_SHARE = 0.10
PIN_FANOUT = 4

RESULT_FIELDS = ["output", "input", "vector", "when", "sense", "load", "slew", "ratio", "cap",
                 "cell_rise", "rise_transition", "cell_fall", "fall_transition"]


class BenchError(Exception):
    pass


# DECK TEMPLATES

def render(template, values, vectors=()):
    text = (DECKS / template).read_text()
    begin, end = "*VECTOR BEGIN\n", "*VECTOR END\n"
    if begin in text:
        head, rest = text.split(begin, 1)
        block, tail = rest.split(end, 1)
        if not vectors:
            raise BenchError(f"{template}: no vectors to render")
        text = head + "".join(_fill(block, {**values, **vector}) for vector in vectors) + tail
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
    info = kitmod.corner_info(corner)
    ports = logic["ports"]
    inputs = logic["inputs"]
    return {
        "cell": logic["cell"],
        "corner": corner,
        "section": info["section"],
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


def flat_vectors(arcs, kinds=("combinational",)):
    for arc in arcs["arcs"]:
        if arc["timing_type"] not in kinds:
            continue
        for index, vector in enumerate(arc["vectors"]):
            yield arc, index, vector


THREE_STATE = ("three_state_enable", "three_state_disable")
HOLD_SHARE = 0.10          # the hold source sits 10 % of the swing from the driven rail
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
    for path in [kit.netlist, kit.spiceinit]:
        digest.update(_file_hash(path).encode())
    for folder in (kit.models, kit.osdi):
        files = sorted(path for path in Path(folder).rglob("*") if path.is_file())
        if not files:
            raise BenchError(f"{folder} holds no model files")
        for path in files:
            digest.update(str(path.relative_to(folder)).encode())
            digest.update(_file_hash(path).encode())
    return digest.hexdigest()


def cache_key(deck, fingerprint):
    return hashlib.sha256((fingerprint + "\n" + deck).encode()).hexdigest()


def run_ngspice(deck, run_dir, kit, name="deck"):
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(kit.spiceinit, run_dir / ".spiceinit")
    (run_dir / f"{name}.sp").write_text(deck)
    try:
        proc = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=run_dir, env=kitmod.ngspice_env(),
                              capture_output=True, text=True, check=False)
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    log = proc.stdout + proc.stderr
    (run_dir / f"{name}.log").write_text(log)
    if proc.returncode != 0:
        raise BenchError(f"{run_dir / name}.sp: ngspice exited with {proc.returncode}")
    failed = [line.strip() for line in log.splitlines() if re.search(r"failed!|^\s*Error", line)]
    if failed:
        raise BenchError(f"{run_dir / name}.sp: {failed[0]}")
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
    def __init__(self, kit, corner, header, build):
        self.kit = kit
        self.corner = corner
        self.header = header
        self.build = Path(build)
        self.fingerprint = kit_fingerprint(kit)
        self.cache = self.build / "cache"

    def run_dir(self, cell):
        return self.build / "runs" / cell

    def pin_charge(self, logic, pin, side, name):
        """Charge over swing on one input pin in pF, rising and falling, with a fanout-of-four inv_1 load."""
        output = logic["outputs"][0]
        values = common_values(self.kit, self.corner, self.header, logic)
        values.update(pin=pin, loadnet=f"XFO FO_{output} {output} VDD VSS sg13g2_inv_1 m={PIN_FANOUT}")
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
        return (rise + fall) / 2 / INV1_SIZE_UM

    def pin_capacitances(self, logic, arcs):
        caps = {}
        for pin in logic["inputs"]:
            arc = next((a for a in arcs["arcs"] if a["input"] == pin), None)
            if arc is None:
                raise BenchError(f"{logic['cell']}: input {pin} has no arc, so no side state to measure it in")
            side = arc["vectors"][0]["side"]
            caps[pin] = self.pin_charge(logic, pin, side, f"cin_{pin}")
        return caps

    def vector_values(self, logic, arc, index, vector, extra):
        th = thresholds(self.header)
        first, second = ("fall", "rise") if vector["sense"] == "negative_unate" else ("rise", "fall")
        values = {
            "vector": f"{arc['input']}{index}",
            "input": arc["input"],
            "output": arc["output"],
            "side": " ".join(f"{pin}={level}" for pin, level in vector["side"].items()) or "no side inputs",
            "alter": level_alters(logic, self.header, arc["input"], vector["side"]),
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
                hold = driven + (-1 if driven else 1) * HOLD_SHARE * vdd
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

    def sweep(self, logic, arcs, c_in, load="capacitor", slews=SLEWS, ratios=RATIOS, step_cap_ps=STEP_CAP_PS):
        cell = logic["cell"]
        output_size = logic["output_stage"][logic["outputs"][0]]["size_um"]
        values = common_values(self.kit, self.corner, self.header, logic)
        if load != "capacitor":
            raise BenchError(f"{cell}: load kind '{load}' is not built")
        values.update(
            load=load,
            loadnet="CLOAD {{output}} 0 {cl}",
            slews=" ".join(_number(s * 1e-9) for s in slews),
            ratios=" ".join(repr(float(h)) for h in ratios),
            cap_per_ratio=_number(cap_from_ratio(1.0, output_size, c_in) * 1e-12),
            tmax=f"{step_cap_ps}p",
        )
        flat = list(flat_vectors(arcs))
        vectors = [self.vector_values(logic, arc, index, vector, {"vector": str(number)})
                   for number, (arc, index, vector) in enumerate(flat)]
        outputs = {arc["output"] for arc, _, _ in flat}
        if len(outputs) != 1:
            raise BenchError(f"{cell}: sweep handles one output, found {sorted(outputs)}")
        values["loadnet"] = f"CLOAD {outputs.pop()} 0 {{cl}}"
        deck = render("sweep.sp", values, vectors)
        name = f"sweep_{load}_{step_cap_ps}ps"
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
                "output": arc["output"], "input": arc["input"], "vector": index,
                "when": vector["when"] or "", "sense": vector["sense"], "load": load,
                "slew": slew, "ratio": ratio, "cap": cap_from_ratio(ratio, output_size, c_in),
                "cell_rise": d1 if first_rise else d2,
                "rise_transition": (t1 if first_rise else t2) * derate,
                "cell_fall": d2 if first_rise else d1,
                "fall_transition": (t2 if first_rise else t1) * derate,
            }
            results.append(record)
        return results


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
                row["vector"] = int(row["vector"])
            except (TypeError, ValueError):
                raise BenchError(f"{path}:{number}: garbled results line") from None
            rows.append(row)
    if not rows:
        raise BenchError(f"{path} holds no results")
    return rows

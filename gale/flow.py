import json
import os
import sys
import time
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from pathlib import Path

from gale import arcs as arcmod
from gale import bench as benchmod
from gale import fit as fitmod
from gale import kit as kitmod
from gale import liberty as libmod
from gale import logic as logicmod
from gale import netlist as netmod
from gale.loads import ratio_from_cap
from gale.cellview import grid_text, liberty_cell
from gale.benches import Bench


DEFAULT_CELLS = ["sg13g2_inv_1", "sg13g2_o21ai_1"]
# Cells fitted as one arc with the driving size as a third variable.
FAMILIES = {"inverter": ["sg13g2_inv_1", "sg13g2_inv_2", "sg13g2_inv_4", "sg13g2_inv_8"]}
FIRST_RELEASE = ["sg13g2_inv_1", "sg13g2_inv_2", "sg13g2_inv_4", "sg13g2_inv_8", "sg13g2_o21ai_1", "sg13g2_a221oi_1",
                 "sg13g2_mux2_1", "sg13g2_xnor2_1", "sg13g2_ebufn_2", "sg13g2_nand2_1", "sg13g2_nor2_1", "sg13g2_buf_1"]


PENDING = Path("signoff/pending")


def pending_keys():
    """The key of every row of signoff/pending."""
    if not PENDING.exists():
        raise FlowError(f"{PENDING} is missing")
    return [line.split()[0] for line in PENDING.read_text().splitlines()
            if line.strip() and not line.lstrip().startswith("#")]


def release_cells(kit):
    """The first-release cells as the kit names them, leaving out those that the kit's library lacks."""
    return [kit.cell(cell) for cell in FIRST_RELEASE if cell in kit.counterparts]


# the word on gale's command line that names every cell of the kit's whole library
WHOLE = "whole"


def named_cells(kit, words):
    """The cells that a command line names, each a cell of the kit's netlist, the word whole standing for the
    kit's whole library. A name that the kit does not have stops the run with that name."""
    cells = []
    for word in words:
        if word == WHOLE:
            if not kit.whole_library:
                raise FlowError(f"kit {kit.name} lists no whole library (whole_library in its kit description)")
            cells += kit.whole_library
        else:
            cells.append(word)
    have = set(netmod.subckt_names(kit))
    absent = [cell for cell in cells if cell not in have]
    if absent:
        raise FlowError(f"kit {kit.name} has no cell {', '.join(absent)} in {Path(kit.netlist).name}")
    return list(dict.fromkeys(cells))


# the key of signoff/pending's row for a cell of the whole library that no configuration builds yet
WHOLE_ROW = "build:whole-library-"


def whole_library_rows(kit, keys):
    """Rows that signoff/pending (keys) lacks for the cells of the kit's whole library that no configuration
    characterises, and rows that it holds for a cell that one does or that the whole library does not list."""
    built = set(release_cells(kit))
    wanted = {WHOLE_ROW + cell for cell in kit.whole_library if cell not in built}
    held = {key for key in keys if key.startswith(WHOLE_ROW)}
    return sorted(wanted - held), sorted(held - wanted)


def families(kit):
    return {name: [kit.cell(cell) for cell in members if cell in kit.counterparts] for name, members in FAMILIES.items()}


def left_out(corner, kit=None):
    """Cells that signoff/pending lists as not in the kit's library at this corner."""
    prefix = f"{(kit or kitmod.open_kit()).config}:liberty:"
    return {key[len(prefix):].split("/")[0] for key in pending_keys()
            if key.startswith(prefix) and key.endswith(f"/{corner}/present")}


def library_cells(corner, kit=None):
    kit = kit or kitmod.open_kit()
    out = left_out(corner, kit)
    return [cell for cell in release_cells(kit) if cell not in out]


class FlowError(Exception):
    pass


def worker_count():
    """GALE_JOBS, or the cores that this process may run on (taskset narrows them, os.cpu_count does not)."""
    value = os.environ.get("GALE_JOBS")
    if value is None:
        return len(os.sched_getaffinity(0))
    if not value.isdigit() or int(value) < 1:
        raise FlowError(f"GALE_JOBS must be a whole number of workers, got '{value}'")
    return int(value)


def build_root():
    return Path(os.environ.get("GALE_BUILD", "build"))


# STEPS


def step_logic(kit, cell, build):
    data = logicmod.derive(netmod.read_subckt(kit, cell))
    logicmod.write_logic(build / "logic" / f"{cell}.json", data)
    return data


def step_arcs(logic, build):
    data = arcmod.discover(logic)
    arcmod.write_arcs(build / "arcs" / f"{logic['cell']}.json", data)
    return data


def c_in_measures(kit, corner, header, build):
    """c_in in pF per size unit by charge over swing on a ramp, and again by a step through a resistor; a run
    stops if they disagree."""
    inverter = logicmod.derive(netmod.read_subckt(kit, kit.mapping["inverter"]))
    bench = Bench(kit, corner, header, build, "c_in")
    c_in, again = bench.c_in(inverter), bench.c_in_by_step(inverter)
    if not benchmod.c_in_agrees(c_in, again):
        raise FlowError(f"c_in is {c_in:.5g} pF/{kit.size_unit} by charge over swing and {again:.5g} "
                        f"pF/{kit.size_unit} by a step through {benchmod.CIN_STEP_RESISTOR:g} Ohm, more than "
                        f"{100 * benchmod.CIN_STEP_SHARE:g} % apart")
    return c_in, again


def c_in_for(kit, corner, header, build):
    return c_in_measures(kit, corner, header, build)[0]


def step_pins(kit, corner, header, logic, arcs, build):
    """Each input pin's capacitance that the Liberty carries, its charge over swing and its delay-equivalent and
    stage-equivalent capacitances, written to results/CORNER/CELL.caps.json."""
    bench = Bench(kit, corner, header, build, "pins")
    pins, charges, delays, stages = bench.pin_capacitances(logic, arcs)
    caps = {
        "pins": {pin: {"rise_capacitance": rise, "fall_capacitance": fall} for pin, (rise, fall) in pins.items()},
        "charge_over_swing": {pin: {"rise_capacitance": rise, "fall_capacitance": fall}
                              for pin, (rise, fall) in charges.items()},
        "delay_equivalent": {pin: {"rise_capacitance": rise, "fall_capacitance": fall}
                             for pin, (rise, fall) in delays.items()},
        "stage_equivalent": {pin: {"rise_capacitance": value[0], "fall_capacitance": value[1]}
                             for pin, value in stages.items() if value is not None},
    }
    if logic["cell"] == kit.mapping[benchmod.SECOND_DRIVER["cell"]]:
        pin, driver = logic["inputs"][0], kit.mapping[benchmod.SECOND_DRIVER["driver"]]
        vector = next(a for a in arcs["arcs"] if a["input"] == pin)["vectors"][0]
        # the bench's delay-equivalent measure is found again through a second driver, with the same load on the
        # pin's cell; the stage-equivalent one moves with the driver's strength (inv_1 A: 4 % through nand2_1,
        # an expected failure of tests/test_bench.py listed in signoff/pending) and is recorded beside it
        found = bench.pin_equivalent(logic, pin, vector["side"], charges[pin], driver, vector["sense"],
                                     fanout=bench.effort_fanout(charges[pin]))
        again = found["delay"]
        caps["second_driver"] = {"pin": pin, "driver": driver, "rise_capacitance": again[0],
                                 "fall_capacitance": again[1], "stage": list(found["stage"])}
        rise_ok, fall_ok = benchmod.capacitance_agrees(delays[pin], again)
        if not (rise_ok and fall_ok):
            raise benchmod.BenchError(
                f"{logic['cell']} pin {pin}: {1e3 * delays[pin][0]:.4g} fF rise and {1e3 * delays[pin][1]:.4g} fF fall "
                f"through {kit.mapping[benchmod.DRIVER]}, {1e3 * again[0]:.4g} and {1e3 * again[1]:.4g} fF through "
                f"{driver}, delay-equivalent, more than {100 * benchmod.SECOND_DRIVER_SHARE:g} % apart")
    path = build / "results" / corner / f"{logic['cell']}.caps.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(caps, indent=1))
    return caps


def named_pin(kit):
    """The lightest input pin that the kit description names, as (cell, pin), once it is found to be an input
    of a cell of the kit."""
    cell, pin = kit.lightest_pin
    source = f"kits/{kit.name}.toml"
    try:
        logic = logicmod.derive(netmod.read_subckt(kit, cell))
    except netmod.NetlistError as error:
        raise FlowError(f"{source} names {cell} pin {pin} as the lightest pin, but {cell} is not in the kit: "
                        f"{error}") from None
    if pin not in logic["inputs"]:
        raise FlowError(f"{source} names {cell} pin {pin} as the lightest pin, but {pin} is not an input of {cell} "
                        f"(its inputs are {', '.join(logic['inputs'])})")
    return cell, pin


def pin_load(data, pin):
    """The lightest load that a pin of a caps file gives: the smallest of its rise and fall capacitance, as the
    Liberty carries it and delay-equivalent, so that the load axes reach below the Liberty's value of the pin
    and the delay-equivalent value that a driver sees at its 50 % point."""
    return min(min(value["rise_capacitance"], value["fall_capacitance"])
               for value in (data["pins"][pin], data["delay_equivalent"][pin]))


def check_lightest(kit, caps, lightest):
    """Fails if a pin of caps ({cell: contents of its caps file}) is lighter than the kit's named pin, whose
    load in pF is lightest."""
    lighter = sorted((pin_load(data, pin), cell, pin) for cell, data in caps.items()
                     for pin in data["pins"] if pin_load(data, pin) < lightest)
    if lighter:
        value, cell, pin = lighter[0]
        named_cell, named = kit.lightest_pin
        raise FlowError(f"{cell} pin {pin} ({1e3 * value:.6g} fF) is lighter than {named_cell} pin {named} "
                        f"({1e3 * lightest:.6g} fF), the lightest pin that kits/{kit.name}.toml names")


def step_checks(kit, corner, header, logic, arcs, c_in, build, ratios):
    """Confirmation, the step check and the three-state second measures, with the pin capacitances, in
    results/CORNER/CELL.pins.json."""
    bench = Bench(kit, corner, header, build, "checks")
    cell = logic["cell"]
    bench.confirm(logic, arcs, c_in)
    caps = json.loads((build / "results" / corner / f"{cell}.caps.json").read_text())
    step_error, step_where = bench.step_check(logic, arcs, c_in, ratios)
    outputs, measures, three_state = bench.three_state_checks(logic, arcs)
    extra = {
        **caps,
        "outputs": {pin: {"rise_capacitance": rise, "fall_capacitance": fall} for pin, (rise, fall) in outputs.items()},
        "output_measures": measures,
        "step_error_pct": step_error, "step_error_at": step_where, "three_state_checks": three_state,
    }
    path = build / "results" / corner / f"{cell}.pins.json"
    path.write_text(json.dumps(extra, indent=1))
    return extra


def step_sweep(kit, corner, header, logic, arcs, c_in, build, load, ratios, chosen=None, three_state=True, job=None):
    """The training sweep of one load kind: one ngspice session for the combinational vectors (those chosen,
    or all), and the three-state benches unless three_state is false. job names the run folder (default: the
    load kind)."""
    bench = Bench(kit, corner, header, build, (job or load).replace(":", "_"))
    rows = []
    if any(arc["timing_type"] == "combinational" for arc in arcs["arcs"]) and (chosen is None or chosen):
        rows += bench.sweep(logic, arcs, c_in, load, bench.slews, ratios, chosen=chosen)
    if three_state:
        rows += bench.sweep_three_state(logic, arcs, c_in, load, ratios)
    return rows


def _open(kit, cell, corner, build):
    header = kitmod.read_header(kit, corner)
    logic = step_logic(kit, cell, build)
    return header, logic, step_arcs(logic, build)


# Every job takes its kit and corner from its caller, never from the environment, so that one pool runs jobs of
# several kits and corners (finding H4).


def pins_job(kit, cell, corner, build):
    start = time.time()
    header, logic, arcs = _open(kit, cell, corner, build)
    return step_pins(kit, corner, header, logic, arcs, build), time.time() - start


def lightest_pin_job(kit, cell, pin, corner, build):
    """The load of the named pin alone, the smallest of its rise and fall capacitance, as the Liberty carries it
    and delay-equivalent, in pF. Its cell's own pins job finds the same decks in the cache."""
    start = time.time()
    header = kitmod.read_header(kit, corner)
    logic = logicmod.derive(netmod.read_subckt(kit, cell))
    pins, _, delays, _ = Bench(kit, corner, header, build, "lightest").pin_capacitances(logic, arcmod.discover(logic),
                                                                                         [pin])
    return min(*pins[pin], *delays[pin]), time.time() - start


def c_in_job(kit, corner, build):
    """c_in by charge over swing and by a step, as c_in_measures gives them, and the job's seconds."""
    start = time.time()
    return c_in_measures(kit, corner, kitmod.read_header(kit, corner), build), time.time() - start


def checks_job(kit, cell, corner, c_in, build, ratios):
    start = time.time()
    header, logic, arcs = _open(kit, cell, corner, build)
    step_checks(kit, corner, header, logic, arcs, c_in, build, ratios)
    return time.time() - start


def sweep_job(kit, cell, corner, c_in, build, load, ratios, chosen=None, three_state=True, job=None):
    start = time.time()
    header, logic, arcs = _open(kit, cell, corner, build)
    rows = step_sweep(kit, corner, header, logic, arcs, c_in, build, load, ratios, chosen, three_state, job)
    return rows, time.time() - start


def fit_part_job(rows, build):
    """The fit of one part of a split cell's rows: its surfaces."""
    start = time.time()
    return fitmod.fit_cell(rows, build / "cache" / "fit"), time.time() - start


# A cell with more vectors than SPLIT_VECTORS sweeps and fits each related pin of each load kind as a job of its
# own, so that mux4_1's 64 vectors make jobs of 16 (finding G1).
SPLIT_VECTORS = 12


def sweep_parts(arcs, load, chosen=None):
    """The sweep jobs of one cell on one load kind, as {job name: (load, vectors or None for all, whether it runs
    the three-state benches)}. chosen narrows the combinational vectors (the active-load sample). A cell of
    SPLIT_VECTORS vectors or fewer has one job named by the load kind; a larger one has a job for each related
    pin of its combinational arcs, named LOAD:PIN, the first of them with the three-state benches."""
    if arcmod.vector_count(arcs) <= SPLIT_VECTORS:
        return {load: (load, chosen, True)}
    every = [(pin, number) for pin, number, _ in arcmod.combinational_vectors(arcs)]
    pins = list(dict.fromkeys(pin for pin, _ in every))
    parts = {}
    for index, pin in enumerate(pins):
        vectors = {(p, n) for p, n in every if p == pin and (chosen is None or (p, n) in chosen)}
        if vectors or index == 0:
            parts[f"{load}:{pin}"] = (load, vectors, index == 0)
    return parts


def part_order(surfaces, rows):
    """Surfaces fitted in parts, in the order that one fit of all rows gives them."""
    order = {}
    for row in rows:
        key = (row["output"], row["input"], row["timing_type"], row["vector"], row["load"])
        order.setdefault(key, len(order))
    return sorted(surfaces, key=lambda s: (order[(s["output"], s["input"], s["timing_type"], s["vector"], s["load"])],
                                           benchmod.QUANTITIES_OF[s["timing_type"]].index(s["quantity"])))


def drive_size(logic):
    return logic["output_stage"][logic["outputs"][0]]["size"]


def training_axes(kit, cells, lightest, c_in):
    """Training load ratios of every cell and load kind. A cell's axis reaches its lightest load ratio, and a
    family, fitted as one arc, shares the lightest axis of its members."""
    lowest = {}
    for cell in cells:
        logic = logicmod.derive(netmod.read_subckt(kit, cell))
        lowest[cell] = min(1.0, ratio_from_cap(lightest, drive_size(logic), c_in))
    for group in fit_jobs(cells, kit):
        shared = min(lowest[cell] for cell in group)
        lowest.update({cell: shared for cell in group})
    return {cell: {load: benchmod.ratio_axis(load, lowest[cell]) for load in benchmod.LOAD_KINDS} for cell in cells}


def job_cost(kit, cell, job, axes, chosen=None, three_state=True):
    """Relative cost of a bench job, for starting the longest first: points times devices. chosen narrows the
    combinational vectors of the job, and three_state false leaves out the three-state benches."""
    logic = logicmod.derive(netmod.read_subckt(kit, cell))
    arcs = arcmod.discover(logic)
    vectors = arcmod.vector_count(arcs)
    devices = len(logic["devices"])
    # a pins job takes the place of the checks that follow it
    if job in ("pins", "checks"):
        return vectors * devices * 10 + len(axes["capacitor"]) * devices * 20
    combinational = len(arcmod.combinational_vectors(arcs))
    if not three_state:
        vectors = combinational
    if chosen is not None:
        vectors -= combinational - len(chosen)
    load_devices = 2 if job in benchmod.ACTIVE_KINDS else 0
    return vectors * len(benchmod.SLEWS) * len(axes[job]) * (devices + load_devices)


# ACTIVE-LOAD SAMPLE


def active_sample(kit, cells, text):
    """Which vectors of which cells run on the active load. text holds words CELL (every vector),
    CELL:PIN/N,PIN/N (those combinational vectors) or all (every vector of every cell of the run), and an empty
    text runs no active load. Returns {cell: set of (pin, vector number), or None for every vector}; a cell
    that is not there has no active load. A cell on the active load runs its three-state groups whole."""
    sample = {}
    for word in text.split():
        if word == "all":
            sample.update({cell: None for cell in cells})
            continue
        cell, _, spec = word.partition(":")
        try:
            logic = logicmod.derive(netmod.read_subckt(kit, cell))
        except netmod.NetlistError as error:
            raise FlowError(f"{cell} is named in the active-load sample but is not in the kit: {error}") from None
        if cell not in cells:
            raise FlowError(f"{cell} is named in the active-load sample but is not in this run")
        if cell in sample:
            raise FlowError(f"{cell} is named twice in the active-load sample")
        if not spec:
            sample[cell] = None
            continue
        chosen = set()
        for item in spec.split(","):
            pin, _, number = item.partition("/")
            if not pin or not number.isdigit():
                raise FlowError(f"{cell}: cannot read '{item}' of the active-load sample, PIN/VECTOR was expected")
            chosen.add((pin, int(number)))
        arcmod.check_selection(arcmod.discover(logic), chosen)
        sample[cell] = chosen
    for members in families(kit).values():
        present = {cell: sample.get(cell, "none") for cell in members if cell in cells}
        if len({repr(sorted(value) if isinstance(value, set) else value) for value in present.values()}) > 1:
            raise FlowError(f"the family {', '.join(present)} is fitted together, so its members take the same "
                            f"vectors on the active load")
    return sample


def not_built(arcs, sample_entry, present):
    """The groups of a cell that this run leaves off the active loads, as the model file records them: one
    entry for each active load kind."""
    if present and sample_entry is None:
        return []
    out = []
    for load in benchmod.ACTIVE_KINDS:
        for arc in arcs["arcs"]:
            if arc["timing_type"] != "combinational":
                if not present:
                    out.append({"load": load, "input": arc["input"], "timing_type": arc["timing_type"], "vector": 0})
                continue
            for number, vector in enumerate(arc["vectors"]):
                if not present or (arc["input"], number) not in sample_entry:
                    out.append({"load": load, "input": arc["input"], "timing_type": "combinational",
                                "vector": number, "when": vector["when"]})
    return out


def fit_job(cells, corner, c_in, lightest, build, skipped):
    """Fit one cell, or a family of cells together over their driving size; write each member's model.
    skipped: {cell: the groups that this run leaves off the active load}."""
    start = time.time()
    rows = []
    logics = {cell: logicmod.read_logic(build / "logic" / f"{cell}.json") for cell in cells}
    for cell in cells:
        member = benchmod.read_results(build / "results" / corner / f"{cell}.csv")
        if len(cells) > 1:
            size = logics[cell]["output_stage"][logics[cell]["outputs"][0]]["size"]
            member = [{**row, "size": size} for row in member]
        rows += member
    surfaces = fitmod.fit_cell(rows, build / "cache" / "fit")
    for cell in cells:
        fitmod.write_model(build / "models" / corner / f"{cell}.json",
                           model_entry(cell, logics[cell], corner, c_in, lightest, cells if len(cells) > 1 else None,
                                       skipped[cell], surfaces))
    return {cell: time.time() - start for cell in cells}


def model_entry(cell, logic, corner, c_in, lightest, family, skipped, surfaces):
    return {"cell": cell, "corner": corner, "c_in": c_in, "lightest_load_pf": lightest, "family": family,
            "drive_size": drive_size(logic), "not_built": skipped, "surfaces": surfaces}


def fit_jobs(cells, kit=None):
    """Each family whose members are all in the run is one job; every other cell is a job of its own."""
    jobs, taken = [], set()
    for members in families(kit or kitmod.open_kit()).values():
        present = [cell for cell in members if cell in cells]
        if present and len(present) != len(members):
            raise FlowError(f"the family {', '.join(members)} is fitted together; run all of it, not "
                            f"{', '.join(present)}")
        if present:
            jobs.append(present)
            taken.update(present)
    return jobs + [[cell] for cell in cells if cell not in taken]


class KitRun:
    """Steps 3 to 5 of one kit at one corner, as jobs of a pool that it shares with other kits and corners.
    The pin that the kit description names as the lightest is benched first, beside c_in, because its
    capacitance sets every load axis. Then each cell has a job for its pins, one for its checks once its pins
    are known, and one sweep for each load kind. sample ({cell: vectors or None}, see active_sample) narrows
    the active load, and by default every vector of every cell runs on it. A fit is offered as soon as the
    benches of its cells end, and a cell's Liberty as soon as its fit ends. A failed bench of the named pin, or
    a pin lighter than it, stops the whole pool."""

    def __init__(self, kit, corner, cells, build, sample=None):
        kit.corner(corner)
        self.kit, self.corner, self.cells, self.build = kit, corner, list(cells), Path(build)
        self.named = named_pin(kit)
        self.sample = {cell: None for cell in cells} if sample is None else sample
        self.groups = fit_jobs(cells, kit)
        self.reports, self.failures = {}, {}
        self.seconds = {cell: {"bench": 0.0, "fit": 0.0} for cell in cells}
        self.arcs_of = {cell: arcmod.discover(logicmod.derive(netmod.read_subckt(kit, cell))) for cell in cells}
        self.parts = {cell: {name: part for load in ("capacitor", *(benchmod.ACTIVE_KINDS if cell in self.sample else ()))
                             for name, part in sweep_parts(self.arcs_of[cell], load, self.sample.get(cell)
                                                           if load in benchmod.ACTIVE_KINDS else None).items()}
                      for cell in cells}
        # a split cell fits each sweep job's rows as soon as that job ends, and its model is written once all end
        self.split = {cell for cell in cells if any(":" in name for name in self.parts[cell])}
        for group in self.groups:
            if len(group) > 1 and self.split & set(group):
                raise FlowError(f"the family {', '.join(group)} is fitted together, so none of its members may have "
                                f"more than {SPLIT_VECTORS} vectors")
        self.rows = {cell: {} for cell in cells}
        self.surfaces = {cell: [] for cell in self.split}
        self.fitting = {cell: set(self.parts[cell]) for cell in self.split}
        self.fit_total, self.timeline = 0.0, []
        self.waiting = {cell: {"pins", "checks", *self.parts[cell]} for cell in cells}
        self.total = (2 + sum(len(jobs) for jobs in self.waiting.values()) + len(cells)
                      + sum(len(self.parts[group[0]]) if group[0] in self.split else 1 for group in self.groups))
        self.started = set()
        self.lightest = self.c_in = self.c_in_again = self.axes = self.group_costs = None
        self.skipped = {cell: not_built(self.arcs_of[cell], self.sample.get(cell), cell in self.sample)
                        for cell in cells}

    def name(self):
        return f"{self.kit.name} {self.corner}"

    def ended(self, cell, job, spent, begin, error=None):
        self.timeline.append((cell, job, spent, time.time() - begin, error))
        what = f"ended after {spent:.0f} s" if error is None else f"failed ({error})"
        print(f"gale: {self.name()} {cell} {job} {what}, {len(self.timeline)} of its jobs done, "
              f"{self.total - len(self.timeline)} left", flush=True)

    def start(self, offer):
        """The named pin and c_in, which every other job waits for."""
        offer(self, "lightest", self.named[0], "lightest pin", None, lightest_pin_job, self.kit, *self.named,
              self.corner, self.build)
        offer(self, "c_in", self.kit.mapping["inverter"], "c_in", None, c_in_job, self.kit, self.corner, self.build)

    def cost(self, cell, job):
        if job == "pins":
            return job_cost(self.kit, cell, job, self.axes[cell])
        load, chosen, three_state = self.parts[cell][job]
        return job_cost(self.kit, cell, load, self.axes[cell], chosen, three_state)

    def chain_cost(self, cell):
        """The bench cost of the fit group of a cell, all of whose jobs end before its fit and Liberty can
        start: the inverter family's many small jobs make one long chain."""
        if self.group_costs is None:
            self.group_costs = {}
            for group in self.groups:
                total = sum(self.cost(member, job) for member in group for job in ("pins", *self.parts[member]))
                self.group_costs.update({member: total for member in group})
        return self.group_costs[cell]

    def offer_bench(self, offer, cell, job):
        # a bench goes by the cost of its chain, then by its own
        if job == "pins":
            offer(self, "bench", cell, job, (self.chain_cost(cell), self.cost(cell, job)), pins_job, self.kit, cell,
                  self.corner, self.build)
        elif job == "checks":
            # the checks take the place of the pins job in its cost
            offer(self, "bench", cell, job, (self.chain_cost(cell), self.cost(cell, "pins")), checks_job, self.kit,
                  cell, self.corner, self.c_in, self.build, self.axes[cell]["capacitor"])
        else:
            load, chosen, three_state = self.parts[cell][job]
            offer(self, "bench", cell, job, (self.chain_cost(cell), self.cost(cell, job)), sweep_job, self.kit, cell,
                  self.corner, self.c_in, self.build, load, self.axes[cell][load], chosen, three_state, job)

    def fail(self, cell, error, drop):
        self.failures.setdefault(cell, f"{type(error).__name__}: {error}")
        drop(self, cell)

    def ready(self, group):
        return all(not self.waiting[cell] for cell in group) and not any(cell in self.failures for cell in group)

    def model_of_parts(self, cell, offer):
        """A split cell's model once its benches and the fits of all its parts have ended, then its Liberty."""
        if self.waiting[cell] or self.fitting[cell] or cell in self.failures or (cell,) in self.started:
            return
        self.started.add((cell,))
        every = [row for name in self.parts[cell] for row in self.rows[cell][name]]
        logic = logicmod.read_logic(self.build / "logic" / f"{cell}.json")
        fitmod.write_model(self.build / "models" / self.corner / f"{cell}.json",
                           model_entry(cell, logic, self.corner, self.c_in, self.lightest, None, self.skipped[cell],
                                       part_order(self.surfaces[cell], every)))
        self.rows[cell] = {}
        offer(self, "liberty", cell, None, None, liberty_cell, cell, self.corner, self.build, self.kit)

    def finished(self, kind, cell, job, result, error, begin, offer, drop):
        """One job of this kit and corner has ended, with its result or its error."""
        build, corner = self.build, self.corner
        if error is not None:
            name = job if kind == "bench" else f"fit:{job}" if kind == "fit part" else kind
            self.ended(cell, name, None, begin, f"{type(error).__name__}: {error}")
            if kind in ("lightest", "c_in"):
                raise error
            for member in (job if kind == "fit" else [cell]):
                self.fail(member, error, drop)
            return
        if kind in ("lightest", "c_in"):
            if kind == "lightest":
                self.lightest, spent = result
                self.ended(cell, "lightest pin", spent, begin)
            else:
                (self.c_in, self.c_in_again), spent = result
                self.ended(cell, "c_in", spent, begin)
            if self.lightest is not None and self.c_in is not None:
                self.axes = training_axes(self.kit, self.cells, self.lightest, self.c_in)
                for cell_ in self.cells:
                    for job_ in sorted(self.waiting[cell_] - {"checks"}):
                        self.offer_bench(offer, cell_, job_)
            return
        if kind == "bench":
            if job == "checks":
                spent = result
            elif job == "pins":
                caps, spent = result
            else:
                self.rows[cell][job], spent = result
                if cell in self.split:
                    offer(self, "fit part", cell, job, None, fit_part_job, self.rows[cell][job], build)
            self.seconds[cell]["bench"] += spent
            self.ended(cell, job, spent, begin)
            if job == "pins":
                try:
                    check_lightest(self.kit, {cell: caps}, self.lightest)
                except FlowError as problem:
                    raise FlowError(f"{self.name()}: {problem}") from None
                self.offer_bench(offer, cell, "checks")
            self.waiting[cell].discard(job)
            if not self.waiting[cell]:
                benchmod.write_results(build / "results" / corner / f"{cell}.csv",
                                       [row for name in self.parts[cell] for row in self.rows[cell][name]])
                if cell not in self.split:
                    self.rows[cell] = {}
            if cell in self.split:
                self.model_of_parts(cell, offer)
                return
            for group in self.groups:
                if cell in group and tuple(group) not in self.started and self.ready(group):
                    self.started.add(tuple(group))
                    offer(self, "fit", group[0], group, None, fit_job, group, corner, self.c_in, self.lightest, build,
                          {member: self.skipped[member] for member in group})
        elif kind == "fit part":
            found, spent = result
            self.surfaces[cell] += found
            self.fitting[cell].discard(job)
            self.fit_total += spent
            self.seconds[cell]["fit"] += spent
            self.ended(cell, f"fit:{job}", spent, begin)
            self.model_of_parts(cell, offer)
        elif kind == "fit":
            self.fit_total += max(result.values())
            self.ended(", ".join(job), "fit", max(result.values()), begin)
            for member, spent in result.items():
                self.seconds[member]["fit"] = spent
                offer(self, "liberty", member, None, None, liberty_cell, member, corner, build, self.kit)
        else:
            self.ended(cell, "liberty", result["seconds_liberty"], begin)
            self.reports[cell] = result
            self.reports[cell]["seconds"] = self.seconds[cell]
            self.reports[cell]["active_not_built"] = sum(entry["load"] == "active" for entry in self.skipped[cell])

    def close(self, wall):
        """Marks the cells of a fit group that never started, and writes the run summary, which it returns."""
        for group in self.groups:
            if tuple(group) not in self.started:
                for cell in group:
                    self.failures.setdefault(cell, "FlowError: a member of its fit group failed")
        return write_summary(self.build, self.corner, (self.c_in, self.c_in_again), self.reports, self.failures,
                             self.fit_total, self.timeline,
                             f"{1e3 * self.lightest:.4g} fF, {self.named[0]} pin {self.named[1]}", wall, self.groups,
                             kit=self.kit)


# The order in which ready jobs take a free worker: c_in and the named pin, which every bench waits for, then
# fits and Liberty, which end the chains that have run their benches, then benches, those of the costliest
# chain (fit group) first and within it the costliest first.
RANK = {"lightest": 0, "c_in": 0, "fit": 1, "fit part": 1, "liberty": 1, "bench": 2}


def job_key(kind, cost, order):
    """Where a ready job stands in the queue, the least first: its RANK, then for a bench the larger chain cost
    and own cost (cost is the pair, None for any other job), then the order in which jobs were offered."""
    chain, own = cost or (0, 0)
    return RANK[kind], -chain, -own, order


def run_pool(runs, jobs):
    """The jobs of several KitRuns in one pool of jobs workers. A worker that comes free takes the first ready
    job by RANK, a bench by the cost of its chain and then its own. Each KitRun writes its own run summary, and
    the pool's is build/reports/run_pool.md. Returns {run: (reports, failures)}."""
    if len({(run.kit.name, run.corner) for run in runs}) != len(runs):
        raise FlowError("a kit and corner is named twice in one run")
    if len({run.build for run in runs}) != 1:
        raise FlowError("the runs of one pool write one build")
    named = [cell for run in runs for cell in run.cells]
    twice = sorted({cell for cell in named if named.count(cell) > 1 and
                    len({run.kit.name for run in runs if cell in run.cells}) > 1})
    if twice:
        raise FlowError(f"{', '.join(twice)} is a cell of two kits of the run")
    begin, order, ready, running = time.time(), [0], [], {}

    def offer(run, kind, cell, job, cost, function, *args):
        order[0] += 1
        ready.append((job_key(kind, cost, order[0]), run, kind, cell, job, function, args))

    def drop(run, cell):
        """A failed cell's benches that have not started leave the queue."""
        for item in [item for item in ready if item[1] is run and item[3] == cell and item[2] == "bench"]:
            ready.remove(item)
            run.ended(cell, item[4], None, begin, "cancelled")

    workers = max(1, jobs)
    with ProcessPoolExecutor(max_workers=workers) as pool:
        for run in runs:
            run.start(offer)
        while ready or running:
            ready.sort(key=lambda item: item[0])
            while ready and len(running) < workers:
                _, run, kind, cell, job, function, args = ready.pop(0)
                running[pool.submit(function, *args)] = (run, kind, cell, job)
            done, _ = wait(list(running), return_when=FIRST_COMPLETED)
            for future in done:
                run, kind, cell, job = running.pop(future)
                error = future.exception()
                try:
                    run.finished(kind, cell, job, None if error else future.result(), error, begin, offer, drop)
                except Exception:
                    ready.clear()
                    for other in running:
                        other.cancel()
                    print("gale: the run stops once the running jobs end", flush=True)
                    raise
    wall = time.time() - begin
    write_pool_summary(runs[0].build, runs, wall, [run.close(wall) for run in runs])
    return {run: (run.reports, run.failures) for run in runs}


def run(cells, corner, build, jobs, sample=None, kit=None):
    """Steps 3 to 5 of one kit at one corner (see KitRun) in a pool of its own."""
    one = KitRun(kit or kitmod.open_kit(), corner, cells, build, sample)
    return run_pool([one], jobs)[one]


def write_pool_summary(build, runs, wall, summaries):
    """The pool's wall seconds, and each kit and corner's core-seconds by kind of job and longest chain, as its
    own run summary (summaries, in the order of runs) gives them."""
    lines = ["# GALE run pool", "", f"The pool took {wall:.0f} s for {len(runs)} kit and corner pairs.", "",
             "| kit | corner | cells | core-seconds of jobs | by kind | longest chain | failed cells |",
             "|---|---|---|---|---|---|---|"]
    data = {"wall_seconds": wall, "runs": []}
    for run, summary in zip(runs, summaries):
        kinds, chain = summary["core_seconds"], summary.get("longest_chain")
        chain_text = (f"{chain['bench']} {chain['bench_seconds']:.0f} s, fit {chain['fit_seconds']:.0f} s, Liberty "
                      f"{chain['liberty_seconds']:.0f} s" if chain else "none, a cell failed")
        lines.append(f"| {run.kit.name} | {run.corner} | {len(run.cells)} | {sum(kinds.values()):.0f} | "
                     + ", ".join(f"{kind} {value:.0f}" for kind, value in sorted(kinds.items()))
                     + f" | {chain_text} | {', '.join(sorted(run.failures)) or 'none'} |")
        data["runs"].append({"kit": run.kit.name, "corner": run.corner, "cells": run.cells, "core_seconds": kinds,
                             "longest_chain": chain["seconds"] if chain else None, "failures": run.failures})
    (build / "reports").mkdir(parents=True, exist_ok=True)
    (build / "reports" / "run_pool.md").write_text("\n".join(lines) + "\n")
    (build / "reports" / "run_pool.json").write_text(json.dumps(data, indent=1))
    print("\n".join(lines))


def liberty_step(cells, corner, build, jobs, kit=None):
    """Step 5 alone for each cell, from the models, pin files and results that the build holds."""
    kit = kit or kitmod.open_kit()
    with ProcessPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {cell: pool.submit(liberty_cell, cell, corner, build, kit) for cell in cells}
        for cell, future in futures.items():
            report = future.result()
            print(f"gale: {cell} liberty ended after {report['seconds_liberty']:.0f} s, "
                  f"{report['bytes']} bytes, {'in the library' if report['met'] else report['left_out']}", flush=True)


def _worst_fit(report, load):
    fits = [f for f in report["fit"] if f["load"] == load and f["worst_ratio"] is not None]
    if not fits:
        return "none"
    worst = max(fits, key=lambda f: f["worst_ratio"])
    return f"{worst['worst_pct']:.2f} % / {worst['worst_ps']:.2f} ps ({worst['input']} {worst['quantity']})"


# PATHS


def job_seconds(timeline):
    """Core-seconds of the jobs that ended, by kind of job: the parts of a split cell's sweeps and fits count
    under their load kind and under fit."""
    totals = {}
    for _, job, spent, _, error in timeline:
        if error is None:
            kind = job.split(":")[0]
            totals[kind] = totals.get(kind, 0.0) + spent
    return totals


def longest_chain(timeline, groups):
    """The fit group whose slowest bench job, fit and slowest Liberty job take longest one after the other:
    (seconds, group, slowest bench job, its seconds, fit seconds, Liberty seconds). A split cell's sweep part
    is followed by the fit of its own rows."""
    spent = {(cell, job): seconds for cell, job, seconds, _, error in timeline if error is None}
    chains = []
    for group in groups:
        benches, fit = [], spent.get((", ".join(group), "fit"))
        for cell, job in spent:
            if cell not in group or not (job == "checks" or job.split(":")[0] in benchmod.LOAD_KINDS):
                continue
            own_fit = spent.get((cell, f"fit:{job}"), 0.0) if ":" in job else 0.0
            benches.append((spent[cell, job] + own_fit, spent[cell, job], own_fit, f"{cell} {job}"))
        parts = any(own_fit for _, _, own_fit, _ in benches)
        liberty = [spent[cell, "liberty"] for cell in group if (cell, "liberty") in spent]
        if not benches or (fit is None and not parts) or not liberty:
            continue
        _, bench_seconds, own_fit, bench_job = max(benches)
        fit = own_fit if fit is None else fit
        chains.append((bench_seconds + fit + max(liberty), group, bench_job, bench_seconds, fit, max(liberty)))
    if not chains:
        raise FlowError("no fit group ran its benches, its fit and its Liberty")
    return max(chains, key=lambda chain: chain[0])


def write_summary(build, corner, c_in, reports, failures, fit_total=None, timeline=(), lightest=None, wall=None,
                  groups=(), kit=None):
    c_in, again = c_in
    kit = kit or kitmod.open_kit()
    unit = kit.size_unit
    lines = [f"# GALE run of {kit.name} at {corner}", "",
             f"c_in {c_in:.5g} pF/{unit} by charge over swing, {again:.5g} pF/{unit} by a step through "
             f"{benchmod.CIN_STEP_RESISTOR:g} Ohm", ""]
    if lightest:
        lines += [f"Lightest load {lightest}, the pin that kits/{kit.name}.toml names as the lightest of the "
                  f"library", ""]
    lines += ["Bench seconds add up the cell's jobs. A family is fitted as one job, and each member shows its time.", "",
              "| cell | bench seconds | fit seconds | step error | Liberty grids | bytes | interpolation worst ratio | "
              "read at 32 steps | "
              "remedy | fit worst in-sample, capacitor | fit worst in-sample, active | fit worst in-sample, active_fo1 | "
              "groups off the active loads | in Liberty |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for cell, report in sorted(reports.items()):
        lines.append(f"| {cell} | {report['seconds']['bench']:.0f} | {report['seconds']['fit']:.0f} | "
                     f"{report['bench']['step_error_pct']:.3f} % | "
                     f"{grid_text(report['grids'])} | {report['bytes']} | {report['worst_ratio']:.2f} | "
                     f"{report['check_ratio']:.2f} | "
                     f"{report['remedy']} | {_worst_fit(report, 'capacitor')} | {_worst_fit(report, 'active')} | "
                     f"{_worst_fit(report, 'active_fo1')} | "
                     f"{report['active_not_built']} | {'yes' if report['met'] else report['left_out']} |")
    for cell, error in sorted(failures.items()):
        lines.append(f"| {cell} | | | | | | | | | | | | | failed: {error} |")
    if fit_total is not None:
        lines += ["", f"The fits took {fit_total:.0f} core-seconds in all."]
    summary = {"wall_seconds": wall, "c_in": c_in, "c_in_by_step": again, "lightest_load": lightest,
               "failures": failures,
               "cells": {cell: {"in_library": report["met"], "left_out": report.get("left_out"), "bytes": report["bytes"],
                                "active_not_built": report["active_not_built"]}
                         for cell, report in sorted(reports.items())}}
    if timeline:
        kinds = job_seconds(timeline)
        summary["core_seconds"] = kinds
        lines += ["", "## Jobs", "", f"The run took {wall:.0f} s. Core-seconds by kind of job: "
                  + ", ".join(f"{job} {seconds:.0f}" for job, seconds in sorted(kinds.items())) + "."]
        if groups and not failures:
            chain = longest_chain(timeline, groups)
            summary["longest_chain"] = {"seconds": chain[0], "group": chain[1], "bench": chain[2],
                                        "bench_seconds": chain[3], "fit_seconds": chain[4],
                                        "liberty_seconds": chain[5]}
            lines += ["", f"The longest chain is {chain[2]} ({chain[3]:.0f} s), then the fit of {', '.join(chain[1])} "
                      f"({chain[4]:.0f} s) and its Liberty ({chain[5]:.0f} s), {chain[0]:.0f} s in all."]
        lines += ["", "| cell | job | seconds | ended after seconds |", "|---|---|---|---|"]
        lines += [f"| {cell} | {job} | {f'{spent:.0f}' if error is None else error} | {ended:.0f} |"
                  for cell, job, spent, ended, error in timeline]
    lines += ["", "## Active load against capacitor load at equal h", "",
              "| cell | delay ratio median (range) | slew ratio median (range) |", "|---|---|---|"]
    for cell, report in sorted(reports.items()):
        cells = []
        for group in ("delay", "slew"):
            value = report["miller"][group]
            cells.append(f"{value[0]:.3f} ({value[1]:.3f} to {value[2]:.3f})" if value else "none")
        lines.append(f"| {cell} | {cells[0]} | {cells[1]} |")
    checks = [(cell, line) for cell, report in sorted(reports.items()) for line in report["bench"]["three_state_checks"]]
    if checks:
        lines += ["", "## Three-state second measures", ""] + [f"- {cell} {line}" for cell, line in checks]
    pruned = [(cell, f) for cell, report in reports.items() for f in report["fit"] if f["pruned"]]
    lines += ["", "## Pruned regions", ""]
    lines += [f"- {cell} {f['input']} {f['timing_type']} vector {f['vector']} {f['load']} {f['quantity']}: {p}"
              for cell, f in pruned for p in f["pruned"]] or ["none"]
    (build / "reports").mkdir(parents=True, exist_ok=True)
    (build / "reports" / f"run_{kit.tag(corner)}.md").write_text("\n".join(lines) + "\n")
    (build / "reports" / f"run_{kit.tag(corner)}.json").write_text(json.dumps(summary, indent=1))
    print("\n".join(lines))
    return summary


def merge(corner, build, cells):
    kit = kitmod.open_kit()
    header = kitmod.read_header(kit, corner)
    library = kit.library_name(corner)
    views = []
    for cell in cells:
        path = build / "lib" / "cells" / corner / f"{cell}.view.json"
        if path.exists():
            views.append(json.loads(path.read_text()))
        else:
            print(f"gale: {cell} has no Liberty at {corner} and is left out of the merged library", file=sys.stderr)
    if not views:
        raise FlowError(f"no cell library under {build / 'lib' / 'cells' / corner}")
    out = build / "lib" / f"{library}.lib"
    libmod.write_text(out, libmod.merge(views, header, library))
    print(f"wrote {out} with {len(views)} cells")


# RELEASE

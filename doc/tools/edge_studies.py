"""Two causes of the fast path reading: a driven input edge against the straight ramp of the tables, and the
delay-equivalent capacitance of a pin at other driver slews. Run from the project's root:
.venv/bin/python doc/tools/edge_studies.py [WORK]"""
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from gale import arcs as arcmod
from gale import bench as benchmod
from gale import kit as kitmod
from gale import logic as logicmod
from gale import netlist as netmod
from gale.bench import BenchError, common_values, deck_number, thresholds
from gale.benches import Bench

WORK = Path(sys.argv[1] if len(sys.argv) > 1 else "build/studies/edge_studies")
WORKERS = 3
KITS = {"ihp-sg13g2": "typ", "sky130hd": "tt"}
SLEWS = (0.03, 0.1, 0.4)                      # ns, 20-80 % at the nand2_1 A pin
LOADS = (2, 10, 50)                           # fF on Y
DRIVER_SLEWS = (0.03, 0.06, 0.1, 0.2, 0.4)    # ns, at the inv_1 driver's input
PIN = "A"
SLEW_SHARE = 0.005
SEARCH_STEPS = 8
DRIVE_SLEW = 0.03                             # ns, the inv_1's input when a capacitor sets the pin slew
STEP_CAP = 0.5e-12
WINDOW = 3e-9


def opened(name):
    kit = kitmod.open_kit(name)
    corner = KITS[name]
    header = kitmod.read_header(kit, corner)
    logic = logicmod.derive(netmod.read_subckt(kit, kit.mapping["nand2"]))
    arcs = arcmod.discover(logic)
    side = next(a for a in arcs["arcs"] if a["input"] == PIN)["vectors"][0]["side"]
    return kit, corner, header, logic, arcs, side


def instance(name, logic, nets, kit):
    ports = [nets.get(p, p if p in kit.supplies.values() else f"SIDE_{p}") for p in logic["ports"]]
    return f"X{name} {' '.join(ports)} {logic['cell']}"


# DRIVEN EDGE

def edge_deck(kit, corner, header, logic, side, slew, load, drive, pin_load):
    """The nand2_1 twice, its pin on a straight falling ramp and on an inv_1 whose input rises, one load each."""
    values = common_values(kit, corner, header, logic)
    th = thresholds(header)
    vdd, share = header["voltage"], benchmod.ramp_share(header)
    inverter = logicmod.derive(netmod.read_subckt(kit, kit.mapping["inverter"]))
    t1 = benchmod.RAMP_START
    ramp, driven = t1 + slew * 1e-9 / share, t1 + drive * 1e-9 / share
    output = logic["outputs"][0]
    inverter_nets = {inverter["inputs"][0]: "DIN", inverter["outputs"][0]: "ADRV"}
    number = deck_number
    lines = [
        f"GALE edge study {logic['cell']} {PIN} falling {corner}",
        values["models"],
        f".include {values['netlist']}",
        f".temp {values['temp']}",
        "",
        kit.supply_lines(number(vdd)),
        *(f"VSIDE_{p} SIDE_{p} 0 {number(vdd * level)}" for p, level in side.items()),
        f"VRAMP ARAMP 0 PWL(0 {number(vdd)} {number(t1)} {number(vdd)} {number(ramp)} 0)",
        instance("RAMP", logic, {PIN: "ARAMP", output: "YRAMP"}, kit),
        f"CRAMP YRAMP 0 {load}f",
        f"VDIN DIN 0 PWL(0 0 {number(t1)} 0 {number(driven)} {number(vdd)})",
        instance("INV", inverter, inverter_nets, kit),
        f"CPIN ADRV 0 {number(pin_load * 1e-15)}",
        instance("DRV", logic, {PIN: "ADRV", output: "YDRV"}, kit),
        f"CDRV YDRV 0 {load}f",
        "",
        ".control",
        "set num_threads=1",
        f"tran 1p {number(max(ramp, driven) + WINDOW)} 0 {number(STEP_CAP)}",
        f"meas tran dramp trig v(ARAMP) val={th['vin_fall']!r} fall=1 targ v(YRAMP) val={th['vout_rise']!r} rise=1",
        f"meas tran tramp trig v(YRAMP) val={th['rise_from']!r} rise=1 targ v(YRAMP) val={th['rise_to']!r} rise=1",
        f"meas tran tpin trig v(ADRV) val={th['fall_from']!r} fall=1 targ v(ADRV) val={th['fall_to']!r} fall=1",
        f"meas tran ddrv trig v(ADRV) val={th['vin_fall']!r} fall=1 targ v(YDRV) val={th['vout_rise']!r} rise=1",
        f"meas tran tdrv trig v(YDRV) val={th['rise_from']!r} rise=1 targ v(YDRV) val={th['rise_to']!r} rise=1",
        'echo "GALE $&dramp $&tramp $&tpin $&ddrv $&tdrv"',
        'echo "GALE done"',
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def driven_edge(name, slew, load, shaper):
    """Search the inv_1's input slew (shaper "ramp"), or a capacitor beside the pin with the inv_1's input at
    DRIVE_SLEW (shaper "capacitor"), until the inv_1's output at the pin has the slew asked for; then compare
    the nand2_1 on that edge with the nand2_1 on a straight ramp."""
    kit, corner, header, logic, _, side = opened(name)
    fingerprint = benchmod.kit_fingerprint(kit)
    run_dir = WORK / name / "edges" / f"{shaper}_s{slew:g}_c{load:g}"

    def run(value):
        drive, pin_load = (value, 0.0) if shaper == "ramp" else (DRIVE_SLEW, value)
        deck = edge_deck(kit, corner, header, logic, side, slew, load, drive, pin_load)
        row = benchmod.cached_run(deck, run_dir, kit, fingerprint, 5, WORK / name / "cache", "edge")[0]
        return [item * 1e9 for item in row]

    # secant on the pin slew
    starts = (slew, 4 * slew) if shaper == "ramp" else (0.0, 100 * slew)
    tried = [(value, run(value)) for value in starts]
    for _ in range(SEARCH_STEPS):
        (x0, r0), (x1, r1) = tried[-2:]
        if abs(r1[2] / slew - 1) <= SLEW_SHARE or r1[2] == r0[2]:
            break
        value = max(x1 + (slew - r1[2]) * (x1 - x0) / (r1[2] - r0[2]), 0.2 * x1)
        tried.append((value, run(value)))
    value, row = min(tried, key=lambda item: abs(item[1][2] - slew))
    return {"kit": name, "slew": slew, "load": load, "shaper": shaper, "value": value,
            "ramp_delay": row[0], "ramp_slew": row[1], "pin_slew": row[2], "driven_delay": row[3],
            "driven_slew": row[4]}


def table_delays(name):
    """The same arc through the sweep deck that trains the tables, at the study's slews and loads."""
    kit, corner, header, logic, arcs, _ = opened(name)
    size = logic["output_stage"][logic["outputs"][0]]["size"]
    # Any c_in serves, because the ratios are taken straight back to the study's capacitors.
    c_in = 1e-3
    ratios = [load * 1e-3 / (size * c_in) for load in LOADS]
    bench = Bench(kit, corner, header, WORK / name, "sweep")
    rows = bench.sweep(logic, arcs, c_in, "capacitor", list(SLEWS), ratios, chosen={(PIN, 0)})
    return {(name, row["slew"], round(row["cap"] * 1e3, 6)): row["cell_rise"] for row in rows}


# RECEIVER

def equivalent(name, slew):
    """Delay-equivalent capacitance of the pin with the inv_1 driver's input at slew, fF, rise and fall. The
    reference capacitors keep their range from the charge at PIN_SLEW, and the step cap is never coarser
    than at PIN_SLEW."""
    kit, corner, header, logic, arcs, side = opened(name)
    bench = Bench(kit, corner, header, WORK / name, f"equivalent_{slew:g}")
    charge = bench.pin_charge(logic, PIN, side, f"cin_{PIN}")
    timing = bench.pin_timing()
    scale = min(1.0, slew / benchmod.PIN_SLEW) * bench.slew(benchmod.PIN_SLEW) / benchmod.PIN_SLEW
    bench.pin_timing = lambda: {**timing, "pin_slew": f"{slew:.4g}n", "equivalent_cap": f"{2 * scale:.4g}p"}
    rise, fall = bench.pin_equivalent(logic, PIN, side, charge)["delay"]
    return {"slew": slew, "rise": rise * 1e3, "fall": fall * 1e3, "charge": [c * 1e3 for c in charge]}


# REPORT

def edge_table(edges, sweep, shaper, title, column):
    print(f"## {title}\n")
    print(f"| kit | slew ns | load fF | {column} | pin slew ns | sweep.sp delay ps | ramp delay ps "
          "| driven delay ps | diff ps | diff % | ramp out slew ps | driven out slew ps | slew diff % |")
    print("|" + "---|" * 13)
    for e in (e for e in edges if e["shaper"] == shaper):
        table = sweep[(e["kit"], e["slew"], float(e["load"]))] * 1e3
        delay = e["driven_delay"] - e["ramp_delay"]
        print(f"| {e['kit']} | {e['slew']:g} | {e['load']:g} | {e['value']:.4f} | {e['pin_slew']:.4f} "
              f"| {table:.2f} | {1e3 * e['ramp_delay']:.2f} | {1e3 * e['driven_delay']:.2f} | {1e3 * delay:+.2f} "
              f"| {100 * delay / e['ramp_delay']:+.2f} | {1e3 * e['ramp_slew']:.2f} | {1e3 * e['driven_slew']:.2f} "
              f"| {100 * (e['driven_slew'] / e['ramp_slew'] - 1):+.2f} |")
    print()


def main():
    with ThreadPoolExecutor(WORKERS) as pool:
        edges = [pool.submit(driven_edge, name, slew, load, shaper) for shaper in ("ramp", "capacitor")
                 for name in KITS for slew in SLEWS for load in LOADS]
        tables = [pool.submit(table_delays, name) for name in KITS]
        caps = [pool.submit(equivalent, "ihp-sg13g2", slew) for slew in sorted({*DRIVER_SLEWS, benchmod.PIN_SLEW})]
        edges = [job.result() for job in edges]
        sweep = {key: value for job in tables for key, value in job.result().items()}
        caps = [job.result() for job in caps]

    edge_table(edges, sweep, "ramp", f"A. Straight ramp against an inv_1 edge, {PIN} falling, Y rising",
               "inv_1 input ns")
    edge_table(edges, sweep, "capacitor", f"A2. The same with the inv_1's input at {DRIVE_SLEW:g} ns and a "
               f"capacitor beside the pin", "pin capacitor fF")

    reference = next(c for c in caps if c["slew"] == benchmod.PIN_SLEW)
    print(f"## B. Delay-equivalent capacitance of sg13g2_nand2_1 {PIN} by inv_1 driver slew\n")
    print(f"Charge over swing {reference['charge'][0]:.4f} fF rise and {reference['charge'][1]:.4f} fF fall; "
          f"PIN_SLEW is {benchmod.PIN_SLEW:g} ns.\n")
    print("| driver slew ns | rise fF | fall fF | rise diff % | fall diff % |")
    print("|---|---|---|---|---|")
    for c in caps:
        print(f"| {c['slew']:g} | {c['rise']:.4f} | {c['fall']:.4f} | {100 * (c['rise'] / reference['rise'] - 1):+.2f} "
              f"| {100 * (c['fall'] / reference['fall'] - 1):+.2f} |")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, kitmod.KitError) as error:
        sys.exit(f"edge_studies: {error}")

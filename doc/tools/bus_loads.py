"""The enabled ebufn_2's TE_B fall to Z rise (A high, 0.1 ns input ramp) on the loads that make up make paths'
ebufn_bus, in ngspice: the real inv_4 and disabled ebufn_2 against capacitors of the values that the build
measured, one part at a time, on IHP (the instance lines follow sg13g2_ebufn_2's and sg13g2_inv_4's port order).
Run from the project's root after make libs: .venv/bin/python doc/tools/bus_loads.py. Delay is from TE_B's 50 %
crossing to Z's."""
import argparse
import json
from pathlib import Path

from gale import bench as benchmod
from gale import kit as kitmod
from gale import netlist as netmod

RUNS = Path("build/probe/bus_loads")


def deck(kit, corner, header, loads, disabled_a):
    vdd = header["voltage"]
    ramp = 0.1 / benchmod.ramp_share(header)
    lines = loads.format(inv="XL OUT BUS VDD VSS sg13g2_inv_4", off="XU2 BUS A2 TE2 VDD VSS sg13g2_ebufn_2")
    return f"""GALE bus loads
{kit.model_lines(corner)}
.include {netmod.simulated_netlist(kit)}
.temp {header['temperature']}
{kit.supply_lines(vdd)}
VTE TE 0 PWL(0 {vdd} 0.1n {vdd} {0.1 + ramp}n 0)
VA A 0 {vdd}
VA2 A2 0 {vdd * disabled_a}
VTE2 TE2 0 {vdd}
XU1 BUS A TE VDD VSS sg13g2_ebufn_2
RSTART BUS 0 10meg
{lines}
.control
set num_threads=1
tran 0.1p 1.5n 0 1p
meas tran d trig v(TE) val={vdd / 2} fall=1 targ v(BUS) val={vdd / 2} rise=1
echo "GALE $&d"
echo "GALE done"
quit
.endc
.end
"""


def main():
    argparse.ArgumentParser(description=__doc__).parse_args()
    kit, corner = kitmod.open_kit("ihp-sg13g2"), "typ"
    header = kitmod.read_header(kit, corner)
    results = Path("build/results") / corner
    inverter = json.loads((results / "sg13g2_inv_4.caps.json").read_text())
    three_state = json.loads((results / "sg13g2_ebufn_2.pins.json").read_text())
    carried, delay = inverter["pins"]["A"]["rise_capacitance"], inverter["delay_equivalent"]["A"]["rise_capacitance"]
    measures = three_state["output_measures"]["Z"]
    states = [state["A"] for state in measures["states"]]
    z_low, z_high = (measures["delay_equivalent"][states.index(level)][0] for level in (0, 1))
    z_mean = three_state["outputs"]["Z"]["rise_capacitance"]
    ff = lambda value: f"{1e3 * value:.4g}f"
    cases = [
        ("inv_4 and the disabled ebufn_2, A high", "{inv}\n{off}", 1),
        ("inv_4 and the disabled ebufn_2, A low", "{inv}\n{off}", 0),
        (f"inv_4's carried capacitance {ff(carried)} and the disabled ebufn_2, A high", f"CL BUS 0 {ff(carried)}\n{{off}}", 1),
        (f"inv_4's delay-equivalent capacitance {ff(delay)} and the disabled ebufn_2, A high", f"CL BUS 0 {ff(delay)}\n{{off}}", 1),
        (f"inv_4 and Z's delay-equivalent capacitance with A high, {ff(z_high)}", f"{{inv}}\nCL BUS 0 {ff(z_high)}", 1),
        (f"inv_4 and Z's delay-equivalent capacitance with A low, {ff(z_low)}", f"{{inv}}\nCL BUS 0 {ff(z_low)}", 1),
        (f"the load that OpenSTA adds up, less the enabled Z's own: {ff(carried)} plus {ff(z_mean)}",
         f"CL BUS 0 {ff(carried + z_mean)}", 1),
    ]
    print("| load on the bus | delay, ps |")
    print("|---|---|")
    for number, (name, loads, disabled_a) in enumerate(cases):
        log = benchmod.run_ngspice(deck(kit, corner, header, loads, disabled_a), RUNS / str(number), kit)
        rows = benchmod.gale_lines(log, 1, f"{RUNS}/{number}")
        print(f"| {name} | {1e12 * rows[0][0]:.2f} |")


if __name__ == "__main__":
    main()

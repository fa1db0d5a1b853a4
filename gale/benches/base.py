from pathlib import Path

from gale import logic as logicmod
from gale import netlist as netmod
from gale import bench as benchmod
from gale.bench import kit_fingerprint


class BenchBase:
    def __init__(self, kit, corner, header, build, job="main"):
        self.kit = kit
        self.job = job
        self.corner = corner
        self.header = header
        self.build = Path(build)
        self.fingerprint = kit_fingerprint(kit)
        self.cache = self.build / "cache"
        # the first release's slews over the kit's own range
        self.slews = benchmod.kit_slews(kit.slew_range)
        self.time_scale = benchmod.time_scale(kit.slew_range)
        self.disable_slews = benchmod.kit_slews(kit.slew_range, benchmod.DISABLE_SLEWS)
        self.inverter = logicmod.derive(netmod.read_subckt(kit, kit.mapping["inverter"]))
        self.load_devices = netmod.read_subckt(kit, kit.mapping["inverter"]).devices
        self.load_parasitics = netmod.parasitics(kit, kit.mapping["inverter"])

    def fanout(self, node, count):
        """An instance line of the kit's inverter, count of them in parallel, whose input is node."""
        inverter = self.inverter
        nets = {inverter["inputs"][0]: node, inverter["outputs"][0]: f"FO_{node}"}
        ports = " ".join(nets.get(port, port) for port in inverter["ports"])
        # ngspice hands a subcircuit instance's m to the instances inside it, which the net subcircuits of an
        # extracted netlist do not take, so there the inverters are written one by one.
        if self.kit.extracted:
            if count != int(count):
                raise benchmod.BenchError(f"a fanout of {count} inverters is not a whole number")
            return "\n".join(f"XFO{number} {ports} {inverter['cell']}" for number in range(int(count)))
        return f"XFO {ports} {inverter['cell']} m={count}"

    def pin_timing(self):
        """The charge and equivalent-capacitance decks' slew and step cap: the first release's 0.1 ns and its
        caps, stretched with the slew onto the kit's span. A fixed 10 ps cap read ASAP7 INVx1's charge 3 %
        apart between its edges, where the stretched 2.6 ps cap reads it 0.2 % apart."""
        slew = self.slew(benchmod.PIN_SLEW)
        scale = slew / benchmod.PIN_SLEW
        # the equivalent-capacitance deck's second edge and stop shrink with a narrower span (ASAP7's BUFx2
        # took 17 s a transient over the first release's 2.2 ns)
        return {"pin_slew": f"{slew:.4g}n", "charge_cap": f"{10 * scale:.4g}p", "equivalent_cap": f"{2 * scale:.4g}p",
                "equivalent_t2": f"{0.1 + 1.0 * min(1.0, scale):.4g}n",
                "equivalent_stop": f"{0.2 + 2.0 * min(1.0, scale):.4g}n"}

    def slew(self, value):
        """A slew of the first release's span, in ns, at the same place of the kit's."""
        return benchmod.stretch(value, self.kit.slew_range)

    def run_dir(self, cell):
        """Each job of a cell at a corner of a kit has a folder of its own, because its jobs run side by side,
        and one pool runs several kits and corners (finding H4)."""
        return self.build / "runs" / self.kit.name / self.corner / cell / self.job

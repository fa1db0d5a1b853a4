import re

import numpy as np

from gale import arcs as arcmod
from gale import logic as logicmod
from gale import netlist as netmod
from gale import bench as benchmod
from gale.bench import BenchError, common_values, deck_number, inverter_size, render, thresholds
from gale.benches.base import BenchBase


class PinBenches(BenchBase):
    def pin_charge(self, logic, pin, side, name):
        """Charge over swing on one input pin in pF, rising and falling, with a fanout-of-four inv_1 load."""
        output = logic["outputs"][0]
        values = common_values(self.kit, self.corner, self.header, logic)
        values.update(pin=pin, loadnet=self.fanout(output, benchmod.PIN_FANOUT), **self.pin_timing())
        vdd = self.header["voltage"]
        values["levels"] = " ".join(
            f"lo_{p}=0 hi_{p}={deck_number(vdd)}" if p == pin else
            f"lo_{p}={deck_number(vdd * side[p])} hi_{p}={deck_number(vdd * side[p])}"
            for p in logic["inputs"])
        deck = render("cin.sp", values)
        rows = benchmod.cached_run(deck, self.run_dir(logic["cell"]), self.kit, self.fingerprint, 2, self.cache, name)
        if len(rows) != 1:
            raise BenchError(f"{logic['cell']} pin {pin}: expected one charge line, got {len(rows)}")
        qrise, qfall = rows[0]
        vdd = self.header["voltage"]
        rise, fall = -qrise / vdd * 1e12, qfall / vdd * 1e12
        if rise <= 0 or fall <= 0:
            raise BenchError(f"{logic['cell']} pin {pin}: charge has the wrong sign ({rise:.4g}, {fall:.4g} pF)")
        return rise, fall

    def c_in(self, inv1_logic):
        """Input capacitance of the inverter family per size unit, pF."""
        rise, fall = self.pin_charge(inv1_logic, "A", {}, "cin")
        return (rise + fall) / 2 / inverter_size(inv1_logic)

    def c_in_by_step(self, inv1_logic):
        """Second measure of c_in from a step through CIN_STEP_RESISTOR on the inverter's A, pF per size unit."""
        cell = inv1_logic["cell"]
        if list(inv1_logic["inputs"]) != ["A"]:
            raise BenchError(f"{cell}: the step bench drives an inverter's only input A")
        output = inv1_logic["outputs"][0]
        values = common_values(self.kit, self.corner, self.header, inv1_logic)
        values.update(pin="A", rstep=deck_number(benchmod.CIN_STEP_RESISTOR),
                      loadnet=self.fanout(output, benchmod.PIN_FANOUT))
        rows = benchmod.cached_run(render("cin_step.sp", values), self.run_dir(cell), self.kit, self.fingerprint, 2,
                          self.cache, "cin_step")
        if len(rows) != 1:
            raise BenchError(f"{cell}: expected one step charge line, got {len(rows)}")

        # charge in on the rise, out on the fall
        charged, discharged = -rows[0][0], rows[0][1]
        if charged <= 0 or discharged <= 0:
            raise BenchError(f"{cell}: step charge has the wrong sign ({charged:.4g}, {discharged:.4g} C)")
        swing = 2 * self.header["voltage"]
        return (charged + discharged) / swing * 1e12 / inverter_size(inv1_logic)

    def pin_capacitances(self, logic, arcs, pins=None):
        """Per input pin (those named, or all): the capacitance that the Liberty carries, charge over swing, the
        delay-equivalent and the stage-equivalent capacitance (None for a pin that only enables an output). The
        Liberty carries the one that the kit description names (library.pin_capacitance), and the
        delay-equivalent one on a pin that only enables an output. The delay-equivalent capacitance is found with
        one of the kit's inv_1 as the driver, the stage-equivalent one with a driver sized to the pin
        (driver_count). A kit whose Liberty carries the delay-equivalent capacitance gets the stage-equivalent
        one only of a pin that one inv_1 sizes, from the same deck, and None for a larger pin."""
        caps, charges, delays, stages = {}, {}, {}, {}
        for pin in logic["inputs"] if pins is None else pins:
            if pin not in logic["inputs"]:
                raise BenchError(f"{logic['cell']}: {pin} is not an input pin")
            arc = next((a for a in arcs["arcs"] if a["input"] == pin and a["timing_type"] == "combinational"),
                       None) or next((a for a in arcs["arcs"] if a["input"] == pin), None)
            if arc is None:
                raise BenchError(f"{logic['cell']}: input {pin} has no arc, so no side state to measure it in")
            side = arc["vectors"][0]["side"]
            charges[pin] = self.pin_charge(logic, pin, side, f"cin_{pin}")
            stage = arc["vectors"][0]["sense"] if arc["timing_type"] == "combinational" else None
            fanout, count = self.effort_fanout(charges[pin]), self.driver_count(charges[pin])
            found = self.pin_equivalent(logic, pin, side, charges[pin], stage=stage if count == 1 else None,
                                        fanout=fanout)
            delays[pin], stages[pin] = found["delay"], found["stage"]
            if stage and count > 1 and self.kit.pin_capacitance == "stage":
                stages[pin] = self.pin_equivalent(logic, pin, side, charges[pin], stage=stage, fanout=fanout,
                                                  drivers=count)["stage"]
            caps[pin] = stages[pin] if stage and self.kit.pin_capacitance == "stage" else delays[pin]
        return caps, charges, delays, stages

    def inverter_inputs(self, charge):
        """A pin's charge over swing (the larger edge) in inputs of the kit's inverter (their mean edge)."""
        inverter = self.pin_charge(self.inverter, self.inverter["inputs"][0], {}, "cin")
        return max(charge) / (sum(inverter) / 2)

    def effort_fanout(self, charge):
        """The count of the kit's inverters that load a pin's cell with four times the pin's own capacitance
        (charge over swing, the larger edge), at least one: four for a pin of inv_1's size, more for a larger
        pin, as a cell of the pin's size would drive them in logic."""
        return max(1, round(benchmod.PIN_FANOUT * self.inverter_inputs(charge)))

    def driver_count(self, charge):
        """How many of the driver cell, in parallel, drive a pin to find its stage-equivalent capacitance: the
        pin's size in inputs of the kit's inverter, at least one. The pin then takes the edge that a driver of
        its own size makes, as in a design whose drivers grow with their loads, and not an edge that one inv_1
        makes the slower the larger the pin is."""
        return max(1, round(self.inverter_inputs(charge)))

    def driver_lines(self, driver, node, count=1):
        """Instance lines of an inverting driver cell, count of them in parallel, whose switching input is DIN
        and whose output is node: the first vector of its first combinational arc, negative unate, with its side
        inputs held."""
        logic = logicmod.derive(netmod.read_subckt(self.kit, driver))
        arc = next((a for a in arcmod.discover(logic)["arcs"] if a["timing_type"] == "combinational"), None)
        if arc is None or arc["vectors"][0]["sense"] != "negative_unate":
            raise BenchError(f"{driver} has no inverting arc to drive a pin with")
        side = arc["vectors"][0]["side"]
        nets = {port: ("DIN" if port == arc["input"] else node if port == arc["output"] else
                       port if port in self.kit.supplies.values() else f"DRV_{port}") for port in logic["ports"]}
        lines = [f"X{node}DRV{number or ''} {' '.join(nets[port] for port in logic['ports'])} {driver}"
                 for number in range(count)]
        sources = [f"VDRV_{pin} DRV_{pin} 0 {deck_number(self.header['voltage'] * level)}"
                   for pin, level in side.items()]
        return "\n".join(lines), "\n".join(sources)

    def pin_equivalent(self, logic, pin, side, charge, driver=None, stage="negative_unate",
                       fanout=benchmod.PIN_FANOUT, drivers=1):
        """The capacitors that stand for the pin before a driver (one inv_1 by default, or drivers of it in
        parallel), rising and falling, in pF: {"delay": the one that gives the driver the same delay as the pin,
        "stage": the one that gives the same time from the driver's input to the end of the pin's own output edge
        (its far slew threshold), when a copy of the pin's cell takes the capacitor's edge through an ideal
        buffer}. The pin's cell and its copy each carry fanout of the kit's inverters (four by default). The pin
        draws Miller charge as its own output switches, most of it after the driver's 50 % point. The
        delay-equivalent capacitor leaves that charge out, so the driver's edge comes out short and later stages
        read fast on it; charge over swing counts all of it at the 50 % point, so the driver reads slow. The
        stage-equivalent capacitor counts it as far as it delays the pin's own output edge. stage is the sense of
        the pin's arc in its side state (positive_unate or negative_unate), which names the output edge that each
        pin edge makes, or None for a pin that does not switch the output there, whose "stage" is then None."""
        cell = logic["cell"]
        driver = driver or self.kit.mapping[benchmod.DRIVER]
        th = thresholds(self.header)
        output = logic["outputs"][0]
        values = common_values(self.kit, self.corner, self.header, logic)
        vdd = self.header["voltage"]
        low, high = benchmod.EQUIVALENT_RANGE
        caps = np.linspace(low, high, benchmod.EQUIVALENT_STEPS) * max(charge)
        driver_pin, driver_sides = self.driver_lines(driver, pin, drivers)
        driver_ref, _ = self.driver_lines(driver, "REF", drivers)
        copy = {pin: "RIN", output: "ROUT"}
        values.update(driver=driver, driver_pin=driver_pin, driver_ref=driver_ref, driver_sides=driver_sides,
                      **self.pin_timing())
        values.update(pin=pin, output=output, fanout=self.fanout(output, fanout),
                      copy_ports=" ".join(copy.get(port, port) for port in logic["ports"]),
                      copy_fanout=re.sub(r"^XFO", "XCOPYFO", self.fanout("ROUT", fanout), flags=re.M),
                      levels=" ".join(f"lo_{p}={deck_number(vdd * side[p])} hi_{p}={deck_number(vdd * side[p])}"
                                      for p in logic["inputs"] if p != pin),
                      sources="\n".join(f"VP_{p} {p} 0 PWL(0 {{lo_{p}}} 1 {{hi_{p}}})" for p in logic["inputs"]
                                        if p != pin),
                      caps=" ".join(deck_number(c * 1e-12) for c in caps),
                      vin_rise=deck_number(th["vin_rise"]), vin_fall=deck_number(th["vin_fall"]),
                      vout_rise=deck_number(th["vout_rise"]), vout_fall=deck_number(th["vout_fall"]),
                      stage_echo="$&orise $&ofall" if stage else "0 0",
                      stage_meas_dut=stage_measures(output, self.header, stage) if stage else "",
                      stage_meas_copy=stage_measures("ROUT", self.header, stage) if stage else "")
        rows = benchmod.cached_run(render("pin_equivalent.sp", values), self.run_dir(cell), self.kit, self.fingerprint,
                                   6, self.cache,
                                   f"pin_equivalent_{pin}_{driver}" + (f"_x{drivers}" if drivers > 1 else ""))
        pin_rows = [r for r in rows if r[0] == 0]
        reference = sorted((r for r in rows if r[0] == 1), key=lambda r: r[1])
        if len(pin_rows) != 1 or len(reference) != benchmod.EQUIVALENT_STEPS:
            raise BenchError(f"{cell} pin {pin}: equivalent capacitance bench gave {len(rows)} lines")
        def measured(kind, columns):
            return tuple(equivalent_capacitor(pin_rows[0][column], [r[column] for r in reference],
                                              [r[1] * 1e12 for r in reference], f"{cell} pin {pin} {kind} {edge}")
                         for column, edge in zip(columns, ("rise", "fall")))

        return {"delay": measured("delay", (2, 3)), "stage": measured("stage", (4, 5)) if stage else None}


def stage_measures(node, header, sense):
    """meas lines of the time from the driver's input edge to the far slew threshold of node's edge, for the pin's
    rising edge (node's first edge) and falling edge (its second). sense: the pin's arc in its side state."""
    if sense not in ("positive_unate", "negative_unate"):
        raise BenchError(f"a pin's arc of sense {sense!r} names no output edge")
    th, vdd = thresholds(header), header["voltage"]
    far = {"rise": vdd * header["slew_upper_threshold_pct_rise"] / 100,
           "fall": vdd * header["slew_lower_threshold_pct_fall"] / 100}
    rise_out, fall_out = ("rise", "fall") if sense == "positive_unate" else ("fall", "rise")
    return (f"meas tran orise trig v(DIN) val={deck_number(th['vin_fall'])} fall=1 targ v({node}) "
            f"val={deck_number(far[rise_out])} {rise_out}=1\n"
            f"meas tran ofall trig v(DIN) val={deck_number(th['vin_rise'])} rise=1 targ v({node}) "
            f"val={deck_number(far[fall_out])} {fall_out}=1")


def equivalent_capacitor(target, delays, caps, label):
    """The capacitor, in the units of caps, at which delays (growing with caps) reach target. A delay that does
    not grow, or a target outside the range, fails."""
    if any(not np.isfinite(d) for d in delays) or any(b <= a for a, b in zip(delays, delays[1:])):
        raise BenchError(f"{label}: the delay does not grow with the capacitor")
    if not delays[0] <= target <= delays[-1]:
        raise BenchError(f"{label}: {1e12 * target:.2f} ps lies outside the capacitor range {1e12 * delays[0]:.2f} "
                         f"to {1e12 * delays[-1]:.2f} ps")
    return float(np.interp(target, delays, caps))

import itertools
import math
import numbers

import numpy as np

from gale import bench as benchmod
from gale.bench import (agrees, BenchError, common_values, deck_number, driven_level, hold_level, level_alters,
                        pwl_sources, render, side_alters, step_error, thresholds, within_fit_share)
from gale.benches.base import BenchBase
from gale.benches.pins import equivalent_capacitor
from gale.loads import cap_from_ratio


class ThreeStateBenches(BenchBase):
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
        return " ".join(f"lo_{p}={deck_number(vdd * state[p])} hi_{p}={deck_number(vdd * state[p])}"
                        for p in logic["inputs"])

    def output_charges(self, logic, output):
        """Charge over swing on a three-state output with its driver off, pF rise and fall, in each floating
        state (in the order of floating_states)."""
        vdd = self.header["voltage"]
        found = []
        for number, state in enumerate(self.floating_states(logic, output)):
            values = common_values(self.kit, self.corner, self.header, logic)
            values.update(output=output, levels=self._static_levels(logic, state), **self.pin_timing())
            rows = benchmod.cached_run(render("zcap.sp", values), self.run_dir(logic["cell"]), self.kit,
                                       self.fingerprint, 2, self.cache, f"zcap_{output}_{number}")
            qrise, qfall = rows[0]
            rise, fall = -qrise / vdd * 1e12, qfall / vdd * 1e12
            if rise <= 0 or fall <= 0:
                raise BenchError(f"{logic['cell']} {output}: charge has the wrong sign ({rise:.4g}, {fall:.4g} pF)")
            found.append((rise, fall))
        return found

    def output_equivalent(self, logic, output, charges, driver=None):
        """The delay-equivalent capacitance of a three-state output with its driver off, in each floating state
        (in the order of floating_states): the capacitor that gives a driver (the kit's inv_1 by default) the
        same 50 % delay as the output, rising and falling, pF. charges: the output's charge over swing in each
        state (output_charges), which sets the state's capacitor range."""
        cell = logic["cell"]
        driver = driver or self.kit.mapping[benchmod.DRIVER]
        th = thresholds(self.header)
        low, high = benchmod.EQUIVALENT_RANGE
        states = self.floating_states(logic, output)
        if len(charges) != len(states):
            raise BenchError(f"{cell} {output}: {len(charges)} charges for {len(states)} floating states")
        driver_pin, driver_sides = self.driver_lines(driver, output)
        driver_ref, _ = self.driver_lines(driver, "REF")
        found = []
        for number, (state, charge) in enumerate(zip(states, charges)):
            caps = [c * max(charge) for c in np.linspace(low, high, benchmod.EQUIVALENT_STEPS)]
            values = common_values(self.kit, self.corner, self.header, logic)
            values.update(output=output, levels=self._static_levels(logic, state), driver=driver,
                          driver_pin=driver_pin, driver_ref=driver_ref, driver_sides=driver_sides,
                          caps=" ".join(deck_number(c * 1e-12) for c in caps),
                          vin_rise=deck_number(th["vin_rise"]), vin_fall=deck_number(th["vin_fall"]),
                          vout_rise=deck_number(th["vout_rise"]), vout_fall=deck_number(th["vout_fall"]),
                          **self.pin_timing())
            rows = benchmod.cached_run(render("zcap_equivalent.sp", values), self.run_dir(cell), self.kit,
                                       self.fingerprint, 4, self.cache, f"zcap_equivalent_{output}_{number}_{driver}")
            own = [r for r in rows if r[0] == 0]
            reference = sorted((r for r in rows if r[0] == 1), key=lambda r: r[1])
            if len(own) != 1 or len(reference) != benchmod.EQUIVALENT_STEPS:
                raise BenchError(f"{cell} {output}: equivalent capacitance bench gave {len(rows)} lines")
            found.append(tuple(
                equivalent_capacitor(own[0][column], [r[column] for r in reference], [r[1] * 1e12 for r in reference],
                                     f"{cell} {output} state {number} delay {edge}")
                for column, edge in ((2, "rise"), (3, "fall"))))
        return found

    def output_capacitance_rc(self, logic, output):
        """Second measure: the time constant of charging the floating output through RC_RESISTOR, pF."""
        vdd = self.header["voltage"]
        state = self.floating_states(logic, output)[0]
        values = common_values(self.kit, self.corner, self.header, logic)
        values.update(output=output, levels=self._static_levels(logic, state),
                      rcharge=deck_number(benchmod.RC_RESISTOR),
                      v_tau=deck_number(vdd * (1 - math.exp(-1))))
        rows = benchmod.cached_run(render("zcap_rc.sp", values), self.run_dir(logic["cell"]), self.kit,
                                   self.fingerprint, 1, self.cache, f"zcap_rc_{output}")
        return (rows[0][0] - 0.1e-9) / benchmod.RC_RESISTOR * 1e12

    def sweep_enable(self, logic, arc, c_in, load, slews, ratios, step, first_slew=None):
        """Enable delay and slew over slews and load ratios. first_slew (s) seeds the step cap of the first point,
        as the output slew of the slew before would; without it the cap follows the input ramp."""
        cell = logic["cell"]
        output = arc["output"]
        output_size = logic["output_stage"][output]["size"]
        vdd = self.header["voltage"]
        th = thresholds(self.header)
        values = common_values(self.kit, self.corner, self.header, logic)
        values.update(output=output, load=load, sources=pwl_sources(logic),
                      start_resistor=deck_number(benchmod.START_RESISTOR),
                      first_slew=deck_number(first_slew) if first_slew else "1",
                      **self._load_values(output, load, output_size, c_in, slews, ratios, step))
        vectors = []
        for number, vector in enumerate(arc["vectors"]):
            edge = "rise" if vector["edge"] == "cell_rise" else "fall"
            vectors.append({
                "vector": str(number), "input": arc["input"],
                "side": " ".join(f"{p}={v}" for p, v in vector["side"].items()),
                "side_levels": side_alters(logic, self.header, arc["input"], vector["side"]),
                "zic": deck_number(vdd - driven_level(vector, vdd)), "edge": edge,
                "vin": deck_number(th["vin_fall"]), "vout": deck_number(th[f"vout_{edge}"]),
                "slew_from": deck_number(th[f"{edge}_from"]), "slew_to": deck_number(th[f"{edge}_to"]),
            })
        values["supplies"] = self.kit.supply_lines(values["vdd"])
        deck = render("sweep_enable.sp", values, vectors)
        rows = benchmod.cached_run(deck, self.run_dir(cell), self.kit, self.fingerprint, 5, self.cache,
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
        values.update(output=arc["output"], slews=" ".join(deck_number(s * 1e-9) for s in slews),
                      tmax=deck_number(self.time_scale * step[1] * 1e-12),
                      tmin=deck_number(self.time_scale * benchmod.STEP_FLOOR_PS * 1e-12),
                      step_divisor=repr(step[0]), vin=deck_number(th["vin_rise"]),
                      current_share=repr(benchmod.DISABLE_SHARE), from_share=repr(benchmod.TURN_OFF_SHARES[0]),
                      to_share=repr(benchmod.TURN_OFF_SHARES[1]))
        vectors = []
        for number, vector in enumerate(arc["vectors"]):
            vectors.append({
                "vector": str(number), "input": arc["input"],
                "side": " ".join(f"{p}={v}" for p, v in vector["side"].items()),
                "alter": level_alters(logic, self.header, arc["input"], vector["side"], "rise"),
                "vhold": deck_number(hold_level(driven_level(vector, vdd), vdd, hold_share)),
            })
        deck = render("disable.sp", values, vectors)
        rows = benchmod.cached_run(deck, self.run_dir(cell), self.kit, self.fingerprint, 5, self.cache,
                          f"disable_{len(slews)}_{hold_share or benchmod.HOLD_SHARE}_{step[1]:g}ps")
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
        slews = [self.slew(value) for value in benchmod.HOLD_PROBE_SLEWS]
        runs = {share: self.sweep_disable(logic, arc, slews, benchmod.DISABLE_STEP, share)
                for share in (benchmod.HOLD_SHARE, benchmod.HOLD_SHARE / 2, benchmod.HOLD_SHARE * 2)}
        edges = [vector["edge"] for vector in arc["vectors"]]
        base = [runs[benchmod.HOLD_SHARE][s][e] for s in slews for e in edges]
        worst = (0.0, None)
        for share in (benchmod.HOLD_SHARE / 2, benchmod.HOLD_SHARE * 2):
            ratio, where = within_fit_share(base, [runs[share][s][e] for s in slews for e in edges])
            if ratio >= worst[0]:
                worst = (ratio, (share, slews[where // len(edges)], edges[where % len(edges)]))
        ratio, (share, slew, edge) = worst
        text = (f"{arc['input']}->{arc['output']} disable delay with the hold level at {100 * share:g} % instead of "
                f"{100 * benchmod.HOLD_SHARE:g} %: worst move {ratio:.2f} of the fit share ({edge} at {slew} ns)")
        if ratio >= 1:
            raise BenchError(f"{logic['cell']}: {text}")
        return text

    def disable_step_check(self, logic, arc):
        """Step error of the disable bench against DISABLE_FINE_STEP at DISABLE_STEP_SLEWS. A cell past the
        share stops."""
        slews = [self.slew(value) for value in benchmod.DISABLE_STEP_SLEWS]
        capped = self.sweep_disable(logic, arc, slews, benchmod.DISABLE_STEP)
        reference = self.sweep_disable(logic, arc, slews, benchmod.DISABLE_FINE_STEP)
        numbers = " and ".join(str(n) for n in range(len(arc["vectors"])))
        rows = [[{**run[s], "input": arc["input"], "vector": numbers, "slew": s} for s in slews]
                for run in (capped, reference)]
        error, where = step_error(*rows)
        text = f"{arc['input']}->{arc['output']} disable step error {error:.3f} % at {where}"
        if error > benchmod.STEP_SHARE_PCT:
            raise BenchError(f"{logic['cell']}: {text}, past the {benchmod.STEP_SHARE_PCT} % share")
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
        values.update(output=arc["output"], input=arc["input"], slew=deck_number(slew * 1e-9),
                      vpull=deck_number(pull), rpull=deck_number(benchmod.PULL_RESISTOR),
                      vin=deck_number(th["vin_rise"]),
                      remain=repr(benchmod.DISABLE_SHARE))
        levels = []
        for pin in logic["inputs"]:
            if pin == arc["input"]:
                levels.append(f"lo_{pin}=0 hi_{pin}={deck_number(vdd)}")
            else:
                levels.append(f"lo_{pin}={deck_number(vdd * state[pin])} hi_{pin}={deck_number(vdd * state[pin])}")
        values["levels"] = " ".join(levels)
        rows = benchmod.cached_run(render("disable_pull.sp", values), self.run_dir(logic["cell"]), self.kit,
                          self.fingerprint, 2, self.cache, f"disable_pull_{number}")
        _, delay = rows[0]
        # RC share: once the driver is off, v - pull decays as exp(-t / RC), so reaching DISABLE_SHARE of the
        # start distance takes RC ln(1 / DISABLE_SHARE)
        share = benchmod.PULL_RESISTOR * cap_pf * 1e-12 * math.log(1 / benchmod.DISABLE_SHARE)
        return (delay - share) * 1e9, share * 1e9

    def three_state_checks(self, logic, arcs, slew=None):
        """Output capacitance and one disable delay of every three-state output, each against a second
        simulation. Returns the capacitances that the Liberty carries (the delay-equivalent ones, mean over the
        floating states), the measures behind them and a report; a mismatch past SECOND_MEASURE_SHARE stops the
        cell."""
        cell = logic["cell"]
        slew = self.slew(0.1) if slew is None else slew
        caps, measures, report = {}, {}, []
        second_driver = self.kit.mapping[benchmod.SECOND_DRIVER["driver"]]
        for arc in arcs["arcs"]:
            if arc["timing_type"] != "three_state_disable":
                continue
            output = arc["output"]
            if output not in caps:
                charges = self.output_charges(logic, output)
                charge = tuple(sum(values) / len(values) for values in zip(*charges))
                by_rc = self.output_capacitance_rc(logic, output)
                report.append(f"{output} charge over swing {1e3 * charge[0]:.3f} fF rise, {1e3 * charge[1]:.3f} fF "
                              f"fall; {1e3 * by_rc:.3f} fF by RC charging through {benchmod.RC_RESISTOR:g} Ohm")
                if not agrees(by_rc, charge[0]):
                    raise BenchError(f"{cell}: {output} capacitance {1e3 * charge[0]:.3f} fF by charge over swing "
                                     f"and {1e3 * by_rc:.3f} fF by RC charging differ by more than "
                                     f"{100 * benchmod.SECOND_MEASURE_SHARE:g} %")
                states = self.floating_states(logic, output)
                found = self.output_equivalent(logic, output, charges)
                again = self.output_equivalent(logic, output, charges, second_driver)
                for state, first, second in zip(states, found, again):
                    side = " ".join(f"{p}={v}" for p, v in state.items())
                    report.append(f"{output} delay-equivalent at {side}: {1e3 * first[0]:.3f} fF rise, "
                                  f"{1e3 * first[1]:.3f} fF fall; through {second_driver} {1e3 * second[0]:.3f} "
                                  f"and {1e3 * second[1]:.3f} fF")
                    for edge, a, b in zip(("rise", "fall"), first, second):
                        if not agrees(b, a):
                            raise BenchError(f"{cell}: {output} delay-equivalent {edge} capacitance at {side} "
                                             f"{1e3 * a:.3f} fF and {1e3 * b:.3f} fF through {second_driver} differ "
                                             f"by more than {100 * benchmod.SECOND_MEASURE_SHARE:g} %")
                caps[output] = tuple(sum(values) / len(values) for values in zip(*found))
                measures[output] = {"charge_over_swing": list(charge), "states": states,
                                    "charge_by_state": [list(v) for v in charges],
                                    "delay_equivalent": [list(v) for v in found]}
            flat = self.sweep_disable(logic, arc, [slew], benchmod.DISABLE_STEP)[slew]
            report.append(self.hold_probe(logic, arc))
            report.append(self.disable_step_check(logic, arc))
            for number, vector in enumerate(arc["vectors"]):
                edge = vector["edge"]
                cap = measures[output]["charge_over_swing"][0 if edge == "cell_rise" else 1]
                second, share = self.disable_by_pull(logic, arc, number, slew, cap)
                report.append(f"{arc['input']}->{output} disable {edge} at {slew} ns: {1e3 * flat[edge]:.2f} ps by "
                              f"the hold source, {1e3 * second:.2f} ps through {benchmod.PULL_RESISTOR:g} Ohm less an "
                              f"RC share of {1e3 * share:.2f} ps")
                if not agrees(second, flat[edge]):
                    raise BenchError(f"{cell}: disable {edge} {1e3 * flat[edge]:.2f} ps by the hold source and "
                                     f"{1e3 * second:.2f} ps by the pull differ by more than "
                                     f"{100 * benchmod.SECOND_MEASURE_SHARE:g} %")
        return caps, measures, report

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

    def sweep_three_state(self, logic, arcs, c_in, load, ratios, step=benchmod.STEP):
        rows = []
        for arc in arcs["arcs"]:
            if arc["timing_type"] == "three_state_enable":
                rows += self.sweep_enable(logic, arc, c_in, load, self.slews, ratios, step)
            elif arc["timing_type"] == "three_state_disable":
                output_size = logic["output_stage"][arc["output"]]["size"]
                flat = self.sweep_disable(logic, arc, self.disable_slews, benchmod.DISABLE_STEP)
                rows += self._three_state_rows(arc, load, {(s, h): flat[s] for s in self.disable_slews for h in ratios},
                                               output_size, c_in)
        return rows

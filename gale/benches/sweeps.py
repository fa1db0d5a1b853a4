from gale import bench as benchmod
from gale.bench import (BenchError, common_values, current_released, deck_number, flat_vectors, hold_level,
                        inverter_size, level_alters, levels_reached, pwl_sources, ramp_share, render, side_alters,
                        step_error, thresholds, training_window)
from gale.benches.base import BenchBase
from gale.loads import active_multiplier, cap_from_ratio


class SweepBenches(BenchBase):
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
            # an output edge that has not passed its far slew threshold has not ended
            "first_short": ">" if first == "fall" else "<",
            "second_short": ">" if second == "fall" else "<",
            "vin_rise": deck_number(th["vin_rise"]),
            "vin_fall": deck_number(th["vin_fall"]),
            "vout_first": deck_number(th[f"vout_{first}"]),
            "vout_second": deck_number(th[f"vout_{second}"]),
            "slew_first_from": deck_number(th[f"{first}_from"]),
            "slew_first_to": deck_number(th[f"{first}_to"]),
            "slew_second_from": deck_number(th[f"{second}_from"]),
            "slew_second_to": deck_number(th[f"{second}_to"]),
        }
        values.update(extra)
        return values

    def confirm(self, logic, arcs, c_in):
        """Short transient of every vector; a vector that fails stops the cell with its name."""
        cell = logic["cell"]
        vdd = self.header["voltage"]
        output_size = logic["output_stage"][logic["outputs"][0]]["size"]
        values = common_values(self.kit, self.corner, self.header, logic)
        values["cload"] = deck_number(cap_from_ratio(benchmod.CONFIRM_RATIO, output_size, c_in) * 1e-12)
        values["output"] = logic["outputs"][0]
        share = benchmod.CONFIRM_RAIL_SHARE * vdd
        count = 0

        flat = list(flat_vectors(arcs))
        if flat:
            vectors = [self.vector_values(logic, arc, index, vector, {"vector": str(number)})
                       for number, (arc, index, vector) in enumerate(flat)]
            deck = render("confirm.sp", values, vectors)
            rows = benchmod.cached_run(deck, self.run_dir(cell), self.kit, self.fingerprint, 4, self.cache, "confirm")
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

        tristate = list(flat_vectors(arcs, benchmod.THREE_STATE))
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
                    "zic": deck_number(vdd - driven if enable else hold),
                    "vhold": deck_number(hold),
                    "rhold": "1e12" if enable else "1e-3",
                })
            deck = render("confirm_tristate.sp", values, vectors)
            rows = benchmod.cached_run(deck, self.run_dir(cell), self.kit, self.fingerprint, 5, self.cache,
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
                                     f"{100 * benchmod.DISABLE_CURRENT_SHARE:g} % was expected")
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
        slew = self.slews[0]
        capped = self.sweep(logic, checked, c_in, "capacitor", [slew], ratios, benchmod.STEP)
        reference = self.sweep(logic, checked, c_in, "capacitor", [slew], ratios, benchmod.FINE_STEP)
        error, where = step_error(capped, reference)
        if error > benchmod.STEP_SHARE_PCT:
            raise BenchError(f"{logic['cell']}: the time step is off by {error:.2f} % from one five times finer at "
                             f"{where}, past the {benchmod.STEP_SHARE_PCT} % share")
        return error, where

    def _load_values(self, output, load, output_size, c_in, slews, ratios, step):
        """Values of the alter-driven decks: the load, its alter lines for load ratio $h, and the axes."""
        if load not in benchmod.LOAD_KINDS:
            raise BenchError(f"load kind '{load}' is not one of {', '.join(benchmod.LOAD_KINDS)}")
        th = thresholds(self.header)
        cap_per_ratio = deck_number(cap_from_ratio(1.0, output_size, c_in) * 1e-12)
        if load == "capacitor":
            loadnet = f"CLOAD {output} 0 1f"
            load_alter = [f"let clv = $h * {cap_per_ratio}", "alter @CLOAD[capacitance] = $&clv"]
        else:
            # The load inverter's devices take the multiplier directly, because alter can't reach the m of
            # a subcircuit instance. Its own load follows as the load kind's fanout.
            inverter = self.inverter
            nets = {inverter["inputs"][0]: output, inverter["outputs"][0]: "LOADOUT"}
            ports = " ".join(nets.get(port, port) for port in inverter["ports"])
            size = inverter_size(inverter)
            loadnet = f"XLOAD {ports} {inverter['cell']}\nCLOADOUT LOADOUT 0 1f"
            load_alter = [f"let mv = $h * {active_multiplier(1.0, output_size, size)!r}",
                          f"let cov = mv * {deck_number(benchmod.RECEIVER_FANOUT[load] * c_in * size * 1e-12)}",
                          "alter @CLOADOUT[capacitance] = $&cov"]
            for device in self.load_devices:
                path = self.kit.multiplier.format(device=device.name.lower(), model=device.model)
                factor = device.m * (device.size if self.kit.scaled == "nfin" else 1)
                load_alter.append(f"alter {path} = {'$&mv' if factor == 1 else f'{factor} * $&mv'}")
            # In an extracted netlist the load inverter's own nets scale with it, as mv copies would: each
            # capacitor times mv and each resistor over mv (finding B19).
            for letter, name, value in self.load_parasitics:
                quantity, scaled = (("capacitance", f"{value!r} * $&mv") if letter == "c"
                                    else ("resistance", f"{value!r} / $&mv"))
                load_alter.append(f"alter @{letter}.xload.{name}[{quantity}] = {scaled}")
        return {
            "loadnet": loadnet,
            "load_alter": "\n".join("    " + line for line in load_alter),
            "slews": " ".join(deck_number(s * 1e-9) for s in slews),
            "ratios": " ".join(repr(float(h)) for h in ratios),
            "tmax": deck_number(self.time_scale * step[1] * 1e-12),
            "tmin": deck_number(self.time_scale * benchmod.STEP_FLOOR_PS * 1e-12),
            "step_divisor": repr(step[0]),
            "ramp_limit": self._ramp_limit(step),
            "t1": deck_number(benchmod.RAMP_START),
            "bound": repr(benchmod.STOP_BOUND),
            "first_window": deck_number(benchmod.FIRST_WINDOW),
            "slew_low": deck_number(min(th["rise_from"], th["fall_to"])),
            "slew_high": deck_number(max(th["rise_to"], th["fall_from"])),
        }

    def _ramp_limit(self, step):
        """Deck lines that hold the cap to the input ramp over the kit's ramp_steps at the sweep's divisor, and
        proportionally finer at a finer divisor, so the reference of the step check stays five times finer."""
        if not self.kit.ramp_steps:
            return ""
        divisor = self.kit.ramp_steps * step[0] / benchmod.STEP[0]
        return f"\n    if tcap > ramp / {divisor!r}\n      let tcap = ramp / {divisor!r}\n    end"

    # PLAYBACK

    def playback(self, logic, arcs, points, c_in, training):
        """Direct runs at the unseen points, in their order. Each point takes its window and step cap from
        the measured training points around it; the fitted model takes no part."""
        cell = logic["cell"]
        output_size = logic["output_stage"][logic["outputs"][0]]["size"]
        unit = cap_from_ratio(1.0, output_size, c_in)
        measured = [None] * len(points)
        for load in benchmod.LOAD_KINDS:
            vectors = []
            for number, (arc, index, vector) in enumerate(flat_vectors(arcs)):
                chosen = [(n, p) for n, p in enumerate(points) if p["load"] == load and p["input"] == arc["input"]
                          and p["timing_type"] == "combinational" and p["vector"] == index]
                if not chosen:
                    continue
                entries = []
                for n, point in chosen:
                    ratio = point["cap"] / unit
                    window, tcap, _ = training_window(training, point, ratio, load, ramp_share(self.header),
                                                      self.time_scale)
                    ramp = point["slew"] * 1e-9 / ramp_share(self.header)
                    entries.append({"point": str(n), "ramp": deck_number(ramp), "window": deck_number(window),
                                    "tcap": deck_number(tcap), "ratio": repr(ratio)})
                extra = {"vector": str(number), "points": entries}
                vectors.append(self.vector_values(logic, arc, index, vector, extra))
            if not vectors:
                continue
            values = common_values(self.kit, self.corner, self.header, logic)
            output = logic["outputs"][0]
            values.update(load=load, output=output, sources=pwl_sources(logic),
                          **self._load_values(output, load, output_size, c_in, [0.1], [1.0], benchmod.STEP))
            values["supplies"] = self.kit.supply_lines(values["vdd"])
            deck = render("playback.sp", values, vectors)
            rows = benchmod.cached_run(deck, self.run_dir(cell), self.kit, self.fingerprint, 6, self.cache,
                                       f"playback_{load}")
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
                _, _, fastest = training_window(training, point, ratio, point["load"], ramp_share(self.header),
                                                  self.time_scale)
                rows = self.sweep_enable(logic, arc, c_in, point["load"], [point["slew"]], [ratio], benchmod.STEP,
                                         fastest)
                measured[n] = {key: rows[0][key] for key in benchmod.QUANTITIES}
            else:
                measured[n] = self.sweep_disable(logic, arc, [point["slew"]], benchmod.DISABLE_STEP)[point["slew"]]
        missing = [n for n, value in enumerate(measured) if value is None]
        if missing:
            raise BenchError(f"{cell}: no run for unseen points {missing[:5]}")
        return measured

    def sweep(self, logic, arcs, c_in, load, slews, ratios, step=benchmod.STEP, chosen=None):
        cell = logic["cell"]
        output_size = logic["output_stage"][logic["outputs"][0]]["size"]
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
        rows = benchmod.cached_run(deck, self.run_dir(cell), self.kit, self.fingerprint, 7, self.cache, name)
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

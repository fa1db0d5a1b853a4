"""A copy of a written Liberty whose input pins carry another of the capacitances that the build measured, for
timing the same tables with each. Run from the project's root:
.venv/bin/python doc/tools/capacitance_variants.py build/lib/gale_sg13g2_typ_1p20V_25C.lib build/results/typ
delay_equivalent OUT.lib (or charge_over_swing, stage_equivalent). Each pin keeps its own value where the
build has none of that kind (ebufn_2 TE_B has no stage-equivalent one, nor has a pin larger than one inv_1 input
on a kit whose Liberty carries the delay-equivalent capacitance)."""
import argparse
import json
import re
from pathlib import Path

KINDS = ("delay_equivalent", "stage_equivalent", "charge_over_swing")
UNITS = {"ff": 1e3, "pf": 1.0}     # the build's capacitances are in pF


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("liberty", type=Path)
    parser.add_argument("results", type=Path, help="the build's results folder of the corner (CELL.caps.json)")
    parser.add_argument("kind", choices=KINDS)
    parser.add_argument("out", type=Path)
    args = parser.parse_args()
    text = args.liberty.read_text()
    unit = re.search(r"capacitive_load_unit\s*\(\s*1\s*,\s*(\w+)\s*\)", text)
    if not unit or unit.group(1).lower() not in UNITS:
        raise SystemExit(f"{args.liberty}: no capacitive_load_unit of 1 ff or 1 pf")
    scale = UNITS[unit.group(1).lower()]
    out, caps, pin, changed = [], {}, None, 0
    for line in text.splitlines():
        found = re.match(r"\s*cell \((\w+)\)", line)
        if found:
            path = args.results / f"{found.group(1)}.caps.json"
            if not path.exists():
                raise SystemExit(f"{path} is missing")
            caps = json.loads(path.read_text())
        found = re.match(r"\s*pin \((\w+)\)", line)
        if found:
            pin = found.group(1)
        found = re.match(r"(\s*)(rise_capacitance|fall_capacitance|capacitance) : [\d.eE+-]+;", line)
        if found and pin in caps.get("pins", {}) and pin in caps.get(args.kind, {}):
            value = caps[args.kind][pin]
            value = dict(value, capacitance=(value["rise_capacitance"] + value["fall_capacitance"]) / 2)
            line = f"{found.group(1)}{found.group(2)} : {value[found.group(2)] * scale:.6g};"
            changed += 1
        out.append(line)
    if not changed:
        raise SystemExit(f"{args.liberty}: no input pin capacitance of kind {args.kind} was found")
    args.out.write_text("\n".join(out) + "\n")
    print(f"{args.out}: {changed} capacitance lines of kind {args.kind}")


if __name__ == "__main__":
    main()

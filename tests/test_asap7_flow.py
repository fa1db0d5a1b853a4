import re

import pytest

from gale import bench as benchmod
from gale import cellview
from gale import fit as fitmod
from gale import flow
from gale.kit import HEADER_KEYS, open_kit, read_header
from gale.loads import ratio_from_cap

CORNER = "tt"


def header_value(text, key):
    match = re.search(rf"^\s*{key}\s*:\s*\"?([^\";]+)\"?\s*;", text, re.M)
    assert match, f"{key} is not in the written header"
    return match.group(1)


# The whole method on one ASAP7 cell, on the capacitor load, in ngspice: about 30 s on one core
def test_invx1_goes_through_all_five_steps(tmp_path, monkeypatch):
    monkeypatch.setenv("GALE_KIT", "asap7")
    kit = open_kit("asap7")
    header = read_header(kit, CORNER)
    cell = kit.cell("sg13g2_inv_1")
    build = tmp_path

    # steps 1 and 2
    logic = flow.step_logic(kit, cell, build)
    arcs = flow.step_arcs(logic, build)
    assert logic["functions"] == {"Y": "!A"}
    assert logic["output_stage"]["Y"]["size"] == 6
    assert [(arc["input"], arc["output"], arc["timing_type"]) for arc in arcs["arcs"]] == [("A", "Y", "combinational")]

    # step 3: pins, checks and the capacitor sweep on the kit's 10 to 90 % slews
    c_in = flow.c_in_for(kit, CORNER, header, build)
    caps = flow.step_pins(kit, CORNER, header, logic, arcs, build)
    lightest = min(min(pin.values()) for pin in caps["pins"].values())
    lowest = min(1.0, ratio_from_cap(lightest, flow.drive_size(logic), c_in))
    ratios = {load: benchmod.ratio_axis(load, lowest) for load in benchmod.LOAD_KINDS}
    pins = flow.step_checks(kit, CORNER, header, logic, arcs, c_in, build, ratios["capacitor"])
    rows = flow.step_sweep(kit, CORNER, header, logic, arcs, c_in, build, "capacitor", ratios["capacitor"])
    slews = sorted({row["slew"] for row in rows})
    assert slews[0] == pytest.approx(0.005) and slews[-1] == pytest.approx(0.32)
    benchmod.write_results(build / "results" / CORNER / f"{cell}.csv", rows)

    # step 4
    flow.fit_job([cell], CORNER, c_in, lightest, build, {cell: []})
    model = fitmod.read_model(build / "models" / CORNER / f"{cell}.json")

    # step 5: the written header is the kit's, in its units
    report = cellview.step_liberty(kit, CORNER, header, logic, arcs, model, pins, build)
    assert report["met"]
    text = (build / "lib" / "cells" / CORNER / f"{cell}.lib").read_text()
    assert "library (gale_asap7sc7p5t_RVT_TT)" in text
    assert header_value(text, "time_unit") == "1ps"
    assert "capacitive_load_unit (1,ff);" in text
    for key in HEADER_KEYS:
        if key.endswith("_pct_rise") or key.endswith("_pct_fall") or key.startswith("nom_"):
            assert float(header_value(text, key)) == header[key], key
    assert float(header_value(text, "slew_lower_threshold_pct_rise")) == 10
    assert float(header_value(text, "slew_upper_threshold_pct_fall")) == 90

    # the tables are in ps and fF: the first slew index is the kit's 5 ps, and the pin is a fraction of a fF
    index = re.search(r"index_1 \(\"([\d.,]+)\"\)", text).group(1).split(",")
    assert float(index[0]) == pytest.approx(5) and float(index[-1]) == pytest.approx(320)
    capacitance = float(re.search(r"^\s*capacitance : ([\d.]+);", text, re.M).group(1))
    assert 0.2 < capacitance < 1.0

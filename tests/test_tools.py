import sys
from pathlib import Path

import numpy as np
import pytest

from gale import cellview
from gale import kit as kitmod
from gale import liberty as libmod

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc" / "tools"))
import edge_studies  # noqa: E402
import liberty_savings  # noqa: E402
import stage_probe  # noqa: E402


# EDGE STUDIES

def test_the_edge_deck_drives_one_nand2_from_a_ramp_and_one_from_an_inv_1():
    kit, corner, header, logic, _, side = edge_studies.opened("ihp-sg13g2")
    deck = edge_studies.edge_deck(kit, corner, header, logic, side, 0.1, 10, 0.5, 2.0)
    lines = deck.splitlines()
    share = edge_studies.benchmod.ramp_share(header)
    start = edge_studies.benchmod.RAMP_START
    assert f"VRAMP ARAMP 0 PWL(0 1.2 {start!r} 1.2 {start + 0.1 * 1e-9 / share!r} 0)" in lines
    assert f"VDIN DIN 0 PWL(0 0 {start!r} 0 {start + 0.5 * 1e-9 / share!r} 1.2)" in lines
    assert "CRAMP YRAMP 0 10f" in lines and "CDRV YDRV 0 10f" in lines and "CPIN ADRV 0 2e-15" in lines
    assert sum(line.endswith(" sg13g2_nand2_1") for line in lines) == 2
    assert sum(line.endswith(" sg13g2_inv_1") for line in lines) == 1
    assert any(line.startswith("VSIDE_B SIDE_B 0 1.2") for line in lines)


# STAGE PROBE

REPORT = """\
   0.0030    0.1000    0.0000    0.0000 v a (in)
             0.1000    0.0000    0.0000 v u1/A (case_inv)
   0.0050    0.0600    0.0500    0.0500 ^ u1/Y (case_inv)
             0.0600    0.0000    0.0500 ^ u2/B (case_nand2)
   0.0040    0.0400    0.0300    0.0800 v u2/Y (case_nand2)
             0.0400    0.0000    0.0800 v y (out)
"""


@pytest.mark.parametrize("unit", [1.0, 0.001])
def test_the_stage_probe_reads_each_stage_of_a_report(unit):
    instances = [{"cell": "case_inv", "name": "u1", "pins": {"A": "a", "Y": "n1"}},
                 {"cell": "case_nand2", "name": "u2", "pins": {"A": "b", "B": "n1", "Y": "y"}}]
    rows = stage_probe.stages(REPORT, instances, {"case_inv": ["Y"], "case_nand2": ["Y"]}, unit)
    expected = [(None, None, None, "a", "input", "fall", 0.0, 0.1), ("u1", "A", "a", "n1", "case_inv", "rise", 0.05, 0.06),
                ("u2", "B", "n1", "y", "case_nand2", "fall", 0.03, 0.04)]
    assert [row[:6] for row in rows] == [row[:6] for row in expected]
    assert np.allclose([row[6:] for row in rows], [[value * unit for value in row[6:]] for row in expected])


# LIBERTY SAVINGS

def test_the_first_saving_step_puts_the_survey_of_middles_back(monkeypatch):
    for module, name in ((libmod, "choose_grids"), (libmod, "INDEX_DIGITS"), (libmod, "VALUE_RESOLUTION_PS"),
                         (libmod, "shared_templates"), (cellview, "TEMPLATE_TABLES"), (kitmod.Kit, "template_stem")):
        monkeypatch.setattr(module, name, getattr(module, name))
    liberty_savings.patched(0)
    assert libmod.INDEX_DIGITS == 6 and cellview.TEMPLATE_TABLES["rise_transition"] == "slew"

    # a peak at the 3rd of 8 points of the last slew interval, which the middles do not see and the check does
    start = np.geomspace(0.02, 1.2, 5)
    low, high = start[3], start[4]
    peak = low + 3 * (high - low) / 8
    width = 0.5 * abs(np.sqrt(low * high) - peak)

    def surface(s, h):
        return 1.5 * libmod.TOLERANCE_NS * np.maximum(0, 1 - np.abs(s - peak) / width) + 0 * h

    grids = libmod.choose_grids({"t": [(surface, 1.0)]}, (0.02, 1.2), (1.0, 100.0))
    assert grids.met and len(grids.indices["t"][0]) == 5
    assert grids.check.ratio > 1
    assert len(libmod.dense_points(0.1, 0.4)) > 1

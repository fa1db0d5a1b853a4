import os
import subprocess
import tempfile
import tomllib
from dataclasses import replace
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from gale import bench, paths
from gale.bench import BenchError
from gale.kit import KITS, KitError, kit_from, open_kit, read_header
from gale.kitref import compare_logic
from gale.liberty import LibertyError, render_cell
from gale.logic import derive
from gale.netlist import NetlistError, parasitics, read_subckt, simulated_netlist

CASES = Path(__file__).parent / "cases"

# Each cell's function as its name gives it. make kit-logic compares the reader with the kit's Liberty, which
# takes about 20 s to parse.
FUNCTIONS = {
    "INVx1_ASAP7_75t_R": "!A",
    "INVx2_ASAP7_75t_R": "!A",
    "INVx4_ASAP7_75t_R": "!A",
    "INVx8_ASAP7_75t_R": "!A",
    "OAI21xp5_ASAP7_75t_R": "!((A1+A2)*B)",
    "AOI221xp5_ASAP7_75t_R": "!((A1*A2)+(B1*B2)+C)",
    "XNOR2xp5_ASAP7_75t_R": "!(A^B)",
    "NAND2xp5_ASAP7_75t_R": "!(A*B)",
    "NOR2xp33_ASAP7_75t_R": "!(A+B)",
    "BUFx2_ASAP7_75t_R": "A",
}


@pytest.fixture(scope="module")
def kit():
    return open_kit("asap7")


def case_kit(kit, name):
    return replace(kit, netlist=CASES / name)


# KIT

def test_asap7_header_comes_from_the_first_liberty(kit):
    header = read_header(kit, "tt")
    assert (header["time_unit"], header["capacitive_load_unit"]) == ("1ps", [1, "ff"])
    assert header["library"].startswith("asap7sc7p5t_INVBUF_RVT_TT")
    assert header["slew_lower_threshold_pct_rise"] == header["slew_lower_threshold_pct_fall"] == 10.0
    assert header["slew_upper_threshold_pct_rise"] == header["slew_upper_threshold_pct_fall"] == 90.0
    assert (header["voltage"], header["temperature"]) == (0.7, 25.0)
    assert kit.library_name("tt") == "gale_asap7sc7p5t_RVT_TT" and kit.tag("tt") == "asap7_tt"
    assert len(kit.liberties("tt")) == 4 and kit.liberty("tt") == kit.liberties("tt")[0]


def test_asap7_without_flow_home_names_it(monkeypatch):
    data = tomllib.loads((KITS / "asap7.toml").read_text())
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(KitError, match=r"kit asap7: the tt Liberty lies under \$FLOW_HOME, which is not set"):
        kit_from(data, Path(os.environ["PDK_ROOT"]), "kits/asap7.toml")


def test_asap7_sizes_in_fins_and_loads_through_osdi(kit):
    assert (kit.size, kit.size_unit, kit.scaled, kit.extracted) == ("nfin", "fin", "nfin", True)
    assert (kit.element, kit.drop, kit.startup) == ("N", ("w",), None)
    assert kit.control == (f"pre_osdi {kit.root}/models/osdi/bsimcmg.osdi",)


# READER ON THE KIT

@pytest.fixture(scope="module")
def counterparts(kit):
    return {cell: derive(read_subckt(kit, cell)) for cell in kit.counterparts.values()}


def test_inv_8_is_eight_times_inv_1_in_fins(counterparts):
    small = counterparts["INVx1_ASAP7_75t_R"]["output_stage"]["Y"]
    large = counterparts["INVx8_ASAP7_75t_R"]["output_stage"]["Y"]
    assert small == {"size_n": 3, "size_p": 3, "size": 6}
    assert large["size"] == 48 == 8 * small["size"]


def test_nand2_nets_are_joined_through_the_extraction(kit):
    subckt = read_subckt(kit, "NAND2xp5_ASAP7_75t_R")
    terminals = {node for device in subckt.devices for node in (device.drain, device.gate, device.source, device.bulk)}
    assert set(subckt.ports) == {"A", "B", "Y", "VDD", "VSS"}
    assert terminals - set(subckt.ports) == {"N_M0_d"}
    assert [(device.kind, device.size, device.w_um) for device in subckt.devices] == \
        [("nmos", 3, 0.081), ("nmos", 3, 0.081), ("pmos", 2, 0.054), ("pmos", 2, 0.054)]
    # L=2e-08 in metres is 0.02 um
    assert [device.l_um for device in subckt.devices] == [0.02] * 4


@pytest.mark.parametrize("cell", sorted(FUNCTIONS))
def test_each_counterpart_derives_its_function(counterparts, cell):
    logic = counterparts[cell]
    assert logic["outputs"] == ["Y"]
    assert compare_logic(logic, {"Y": {"function": FUNCTIONS[cell], "three_state": None}}) == []


def test_a_wrong_function_is_caught(counterparts):
    logic = counterparts["NAND2xp5_ASAP7_75t_R"]
    assert compare_logic(logic, {"Y": {"function": "(!A * !B)", "three_state": None}})


# READER ON CASES

def test_extracted_nets_take_their_port_or_smallest_node(kit, tmp_path):
    # The internal net's two names are met in both orders by swapping M0 and M1.
    text = (CASES / "asap7_form.sp").read_text()
    m0, m1 = (next(line for line in text.splitlines() if line.startswith(name)) for name in ("M0 ", "M1 "))
    swapped = tmp_path / "asap7_form_swapped.sp"
    swapped.write_text(text.replace(m0, "HOLD").replace(m1, m0).replace("HOLD", m1))

    for netlist in (CASES / "asap7_form.sp", swapped):
        subckt = read_subckt(replace(kit, netlist=netlist), "case_nand2")
        terminals = {device.name: (device.drain, device.gate, device.source, device.bulk) for device in subckt.devices}
        assert terminals == {"M0": ("N_M0_d", "A", "VSS", "VSS"),
                             "M1": ("Y", "B", "N_M0_d", "VSS"),
                             "M2": ("Y", "A", "VDD", "VDD"),
                             "M3": ("VDD", "B", "Y", "VDD")}
        assert derive(subckt)["functions"] == {"Y": "!(A*B)"}


@pytest.mark.parametrize("cell, cause", [
    ("case_no_net", "line 6: x_PM_case_no_net%Y instantiates PM_case_no_net%Y, which is not a device of the kit "
                    "description and is not defined in asap7_errors.sp"),
    ("case_short_to_vss", "resistors of the extracted nets in asap7_errors.sp join port Y to supply VSS"),
    ("case_joined_ports", "resistors of the extracted nets in asap7_errors.sp join ports A and Y"),
    ("case_device_in_net", "net subcircuit PM_case_device_in_net%Y holds 'M9', which is not a resistor or a capacitor"),
    ("case_inductor_in_net", "net subcircuit PM_case_inductor_in_net%Y holds 'l1', which is not a resistor or a "
                             "capacitor"),
    ("case_port_count", "x_PM_case_port_count%Y gives 3 nodes to PM_case_port_count%Y, which has 4 ports"),
    ("case_slvt_model", "device M0 uses model nmos_slvt, which the kit description of asap7 does not list"),
])
def test_extracted_faults_fail(kit, cell, cause):
    with pytest.raises(NetlistError, match=f"^{cell}: ") as error:
        read_subckt(case_kit(kit, "asap7_errors.sp"), cell)
    assert cause in str(error.value)


def test_parasitics_of_an_extracted_cell_and_none_in_a_plain_one(kit):
    found = parasitics(case_kit(kit, "asap7_form.sp"), "case_nand2")
    # each net subcircuit's elements below its instance, named as ngspice names them
    assert ("c", "x_pm_case_nand2%a.c1", pytest.approx(0.00696817e-15)) in found
    assert ("r", "x_pm_case_nand2%y.r1", pytest.approx(19.3796)) in found
    assert sum(value for letter, _, value in found if letter == "c") == pytest.approx(
        (0.000800008 + 0.00696817 + 0.00193893 + 0.00777317) * 1e-15 + sum(
            value for letter, name, value in found if letter == "c" and "." not in name))
    assert parasitics(open_kit(), "sg13g2_inv_1") == []
    with pytest.raises(NetlistError, match="needs two nodes and a value"):
        parasitics(case_kit(kit, "asap7_errors.sp"), "case_cap_no_value")


def test_active_load_scales_the_inverter_nets_as_copies_would(kit, tmp_path):
    # The active load at two copies' worth against two INVx1 written out (finding B19). The load inverter's
    # nets scale with its fins, so both have the same capacitance and the same Miller charge.
    from gale.arcs import discover
    from gale.benches import Bench

    header = read_header(kit, "tt")
    logic = derive(read_subckt(kit, "INVx1_ASAP7_75t_R"))
    size = logic["output_stage"]["Y"]["size"]
    c_in = 0.6147e-3 / size
    sweep = Bench(kit, "tt", header, tmp_path)
    slew = 0.02
    row = sweep.sweep(logic, discover(logic), c_in, "active", [slew], [2.0])[0]
    ramp = slew / bench.ramp_share(header)
    load = bench.RECEIVER_FANOUT["active"] * c_in * size * 2 * 1e-12
    deck = f"""GALE two INVx1 copies
{kit.model_lines("tt")}
.include {simulated_netlist(kit)}
{kit.supply_lines("0.7")}
VA A 0 PWL(0 0 0.1n 0 {0.1 + ramp!r}n 0.7)
XDUT VSS VDD A Y INVx1_ASAP7_75t_R
XL1 VSS VDD Y L INVx1_ASAP7_75t_R
XL2 VSS VDD Y L INVx1_ASAP7_75t_R
CL L 0 {load!r}
.control
set num_threads=1
tran 0.02p 0.4n 0 0.02p
meas tran d1 trig v(A) val=0.35 rise=1 targ v(Y) val=0.35 fall=1
echo "GALE $&d1"
echo "GALE done"
quit
.endc
.end
"""
    delay = bench.gale_lines(bench.run_ngspice(deck, tmp_path / "copies", kit), 1, "copies")[0][0]
    assert row["cell_fall"] == pytest.approx(delay * 1e9, rel=0.005)


# SIMULATED NETLIST

def test_simulated_netlist_turns_transistors_into_n_lines_without_w(kit, tmp_path, monkeypatch):
    monkeypatch.setattr(tempfile, "tempdir", str(tmp_path))
    source = CASES / "asap7_form.sp"
    written = simulated_netlist(case_kit(kit, "asap7_form.sp"))
    assert written.parent.parent == tmp_path / "gale-netlists" and written.name == "asap7_form.sp"
    assert simulated_netlist(case_kit(kit, "asap7_form.sp")) == written

    before, after = source.read_text().splitlines(), written.read_text().splitlines()
    assert len(after) == len(before)
    changed = [(old, new) for old, new in zip(before, after) if old != new]
    assert [old.split()[0] for old, _ in changed] == ["M0", "M1", "M2", "M3"]
    assert changed[0][1] == "NM0 N_M0_d N_M0_g vss VSS nmos_rvt L=2e-08 nfin=3 $X=0.071 $Y=0.027"
    for old, new in changed:
        assert new.startswith("N" + old.split()[0] + " ") and " W=" not in new
        assert " L=2e-08 " in new and " nfin=" in new


def test_simulated_netlist_of_an_unrewritten_kit_is_the_kit_netlist():
    ihp = open_kit()
    assert simulated_netlist(ihp) == ihp.netlist


def test_unlisted_model_keeps_its_line(kit, tmp_path, monkeypatch):
    monkeypatch.setattr(tempfile, "tempdir", str(tmp_path))
    text = simulated_netlist(case_kit(kit, "asap7_errors.sp")).read_text()
    assert "\nM0 Y A VSS VSS nmos_slvt L=2e-08 W=8.1e-08 nfin=3\n" in text
    assert "\nNM1 Y A VDD VDD pmos_rvt L=2e-08 nfin=3\n" in text


# NGSPICE CONTROL

@pytest.fixture
def ngspice_runs(monkeypatch):
    def run(command, cwd, **options):
        return subprocess.CompletedProcess(command, 0, stdout="GALE done\n", stderr="")

    monkeypatch.setattr(bench.subprocess, "run", run)


def test_kit_control_lines_open_the_control_section(kit, tmp_path, ngspice_runs):
    deck = "* inv\n.tran 1p 1n\n.control\nrun\n.endc\n.end\n"
    bench.run_ngspice(deck, tmp_path, kit)
    lines = (tmp_path / "deck.sp").read_text().splitlines()
    assert lines[lines.index(".control") + 1] == kit.control[0]
    assert lines[lines.index(".control") + 2] == "run"
    assert (tmp_path / ".spiceinit").read_text() == ""


@pytest.mark.parametrize("sections", [0, 2])
def test_control_lines_need_one_control_section(kit, tmp_path, ngspice_runs, sections):
    deck = "* inv\n" + ".control\nrun\n.endc\n" * sections + ".end\n"
    with pytest.raises(BenchError, match=f"{sections} .control sections, where the kit's lines need one"):
        bench.run_ngspice(deck, tmp_path, kit)


# LIBERTY UNITS

def inv_cell():
    return {
        "cell": "INVx1_ASAP7_75t_R",
        "area": 0.04374,
        "templates": {"gale_INVx1_A_delay": {"index_1": [0.02, 0.1], "index_2": [0.001, 0.01]}},
        "pins": [
            {"name": "A", "direction": "input", "capacitance": 0.0005, "rise_capacitance": 0.00052,
             "fall_capacitance": 0.00048},
            {
                "name": "Y",
                "direction": "output",
                "function": "!A",
                "timing": [{
                    "related_pin": "A",
                    "timing_sense": "negative_unate",
                    "timing_type": "combinational",
                    "template": {"cell_rise": "gale_INVx1_A_delay", "cell_fall": "gale_INVx1_A_delay"},
                    "tables": {"cell_rise": [[0.0123, 0.0456], [0.0789, 0.1012]],
                               "cell_fall": [[0.0111, 0.0222], [0.0333, 0.0444]]},
                }],
            },
        ],
    }


def written(text):
    cell = parse_liberty(text).get_groups("cell")[0]
    pin = cell.get_groups("pin")[0]
    rise = cell.get_groups("pin")[1].get_groups("timing")[0].get_groups("cell_rise")[0]
    capacitances = [float(pin.get(key)) for key in ("capacitance", "rise_capacitance", "fall_capacitance")]
    return capacitances, rise.get_array("values").tolist()


@pytest.fixture(scope="module")
def ihp_header():
    return read_header(open_kit(), "typ")


def test_liberty_in_ps_and_ff(ihp_header):
    header = {**ihp_header, "time_unit": "1ps", "capacitive_load_unit": [1, "ff"]}
    text = render_cell(inv_cell(), header, "gale_asap7sc7p5t_RVT_TT")
    assert '  time_unit : "1ps";' in text and "  capacitive_load_unit (1,ff);" in text
    assert 'index_1 ("20,100");' in text and 'index_2 ("1,10");' in text
    capacitances, rise = written(text)
    assert capacitances == [0.5, 0.52, 0.48]
    assert rise == [[12.3, 45.6], [78.9, 101.2]]


def test_liberty_in_ns_and_pf_is_unscaled(ihp_header):
    text = render_cell(inv_cell(), ihp_header, "gale_test")
    assert '  time_unit : "1ns";' in text and "  capacitive_load_unit (1,pf);" in text
    assert 'index_1 ("0.02,0.1");' in text and 'index_2 ("0.001,0.01");' in text
    capacitances, rise = written(text)
    assert capacitances == [0.0005, 0.00052, 0.00048]
    assert rise == [[0.0123, 0.0456], [0.0789, 0.1012]]


@pytest.mark.parametrize("key, unit, cause", [
    ("time_unit", "1us", "time_unit '1us' is not one of 1ns, 1ps"),
    ("capacitive_load_unit", [1, "nf"], "capacitive_load_unit \\[1, 'nf'\\] is not 1,pf or 1,ff"),
])
def test_liberty_refuses_another_unit(ihp_header, key, unit, cause):
    with pytest.raises(LibertyError, match=f"gale_test: {cause}"):
        render_cell(inv_cell(), {**ihp_header, key: unit}, "gale_test")


# SPANS AND PATHS

@pytest.mark.parametrize("span, scale", [
    ((0.02, 1.2), 1.0),
    ((0.01, 1.5), 1.0),
    ((0.02, 1.21), 1.0),
    ((0.02, 1.19), 1.17 / 1.18),
    ((0.005, 0.32), 0.315 / 1.18),
])
def test_time_scale_shrinks_only_for_a_narrower_span(span, scale):
    assert bench.time_scale(span) == pytest.approx(scale)


def test_asap7_designs_leave_out_ebufn_and_stretch_their_slews(kit):
    designs = paths.designs(kit)
    # AOI221xp5 names its third input C, so make paths names the a221oi design not timed
    assert [design["name"] for design in designs] == ["decoder", "adder", "decoder_driven", "adder_driven",
                                                      "light_load", "a221oi"]
    assert designs[0]["must_hold"] == [("OAI21xp5_ASAP7_75t_R", "A1")]
    # 0.1 ns lies 0.08 ns into the first span of 1.18 ns
    assert designs[0]["slew"] == pytest.approx(0.005 + 0.08 / 1.18 * 0.315, abs=1e-6)
    assert designs[0]["slew"] == pytest.approx(0.0264, abs=1e-4)
    assert designs[4]["slew"] == pytest.approx(0.32)
    assert designs[2]["driver"] == "BUFx2_ASAP7_75t_R"


def test_sta_arrival_in_ps_reads_in_ns():
    log = ("GALE PATH 0\n   2.0   20.0 v y (out)\n            45.0   data arrival time\nGALE END 0\n"
           "GALE SDF\nGALE DONE\n")
    found = paths.parse_sta(log, [{"output": "y"}], 1e-3)
    assert found[0][:2] == (pytest.approx(0.045), "fall")


# OPTIONS AND RETRIES

def test_kit_options_follow_the_model_line(kit):
    assert kit.model_lines("tt").splitlines() == [f".include {kit.root}/models/ngspice/7nm_TT.pm", ".option rshunt=1e10"]
    data = tomllib.loads((KITS / "asap7.toml").read_text())
    data["ngspice"]["options"] = ["rshunt=1e10"]
    with pytest.raises(KitError, match="field ngspice.options must be a list of .option lines"):
        kit_from(data, Path(os.environ["PDK_ROOT"]), "kits/asap7.toml")


def test_a_retried_point_reads_once():
    log = "GALE retry A0 5e-12 6.8\nGALE A0 5e-12 6.8 1 2 3 4\nGALE done\n"
    assert bench.gale_lines(log.replace("A0", "0"), 7, "sweep") == [[0.0, 5e-12, 6.8, 1.0, 2.0, 3.0, 4.0]]


def test_ramp_limit_keeps_the_reference_five_times_finer(kit, tmp_path):
    from gale.benches.sweeps import SweepBenches

    header = read_header(kit, "tt")
    sweep = SweepBenches(kit, "tt", header, tmp_path)
    assert "ramp / 4.0\n" in sweep._ramp_limit(bench.STEP) and "ramp / 20.0\n" in sweep._ramp_limit(bench.FINE_STEP)
    ihp = open_kit()
    assert SweepBenches(ihp, "typ", read_header(ihp, "typ"), tmp_path)._ramp_limit(bench.STEP) == ""

from dataclasses import replace
from pathlib import Path

import pytest

from gale import bench
from gale.bench import (
    RESULT_FIELDS,
    BenchError,
    cache_key,
    gale_lines,
    kit_fingerprint,
    read_results,
    render,
    run_ngspice,
    write_results,
)
from gale.arcs import discover
from gale.benches import Bench
from gale.benches import pins as bench_pins
from gale.kit import open_kit, read_header
from gale.logic import derive
from gale.netlist import read_subckt
from gale.loads import cap_from_ratio, ratio_from_cap

VECTOR_DECK = """GALE vector test {{cell}}
*VECTOR BEGIN
* vector {{vector}} of {{cell}}
echo "GALE {{vector}} {{level}}"
*VECTOR END
echo "GALE done"
"""

RESULT_ROW = {
    "output": "Y", "input": "A", "timing_type": "combinational", "vector": 0, "when": "", "sense": "negative_unate", "load": "capacitor",
    "slew": 0.02, "ratio": 1.0, "cap": 0.00372,
    "cell_rise": 0.011, "rise_transition": 0.014, "cell_fall": 0.009, "fall_transition": 0.012,
}

# The meas on v(out) can never reach 2 V on a 1.2 V ramp, so ngspice prints "failed!" for it.
FAILING_MEAS_DECK = """GALE failing meas
V1 in 0 PWL(0 0 1n 1.2)
R1 in out 1k
C1 out 0 1p
.control
tran 10p 5n
meas tran tcross when v(out)={level}
echo "GALE $&tcross"
echo "GALE done"
quit
.endc
.end
"""


C_IN = 0.0020077     # pF/um, about the kit's inverter family


def cell_arcs(kit, cell):
    logic = derive(read_subckt(kit, cell))
    return logic, discover(logic)


# LOADS

def test_cap_from_ratio_at_one_point():
    assert cap_from_ratio(10, 1.86, 0.002) == pytest.approx(0.0372, rel=1e-12)


def test_ratio_from_cap_inverts():
    assert ratio_from_cap(0.0372, 1.86, 0.002) == pytest.approx(10, rel=1e-12)
    for ratio in (1.0, 3.16, 47.0, 100.0):
        cap = cap_from_ratio(ratio, 3.72, 0.0021)
        assert ratio_from_cap(cap, 3.72, 0.0021) == pytest.approx(ratio, rel=1e-12)


def test_ratio_axis_reaches_the_step_below_the_lightest_load():
    assert bench.ratio_axis("capacitor") == pytest.approx(bench.RATIOS)
    assert bench.ratio_axis("active") == pytest.approx(bench.ACTIVE_RATIOS)
    on_step = 10 ** (-1 / 6)
    assert bench.ratio_axis("capacitor", on_step)[0] == pytest.approx(on_step)
    assert bench.ratio_axis("capacitor", on_step * 0.999)[0] == pytest.approx(10 ** (-2 / 6))
    assert bench.ratio_axis("active", 0.0643)[0] == pytest.approx(10 ** (-15 / 12))
    for bad in (0.0, -0.5, 1.5):
        with pytest.raises(BenchError, match="lightest load ratio"):
            bench.ratio_axis("capacitor", bad)
    with pytest.raises(BenchError, match="load kind"):
        bench.ratio_axis("resistor", 0.5)


# DECK TEMPLATES

def test_render_names_missing_value():
    with pytest.raises(BenchError, match="no value for .*netlist"):
        render("cin.sp", {"cell": "sg13g2_inv_1"})


def test_render_repeats_vector_block(tmp_path, monkeypatch):
    (tmp_path / "vectors.sp").write_text(VECTOR_DECK)
    monkeypatch.setattr(bench, "DECKS", tmp_path)
    text = render("vectors.sp", {"cell": "sg13g2_nand2_1"}, [{"vector": 0, "level": 1}, {"vector": 1, "level": 0}])
    assert text.count("* vector") == 2
    assert '* vector 0 of sg13g2_nand2_1\necho "GALE 0 1"\n* vector 1 of sg13g2_nand2_1\necho "GALE 1 0"' in text
    assert text.count("GALE done") == 1

    with pytest.raises(BenchError, match="no vectors"):
        render("vectors.sp", {"cell": "sg13g2_nand2_1"})


# RESULT LINES

def test_gale_lines_reads_numbers():
    log = "noise\nGALE 1 2.5e-11\nGALE 2 -3e-12\nGALE done\n"
    assert gale_lines(log, 2, "deck.sp") == [[1.0, 2.5e-11], [2.0, -3e-12]]


@pytest.mark.parametrize("line", ["GALE 1 2.5e-11 7", "GALE 1", "GALE 1 1.2e-1l", "GALE 1 nan"])
def test_gale_lines_garbled(line):
    with pytest.raises(BenchError, match="garbled result line"):
        gale_lines(f"GALE 0 1e-11\n{line}\nGALE done\n", 2, "deck.sp")


def test_gale_lines_none():
    with pytest.raises(BenchError, match="deck.sp"):
        gale_lines("Circuit: gale\nGALE done\n", 2, "deck.sp")


# RESULTS FILE

def test_results_round_trip(tmp_path):
    path = tmp_path / "sg13g2_inv_1.csv"
    write_results(path, [RESULT_ROW])
    assert read_results(path) == [{**RESULT_ROW, "vector": 0}]


def test_results_missing_file(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        read_results(tmp_path / "sg13g2_inv_1.csv")


def test_results_garbled_line(tmp_path):
    path = tmp_path / "sg13g2_inv_1.csv"
    write_results(path, [RESULT_ROW, {**RESULT_ROW, "cell_fall": "0.0x9"}])
    with pytest.raises(BenchError, match=r"sg13g2_inv_1.csv:3: garbled"):
        read_results(path)


def test_results_wrong_columns(tmp_path):
    path = tmp_path / "sg13g2_inv_1.csv"
    columns = [field for field in RESULT_FIELDS if field != "cap"]
    path.write_text(",".join(columns) + "\n" + ",".join(str(RESULT_ROW[field]) for field in columns) + "\n")
    with pytest.raises(BenchError, match="columns"):
        read_results(path)


# CACHE KEY

@pytest.fixture
def fake_kit(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "ngspice_version", lambda: "ngspice-45")
    root = tmp_path / "kit"
    models, osdi = root / "libs.tech/ngspice/models", root / "libs.tech/ngspice/osdi"
    kit = replace(open_kit(), root=root, netlist=root / "cells.spice", startup=root / "libs.tech/ngspice/.spiceinit",
                  fingerprint=(root / "libs.tech/ngspice/.spiceinit", models, osdi))
    files = {
        kit.netlist: "* cells\n",
        kit.startup: "* init\n",
        models / "cornerMOSlv.lib": ".lib mos_tt\n.endl\n",
        models / "sg13g2_moslv_mod.lib": "* psp\n",
        osdi / "psp103.osdi": "osdi",
        root / "libs.tech/ngspice/install.py": "print()\n",
    }
    for path, text in files.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return kit


def test_fingerprint_follows_model_files(fake_kit):
    first = kit_fingerprint(fake_kit)
    assert kit_fingerprint(fake_kit) == first

    (fake_kit.root / "libs.tech/ngspice/models/sg13g2_moslv_mod.lib").write_text("* psp, new release\n")
    second = kit_fingerprint(fake_kit)
    assert second != first

    (fake_kit.root / "libs.tech/ngspice/osdi/psp103.osdi").write_text("osdi, rebuilt")
    third = kit_fingerprint(fake_kit)
    assert third != second

    (fake_kit.root / "libs.tech/ngspice/install.py").write_text("print('other')\n")
    assert kit_fingerprint(fake_kit) == third


def test_fingerprint_follows_ngspice_version(fake_kit, monkeypatch):
    first = kit_fingerprint(fake_kit)
    monkeypatch.setattr(bench, "ngspice_version", lambda: "ngspice-46")
    assert kit_fingerprint(fake_kit) != first


def test_cache_key_follows_deck():
    deck = "GALE sweep\n.param cl=10f\n.end\n"
    assert cache_key(deck, "abc") == cache_key(deck, "abc")
    assert cache_key(deck.replace("10f", "11f"), "abc") != cache_key(deck, "abc")
    assert cache_key(deck, "abd") != cache_key(deck, "abc")


# NGSPICE

def test_failing_meas_stops_run(tmp_path):
    kit = open_kit()
    log = run_ngspice(FAILING_MEAS_DECK.format(level=0.6), tmp_path / "good", kit)
    assert len(gale_lines(log, 1, "good")) == 1

    with pytest.raises(BenchError, match="tcross"):
        run_ngspice(FAILING_MEAS_DECK.format(level=2.0), tmp_path / "bad", kit)


def test_missed_crossing_fails_the_sweep(tmp_path, monkeypatch):
    kit = open_kit()
    logic, arcs = cell_arcs(kit, "sg13g2_inv_1")
    sweep = Bench(kit, "typ", read_header(kit, "typ"), tmp_path)
    rows = sweep.sweep(logic, arcs, C_IN, "capacitor", [0.1], [1.0, 10.0])
    assert len(rows) == 2 and rows[1]["cell_fall"] > rows[0]["cell_fall"] > 0

    # A stop bound at the ramp's end holds the light load's crossings but not the heavy load's, and that
    # must stop the cell and name the point before.
    monkeypatch.setattr(bench, "STOP_BOUND", 0.01)
    monkeypatch.setattr(bench, "FIRST_WINDOW", 1e-12)
    with pytest.raises(BenchError, match=r"meas tran d1 .* failed!, after the result line 'GALE 0 1\.0+2e-10 1\.0 "):
        sweep.sweep(logic, arcs, C_IN, "capacitor", [0.1], [1.0, 10.0])


def test_active_load_alter_equals_netlist_multiplier(tmp_path):
    kit = open_kit()
    logic, arcs = cell_arcs(kit, "sg13g2_inv_1")
    sweep = Bench(kit, "typ", read_header(kit, "typ"), tmp_path)
    rows = sweep.sweep(logic, arcs, 3.734e-3 / 1.86, "active", [0.1], [1.0, 4.5])
    template = (Path(__file__).parent / "cases" / "fractional_m.sp").read_text().replace("{{netlist}}", str(kit.netlist))
    for row, m in zip(rows, ("1", "4.5")):
        load = f"XL1 L1 Y VDD VSS sg13g2_inv_1 m={m}\nCL1 L1 0 {{4*{m}*cinv}}"
        netlist = bench.gale_lines(bench.run_ngspice(template.replace("{{loads}}", load), tmp_path / m, kit), 1, m)
        assert row["cell_fall"] == pytest.approx(netlist[0][0] * 1e9, rel=0.003)
    assert rows[1]["cell_fall"] > 1.5 * rows[0]["cell_fall"]


def test_active_fo1_load_equals_its_netlist_and_lengthens_the_slew(tmp_path):
    # Each active load against the same load written out in tests/cases/receiver_fanout.sp, and the driver's
    # slew on the two (finding B18): the load inverter's own fanout moves the 20-80 % slew of sg13g2_nor2_1
    # and hardly its 50 % delay.
    kit = open_kit()
    logic, arcs = cell_arcs(kit, "sg13g2_nor2_1")
    inverter, _ = cell_arcs(kit, "sg13g2_inv_1")
    sweep = Bench(kit, "typ", read_header(kit, "typ"), tmp_path)
    size, inverter_size = logic["output_stage"]["Y"]["size"], inverter["output_stage"]["Y"]["size"]
    c_in = 3.734e-3 / inverter_size
    rows = {load: sweep.sweep(logic, arcs, c_in, load, [0.1], [3.0], chosen={("A", 0)})[0]
            for load in ("active", "active_fo1")}
    template = (Path(__file__).parent / "cases" / "receiver_fanout.sp").read_text().replace("{{netlist}}",
                                                                                          str(kit.netlist))
    m = 3.0 * size / inverter_size
    for load, fanout in (("active", 4), ("active_fo1", 1)):
        loads = f"XL1 L1 Y VDD VSS sg13g2_inv_1 m={m!r}\nCL1 L1 0 {{{fanout}*{m!r}*cinv}}"
        delay, slew = bench.gale_lines(bench.run_ngspice(template.replace("{{loads}}", loads), tmp_path / load, kit),
                                       2, load)[0]
        assert rows[load]["cell_rise"] == pytest.approx(delay * 1e9, rel=0.003)
        assert rows[load]["rise_transition"] == pytest.approx(slew * 1e9, rel=0.003)
    assert rows["active_fo1"]["rise_transition"] > 1.25 * rows["active"]["rise_transition"]
    assert rows["active_fo1"]["cell_rise"] == pytest.approx(rows["active"]["cell_rise"], rel=0.02)


def test_enable_vectors_start_at_their_own_rail(tmp_path):
    # Without reset, a vector that took its start level from the vector before would change with their order.
    kit = open_kit()
    logic, arcs = cell_arcs(kit, "sg13g2_ebufn_2")
    arc = next(a for a in arcs["arcs"] if a["timing_type"] == "three_state_enable")
    sweep = Bench(kit, "typ", read_header(kit, "typ"), tmp_path)
    forward = sweep.sweep_enable(logic, arc, C_IN, "capacitor", [0.1], [1.0], bench.STEP)[0]
    backward = sweep.sweep_enable(logic, {**arc, "vectors": arc["vectors"][::-1]}, C_IN, "capacitor", [0.1], [1.0],
                                  bench.STEP)[0]
    for key in bench.QUANTITIES:
        assert forward[key] > 0
        assert forward[key] == pytest.approx(backward[key], rel=1e-4), key


# CONFIRMATION RULES

def test_levels_reached_just_inside_and_past():
    assert bench.levels_reached([1.2 - 0.119, 0.119], [1.2, 0.0], 0.12)
    assert not bench.levels_reached([1.2 - 0.121, 0.0], [1.2, 0.0], 0.12)
    assert not bench.levels_reached([1.2, 0.121], [1.2, 0.0], 0.12)


def test_levels_reached_wrong_count_fails():
    with pytest.raises(bench.BenchError, match="2 levels measured for 3 expected"):
        bench.levels_reached([0.0, 1.2], [0.0, 1.2, 0.0], 0.12)


@pytest.mark.parametrize("reading", [0, 2])
def test_confirm_fails_an_output_just_past_a_tenth_of_the_rail(tmp_path, monkeypatch, reading):
    kit = open_kit()
    logic, arcs = cell_arcs(kit, "sg13g2_inv_1")
    confirmation = Bench(kit, "typ", {**read_header(kit, "typ"), "voltage": 1.2}, tmp_path)

    # one row per vector as confirm.sp prints it: number, v0, v1, v2
    def printed(offset):
        row = [0.0, 1.2, 0.0, 1.2]
        row[1 + reading] -= offset
        return lambda *args: [row]

    monkeypatch.setattr(bench, "cached_run", printed(0.119))
    assert confirmation.confirm(logic, arcs, C_IN) == 1
    monkeypatch.setattr(bench, "cached_run", printed(0.121))
    with pytest.raises(BenchError, match=r"vector A->Y .*fails confirmation"):
        confirmation.confirm(logic, arcs, C_IN)


def test_current_released_just_inside_and_past():
    assert bench.current_released(1e-4, 0.99e-6)
    assert not bench.current_released(1e-4, 1.01e-6)
    assert bench.current_released(-1e-4, 0.99e-6)
    assert not bench.current_released(0.0, 0.0)


# ACTIVE LOAD

def test_fractional_multiplier_equals_its_parts(tmp_path):
    kit = open_kit()
    template = (Path(__file__).parent / "cases" / "fractional_m.sp").read_text().replace("{{netlist}}", str(kit.netlist))
    one = ("XL1 L1 Y VDD VSS sg13g2_inv_1 m=4.5\nCL1 L1 0 {4*4.5*cinv}")
    parts = ("XL1 L1 Y VDD VSS sg13g2_inv_1 m=4\nCL1 L1 0 {4*4*cinv}\n"
             "XL2 L2 Y VDD VSS sg13g2_inv_1 m=0.5\nCL2 L2 0 {4*0.5*cinv}")
    whole = bench.gale_lines(bench.run_ngspice(template.replace("{{loads}}", one), tmp_path / "a", kit), 1, "one")
    split = bench.gale_lines(bench.run_ngspice(template.replace("{{loads}}", parts), tmp_path / "b", kit), 1, "parts")
    integer = bench.gale_lines(bench.run_ngspice(template.replace("{{loads}}", one.replace("4.5", "4")),
                                                 tmp_path / "c", kit), 1, "integer")
    assert whole[0][0] == pytest.approx(split[0][0], rel=1e-6)
    assert whole[0][0] > integer[0][0] * 1.01


# STEP ERROR AND SECOND MEASURES

def step_row(input_name, value):
    return {"input": input_name, "vector": 0, "slew": 0.02, "ratio": 10.0, "cell_rise": value,
            "rise_transition": 0.05, "cell_fall": 0.05, "fall_transition": 0.05}


def test_step_error_picks_the_worst_in_both_orders():
    reference = [step_row("A", 0.05), step_row("B", 0.05)]
    capped = [step_row("A", 0.0501), step_row("B", 0.0503)]
    error, where = bench.step_error(capped, reference)
    assert error == pytest.approx(0.6) and where == "B vector 0 cell_rise at slew 0.02 ns, h 10"
    error, where = bench.step_error(capped[::-1], reference[::-1])
    assert error == pytest.approx(0.6) and where == "B vector 0 cell_rise at slew 0.02 ns, h 10"


def test_step_error_of_a_flat_bench_names_no_load():
    reference = [{key: value for key, value in step_row("TE_B", 0.05).items() if key != "ratio"}]
    capped = [{**reference[0], "cell_rise": 0.0502}]
    assert bench.step_error(capped, reference) == (pytest.approx(0.4), "TE_B vector 0 cell_rise at slew 0.02 ns")


@pytest.fixture(scope="module")
def ebufn_disable(tmp_path_factory):
    kit = open_kit()
    logic, arcs = cell_arcs(kit, "sg13g2_ebufn_2")
    arc = next(a for a in arcs["arcs"] if a["timing_type"] == "three_state_disable")
    return Bench(kit, "typ", read_header(kit, "typ"), tmp_path_factory.mktemp("disable")), logic, arc


def test_disable_step_check_passes_the_bench_cap(ebufn_disable):
    sweep, logic, arc = ebufn_disable
    assert "disable step error" in sweep.disable_step_check(logic, arc)


def test_disable_step_check_fails_the_old_10_ps_cap(ebufn_disable, monkeypatch):
    # the cap that the bench had before, off by 3.7 % in turn-off time at 0.065 ns
    sweep, logic, arc = ebufn_disable
    monkeypatch.setattr(bench, "DISABLE_STEP", (20, 10))
    with pytest.raises(bench.BenchError, match="past the 0.5 % share"):
        sweep.disable_step_check(logic, arc)


@pytest.fixture(scope="module")
def ebufn_z(ebufn_disable):
    sweep, logic, _ = ebufn_disable
    charges = sweep.output_charges(logic, "Z")
    return sweep, logic, charges, sweep.output_equivalent(logic, "Z", charges)


def test_z_delay_equivalent_follows_the_off_stack_that_z_reaches(ebufn_z):
    # A second reading of the figure by the circuit: with A low the on nMOS XN2 joins Z to net4, which takes its
    # charge early on Z's rise and late on its fall; with A high the on pMOS XP3 joins Z to net2, the other way
    # round. So the rise value is the larger with A low and the fall value with A high, each by more than half
    # again, which a swapped edge or a swapped state turns round.
    sweep, logic, charges, found = ebufn_z
    assert sweep.floating_states(logic, "Z") == [{"A": 0, "TE_B": 1}, {"A": 1, "TE_B": 1}]
    (low_rise, low_fall), (high_rise, high_fall) = found
    assert low_rise > 1.5 * low_fall and high_fall > 1.5 * high_rise
    assert low_rise > 1.5 * high_rise and high_fall > 1.5 * low_fall
    # each lies within its state's capacitor range
    for (rise, fall), charge in zip(found, charges):
        low, high = (share * max(charge) for share in bench.EQUIVALENT_RANGE)
        assert low < rise < high and low < fall < high


def test_z_delay_equivalent_agrees_through_a_second_driver(ebufn_z):
    sweep, logic, charges, found = ebufn_z
    again = sweep.output_equivalent(logic, "Z", charges, "sg13g2_nand2_1")
    for first, second in zip(found, again):
        for a, b in zip(first, second):
            assert bench.agrees(b, a)


@pytest.mark.xfail(strict=True, reason="listed miss: through sg13g2_nand2_1 ebufn_2 Z's delay-equivalent fall "
                                       "capacitance with A high comes out 4.5 % above the value through inv_1, past "
                                       "the 1 % of the input pins' second-driver check; every run holds it to 25 %")
def test_z_delay_equivalent_agrees_through_a_second_driver_within_one_percent(ebufn_z):
    sweep, logic, charges, found = ebufn_z
    again = sweep.output_equivalent(logic, "Z", charges, "sg13g2_nand2_1")
    assert all(bench.capacitance_agrees(first, second) == (True, True) for first, second in zip(found, again))


def test_z_delay_equivalent_fails_outside_its_range(ebufn_z):
    sweep, logic, charges, _ = ebufn_z
    with pytest.raises(BenchError, match="outside the capacitor range"):
        sweep.output_equivalent(logic, "Z", [(rise / 10, fall / 10) for rise, fall in charges])
    with pytest.raises(BenchError, match="1 charges for 2 floating states"):
        sweep.output_equivalent(logic, "Z", charges[:1])


def test_step_error_refuses_unequal_runs():
    with pytest.raises(bench.BenchError, match="points against"):
        bench.step_error([step_row("A", 0.05)], [])


def test_capacitance_second_driver_catches_a_factor_of_two_and_a_swapped_edge():
    first = (0.002707, 0.002613)                      # inv_1 A, 3.5 % apart
    assert bench.capacitance_agrees(first, (0.002729, 0.002600)) == (True, True)
    assert bench.capacitance_agrees(first, (first[0] * 1.0099, first[1] * 0.9901)) == (True, True)
    assert bench.capacitance_agrees(first, (first[0] * 1.0101, first[1])) == (False, True)
    assert bench.capacitance_agrees(first, (first[0], first[1] * 0.9899)) == (True, False)
    assert bench.capacitance_agrees(first, first[::-1]) == (False, False)
    assert bench.capacitance_agrees(first, (2 * first[0], 2 * first[1])) == (False, False)
    assert bench.capacitance_agrees(first, (first[0] / 2, first[1])) == (False, True)
    for garbled in [(0.0027,), (0.0027, 0.0), (0.0027, -0.0026)]:
        with pytest.raises(BenchError, match="not two positive"):
            bench.capacitance_agrees(first, garbled)


def test_second_measure_catches_a_factor_of_two():
    assert bench.agrees(0.0751, 0.1) and bench.agrees(0.1249, 0.1)
    assert not bench.agrees(0.0749, 0.1) and not bench.agrees(0.1251, 0.1)
    assert not bench.agrees(0.2, 0.1) and not bench.agrees(0.05, 0.1)


def test_c_in_by_step_just_inside_and_past_in_both_orders():
    assert bench.c_in_agrees(C_IN, C_IN * 0.9901) and not bench.c_in_agrees(C_IN, C_IN * 0.9899)
    assert bench.c_in_agrees(C_IN, C_IN * 1.0099) and not bench.c_in_agrees(C_IN, C_IN * 1.0101)


def test_c_in_by_step_catches_a_factor_of_two_and_two_thirds():
    for second in (2 * C_IN, C_IN / 2, C_IN * 2 / 3, C_IN * 3 / 2):
        assert not bench.c_in_agrees(C_IN, second)
        assert not bench.c_in_agrees(second, C_IN)


@pytest.mark.parametrize("garbled", [0.0, -C_IN, float("nan"), float("inf"), "0.002"])
def test_c_in_by_step_refuses_garbled_values(garbled):
    for first, second in ((C_IN, garbled), (garbled, C_IN)):
        with pytest.raises(BenchError, match="not two positive finite numbers"):
            bench.c_in_agrees(first, second)


def test_c_in_by_step_agrees_with_the_ramp(tmp_path):
    kit = open_kit()
    logic, _ = cell_arcs(kit, "sg13g2_inv_1")
    pins = Bench(kit, "typ", read_header(kit, "typ"), tmp_path)
    assert bench.c_in_agrees(pins.c_in(logic), pins.c_in_by_step(logic))


@pytest.fixture(scope="module")
def inv1_pin(tmp_path_factory):
    """inv_1 A's bench, its charge over swing and its capacitances through the default driver."""
    kit = open_kit()
    logic, _ = cell_arcs(kit, "sg13g2_inv_1")
    sweep = Bench(kit, "typ", read_header(kit, "typ"), tmp_path_factory.mktemp("pins"))
    charge = sweep.pin_charge(logic, "A", {}, "cin_A")
    return sweep, logic, charge, sweep.pin_equivalent(logic, "A", {}, charge)


def test_second_driver_agrees(inv1_pin):
    sweep, logic, charge, first = inv1_pin
    second = sweep.pin_equivalent(logic, "A", {}, charge, "sg13g2_nand2_1")
    assert bench.capacitance_agrees(first["delay"], second["delay"]) == (True, True)


@pytest.mark.xfail(strict=True, reason="listed miss: through sg13g2_nand2_1 the stage-equivalent capacitance of "
                                       "inv_1 A, which the IHP Liberty carries, comes out 4.2 % higher on the fall "
                                       "than through inv_1, past the 1 % of the second-driver check")
def test_second_driver_agrees_on_the_stage_capacitance(inv1_pin):
    sweep, logic, charge, first = inv1_pin
    second = sweep.pin_equivalent(logic, "A", {}, charge, "sg13g2_nand2_1")
    assert bench.capacitance_agrees(first["stage"], second["stage"]) == (True, True)


def test_the_stage_capacitance_lies_between_the_delay_equivalent_and_charge_over_swing(inv1_pin):
    # a second measure of the same pin at one point: the stage-equivalent capacitor counts part of the Miller
    # charge, so it lies above the delay-equivalent one and below charge over swing, on each edge
    sweep, logic, charge, first = inv1_pin
    for edge in range(2):
        assert first["delay"][edge] < first["stage"][edge] < charge[edge]


@pytest.mark.xfail(strict=True, reason="listed miss: through a221oi_1 the fall capacitance of inv_1 A comes out "
                                       "1.7 % higher than through inv_1, past the 1 % of the second-driver check")
def test_second_driver_a221oi_1(inv1_pin):
    sweep, logic, charge, first = inv1_pin
    second = sweep.pin_equivalent(logic, "A", {}, charge, "sg13g2_a221oi_1")
    assert bench.capacitance_agrees(first["delay"], second["delay"]) == (True, True)


def test_stage_measures_take_the_far_threshold_of_each_output_edge():
    header = read_header(open_kit(), "typ")
    inverting = bench_pins.stage_measures("ROUT", header, "negative_unate").splitlines()
    assert "val=0.24 fall=1" in inverting[0] and "val=0.96 rise=1" in inverting[1]
    following = bench_pins.stage_measures("ROUT", header, "positive_unate").splitlines()
    assert "val=0.96 rise=1" in following[0] and "val=0.24 fall=1" in following[1]
    with pytest.raises(bench.BenchError, match="names no output edge"):
        bench_pins.stage_measures("ROUT", header, "non_unate")


def test_equivalent_capacitor_off_the_steps_and_out_of_range():
    delays, caps = [10e-12, 12e-12, 15e-12], [1.0, 2.0, 3.0]
    assert bench_pins.equivalent_capacitor(13.5e-12, delays, caps, "case") == pytest.approx(2.5)
    with pytest.raises(bench.BenchError, match="outside the capacitor range"):
        bench_pins.equivalent_capacitor(15.1e-12, delays, caps, "case")
    with pytest.raises(bench.BenchError, match="does not grow"):
        bench_pins.equivalent_capacitor(11e-12, [10e-12, 12e-12, 12e-12], caps, "case")


def test_fit_share_just_inside_and_past_in_both_orders():
    base = [0.100, 0.020]
    assert bench.within_fit_share(base, [0.1024, 0.020])[0] == pytest.approx(0.96)
    assert bench.within_fit_share(base, [0.1026, 0.020])[0] == pytest.approx(1.04)
    # 1 ps is the floor of a 20 ps value's share
    assert bench.within_fit_share(base, [0.100, 0.0211]) == (pytest.approx(1.1), 1)
    assert bench.within_fit_share(base[::-1], [0.0211, 0.100]) == (pytest.approx(1.1), 0)
    for garbled in ([0.1], [0.1, float("nan")]):
        with pytest.raises(BenchError, match="cannot compare"):
            bench.within_fit_share(base, garbled)


# KIT SLEWS

def test_slews_stretch_over_a_kit_span_and_keep_the_first():
    assert bench.kit_slews(bench.FIRST_SPAN) == bench.SLEWS
    sky = bench.kit_slews((0.01, 1.5))
    assert sky[0] == pytest.approx(0.01) and sky[-1] == pytest.approx(1.5) and len(sky) == len(bench.SLEWS)
    # 0.26 ns lies at 0.24 / 1.18 of the first span, so at 0.01 + 0.24 / 1.18 * 1.49 ns of sky130's
    assert bench.stretch(0.26, (0.01, 1.5)) == pytest.approx(0.01 + 0.24 / 1.18 * 1.49)


def test_ramp_share_follows_the_header_thresholds():
    header = {"slew_upper_threshold_pct_rise": 90.0, "slew_lower_threshold_pct_rise": 10.0,
              "slew_upper_threshold_pct_fall": 90.0, "slew_lower_threshold_pct_fall": 10.0}
    assert bench.ramp_share(header) == pytest.approx(0.8)
    with pytest.raises(BenchError, match="one share of the swing is needed"):
        bench.ramp_share({**header, "slew_lower_threshold_pct_fall": 20.0})


@pytest.fixture
def inverter_of_3_75_ff(tmp_path, monkeypatch):
    """A bench whose kit inverter's input charges 3.7 and 3.8 fF (3.75 fF mean)."""
    kit = open_kit()
    pins = Bench(kit, "typ", read_header(kit, "typ"), tmp_path)
    monkeypatch.setattr(pins, "pin_charge", lambda logic, pin, side, name: (3.7e-3, 3.8e-3))
    return pins


def test_effort_fanout_gives_four_times_the_pin_at_least_one(inverter_of_3_75_ff):
    pins = inverter_of_3_75_ff
    assert pins.effort_fanout((3.75e-3, 3.70e-3)) == 4
    # the larger edge of the pin counts, in both orders
    assert pins.effort_fanout((12.6e-3, 12.5e-3)) == pins.effort_fanout((12.5e-3, 12.6e-3)) == 13
    assert pins.effort_fanout((0.1e-3, 0.1e-3)) == 1


def test_driver_count_gives_the_pin_size_in_inverter_inputs_at_least_one(inverter_of_3_75_ff):
    pins = inverter_of_3_75_ff
    assert pins.driver_count((3.75e-3, 3.70e-3)) == 1
    # the larger edge of the pin counts, in both orders, on each side of the rounding at 2.5 inverter inputs
    assert pins.driver_count((12.6e-3, 12.5e-3)) == pins.driver_count((12.5e-3, 12.6e-3)) == 3
    assert pins.driver_count((9.38e-3, 1e-3)) == pins.driver_count((1e-3, 9.38e-3)) == 3
    assert pins.driver_count((9.37e-3, 1e-3)) == pins.driver_count((1e-3, 9.37e-3)) == 2
    assert pins.driver_count((0.1e-3, 0.1e-3)) == 1


def test_driver_lines_put_count_drivers_in_parallel(tmp_path):
    kit = open_kit()
    pins = Bench(kit, "typ", read_header(kit, "typ"), tmp_path)
    lines, sources = pins.driver_lines("sg13g2_nand2_1", "A", 3)
    assert lines.splitlines() == [f"{name} A DIN DRV_B VDD VSS sg13g2_nand2_1" for name in ("XADRV", "XADRV1", "XADRV2")]
    assert sources == "VDRV_B DRV_B 0 1.2"
    assert pins.driver_lines("sg13g2_nand2_1", "A") == ("XADRV A DIN DRV_B VDD VSS sg13g2_nand2_1", sources)


def test_sized_stage_capacitance_of_inv_4_lies_between_its_delay_equivalent_and_charge(tmp_path):
    # a second reading at one point: through three inv_1 in parallel inv_4 A's stage-equivalent capacitor still
    # counts part of the Miller charge, so it lies above the delay-equivalent one and below charge over swing
    kit = open_kit()
    logic, arcs = cell_arcs(kit, "sg13g2_inv_4")
    pins = Bench(kit, "typ", read_header(kit, "typ"), tmp_path)
    caps, charges, delays, stages = pins.pin_capacitances(logic, arcs)
    assert pins.driver_count(charges["A"]) == 3
    for edge in range(2):
        assert delays["A"][edge] < stages["A"][edge] < charges["A"][edge]
    assert caps["A"] == stages["A"]

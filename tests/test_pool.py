import dataclasses
from pathlib import Path

import pytest

from gale import cli
from gale import flow
from gale.kit import open_kit

# The kit description gives IHP at typ alone so far. The test adds the kit's own slow corner (its mos_ss models
# and its slow Liberty, whose header gives 1.08 V and 125 C), so that one pool holds two corners of one cell.
SLOW_LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib"


def ihp_with_slow():
    kit = open_kit("ihp-sg13g2")
    slow = {"models": ".lib cornerMOSlv.lib mos_ss", "liberty": [kit.root / SLOW_LIBERTY]}
    return dataclasses.replace(kit, corners={**kit.corners, "slow": slow})


def written(build):
    """Every file that a run writes but its reports, which hold seconds, and its run folders and cache."""
    skip = {"reports", "runs", "cache"}
    return {path.relative_to(build): path.read_bytes() for path in sorted(build.rglob("*"))
            if path.is_file() and path.relative_to(build).parts[0] not in skip}


# Finding H4: two kits and two corners in one pool write every output byte for byte as separate runs do. Each
# buffer runs on the capacitor load alone; the three pairs take about 100 core-seconds, twice.
def test_one_pool_of_two_kits_and_two_corners_writes_what_separate_runs_write(tmp_path, monkeypatch):
    ihp, sky130 = ihp_with_slow(), open_kit("sky130hd")
    plans = [(ihp, "typ", ["sg13g2_buf_1"]), (ihp, "slow", ["sg13g2_buf_1"]), (sky130, "tt", ["sky130_fd_sc_hd__buf_1"])]
    # a worker that opened the kit of the environment, not its job's, would fail on every cell of the run
    monkeypatch.setenv("GALE_KIT", "asap7")
    pooled = tmp_path / "pooled"
    results = flow.run_pool([flow.KitRun(kit, corner, cells, pooled, {}) for kit, corner, cells in plans], 4)
    assert all(not failures for _, failures in results.values()), results
    for kit, corner, _ in plans:
        assert (pooled / "runs" / kit.name / corner).is_dir()
    alone = {}
    for kit, corner, cells in plans:
        build = tmp_path / f"{kit.name}_{corner}"
        _, failures = flow.run(cells, corner, build, 4, {}, kit=kit)
        assert not failures
        alone.update(written(build))
    together = written(pooled)
    assert sorted(together) == sorted(alone)
    assert [name for name in together if together[name] != alone[name]] == []
    # the two corners differ, so the corner reached each of its jobs
    assert together[Path("results/typ/sg13g2_buf_1.csv")] != together[Path("results/slow/sg13g2_buf_1.csv")]


def test_a_kit_and_corner_twice_in_one_pool_stops_it(tmp_path, monkeypatch):
    kit = open_kit()
    monkeypatch.setattr(flow, "ProcessPoolExecutor", lambda *args, **options: pytest.fail("the pool started"))
    runs = [flow.KitRun(kit, "typ", ["sg13g2_buf_1"], tmp_path, {}) for _ in range(2)]
    with pytest.raises(flow.FlowError, match="a kit and corner is named twice"):
        flow.run_pool(runs, 2)


RUN = ["run", "--active", "", "sg13g2_buf_1"]


@pytest.mark.parametrize("argv, message", [
    (["--kit", "ihp-sg13g2", "--kit", "ihp-sg13g2:typ"] + RUN, "names ihp-sg13g2 at typ twice"),
    (["--kit", "nokit"] + RUN, "unknown kit 'nokit'"),
    (["--kit", "ihp-sg13g2:nocorner"] + RUN, "has no corner 'nocorner'"),
    (["--kit", "ihp-sg13g2", "--kit", "sky130hd", "--corner", "typ"] + RUN, "--corner serves one kit"),
    (["--kit", "ihp-sg13g2", "--kit", "sky130hd", "merge"], "gale merge takes one --kit"),
])
def test_bad_kit_words_stop_before_any_simulation(capsys, monkeypatch, tmp_path, argv, message):
    monkeypatch.setenv("GALE_BUILD", str(tmp_path))
    monkeypatch.setattr(cli, "run_pool", lambda *args: pytest.fail("the run started"))
    assert cli.main(argv) == 1
    assert message in capsys.readouterr().err


def test_cells_and_active_words_go_to_the_kit_that_has_them():
    pairs = cli.kit_corners(["ihp-sg13g2", "sky130hd"], None)
    plans = cli.pooled_cells(pairs, ["sky130_fd_sc_hd__nand2_1", "sg13g2_nand2_1", "sg13g2_buf_1"],
                             "sg13g2_nand2_1:A/0,B/0 sky130_fd_sc_hd__nand2_1")
    assert [(kit.name, corner, cells, sample) for kit, corner, cells, sample in plans] == [
        ("ihp-sg13g2", "typ", ["sg13g2_nand2_1", "sg13g2_buf_1"], {"sg13g2_nand2_1": {("A", 0), ("B", 0)}}),
        ("sky130hd", "tt", ["sky130_fd_sc_hd__nand2_1"], {"sky130_fd_sc_hd__nand2_1": None}),
    ]
    every = cli.pooled_cells(pairs, ["sky130_fd_sc_hd__nand2_1", "sg13g2_buf_1"], "all")
    assert [sample for _, _, _, sample in every] == [{"sg13g2_buf_1": None}, {"sky130_fd_sc_hd__nand2_1": None}]


@pytest.mark.parametrize("cells, active, message", [
    (["sg13g2_nokit_1"], "", "no kit of the run (ihp-sg13g2, sky130hd) has a cell sg13g2_nokit_1"),
    (["sg13g2_buf_1"], "sg13g2_nand2_1:A/0,B/0", "sg13g2_nand2_1 is named in the active-load sample but is not in"),
    (["whole"], "", "the word whole names one kit's whole library"),
])
def test_a_cell_that_no_kit_of_the_run_has_stops_it(cells, active, message):
    pairs = cli.kit_corners(["ihp-sg13g2", "sky130hd"], None)
    with pytest.raises(flow.FlowError, match=message.replace("(", r"\(").replace(")", r"\)")):
        cli.pooled_cells(pairs, cells, active)


@pytest.mark.parametrize("first, second", [(0, 1), (1, 0)])
def test_the_queue_takes_the_costlier_chain_then_the_costlier_job_in_both_orders(first, second):
    offered = [("bench", (100, 5)), ("bench", (90, 50))]
    keys = [flow.job_key(*offered[index], order) for order, index in enumerate((first, second))]
    assert min(keys) == flow.job_key(*offered[0], [first, second].index(0))
    same_chain = [("bench", (100, 5)), ("bench", (100, 6))]
    keys = [flow.job_key(*same_chain[index], order) for order, index in enumerate((first, second))]
    assert min(keys)[2] == -6
    # a fit or Liberty job that ends a chain goes before any bench, c_in and the named pin before both
    assert flow.job_key("liberty", None, 9) < flow.job_key("bench", (10 ** 9, 10 ** 9), 0)
    assert flow.job_key("c_in", None, 9) < flow.job_key("fit", None, 0)


def test_the_inverter_family_is_one_chain_of_all_its_jobs():
    kit = open_kit()
    cells = flow.FAMILIES["inverter"] + ["sg13g2_o21ai_1"]
    one = flow.KitRun(kit, "typ", cells, Path("unused"), {})
    one.axes = flow.training_axes(kit, cells, 0.001922, 0.0020077)
    family = sum(one.cost(cell, job) for cell in flow.FAMILIES["inverter"] for job in ("pins", "capacitor"))
    assert [one.chain_cost(cell) for cell in flow.FAMILIES["inverter"]] == [family] * 4
    assert one.chain_cost("sg13g2_o21ai_1") == one.cost("sg13g2_o21ai_1", "pins") + one.cost("sg13g2_o21ai_1",
                                                                                                "capacitor")


def test_a_cell_of_two_kits_in_one_pool_stops_it(tmp_path, monkeypatch):
    kit = open_kit()
    copy = dataclasses.replace(kit, name="ihp-sg13g2-copy")
    monkeypatch.setattr(flow, "ProcessPoolExecutor", lambda *args, **options: pytest.fail("the pool started"))
    runs = [flow.KitRun(one, "typ", ["sg13g2_buf_1"], tmp_path, {}) for one in (kit, copy)]
    with pytest.raises(flow.FlowError, match="sg13g2_buf_1 is a cell of two kits of the run"):
        flow.run_pool(runs, 2)


# make paths times the designs that its command line names. A named design whose cell the library lacks fails,
# unless signoff/pending leaves that cell out; a design not named is reported and not timed.
@pytest.mark.parametrize("pending, failures", [("", 1), ("gale:liberty:sg13g2_a221oi_1/typ/present   left out\n", 0)])
def test_a_named_design_without_its_cell_fails_unless_pending_leaves_it_out(tmp_path, monkeypatch, pending, failures):
    from gale import proof
    kit = open_kit()
    monkeypatch.chdir(tmp_path)
    (tmp_path / "build" / "lib").mkdir(parents=True)
    (tmp_path / "build" / "lib" / f"{kit.library_name('typ')}.lib").write_text("library (x) {\n  cell (sg13g2_inv_1) {\n")
    (tmp_path / "pending").write_text(pending)
    monkeypatch.setattr(flow, "PENDING", tmp_path / "pending")
    monkeypatch.setattr(proof, "ProcessPoolExecutor", lambda *args, **options: pytest.fail("a design was timed"))
    assert proof.paths([(kit, "typ")], 1, ["a221oi"]) == failures
    report = (tmp_path / "build" / "reports" / "paths_typ.md").read_text()
    assert "## decoder\n\nNot timed: this run does not name it" in report
    assert ("failed path: a221oi: sg13g2_a221oi_1 is not in the library" in report) == bool(failures)


def test_an_unknown_design_name_stops_make_paths():
    from gale import proof
    with pytest.raises(flow.FlowError, match="no design nodesign"):
        proof.paths([(open_kit(), "typ")], 1, ["nodesign"])


def test_a_design_word_names_one_kit_or_every_kit():
    from gale import proof
    named = proof.design_words(["decoder", "adder:ihp-sg13g2"], ["ihp-sg13g2", "sky130hd"])
    assert named("decoder", "sky130hd") and named("decoder", "ihp-sg13g2") and named("adder", "ihp-sg13g2")
    assert not named("adder", "sky130hd") and not named("light_load", "ihp-sg13g2")
    assert proof.design_words([], ["sky130hd"])("adder", "sky130hd")
    with pytest.raises(flow.FlowError, match="adder:nokit names kit nokit, which this run does not hold"):
        proof.design_words(["adder:nokit"], ["ihp-sg13g2"])
    with pytest.raises(flow.FlowError, match="no design nodesign"):
        proof.design_words(["nodesign:ihp-sg13g2"], ["ihp-sg13g2"])

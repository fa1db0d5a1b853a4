import os

import pytest

from gale import cli
from gale.bench import ratio_axis
from gale.kit import open_kit


@pytest.mark.parametrize("value", ["0", "-2", "two", "1.5", ""])
def test_garbled_worker_count_fails(monkeypatch, value):
    monkeypatch.setenv("GALE_JOBS", value)
    with pytest.raises(cli.FlowError, match="GALE_JOBS"):
        cli.worker_count()


def test_worker_count(monkeypatch):
    monkeypatch.setenv("GALE_JOBS", "3")
    assert cli.worker_count() == 3
    monkeypatch.delenv("GALE_JOBS")
    assert cli.worker_count() == len(os.sched_getaffinity(0))


def test_costliest_bench_job_first():
    kit = open_kit()
    jobs = [(cell, job) for cell in ("sg13g2_inv_1", "sg13g2_a221oi_1") for job in ("checks", "capacitor", "active")]
    axes = {load: ratio_axis(load, 0.5) for load in ("capacitor", "active")}
    costs = {item: cli.job_cost(kit, *item, axes) for item in jobs}
    order = sorted(jobs, key=lambda item: -costs[item])
    assert order[:2] == [("sg13g2_a221oi_1", "active"), ("sg13g2_a221oi_1", "capacitor")]
    assert costs[("sg13g2_inv_1", "active")] > costs[("sg13g2_inv_1", "capacitor")]


def caps(values):
    return {cell: {"pins": {pin: {"rise_capacitance": rise, "fall_capacitance": fall}
                            for pin, (rise, fall) in pins.items()}} for cell, pins in values.items()}


def test_lightest_load_in_both_orders():
    data = {"sg13g2_inv_1": {"A": (0.00271, 0.00261)}, "sg13g2_buf_1": {"A": (0.00195, 0.00192)}}
    assert cli.lightest_load(caps(data)) == (0.00192, "sg13g2_buf_1", "A")
    assert cli.lightest_load(caps(dict(reversed(list(data.items()))))) == (0.00192, "sg13g2_buf_1", "A")
    data["sg13g2_buf_1"]["A"] = (0.00191, 0.00195)
    assert cli.lightest_load(caps(data))[0] == 0.00191


def test_lightest_load_needs_a_pin():
    with pytest.raises(cli.FlowError, match="no input pin"):
        cli.lightest_load(caps({"sg13g2_inv_1": {}}))


def test_family_shares_its_lightest_axis():
    kit = open_kit()
    family = cli.FAMILIES["inverter"]
    axes = cli.training_axes(kit, family + ["sg13g2_nand2_1"], 0.00192, 0.0020077)
    # inv_8 (14.88 um) reaches 0.00192 / (14.88 um * 0.0020077 pF/um) = 0.0643, and 10^(-8/6) = 0.0464 is
    # the first capacitor step below it
    assert axes["sg13g2_inv_1"]["capacitor"][0] == pytest.approx(10 ** (-8 / 6))
    assert all(axes[cell] == axes["sg13g2_inv_8"] for cell in family)
    # nand2_1 (1.86 um) reaches 0.514, between 10^(-2/6) and 10^(-1/6), and between 10^(-4/12) and 10^(-3/12)
    assert axes["sg13g2_nand2_1"]["capacitor"][0] == pytest.approx(10 ** (-2 / 6))
    assert axes["sg13g2_nand2_1"]["active"][0] == pytest.approx(10 ** (-4 / 12))
    assert axes["sg13g2_nand2_1"]["capacitor"][-1] == pytest.approx(100)

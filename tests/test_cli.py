import os

import pytest

from gale import cli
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
    costs = {item: cli.job_cost(kit, *item) for item in jobs}
    order = sorted(jobs, key=lambda item: -costs[item])
    assert order[:2] == [("sg13g2_a221oi_1", "active"), ("sg13g2_a221oi_1", "capacitor")]
    assert costs[("sg13g2_inv_1", "active")] > costs[("sg13g2_inv_1", "capacitor")]

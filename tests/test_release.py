import csv
import json

import pytest

from gale import release

FIELDS = ["cell", "input", "output", "timing_type", "vector", "load", "quantity", "slew", "cap", "ratio", "model",
          "spice", "bound", "class", "failed"]


def unseen_row(cell, load, bound, failed=""):
    return {"cell": cell, "input": "A", "output": "Y", "timing_type": "combinational", "vector": 0, "load": load,
            "quantity": "cell_rise", "slew": 0.5, "cap": 0.004, "ratio": 1.0, "model": 0.1, "spice": 0.1,
            "bound": bound, "class": "negative_unate", "failed": failed}


def write_rows(path, rows, fields=FIELDS):
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=fields)
        writer.writeheader()
        writer.writerows(rows)
    return path


def write_unseen(path, rows):
    return write_rows(path, rows)


def test_unseen_worst_per_load_in_both_orders(tmp_path):
    rows = [unseen_row("sg13g2_inv_1", "capacitor", 0.3), unseen_row("sg13g2_buf_1", "capacitor", 0.6),
            unseen_row("sg13g2_inv_1", "active", 0.2), unseen_row("sg13g2_nand2_1", "active", 1.2, "past the bound")]
    for order in (rows, rows[::-1]):
        kinds = release.unseen_worst(write_unseen(tmp_path / "unseen.csv", order))
        assert kinds["capacitor"]["points"] == 2 and kinds["capacitor"]["failed"] == 0
        assert kinds["capacitor"]["worst"][0] == 0.6 and kinds["capacitor"]["worst"][1].startswith("sg13g2_buf_1")
        assert kinds["active"]["failed"] == 1 and kinds["active"]["worst"][0] == 1.2


def test_unseen_worst_refuses_missing_empty_and_garbled_files(tmp_path):
    with pytest.raises(release.ReleaseError, match="missing"):
        release.unseen_worst(tmp_path / "unseen.csv")
    with pytest.raises(release.ReleaseError, match="no points"):
        release.unseen_worst(write_unseen(tmp_path / "unseen.csv", []))
    with pytest.raises(release.ReleaseError, match=r"unseen.csv:2: garbled"):
        release.unseen_worst(write_unseen(tmp_path / "unseen.csv", [unseen_row("sg13g2_inv_1", "capacitor", "0.x")]))


SCAN_FIELDS = ["cell", "input", "output", "source", "load", "quantity", "slew", "ratio", "cap", "model", "spice",
               "bound", "failed"]


def scan_row(source, load, bound, slew=0.04, failed=""):
    return {"cell": "sg13g2_ebufn_2", "input": "TE_B", "output": "Z", "source": source, "load": load,
            "quantity": "cell_fall", "slew": slew, "ratio": 1.0 if load else "", "cap": "" if load else 0.004,
            "model": 0.028, "spice": 0.029, "bound": bound, "failed": failed}


def write_scan(path, rows):
    return write_rows(path, rows, SCAN_FIELDS)


def test_scan_worst_per_source_in_both_orders(tmp_path):
    rows = [scan_row("model", "capacitor", 0.3), scan_row("model", "active", 0.5, 0.03625),
            scan_row("Liberty", "", 0.52, 0.0375), scan_row("Liberty", "", 1.1, 0.05, "past the bound")]
    for order in (rows, rows[::-1]):
        kinds = release.scan_worst(write_scan(tmp_path / "scan.csv", order))
        assert kinds["model"]["points"] == 2 and kinds["model"]["failed"] == 0
        assert kinds["model"]["worst"] == (0.5, "sg13g2_ebufn_2 TE_B active cell_fall at 0.03625 ns")
        assert kinds["Liberty"]["failed"] == 1 and kinds["Liberty"]["worst"] == (1.1, "sg13g2_ebufn_2 TE_B table "
                                                                                      "cell_fall at 0.05 ns")


def test_scan_worst_refuses_missing_empty_and_garbled_files(tmp_path):
    with pytest.raises(release.ReleaseError, match="missing"):
        release.scan_worst(tmp_path / "scan.csv")
    with pytest.raises(release.ReleaseError, match="no points"):
        release.scan_worst(write_scan(tmp_path / "scan.csv", []))
    with pytest.raises(release.ReleaseError, match=r"scan.csv:2: garbled"):
        release.scan_worst(write_scan(tmp_path / "scan.csv", [scan_row("model", "capacitor", "0.x")]))


def reports(tmp_path, scan=True, **changes):
    folder = tmp_path / "reports"
    folder.mkdir(exist_ok=True)
    run = {"wall_seconds": 100.0, "failures": {}, "core_seconds": {"capacitor": 90.0, "fit": 20.0},
           "longest_chain": {"seconds": 60.0, "group": ["sg13g2_buf_1"], "bench": "sg13g2_buf_1 capacitor",
                             "bench_seconds": 50.0, "fit_seconds": 8.0, "liberty_seconds": 2.0},
           "cells": {"sg13g2_buf_1": {"in_library": True, "left_out": None, "bytes": 4000, "active_not_built": 0},
                     "sg13g2_a221oi_1": {"in_library": False, "left_out": "interpolation misses", "bytes": 47000,
                                         "active_not_built": 0}}}
    files = {"run_typ.json": json.dumps(run),
             "paths_typ.json": json.dumps({"designs": {"decoder": {"paths": 32, "worst": ["a1 fall", 8.85]}},
                                           "failures": []}),
             "arcs_vs_charlib.json": json.dumps({"cells": ["sg13g2_buf_1", "sg13g2_mux2_1"],
                                                 "failed": ["sg13g2_mux2_1"]})}
    files.update(changes)
    for name, text in files.items():
        if text is not None:
            (folder / name).write_text(text)
    write_unseen(folder / "unseen_typ.csv", [unseen_row("sg13g2_buf_1", "capacitor", 0.33)])
    if scan:
        write_scan(folder / "disable_scan_typ.csv", [scan_row("model", "capacitor", 0.51), scan_row("Liberty", "", 0.52)])
    (tmp_path / "report.json").write_text(json.dumps({"verdict": "OPEN"}))
    return tmp_path


PENDING = ["gale:liberty:sg13g2_a221oi_1/typ/present"]


def test_summary_names_each_step(tmp_path):
    build = reports(tmp_path)
    text = "\n".join(release.summary(build, "typ", "abc1234", PENDING, build / "report.json"))
    assert "commit abc1234. signoff/pending holds 1 rows, so this build is not a release" in text
    assert "2 cells, 1 in the library, left out: sg13g2_a221oi_1 (interpolation misses)" in text
    assert "| unseen points, capacitor load | 1 entries judged (a delay or slew each), 0 failed, worst 0.33 of" in text
    assert "| disable scan, model | 1 entries judged, 0 failed, worst 0.51 of the bound (sg13g2_ebufn_2 TE_B capacitor" in text
    assert "| disable scan, Liberty | 1 entries judged, 0 failed, worst 0.52 of the bound (sg13g2_ebufn_2 TE_B table" in text
    assert "| paths, decoder | 32 paths, worst +8.85 % (a1 fall) |" in text
    assert "1 of 2 cells compared, no Liberty from CharLib for sg13g2_mux2_1" in text
    assert "| signoff | SIGNOFF OPEN |" in text


@pytest.mark.parametrize("name", ["run_typ.json", "paths_typ.json", "arcs_vs_charlib.json"])
def test_summary_fails_on_a_missing_or_garbled_report(tmp_path, name):
    build = reports(tmp_path, **{name: None})
    with pytest.raises(release.ReleaseError, match=f"{name}: cannot read"):
        release.summary(build, "typ", "abc1234", PENDING, build / "report.json")
    build = reports(tmp_path, **{name: "{"})
    with pytest.raises(release.ReleaseError, match=f"{name}: not valid JSON"):
        release.summary(build, "typ", "abc1234", PENDING, build / "report.json")


def test_summary_fails_without_the_disable_scan(tmp_path):
    build = reports(tmp_path, scan=False)
    with pytest.raises(release.ReleaseError, match="disable_scan_typ.csv is missing"):
        release.summary(build, "typ", "abc1234", PENDING, build / "report.json")


def test_summary_needs_the_longest_chain_and_the_verdict(tmp_path):
    build = reports(tmp_path, **{"run_typ.json": json.dumps({"cells": {}, "core_seconds": {}, "failures": {}})})
    with pytest.raises(release.ReleaseError, match="no 'longest_chain'"):
        release.summary(build, "typ", "abc1234", PENDING, build / "report.json")
    build = reports(tmp_path)
    (build / "report.json").write_text(json.dumps({"checks": {}}))
    with pytest.raises(release.ReleaseError, match="no 'verdict'"):
        release.summary(build, "typ", "abc1234", PENDING, build / "report.json")

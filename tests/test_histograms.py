import pytest

from gale import histograms

ARCS = {"cell": "case", "arcs": [
    {"output": "Y", "input": "A", "timing_sense": "non_unate", "timing_type": "combinational",
     "vectors": [{"side": {"B": 0}, "sense": "positive_unate", "when": "!B"},
                 {"side": {"B": 1}, "sense": "negative_unate", "when": "B"}]},
    {"output": "Y", "input": "B", "timing_sense": "negative_unate", "timing_type": "combinational",
     "vectors": [{"side": {"A": 1}, "sense": "negative_unate", "when": "A"}]},
    {"output": "Y", "input": "EN", "timing_sense": "positive_unate", "timing_type": "three_state_disable",
     "vectors": [{"side": {"A": 0}, "sense": "positive_unate", "when": None}]},
]}


def test_classes_of_groups():
    table = {("case", *key): value for key, value in histograms.class_table(ARCS).items()}
    assert table[("case", "A", "Y", "combinational", "!B")] == "non_unate"
    assert table[("case", "A", "Y", "combinational", "B")] == "non_unate"
    assert table[("case", "B", "Y", "combinational", "A")] == "negative_unate"
    assert table[("case", "EN", "Y", "three_state_disable", "")] == "three_state_disable"


def test_a_merged_group_takes_the_class_of_its_vectors():
    arcs = {**ARCS, "arcs": [{**ARCS["arcs"][0], "timing_sense": "negative_unate",
                              "vectors": [{**vector, "sense": "negative_unate"} for vector in ARCS["arcs"][0]["vectors"]]}]
            + ARCS["arcs"][1:]}
    merge = {"input": "A", "output": "Y", "vectors": [0, 1], "when": "(!B)|(B)"}
    table = histograms.class_table(arcs, [merge])
    assert table[("A", "Y", "combinational", "(!B)|(B)")] == "negative_unate"
    assert table[("A", "Y", "combinational", "B")] == "negative_unate"
    with pytest.raises(histograms.HistogramError, match="names no vectors"):
        histograms.class_table(arcs, [{**merge, "vectors": [0, 2]}])
    mixed = {**ARCS, "arcs": [{**ARCS["arcs"][0], "timing_sense": "positive_unate"}] + ARCS["arcs"][1:]}
    with pytest.raises(histograms.HistogramError, match="of classes negative_unate, positive_unate"):
        histograms.class_table(mixed, [merge])


def reference(tmp_path, rows):
    path = tmp_path / "reference.typ.csv"
    path.write_text("cell,arc,timing_type,table,index,own_ps,kit_ps\n" + "".join(f"{row}\n" for row in rows))
    return path


def test_kit_errors_and_summary_in_both_orders(tmp_path):
    classes = {("case", *key): value for key, value in histograms.class_table(ARCS).items()}
    rows = ["case,B-Y@A,combinational,cell_fall,0 0,110,100", "case,B-Y@A,combinational,cell_rise,0 1,97,100",
            "case,A-Y@!B,combinational,rise_transition,0 0,50,40"]
    for order in (rows, rows[::-1]):
        errors = histograms.kit_errors(reference(tmp_path, order), classes)
        table = histograms.summary(errors)
        assert table[("negative_unate", "delay")] == (2, pytest.approx(6.5), pytest.approx(10.0))
        assert table[("non_unate", "slew")] == (1, pytest.approx(25.0), pytest.approx(25.0))
        assert table[("positive_unate", "delay")] is None


@pytest.mark.parametrize("rows", [["case,Z-Y@A,combinational,cell_fall,0 0,110,100"],
                                  ["case,B-Y@A,combinational,cell_fall,0 0,fast,100"],
                                  ["case,B-Y@A,combinational,power,0 0,1,1"], []])
def test_kit_errors_refuse_garbled(tmp_path, rows):
    classes = {("case", *key): value for key, value in histograms.class_table(ARCS).items()}
    with pytest.raises(histograms.HistogramError):
        histograms.kit_errors(reference(tmp_path, rows), classes)


def test_kit_errors_refuse_missing(tmp_path):
    with pytest.raises(histograms.HistogramError, match="missing"):
        histograms.kit_errors(tmp_path / "none.csv", {})


def test_plot_writes_a_picture(tmp_path):
    path = tmp_path / "hist.png"
    histograms.plot([("negative_unate", "delay", 1.0), ("negative_unate", "delay", -2.0)], "case", path)
    assert path.read_bytes()[:4] == b"\x89PNG"

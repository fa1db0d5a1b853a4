import pytest

from gale import charlib
from gale.kit import open_kit

LIBERTY = """library (charlib_sg13g2) {
  cell (SG13G2_NAND2_1) {
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        cell_rise (t) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("0.010, 0.020", "0.030, 0.040"); }
        cell_fall (t) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("0.011, 0.021", "0.031, 0.041"); }
      }
    }
  }
}
"""


def test_verilog_function():
    assert charlib.verilog_function("!((A1+A2)*B1)") == "!((A1|A2)&B1)"
    assert charlib.verilog_function("(!S*A0) + (S*A1)") == "(!S&A0)|(S&A1)"
    assert charlib.verilog_function("!(A^B)") == "!(A^B)"
    with pytest.raises(charlib.CharlibError, match="operator"):
        charlib.verilog_function("A'")


def test_cell_netlist_is_the_cell_alone():
    kit = open_kit()
    text = charlib.cell_netlist(kit, "sg13g2_inv_1")
    assert text.splitlines()[0].split()[:2] == [".subckt", "sg13g2_inv_1"]
    assert "sg13g2_inv_16" not in text and text.count(".subckt") == 1
    with pytest.raises(charlib.CharlibError, match="no .subckt"):
        charlib.cell_netlist(kit, "sg13g2_nokit_1")


def test_groups_read_charlib_liberty():
    found = charlib.groups(LIBERTY, "sg13g2_nand2_1")
    assert [(g["input"], g["output"], g["sense"], g["when"], g["timing_type"]) for g in found] == [
        ("A", "Y", None, None, "combinational")]
    with pytest.raises(charlib.CharlibError, match="no cell"):
        charlib.groups(LIBERTY, "sg13g2_nor2_1")


def test_shared_points_compare_the_same_entry():
    slews, loads = [0.1, 0.15, 0.2, 0.25, 0.3], [0.01, 0.012, 0.014, 0.016, 0.02]
    text = LIBERTY.replace('index_1 ("0.1, 0.2")', f'index_1 ("{", ".join(map(str, slews))}")')
    text = text.replace('index_2 ("0.01, 0.02")', f'index_2 ("{", ".join(map(str, loads))}")')
    rise = ", ".join(f'"{", ".join(str(0.01 * (i + 1) + 0.001 * j) for j in range(5))}"' for i in range(5))
    fall = ", ".join(f'"{", ".join(str(0.02 * (i + 1) + 0.001 * j) for j in range(5))}"' for i in range(5))
    text = text.replace('values ("0.010, 0.020", "0.030, 0.040")', f"values ({rise})")
    text = text.replace('values ("0.011, 0.021", "0.031, 0.041")', f"values ({fall})")
    rows = [{"input": "A", "vector": 0, "when": "B", "slew": s, "cap": c,
             "cell_rise": 0.01 * (i + 1) + 0.001 * j, "cell_fall": 0.04 * (i + 1) + 0.002 * j}
            for i, s in enumerate(slews) for j, c in enumerate(loads)]
    lines = charlib.shared_points(text, "sg13g2_nand2_1", rows, slews, loads)
    assert len(lines) == 6
    assert lines[1] == "| A->Y | B | cell_rise | 0.2 | 0.014 | 32.00 | 32.00 | +0.00 % |"
    # CharLib's fall is half of GALE's at the corner (0.02 against 0.04 ns)
    assert lines[3] == "| A->Y | B | cell_fall | 0.1 | 0.01 | 20.00 | 40.00 | -50.00 % |"
    with pytest.raises(charlib.CharlibError, match="shape"):
        charlib.shared_points(LIBERTY, "sg13g2_nand2_1", rows, slews, loads)

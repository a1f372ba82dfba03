"""Verilog models against their Liberty"""

import re

import pytest

from ifguard import verilog
from ifguard import liberty
from ifguard.liberty import LibertyError

INDEX_1 = [0.01, 0.1, 1.0]
INDEX_2 = [0.001, 0.01, 0.1]


def table(kind, base):
    """Return a 3 by 3 table whose entry at row i, column j is base + 0.01 i + 0.001 j."""
    rows = [", ".join(f"{base + 0.01 * i + 0.001 * j:.4f}" for j in range(3)) for i in range(3)]
    values = ", ".join(f'"{row}"' for row in rows)
    return (f'{kind} (delay_3x3) {{ index_1 ("0.01, 0.1, 1"); index_2 ("0.001, 0.01, 0.1"); '
            f"values ({values}); }}")


def case_library(path, function="!A", sense="negative_unate"):
    path.write_text(f"""library (ifguard_case) {{
  cell (ifg_inv_2) {{
    area : 12.096;
    pin (Y) {{
      direction : "output";
      function : "{function}";
      timing () {{
        related_pin : "A";
        timing_sense : {sense};
        {table("cell_rise", 0.1)}
        {table("rise_transition", 0.2)}
        {table("cell_fall", 0.3)}
        {table("fall_transition", 0.4)}
      }}
    }}
    pin (A) {{ direction : "input"; capacitance : 0.006; }}
  }}
}}
""")
    return path


def test_specify_delay_is_the_stated_table_point(tmp_path):
    lib = case_library(tmp_path / "case.lib")
    out = verilog.write(["ifg_inv_2", "ifg_tap"], lib, tmp_path / "ifguard.v")
    text = out.read_text()
    print(text, flush=True)

    # The delay pair sits under a comment that names its point
    match = re.search(r"// cell_rise and cell_fall at input slew ([0-9.]+) ns, load ([0-9.]+) pF\n"
                      r"\s*\(A -=> Y\) = \(([0-9.]+), ([0-9.]+)\);", text)
    assert match, "no specify delay under its comment"
    slew, load, rise, fall = (float(value) for value in match.groups())
    row, column = verilog.POINT
    assert (slew, load) == (INDEX_1[row], INDEX_2[column])
    assert rise == pytest.approx(0.1 + 0.01 * row + 0.001 * column)
    assert fall == pytest.approx(0.3 + 0.01 * row + 0.001 * column)
    assert "assign Y = ~A;" in text
    assert "module ifg_tap ();" in text


def test_positive_arc_is_marked_positive(tmp_path):
    lib = case_library(tmp_path / "case.lib", function="A", sense="positive_unate")
    text = verilog.write(["ifg_inv_2"], lib, tmp_path / "ifguard.v").read_text()
    assert "(A +=> Y)" in text and "assign Y = A;" in text


def test_cell_missing_from_the_liberty_fails(tmp_path):
    lib = case_library(tmp_path / "case.lib")
    with pytest.raises(verilog.ModelError, match="ifg_buf_4: not in"):
        verilog.write(["ifg_buf_4"], lib, tmp_path / "ifguard.v")


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(LibertyError, match="missing Liberty file"):
        verilog.write(["ifg_inv_2"], tmp_path / "none.lib", tmp_path / "ifguard.v")


def test_garbled_liberty_fails(tmp_path):
    lib = case_library(tmp_path / "case.lib")
    lib.write_text(lib.read_text().replace('direction : "input";', 'direction : "input"'))
    with pytest.raises(LibertyError):
        liberty.read(lib)


def test_table_that_does_not_fit_its_index_fails(tmp_path):
    lib = case_library(tmp_path / "case.lib")
    lib.write_text(lib.read_text().replace('"0.1000, 0.1010, 0.1020"', '"0.1000, 0.1010"'))
    group = liberty.read(lib).cell("ifg_inv_2").child("pin", "Y").child("timing").child("cell_rise")
    with pytest.raises(LibertyError, match="do not fit"):
        liberty.Table.of(group)


def tie_library(path, function):
    path.write_text(f"""library (ifguard_case) {{
  cell (ifg_tiehi) {{
    area : 15.12;
    cell_leakage_power : 1.5;
    pin (L_HI) {{
      direction : "output";
      function : "{function}";
    }}
  }}
}}
""")
    return path


@pytest.mark.parametrize("function, value", [("1", "1'b1"), ("0", "1'b0")])
def test_tie_is_a_constant_with_no_delay(tmp_path, function, value):
    text = verilog.write(["ifg_tiehi"], tie_library(tmp_path / "case.lib", function), tmp_path / "ifguard.v").read_text()
    print(text, flush=True)
    assert f"assign L_HI = {value};" in text and "endspecify" not in text


def test_output_of_no_input_that_is_no_constant_fails(tmp_path):
    with pytest.raises(verilog.ModelError, match="ifg_tiehi: output L_HI has no input to depend on"):
        verilog.write(["ifg_tiehi"], tie_library(tmp_path / "case.lib", "A"), tmp_path / "ifguard.v")

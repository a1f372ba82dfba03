"""Liberty table reader"""

from pathlib import Path

import pytest

from conftest import CASES, ROOT
from ifguard import datasheet, libtables, seu
from ifguard.characterise import CharacteriseError, index_of, report
from ifguard.characterise.sequential import FLOPS
from ifguard.libtables import TableError
from ifguard.liberty import Table
from ifguard.ngspice import Corner

COMMITTED = ROOT / "lib" / "ifguard_typ_1p20V_25C.lib"
FLOP_CASE = CASES / "libtables_flop.lib"
CASE_PINS = ("CK", "DIN", "QOUT")
CORNER = Corner("typ_1p20V_25C", "tt", 1.2, 25.0, Path("build/lib/ifguard_typ_1p20V_25C.lib"))


def committed():
    if not COMMITTED.is_file():
        pytest.fail(f"missing {COMMITTED}")
    return libtables.library(COMMITTED)


def case_text(old, new):
    text = FLOP_CASE.read_text()
    assert old in text, f"{FLOP_CASE} has no {old!r}"
    return text.replace(old, new, 1)


# Files

def test_missing_liberty_fails_naming_the_file(tmp_path):
    with pytest.raises(TableError, match="missing Liberty .*nowhere.lib"):
        libtables.library(tmp_path / "nowhere.lib")
    print("libtables: missing file refused", flush=True)


@pytest.mark.parametrize("old, new, message", [
    ("    area : 30.24;\n", "    area : 30.24\n", "a ';' is missing"),
    ("library (libtables_case)", "libry (libtables_case)", "does not begin with a library group"),
    ("  cell (case_dff_1) {\n", "  cell (case_dff_1) {{\n", "expected a name"),
], ids=["semicolon", "head", "brace"])
def test_garbled_liberty_fails_naming_the_file(tmp_path, old, new, message):
    path = tmp_path / "garbled.lib"
    path.write_text(case_text(old, new))
    with pytest.raises(TableError, match=f"Liberty .*garbled.lib: .*{message}"):
        libtables.library(path)
    print(f"libtables: garbled file refused: {message}", flush=True)


def test_unreadable_table_fails_naming_the_cell_and_figure(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text(case_text('values ("0.061, 0.062, 0.063")', 'values ("0.061, 0.06x, 0.063")'))
    lib = libtables.library(path)
    with pytest.raises(TableError, match="case_dff_1: pulse width: unreadable numbers"):
        libtables.flop_figures(lib, "case_dff_1", CASE_PINS, 0.1, 0.01)


def test_truncated_liberty_fails(tmp_path):
    path = tmp_path / "truncated.lib"
    text = FLOP_CASE.read_text()
    path.write_text(text[:len(text) // 2])
    with pytest.raises(TableError, match="truncated.lib: unexpected end of file"):
        libtables.library(path)


def test_missing_kit_liberty_fails_naming_the_cell(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(TableError, match="ifg_dice_dff_1: index: missing kit Liberty .*sg13g2_stdcell_typ"):
        libtables.kit_index("ifg_dice_dff_1", CORNER)
    with pytest.raises(CharacteriseError, match="ifg_dice_dff_1: index: missing kit Liberty"):
        index_of("ifg_dice_dff_1", CORNER)
    with pytest.raises(seu.StrikeError, match="ifg_dice_dff_1: index: missing kit Liberty"):
        seu.load_of(seu.Cell("ifg_dice_dff_1", [], [], "", [], [], [], grid="ifg_dice_dff_1"), CORNER)
    print("libtables: missing kit Liberty refused by the index, the characteriser and the strike bench", flush=True)


def test_cell_without_kit_neighbour_has_no_index():
    with pytest.raises(TableError, match="ifg_tap: index: no nearest kit cell"):
        libtables.kit_index("ifg_tap", CORNER)


# Cells and figures

def test_missing_cell_fails_naming_the_cell_and_figure():
    lib = libtables.library(FLOP_CASE)
    with pytest.raises(TableError, match="nokit_inv_2: every figure: the cell is not in the Liberty"):
        libtables.comb_figures(lib, "nokit_inv_2", 0.1, 0.01)
    with pytest.raises(TableError, match="nokit_dff_1: every figure: the cell is not in the Liberty"):
        libtables.flop_figures(lib, "nokit_dff_1", CASE_PINS, 0.1, 0.01)
    with pytest.raises(TableError, match="nokit_dff_1: delay: the cell is not in the Liberty"):
        libtables.point_of(lib, "nokit_dff_1", "QOUT", "CK", "rising_edge")


def test_missing_cell_fails_in_the_report_and_the_datasheet():
    lib = committed()
    with pytest.raises(report.ReportError, match="case.lib: nokit_inv_2: every figure: the cell is not in"):
        report.figures(lib, "nokit_inv_2", "case.lib")
    with pytest.raises(datasheet.DatasheetError, match="nokit_inv_2: delay: the cell is not in"):
        datasheet.point_of(lib, "nokit_inv_2", "Y", "A", "combinational")


def test_flip_flop_reads_the_pins_it_is_given():
    lib = libtables.library(FLOP_CASE)
    slew, load = libtables.point_of(lib, "case_dff_1", "QOUT", "CK", "rising_edge")
    found = libtables.flop_figures(lib, "case_dff_1", CASE_PINS, slew, load)
    print(f"libtables: case_dff_1 at {slew} ns, {load} pF: {found}", flush=True)
    assert (slew, load) == (0.1, 0.01)
    assert found["cell_rise"] == 0.122 and found["cell_fall"] == 0.222
    assert found["energy"] == pytest.approx(0.0022 + 0.0052)
    assert (found["setup_rise"], found["setup_fall"]) == (0.041, 0.044)
    assert (found["hold_rise"], found["hold_fall"]) == (-0.011, -0.014)
    assert (found["pulse_high"], found["pulse_low"]) == (0.061, 0.071)
    assert (found["clock_capacitance"], found["data_capacitance"]) == (0.0021, 0.0017)
    assert (found["leakage"], found["area"]) == (25.5, 30.24)


def test_flip_flop_under_other_pin_names_fails_naming_the_pin():
    lib = libtables.library(FLOP_CASE)
    with pytest.raises(TableError, match="case_dff_1: pins: no pin Q in the Liberty"):
        libtables.flop_figures(lib, "case_dff_1", ("CLK", "D", "Q"), 0.1, 0.01)
    with pytest.raises(TableError, match="case_dff_1: pins: no pin D in the Liberty"):
        libtables.flop_figures(lib, "case_dff_1", ("CK", "D", "QOUT"), 0.1, 0.01)


def test_cell_defined_twice_fails(tmp_path):
    text = FLOP_CASE.read_text()
    start = text.index("  cell (case_dff_1)")
    end = text.rindex("}")
    path = tmp_path / "twice.lib"
    path.write_text(text[:end] + text[start:end] + "}\n")
    lib = libtables.library(path)
    with pytest.raises(TableError, match="case_dff_1: every figure: the Liberty defines the cell 2 times"):
        libtables.flop_figures(lib, "case_dff_1", CASE_PINS, 0.1, 0.01)


def test_value_that_is_not_finite_fails(tmp_path):
    path = tmp_path / "nan.lib"
    path.write_text(case_text('"0.121, 0.122, 0.123"', '"0.121, nan, 0.123"'))
    lib = libtables.library(path)
    with pytest.raises(TableError, match="case_dff_1: clock to QOUT: cell_rise at 0.1, 0.01 is nan"):
        libtables.flop_figures(lib, "case_dff_1", CASE_PINS, 0.1, 0.01)


def test_table_of_one_index_read_at_a_load_fails(tmp_path):
    path = tmp_path / "flat.lib"
    path.write_text(case_text('''        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.211, 0.212, 0.213", "0.221, 0.222, 0.223", "0.231, 0.232, 0.233");''',
                              '''        cell_fall (delay_3) {
          index_1 ("0.01, 0.1, 1");
          values ("0.211, 0.221, 0.231");'''))
    lib = libtables.library(path)
    with pytest.raises(TableError, match="case_dff_1: clock to QOUT: cell_fall has 1 indexes, not 2"):
        libtables.flop_figures(lib, "case_dff_1", CASE_PINS, 0.1, 0.01)


def test_table_too_small_for_the_point_fails(tmp_path):
    path = tmp_path / "small.lib"
    text = case_text('''          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.111, 0.112, 0.113", "0.121, 0.122, 0.123", "0.131, 0.132, 0.133");''',
                     '''          index_1 ("0.01");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.111, 0.112, 0.113");''')
    path.write_text(text)
    lib = libtables.library(path)
    with pytest.raises(TableError, match=r"case_dff_1: delay: the cell_rise table is 1 by 3, too small"):
        libtables.point_of(lib, "case_dff_1", "QOUT", "CK", "rising_edge")


def test_rewritten_liberty_is_read_again(tmp_path):
    path = tmp_path / "rewritten.lib"
    path.write_text(FLOP_CASE.read_text())
    first = libtables.flop_figures(libtables.library(path), "case_dff_1", CASE_PINS, 0.1, 0.01)
    path.write_text(case_text("    area : 30.24;\n", "    area : 60.48;\n"))
    second = libtables.flop_figures(libtables.library(path), "case_dff_1", CASE_PINS, 0.1, 0.01)
    print(f"libtables: area {first['area']} before the rewrite, {second['area']} after", flush=True)
    assert second["area"] == 60.48


# The datasheet and the report on the committed Liberty

def test_datasheet_and_report_agree_on_the_inverter():
    lib = committed()
    slew, load = datasheet.point_of(lib, "ifg_inv_2", "Y", "A", "combinational")
    sheet = datasheet.liberty_figures(lib, "ifg_inv_2", (slew, load, libtables.CONSTRAINT_SLEW))
    table = report.figures(lib, "ifg_inv_2", COMMITTED.name)
    print(f"libtables: ifg_inv_2 at {slew} ns, {load} pF: datasheet {sheet}, report {table}", flush=True)
    assert (table["slew"], table["load"]) == (slew, load)
    shared = {key for _, key, _, _ in report.ROWS} | {key for key, _, _, _ in datasheet.COMB_ROWS}
    assert {key: sheet[key] for key in shared} == {key: table[key] for key in shared}

    # Read one figure of each kind straight from the groups
    group = lib.cell("ifg_inv_2")
    timing = group.child("pin", "Y").child("timing")
    row, column = libtables.POINT
    assert sheet["cell_fall"] == Table.of(timing.child("cell_fall")).values[row][column]
    assert sheet["capacitance"] == float(group.child("pin", "A").attributes["capacitance"])


def test_datasheet_and_report_agree_on_the_flip_flop():
    lib = committed()
    cell = "ifg_dice_dff_1"
    clock, data, output = FLOPS[cell]
    slew, load = datasheet.point_of(lib, cell, output, clock, "rising_edge")
    sheet = datasheet.liberty_figures(lib, cell, (slew, load, libtables.CONSTRAINT_SLEW))
    table = report.flop_figures(lib, cell, FLOPS[cell], COMMITTED.name)
    print(f"libtables: {cell} at {slew} ns, {load} pF: datasheet {sheet}, report {table}", flush=True)
    assert (table["slew"], table["load"]) == (slew, load)
    shared = {key for _, key, _, _ in report.FLOP_ROWS} | {key for key, _, _, _ in datasheet.FLOP_ROWS}
    assert {key: sheet[key] for key in shared} == {key: table[key] for key in shared}

    # Read the fastest setup straight from the groups
    setup = next(timing for timing in lib.cell(cell).child("pin", data).children("timing")
                 if timing.attributes.get("timing_type") == "setup_rising")
    assert sheet["setup_rise"] == Table.of(setup.child("rise_constraint")).values[0][0]

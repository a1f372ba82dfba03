"""Datasheet figures and pages"""

from pathlib import Path

import pytest

from ifguard import datasheet, libtables
from ifguard.characterise.sequential import FLOPS
from ifguard.liberty import Table, read
from ifguard.datasheet import DatasheetError, Page
from ifguard.datasheet import __main__ as generator

LIBERTY = Path("build/lib/ifguard_typ_1p20V_25C.lib")
CORNER = "typ_1p20V_25C"


@pytest.fixture(scope="module")
def library():
    if not LIBERTY.is_file():
        pytest.fail(f"missing {LIBERTY}; run make first")
    return read(LIBERTY)


def inverter_page(library, bench=None, kit=None):
    """Return the page of ifg_inv_2 at typ with the given kit bench and kit Liberty figures."""
    slew, load = datasheet.point_of(library, "ifg_inv_2", "Y", "A", "combinational")
    ours = datasheet.comb_figures(library, "ifg_inv_2", slew, load)
    page = Page("ifg_inv_2", "sg13g2_inv_2", 12.096, 1.92, 6.3, kit_area=9.07)
    page.points[CORNER] = (slew, load, libtables.CONSTRAINT_SLEW)
    page.figures[CORNER] = {key: (value, (bench or {}).get(key), None if kit is None else kit.get(key))
                            for key, value in ours.items()}
    return page, ours


def test_figure_equals_its_liberty_value_at_the_point(library):
    page, ours = inverter_page(library, bench={"cell_rise": 0.05})
    group = library.cell("ifg_inv_2").child("pin", "Y").child("timing").child("cell_rise")
    table = Table.of(group)
    slew, load, _ = page.points[CORNER]
    expected = table.values[libtables.POINT[0]][libtables.POINT[1]]
    print(f"datasheet: ifg_inv_2 cell_rise at {slew} ns, {load} pF: {ours['cell_rise']} against {expected}", flush=True)
    assert (slew, load) == (table.index_1[1], table.index_2[1])
    assert ours["cell_rise"] == expected
    text = datasheet.render(page, [CORNER], [])
    assert f"   * - delay, output rising, ps\n     - {expected * 1e3:.4g}\n" in text


def test_ratio_is_taken_against_the_kit_bench(library):
    page, ours = inverter_page(library)
    bench = ours["cell_rise"] / 2
    page.figures[CORNER]["cell_rise"] = (ours["cell_rise"], bench, 4 * ours["cell_rise"])
    text = datasheet.render(page, [CORNER], [])
    row = text.split("   * - delay, output rising, ps\n")[1].split("   * - ")[0]
    print(f"datasheet: row {row!r}", flush=True)
    assert row.strip().splitlines()[-1].strip() == "- 2.00"


def test_cell_missing_from_the_kit_liberty_prints_none(library):
    page, _ = inverter_page(library)
    assert datasheet.kit_liberty_figures(library, "nokit_inv_2", page.points[CORNER], False) is None
    text = datasheet.render(page, [CORNER], [])
    row = text.split("   * - leakage, mean of the states, pW\n")[1].split("   * - ")[0]
    assert [line.strip() for line in row.strip().splitlines()[1:4]] == ["- none", "- none", "- none"]


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(DatasheetError, match="missing library Liberty .*nowhere.lib"):
        datasheet.library(tmp_path / "nowhere.lib", "library Liberty")


def test_missing_netlist_fails():
    with pytest.raises(DatasheetError, match="ifg_nowhere: every simulated figure: missing extracted netlist"):
        generator.netlist("ifg_nowhere")


def test_cell_with_no_liberty_entry_fails_naming_it(library):
    with pytest.raises(DatasheetError, match="ifg_nowhere: every figure: the cell is not in the Liberty"):
        datasheet.comb_figures(library, "ifg_nowhere", 0.0966, 0.0234)
    with pytest.raises(DatasheetError, match="ifg_nowhere: every figure"):
        datasheet.flop_figures(library, "ifg_nowhere", FLOPS["ifg_dice_dff_1"], 0.0966, 0.0234, 0.0186)


def test_missing_table_fails_naming_the_figure(tmp_path):
    text = LIBERTY.read_text()
    start = text.index("cell_fall (", text.index("cell (ifg_inv_2)"))
    end = text.index("}", start) + 1
    (tmp_path / "case.lib").write_text(text[:start] + text[end:])
    case = read(tmp_path / "case.lib")
    slew, load = datasheet.point_of(case, "ifg_inv_2", "Y", "A", "combinational")
    with pytest.raises(DatasheetError, match="ifg_inv_2: delay: no cell_fall table"):
        datasheet.comb_figures(case, "ifg_inv_2", slew, load)


def test_point_off_the_grid_fails(library):
    _, load = datasheet.point_of(library, "ifg_inv_2", "Y", "A", "combinational")
    with pytest.raises(DatasheetError, match=f"ifg_inv_2: delay: 0.1, {load} is no grid point"):
        datasheet.comb_figures(library, "ifg_inv_2", 0.1, load)


def test_flip_flop_page_says_what_setup_and_hold_limit():
    rows = {key: (0.1, None, None) for key, _, _, _ in datasheet.FLOP_ROWS}
    flop = Page("ifg_dice_dff_1", "sg13g2_dfrbpq_1", 151.2, 24.0, 6.3, kit_area=48.99)
    flop.points[CORNER] = (0.0966, 0.0234, 0.0186)
    flop.figures[CORNER] = rows
    text = datasheet.render(flop, [CORNER], [])
    print(f"datasheet: flip-flop note {datasheet.constraint_note(*FLOPS['ifg_dice_dff_1'])[0][:60]}...", flush=True)
    assert "\n".join(datasheet.constraint_note("CLK", "D", "Q")) in text
    assert "with 1 fF on it" in text and "within the 0.8 ns" in text
    assert "after the later of the CLK and D ramps ends" in text

    # Check that a single-input cell's page carries no such note
    inverter = Page("ifg_inv_2", "sg13g2_inv_2", 12.096, 1.92, 6.3, kit_area=9.07)
    inverter.points[CORNER] = (0.0966, 0.0234, 0.0186)
    inverter.figures[CORNER] = {key: (0.1, None, None) for key, _, _, _ in datasheet.COMB_ROWS}
    assert "Setup and hold are the limits" not in datasheet.render(inverter, [CORNER], [])

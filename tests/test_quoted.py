"""Figures that the datasheets quote from the upset and FO4 reports"""

import pytest

from conftest import CASES
from ifguard.datasheet import Page, fo4, fo4_lines, quoted, upset_lines
from ifguard.datasheet.quoted import QuoteError

NODES = ["M0", "M1", "M2", "M3", "S0", "S1", "S2", "S3"]
KIT_NODES = ["net6", "net4", "net5", "net2"]
CORNERS = ["typ_1p20V_25C", "slow_1p08V_125C"]


def seu_case(tmp_path, edit=None):
    text = (CASES / "seu_report.md").read_text()
    path = tmp_path / "seu.md"
    path.write_text(edit(text) if edit else text)
    return path


def quote(path):
    return quoted.upset("ifg_dice_dff_1", NODES, "sg13g2_dfrbpq_1", KIT_NODES, 27.0, path)


def test_least_charge_and_longest_glitch_of_each_node(tmp_path):
    found = quote(seu_case(tmp_path))
    rows = {(cell, node): (qcrit, glitch) for cell, node, qcrit, glitch in found["nodes"]}
    print(f"quoted: {rows}", flush=True)

    # M3 has its least charge in its first row and its longest glitch in its second, S1 the other way round
    assert rows[("ifg_dice_dff_1", "M3")] == (200.0, 25.0)
    assert rows[("ifg_dice_dff_1", "S1")] == (300.0, 40.0)
    assert rows[("ifg_dice_dff_1", "M0")] == (None, 0.0)

    # The kit's storage runs only, the least of both values
    assert rows[("sg13g2_dfrbpq_1", "net6")] == (17.0, None)
    assert rows[("sg13g2_dfrbpq_1", "net4")] == (74.9, None)
    assert rows[("sg13g2_dfrbpq_1", "net2")] == (26.4, None)
    assert (found["run"], found["corner"], found["kit_corner"], found["kit_temp"]) == \
        ("0123abc", "typ_1p20V_25C", "typ_1p20V_25C", 25.0)


def test_other_temperature_is_not_quoted(tmp_path):
    # S1 flips at 5 fC only at -40 C in the case
    found = quote(seu_case(tmp_path))
    assert ("ifg_dice_dff_1", "S1", 300.0, 40.0) in found["nodes"]


def test_page_of_quoted_strikes(tmp_path):
    page = Page("ifg_dice_dff_1", "sg13g2_dfrbpq_1", 1, 1, 1, upset=quote(seu_case(tmp_path)))
    text = "\n".join(upset_lines(page))
    assert "     - none up to 1000\n" in text and "     - not reported\n" in text
    assert "sg13g2_dfrbpq_1 at typ_1p20V_25C and 25 C" in text


@pytest.mark.parametrize("name, edit, message", [
    ("node missing", lambda text: "\n".join(line for line in text.splitlines()
                                           if not line.startswith("| S2 | hold_clk_low | 1 | 27 ")),
     "ifg_dice_dff_1: critical charge of S2 at 27 C"),
    ("kit node missing", lambda text: text.replace("| net5 |", "| net9 |"),
     "sg13g2_dfrbpq_1: critical charge of net5"),
    ("no glitch", lambda text: text.replace("| 5.540 | 25 |", "| 5.540 | none |"), "Q glitch of M3"),
    ("garbled charge", lambda text: text.replace("| 200 fC |", "| 200 pC |"), "unreadable critical charge"),
    ("garbled row", lambda text: text.replace("| S1 | hold_clk_low | 1 | 27 |", "| S1 | hold_clk_low | 27 |"),
     "a table row of 8 cells under 9 headings"),
    ("no commit", lambda text: text.replace("on commit 0123abc", "on a commit"), "names no commit"),
    ("no storage table", lambda text: text.replace("## Storage nodes", "## Nodes"), "no table of storage nodes"),
    ("no kit run", lambda text: text.replace("kit_reference_misses = 0 at", "kit reference at"),
     "names no corner and temperature of the kit reference"),
])
def test_bad_upset_report_fails_naming_the_figure(tmp_path, name, edit, message):
    with pytest.raises(QuoteError, match=message):
        quote(seu_case(tmp_path, edit))


def test_missing_upset_report_fails(tmp_path):
    with pytest.raises(QuoteError, match="missing report"):
        quote(tmp_path / "seu.md")


def fo4_result(cell, corner, simulated, liberty):
    """Return a comparison of the form that fo4.compare returns, in ns."""
    found = {"cell": cell, "corner": corner, "capacitance": 0.006, "load": 0.024, "grid_deviation": 0.001,
             "dense_slews": [0.0186, 0.0966], "dense_loads": [0.001, 0.024]}
    for key in fo4.KEYS:
        found[key] = simulated if key in ("simulated", "denser") else liberty
    return found


def fo4_case(tmp_path):
    results = [fo4_result("ifg_inv_2", corner, (0.1, 0.08), (0.1, 0.062)) for corner in CORNERS]
    path = tmp_path / "fo4.md"
    path.write_text("\n".join(fo4.report_lines(results, "0123abc")) + "\n")
    return path


def test_fo4_report_against_a_hand_calculation(tmp_path):
    # Simulated mean 90 ps; the Liberty's mean 81 ps is 10% low
    found = quoted.fo4("ifg_inv_2", CORNERS, fo4_case(tmp_path))
    print(f"quoted: {found}", flush=True)
    rows = found["corners"]["typ_1p20V_25C"]
    assert rows[0] == ("simulated", "100", "80", "90", "")
    assert rows[1] == ("Liberty, interpolated", "100", "62", "81", "-10.0")
    assert found["run"] == "0123abc"
    page = Page("ifg_inv_2", "sg13g2_inv_2", 1, 1, 1, fo4=found)
    assert "     - -10.0\n" in "\n".join(fo4_lines(page))


def test_fo4_report_without_a_row_fails_naming_it(tmp_path):
    path = fo4_case(tmp_path)
    path.write_text("\n".join(line for line in path.read_text().splitlines()
                              if "slow_1p08V_125C | denser load grid" not in line) + "\n")
    with pytest.raises(QuoteError, match="ifg_inv_2: FO4 delay, denser load grid, interpolated, at slow_1p08V_125C"):
        quoted.fo4("ifg_inv_2", CORNERS, path)


def test_fo4_report_with_a_garbled_figure_fails(tmp_path):
    path = fo4_case(tmp_path)
    path.write_text(path.read_text().replace("| 81 |", "| n/a |", 1))
    with pytest.raises(QuoteError, match="unreadable figure 'n/a'"):
        quoted.fo4("ifg_inv_2", CORNERS, path)


def test_fo4_of_a_cell_not_in_the_report_fails(tmp_path):
    with pytest.raises(QuoteError, match="ifg_buf_4: FO4 delay, simulated"):
        quoted.fo4("ifg_buf_4", CORNERS, fo4_case(tmp_path))

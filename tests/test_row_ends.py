"""Kit DRC of abutted rows: rows that end in ifg_fill_1, and ifg_dice_dff_1 beside every cell"""

import os
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from collections import Counter
from pathlib import Path

import pytest

from ifguard.rows import place_rows

TOP = "ifg_row_ends"
DRC_TIMEOUT = 300
PASSED = "No DRC violations detected"
DECKS = ("main", "sg13g2_maximal")

# Cells of a row from left to right, as (cell, mirrored about the y axis)
ROW = [("ifg_fill_1", False), ("ifg_inv_2", False), ("ifg_fill_1", False), ("ifg_inv_2", True), ("ifg_fill_1", False),
       ("ifg_buf_4", False), ("ifg_buf_4", True), ("ifg_fill_4", False), ("ifg_fill_1", False), ("ifg_fill_4", True),
       ("ifg_fill_1", False)]

# Each side of ifg_dice_dff_1, upright and mirrored, against each side of every cell
DFF = "ifg_dice_dff_1"
DFF_ROW = [("ifg_tap", False)]
for other in ("ifg_tap", "ifg_inv_2", "ifg_buf_4", "ifg_fill_1", "ifg_fill_4", DFF):
    DFF_ROW += [(DFF, False), (other, False), (DFF, True), (other, True)]
DFF_ROW += [(DFF, False), ("ifg_tap", False)]
ROWS = {"ends_in_fill": ROW, "dff_beside_every_cell": DFF_ROW}


def lyrdb_items(run_dir):
    """Return the category of every item in the run's result databases."""
    reports = sorted(Path(run_dir).glob("*.lyrdb"))
    if not reports:
        pytest.fail(f"DRC wrote no .lyrdb in {run_dir}")
    categories = []
    for report in reports:
        try:
            items = ET.parse(report).getroot().find("items")
        except ET.ParseError as error:
            pytest.fail(f"unreadable DRC result {report}: {error}")
        if items is None:
            pytest.fail(f"DRC result {report} has no items section")
        categories += [(item.findtext("category") or "?").strip("'") for item in items.findall("item")]
    return reports, categories


@pytest.mark.parametrize("name", sorted(ROWS))
def test_abutted_rows_pass_the_kit_drc(built, tmp_path, name):
    row_cells = ROWS[name]
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2"
    run_drc = Path(pdk_root) / "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"
    assert run_drc.is_file(), f"no kit DRC at {run_drc}"
    python = os.environ.get("PYTHON_EXE") or sys.executable

    # Place the rows
    gds = tmp_path / f"{TOP}.gds"
    bbox, dbu = place_rows({cell: built[cell]["gds"] for cell, _ in row_cells}, row_cells, gds, TOP)
    print(f"rows {name}: {' '.join(cell + (' (mirrored)' if mirrored else '') for cell, mirrored in row_cells)}", flush=True)
    print(f"rows {name}: three rows sharing VDD and VSS, {bbox.width() * dbu:.2f} um by {bbox.height() * dbu:.2f} um -> {gds}", flush=True)

    # Run the kit's DRC on the array
    run_dir = tmp_path / "drc"
    command = [python, str(run_drc), f"--path={gds}", f"--run_dir={run_dir}",
               "--no_density", "--run_mode=flat", f"--topcell={TOP}"]
    print(f"rows {name}: kit DRC in {run_dir}, up to {DRC_TIMEOUT} s", flush=True)
    started = time.time()
    try:
        result = subprocess.run(command, cwd=tmp_path, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True, timeout=DRC_TIMEOUT)
    except subprocess.TimeoutExpired:
        pytest.fail(f"kit DRC did not finish in {DRC_TIMEOUT} s")
    output = (result.stdout + result.stderr).strip().splitlines()
    print(f"rows {name}: kit DRC exited {result.returncode} after {time.time() - started:.1f} s", flush=True)

    # Collect the items, then judge the status and the log
    reports, categories = lyrdb_items(run_dir)
    print(f"rows {name}: {len(categories)} items in {', '.join(report.name for report in reports)}", flush=True)
    counts = Counter(categories)
    assert not counts, "DRC items by rule: " + ", ".join(f"{rule} ({count})" for rule, count in sorted(counts.items()))
    assert result.returncode == 0, f"kit DRC exited {result.returncode}: " + "\n".join(output[-10:])
    logs = sorted(run_dir.glob("drc_run_*.log"))
    assert len(logs) == 1, f"expected one run log in {run_dir}, found {[log.name for log in logs]}"
    log = logs[0].read_text()
    errors = [line for line in log.splitlines() if "| ERROR" in line]
    assert not errors, f"{logs[0].name} logs errors: " + "\n".join(errors)
    assert PASSED in log, f"{logs[0].name} does not say '{PASSED}': " + "\n".join(output[-10:])

    # Require every deck to have run to its end, since the kit merges whatever reports it finds
    for deck in DECKS:
        deck_log = run_dir / f"{gds.stem}_{TOP}_{deck}.log"
        assert deck_log.is_file(), f"no log of the {deck} deck in {run_dir}"
        assert "completed in" in deck_log.read_text(), f"the {deck} deck did not complete: {deck_log}"
    print(f"rows {name}: decks {', '.join(DECKS)} completed; {PASSED.lower()}", flush=True)

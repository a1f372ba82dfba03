"""Kit density deck on blocks of one cell"""

import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db
import pytest

from test_row_ends import lyrdb_items

TOP = "ifg_density_block"
SIDE_UM = 806
DRC_TIMEOUT = 600

# Keep the module on one xdist worker, so that the density deck of its module fixture runs once
pytestmark = pytest.mark.xdist_group("density_deck")

# What each block must show, and what it shows today
BLOCKS = {
    "ifg_buf_4": {"must_pass": ("AFil.g1", "AFil.g3"), "expected": ("GFil.g",)},
    "ifg_fill_1": {"must_pass": ("AFil.g2",), "expected": ("GFil.g",)},
}


def place_block(built, cell, path):
    """Fill SIDE_UM by SIDE_UM with cell, every other row flipped so that rows share rails."""
    layout = db.Layout()
    layout.dbu = 0.001
    layout.read(str(built[cell]["gds"]))
    source = layout.cell(cell)
    width = round(built[cell]["layout"].width / layout.dbu)
    height = round(built[cell]["layout"].template.height / layout.dbu)
    columns = SIDE_UM * 1000 // width + 1
    rows = SIDE_UM * 1000 // height + 1

    top = layout.create_cell(TOP)
    for row in range(rows):
        trans = db.Trans(db.Trans.R0, 0, row * height) if row % 2 == 0 else db.Trans(db.Trans.M0, 0, (row + 1) * height)
        top.insert(db.CellInstArray(source.cell_index(), trans, db.Vector(width, 0), db.Vector(0, 0), columns, 1))
    layout.write(str(path))
    return columns * rows, top.bbox(), layout.dbu


def run_density(gds, run_dir):
    run_drc = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"
    python = os.environ.get("PYTHON_EXE") or sys.executable
    command = [python, str(run_drc), f"--path={gds}", f"--run_dir={run_dir}", f"--topcell={TOP}",
               "--density_only", "--density_thr=1"]
    try:
        return subprocess.run(command, cwd=run_dir.parent, stdin=subprocess.DEVNULL,
                              capture_output=True, text=True, timeout=DRC_TIMEOUT)
    except subprocess.TimeoutExpired:
        pytest.fail(f"kit density deck did not finish in {DRC_TIMEOUT} s on {gds}")


@pytest.fixture(scope="module")
def blocks(built, tmp_path_factory):
    """Run the kit's density deck on one block of each cell, in parallel."""
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2"
    folder = tmp_path_factory.mktemp("density")

    def one(cell):
        gds = folder / f"{cell}_block.gds"
        count, bbox, dbu = place_block(built, cell, gds)
        print(f"density deck: {count} {cell} in {bbox.width() * dbu:.1f} by {bbox.height() * dbu:.1f} um", flush=True)
        started = time.time()
        run_dir = folder / cell
        result = run_density(gds, run_dir)
        print(f"density deck: {cell} exited {result.returncode} after {time.time() - started:.1f} s", flush=True)
        return cell, (result, run_dir)

    with ThreadPoolExecutor(max_workers=len(BLOCKS)) as pool:
        return dict(pool.map(one, BLOCKS))


def categories(blocks, cell):
    result, run_dir = blocks[cell]
    log = next(iter(sorted(run_dir.glob(f"*_{TOP}_density.log"))), None)
    assert log is not None and "completed in" in log.read_text(), f"{cell}: the density deck did not complete in {run_dir}"
    _, found = lyrdb_items(run_dir)
    print(f"density deck: {cell} items {sorted(set(found))}", flush=True)
    return set(found)


def test_densest_cell_keeps_activ_maxima(blocks):
    found = categories(blocks, "ifg_buf_4")
    assert not found & set(BLOCKS["ifg_buf_4"]["must_pass"]), f"ifg_buf_4 block breaks {sorted(found)}"
    assert set(BLOCKS["ifg_buf_4"]["expected"]) <= found, "GFil.g passed inside the rows, so the deck or the block is not what it seems"


@pytest.mark.xfail(strict=True, reason="listed miss density:fill_block_activ_min: ifg_fill_1 is 14.29% Activ, "
                                        "so a window of fill alone is under AFil.g2 (25%)")
def test_fill_block_keeps_activ_minimum(blocks):
    found = categories(blocks, "ifg_fill_1")
    assert not found & set(BLOCKS["ifg_fill_1"]["must_pass"]), f"ifg_fill_1 block breaks {sorted(found)}"

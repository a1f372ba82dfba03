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
    "platform fill": {"must_pass": ("AFil.g", "AFil.g2", "M1.j"), "expected": ("GFil.g",)},
}

# The platform's fill cells, widest first, as the flow fills a row
PLATFORM_FILL = ("ifg_fill_4", "ifg_fill_1")


def place_block(built, cell, path):
    """Fill SIDE_UM by SIDE_UM with cell, or with the platform's fill cells where cell is "platform fill", every
    other row flipped so that rows share rails."""
    layout = db.Layout()
    layout.dbu = 0.001
    names = PLATFORM_FILL if cell == "platform fill" else (cell,)
    for name in names:
        layout.read(str(built[name]["gds"]))
    height = round(built[names[0]]["layout"].template.height / layout.dbu)
    rows = SIDE_UM * 1000 // height + 1

    # Fill each row with the widest cell first, then the narrower ones past SIDE_UM
    pieces, x = [], 0
    for name in names:
        width = round(built[name]["layout"].width / layout.dbu)
        count = (SIDE_UM * 1000 - x) // width + (1 if name == names[-1] else 0)
        pieces.append((layout.cell(name), width, x, count))
        x += width * count

    top = layout.create_cell(TOP)
    for row in range(rows):
        for source, width, x0, count in pieces:
            trans = (db.Trans(db.Trans.R0, x0, row * height) if row % 2 == 0 else
                     db.Trans(db.Trans.M0, x0, (row + 1) * height))
            top.insert(db.CellInstArray(source.cell_index(), trans, db.Vector(width, 0), db.Vector(0, 0), count, 1))
    layout.write(str(path))
    return sum(count for *_, count in pieces) * rows, top.bbox(), layout.dbu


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
        gds = folder / f"{cell.replace(' ', '_')}_block.gds"
        count, bbox, dbu = place_block(built, cell, gds)
        print(f"density deck: {count} {cell} in {bbox.width() * dbu:.1f} by {bbox.height() * dbu:.1f} um", flush=True)
        started = time.time()
        run_dir = folder / cell.replace(" ", "_")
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


@pytest.mark.xfail(strict=True, reason="ifg_fill_1 is 14.29% Activ, so a window of it alone is under AFil.g2 (25%); "
                                        "the platform fills a row with ifg_fill_4 first")
def test_fill_block_keeps_activ_minimum(blocks):
    found = categories(blocks, "ifg_fill_1")
    assert not found & set(BLOCKS["ifg_fill_1"]["must_pass"]), f"ifg_fill_1 block breaks {sorted(found)}"


def test_platform_fill_block_keeps_activ_minimum(blocks):
    found = categories(blocks, "platform fill")
    assert not found & set(BLOCKS["platform fill"]["must_pass"]), f"a block of the platform's fill breaks {sorted(found)}"
    assert set(BLOCKS["platform fill"]["expected"]) <= found, "GFil.g passed in a block of fill, which holds no GatPoly"

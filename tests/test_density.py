"""Activ and GatPoly density"""

import re
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import cli_env
from ifguard.density import ACTIV, BOUNDARY, GATPOLY, fill_hand_calculation, measure, read_gds
from ifguard.template import TEMPLATE

DBU = 0.001
HEIGHT = round(TEMPLATE.height / DBU)
FIGURE = re.compile(r"^(\w+) = (\d+\.\d\d)$")
ACTIV_TYPES = ("ndiff", "pdiff", "ptap", "nsd")


def dbu(value):
    return round(value / DBU)


def write_gds(path, cells):
    """Write {cell: (width in dbu, [(layer, x0, y0, x1, y1)], with a prBoundary or not)} as one GDS."""
    layout = db.Layout()
    layout.dbu = DBU
    for name, (width, shapes, bounded) in cells.items():
        cell = layout.create_cell(name)
        if bounded:
            cell.shapes(layout.layer(*BOUNDARY)).insert(db.Box(0, 0, width, HEIGHT))
        for layer, *box in shapes:
            cell.shapes(layout.layer(*layer)).insert(db.Box(*box))
    layout.write(str(path))
    return path


def fill_cell():
    """ifg_fill_1 as the template draws it: four ring bars across one site, no side bars."""
    width = dbu(TEMPLATE.site_width)
    bars = (TEMPLATE.bottom_bar, TEMPLATE.pbar, TEMPLATE.nbar, TEMPLATE.top_bar)
    return width, [(ACTIV, 0, dbu(y0), width, dbu(y1)) for y0, y1 in bars], True


def plate_cell(width, activ_height, gatpoly_height=0):
    """A cell whose Activ is one plate over its full width from y = 0."""
    shapes = [(ACTIV, 0, 0, width, activ_height)]
    if gatpoly_height:
        shapes.append((GATPOLY, 0, 0, width, gatpoly_height))
    return width, shapes, True


def write_kit(folder, cells=("sg13g2_inv_2", "sg13g2_fill_1")):
    plates = {"sg13g2_inv_2": plate_cell(1920, 2520, 800), "sg13g2_fill_1": plate_cell(480, 1000)}
    return write_gds(folder / "kit.gds", {name: plates[name] for name in cells})


def write_library(folder, cells):
    """Write each cell to folder/gds/CELL.gds and return the folder."""
    gds = folder / "gds"
    gds.mkdir(exist_ok=True)
    for name, cell in cells.items():
        write_gds(gds / f"{name}.gds", {name: cell})
    return gds


def run_density(command, folder, cells, kit=None, out=None):
    args = [command, *cells, f"--gds={folder / 'gds'}", f"--kit={kit or folder / 'kit.gds'}"]
    if command == "report":
        args.append(f"--out={out or folder / 'density.md'}")
    print(f"density: python -m ifguard.density {' '.join(args)}", flush=True)
    result = subprocess.run([sys.executable, "-m", "ifguard.density", *args], cwd=folder, env=cli_env(),
                            stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120)
    print(f"density: exited {result.returncode}", flush=True)
    return result


def figures(stdout):
    """Parse bench output; every line must be `name = number`."""
    values = {}
    for line in stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"unparsed bench line {line!r}"
        values[match.group(1)] = float(match.group(2))
    return values


def table_row(report, cell):
    rows = [line for line in report.splitlines() if line.startswith(f"| {cell} |")]
    assert len(rows) == 1, report
    return [column.strip() for column in rows[0].strip("|").split("|")]


# Activ height of a 1.92 um cell, its Activ, whether the report passes
LIMITS = [
    pytest.param(3465, "55.00", True, id="55.00 passes"),
    pytest.param(3468, "55.05", False, id="55.05 fails"),
]


@pytest.mark.parametrize("height, shown, passes", LIMITS)
def test_activ_limit(tmp_path, height, shown, passes):
    write_library(tmp_path, {"ifg_inv_2": plate_cell(1920, height), "ifg_fill_1": fill_cell()})
    write_kit(tmp_path)
    result = run_density("report", tmp_path, ["ifg_inv_2", "ifg_fill_1"])
    report = (tmp_path / "density.md").read_text()
    row = table_row(report, "ifg_inv_2")
    print(f"density: ifg_inv_2 row {row}", flush=True)
    assert row[2] == shown

    # Expect the verdict in the table and in the exit status
    if passes:
        assert result.returncode == 0, result.stderr
        assert row[-1] == "yes"
    else:
        assert result.returncode == 1, result.stdout + result.stderr
        assert row[-1] == "no"
        failure = [line for line in result.stderr.splitlines() if "FAILED" in line]
        assert len(failure) == 1, result.stderr
        assert "ifg_inv_2" in failure[0] and f"{shown}%" in failure[0] and "55%" in failure[0], failure[0]


def test_fill_off_hand_calculation(tmp_path):
    width = dbu(TEMPLATE.site_width)
    plates = [(ACTIV, 0, dbu(TEMPLATE.bottom_bar[0]), width, dbu(TEMPLATE.pbar[1])),
              (ACTIV, 0, dbu(TEMPLATE.nbar[0]), width, dbu(TEMPLATE.top_bar[1]))]
    write_library(tmp_path, {"ifg_fill_1": (width, plates, True)})
    write_kit(tmp_path)
    result = run_density("report", tmp_path, ["ifg_fill_1"])
    failure = [line for line in result.stderr.splitlines() if "FAILED" in line]
    print(f"density: {failure}", flush=True)
    assert result.returncode == 1, result.stdout + result.stderr
    assert len(failure) == 2, result.stderr
    assert "ifg_fill_1" in failure[1] and "hand calculation" in failure[1], failure[1]


def test_report_without_fill(tmp_path):
    write_library(tmp_path, {"ifg_inv_2": plate_cell(1920, 1260)})
    write_kit(tmp_path)
    result = run_density("report", tmp_path, ["ifg_inv_2"])
    print(f"density: {result.stderr.strip()}", flush=True)
    assert result.returncode == 1, result.stdout + result.stderr
    assert "ifg_fill_1" in result.stderr and "hand calculation" in result.stderr
    assert not (tmp_path / "density.md").exists()


# Activ heights of ifg_inv_2 and ifg_tap; the greatest comes first, then last
ORDERS = [pytest.param(3150, 1890, id="first"), pytest.param(1890, 3150, id="last")]


@pytest.mark.parametrize("inv_height, tap_height", ORDERS)
def test_greatest_activ(tmp_path, inv_height, tap_height):
    write_library(tmp_path, {"ifg_inv_2": plate_cell(1920, inv_height), "ifg_tap": plate_cell(960, tap_height)})
    write_kit(tmp_path)
    result = run_density("bench", tmp_path, ["ifg_inv_2", "ifg_tap"])
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    print(f"density: {values}", flush=True)
    assert values["ifg_inv_2_activ_pct"] == pytest.approx(100 * inv_height / HEIGHT, abs=0.005)
    assert values["ifg_tap_activ_pct"] == pytest.approx(100 * tap_height / HEIGHT, abs=0.005)
    assert values["max_activ_pct"] == 50.00


def test_activ_outside_boundary(tmp_path):
    width, shapes, _ = plate_cell(1920, 1260)

    # Add bar ends past the top and bottom, and Activ past both sides
    shapes += [(ACTIV, 0, -150, width, 0), (ACTIV, 0, HEIGHT, width, HEIGHT + 150),
               (ACTIV, -300, 0, 0, HEIGHT), (ACTIV, width, 0, width + 300, HEIGHT)]
    path = write_gds(tmp_path / "ifg_inv_2.gds", {"ifg_inv_2": (width, shapes, True)})
    density = measure(read_gds(path, "ifg_inv_2"), "ifg_inv_2", path, "ifg_inv_2")
    print(f"density: ifg_inv_2 Activ {density.activ_pct:.3f}% with Activ outside its boundary", flush=True)
    assert density.activ_pct == pytest.approx(20.0, abs=1e-9)


def test_overlap_counted_once(tmp_path):
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell("ifg_inv_2")
    top.shapes(layout.layer(*BOUNDARY)).insert(db.Box(0, 0, 1920, HEIGHT))
    activ = layout.layer(*ACTIV)

    # Overlap two boxes in the cell, and a child's box with both
    top.shapes(activ).insert(db.Box(0, 0, 1920, 1260))
    top.shapes(activ).insert(db.Box(960, 630, 1920, 1890))
    child = layout.create_cell("ifg_inv_2_child")
    child.shapes(activ).insert(db.Box(0, 0, 960, 1260))
    top.insert(db.CellInstArray(child.cell_index(), db.Trans(0, 0)))
    path = tmp_path / "ifg_inv_2.gds"
    layout.write(str(path))

    density = measure(read_gds(path, "ifg_inv_2"), "ifg_inv_2", path, "ifg_inv_2")
    expected = 100 * (1920 * 1260 + 960 * 630) / (1920 * HEIGHT)
    print(f"density: ifg_inv_2 Activ {density.activ_pct:.3f}% of overlapping shapes, {expected:.3f}% merged", flush=True)
    assert density.activ_pct == pytest.approx(expected, abs=1e-9)


def missing(gds):
    gds.unlink()


def garbled(gds):
    gds.write_bytes(bytes(range(256)) * 8)


def wrong_top(gds):
    write_gds(gds, {"nokit": plate_cell(1920, 1260)})


def unbounded(gds):
    write_gds(gds, {"ifg_inv_2": (1920, [(ACTIV, 0, 0, 1920, 1260)], False)})


def no_activ(gds):
    write_gds(gds, {"ifg_inv_2": (1920, [(GATPOLY, 0, 0, 1920, 1260)], True)})


# Damage to ifg_inv_2's GDS and the words its failure must carry
BROKEN = [
    pytest.param(missing, "missing GDS", id="missing"),
    pytest.param(garbled, "unreadable GDS", id="garbled"),
    pytest.param(wrong_top, "has no cell ifg_inv_2", id="no top cell"),
    pytest.param(unbounded, "no prBoundary", id="no prBoundary"),
    pytest.param(no_activ, "no Activ", id="no Activ"),
]


@pytest.mark.parametrize("command", ["bench", "report"])
@pytest.mark.parametrize("damage, words", BROKEN)
def test_broken_gds(tmp_path, command, damage, words):
    gds = write_library(tmp_path, {"ifg_fill_1": fill_cell(), "ifg_inv_2": plate_cell(1920, 1260)})
    write_kit(tmp_path)
    damage(gds / "ifg_inv_2.gds")
    result = run_density(command, tmp_path, ["ifg_fill_1", "ifg_inv_2"])
    print(f"density: {result.stderr.strip()}", flush=True)
    assert result.returncode != 0, result.stdout
    assert "ifg_inv_2" in result.stderr and words in result.stderr and str(gds / "ifg_inv_2.gds") in result.stderr
    assert "max_activ_pct" not in result.stdout
    assert not (tmp_path / "density.md").exists()


# Kit cells in the kit GDS, or None for no kit GDS at all
BROKEN_KIT = [
    pytest.param(None, "missing GDS", id="missing kit GDS"),
    pytest.param(("sg13g2_fill_1",), "has no cell sg13g2_inv_2", id="kit cell missing"),
]


@pytest.mark.parametrize("command", ["bench", "report"])
@pytest.mark.parametrize("kit_cells, words", BROKEN_KIT)
def test_broken_kit(tmp_path, command, kit_cells, words):
    write_library(tmp_path, {"ifg_fill_1": fill_cell(), "ifg_inv_2": plate_cell(1920, 1260)})
    if kit_cells:
        write_kit(tmp_path, kit_cells)
    result = run_density(command, tmp_path, ["ifg_inv_2", "ifg_fill_1"])
    print(f"density: {result.stderr.strip()}", flush=True)
    assert result.returncode != 0, result.stdout
    assert "ifg_inv_2" in result.stderr and words in result.stderr and str(tmp_path / "kit.gds") in result.stderr
    assert not (tmp_path / "density.md").exists()


def test_kit_neighbour_none(tmp_path):
    write_library(tmp_path, {"ifg_tap": plate_cell(960, 2520), "ifg_fill_1": fill_cell()})
    write_kit(tmp_path)

    # Expect no number for ifg_tap's kit cell in the progress, the bench or the report
    result = run_density("bench", tmp_path, ["ifg_tap", "ifg_fill_1"])
    assert result.returncode == 0, result.stderr
    progress = [line for line in result.stderr.splitlines() if "ifg_tap" in line]
    assert len(progress) == 1 and progress[0].endswith("nearest kit cell none"), result.stderr
    assert sorted(figures(result.stdout)) == sorted([
        "ifg_tap_activ_pct", "ifg_tap_gatpoly_pct", "ifg_fill_1_activ_pct", "ifg_fill_1_gatpoly_pct",
        "sg13g2_fill_1_activ_pct", "sg13g2_fill_1_gatpoly_pct", "max_activ_pct"])

    result = run_density("report", tmp_path, ["ifg_tap", "ifg_fill_1"])
    assert result.returncode == 0, result.stderr
    row = table_row((tmp_path / "density.md").read_text(), "ifg_tap")
    print(f"density: ifg_tap row {row}", flush=True)
    assert row[4:7] == ["none", "none", "none"]


def test_built_cells(built):
    t = TEMPLATE

    # Hand calculation of ifg_fill_1: the inner halves of the outer bars and both middle bars
    hand = 100 * t.site_width * (t.bar / 2 + t.bar + t.bar + t.bar / 2) / (t.site_width * t.height)
    _, activ, area = fill_hand_calculation()
    assert 100 * activ / area == pytest.approx(hand, abs=1e-9)
    path = built["ifg_fill_1"]["gds"]
    fill = measure(read_gds(path, "ifg_fill_1"), "ifg_fill_1", path, "ifg_fill_1")
    print(f"density: ifg_fill_1 Activ {fill.activ_pct:.3f}%, hand calculation {hand:.3f}%", flush=True)
    assert abs(fill.activ_pct - hand) <= 0.01

    # Second calculation of ifg_inv_2 from its drawn Activ, clipped to the boundary
    layout = built["ifg_inv_2"]["layout"]
    drawn = db.Region()
    for kind, rect in layout.paint:
        if kind in ACTIV_TYPES:
            drawn.insert(db.Box(dbu(rect.x0), dbu(rect.y0), dbu(rect.x1), dbu(rect.y1)))
    boundary = db.Box(0, 0, dbu(layout.width), HEIGHT)
    expected = 100 * (drawn.merged() & db.Region(boundary)).area() / boundary.area()
    path = built["ifg_inv_2"]["gds"]
    inv = measure(read_gds(path, "ifg_inv_2"), "ifg_inv_2", path, "ifg_inv_2")
    print(f"density: ifg_inv_2 Activ {inv.activ_pct:.3f}%, from its drawn rectangles {expected:.3f}%", flush=True)
    assert abs(inv.activ_pct - expected) <= 0.01

    # Second calculation of ifg_inv_2's GatPoly from its drawn poly
    poly = db.Region()
    for kind, rect in layout.paint:
        if kind == "poly":
            poly.insert(db.Box(dbu(rect.x0), dbu(rect.y0), dbu(rect.x1), dbu(rect.y1)))
    expected = 100 * (poly.merged() & db.Region(boundary)).area() / boundary.area()
    print(f"density: ifg_inv_2 GatPoly {inv.gatpoly_pct:.3f}%, from its drawn poly {expected:.3f}%", flush=True)
    assert expected > 0 and abs(inv.gatpoly_pct - expected) <= 0.01

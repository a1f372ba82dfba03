"""Activ and GatPoly density"""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .cells import GENERATORS
from .sources import KIT_GDS, KIT_NEIGHBOURS, SourceError, commit, kit_path, shown_kit
from .template import TEMPLATE

ACTIV = (1, 0)
GATPOLY = (5, 0)
BOUNDARY = (189, 4)
ACTIV_LIMIT_PCT = 55
HAND_TOLERANCE_PCT = 0.01
BUILD_GDS = Path("build/gds")
REPORT = Path("reports/density.md")

class DensityError(RuntimeError):
    pass


@dataclass
class Density:
    cell: str
    dbu: float
    area: int       # dbu squared, the prBoundary
    activ: int      # dbu squared, merged and inside the prBoundary
    gatpoly: int

    @property
    def area_um2(self):
        return self.area * self.dbu ** 2

    @property
    def activ_pct(self):
        return 100 * self.activ / self.area

    @property
    def gatpoly_pct(self):
        return 100 * self.gatpoly / self.area

    @property
    def within_limit(self):
        # Compare whole areas, since 0.55 * 100 is not exactly 55 in floating point
        return self.activ * 100 <= ACTIV_LIMIT_PCT * self.area


@dataclass
class Row:
    density: Density
    kit_cell: str
    kit: Density


def read_gds(path, owner):
    path = Path(path)
    if not path.is_file():
        raise DensityError(f"{owner}: missing GDS {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise DensityError(f"{owner}: unreadable GDS {path}: {error}")
    return layout


def measure(layout, cell, path, owner):
    """Return the Activ and GatPoly area of cell inside its prBoundary."""
    top = layout.cell(cell)
    if top is None:
        found = ", ".join(sorted(each.name for each in layout.each_cell())[:8]) or "no cells"
        raise DensityError(f"{owner}: {path} has no cell {cell} (it holds {found})")

    # Take the boundary from the cell's own shapes, not from its children
    boundary = db.Region(top.shapes(layout.layer(*BOUNDARY))).merged()
    if boundary.is_empty():
        raise DensityError(f"{owner}: {cell} in {path} has no prBoundary on {BOUNDARY[0]}/{BOUNDARY[1]}")

    # Flatten, merge and clip each layer to the boundary
    covered = {}
    for name, layer in (("activ", ACTIV), ("gatpoly", GATPOLY)):
        shapes = db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()
        covered[name] = (shapes & boundary).area()

    # Every cell here carries ring or tap Activ, so none at all means a wrong layer or a broken stream
    if covered["activ"] == 0:
        raise DensityError(f"{owner}: {cell} in {path} has no Activ on {ACTIV[0]}/{ACTIV[1]} inside its prBoundary")
    return Density(cell, layout.dbu, boundary.area(), covered["activ"], covered["gatpoly"])


def pct(value):
    return f"{value:.2f}"


def measure_library(cells, gds_dir, kit_gds, log):
    """Measure each cell and its nearest kit cell; return one Row a cell."""
    rows = []
    kit = None
    for cell in cells:
        if cell not in KIT_NEIGHBOURS:
            raise DensityError(f"{cell}: no nearest kit cell in KIT_NEIGHBOURS")
        path = Path(gds_dir) / f"{cell}.gds"
        density = measure(read_gds(path, cell), cell, path, cell)

        # Read the kit once, when a cell first needs it
        kit_cell = KIT_NEIGHBOURS[cell]
        kit_density = None
        if kit_cell is not None:
            if kit is None:
                kit = read_gds(kit_gds, f"{cell} (kit cell {kit_cell})")
            kit_density = measure(kit, kit_cell, kit_gds, f"{cell} (kit cell {kit_cell})")

        if kit_density is None:
            beside = "nearest kit cell none"
        else:
            beside = f"{kit_cell} Activ {pct(kit_density.activ_pct)}%, GatPoly {pct(kit_density.gatpoly_pct)}%"
        log(f"density: {cell} {density.area_um2:.3f} um2, Activ {pct(density.activ_pct)}%, "
            f"GatPoly {pct(density.gatpoly_pct)}%; {beside}")
        rows.append(Row(density, kit_cell, kit_density))
    return rows


def fill_hand_calculation(template=TEMPLATE):
    """Return the Activ heights inside ifg_fill_1, its Activ area and its cell area in um2."""
    t = template
    heights = [
        ("the upper half of the bottom bar", t.bar / 2),
        ("the p+ middle bar", t.bar),
        ("the n+ middle bar", t.bar),
        ("the lower half of the top bar", t.bar / 2),
    ]
    activ = t.site_width * sum(height for _, height in heights)
    return heights, activ, t.site_width * t.height


def render(rows, gds_dir, kit_gds, revision):
    by_cell = {row.density.cell: row for row in rows}
    if "ifg_fill_1" not in by_cell:
        raise DensityError("ifg_fill_1: the report's hand calculation needs it, and it is not among the measured cells")
    fill = by_cell["ifg_fill_1"].density
    heights, hand_activ, hand_area = fill_hand_calculation()
    hand_pct = 100 * hand_activ / hand_area
    difference = abs(fill.activ_pct - hand_pct)
    t = TEMPLATE

    # Header and guide
    lines = [
        f"Generated by `make reports` from {Path(gds_dir).as_posix()} and the kit's GDS ({shown_kit(kit_gds)}) "
        f"on commit {revision}. Do not edit.",
        "",
        "# Activ and GatPoly density",
        "",
        "Every ifguard cell encloses its NMOS and PMOS in guard rings of Activ, so it covers much more of its",
        "area with Activ than a kit cell of the same function. The SG13G2 Layout Rules, section 5.6, limit",
        f"Activ to {ACTIV_LIMIT_PCT}% of the whole chip (AFil.g1) and to 65% of any 800 by 800 um window (AFil.g3).",
        f"Each cell is held to at most {ACTIV_LIMIT_PCT}% Activ, so that no mix of cells and fill in a block can",
        "break either rule.",
        "",
        "A figure is the merged area of Activ (1/0) or GatPoly (5/0) inside the cell's prBoundary (189/4),",
        "over the area of the boundary, with the cell hierarchy flattened. The ring bars reach 0.15 um past",
        "the boundary at the top and bottom of the row. That part is not counted, because it lies over the",
        "neighbouring row, whose own bar covers it. Each kit cell is measured in the same way inside its own",
        "prBoundary on 189/4. ifg_tap has no kit counterpart, since the kit ties the well and substrate",
        "inside every cell.",
        "",
        f"| cell | area (um2) | Activ (%) | GatPoly (%) | nearest kit cell | kit Activ (%) | kit GatPoly (%) | Activ at or under {ACTIV_LIMIT_PCT}% |",
        "| --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    for row in rows:
        density, kit = row.density, row.kit
        if kit is None:
            kit_columns = "none | none | none"
        else:
            kit_columns = f"{row.kit_cell} | {pct(kit.activ_pct)} | {pct(kit.gatpoly_pct)}"
        verdict = "yes" if density.within_limit else "no"
        lines.append(f"| {density.cell} | {density.area_um2:.3f} | {pct(density.activ_pct)} | "
                     f"{pct(density.gatpoly_pct)} | {kit_columns} | {verdict} |")

    # Hand calculation of ifg_fill_1
    terms = " + ".join(f"{height:.2f}" for _, height in heights)
    names = [name for name, _ in heights]
    parts = ", ".join(names[:-1]) + " and " + names[-1]
    lines += [
        "",
        "You can rerun the measurement with `make reports`. It fails, naming the cell, when a cell is over",
        f"{ACTIV_LIMIT_PCT}% Activ or when ifg_fill_1 differs from the hand calculation below by more than",
        f"{HAND_TOLERANCE_PCT} percentage points. `python -m ifguard.density bench` prints the same figures for the",
        "sign-off.",
        "",
        "## Hand calculation of ifg_fill_1",
        "",
        f"ifg_fill_1 is one site ({t.site_width:.2f} um) wide and {t.height:.2f} um high, and draws only the four ring bars",
        f"of {t.bar:.2f} um across its full width. Inside its boundary you find {parts}.",
        "",
        f"    Activ = {t.site_width:.2f} um x ({terms}) um = {hand_activ:.3f} um2",
        f"    cell  = {t.site_width:.2f} um x {t.height:.2f} um = {hand_area:.3f} um2",
        f"    Activ / cell = {pct(hand_pct)}%",
        "",
        "| ifg_fill_1 | Activ (%) |",
        "| --- | --- |",
        f"| hand calculation | {pct(hand_pct)} |",
        f"| measured | {pct(fill.activ_pct)} |",
        f"| difference (percentage points) | {difference:.3f} |",
        "",
        "## Activ minima",
        "",
        "The same section asks for at least 35% Activ over the chip (AFil.g) and 25% in any 800 by 800 um",
        "window (AFil.g2). ifg_fill_1 cannot reach either inside one site, so an 800 by 800 um window of",
        "ifg_fill_1 alone breaks AFil.g2 in the kit's density deck. ifg_fill_4 joins its two p+ bars with a",
        "plate over its open NMOS band, and the platform fills each row with ifg_fill_4 before ifg_fill_1,",
        "so a block of the platform's fill meets AFil.g and AFil.g2 in the same deck",
        "(`tests/test_density_deck.py`).",
        "",
        "## GatPoly",
        "",
        "GFil.g (SG13G2 Layout Rules, section 5.9) asks for at least 15% GatPoly, and it must be met outside",
        "the hardened rows, because the guard rings leave no room for GatPoly filler inside them.",
    ]

    # Collect what fails the report
    failures = []
    for row in rows:
        density = row.density
        if not density.within_limit:
            failures.append(f"{density.cell}: Activ {pct(density.activ_pct)}% is over the {ACTIV_LIMIT_PCT}% "
                            f"of AFil.g1 (GatPoly {pct(density.gatpoly_pct)}%)")
    if difference > HAND_TOLERANCE_PCT:
        failures.append(f"ifg_fill_1: measured Activ {fill.activ_pct:.3f}% differs from the hand calculation "
                        f"{hand_pct:.3f}% by {difference:.3f} percentage points, more than {HAND_TOLERANCE_PCT}")
    return "\n".join(lines) + "\n", failures


def bench(args):
    rows = measure_library(args.cells, args.gds, args.kit, lambda line: print(line, file=sys.stderr, flush=True))

    # Print each figure once, the kit's after the library's
    figures = []
    for row in rows:
        figures.append((f"{row.density.cell}_activ_pct", row.density.activ_pct))
        figures.append((f"{row.density.cell}_gatpoly_pct", row.density.gatpoly_pct))
    seen = set()
    for row in rows:
        if row.kit is not None and row.kit_cell not in seen:
            seen.add(row.kit_cell)
            figures.append((f"{row.kit_cell}_activ_pct", row.kit.activ_pct))
            figures.append((f"{row.kit_cell}_gatpoly_pct", row.kit.gatpoly_pct))
    figures.append(("max_activ_pct", max(row.density.activ_pct for row in rows)))
    for name, value in figures:
        print(f"{name} = {pct(value)}", flush=True)
    return []


def report(args):
    rows = measure_library(args.cells, args.gds, args.kit, lambda line: print(line, flush=True))
    text, failures = render(rows, args.gds, args.kit, commit())
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"report: {len(rows)} cells -> {out}", flush=True)
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ifguard.density")
    commands = parser.add_subparsers(dest="command", required=True)
    for name in ("bench", "report"):
        command = commands.add_parser(name)
        command.add_argument("cells", nargs="*", help="default: every cell")
        command.add_argument("--gds", default=str(BUILD_GDS), help="folder of the built CELL.gds (default: %(default)s)")
        command.add_argument("--kit", help="the kit's standard cell GDS (default: $PDK_ROOT/" + KIT_GDS + ")")
        if name == "report":
            command.add_argument("--out", default=str(REPORT), help="Markdown report (default: %(default)s)")
    args = parser.parse_args(argv)
    args.cells = args.cells or list(GENERATORS)

    try:
        if args.kit is None:
            args.kit = str(kit_path())
        failures = {"bench": bench, "report": report}[args.command](args)
    except (DensityError, SourceError) as error:
        print(f"{args.command}: FAILED: {error}", file=sys.stderr, flush=True)
        return 1
    for failure in failures:
        print(f"{args.command}: FAILED: {failure}", file=sys.stderr, flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())

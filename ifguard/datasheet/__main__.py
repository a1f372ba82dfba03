"""Datasheet generator, command line"""

import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor

from .. import ngspice, upset
from ..cells import GENERATORS
from ..characterise import CONSTANT, LOGIC, pick_corners
from ..characterise.sequential import FLOPS
from ..dicecells import CELLS as DICE_CELLS
from ..libtables import CONSTRAINT_SLEW
from ..ngspice import CornerError
from ..sources import KIT_NEIGHBOURS
from . import (BUILD, COMMAND, KIT_NETLISTS, OUT, DatasheetError, Page, attribute, kit_library, kit_liberty_figures,
               kit_liberty_path, lef_facts, liberty_figures, library, point_of, render, shown)
from . import bench, plot, quoted
from .fo4 import COMMAND as FO4_COMMAND


def netlist(cell, kit=False):
    path = (KIT_NETLISTS if kit else BUILD / "extracted") / f"{cell}.spice"
    if not path.is_file():
        raise DatasheetError(f"{cell}: every simulated figure: missing extracted netlist {path}; run make extract")
    return path


def pins_of(cell):
    """Return the input, output and sense of a single-input cell from its function."""
    output, function = next(iter(LOGIC[cell].items()))
    return function.lstrip("!"), output, "negative_unate" if function.startswith("!") else "positive_unate"


def quoted_points(cell, libraries):
    """Return the slew, load and constraint slew of the quoted point at each corner, from the built Liberty."""
    points = {}
    for name, lib in libraries.items():
        if cell in FLOPS:
            clock, _, output = FLOPS[cell]
            slew, load = point_of(lib, cell, output, clock, "rising_edge")
        else:
            source, output, _ = pins_of(cell)
            slew, load = point_of(lib, cell, output, source, "combinational")
        points[name] = (slew, load, CONSTRAINT_SLEW)
    return points


def simulations(cells, corners, pages):
    """Return (label, function) of every bench run of the kit cells and every sweep of the plots. The FO4
    comparison and the strikes are quoted from their reports instead."""
    runs = []
    for cell in cells:
        kit = KIT_NEIGHBOURS.get(cell)
        if cell in CONSTANT:
            (output, function), = CONSTANT[cell].items()
            for corner in corners:
                folder = BUILD / "datasheets" / cell / corner.name
                for who, name, is_kit in (("ours", cell, False), ("kit", kit, True)):
                    runs.append(((cell, corner.name, who), lambda name=name, is_kit=is_kit, corner=corner,
                                 folder=folder, who=who, output=output, value=int(function): bench.tie_point(
                                     name, corner, netlist(name, is_kit), output, value, folder / who)))
            continue
        if cell not in LOGIC and cell not in FLOPS:
            continue
        for corner in corners:
            slew, load, constraint = pages[cell].points[corner.name]
            folder = BUILD / "datasheets" / cell / corner.name
            if cell in FLOPS:
                clock, data, output = FLOPS[cell]
                runs.append(((cell, corner.name, "kit"), lambda kit=kit, corner=corner, folder=folder, slew=slew,
                             load=load, constraint=constraint, clock=clock, data=data, output=output: bench.flop_point(
                                 kit, corner, netlist(kit, True), clock, data, output, {"RESET_B": 1}, slew, load,
                                 constraint, folder / "kit")))
            else:
                source, output, sense = pins_of(cell)
                runs.append(((cell, corner.name, "kit"), lambda kit=kit, corner=corner, folder=folder, slew=slew,
                             load=load, source=source, output=output, sense=sense: bench.comb_point(
                                 kit, corner, netlist(kit, True), [source], output, sense, slew, load,
                                 folder / "kit")))
            for who, name, is_kit in (("ours", cell, False), ("kit sweep", kit, True)):
                runs.append(((cell, corner.name, who), lambda cell=cell, name=name, is_kit=is_kit, corner=corner,
                             folder=folder, slew=slew: plot.sweep_of(
                                 cell, name, corner, netlist(name, is_kit), slew, folder / f"sweep_{name}")))
    return runs


def build(cells, corners, workers):
    """Collect every figure and write one page for each cell into build/doc/datasheets."""
    libraries = {corner.name: library(corner.lib, "library Liberty") for corner in corners}
    kit_libraries = {corner.name: kit_library(corner) for corner in corners}
    pages = {}
    for cell in cells:
        kit = KIT_NEIGHBOURS.get(cell)
        width, height, pins = lef_facts(BUILD / "lef" / f"{cell}.lef", cell)
        page = Page(cell, kit, round(width * height, 4), width, height)
        if kit:
            group = next(iter(kit_libraries.values())).cell(kit)
            page.kit_area = float(group.attributes["area"]) if group is not None and "area" in group.attributes \
                else None
        logic = cell in LOGIC or cell in FLOPS
        for name, (direction, use, layer) in pins.items():
            caps = {}
            for corner in corners:
                group = libraries[corner.name].cell(cell) if logic else None
                if logic and group is None:
                    raise DatasheetError(f"{cell}: pin capacitance: the cell is not in {corner.lib}")
                pin = next((pin for pin in group.children("pin") if pin.name == name), None) if group else None
                caps[corner.name] = float(pin.attributes["capacitance"]) \
                    if pin is not None and "capacitance" in pin.attributes else None
            page.pins.append((name, direction, use, layer, caps))
        if logic:
            page.points = quoted_points(cell, libraries)
        pages[cell] = page

    # Run the kit cells through the bench, the FO4 comparison and the plots' sweeps
    runs = simulations(cells, corners, pages)
    print(f"datasheet: {len(runs)} bench runs on {workers} workers", flush=True)

    def run(item):
        key, function = item
        started = time.time()
        result = function()
        print(f"datasheet: {' '.join(key)}: {time.time() - started:.1f} s", flush=True)
        return key, result

    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = dict(pool.map(run, runs))

    # Collect each tie's figures beside the kit's
    for cell, page in pages.items():
        if cell not in CONSTANT:
            continue
        page.tie = {}
        for corner in corners:
            ours = libraries[corner.name].cell(cell)
            theirs = kit_libraries[corner.name].cell(page.kit)
            if ours is None or theirs is None:
                raise DatasheetError(f"{cell}: leakage: {cell if ours is None else page.kit} is not in the Liberty of "
                                     f"{corner.name}")
            leakage = [attribute(group, "cell_leakage_power", name, "leakage")
                       for group, name in ((ours, cell), (theirs, page.kit))]
            mine, kit = results[(cell, corner.name, "ours")], results[(cell, corner.name, "kit")]
            page.tie[corner.name] = {"leakage": (mine["leakage"], leakage[0], kit["leakage"], leakage[1]),
                                     "current": (mine["current"], None, kit["current"], None)}

    # Collect each corner's figures beside the kit's
    for cell, page in pages.items():
        if not page.points:
            continue
        sweeps = {}
        for corner in corners:
            ours = liberty_figures(libraries[corner.name], cell, page.points[corner.name])
            theirs = kit_liberty_figures(kit_libraries[corner.name], page.kit, page.points[corner.name], cell in FLOPS)
            bench_figures = results[(cell, corner.name, "kit")]
            page.figures[corner.name] = {key: (ours[key], bench_figures.get(key),
                                               None if theirs is None else theirs.get(key)) for key in ours}
            sweeps[corner.name] = {"ours": results[(cell, corner.name, "ours")],
                                   "kit": results[(cell, corner.name, "kit sweep")]}
        page.plot = f"{cell}_delay.svg"
        curves = plot.page_curves(cell, page.kit, sweeps, libraries, kit_libraries,
                                  {name: page.points[name] for name in sweeps})
        plot.write_plot(OUT / page.plot, cell, curves)

    # Quote the FO4 comparison and the strike figures from their committed reports
    try:
        for cell in cells:
            if cell in LOGIC:
                pages[cell].fo4 = quoted.fo4(cell, [corner.name for corner in corners])
            if cell in FLOPS:
                kit = KIT_NEIGHBOURS[cell]
                pages[cell].upset = quoted.upset(cell, DICE_CELLS[cell].storage, kit,
                                                 upset.KIT_STORAGE[kit], upset.ROOM)
    except quoted.QuoteError as error:
        raise DatasheetError(str(error))

    # Write the pages
    OUT.mkdir(parents=True, exist_ok=True)
    for cell, page in pages.items():
        path = OUT / f"{cell}.rst"
        path.write_text(render(page, [corner.name for corner in corners], page_sources(page, corners)))
        print(f"datasheet: {cell} -> {path}", flush=True)
    return pages


def page_sources(page, corners):
    """Return the runs that made a page's figures."""
    lines = [f"Area and pins: build/lef/{page.cell}.lef (make abstract)."]
    if page.tie:
        lines += [f"{page.cell} leakage, Liberty: {corner.lib} (make characterise)." for corner in corners]
        lines.append(f"Both bench columns: build/extracted/{page.cell}.spice and build/extracted/kit/{page.kit}.spice "
                     f"(make extract, by signoff extract) through the tie bench of ifguard/datasheet/bench.py, in "
                     f"{COMMAND}.")
        lines += [f"{page.kit}, kit Liberty: {shown(kit_liberty_path(corner))}." for corner in corners]
        return lines
    if not page.points:
        return lines
    lines += [f"{page.cell} figures: {corner.lib} (make characterise)." for corner in corners]
    lines.append(f"{page.kit}, kit bench: build/extracted/kit/{page.kit}.spice (make extract, by signoff extract) "
                 f"through ifguard's characterisation bench, in {COMMAND}.")
    lines += [f"{page.kit}, kit Liberty: {shown(kit_liberty_path(corner))}." for corner in corners]
    if page.fo4:
        lines.append(f"FO4: quoted from {quoted.FO4_REPORT}, written by {FO4_COMMAND} on commit {page.fo4['run']} "
                     f"from build/extracted/{page.cell}.spice in ngspice and the built Liberty.")
    if page.upset:
        bench_name = upset.bench_name(DICE_CELLS[page.cell])
        lines.append(f"Strikes: quoted from {quoted.SEU_REPORT}, written by make reports on commit "
                     f"{page.upset['run']} from the signoff run of bench {bench_name} on the extracted "
                     f"{page.cell} and {page.kit}.")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ifguard.datasheet")
    parser.add_argument("cells", nargs="*", help="default: every cell")
    parser.add_argument("--jobs", type=int, default=ngspice.cores(), help="ngspice processes at once (default: cores)")
    args = parser.parse_args(argv)
    started = time.time()
    try:
        cells = args.cells or sorted(GENERATORS)
        unknown = [cell for cell in cells if cell not in GENERATORS]
        if unknown:
            raise DatasheetError(f"no cell {', '.join(unknown)} in the library")
        build(cells, pick_corners([]), max(1, args.jobs))
    except (DatasheetError, CornerError, bench.BenchError, plot.PlotError) as error:
        print(f"datasheet: FAILED: {error}", file=sys.stderr, flush=True)
        return 1
    print(f"datasheet: done in {time.time() - started:.0f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())

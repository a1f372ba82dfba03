"""Delay plots"""

import math
from pathlib import Path

import matplotlib
import matplotlib.style
from matplotlib.figure import Figure
from matplotlib.ticker import FuncFormatter, LogLocator, NullFormatter

from .. import libtables
from ..characterise import LOGIC
from ..characterise.sequential import FLOPS
from ..libtables import TableError
from . import bench

# Fixed text, font and ids, so that a rebuilt SVG equals the committed one byte for byte
STYLE = {"svg.hashsalt": "ifguard", "svg.fonttype": "none", "font.family": "DejaVu Sans", "font.size": 8.0}
METADATA = {"Date": None, "Creator": "ifguard.datasheet.plot"}
COLOURS = ("#1f5fa8", "#c8641e")
MARKERS = ("o", "s")
LINES = {"rise": "-", "fall": "--"}


class PlotError(RuntimeError):
    pass


def pins_of(cell):
    """Return the sweep's pins and sense of one of the library's cells, which its kit neighbour shares."""
    if cell in FLOPS:
        return FLOPS[cell], None
    functions = LOGIC.get(cell)
    if not functions or len(functions) != 1:
        raise PlotError(f"{cell}: delay plot: neither a flip-flop nor a cell of one output")
    output, function = next(iter(functions.items()))
    return (function.lstrip("!"), output), "negative_unate" if function.startswith("!") else "positive_unate"


def delay_tables(library, cell, source, output, where):
    """Return the rise and fall delay tables of the arc from source to output."""
    try:
        return libtables.arc_tables(library, cell, source, output, ("cell_rise", "cell_fall"), "delay plot")
    except TableError as error:
        raise PlotError(f"{where}: {error}")


def sweep_loads(index):
    """Return the loads of the Liberty's index with their geometric midpoints."""
    loads = []
    for low, high in zip(index, index[1:]):
        loads += [low, round(math.sqrt(low * high), 6)]
    return loads + [index[-1]]


def sweep_of(cell, name, corner, netlist, slew, folder, journal=None):
    """Sweep the loads of the cell's Liberty index at one slew on the named cell, the cell itself or its kit
    neighbour; return plain data."""
    pins, sense = pins_of(cell)
    try:
        library = libtables.library(corner.lib)
    except TableError as error:
        raise PlotError(f"{cell}: delay plot: {error}")
    loads = sweep_loads(delay_tables(library, cell, pins[0], pins[-1], corner.lib)["cell_rise"].index_2)
    found = bench.sweep(name, corner, netlist, pins, slew, loads, folder, sense=sense, ties=bench.TIES.get(name),
                        journal=journal)
    return {"cell": name, "corner": corner.name, **found}


def liberty_curves(library, cell, source, output, slew, corner, where):
    """Return the rise and fall delays of a Liberty at its grid loads at one grid slew, as curves."""
    curves = []
    for edge, table in zip(("rise", "fall"), delay_tables(library, cell, source, output, where).values()):
        if slew not in table.index_1:
            raise PlotError(f"{cell}: delay plot: slew {slew} ns is no grid point of {where}")
        curves.append({"cell": cell, "corner": corner, "edge": edge, "source": "liberty",
                       "loads_pf": list(table.index_2), "delays_ns": list(table.values[table.index_1.index(slew)])})
    return curves


def sweep_curves(found):
    return [{"cell": found["cell"], "corner": found["corner"], "edge": edge, "source": "simulated",
             "loads_pf": list(found["loads_pf"]), "delays_ns": list(found[f"cell_{edge}"])} for edge in ("rise", "fall")]


def page_curves(cell, kit, sweeps, libraries, kit_libraries, points):
    """Return the curves of one cell's plot: the sweeps of the cell and of its kit neighbour at each corner, as
    {corner: {"ours": sweep, "kit": sweep}}, and both Liberty rows at each corner's quoted slew."""
    pins, _ = pins_of(cell)
    curves = []
    for corner, pair in sweeps.items():
        slew = points[corner][0]
        curves += sweep_curves(pair["ours"]) + sweep_curves(pair["kit"])
        curves += liberty_curves(libraries[corner], cell, pins[0], pins[-1], slew, corner, f"{cell}'s Liberty")
        curves += liberty_curves(kit_libraries[corner], kit, pins[0], pins[-1], slew, corner, "the kit's Liberty")
    return curves


def checked(cell, curves):
    if not curves:
        raise PlotError(f"{cell}: delay plot: no curve to draw")
    for curve in curves:
        what = f"{cell}: delay plot: {curve.get('cell')} {curve.get('corner')} {curve.get('edge')}"
        if curve.get("edge") not in LINES or curve.get("source") not in ("simulated", "liberty"):
            raise PlotError(f"{what}: edge must be rise or fall and source simulated or liberty")
        loads, delays = curve.get("loads_pf") or [], curve.get("delays_ns") or []
        if not loads or len(loads) != len(delays):
            raise PlotError(f"{what}: {len(loads)} loads and {len(delays)} delays")
        if any(not math.isfinite(value) for value in loads + delays) or min(loads) <= 0:
            raise PlotError(f"{what}: a load or delay is not a finite number, or a load is not above zero")


def write_plot(path, cell, curves):
    """Write an SVG of delay against load, one panel per corner, from plain curves: dicts of cell, corner, edge
    (rise or fall), source (simulated or liberty), loads_pf and delays_ns."""
    checked(cell, curves)
    corners = list(dict.fromkeys(curve["corner"] for curve in curves))
    cells = list(dict.fromkeys(curve["cell"] for curve in curves))
    if len(cells) > len(COLOURS):
        raise PlotError(f"{cell}: delay plot: {len(cells)} cells, over the {len(COLOURS)} that it tells apart")

    with matplotlib.style.context("default"), matplotlib.rc_context(STYLE):
        figure = Figure(figsize=(3.4 * len(corners), 3.5))
        panels = figure.subplots(1, len(corners), squeeze=False)[0]
        for panel, corner in zip(panels, corners):
            for curve in (curve for curve in curves if curve["corner"] == corner):
                number = cells.index(curve["cell"])
                loads = [load * 1e3 for load in curve["loads_pf"]]
                delays = [delay * 1e3 for delay in curve["delays_ns"]]
                label = f"{curve['cell']} {curve['edge']}"
                if curve["source"] == "simulated":
                    panel.plot(loads, delays, LINES[curve["edge"]], color=COLOURS[number], linewidth=1.2,
                               label=f"{label}, simulated")
                else:
                    panel.plot(loads, delays, MARKERS[number], color=COLOURS[number], markersize=4,
                               fillstyle="full" if curve["edge"] == "rise" else "none", label=f"{label}, Liberty")

            # Label both log axes in plain numbers, the load at 1 and 3 of each decade, the delay at 1, 2, 3 and 5
            for axis, scale, subs in ((panel.xaxis, panel.set_xscale, (1.0, 3.0)),
                                      (panel.yaxis, panel.set_yscale, (1.0, 2.0, 3.0, 5.0))):
                scale("log")
                axis.set_major_locator(LogLocator(subs=subs))
                axis.set_major_formatter(FuncFormatter(lambda value, position: f"{value:g}"))
                axis.set_minor_formatter(NullFormatter())
            panel.set_xlabel("load, fF")
            panel.set_ylabel("delay, ps")
            panel.set_title(corner)
            panel.grid(True, which="both", linewidth=0.3)
        handles, labels = panels[0].get_legend_handles_labels()
        figure.legend(handles, labels, loc="lower center", ncol=2, frameon=False, fontsize=6.5)
        figure.suptitle(f"{cell}: delay against load")
        figure.subplots_adjust(left=0.1, right=0.98, top=0.87, bottom=0.33, wspace=0.3)
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        figure.savefig(path, format="svg", metadata=METADATA)
    return path

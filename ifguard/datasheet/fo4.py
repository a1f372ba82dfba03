"""FO4 delay"""

import argparse
import bisect
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import libtables, ngspice
from ..characterise import LOGIC, pick_corners
from ..liberty import Table
from ..libtables import TableError
from ..ngspice import CornerError
from ..sources import SourceError, commit
from . import bench, number

FANOUT = 4
ITERATIONS = 4              # simulated stages towards the self-consistent slew
TABLE_ITERATIONS = 12       # the same in a table, where a stage costs nothing
LOAD_STEPS = 8              # intervals of the denser table between the first two loads of the grid
SLEW_STEPS = 4              # and between each two of the first three slews
KEYS = ("simulated", "liberty", "dense", "denser")


class Fo4Error(RuntimeError):
    pass


def pins_of(cell):
    """Return the input, output and sense of a single-input cell from its function."""
    functions = LOGIC.get(cell)
    if not functions or len(functions) != 1:
        raise Fo4Error(f"{cell}: FO4: not a cell of one output in LOGIC")
    output, function = next(iter(functions.items()))
    source = function.lstrip("!")
    if not source.isidentifier():
        raise Fo4Error(f"{cell}: FO4: function {function!r} is no single input")
    return source, output, "negative_unate" if function.startswith("!") else "positive_unate"


def read_tables(path, cell, source, output):
    """Return the input capacitance and the delay and slew tables of one arc from a Liberty."""
    try:
        library = libtables.library(path)
        capacitance = libtables.pin_capacitance(library, cell, source, "FO4")
        tables = libtables.arc_tables(library, cell, source, output,
                                      ("cell_rise", "cell_fall", "rise_transition", "fall_transition"), "FO4")
    except TableError as error:
        raise Fo4Error(f"{path}: {error}")
    return capacitance, tables


def interpolate(table, slew, load, what="table"):
    """Return the bilinear interpolation of a table of slew and load, as a timing tool reads it inside the grid.

    A point outside the grid fails, where a timing tool would extrapolate from the last interval.
    """
    if not table.index_2 or len(table.index_1) < 2 or len(table.index_2) < 2:
        raise Fo4Error(f"{what}: bilinear interpolation needs two indexes of two values or more")
    for value, index, name in ((slew, table.index_1, "slew"), (load, table.index_2, "load")):
        if not index[0] <= value <= index[-1]:
            raise Fo4Error(f"{what}: {name} {value:.6g} lies outside the grid, {index[0]:g} to {index[-1]:g}")
    row = min(bisect.bisect_right(table.index_1, slew) - 1, len(table.index_1) - 2)
    column = min(bisect.bisect_right(table.index_2, load) - 1, len(table.index_2) - 2)
    x0, x1 = table.index_1[row], table.index_1[row + 1]
    y0, y1 = table.index_2[column], table.index_2[column + 1]
    u, v = (slew - x0) / (x1 - x0), (load - y0) / (y1 - y0)
    z = table.values
    return ((1 - u) * (1 - v) * z[row][column] + u * (1 - v) * z[row + 1][column]
            + (1 - u) * v * z[row][column + 1] + u * v * z[row + 1][column + 1])


def next_slews(figures, sense):
    """Return the input slews of the next stage's rising and falling output, from this stage's output slews.
    An inverter's output rises on a falling input, which the stage before drove with its falling slew."""
    if sense == "negative_unate":
        return figures["fall_transition"], figures["rise_transition"]
    return figures["rise_transition"], figures["fall_transition"]


def settle(evaluate, start, sense, count):
    """Run count stages, each at the slews that the stage before drove; return the last stage's delays, its input
    slews, and how far its output slews and delays moved from the stage before."""
    slews, previous = start, None
    for stage in range(count):
        figures = evaluate(stage, *slews)
        following = next_slews(figures, sense)
        delays = (figures["cell_rise"], figures["cell_fall"])
        result = {"rise": delays[0], "fall": delays[1], "slews": slews,
                  "slew_change": max(abs(a - b) for a, b in zip(following, slews)),
                  "delay_change": None if previous is None else max(abs(a - b) for a, b in zip(delays, previous))}
        slews, previous = following, delays
    return result


def table_stage(tables, load, what):
    def evaluate(stage, rise_slew, fall_slew):
        found = {}
        for kind in ("cell_rise", "rise_transition"):
            found[kind] = interpolate(tables[kind], rise_slew, load, f"{what} {kind}")
        for kind in ("cell_fall", "fall_transition"):
            found[kind] = interpolate(tables[kind], fall_slew, load, f"{what} {kind}")
        return found
    return evaluate


def refined(points, steps):
    """Return the points with steps equal intervals between each two."""
    found = []
    for low, high in zip(points, points[1:]):
        found += [low + (high - low) * step / steps for step in range(steps)]
    return [round(value, 9) for value in found] + [points[-1]]


def parallel(calls, workers):
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        return list(pool.map(lambda call: call(), calls))


def dense_tables(cell, corner, netlist, pins, sense, tables, folder, workers, journal):
    """Simulate a denser table: the first three slews of the grid with SLEW_STEPS intervals between them, and the
    first two loads with LOAD_STEPS intervals between them, then the third. Each slew is one ngspice process."""
    grid = tables["cell_rise"]
    slews = refined(grid.index_1[:3], SLEW_STEPS)
    loads = refined(grid.index_2[:2], LOAD_STEPS) + grid.index_2[2:3]
    rows = parallel([lambda number=number, slew=slew: bench.sweep(
        cell, corner, netlist, pins, slew, loads, Path(folder) / f"dense{number}", sense=sense, journal=journal)
        for number, slew in enumerate(slews)], workers)
    kinds = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
    every = {kind: Table(slews, loads, [row[kind] for row in rows]) for kind in kinds}
    kept = [slews.index(slew) for slew in grid.index_1[:3]]
    coarse = {kind: Table([slews[i] for i in kept], loads, [every[kind].values[i] for i in kept]) for kind in kinds}

    # Compare the grid points that both hold, where the same bench made both
    deviation = 0.0
    for kind in kinds:
        for slew in grid.index_1[:3]:
            for load in grid.index_2[:3]:
                ours = every[kind].values[slews.index(slew)][loads.index(load)]
                theirs = grid_value(tables[kind], slew, load)
                deviation = max(deviation, abs(ours / theirs - 1))
    return coarse, every, deviation


def grid_value(table, slew, load):
    return table.values[table.index_1.index(slew)][table.index_2.index(load)]


def compare(cell, corner, netlist, liberty_path, folder, workers=1, journal=None):
    """Return the FO4 delays of a single-input cell at one corner, in ns, as (rise, fall) each: simulated with a
    self-consistent slew, interpolated in its Liberty, and interpolated in a denser simulated table, first with
    the Liberty's slews and then with more slews."""
    source, output, sense = pins_of(cell)
    capacitance, tables = read_tables(liberty_path, cell, source, output)
    load = FANOUT * capacitance
    where = f"{cell} {corner.name}"
    print(f"fo4: {where}: input {capacitance * 1e3:.4g} fF, load {load * 1e3:.4g} fF", flush=True)
    found = {"cell": cell, "corner": corner.name, "capacitance": capacitance, "load": load}

    try:
        # Liberty, from the table's second slew
        start = (tables["cell_rise"].index_1[1],) * 2
        settled = {"liberty": settle(table_stage(tables, load, f"{where} Liberty"), start, sense, TABLE_ITERATIONS)}

        # Simulated, each stage at the slews of the stage before, from the Liberty's slews
        def simulated(stage, rise_slew, fall_slew):
            runs = [lambda slew=slew, edge=edge: bench.sweep(cell, corner, netlist, (source, output), slew, [load],
                                                             Path(folder) / f"stage{stage}_{edge}", sense=sense,
                                                             journal=journal)
                    for edge, slew in (("rise", rise_slew), ("fall", fall_slew))]
            rise, fall = parallel(runs, workers)
            return {"cell_rise": rise["cell_rise"][0], "rise_transition": rise["rise_transition"][0],
                    "cell_fall": fall["cell_fall"][0], "fall_transition": fall["fall_transition"][0]}
        settled["simulated"] = settle(simulated, settled["liberty"]["slews"], sense, ITERATIONS)

        # Denser tables, with the Liberty's slews and with more
        coarse, every, deviation = dense_tables(cell, corner, netlist, (source, output), sense, tables, folder,
                                                workers, journal)
        settled["dense"] = settle(table_stage(coarse, load, f"{where} denser loads"), start, sense, TABLE_ITERATIONS)
        settled["denser"] = settle(table_stage(every, load, f"{where} denser loads and slews"), start, sense,
                                        TABLE_ITERATIONS)
    except bench.BenchError as error:
        raise Fo4Error(f"FO4: {error}")

    reference = settled["simulated"]
    reference_mean = (reference["rise"] + reference["fall"]) / 2
    found["grid_deviation"] = deviation
    found["dense_slews"], found["dense_loads"] = every["cell_rise"].index_1, every["cell_rise"].index_2
    found["detail"] = {}
    for key in KEYS:
        one = settled[key]
        mean = (one["rise"] + one["fall"]) / 2
        found[key] = (one["rise"], one["fall"])
        found["detail"][key] = {
            "mean": mean, "slews": one["slews"], "slew_change": one["slew_change"],
            "delay_change": one["delay_change"],
            "error": tuple(100 * (ours / theirs - 1) for ours, theirs in
                           ((one["rise"], reference["rise"]), (one["fall"], reference["fall"]),
                            (mean, reference_mean)))}
    return found


# The committed report of make fo4

REPORT = Path("reports/fo4.md")
COMMAND = "make fo4 (python -m ifguard.datasheet.fo4)"
LABELS = {"simulated": "simulated", "liberty": "Liberty, interpolated", "dense": "denser load grid, interpolated",
          "denser": "denser loads and slews, interpolated"}


def report_lines(results, revision):
    """Return the text of reports/fo4.md from the comparisons of every cell and corner."""
    lines = [f"Generated by {COMMAND} from build/extracted and build/lib on commit {revision}. Do not edit.", "",
             "# FO4 delay of the logic cells", "",
             "The FO4 delay is the delay of a cell driving four times its own input capacitance, with an input slew",
             "equal to its own output slew at that load, found by repeating the stage until the slew settles. The",
             "simulated figure comes from ngspice on the extracted netlist. The others interpolate tables as a timing",
             "tool does: the cell's Liberty, a denser table of loads below the Liberty's third load at the Liberty's",
             "slews, and one that is denser in slews too, both simulated with the characterisation bench.", "",
             "## FO4 delay", "",
             "| cell | corner | source | rise, ps | fall, ps | mean, ps | error of the mean, % |",
             "| --- | --- | --- | --- | --- | --- | --- |"]
    for found in results:
        simulated = found["simulated"]
        reference = (simulated[0] + simulated[1]) / 2
        for key in KEYS:
            rise, fall = found[key]
            mean = (rise + fall) / 2
            error = "" if key == "simulated" else f"{100 * (mean / reference - 1):+.1f}"
            lines.append(f"| {found['cell']} | {found['corner']} | {LABELS[key]} | {number(rise * 1e3)} | "
                         f"{number(fall * 1e3)} | {number(mean * 1e3)} | {error} |")
    lines += ["", "## Loads and denser grids", "",
              "| cell | corner | input capacitance, fF | load, fF | denser slews, ps | denser loads, fF | "
              "largest deviation from the Liberty at shared grid points, % |",
              "| --- | --- | --- | --- | --- | --- | --- |"]
    for found in results:
        lines.append(f"| {found['cell']} | {found['corner']} | {number(found['capacitance'] * 1e3)} | "
                     f"{number(found['load'] * 1e3)} | {' '.join(number(s * 1e3) for s in found['dense_slews'])} | "
                     f"{' '.join(number(c * 1e3) for c in found['dense_loads'])} | "
                     f"{100 * found['grid_deviation']:.2f} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ifguard.datasheet.fo4")
    parser.add_argument("cells", nargs="*", help="default: every logic cell of one input")
    parser.add_argument("--jobs", type=int, default=ngspice.cores())
    parser.add_argument("--out", default=str(REPORT))
    args = parser.parse_args(argv)
    try:
        cells = args.cells or sorted(LOGIC)
        corners = pick_corners([])
        calls = []
        for cell in cells:
            netlist = Path("build/extracted") / f"{cell}.spice"
            if not netlist.is_file():
                raise Fo4Error(f"{cell}: FO4: missing extracted netlist {netlist}; run make extract")
            for corner in corners:
                folder = Path("build/fo4") / cell / corner.name
                calls.append(lambda cell=cell, corner=corner, netlist=netlist, folder=folder:
                             compare(cell, corner, netlist, corner.lib, folder))
        print(f"fo4: {len(calls)} comparisons on {args.jobs} workers", flush=True)
        results = parallel(calls, args.jobs)
        revision = commit()
    except (Fo4Error, CornerError, SourceError) as error:
        print(f"fo4: FAILED: {error}", file=sys.stderr, flush=True)
        return 1
    Path(args.out).write_text("\n".join(report_lines(results, revision)) + "\n")
    print(f"fo4: report -> {args.out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())

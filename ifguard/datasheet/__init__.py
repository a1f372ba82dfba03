"""Datasheets"""

import functools
import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from .. import libtables
from ..characterise.sequential import FLOPS, SETTLE
from .bench import CONSTRAINT_LOAD
from ..libtables import TableError
from ..sources import KIT_NEIGHBOURS

BUILD = Path("build")
OUT = BUILD / "doc" / "datasheets"
KIT_NETLISTS = BUILD / "extracted" / "kit"
COMMAND = "make datasheets (python -m ifguard.datasheet)"

FUNCTIONS = {
    "ifg_inv_2": "Y = !A, an inverter of drive 2.",
    "ifg_buf_4": "X = A, a buffer of drive 4.",
    "ifg_dice_dff_1": "Q takes D at the rising edge of CLK. The state is held in two DICE loops, master and slave, "
                      "of four nodes each, and Q is driven by a C-element of two slave nodes.",
    "ifg_fill_1": "No logic. It fills one site and carries the guard ring bars across it.",
    "ifg_fill_4": "No logic. It fills four sites with closed guard rings, and a p+ plate joins its two p+ bars, "
                  "so that a block of the platform's fill meets the Activ minima (reports/density.md).",
    "ifg_tiehi": "L_HI = 1. A chain of four devices, started by a diode-connected NMOS, holds L_HI high through "
                 "one PMOS. No gate connects to a rail, and every node is held by the diffusion type whose strike "
                 "pushes it the way that it already is.",
    "ifg_tielo": "L_LO = 0. A chain of four devices, started by a diode-connected PMOS, holds L_LO low through "
                 "one NMOS. No gate connects to a rail, and every node is held by the diffusion type whose strike "
                 "pushes it the way that it already is.",
    "ifg_tap": "No logic. It ties the ring's ptap to VSS and its ntap to VDD at the ends of a row and wherever the "
               "tap distance calls for it.",
}

# Figures of a single-input cell and of a flip-flop: key, label, unit, scale from the Liberty unit
COMB_ROWS = [
    ("cell_rise", "delay, output rising", "ps", 1e3),
    ("cell_fall", "delay, output falling", "ps", 1e3),
    ("rise_transition", "slew, output rising", "ps", 1e3),
    ("fall_transition", "slew, output falling", "ps", 1e3),
    ("capacitance", "input capacitance", "fF", 1e3),
    ("rise_energy", "energy, output rising", "fJ", 1e3),
    ("fall_energy", "energy, output falling", "fJ", 1e3),
    ("leakage", "leakage, mean of the states", "pW", 1.0),
]
TIE_ROWS = [
    ("leakage", "leakage", "pW", 1.0),
    ("current", "output current, held 10% of VDD from its value", "uA", 1.0),
]
FLOP_ROWS = [
    ("cell_rise", "clock to Q, Q rising", "ps", 1e3),
    ("cell_fall", "clock to Q, Q falling", "ps", 1e3),
    ("setup_rise", "setup, D rising", "ps", 1e3),
    ("setup_fall", "setup, D falling", "ps", 1e3),
    ("hold_rise", "hold, D rising", "ps", 1e3),
    ("hold_fall", "hold, D falling", "ps", 1e3),
    ("pulse_high", "least pulse width, CLK high", "ps", 1e3),
    ("pulse_low", "least pulse width, CLK low", "ps", 1e3),
    ("clock_capacitance", "CLK capacitance", "fF", 1e3),
    ("data_capacitance", "D capacitance", "fF", 1e3),
    ("energy", "energy of a CLK edge that moves Q, rise plus fall", "fJ", 1e3),
    ("leakage", "leakage, mean of the states", "pW", 1.0),
]


class DatasheetError(RuntimeError):
    pass


@dataclass
class Page:
    """What one cell's datasheet shows; the generator fills it, render writes it."""
    cell: str
    kit: str                                        # nearest kit cell, or None
    area: float
    width: float
    height: float
    kit_area: float = None
    pins: list = field(default_factory=list)        # (name, direction, use, layer, {corner: pF or None})
    points: dict = field(default_factory=dict)      # corner -> (slew ns, load pF, constraint slew ns)
    figures: dict = field(default_factory=dict)     # corner -> {key: (ours, kit bench, kit Liberty)}
    upset: dict = None                              # storage node figures of the flip-flop, from the upset report
    tie: dict = None                                # corner -> {key: (ours bench, ours Liberty, kit bench,
                                                    # kit Liberty)} of a tie
    fo4: dict = None                                # FO4 rows of each corner, from the FO4 report
    plot: str = None                                # file name of the delay plot


# Liberty

def checked(function):
    """Return the reader function raising DatasheetError in place of TableError."""
    @functools.wraps(function)
    def call(*args):
        try:
            return function(*args)
        except TableError as error:
            raise DatasheetError(str(error))
    return call


library = checked(libtables.library)
kit_liberty_path = checked(libtables.kit_liberty_path)
kit_library = checked(libtables.kit_library)
attribute = checked(libtables.attribute)
point_of = checked(libtables.point_of)
comb_figures = checked(libtables.comb_figures)
flop_figures = checked(libtables.flop_figures)


def shown(path):
    root = os.environ.get("PDK_ROOT")
    text = str(path)
    return text.replace(root, "$PDK_ROOT", 1) if root and text.startswith(root) else text


def kit_flop_pins(kit):
    """Return the clock, data and output pins of the flip-flops whose nearest kit cell is kit, which the kit cell
    shares."""
    found = {FLOPS[cell] for cell in FLOPS if KIT_NEIGHBOURS.get(cell) == kit}
    if len(found) != 1:
        raise DatasheetError(f"{kit}: every figure: the flip-flops whose kit cell it is give {len(found)} sets of "
                             "pins, not one")
    return found.pop()


def liberty_figures(lib, cell, point):
    slew, load, constraint = point
    if cell in FLOPS:
        return flop_figures(lib, cell, FLOPS[cell], slew, load, constraint)
    return comb_figures(lib, cell, slew, load)


def kit_liberty_figures(lib, kit, point, flop):
    """Return the kit cell's figures from its Liberty, or None where the Liberty has no such cell."""
    if kit is None or lib.cell(kit) is None:
        return None
    slew, load, constraint = point
    if flop:
        return flop_figures(lib, kit, kit_flop_pins(kit), slew, load, constraint)
    return comb_figures(lib, kit, slew, load)


# LEF

def lef_facts(path, cell):
    """Return the size and {pin: (direction, use, first layer)} of a cell's LEF."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{cell}: area and pins: missing LEF {path}")
    text = path.read_text()
    size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", text, re.M)
    if not size:
        raise DatasheetError(f"{cell}: area: {path} has no SIZE line")
    pins = {}
    for name, body in re.findall(r"^  PIN (\S+)\n(.*?)^  END \1$", text, re.M | re.S):
        direction = re.search(r"DIRECTION (\S+) ;", body)
        use = re.search(r"USE (\S+) ;", body)
        layer = re.search(r"LAYER (\S+) ;", body)
        if not (direction and use and layer):
            raise DatasheetError(f"{cell}: pins: pin {name} of {path} lacks a direction, use or layer")
        pins[name] = (direction.group(1).lower(), use.group(1).lower(), layer.group(1))
    if not pins:
        raise DatasheetError(f"{cell}: pins: {path} has no PIN")
    return float(size.group(1)), float(size.group(2)), pins


# Rendering

def number(value):
    """Return a figure to four significant digits, or none."""
    if value is None:
        return "none"
    if isinstance(value, float) and not math.isfinite(value):
        raise DatasheetError(f"a figure is {value}")
    return f"{value:.4g}"


def ratio(ours, theirs):
    """Return ours over theirs, or none where either is missing or not above zero, as a falling edge's energy
    can be."""
    if ours is None or theirs is None or ours <= 0 or theirs <= 0:
        return "none"
    return f"{ours / theirs:.2f}"


def table(header, rows):
    """Return an RST list-table."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def heading(text, mark):
    return [text, mark * len(text), ""]


def render(page, corners, sources):
    """Return the RST text of one cell's datasheet."""
    lines = [f".. Generated by {COMMAND} from the built Liberty, LEF and extracted netlists, the kit's Liberty",
             f"   and the kit's extracted cells; copied to doc/datasheets/ by make views. Do not edit.", ""]
    lines += heading(page.cell, "=")
    lines += [FUNCTIONS[page.cell], ""]

    # Pins and area
    lines += heading("Pins", "-")
    header = ["pin", "direction", "use", "layer"] + [f"capacitance at {name}, fF" for name in corners]
    rows = [[name, direction, use, layer] + [number(None if caps.get(corner) is None else caps[corner] * 1e3)
                                             for corner in corners]
            for name, direction, use, layer, caps in page.pins]
    lines += table(header, rows)
    lines += heading("Area", "-")
    kit_area = number(page.kit_area) if page.kit else "none"
    lines += table(["cell", "width, um", "height, um", "area, um2"],
                   [[page.cell, number(page.width), number(page.height), number(page.area)],
                    [page.kit or "no kit cell", "", "", kit_area]])

    # Figures at each corner beside the kit cell
    for corner in corners:
        if corner not in page.figures:
            continue
        slew, load, constraint = page.points[corner]
        lines += heading(f"Figures at {corner}", "-")
        where = f"an input slew of {slew * 1e3:.4g} ps and a load of {load * 1e3:.4g} fF"
        if page.cell in FLOPS:
            where = (f"a clock slew of {slew * 1e3:.4g} ps and a load of {load * 1e3:.4g} fF for clock to Q and its "
                     f"energy, and data and clock slews of {constraint * 1e3:.4g} ps for setup, hold and pulse widths")
        lines += [f"The figures are quoted at {where}. The kit bench column is {page.kit} run through "
                  f"ifguard's own characterisation bench at the same point, and the ratio is taken against it.", ""]
        if page.cell in FLOPS:
            lines += constraint_note(*FLOPS[page.cell])
        rows = []
        for key, label, unit, scale in (FLOP_ROWS if page.cell in FLOPS else COMB_ROWS):
            ours, bench, kit = page.figures[corner][key]
            rows.append([f"{label}, {unit}", number(ours * scale), number(None if bench is None else bench * scale),
                         number(None if kit is None else kit * scale), ratio(ours, bench)])
        lines += table(["figure", page.cell, f"{page.kit}, kit bench", f"{page.kit}, kit Liberty",
                        "ratio to kit bench"], rows)

    if page.tie:
        lines += tie_lines(page, corners)

    if page.plot:
        lines += heading("Delay against load", "-")
        lines += [f".. image:: {page.plot}", "",
                  "Both cells were simulated at each load with the bench above. The marks are the points of "
                  "each cell's Liberty at the same slew.", ""]

    if page.fo4:
        lines += fo4_lines(page)
    if page.upset:
        lines += upset_lines(page)

    # Runs
    lines += heading("Runs", "-")
    lines += [f"- {source}" for source in sources]
    return "\n".join(lines).rstrip("\n") + "\n"


def constraint_note(clock, data, output):
    """Return the note on what a flip-flop's setup and hold limit, and the margin that they leave on clock to Q."""
    return [f"Setup and hold are the limits at which {output}, with {CONSTRAINT_LOAD * 1e3:g} fF on it, still "
            f"settles to the right bit within the {SETTLE * 1e9:g} ns that the characterisation allows after the "
            f"later of the {clock} and {data} ramps ends; they are not the point at which clock to {output} has "
            f"grown by 10%. With {data} at the setup limit, {output} can come as late as the end of that window "
            f"instead of at the table's clock to {output}, so leave that margin on a path that starts at a "
            f"flip-flop whose {data} arrives near its setup.", ""]


def tie_lines(page, corners):
    """Return the figures of a tie beside its kit cell, both through one bench, at each corner."""
    lines = []
    for corner in corners:
        lines += heading(f"Figures at {corner}", "-")
        lines += [f"Both cells ran through the same bench: an operating point with the output at its own rail for "
                  f"the leakage, and one with the output held 10% of VDD away from its value for the current that "
                  f"it gives. The ratio is taken between the two bench columns.", ""]
        rows = []
        for key, label, unit, scale in TIE_ROWS:
            ours, ours_lib, bench, kit = page.tie[corner][key]
            rows.append([f"{label}, {unit}"] + [number(None if value is None else value * scale)
                                                for value in (ours, ours_lib, bench, kit)] + [ratio(ours, bench)])
        lines += table(["figure", f"{page.cell}, bench", f"{page.cell}, Liberty", f"{page.kit}, kit bench",
                        f"{page.kit}, kit Liberty", "ratio to kit bench"], rows)
    return lines


def fo4_lines(page):
    lines = heading("FO4 delay", "-")
    lines += ["The FO4 delay is the delay of the cell driving four times its own input capacitance, with an input "
              "slew equal to its own output slew at that load. A timing tool reads it by interpolating the "
              "Liberty's tables between their grid points.", ""]
    rows = [[corner, *figures] for corner, found in page.fo4["corners"].items() for figures in found]
    lines += table(["corner", "source", "rise, ps", "fall, ps", "mean, ps", "error of the mean, %"], rows)
    return lines


def upset_lines(page):
    upset = page.upset
    lines = heading("Single-event upset", "-")
    lines += [f"Each storage node was struck while the cell held 0 and 1, with the double-exponential current of "
              f"the upset study, at charges from 1 to 1000 fC on the extracted netlists, {page.cell} at "
              f"{upset['corner']} and {upset['temp']:g} C and {page.kit} at {upset['kit_corner']} and "
              f"{upset['kit_temp']:g} C, the temperatures of the sign-off bench. The critical charge is the least "
              f"charge that flipped the stored bit, found by bisection to 2%, or none where no charge in the range "
              f"flipped it. The Q glitch is the longest time that Q spent past VDD/2 on the wrong side. The upset "
              f"report gives no Q glitch of the kit cell, whose Q stays wrong after a flip to the end of the run.", ""]
    rows = [[cell, node, number(qcrit) if qcrit is not None else "none up to 1000",
             number(glitch) if glitch is not None else "not reported"] for cell, node, qcrit, glitch in upset["nodes"]]
    lines += table(["cell", "node", "critical charge, fC", "Q glitch, ps"], rows)
    return lines

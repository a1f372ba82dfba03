"""Liberty tables of the library and the kit"""

import math
import os
from pathlib import Path

from .liberty import LibertyError, Table, read_cached
from .sources import KIT_NEIGHBOURS

KIT_LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"

# Table point of every quoted figure, as (slew index, load index), and the slew of constraints in ns
POINT = (1, 1)
CONSTRAINT_SLEW = 0.0186

# Timing types of an arc that carries a delay; a timing group without a type is combinational
DELAY_TYPES = ("combinational", "rising_edge")


class TableError(RuntimeError):
    pass


# Files

def library(path, what="Liberty"):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"missing {what} {path}")
    try:
        return read_cached(path)
    except LibertyError as error:
        raise TableError(f"{what} {path}: {error}")


def kit_liberty_path(corner):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TableError("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    return Path(root) / KIT_LIBERTY.format(corner=corner.name)


def kit_library(corner):
    return library(kit_liberty_path(corner), "kit Liberty")


def kit_index(cell, corner):
    """Return the slew and load index of the cell's nearest kit cell in the kit's Liberty of the corner."""
    kit_cell = KIT_NEIGHBOURS.get(cell)
    if not kit_cell:
        raise TableError(f"{cell}: index: no nearest kit cell to take the index values from")
    try:
        path = kit_liberty_path(corner)
        group = kit_library(corner).cell(kit_cell)
        if group is None:
            raise TableError(f"{kit_cell} is not in {path}")
        table = group.first_table("cell_rise")
    except (TableError, LibertyError) as error:
        raise TableError(f"{cell}: index: {error}")
    if table is None:
        raise TableError(f"{cell}: index: {kit_cell} has no cell_rise table in {path}")
    return table.index_1, table.index_2


# Groups

def cell_of(lib, cell, figure):
    groups = [group for group in lib.children("cell") if group.name == cell]
    if not groups:
        raise TableError(f"{cell}: {figure}: the cell is not in the Liberty")

    # Refuse a second definition, which a reader taking the first would hide
    if len(groups) > 1:
        raise TableError(f"{cell}: {figure}: the Liberty defines the cell {len(groups)} times")
    return groups[0]


def pin_of(group, name, cell, figure):
    pin = next((pin for pin in group.children("pin") if pin.name == name), None)
    if pin is None:
        raise TableError(f"{cell}: {figure}: no pin {name} in the Liberty")
    return pin


def comb_pins(lib, cell):
    """Return the input and output pin of a single-input cell."""
    group = cell_of(lib, cell, "every figure")
    inputs = [pin for pin in group.children("pin") if pin.attributes.get("direction", "").strip('"') == "input"]
    outputs = [pin for pin in group.children("pin") if pin.attributes.get("direction", "").strip('"') == "output"]
    if len(inputs) != 1 or len(outputs) != 1:
        raise TableError(f"{cell}: every figure: the cell has {len(inputs)} inputs and {len(outputs)} outputs, "
                         "not one of each")
    return inputs[0], outputs[0]


def attribute(group, name, cell, figure):
    try:
        value = float(group.attributes[name])
    except KeyError:
        raise TableError(f"{cell}: {figure}: no {name} in the Liberty")
    except ValueError:
        raise TableError(f"{cell}: {figure}: {name} {group.attributes[name]!r} is not a number")
    if not math.isfinite(value):
        raise TableError(f"{cell}: {figure}: {name} is {value}")
    return value


def related_of(group):
    return group.attributes.get("related_pin", "").strip('"')


def timing_of(pin, timing_types, related, cell, figure):
    """Return the pin's first timing group of one of the types from the related pin."""
    for timing in pin.children("timing"):
        if timing.attributes.get("timing_type", "combinational") in timing_types and related_of(timing) == related:
            return timing
    raise TableError(f"{cell}: {figure}: pin {pin.name} has no {' or '.join(timing_types)} timing from {related}")


def power_of(pin, related, cell, figure):
    power = next((group for group in pin.children("internal_power") if related_of(group) == related), None)
    if power is None:
        raise TableError(f"{cell}: {figure}: {pin.name} has no internal power from {related}")
    return power


def table_of(group, kind, cell, figure):
    found = group.child(kind)
    if found is None:
        raise TableError(f"{cell}: {figure}: no {kind} table in the Liberty")
    try:
        return Table.of(found)
    except LibertyError as error:
        raise TableError(f"{cell}: {figure}: {error}")


def table_at(group, kind, x, y, cell, figure):
    """Return a table's value at a grid point on each of its indexes; y is None for a table of one index."""
    table = table_of(group, kind, cell, figure)
    if (y is None) != (not table.index_2):
        raise TableError(f"{cell}: {figure}: {kind} has {2 if table.index_2 else 1} indexes, not "
                         f"{1 if y is None else 2}")
    try:
        row = table.index_1.index(x)
        value = table.values[0][row] if not table.index_2 else table.values[row][table.index_2.index(y)]
    except ValueError:
        raise TableError(f"{cell}: {figure}: {x}, {y} is no grid point of {kind}")
    if not math.isfinite(value):
        raise TableError(f"{cell}: {figure}: {kind} at {x}, {y} is {value}")
    return value


# Arcs

def arc_tables(lib, cell, source, output, kinds, figure):
    """Return the named tables of the delay arc from source to output, combinational or at a rising edge."""
    pin = pin_of(cell_of(lib, cell, figure), output, cell, figure)
    timing = timing_of(pin, DELAY_TYPES, source, cell, figure)
    return {kind: table_of(timing, kind, cell, figure) for kind in kinds}


def pin_capacitance(lib, cell, name, figure):
    return attribute(pin_of(cell_of(lib, cell, figure), name, cell, figure), "capacitance", cell, figure)


def point_of(lib, cell, output, related, timing_type):
    """Return the slew and load of POINT in the cell's delay table."""
    pin = pin_of(cell_of(lib, cell, "delay"), output, cell, "delay")
    table = table_of(timing_of(pin, (timing_type,), related, cell, "delay"), "cell_rise", cell, "delay")
    if len(table.index_1) <= POINT[0] or len(table.index_2) <= POINT[1]:
        raise TableError(f"{cell}: delay: the cell_rise table is {len(table.index_1)} by {len(table.index_2)}, "
                         f"too small for the point {POINT}")
    return table.index_1[POINT[0]], table.index_2[POINT[1]]


# Figures

def comb_figures(lib, cell, slew, load):
    """Return the figures of a single-input cell at one slew and load."""
    group = cell_of(lib, cell, "every figure")
    source, sink = comb_pins(lib, cell)
    timing = timing_of(sink, ("combinational",), source.name, cell, "delay")
    found = {kind: table_at(timing, kind, slew, load, cell, label)
             for kind, label in (("cell_rise", "delay"), ("cell_fall", "delay"), ("rise_transition", "slew"),
                                 ("fall_transition", "slew"))}
    power = power_of(sink, source.name, cell, "energy")
    found["rise_energy"] = table_at(power, "rise_power", slew, load, cell, "energy")
    found["fall_energy"] = table_at(power, "fall_power", slew, load, cell, "energy")
    found["capacitance"] = attribute(source, "capacitance", cell, "input capacitance")
    found["leakage"] = attribute(group, "cell_leakage_power", cell, "leakage")
    found["area"] = attribute(group, "area", cell, "area")
    return found


def flop_figures(lib, cell, pins, slew, load, constraint=CONSTRAINT_SLEW):
    """Return the figures of a rising-edge flip-flop of the given clock, data and output pins: clock to output and
    its energy at slew and load, setup, hold and pulse widths at the constraint slew."""
    clock_name, data_name, output_name = pins
    group = cell_of(lib, cell, "every figure")
    output, clock, data = (pin_of(group, name, cell, "pins") for name in (output_name, clock_name, data_name))
    delay = f"clock to {output_name}"
    arc = timing_of(output, ("rising_edge",), clock_name, cell, delay)
    found = {kind: table_at(arc, kind, slew, load, cell, delay) for kind in ("cell_rise", "cell_fall")}
    power = power_of(output, clock_name, cell, "energy")
    found["energy"] = (table_at(power, "rise_power", slew, load, cell, "energy")
                       + table_at(power, "fall_power", slew, load, cell, "energy"))
    for kind, timing_type in (("setup", "setup_rising"), ("hold", "hold_rising")):
        timing = timing_of(data, (timing_type,), clock_name, cell, kind)
        for edge in ("rise", "fall"):
            found[f"{kind}_{edge}"] = table_at(timing, f"{edge}_constraint", constraint, constraint, cell, kind)
    pulse = timing_of(clock, ("min_pulse_width",), clock_name, cell, "pulse width")
    found["pulse_high"] = table_at(pulse, "rise_constraint", constraint, None, cell, "pulse width")
    found["pulse_low"] = table_at(pulse, "fall_constraint", constraint, None, cell, "pulse width")
    found["clock_capacitance"] = attribute(clock, "capacitance", cell, f"{clock_name} capacitance")
    found["data_capacitance"] = attribute(data, "capacitance", cell, f"{data_name} capacitance")
    found["leakage"] = attribute(group, "cell_leakage_power", cell, "leakage")
    found["area"] = attribute(group, "area", cell, "area")
    return found

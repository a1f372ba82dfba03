"""Characterisation report"""

import argparse
import json
import os
import sys
from pathlib import Path

from ..ngspice import CornerError, read_corners
from ..sources import KIT_NEIGHBOURS, SourceError, commit
from . import BUILD, KIT_LIBERTY, CharacteriseError, LOGIC
from .liberty import LibertyError, Table, read
from .sequential import FLOPS

REPORT = Path("reports/characterisation.md")
TIMING = BUILD / "lib" / "characterise.json"

# Table point of the comparison, as (slew index, load index)
POINT = (1, 1)


class ReportError(RuntimeError):
    pass


def figures(library, cell, where):
    """Return delay, slew, capacitance, leakage and area of a single-input cell at POINT."""
    group = library.cell(cell)
    if group is None:
        raise ReportError(f"{cell} is not in {where}")
    outputs = [pin for pin in group.children("pin") if pin.attributes.get("direction") == "output"]
    inputs = [pin for pin in group.children("pin") if pin.attributes.get("direction") == "input"]
    if len(outputs) != 1 or len(inputs) != 1:
        raise ReportError(f"{cell} in {where}: the report takes one input and one output")
    timing = outputs[0].child("timing")
    if timing is None:
        raise ReportError(f"{cell} in {where}: no timing group")
    found = {}
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        table_group = timing.child(kind)
        if table_group is None:
            raise ReportError(f"{cell} in {where}: no {kind} table")
        table = Table.of(table_group)
        slew, load = table.index_1[POINT[0]], table.index_2[POINT[1]]
        found[kind] = table.at(slew, load)
        found["slew"], found["load"] = slew, load
    try:
        found["capacitance"] = float(inputs[0].attributes["capacitance"])
        found["leakage"] = float(group.attributes["cell_leakage_power"])
        found["area"] = float(group.attributes["area"])
    except (KeyError, ValueError) as error:
        raise ReportError(f"{cell} in {where}: no readable {error}")
    return found


def pin_of(group, name, cell, where):
    pin = next((pin for pin in group.children("pin") if pin.name == name), None)
    if pin is None:
        raise ReportError(f"{cell} in {where}: no pin {name}")
    return pin


def timing_of(pin, timing_type, related, cell, where):
    for timing in pin.children("timing"):
        if timing.attributes.get("timing_type") == timing_type and \
                timing.attributes.get("related_pin", "").strip('"') == related:
            return timing
    raise ReportError(f"{cell} in {where}: pin {pin.name} has no {timing_type} timing from {related}")


def value_at(group, x, y=None):
    """Return a table's value at a grid point on each of its indexes."""
    table = Table.of(group)
    try:
        row = table.index_1.index(x)
        return table.values[0][row] if not table.index_2 else table.values[row][table.index_2.index(y)]
    except ValueError:
        raise ReportError(f"{group.kind}: {x}, {y} is no grid point of the table")


def flop_figures(library, cell, where):
    """Return the figures of a rising-edge flip-flop: clock to Q and its energy at POINT, setup, hold and pulse
    widths at the fastest slews of both grids, pin capacitance, leakage and area."""
    group = library.cell(cell)
    if group is None:
        raise ReportError(f"{cell} is not in {where}")
    q, clock, data = (pin_of(group, name, cell, where) for name in ("Q", "CLK", "D"))
    arc = timing_of(q, "rising_edge", "CLK", cell, where)
    table = Table.of(arc.child("cell_rise"))
    slew, load = table.index_1[POINT[0]], table.index_2[POINT[1]]
    found = {"slew": slew, "load": load}
    for kind in ("cell_rise", "cell_fall"):
        found[kind] = value_at(arc.child(kind), slew, load)
    power = next((g for g in q.children("internal_power") if g.attributes.get("related_pin", "").strip('"') == "CLK"),
                 None)
    if power is None:
        raise ReportError(f"{cell} in {where}: Q has no internal power from CLK")
    found["energy"] = value_at(power.child("rise_power"), slew, load) + value_at(power.child("fall_power"), slew, load)
    fastest = 0.0186
    for kind, timing_type in (("setup", "setup_rising"), ("hold", "hold_rising")):
        timing = timing_of(data, timing_type, "CLK", cell, where)
        for edge in ("rise", "fall"):
            found[f"{kind}_{edge}"] = value_at(timing.child(f"{edge}_constraint"), fastest, fastest)
    pulse = timing_of(clock, "min_pulse_width", "CLK", cell, where)
    found["pulse_high"] = value_at(pulse.child("rise_constraint"), fastest)
    found["pulse_low"] = value_at(pulse.child("fall_constraint"), fastest)
    try:
        found["clock_capacitance"] = float(clock.attributes["capacitance"])
        found["data_capacitance"] = float(data.attributes["capacitance"])
        found["leakage"] = float(group.attributes["cell_leakage_power"])
        found["area"] = float(group.attributes["area"])
    except (KeyError, ValueError) as error:
        raise ReportError(f"{cell} in {where}: no readable {error}")
    return found


FLOP_ROWS = [
    ("clock to Q, Q rising", "cell_rise", "ps", 1e3),
    ("clock to Q, Q falling", "cell_fall", "ps", 1e3),
    ("setup, D rising", "setup_rise", "ps", 1e3),
    ("setup, D falling", "setup_fall", "ps", 1e3),
    ("hold, D rising", "hold_rise", "ps", 1e3),
    ("hold, D falling", "hold_fall", "ps", 1e3),
    ("least pulse width, CLK high", "pulse_high", "ps", 1e3),
    ("least pulse width, CLK low", "pulse_low", "ps", 1e3),
    ("CLK capacitance", "clock_capacitance", "fF", 1e3),
    ("D capacitance", "data_capacitance", "fF", 1e3),
    ("energy of a CLK edge that moves Q, rise plus fall", "energy", "fJ", 1e3),
    ("leakage, mean of the states", "leakage", "pW", 1.0),
    ("area", "area", "um2", 1.0),
]

ROWS = [
    ("delay, output rising", "cell_rise", "ps", 1e3),
    ("delay, output falling", "cell_fall", "ps", 1e3),
    ("slew, output rising", "rise_transition", "ps", 1e3),
    ("slew, output falling", "fall_transition", "ps", 1e3),
    ("input capacitance", "capacitance", "fF", 1e3),
    ("leakage, mean of the states", "leakage", "pW", 1.0),
    ("area", "area", "um2", 1.0),
]


def comparison(rows, mine, theirs):
    """Return the table rows of each figure of a cell beside its kit cell, with their ratio, and a blank line."""
    lines = []
    for label, key, unit, scale in rows:
        ratio = mine[key] / theirs[key] if theirs[key] else float("nan")
        lines.append(f"| {label}, {unit} | {mine[key] * scale:.4g} | {theirs[key] * scale:.4g} | {ratio:.2f} |")
    return lines + [""]


def render(corners, timing, revision):
    lines = [
        f"Generated by `make reports` from build/lib and the kit's Liberty on commit {revision}. Do not edit.",
        "",
        "# Characterisation",
        "",
        "The characteriser ran "
        f"{sum(entry['processes'] for entry in timing['cells'].values())} jobs on "
        f"{timing['workers']} workers in {timing['wall_s']} s of wall time. Each job is one ngspice process, except "
        "the leakage job of a flip-flop, which runs one for each of its eight states.",
        "",
        "## Runs",
        "",
        "| cell | corner | jobs | wall time, s | summed job time, s |",
        "| --- | --- | --- | --- | --- |",
    ]
    for key, entry in sorted(timing["cells"].items()):
        cell, corner = key.split("/")
        lines.append(f"| {cell} | {corner} | {entry['processes']} | {entry['wall_s']} | {entry['ngspice_s']} |")
    lines += ["", "The wall time of a cell and corner runs from its first job's start to its last one's end, "
              "while the pool also ran other cells.", ""]

    for corner in corners:
        ours = read(corner.lib)
        kit_path = Path(os.environ.get("PDK_ROOT", "")) / KIT_LIBERTY.format(corner=corner.name)
        kit = read(kit_path)
        lines += [f"## Beside the kit at {corner.name}", ""]
        for cell in sorted(FLOPS):
            kit_cell = KIT_NEIGHBOURS[cell]
            mine = flop_figures(ours, cell, corner.lib)
            theirs = flop_figures(kit, kit_cell, kit_path.name)
            lines += [f"{cell} beside {kit_cell}, clock to Q and its energy at a clock slew of {mine['slew'] * 1e3:g} ps "
                      f"and a load of {mine['load'] * 1e3:g} fF, setup, hold and pulse widths at slews of 18.6 ps:", "",
                      f"| figure | {cell} | {kit_cell} | ratio |", "| --- | --- | --- | --- |"]
            lines += comparison(FLOP_ROWS, mine, theirs)
        for cell in sorted(LOGIC):
            kit_cell = KIT_NEIGHBOURS[cell]
            mine = figures(ours, cell, corner.lib)
            theirs = figures(kit, kit_cell, kit_path.name)
            if (mine["slew"], mine["load"]) != (theirs["slew"], theirs["load"]):
                raise ReportError(f"{cell} and {kit_cell} differ in their table point at {corner.name}")
            lines += [f"{cell} beside {kit_cell}, at an input slew of {mine['slew'] * 1e3:g} ps and a load of "
                      f"{mine['load'] * 1e3:g} fF:", "",
                      f"| figure | {cell} | {kit_cell} | ratio |", "| --- | --- | --- | --- |"]
            lines += comparison(ROWS, mine, theirs)
    lines += ["The kit's figures are read from its Liberty, which was characterised on the kit's own netlists. "
              "No run of this project simulated those netlists, so the kit's figures are a comparison and not a "
              "reference.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ifguard.characterise.report")
    parser.add_argument("--out", type=Path, default=REPORT)
    args = parser.parse_args(argv)
    try:
        if not TIMING.is_file():
            raise ReportError(f"missing {TIMING}; run make characterise first")
        timing = json.loads(TIMING.read_text())
        text = render(read_corners(), timing, commit())
    except (ReportError, CharacteriseError, CornerError, LibertyError, SourceError, json.JSONDecodeError, KeyError) as error:
        print(f"report: FAILED: {error}", file=sys.stderr, flush=True)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(f"report: {args.out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())

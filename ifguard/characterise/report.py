"""Characterisation report"""

import argparse
import json
import os
import sys
from pathlib import Path

from ..density import KIT_NEIGHBOURS, DensityError, commit
from . import BUILD, KIT_LIBERTY, CharacteriseError, LOGIC, read_corners
from .liberty import LibertyError, Table, read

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


ROWS = [
    ("delay, output rising", "cell_rise", "ps", 1e3),
    ("delay, output falling", "cell_fall", "ps", 1e3),
    ("slew, output rising", "rise_transition", "ps", 1e3),
    ("slew, output falling", "fall_transition", "ps", 1e3),
    ("input capacitance", "capacitance", "fF", 1e3),
    ("leakage, mean of the states", "leakage", "pW", 1.0),
    ("area", "area", "um2", 1.0),
]


def render(corners, timing, revision):
    lines = [
        "# Characterisation",
        "",
        f"Written by `make reports` from the build of commit {revision}. The characteriser ran "
        f"{sum(entry['processes'] for entry in timing['cells'].values())} ngspice processes on "
        f"{timing['workers']} workers in {timing['wall_s']} s of wall time.",
        "",
        "## Runs",
        "",
        "| cell | corner | ngspice processes | wall time, s | summed process time, s |",
        "| --- | --- | --- | --- | --- |",
    ]
    for key, entry in sorted(timing["cells"].items()):
        cell, corner = key.split("/")
        lines.append(f"| {cell} | {corner} | {entry['processes']} | {entry['wall_s']} | {entry['ngspice_s']} |")
    lines += ["", "The wall time of a cell and corner runs from its first process's start to its last one's end, "
              "while the pool also ran other cells.", ""]

    for corner in corners:
        ours = read(corner.lib)
        kit_path = Path(os.environ.get("PDK_ROOT", "")) / KIT_LIBERTY.format(corner=corner.name)
        kit = read(kit_path)
        lines += [f"## Beside the kit at {corner.name}", ""]
        for cell in sorted(LOGIC):
            kit_cell = KIT_NEIGHBOURS[cell]
            mine = figures(ours, cell, corner.lib)
            theirs = figures(kit, kit_cell, kit_path.name)
            if (mine["slew"], mine["load"]) != (theirs["slew"], theirs["load"]):
                raise ReportError(f"{cell} and {kit_cell} differ in their table point at {corner.name}")
            lines += [f"{cell} beside {kit_cell}, at an input slew of {mine['slew'] * 1e3:g} ps and a load of "
                      f"{mine['load'] * 1e3:g} fF:", "",
                      f"| figure | {cell} | {kit_cell} | ratio |", "| --- | --- | --- | --- |"]
            for label, key, unit, scale in ROWS:
                ratio = mine[key] / theirs[key] if theirs[key] else float("nan")
                lines.append(f"| {label}, {unit} | {mine[key] * scale:.4g} | {theirs[key] * scale:.4g} | {ratio:.2f} |")
            lines.append("")
    lines += ["The kit's figures are read from its Liberty. Its tables for sg13g2_inv_2 missed sign-off's "
              "ngspice in 5 of 8 delay and slew items, by up to 23% (finding C2 of the design review), so they "
              "are a comparison and not a reference.", ""]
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
    except (ReportError, CharacteriseError, LibertyError, DensityError, json.JSONDecodeError, KeyError) as error:
        print(f"report: FAILED: {error}", file=sys.stderr, flush=True)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(f"report: {args.out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())

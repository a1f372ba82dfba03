"""Verilog models from the Liberty"""

import argparse
import re
import sys
from pathlib import Path

from .cells import GENERATORS
from .characterise import NO_LOGIC, NOT_CHARACTERISED
from .ngspice import CornerError, read_corners
from .characterise.liberty import LibertyError, Table, read

OUT = Path("build/verilog/ifguard.v")
COMMAND = "make model (python -m ifguard.verilog)"

# Table point of every specify delay, as (slew index, load index) of the typical corner's tables
POINT = (1, 1)
CORNER = "typ_1p20V_25C"


class ModelError(RuntimeError):
    pass


def expression(function):
    """Translate a Liberty function into a Verilog expression."""
    text = function.replace("!", "~").replace("*", "&").replace("+", "|")
    if re.search(r"[^\w\s~&|^()]", text):
        raise ModelError(f"function {function!r} holds an operator that the writer does not translate")
    return text


def delays(timing, cell, pin):
    """Return (rise, fall, slew, load) of one timing group at POINT."""
    found = {}
    for kind in ("cell_rise", "cell_fall"):
        group = timing.child(kind)
        if group is None:
            raise ModelError(f"{cell}: arc {pin} has no {kind} table")
        table = Table.of(group)
        slew, load = table.index_1[POINT[0]], table.index_2[POINT[1]]
        found[kind] = (table.at(slew, load), slew, load)
    (rise, slew, load), (fall, _, _) = found["cell_rise"], found["cell_fall"]
    return rise, fall, slew, load


def module(cell, group):
    """Return the Verilog lines of one cell from its Liberty group."""
    pins = group.children("pin")
    outputs = [pin for pin in pins if pin.attributes.get("direction") == "output"]
    inputs = [pin for pin in pins if pin.attributes.get("direction") == "input"]
    if not outputs:
        raise ModelError(f"{cell}: its Liberty group has no output pin")
    names = [pin.name for pin in outputs] + [pin.name for pin in inputs]
    lines = [f"module {cell} ({', '.join(names)});"]
    lines += [f"  output {pin.name};" for pin in outputs]
    lines += [f"  input {pin.name};" for pin in inputs]
    lines.append("")
    for pin in outputs:
        function = pin.attributes.get("function")
        if not function:
            raise ModelError(f"{cell}: output {pin.name} has no function")
        lines.append(f"  assign {pin.name} = {expression(function)};")
    lines += ["", "  specify"]
    for pin in outputs:
        timings = pin.children("timing")
        if not timings:
            raise ModelError(f"{cell}: output {pin.name} has no timing group")
        for timing in timings:
            related = timing.attributes.get("related_pin")
            sense = {"positive_unate": "+", "negative_unate": "-"}.get(timing.attributes.get("timing_sense"), "")
            rise, fall, slew, load = delays(timing, cell, related)
            lines.append(f"    // cell_rise and cell_fall at input slew {slew:g} ns, load {load:g} pF")
            condition = timing.attributes.get("when")
            path = f"({related} {sense}=> {pin.name}) = ({rise:.4f}, {fall:.4f});"
            lines.append(f"    if ({expression(condition)}) {path}" if condition else f"    {path}")
    lines += ["  endspecify", "endmodule", ""]
    return lines


def write(cells, liberty_path, out=OUT):
    library = read(liberty_path)
    lines = [
        f"// ifguard cell models: written by {COMMAND} from {liberty_path}; do not edit",
        f"// Every specify delay is the {CORNER} table entry at the input slew and load named above it.",
        "`timescale 1ns/1ps",
        "",
    ]
    for cell in cells:
        group = library.cell(cell)
        if cell in NOT_CHARACTERISED:
            print(f"model: {cell}: no module, because {NOT_CHARACTERISED[cell]}", flush=True)
            continue
        if cell in NO_LOGIC:
            if group is not None:
                raise ModelError(f"{cell}: listed as a cell with no logic, but {liberty_path} holds it")
            lines += [f"// {cell}: {NO_LOGIC[cell]}", f"module {cell} ();", "endmodule", ""]
            continue
        if group is None:
            raise ModelError(f"{cell}: not in {liberty_path}")
        lines += module(cell, group)
        print(f"model: {cell}", flush=True)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines))
    print(f"model: {len(cells)} cells -> {out}", flush=True)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ifguard.verilog")
    parser.add_argument("cells", nargs="*", help="default: every cell")
    args = parser.parse_args(argv)
    try:
        corner = [corner for corner in read_corners() if corner.name == CORNER]
        if not corner:
            raise ModelError(f"the limits file has no corner {CORNER}")
        write(args.cells or sorted(GENERATORS), corner[0].lib)
    except (ModelError, LibertyError, CornerError) as error:
        print(f"model: FAILED: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

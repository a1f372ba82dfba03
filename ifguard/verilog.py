"""Verilog models from the Liberty"""

import argparse
import re
import sys
from pathlib import Path

from .cells import GENERATORS
from .characterise import NO_LOGIC
from .ngspice import CornerError, read_corners
from .liberty import LibertyError, Table, read

OUT = Path("build/verilog/ifguard.v")
COMMAND = "make model (python -m ifguard.verilog)"

# Table point of every specify delay, as (slew index, load index) of the typical corner's tables
POINT = (1, 1)
SLEW_POINT = 0.0966         # ns, the slew of POINT, at which timing checks are read between their points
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


def interpolated(table, x, y=None):
    """Return a table's value at x (and y) between its grid points, linearly in each index."""
    def span(index, value):
        for k in range(len(index) - 1):
            if index[k] <= value <= index[k + 1]:
                return k, (value - index[k]) / (index[k + 1] - index[k])
        raise ModelError(f"{value} lies outside the table's index {index}")

    i, a = span(table.index_1, x)
    if y is None:
        row = table.values[0]
        return row[i] + a * (row[i + 1] - row[i])
    j, b = span(table.index_2, y)
    v = table.values
    return ((1 - a) * (1 - b) * v[i][j] + a * (1 - b) * v[i + 1][j] + (1 - a) * b * v[i][j + 1] +
            a * b * v[i + 1][j + 1])


def constraint(pin, timing_type, kind, cell):
    for timing in pin.children("timing"):
        if timing.attributes.get("timing_type") == timing_type:
            group = timing.child(kind)
            if group is None:
                raise ModelError(f"{cell}: {timing_type} of {pin.name} has no {kind} table")
            return Table.of(group)
    raise ModelError(f"{cell}: pin {pin.name} has no {timing_type} timing group")


def flop_module(cell, group):
    """Return the Verilog lines of a rising-edge flip-flop from its Liberty group, with its timing checks."""
    ff = group.child("ff")
    clock = ff.attributes.get("clocked_on", "").strip('"')
    data = ff.attributes.get("next_state", "").strip('"')
    pins = {pin.name: pin for pin in group.children("pin")}
    outputs = [pin for pin in pins.values() if pin.attributes.get("direction") == "output"]
    if len(outputs) != 1 or clock not in pins or data not in pins:
        raise ModelError(f"{cell}: the writer takes a flip-flop with one output, a clock and a data pin")
    output = outputs[0].name
    timing = outputs[0].child("timing")
    if timing is None:
        raise ModelError(f"{cell}: output {output} has no timing group")
    rise, fall, slew, load = delays(timing, cell, clock)
    at = SLEW_POINT
    checks = {f"{kind}_{edge}": interpolated(constraint(pins[data], f"{kind}_rising", f"{edge}_constraint", cell), at, at)
              for kind in ("setup", "hold") for edge in ("rise", "fall")}
    widths = {level: interpolated(constraint(pins[clock], "min_pulse_width", f"{edge}_constraint", cell), at)
              for level, edge in (("high", "rise"), ("low", "fall"))}
    return [
        f"module {cell} ({output}, {clock}, {data});",
        f"  output {output};",
        f"  input {clock};",
        f"  input {data};",
        "  reg IQ, notifier;",
        "",
        f"  always @(posedge {clock}) IQ <= {data};",
        f"  buf ({output}, IQ);",
        "",
        "  specify",
        f"    // cell_rise and cell_fall at clock slew {slew:g} ns, load {load:g} pF",
        f"    (posedge {clock} => ({output} +: {data})) = ({rise:.4f}, {fall:.4f});",
        f"    // setup, hold and pulse widths at data and clock slews of {at:g} ns, between the table's points",
        f"    $setuphold(posedge {clock}, posedge {data}, {checks['setup_rise']:.4f}, {checks['hold_rise']:.4f}, notifier);",
        f"    $setuphold(posedge {clock}, negedge {data}, {checks['setup_fall']:.4f}, {checks['hold_fall']:.4f}, notifier);",
        f"    $width(posedge {clock}, {widths['high']:.4f});",
        f"    $width(negedge {clock}, {widths['low']:.4f});",
        "  endspecify",
        "endmodule",
        "",
    ]


def module(cell, group):
    """Return the Verilog lines of one cell from its Liberty group."""
    if group.child("ff") is not None:
        return flop_module(cell, group)
    pins = group.children("pin")
    outputs = [pin for pin in pins if pin.attributes.get("direction") == "output"]
    inputs = [pin for pin in pins if pin.attributes.get("direction") == "input"]
    if not outputs:
        raise ModelError(f"{cell}: its Liberty group has no output pin")
    if not inputs:
        return constant_module(cell, outputs)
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


def constant_module(cell, outputs):
    """Return the Verilog lines of a tie, whose outputs are constants with no delay."""
    lines = [f"module {cell} ({', '.join(pin.name for pin in outputs)});"]
    lines += [f"  output {pin.name};" for pin in outputs]
    lines.append("")
    for pin in outputs:
        function = pin.attributes.get("function", "").strip('"')
        if function not in ("0", "1"):
            raise ModelError(f"{cell}: output {pin.name} has no input to depend on, and its function {function!r} "
                             "is not the constant 0 or 1")
        lines.append(f"  assign {pin.name} = 1'b{function};")
    return lines + ["endmodule", ""]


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
